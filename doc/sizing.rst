====================================================
mako-tiles sizer: gm unit, mixer switch, common mode
====================================================

1. The sizer
============

``mako size`` sizes gm_unit and mixer_switch from tables that it sweeps with ngspice on this machine,
in build/size/run, one thread a run. It reads the design spec and the corners and the supply-current row
of the locked limits, and writes build/size/sizing.json, which the leaf generator and the netlister read.
Each figure that it predicts goes to build/size/predictions.csv, and ``make predictions`` (part of
``make check``) simulates each one again and compares. The site map of the gm array is written into the same
sizing.json.

The design choices that the sizer works from are set in specs/rx_i.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Choice
     - Value
     - Use
   * - switch.ron
     - 10 ohm
     - Ron of one mixer switch at the slow corner (ss, 1.08 V, 85 °C), at vcm
   * - switch.length, fingers
     - 0.13 um, 16 and 8
     - nmos and pmos of the switch keep these finger counts
   * - switch.pmos_ratio
     - 0.5
     - pmos width over nmos width
   * - switch.vcm
     - 0 V
     - baseband and rf common mode (Section 5)
   * - gm.input_length, tail_length
     - 0.5 um, 1 um
     - gate lengths of the input pair and the tail
   * - gm.input_gm_id, tail_gm_id
     - 15 S/A, 8 S/A
     - gm/ID of the input pair and of the tail at tt
   * - gm.supply_margin
     - 0.1
     - part of the supply-current limit kept in hand

The sizer writes the files below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - size/gmid/{nmos,pmos}_{tt,ss,ff}.csv
     - gm/ID, ID/W, gds/ID, Cgg/W and Cdb/W against Vgs for each swept L
   * - size/switch/switch_{tt,ss,ff}.csv
     - Ron·W and rf-side capacitance per um of an on and an off device of each polarity, vcm 0 to 0.35 V
   * - size/gm_study.csv
     - width, gate capacitance, headroom and noise of the input pair for gm/ID 8 to 20 S/A
   * - size/vcm_study.csv
     - switch width, Ron, rf node capacitance and DC block for each vcm
   * - size/predictions.csv
     - each predicted figure with its corner, tolerance and bias
   * - size/rppd.csv and size/match*.csv
     - rppd head and sheet resistance, and the match study (datasheet "mako-tiles match")
   * - size/sizing.json
     - leaves, cell plans, vcm, unit current, headroom, the gm site map and the match section

A spec that the design cannot serve is refused with its file and key named, and no sizing.json is left for a
later step. The spec reader refuses an lo_max of 3.125 GHz or more, where the bench's LO pulse (T/8 less two
20 ps edges) keeps no flat top. The switched model's window, T/8 less one edge, closes only at 6.25 GHz.
``mako size`` removes an earlier sizing.json before it reads the spec, and writes sizing.json last, only when
the predicted S11 in match.csv meets the limits' s11 row at every LO of the code table and at every corner.
On a miss it keeps the tables for reading, names each corner's missed LOs and the worst point, and exits
non-zero. ``mako bench`` refuses a sizing whose code table reaches an LO where the pulse has no top, and
``mako match-check`` compares no predictions that lie beside no sizing.json. The cases below are in
tests/cases/spec/ (run S-8).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Outcome
   * - band_past_reach (3 to 3.13 GHz)
     - refused at reading: the pulse's top is -0.06 ps at 3.13 GHz
   * - band_inside_reach (3 to 3.12 GHz)
     - read, then refused by ``mako size``: S11 misses at 18 of 18 points, worst -4.23 dB at ss 3.12 GHz
   * - band_1_2_ghz (1 to 2 GHz)
     - refused by ``mako size``: S11 misses at 54 of 123 points (tt 1.65 to 2 GHz, ss 1.4 to 2 GHz, ff 1.675
       to 2 GHz), worst -7.46 dB at ss 2 GHz
   * - band_2_4_ghz, band_5_10_ghz
     - refused at reading, past the reach
   * - band_150_450_mhz (150 to 450 MHz)
     - sized, with the offset, ripple, carry-over and capacitor studies at 150, 300 and 450 MHz
   * - source_underflow (1e-400 ohm)
     - refused at reading: the number underflows
   * - a sizing whose code table ends at 3.2 GHz
     - refused by ``mako bench``: the pulse is -0.94 ps wide there

