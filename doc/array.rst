====================
mako-tiles gm array
====================

1. The array
============

hr_gm_array recombines the baseband phases of the I channel with three groups of gm_unit cells in the ratio
12 : 17 : 12, which stands for 1 : sqrt(2) : 1 (17/12 is 0.17 % above sqrt(2)). Group A takes bb1 and bb5,
group B bb0 and bb4, group C bb7 and bb3, and every drain sums onto outp and outn. The units of one group share
one tail node (tail_a, tail_b, tail_c), so each group is one differential pair split into units for matching.
The sizer's site map places the 41 units on a 9 x 5 grid with 4 inner dummies, and rings it with 27 gate loads
and 5 edge dummies, 11 x 7 sites in all. The loads give every bb net the gate load of 17 units (Section 6).
Group B holds the centre site, and every group is point-symmetric about it. The tiler draws the array from that
map, so the netlist, the GDS and the check below read one plan.

The picture below shows the drawn array (run A-8). Blue sites are group A, orange group B, green group C,
yellow the loads and grey the dummies. The hatched rows are the Metal4 buses and the violet columns the Metal5
spines. It was made by ``make picture`` (doc/array_picture.py in KLayout), which reads the built GDS and
sizing.json.

.. image:: array.png
   :width: 240

2. Sites and wiring
===================

A unit site is a gm_unit, the pmos differential pair and its pmos tail, 8.4 um wide and 37.57 um tall, with
the tail node brought out as a port. A load site is a gm_load, the unit's leaves with the tail device tied off
and two gm_gate devices whose gates are on one bb pair and whose source, drain and body are on vdd. A dummy
site is a gm_dummy, drawn from the unit's leaves with gate, source, drain and tail on vdd inside the cell, so
every dummy device has its four terminals on one net. gm_gate keeps the outline of the input leaf, so all
three cells have one size and the same wells. The sites abut side by side. Rows stand 0.83 um apart (a pitch
of 38.4 um), because each site's ports are full-height Metal3 straps, and abutted rows would join the gate nets
of the units above one another. The gap also keeps the rows' wells 0.62 um apart (NW.b). The outline is
92.4 x 267.97 um.

Each row carries one Metal4 bus for every net that it joins, 1.0 um wide on a 2.2 um pitch from 3.0 um above
the row's foot. Inner rows carry up to 15 nets, the three tails among them, and the two edge rows vdd and the
loads' bb nets. A Via3 joins each port strap of a unit or a load to the bus of its net, and each of a dummy's
eight straps to vdd. The Metal5 spines run the full height over the two edge columns, 0.5 um wide on a 1.0 um
pitch, and join every bus of their net through a Via4. The port spines carry the pins, and the three tail
spines join each group's rows and carry none. The table below lists them with their x from the array's left
side.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Spine
     - Side
     - x (um)
     - Bus above a row's foot (um)
   * - bb0
     - left
     - 0.35 to 0.85
     - 5.2
   * - bb1
     - left
     - 1.35 to 1.85
     - 9.6
   * - bb2
     - left
     - 2.35 to 2.85
     - 18.4
   * - bb3
     - left
     - 3.35 to 3.85
     - 16.2
   * - bb4
     - left
     - 4.35 to 4.85
     - 7.4
   * - bb5
     - left
     - 5.35 to 5.85
     - 11.8
   * - bb6
     - left
     - 6.35 to 6.85
     - 20.6
   * - bb7
     - left
     - 7.35 to 7.85
     - 14.0
   * - outp
     - right
     - 84.35 to 84.85
     - 31.6
   * - outn
     - right
     - 85.35 to 85.85
     - 33.8
   * - vb
     - right
     - 86.35 to 86.85
     - 22.8
   * - vdd
     - right
     - 87.35 to 87.85
     - 3.0
   * - tail_a (no pin)
     - right
     - 88.35 to 88.85
     - 25.0
   * - tail_b (no pin)
     - right
     - 89.35 to 89.85
     - 27.2
   * - tail_c (no pin)
     - right
     - 90.35 to 90.85
     - 29.4

