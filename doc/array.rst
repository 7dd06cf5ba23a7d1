====================
mako-tiles gm array
====================

1. The array
============

hr_gm_array recombines the baseband phases of the I channel with three groups of gm_unit cells in the ratio
12 : 17 : 12, which stands for 1 : sqrt(2) : 1 (17/12 is 0.17 % above sqrt(2)). Group A takes bb1 and bb5,
group B bb0 and bb4, group C bb7 and bb3, and every drain sums onto outp and outn. The sizer's site map places
the 41 units on a 9 x 5 grid with 4 inner dummies and rings it with 32 edge dummies, 11 x 7 sites in all. Group
B holds the centre site, and every group is point-symmetric about it. The tiler draws the array from that map,
so the netlist, the GDS and the check below read one plan.

The picture below shows the drawn array (run A-1). Blue sites are group A, orange group B, green group C and
grey the dummies. The hatched rows are the Metal4 buses and the violet columns the Metal5 spines. It was made
by ``make picture`` (doc/array_picture.py in KLayout), which reads the built GDS and sizing.json.

.. image:: array.png
   :width: 240

2. Sites and wiring
===================

A unit site is a gm_unit, the pmos differential pair on its own pmos tail, 8.4 um wide and 37.57 um tall. A
dummy site is a gm_dummy, drawn from the same leaves with gate, source, drain and tail on vdd inside the cell,
so every dummy device has its four terminals on one net. It draws no current, and the reducer and both LVS
tools see a shorted device. The sites abut side by side. Rows stand 0.83 um apart (a pitch of 38.4 um),
because each site's ports are full-height Metal3 straps, and abutted rows would join the gate nets of the units
above one another. The gap also keeps the rows' wells 0.62 um apart (NW.b). The outline is 92.4 x 267.97 um.

Each row carries one Metal4 bus for every net that it joins, 1.0 um wide on a 3.2 um pitch from 3.0 um above
the row's foot. Inner rows carry all ten nets and the two edge rows vdd alone. A Via3 joins each port strap of a
unit to the bus of its net, and each of a dummy's eight straps to vdd. The Metal5 spines run the full height
over the two edge columns and join every bus of their net through a Via4. They carry the pins, which the table
below lists with their x from the array's left side.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Pin
     - Side
     - Spine x (um)
     - Bus above a row's foot (um)
   * - bb0
     - left
     - 0.35 to 1.05
     - 9.4
   * - bb1
     - left
     - 1.75 to 2.45
     - 15.8
   * - bb3
     - left
     - 3.15 to 3.85
     - 25.4
   * - bb4
     - left
     - 4.55 to 5.25
     - 12.6
   * - bb5
     - left
     - 5.95 to 6.65
     - 19.0
   * - bb7
     - left
     - 7.35 to 8.05
     - 22.2
   * - outp
     - right
     - 84.35 to 85.05
     - 28.6
   * - outn
     - right
     - 85.75 to 86.45
     - 31.8
   * - vb
     - right
     - 87.15 to 87.85
     - 6.2
   * - vdd
     - right
     - 88.55 to 89.25
     - 3.0

The wiring capacitance of each net in the reduced netlist is given below (run A-2). Each bb net carries 330 to
470 fF against a sample capacitor of 20 pF, so the spread between the paths is under 0.7 % of their
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Wiring (fF)
     - Net
     - Wiring (fF)
   * - bb0
     - 414.7
     - bb5
     - 364.2
   * - bb1
     - 339.0
     - bb7
     - 327.4
   * - bb3
     - 364.9
     - outp
     - 654.5
   * - bb4
     - 466.4
     - outn
     - 853.8
   * - vb
     - 958.3
     - vdd
     - 1431.4

3. Common centroid
==================

checks/centroid.py reads the built GDS with KLayout. It finds the sites as the references to gm_unit and
gm_dummy in the array's top cell and places them on the grid. It reads each unit's group from the top-level
nets that its inp and inn straps reach. It fails when a group's centroid or the centroid of all sites lies more
than 5 nm from the centre of the sites' bounding box, when a unit lacks a site on any side, or when a group's
count or the site count differs from the site map. ``make centroid`` runs it on the built array, and the table
below gives what it printed (run A-3).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Group
     - Units
     - dx (nm)
     - dy (nm)
   * - A
     - 12
     - 0.0
     - 0.0
   * - B
     - 17
     - 0.0
     - 0.0
   * - C
     - 12
     - 0.0
     - 0.0
   * - all sites
     - 77
     - 0.0
     - 0.0

The check's tests run it on small arrays that tests/cases/centroid/make_cases.py draws from the 5 x 5 case
map at test time. The clean case passes. Each group moved by one site fails, as do a removed edge dummy, a unit
on a wrong pair of nets and counts that differ from the map. A unit nudged so that its group's centroid lies
6 nm off fails, and 4 nm off passes. The same check reads a p+ substrate-tap ring with ``--ring``. Its cases
(a closed ring on vss passes; a gap, another net or a cell outside the ring fails) stand ready for rx_i, whose
switch bank the ring will surround.