2. gm/ID tables (S1)
====================

Each table is a Vgs sweep in 10 mV steps of a 10 um, two-finger device at |Vds| = vdd/2, with source and
body joined, at each corner of the locked limits and at L = 0.13, 0.25, 0.5, 1 and 2 um. The PSP operating
point gives ids, gm, gds, the intrinsic cgg with both overlaps, and the drain junction cjd. Points below 1 pA
are dropped. A table is read on the strong-inversion side of the gm/ID peak, with ID interpolated on a log
scale.

The check runs an operating point of the sized device (its own width and fingers) at the Vgs and Vds that the
table gives for the design current, and compares gm. The table below is from run S-1 (Section 7); the
tolerance is 5 %.

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 18 14

   * - Device
     - Corner
     - Predicted gm
     - Simulated gm
     - Error
   * - gm input (53.5 uA)
     - tt
     - 802.6 uS
     - 784.9 uS
     - 2.26 %
   * - gm input
     - ss
     - 705.4 uS
     - 691.3 uS
     - 2.04 %
   * - gm input
     - ff
     - 947.8 uS
     - 923.8 uS
     - 2.60 %
   * - gm tail (107 uA)
     - tt
     - 856.0 uS
     - 837.4 uS
     - 2.23 %
   * - gm tail
     - ss
     - 762.4 uS
     - 747.0 uS
     - 2.05 %
   * - gm tail
     - ff
     - 988.8 uS
     - 964.9 uS
     - 2.48 %

Every prediction is 2.0 to 2.6 % high. The table's 5 um fingers and the sized 9.5 to 9.7 um fingers differ
in edge and junction shares, and the error has the same sign at every corner.

3. The gm unit
==============

The unit current comes from the supply-current row (5 mA). With 10 % kept in hand, 4.5 mA is shared by the
41 units and a bias reference that draws one unit's current, which gives 107 uA a unit in whole microamperes.
The table below lists the sizes from run S-1.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Device
     - W
     - L
     - Fingers
     - Bias at tt
   * - Input (each of two)
     - 57.96 um
     - 0.5 um
     - 6 of 9.66 um
     - 53.5 uA, gm/ID 15, |Vgs| 0.448 V
   * - Tail
     - 47.45 um
     - 1 um
     - 5 of 9.49 um
     - 107 uA, gm/ID 8, |Vgs| 0.580 V

The input gm/ID was set from the study below (run S-1, gm_study.csv), which holds the unit current and the
tail fixed. Headroom is vdd at ss (1.08 V) less vcm, the input's |Vgs| at ss and the tail's 2/(gm/ID), taken
from tables with the body on the source. Noise is the thermal noise of the pair referred to its input, with
the long-channel factor 2/3, at tt.

.. list-table::
   :header-rows: 1
   :widths: 15 15 18 17 15 20

   * - gm/ID
     - Input W
     - Input Cgg
     - |Vgs| at ss
     - Headroom
     - Noise
   * - 8 S/A
     - 12.3 um
     - 55 fF
     - 0.625 V
     - 0.174 V
     - 7.19 nV/√Hz
   * - 10 S/A
     - 20.6 um
     - 88 fF
     - 0.561 V
     - 0.238 V
     - 6.43 nV/√Hz
   * - 12 S/A
     - 32.1 um
     - 133 fF
     - 0.515 V
     - 0.284 V
     - 5.87 nV/√Hz
   * - 15 S/A
     - 57.9 um
     - 223 fF
     - 0.465 V
     - 0.334 V
     - 5.25 nV/√Hz
   * - 18 S/A
     - 99.4 um
     - 354 fF
     - 0.428 V
     - 0.372 V
     - 4.79 nV/√Hz
   * - 20 S/A
     - 141.5 um
     - 475 fF
     - 0.406 V
     - 0.393 V
     - 4.55 nV/√Hz

From 15 to 18 S/A the noise falls 9 % while the width and the gate capacitance on each baseband node grow
1.7 and 1.6 times, so 15 S/A is the knee. A bb node drives up to 17 input gates, 3.8 pF at 15 S/A, which
adds to the sample capacitor.