The wiring capacitance of each net in the reduced netlist is given below (run A-9). The bb nets carry 441 to
519 fF. The spread between them, 78 fF, is about a third of one unit's gate load, which the load-equality check
on the schematic does not see.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Wiring (fF)
     - Net
     - Wiring (fF)
   * - bb0
     - 480.1
     - bb5
     - 519.1
   * - bb1
     - 517.4
     - bb6
     - 440.8
   * - bb2
     - 448.1
     - bb7
     - 499.3
   * - bb3
     - 514.9
     - outp
     - 693.4
   * - bb4
     - 498.2
     - outn
     - 883.4
   * - tail_a
     - 533.5
     - vb
     - 1101.9
   * - tail_b
     - 687.6
     - vdd
     - 2492.0
   * - tail_c
     - 511.0
     -
     -

3. Common centroid
==================

checks/centroid.py reads the built GDS with KLayout. It finds the sites as the references to gm_unit, gm_load
and gm_dummy in the array's top cell and places them on the grid of the units and dummies. It reads each
unit's group, and each load's pair, from the top-level nets that its inp and inn straps reach. A load never
counts in a group. The check fails when a group's centroid or the centroid of all sites lies more than 5 nm
from the centre of the sites' bounding box, when a unit lacks a site on any side, when a load is not on a load
site of the site map with the same pair, or when a group's, a pair's or the site count differs from the site
map. ``make centroid`` runs it on the built array. The table below gives what it printed (run A-10), and every
load pair matched the map (0, 5, 5 and 17 loads on bb0/bb4, bb1/bb5, bb7/bb3 and bb2/bb6).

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
6 nm off fails, and 4 nm off passes. Loads copied far outside the grid fail as misplaced loads and leave their
group's centroid where it was, and so do a load traded with a dummy or a unit, a load on another or a reversed
pair and a missing load. The same check reads a p+ substrate-tap ring with ``--ring``. Its cases (a closed ring
on vss passes; a gap, another net or a cell outside the ring fails) stand ready for rx_i, whose switch bank the
ring will surround.

The fault dummy_removed plants a patch that drops the spare edge dummy at (4, 0), below a unit, from the site
map and takes out the map's own neighbour and grid rules, so that the hole reaches the GDS. signoff's faults
check remakes the array in the fault's copy and runs ``make centroid`` there, and it caught the fault in run
A-13. Run on a copy outside signoff (run A-11), the check printed that the array has 76 sites where the map has
77, that unit (4, 1) has no site below it, and that the centroid of all sites lies 1519.8 nm from the centre.
LVS alone would not see the hole, since both tools drop shorted dummies.

4. Sign-off and reduction
=========================

hr_gm_array is signed off with the other drawn cells on its reduced netlist. The table below gives signoff's
drawn checks on it (run A-9).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck
   * - lvs
     - 231 devices and 12 ports match
   * - pex
     - 5,427 fF of wiring
   * - lef
     - 12 pins on Metal5, no metal outside a PIN or OBS, 92.4 by 267.97 um

The kit's KLayout LVS deck (``make lvs``) also matches hr_gm_array against build/netlist/hr_gm_array.spice
(run A-9). It compares gm_unit, gm_load and gm_dummy as subcircuits and matched gm_dummy's devices on both
sides, so the schematic keeps the dummies as they are drawn.