The fault dummy_removed plants a patch that drops the edge dummy left of the centre row from the site map and
takes out the map's own neighbour and grid rules, so that the hole reaches the GDS. signoff's faults check
remakes the array in the fault's copy and runs ``make centroid`` there (run A-4). The check printed that the
array has 76 sites where the map has 77, that unit (1, 3) has no site on its left, and that the centroid of
all sites lies 552.6 nm from the centre (five columns of 8.4 um over 76 sites). LVS alone would not see the
hole, since both tools drop shorted dummies.

4. Sign-off and reduction
=========================

hr_gm_array is signed off with the other drawn cells on its reduced netlist. The table below gives signoff's
drawn checks on it (run A-2).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck
   * - lvs
     - 231 devices and 10 ports match
   * - pex
     - 3,599 fF of wiring
   * - lef
     - 10 pins on Metal5, no metal outside a PIN or OBS, 92.4 by 267.97 um

The kit's KLayout LVS deck (``make lvs``) also matches hr_gm_array against build/netlist/hr_gm_array.spice. It
compares gm_unit and gm_dummy as subcircuits and matched gm_dummy's devices on both sides, so the schematic
keeps the dummies as they are drawn.

Magic extracts one device for every finger, and ``mako reduce`` merges the fingers of each device and drops
the devices whose four terminals are one net. The table below gives the devices before and after (run A-2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Netlist
     - MOS devices
     - Note
   * - Magic's extraction
     - 1,309
     - 17 a site over 77 sites
   * - reduced
     - 123
     - 3 a unit; the 612 dummy fingers dropped
   * - wiring capacitors
     - 500
     - 3,599.132 fF before and after

hr_gm_array.spice defines gm_unit and gm_dummy before the array, so it stands alone, and rx_i's schematic calls
the array from it.

5. Weights and harmonic rejection
=================================

5.1 Hand calculation (S4)
-------------------------

The I output is wB (bb0 - bb4) + wA (bb1 - bb5) + wC (bb7 - bb3), and path k is sampled an eighth of the period
after path k - 1. With ideal switches, harmonic n of the LO therefore reaches the output as
|wB + wA e^(-j n pi/4) + wC e^(j n pi/4)| times the n-th Fourier coefficient of one phase's window, and HRRn is
the fundamental's product over the n-th. For a T/8 rectangle the coefficients give n sin(pi/8) / sin(n pi/8),
1.24 for the third harmonic and 2.07 for the fifth. The bench's LO is a trapezoid with 20 ps edges, T/8 - 20 ps
wide at 50 %, whose coefficient is that of its 50 % rectangle times sinc(n fLO 20 ps). With wA = wC = 12 and
wB = 17, the weight sums are 33.97 for the fundamental and 0.0294 for the third and fifth harmonics. The table
below gives the hand figures of src/sizer/weights.rs. Its unit tests hold the T/8 column to the worked sums
above, and ``mako hrr-method`` prints the column of the bench's LO.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Weights
     - T/8 window, HRR3 / HRR5 (dB)
     - Bench LO at 300 MHz, HRR3 / HRR5 (dB)
     - Role
   * - 12 : 17 : 12
     - 63.13 / 67.57
     - 62.95 / 66.88
     - the array's weights
   * - 1 : 1.5 : 1
     - 32.51 / 36.95
     - 32.33 / 36.26
     - the method check of the plan
   * - 1 : 1 : 1
     - 17.20 / 21.63
     - 17.02 / 20.95
     - fails a bench that ignores the weights

5.2 The hrr bench
-----------------

``mako bench`` writes build/bench/hrr.sp beside the match bench. Three tones of -40 dBm each come from one
source of the design spec's resistance, at flo + 12 MHz, 3 flo + 4 MHz and 5 flo + 8 MHz, so the fundamental,
the third and the fifth harmonic fall on the baseband bins of 12, 4 and 8 MHz of one coherent 0.25 us window.
The fundamental takes the outermost bin, so baseband roll-off can only lower the HRR that the bench reads. The
LO sources, the step limit of T/50, reltol 3e-3 and the 50 ns of settling are the match bench's. The bench
reads the differential output current i(VOUTP) - i(VOUTN) at the three bins and prints hrr3_db and hrr5_db as
the fundamental's amplitude over the harmonic's, gconv_ms as the fundamental's output current over its
amplitude at rf, and lo_cycles. The in-channel form, build/bench/hrr_in_channel.sp, puts the tones on
4/3, 8/3 and 4 MHz in one 0.75 us window. Neither is declared in signoff/baseband.toml yet, because the
Monte Carlo rows on rx_i's schematic would take about 40 min on 8 cores.

The window is sampled on a grid of T/400. ngspice writes a control variable with six digits, so at 300 MHz a
grid built in the control block lies slightly off a multiple of the LO period, and products near the grid rate
fold next to the bins. The hrr decks therefore set the grid in the .tran card, which ngspice keeps in full
precision. The match bench builds its grid in the control block, as signed off, and keeps that error.

5.3 Method check
----------------

``mako hrr-method`` runs both forms on an ideal-switch mixer with rx_i's ports at 300 MHz. Its input is a
resistor of the source's value, so the tones' rf voltages are equal, and each path's current is v(rf) times
v(lok) / vdd, an ideal switch that follows the bench's LO waveform exactly. The paths are weighted and summed
onto outp and outn. Each case must read the hand HRR3, HRR5 and gconv within 0.5 dB. The table below gives the
short form (run A-5). The in-channel form read the same within 0.01 dB.

.. list-table::
   :header-rows: 1
   :widths: 19 27 27 27

   * - Weights
     - HRR3 hand / bench (dB)
     - HRR5 hand / bench (dB)
     - gconv hand / bench (mS)
   * - 12 : 17 : 12
     - 62.95 / 63.02
     - 66.88 / 67.19
     - 0.7898 / 0.7882
   * - 1 : 1.5 : 1
     - 32.33 / 32.39
     - 36.26 / 36.50
     - 0.0677 / 0.0676
   * - 1 : 1 : 1
     - 17.02 / 17.08
     - 20.95 / 21.19
     - 0.0561 / 0.0560

HRR5 reads up to 0.31 dB high. That remainder comes from the T/50 step on the ideal mixer's unfiltered
output: at T/200 the 12 : 17 : 12 case read 66.92 dB.

5.4 rx_i's schematic
--------------------

``mako hrr-schematic`` runs both forms on rx_i's schematic at tt and 300 MHz, side by side on one thread each,
and fails when the short form reads a higher HRR3 or HRR5 than the in-channel form. The table below is from
run A-5, beside S4's 62.95 dB and 66.88 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Form
     - gconv (mS)
     - HRR3 (dB)
     - HRR5 (dB)
     - LO cycles
     - Analysis (s)
     - s an LO cycle
   * - short
     - 45.91
     - 45.96
     - 46.56
     - 90
     - 86.8
     - 0.964
   * - in-channel
     - 46.87
     - 49.28
     - 49.51
     - 240
     - 226.3
     - 0.943

In the fresh-clone CI run A-7 the same runs read the same figures, at 1.11 and 0.98 s an LO cycle beside
the other checks, and the pair took 235 s of the run's 869 s.

Both forms meet the 35 dB of the hrr3 and hrr5 rows on the schematic at this point, 14 to 17 dB under the
ideal-device figure. The cause of that gap has not been studied. The bench's step and settling were chosen for
Zin, and the HRR of rx_i moves with them by several dB. The table below gives both forms with their step
limit and settling changed in the deck (run A-6). At T/200 and 50 ns the short form read HRR3 0.03 dB above
the in-channel form at the same settings, so the order that ``make check`` holds is not settled at a finer
step. The hrr bench needs its own step and settling study before its figures stand in the signed-off rows.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Form
     - Step
     - Settling
     - HRR3 / HRR5 (dB)
   * - short
     - T/50
     - 50 ns
     - 45.96 / 46.56
   * - short
     - T/50
     - 150 ns
     - 46.58 / 46.14
   * - short
     - T/200
     - 50 ns
     - 50.71 / 46.09
   * - short
     - T/200
     - 150 ns
     - 48.95 / 46.84
   * - in-channel
     - T/200
     - 50 ns
     - 50.68 / 49.60

6. Runs
=======

The figures above come from the runs below, made on this machine (8 cores) on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Output
   * - A-1
     - ``make all`` and ``make picture`` at commit da401c0
     - doc/array.png
   * - A-2
     - ``make all``, ``signoff run signoff/baseband.toml --only drawn`` and ``mako reduce`` at commit 85bc64e
     - build/signoff/baseband/report.json and build/reduced/hr_gm_array.spice
   * - A-3
     - ``make centroid`` at commit b8ffbbb
     - what the check printed
   * - A-4
     - ``signoff run signoff/baseband.toml --only faults`` at commit da401c0
     - build/signoff/baseband/faults/dummy_removed/command.log
   * - A-5
     - ``make hrr`` (two jobs) at commit f529779
     - build/check/hrr/method.csv and build/check/hrr/rx_i.csv
   * - A-6
     - the standalone decks of both forms at commit f529779 with their step limit and settling edited, run
       with ngspice on rx_i's schematic at tt and 300 MHz; the edited decks are not kept
     - the figures that ngspice printed
   * - A-7
     - ``bash .ci/run`` on a fresh clone of commit 81e9e0f, HOME empty, CI=true
     - the figures and elapsed minutes that .ci/run prints