The table figures put the input source at |Vgs| above vcm with no body effect. In the unit the input body is
on vdd, so the study deck study/gm_headroom.sp measures the unit schematic itself. It sets the tail bias for
107 uA, holds both inputs at vcm and both outputs at 0.3 V, and compares each device's |Vds| with the PSP
saturation voltage vdss. The table below is from run S-3.

.. list-table::
   :header-rows: 1
   :widths: 12 17 17 17 17 20

   * - Corner
     - Tail |Vds|
     - Tail vdss
     - Tail margin
     - Input |Vds|
     - Input margin
   * - tt
     - 0.641 V
     - 0.220 V
     - 0.421 V
     - 0.259 V
     - 0.110 V
   * - ss
     - 0.519 V
     - 0.249 V
     - 0.269 V
     - 0.261 V
     - 0.092 V
   * - ff
     - 0.769 V
     - 0.186 V
     - 0.583 V
     - 0.251 V
     - 0.125 V

Body effect raises the input's |Vgs| at ss to about 0.56 V, so the tail keeps 0.27 V over saturation at
1.08 V where the tables gave 0.33 V. The input margin depends on the output level that the next stage holds,
which is 0.3 V here.

4. Switch Ron against capacitance (S2)
======================================

The switch tables sweep vcm from 0 to 0.35 V in 50 mV steps at each corner. An on device has its gate at vdd
(nmos) or 0 V (pmos), an off device the other way round, the nmos body is on vss and the pmos body on vdd.
Ron is 1 mV over the current with 1 mV across, and the capacitance is the PSP css, cgsol and cjs of the
source, the rf side of the switch. The sweep devices keep the switch's finger counts with 4 um fingers.

At vcm = 0 V the pmos is off in both states, because its gate and channel both sit at 0 V when it is meant
to conduct. The table below is from run S-1.

.. list-table::
   :header-rows: 1
   :widths: 12 20 22 22 24

   * - Corner
     - nmos Ron·W
     - nmos C on / off
     - pmos C on / off
     - pmos Ron·W
   * - tt
     - 630.5 ohm·um
     - 0.957 / 0.663 fF/um
     - 0.535 / 0.438 fF/um
     - 4.6e10 ohm·um
   * - ss
     - 872.8 ohm·um
     - 0.949 / 0.676 fF/um
     - 0.536 / 0.458 fF/um
     - 1.9e8 ohm·um
   * - ff
     - 507.2 ohm·um
     - 0.969 / 0.657 fF/um
     - 0.539 / 0.418 fF/um
     - 9.8e11 ohm·um

For 10 ohm at ss the nmos needs 87.3 um, drawn as 16 fingers of 5.46 um, and the pmos half is 8 fingers of
5.46 um. The rf node carries eight switches with path 0 on and seven off. The check simulates Ron of the
mixer_switch schematic with 1 mV across, and the rf node capacitance from the imaginary part of the rf
admittance at 500 MHz with eight mixer_switch instances, each baseband node held at vcm. The table below is
from run S-1; the tolerances are 10 % for Ron and 15 % for the capacitance.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 12 16 16 12

   * - Corner
     - Ron predicted
     - Ron simulated
     - Error
     - C predicted
     - C simulated
     - Error
   * - tt
     - 7.22 ohm
     - 7.08 ohm
     - 1.96 %
     - 646 fF
     - 656 fF
     - 1.49 %
   * - ss
     - 9.99 ohm
     - 9.76 ohm
     - 2.39 %
     - 660 fF
     - 671 fF
     - 1.63 %
   * - ff
     - 5.81 ohm
     - 5.71 ohm
     - 1.60 %
     - 638 fF
     - 646 fF
     - 1.34 %

Ron at ss, 1.08 V, 85 °C is 9.76 ohm, and the rf node carries 0.67 pF at 500 MHz, a reactance of 475 ohm. The
bus and any DC block add to it. Before the sized switch was measured, each deck was run on a known load: a
12 ohm resistor read 12 ohm, and 1 pF beside a 50 ohm resistor read 1 pF (cargo tests in src/sizer/predict.rs).

5. The common mode
==================