Magic extracts one device for every finger, and ``mako reduce`` merges the fingers of each device and drops
the devices whose four terminals are one net. Since a group's units share their tail, gate, drain and body
nets, the merge takes each group to three devices, and each load net to one. The table below gives the
devices before and after (run A-9).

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
     - 15
     - 3 a group and 1 a loaded bb net; 288 tied-off fingers dropped (9 dummies and the loads' tails)
   * - wiring capacitors
     - 117
     - 5,427.191 fF before and after

hr_gm_array.spice defines gm_unit, gm_load and gm_dummy before the array, so it stands alone, and rx_i's
schematic calls the array from it.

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

``mako hrr-schematic`` runs both forms on rx_i's schematic at tt and 300 MHz with the match bench's settings
(T/50, reltol 3e-3, 50 ns), side by side on one thread each, and prints whether the short form reads a higher
HRR3 or HRR5 than the in-channel form. The table below is from run A-12, on the schematic with the shared tails
and the loads, beside S4's 62.95 dB and 66.88 dB.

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
     - 45.76
     - 57.68
     - 53.02
     - 90
     - 185.0
     - 2.055
   * - in-channel
     - 46.83
     - 55.14
     - 53.69
     - 240
     - 399.8
     - 1.666

The short form reads HRR3 2.5 dB above the in-channel form, the reverse of the order that its tone plan
implies. This stands as a listed miss, which ``make hrr`` prints and which fails nothing. Before the loads, the
same runs read 45.96 and 49.28 dB (run A-5), and the order held. The match bench's step does not hold HRR near
55 dB, but the order does not hold at a finer step either. At T/800 with reltol 3e-3 and 150 ns of settling
the short form read 56.74 and 66.18 dB (run L-2) and the in-channel form 56.22 and 58.48 dB (run L-5), so the
short form reads HRR3 0.5 dB and HRR5 7.7 dB higher. The fundamental on the outermost bin keeps the baseband
roll-off from raising the HRR read, but the residual itself moves with the tones' offsets from the LO
harmonics, and its cause has not been studied. The hrr bench's own step study takes this order up.

6. Equal loads
==============

6.1 The unequal paths
---------------------

The recombination cancels the third and fifth harmonics only when every path has the same transfer, and the
array's gates are part of each path's baseband capacitance. Before the loads, the 17 units of group B put their
gates on bb0 and bb4, 12 units on bb1, bb3, bb5 and bb7, and a MIM of the centre group's AC gate capacitance
(3.81 pF) stood on bb2 and bb6. The load-equality check (Section 6.3) read that schematic at T/800 (run L-1).
The 12-unit paths led the mean progression by up to 0.84 degree at the fifth's bin at tt and 1.09 at ss, and
bb2 and bb6 lagged by up to 1.26 and 1.90 degrees, since the MIM was sized from the gates' AC capacitance at the
DC point, which is more than their load in the transient. HRR3 / HRR5 read 46.99 / 45.80 dB at tt and 300 MHz.

6.2 The loads
-------------

Every bb net now carries the gates of 17 units' worth. A load must track the units' gates over corners and
bias and draw no current, and the loads of one net share their terminals, so that the reduction merges them
into one device a net. gm_gate is the unit's input device with a narrower finger, its gate on the bb net and
its source, drain and body on vdd. Its channel sits in strong inversion and carries no current. A tail-tied
form, with source and drain on the tail node of the group on the same pair (bb2 and bb6 on group B's), tracked
the units' operating point but not their load: on the Q pair the tail moves against the gate, and the form
missed by 0.29, 0.12 and 0.46 degree at tt, ss and ff. A unit copy with its own tail would match by
construction and add 27 units' current and 81 devices.

The probe runs below (run P-1) set the finger. They used a stand-in of rx_i's schematic with each group merged
into three devices and each net's loads merged into one device, at T/800, reltol 3e-3 and 50 ns of settling,
and read the worst deviation from the mean progression at the fifth's bin. The live form is the unit copy with
its own tail, whose outputs went to a held node.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loads
     - tt (deg)
     - ss (deg)
     - ff (deg)
   * - MIM on bb2 and bb6 only (the old rx_i)
     - 1.27
     - not run
     - not run
   * - live unit copies
     - 0.050
     - 0.062
     - 0.057
   * - gm_gate at the input's finger
     - 2.06
     - not run
     - not run
   * - gm_gate at 0.53 of it
     - 0.095
     - 0.160
     - 0.039
   * - gm_gate at 0.5145 of it (4.97 um)
     - 0.039
     - 0.096
     - 0.098

A gm_gate at the input's finger carries about 1.9 units' load, so the finger is 0.5145 of the input's. The
ratio centres the ss and ff runs, whose spread comes from the units' moderate inversion against the load's
strong inversion. Even the live copies leave about 0.05 degree, a pattern that comes from elsewhere in the
circuit. The sizer writes the finger from that ratio. The loads' 54 devices draw the gate current of 1.2 V
across their oxide, under 0.2 uA at every corner (datasheet "mako-tiles sizer", Section 7).

6.3 The load-equality check
---------------------------

The hrr bench prints the phase of each bb net's bin phasor at the third's and the fifth's bins
(bbK_third_deg, bbK_fifth_deg). ``mako load-check`` reads them from a log, takes out the ideal progression
(path k + 1 leads path k by n x 45 degrees at harmonic n, in the sense of x = Re(X e^(j w t))), takes the
circular mean of what remains as the reference, and fails when a net lies more than 0.1 degree from it at the
fifth's bin. It prints the third's deviations too. Its cases (tests/cases/loads, written by make_cases.py)
hold 0.099 degree on either side to a pass and 0.101 to a miss, find the worst net in both orders, keep a mean
across +-180 degrees and fail a missing log, a garbled line and a missing net.

The check was compared with a hand figure on the ideal mixer with 1 kohm and 10 pF on every bb net and 1 pF more
on bb3 (cargo test, T/800, 300 MHz). In closed form bb3 lags by 1.346 degrees at 4 MHz and 2.252 at 8 MHz, which
gives deviations of -1.178 and -1.971 degrees on bb3 and +0.168 and +0.282 on the others. The check read the
same within 0.005 degree, and within 0.0005 degree of zero with equal loads.

6.4 The balanced schematic
--------------------------

``make loads`` (``mako load-schematic``) runs the short form on rx_i's schematic at T/800, reltol 3e-3 and
150 ns of settling, one run a corner, and applies the check. The tables below are from runs L-2 (300 MHz, tt,
ss and ff) and L-3 (500 MHz, tt). From the window after 50 ns to the one after 150 ns the deviations moved by
at most 0.012 degree.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net at the fifth's bin (deg)
     - tt, 300 MHz
     - ss, 300 MHz
     - ff, 300 MHz
     - tt, 500 MHz
   * - bb0
     - +0.021
     - +0.025
     - -0.029
     - +0.013
   * - bb1
     - -0.040
     - -0.055
     - -0.044
     - -0.049
   * - bb2
     - -0.030
     - -0.088
     - +0.086
     - -0.058
   * - bb3
     - -0.013
     - +0.005
     - -0.052
     - +0.010
   * - bb4
     - +0.032
     - +0.094
     - -0.063
     - +0.086
   * - bb5
     - +0.027
     - +0.060
     - -0.005
     - +0.049
   * - bb6
     - -0.012
     - -0.050
     - +0.092
     - -0.045
   * - bb7
     - +0.015
     - +0.008
     - +0.014
     - -0.006
   * - worst
     - bb1, pass
     - bb4, pass
     - bb6, pass
     - bb4, pass

The same runs give the bench's own figures below. The aim of 55 dB at tt is met at 300 and 500 MHz. At ff and
300 MHz HRR3 reads 54.13 dB, 0.9 dB under the aim, with every phase inside the check, so the remainder is not
the loads' phase. The amplitudes at the third's bin differ by up to 0.6 % between the nets that carry units and
bb2 and bb6 (run P-1), which the check does not read.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - gconv (mS)
     - HRR3 (dB)
     - HRR5 (dB)
   * - tt, 300 MHz
     - 45.74
     - 56.74
     - 66.18
   * - ss, 300 MHz
     - 38.16
     - 58.27
     - 64.65
   * - ff, 300 MHz
     - 55.68
     - 54.13
     - 64.12
   * - tt, 500 MHz
     - 43.01
     - 57.97
     - 63.58

6.5 A merged group under mismatch
---------------------------------

The reduction merges each group into three devices, a tail and two input devices. The kit's mismatch section
(mos_tt_mismatch) scales delvto (2.2 mV um) and factuo (0.33 % um) with the device's area, but draws dl (2 nm)
once a device instance and dw (4 nm) on an instance's total width. One merged device for 12 units therefore
draws its length mismatch once, where 12 unit devices averaged 12 draws. ``make reduction`` holds each merged
group's currents and gm to Magic's per-finger netlist, and then runs 400 fixed-seed samples of the array alone
at tt on the merged netlist and on the schematic, where each unit has its own devices. It fails when a
group's gm sigma merged lies under the per-unit one, or when their ratio lies more than 15 % from the hand
ratio. The hand ratio comes from the kit's parameters and the sensitivities of the group's gm to each of them
in a nominal run with each parameter moved, and the length draw of the tails is about 90 % of a merged
group's variance. The table below is from run A-13.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - Group
     - Units
     - gm (mS)
     - Sigma merged
     - Sigma per unit
     - Ratio read
     - Ratio from the kit
   * - A
     - 12
     - 9.178
     - 0.144 %
     - 0.069 %
     - 2.09
     - 2.41
   * - B
     - 17
     - 13.004
     - 0.151 %
     - 0.051 %
     - 2.95
     - 2.83
   * - C
     - 12
     - 9.179
     - 0.155 %
     - 0.063 %
     - 2.45
     - 2.41

Each merged group's currents and gm agreed with Magic's netlist to every printed digit. A merged group reads
its gm sigma 2.1 to 3.0 times the per-unit one, so the Monte Carlo rows that signoff simulates on the reduced
netlist are conservative by about that factor in the groups' gm spread. Group A's ratio lies 13.3 % under the
hand figure, inside the 15 %, where each sigma of 400 samples spreads about 3.5 %.

7. Runs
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
   * - A-8
     - ``make all`` and ``make picture`` at commit 720ff64
     - doc/array.png
   * - A-9
     - ``make all``, ``signoff run signoff/baseband.toml --only drc,lvs,pex,lef`` and
       ``checks/klayout_lvs.py`` on hr_gm_array and gm_unit at commit acf8f80
     - build/signoff/baseband/report.json, build/check/lvs and build/reduced/hr_gm_array.spice
   * - A-10
     - ``make centroid`` on the build of A-9
     - what the check printed
   * - A-11
     - tests/faults/dummy_removed.patch applied to a copy of commit 70a02d7, then ``make tile`` and
       ``make centroid`` there
     - what the check printed
   * - A-12
     - ``make hrr`` (two jobs) at commit 74967ec, beside runs L-2 and L-3
     - build/check/hrr/rx_i.csv
   * - L-1
     - ``mako load-schematic --corners tt,ss,ff --jobs 3`` on rx_i's schematic before the loads (commit
       1ba1e5b with the check of commit 1a64e3a)
     - build/check/loads
   * - L-2
     - ``mako load-schematic --corners tt,ss,ff --jobs 3`` at commit 5aa4fbb, beside L-3
     - build/check/loads/tt, ss and ff
   * - L-3
     - ``mako load-schematic --corners tt --lo 500`` at commit 5aa4fbb, beside L-2
     - build/check/loads/tt_500
   * - L-5
     - the in-channel deck of run A-12 with its .tran card set to T/800 and a window after 150 ns, run with
       ngspice on the same schematic at tt and 300 MHz beside other runs, run C-4 of the cost datasheet among
       them (1,748 s of analysis); the edited deck is not kept
     - the figures that ngspice printed
   * - A-13
     - ``bash .ci/run`` on a fresh clone of commit 873293b, HOME empty, CI=true (27 min, beside run C-4);
       ``make reduction`` within it
     - the figures that .ci/run prints
   * - P-1
     - probe decks of a merged-group stand-in of rx_i's schematic with each load form, at T/800, written by a
       script outside the repository and not kept, at tt, ss and ff and 300 MHz
     - the bb phases and figures that ngspice printed