A higher vcm leaves the nmos less gate drive, so the same 10 ohm at ss needs a wider switch. Any vcm above
0 V also needs a DC block in rx_i, because the source drives rf at 0 V. The block is sized so that its
reactance at 100 MHz is 0.4 of the 50 ohm source, 20 ohm, which is 79.6 pF. Its area is taken at the kit's
bcs MIM value (its smallest), 0.9 of 1.5 fF/um2. The table below is from run S-1 (vcm_study.csv).

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 20 22

   * - vcm
     - nmos W
     - Ron tt / ff
     - C rf at ss
     - DC block
     - MIM area
   * - 0 V
     - 87.3 um
     - 7.23 / 5.81 ohm
     - 0.66 pF
     - none
     - 0
   * - 0.15 V
     - 124.8 um
     - 6.49 / 4.84 ohm
     - 0.92 pF
     - 79.6 pF
     - 0.059 mm2
   * - 0.2 V
     - 146.6 um
     - 6.17 / 4.44 ohm
     - 1.08 pF
     - 79.6 pF
     - 0.059 mm2
   * - 0.25 V
     - 177.6 um
     - 5.79 / 4.00 ohm
     - 1.30 pF
     - 79.6 pF
     - 0.059 mm2
   * - 0.35 V
     - 296.2 um
     - 4.81 / 2.98 ohm
     - 2.14 pF
     - 79.6 pF
     - 0.059 mm2

vcm = 0 V is chosen. It gives the narrowest switch and the least rf capacitance, and it needs no block. A block
would take a quarter of the 0.25 mm2 MIM budget and put 20 ohm in series with the match at 100 MHz. The cost
of 0 V is that the switch junctions sit at 0 V, so a negative swing on rf of about 0.5 V starts to forward-bias
them. A 0 dBm blocker at a matched input is 0.32 V peak.

6. The pmos half
================

The study decks study/charge_with_pmos.sp and charge_without_pmos.sp drive one mixer_switch from a 50 ohm
source at vcm into a 15 pF sample capacitor with 10 kohm to vcm. The LO is one 12.5 % phase at 500 MHz with
20 ps edges. The first deck drives lob as the complement of lo, and the second holds lob at vdd, so that the
pmos stays off and adds only its capacitance. Each run lasts 26 LO cycles and averages v(bb) over the last
five. The decks use reltol 1e-5, because the default left about 0.6 % error in a shift of a few millivolts.
The table below is from run S-2, with the switch sized for vcm = 0 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, vcm
     - Shift with pmos
     - Shift without
     - Ripple with
     - Ripple without
   * - tt, 0 V
     - -2.27 mV
     - -3.42 mV
     - 5.23 mV
     - 7.07 mV
   * - ss, 0 V
     - -1.45 mV
     - -2.34 mV
     - 4.01 mV
     - 5.54 mV
   * - ff, 0 V
     - -3.18 mV
     - -4.61 mV
     - 6.66 mV
     - 8.81 mV
   * - tt, 0.2 V
     - -1.20 mV
     - -2.22 mV
     - 3.97 mV
     - 5.68 mV

The pmos half lowers the DC shift by a third at vcm = 0 V and the ripple by a quarter. It does not conduct
there, so what it buys is the opposite edge coupling of its gate. It stays, as the complementary switch
that the specification names.

7. The gm site map
==================

The sizer plans the gm array as a 9 x 5 grid of unit sites inside a ring of edge sites, 11 x 7 sites in all:
41 units, 4 inner dummies, 27 gate loads and 5 edge dummies. Group B holds the centre site, and every group and
the inner dummies are point-symmetric about it, so each group's centroid lies on the centre. Mirror pairs are
then swapped between groups while that evens out the groups' mean x2, y2 and xy. The map from run S-6 is
shown below, top row first (e edge dummy, d inner dummy, and each load by the digits of its pair: 15 on bb1
and bb5, 73 on bb7 and bb3, 26 on bb2 and bb6).

.. code-block:: text

    e 26 26 26 73 15 26 26 26 26  e
   15  d  B  C  A  C  B  A  B  d 73
   73  B  A  C  B  A  C  A  B  C 15
   26  A  C  B  B  B  B  B  C  A 26
   26  C  B  A  C  A  B  C  A  B 26
   26  d  B  A  B  C  A  C  B  d 26
    e 15 73 26  e 26 26 26 15 73  e

The means are taken in site steps. The drawn array steps 8.4 um from column to column and 38.4 um from row to
row (datasheet "mako-tiles gm array", Section 2), so a step of x weighs less than a step of y in um. The swap
search stops in a local minimum, where the groups' mean x2 differ by up to 0.22 and their mean xy by up to 0.33
site steps squared.

The units of one group share one tail node (tail_a, tail_b and tail_c), so each group is one differential pair
split into units for matching. Every bb net carries the gates of 17 units' worth: bb0 and bb4 their 17 units
of group B, bb1, bb3, bb5 and bb7 their 12 units and 5 loads, and bb2 and bb6, which drive only the Q channel,
17 loads. The loads are handed out along the sides of the ring, each pair's in turn and the one spare site
last, and the four corners stay edge dummies. A load site is a gm_load, the unit's leaves with the tail device
tied off and two gm_gate devices, whose gates are on the pair and whose source, drain and body are on vdd.
gm_gate has the input's length and fingers (6 of 0.5 um), and its finger is 0.5145 of the input's, 4.97 um
against 9.66 um. Its leaf keeps the input leaf's outline, so a load site has the unit's wells and height. The
ratio is not a capacitance ratio that the tables give. The load's channel sits in strong inversion at vdd,
while the unit's input is in moderate inversion and its source follows the gate in part, so a load finger of
the input's width carried about 1.9 units' gate load in the hrr bench. The ratio was set from probe runs at
tt, ss and ff and checked by the load-equality runs (datasheet "mako-tiles gm array", Section 6).

The netlister writes hr_gm_array from the map, each dummy site as a gm_dummy whose devices have every
terminal on vdd and each load site as a gm_load on its pair. The study deck study/array_current.sp sets the
tail bias of a lone gm_unit for 107 uA and feeds the whole array from the same bias, every bb net at vcm and
both outputs at 0.3 V. The table below is from run S-7.

.. list-table::
   :header-rows: 1
   :widths: 15 25 30 30

   * - Corner
     - Array current
     - Array over one unit
     - Array less 41 units
   * - tt
     - 4.386 mA
     - 41.001
     - 72 nA
   * - ss
     - 4.387 mA
     - 41.000
     - 19 nA
   * - ff
     - 4.386 mA
     - 41.002
     - 199 nA

The loads and dummies draw under 0.2 uA, the gate current of the loads' 54 devices with 1.2 V across their
oxide, so the array's current is that of its 41 units. study/rx_supply.sp holds rx_i's schematic at its
operating point at tt with every switch off and the outputs at 0.3 V (run S-7). rx_i then draws 4.511 mA from
vdd, 42.16 times the unit current: 41 units, the bias reference and 17 uA more, of which 4.404 mA leave
through the outputs. That is inside the 5 mA row.

8. Runs
=======

The figures above come from the runs below, made on this machine (8 cores, ngspice with the kit's PSP
models), S-1 to S-5 on 2026-12-19 from commit 55db425 and S-6 to S-8 on 2026-12-20 at the commits given. Each
command rewrites its folder under build/.

.. list-table::
   :header-rows: 1
   :widths: 10 35 55

   * - Run
     - Command
     - Output
   * - S-1
     - ``make size predictions``
     - build/size (tables, studies, predictions) and build/check/predictions/compare.csv
   * - S-2
     - ``make study`` (charge_study)
     - build/study/charge_summary.txt
   * - S-3
     - ``make study`` (headroom_study)
     - build/study/headroom_summary.txt
   * - S-4
     - ``make study`` (array_study)
     - build/study/array_summary.txt
   * - S-5
     - ``make tile``
     - build/gds/gm_unit.gds
   * - S-6
     - ``make size`` at commit 5aa4fbb
     - build/size/sizing.json
   * - S-7
     - ``make study`` (array_study and supply_study) at commit 12acc2c
     - build/study/array_summary.txt and build/study/supply_summary.txt
   * - S-8
     - ``cargo test --release --test spec_cases`` at commit 9b9dd0b
     - target/tmp/spec_cases, one folder a case
