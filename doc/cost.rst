==============================
mako-tiles cost of an LO cycle
==============================

1. The simulated netlist
========================

Every row of the specification is judged on the extracted rx_i at three corners, three LO points and, for the
Monte Carlo rows, 40 samples, and all of it must run inside CI. What a run costs follows the devices that it
simulates and the time points that it takes in each LO cycle.

Magic extracts one device line for every finger, so ``signoff`` simulates the project's own reduction of
Magic's netlist. ``mako reduce`` merges the fingers of one device into one multi-finger line and drops MOS
whose four terminals are one net, and it copies every wiring capacitor (datasheet "Layout of the array tiles",
Section 4). The units of a gm group share one tail node and the gate loads of a bb net share their terminals,
so the reduction also merges the array hr_gm_array into three devices a group and one load device on each of
the six loaded bb nets, 15 in all.

Before rx_i was drawn, its cost was measured on stand-ins built from rx_i's schematic. The Magic and the
reduced stand-ins take gm_unit, mixer_path and rp_bank from Magic's netlists or from the reduced ones and keep
the schematic's array, with its 9 dummy sites left out as the reduction drops tied-off devices and its gate
loads (gm_load) as drawn in the schematic. The merged stand-in takes mixer_path and rp_bank from the reduced
netlists and the whole array from the reduced hr_gm_array, to stand for the drawn rx_i. The table below gives
the MOS devices that each netlist simulates after flattening (run C-4). The drawn rx_i and its cost are in
Section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Netlist
     - MOS devices
     - Note
   * - rx_i's schematic
     - 268
     - the 77-site gm array holds 231, of which 81 are gate loads
   * - stand-in from Magic's netlists
     - 1,223
     - one device a finger
   * - stand-in from the reduced netlists
     - 241
     - dummy sites left out, the array's units apart
   * - merged stand-in
     - 52
     - the reduced array of 15 devices

2. Bench settings
=================

The match bench runs 16 ideal LO pulse sources with the step limited to T/50, reltol 3e-3 and 50 ns of settling
before its 250 ns window. The step study of the match datasheet ("mako-tiles match", Section 8) chose them,
holding Zin within 1 % and S11 within 0.1 dB of the pulse LO at T/200 with 150 ns of settling. LO sources with
smooth edges, which set no breakpoint, missed that tolerance at every step, so the pulse sources stay. Below,
"reference" is the pulse LO at T/200 with 150 ns of settling (200 LO cycles a 500 MHz run) and "chosen" is the
bench's setting (150 cycles).

The hrr bench (short form, tones on the 12, 4 and 8 MHz bins) runs with the pulse LO at T/800, reltol 3e-3 and
150 ns of settling before its 250 ns window, the settings of the load-equality runs. It is charged that
settling until its own check shows a shorter one holds.

3. Cost of an LO cycle
======================

In run C-4, ``mako cost-study`` ran one batch at tt. It ran the match bench on the four netlists at 500 MHz with
the reference and the chosen settings and at 300 MHz with the chosen, and the hrr bench at 500 MHz on the
reduced and the merged stand-ins. Absolute times on this machine move by up to half from batch to batch, so
every run's cost an LO cycle is also given as a ratio to the schematic's match reference at 500 MHz in the same
batch. The seconds are ngspice's transient analysis time. The table below gives the match runs of run C-4.

.. list-table::
   :header-rows: 1
   :widths: 11 10 7 10 7 9 8 8 9 21

   * - Netlist
     - Settings
     - LO (MHz)
     - Seconds
     - Cycles
     - s a cycle
     - Points a cycle
     - Ratio
     - S11 (dB)
     - Zin (ohm)
   * - schematic
     - reference
     - 500
     - 593.2
     - 200
     - 2.966
     - 339
     - 1
     - -16.32
     - 43.05 - j12.55
   * - schematic
     - chosen
     - 500
     - 259.7
     - 150
     - 1.731
     - 173
     - 0.584
     - -16.27
     - 43.01 - j12.61
   * - schematic
     - chosen
     - 300
     - 159.4
     - 90
     - 1.771
     - 181
     - 0.597
     - -16.93
     - 44.09 - j12.16
   * - Magic
     - reference
     - 500
     - 2,851.3
     - 200
     - 14.257
     - 337
     - 4.81
     - -11.42
     - 35.44 - j18.42
   * - Magic
     - chosen
     - 500
     - 1,383.6
     - 150
     - 9.224
     - 178
     - 3.11
     - -11.48
     - 35.52 - j18.27
   * - Magic
     - chosen
     - 300
     - 834.9
     - 90
     - 9.276
     - 186
     - 3.13
     - -13.33
     - 39.04 - j16.14
   * - reduced
     - reference
     - 500
     - 676.4
     - 200
     - 3.382
     - 337
     - 1.14
     - -11.80
     - 36.19 - j17.92
   * - reduced
     - chosen
     - 500
     - 239.8
     - 150
     - 1.599
     - 174
     - 0.539
     - -11.87
     - 36.23 - j17.73
   * - reduced
     - chosen
     - 300
     - 134.2
     - 90
     - 1.491
     - 183
     - 0.503
     - -13.59
     - 39.54 - j15.90
   * - merged
     - reference
     - 500
     - 121.0
     - 200
     - 0.605
     - 337
     - 0.204
     - -11.79
     - 36.15 - j17.92
   * - merged
     - chosen
     - 500
     - 63.6
     - 150
     - 0.424
     - 174
     - 0.143
     - -11.85
     - 36.19 - j17.77
   * - merged
     - chosen
     - 300
     - 36.3
     - 90
     - 0.403
     - 184
     - 0.136
     - -13.57
     - 39.60 - j15.99

The hrr runs of the same batch, with the figures that the bench reads at 500 MHz, are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 10 10 8 12 10 10

   * - Netlist
     - Seconds
     - Cycles
     - s a cycle
     - Points a cycle
     - Ratio
     - gconv (mS)
     - HRR3 (dB)
     - HRR5 (dB)
   * - reduced
     - 1,290.9
     - 200
     - 6.454
     - 872
     - 2.18
     - 42.97
     - 59.10
     - 63.18
   * - merged
     - 299.5
     - 200
     - 1.498
     - 872
     - 0.505
     - 42.94
     - 58.97
     - 61.68

The merged stand-in with the chosen settings costs 0.424 s an LO cycle, 0.143 of the schematic's reference,
inside the target of 0.21. Merging the array takes the reduced stand-in from 1.599 to 0.424 s a cycle with the
chosen settings, from 3.382 to 0.605 s with the reference and from 6.454 to 1.498 s on the hrr bench, 3.8, 5.6
and 4.3 times less. The hrr bench at T/800 takes 872 time points a cycle against 174 for the chosen match
settings, and on the merged stand-in it costs 3.53 times as much a cycle.

Merging moves the figures little. The merged stand-in reads S11 within 0.03 dB and Zin within 0.3 % of the
reduced one at both LO points. On the hrr bench gconv agrees within 0.1 %, and the merged array reads HRR3
0.13 dB and HRR5 1.50 dB lower. Both read S11 4.4 to 4.5 dB worse than the schematic at 500 MHz, as the
reduced stand-in did in run C-1.

Note that the absolute times of this batch are 1.5 to 2.1 times those of run C-1 for the schematic and the
Magic stand-in. The batch shared the machine with other simulations and builds, and with its own five runs the
load average read 12.8 ten minutes after the start, 7.3 after twenty and 4.9 after thirty. The ratios hold
within the batch only as far as its runs shared the machine alike. The schematic's reference ran in the first
ten minutes. Its chosen run, which ran from 19 to 23 minutes and so nearer in time to the merged runs, puts the
merged stand-in at 0.245 of the schematic at the same settings.

4. The ledger
=============

The ledger rests on the drawn rx_i. It counts the rows that ``signoff run`` holds once the match and the hrr
benches run on rx_i's reduced extraction, at tt, ss and ff and at 100, 300 and 500 MHz, in LO cycles of settling
and window (at 500 MHz a microsecond is 500 cycles). Every run is charged 150 ns of settling before its 250 ns
window. The match bench settles for 50 ns, but the step study that chose it ran on the schematic, so its rows
keep 150 ns here until that choice is checked on the drawn rx_i at both of the study's LO points. The hrr rows
are priced at c_hrr, the drawn rx_i's cost a cycle on the hrr bench at T/800, and the match rows at c, its cost
a cycle on the match bench with the chosen settings, both at 500 MHz.

.. list-table::
   :header-rows: 1
   :widths: 46 12 18 24

   * - Bench
     - Runs
     - LO cycles
     - Cost a cycle
   * - match (0.15 + 0.25 us)
     - 9
     - 1,080
     - c
   * - hrr (0.15 + 0.25 us)
     - 9
     - 1,080
     - c_hrr
   * - hrr Monte Carlo, 40 samples at 500 MHz
     - 40
     - 8,000
     - c_hrr
   * - rows in all
     - 58
     - 10,160
     - 1,080 c + 9,080 c_hrr

Run C-6 (Section 5) gives c = 0.506 s and c_hrr = 2.038 s (4.03 c). The table below puts them in, and again
with every cost 1.5 times higher. Every figure in it is an estimate. The simulation times are the batch's costs
a cycle times the cycles above, spread evenly over the cores. The minutes for DRC, LVS, extraction, LEF and the
fault build are carried over from the ledger of run C-1, made before rx_i was drawn, and were not measured
again.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Item
     - 8 cores
     - 8 cores, costs x 1.5
     - 2 cores
     - 2 cores, costs x 1.5
   * - match rows
     - 1.1 min
     - 1.7 min
     - 4.6 min
     - 6.8 min
   * - hrr rows
     - 4.6 min
     - 6.9 min
     - 18.3 min
     - 27.5 min
   * - hrr Monte Carlo rows
     - 34.0 min
     - 50.9 min
     - 135.9 min
     - 203.8 min
   * - drc, lvs, pex, lef and fault build
     - about 1 min
     - about 1 min
     - about 2 min
     - about 2 min
   * - ``signoff run`` whole
     - 41 min
     - 61 min
     - 161 min
     - 240 min

At the batch's costs ``signoff run`` takes about 41 min on 8 cores, one minute inside its budget of 42 min, and
161 min on 2 cores. With every cost 1.5 times higher it takes 61 min on 8 cores and misses the budget. The hrr
rows carry 97 % of the core time, and the 40 samples alone 86 %, or 34 min on 8 cores. At the batch's c_hrr / c
of 4.03, ``signoff run`` ends within 42 min on 8 cores for c_hrr of 2.10 s or less. The batch's hrr run on the
drawn rx_i ran while the machine was at its busiest (Section 5), and the same deck took 1.536 s a cycle in run
C-7, a quarter less. With the match bench's own 50 ns of settling the match rows take 810 cycles, 0.3 min less
on 8 cores.

The table leaves out the benches and faults that are not built. At this batch's c, the ripple, supply, noise and
iip3 rows of the earlier ledger (6,940 cycles) would add about 7 min on 8 cores and 29 min on 2. The fault
deleted_unit, 1,080 cycles at c_hrr on two of the eight cores or on one of two, would add a fault phase of about
18 min on 8 cores and 37 min on 2. The ledger of run C-4, which held those rows and priced every row on the
merged stand-in with the match rows at 0.3 us, put ``signoff run`` at about 50 min on 8 cores and 170 min on 2.
``.ci/run`` adds ``make``, the own checks, cargo test and ``make after`` to ``signoff run``. The own checks have
grown since run C-1 (below), so its time is not estimated here, and ``release:budget:ci_time`` stays pending.

In run C-5, .ci/run ran only the match bench, on rx_i's schematic, since rx_i was not drawn then. On a fresh
clone it took 25 min (1,528 s) on 8 cores with the machine otherwise idle, of which the spec check of ``signoff
run``, the nine match runs, took 255 s. The own checks have grown: the hrr bench on rx_i's schematic, which
now holds the loads, took 347 s of ``make check`` on two jobs, and the reduction check with its 400 samples of
the array 4.7 min on three. Earlier fresh-clone runs took 9 min (run C-3, before the gm array) and 14 min
(before the loads).

5. Cost on the drawn rx_i
=========================

rx_i is now drawn whole. ``signoff`` simulates the project's reduction of Magic's netlist of it, one flat
subcircuit rx_i with the schematic's ports, and ``mako cost-study`` reads that file whole as its drawn netlist.
The study stops before any run when the reduced rx_i is missing, carries another header or other ports, or calls
a cell that it does not hold. The table below gives the devices of the drawn rx_i before and after the
reduction, counted as device lines, and those of the schematic and the merged stand-in after flattening (run
C-6).

.. list-table::
   :header-rows: 1
   :widths: 32 12 28 28

   * - Netlist
     - MOS devices
     - Other devices
     - Note
   * - Magic's netlist of the drawn rx_i
     - 1,758
     - 40 cap_cmim, 23 rppd, 613 wiring capacitors, 23 resistors
     - one device a finger, 1,378 PMOS and 380 NMOS
   * - drawn rx_i, reduced
     - 52
     - 40 cap_cmim, 23 rppd, 613 wiring capacitors, 23 resistors
     - 288 tied-off MOS dropped, the wiring capacitance of 14,112.8 fF kept
   * - rx_i's schematic
     - 268
     - 40 cap_cmim, 23 rppd
     - 240 PMOS and 28 NMOS, no wiring
   * - merged stand-in
     - 52
     - 40 cap_cmim, 23 rppd, 504 wiring capacitors, 17 resistors
     - the cells' wiring only

The resistors, Rfloat0 to Rfloat22 in the drawn rx_i, tie metal that reaches no device to ground through
1e15 ohm, so that ngspice finds a DC path. The reduced rx_i simulates as many MOS as the merged stand-in and
109 more wiring capacitors.

Run C-6 ran the match bench at tt on the schematic, the drawn rx_i and the merged stand-in, at 500 MHz with the
reference and the chosen settings and at 300 MHz with the chosen, and the hrr bench at T/800 and 500 MHz on all
three, 12 runs three at a time. The Magic and the reduced stand-ins were left out, since the drawn netlist
replaces them, and the merged stand-in stayed to show how near it came. Every run's cost a cycle is given as a
ratio to the schematic's chosen match run at 500 MHz in the same batch, and as a ratio to the schematic's run of
the same bench, settings and LO. This base differs from that of Section 3, which is the schematic's reference.
The table below gives the match runs.

.. list-table::
   :header-rows: 1
   :widths: 10 10 6 8 6 8 8 8 9 9 18

   * - Netlist
     - Settings
     - LO (MHz)
     - Seconds
     - Cycles
     - s a cycle
     - Points a cycle
     - Ratio
     - Ratio to the schematic
     - S11 (dB)
     - Zin (ohm)
   * - schematic
     - reference
     - 500
     - 786.6
     - 200
     - 3.933
     - 339
     - 2.35
     - 1
     - -16.29
     - 42.98 - j12.55
   * - schematic
     - chosen
     - 500
     - 250.6
     - 150
     - 1.671
     - 174
     - 1
     - 1
     - -16.42
     - 43.09 - j12.39
   * - schematic
     - chosen
     - 300
     - 158.9
     - 90
     - 1.766
     - 181
     - 1.06
     - 1
     - -16.93
     - 44.09 - j12.16
   * - drawn
     - reference
     - 500
     - 143.6
     - 200
     - 0.718
     - 344
     - 0.430
     - 0.183
     - -11.37
     - 35.31 - j18.43
   * - drawn
     - chosen
     - 500
     - 75.8
     - 150
     - 0.506
     - 187
     - 0.303
     - 0.303
     - -11.45
     - 35.38 - j18.22
   * - drawn
     - chosen
     - 300
     - 32.8
     - 90
     - 0.364
     - 185
     - 0.218
     - 0.206
     - -13.25
     - 39.00 - j16.31
   * - merged
     - reference
     - 500
     - 136.6
     - 200
     - 0.683
     - 336
     - 0.409
     - 0.174
     - -11.79
     - 36.16 - j17.92
   * - merged
     - chosen
     - 500
     - 59.1
     - 150
     - 0.394
     - 174
     - 0.236
     - 0.236
     - -11.86
     - 36.18 - j17.71
   * - merged
     - chosen
     - 300
     - 36.6
     - 90
     - 0.406
     - 184
     - 0.243
     - 0.230
     - -13.57
     - 39.56 - j15.95

The hrr runs of the same batch, with the figures that the bench reads at 500 MHz, are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 7 9 9 8 10 10 8 8

   * - Netlist
     - Seconds
     - Cycles
     - s a cycle
     - Points a cycle
     - Ratio
     - Ratio to the schematic
     - gconv (mS)
     - HRR3 (dB)
     - HRR5 (dB)
   * - schematic
     - 1,406.4
     - 200
     - 7.032
     - 872
     - 4.21
     - 1
     - 43.02
     - 56.82
     - 62.62
   * - drawn
     - 407.6
     - 200
     - 2.038
     - 872
     - 1.22
     - 0.290
     - 42.92
     - 59.20
     - 61.77
   * - merged
     - 313.4
     - 200
     - 1.567
     - 872
     - 0.938
     - 0.223
     - 42.94
     - 58.97
     - 61.68

The drawn rx_i with the chosen settings costs 0.506 s an LO cycle at 500 MHz, 0.303 of the schematic's chosen
run, and 2.038 s on the hrr bench, 0.290 of the schematic's hrr run and 4.03 times its own match run. Against the
merged stand-in of the same batch it costs 1.28 times as much with the chosen settings at 500 MHz, 1.05 times
with the reference and 0.90 times at 300 MHz. These differences are smaller than the 1.47 times by which one
deck moved between this batch and run C-7 (below). It takes 187 time points a cycle with the chosen settings
against 174 for the merged stand-in and the schematic.

The machine was shared with other simulations and builds. Its load average stood at 12 to 17 for the first 8
minutes of the batch, fell to about 3 by minute 11, about what the batch's own three runs make, and stayed
between 3 and 5.5 to the end. The hrr run on the drawn rx_i ran wholly in the busy part, the schematic's
reference and hrr runs began in it, and the merged stand-in's hrr run began at its end. Every other run, among
them both chosen runs at 500 MHz that set the base and c, ran in the quiet part. The schematic's reference thus
reads 2.35 of its chosen run here against 1.71 in run C-4. In run C-7 the same decks of the drawn rx_i took
0.344 s a cycle with the chosen settings and 1.536 s on the hrr bench, and the batch's figures are 1.47 and 1.33
times these.

The drawn rx_i reads S11 of -11.45 dB at 500 MHz with the chosen settings, 4.97 dB above the schematic and
0.41 dB above the merged stand-in, with Zin 2.2 % lower in its real part than the stand-in's. Its chosen run
holds the reference within 0.55 % in Zin and 0.08 dB in S11. The schematic's chosen run reads S11 0.12 dB below
its reference in this batch, past the step study's 0.1 dB, with Zin within 0.42 %. On the hrr bench the drawn
rx_i reads gconv 0.24 % below the schematic, HRR3 2.38 dB higher and HRR5 0.85 dB lower, and stays within
0.07 %, 0.23 dB and 0.09 dB of the merged stand-in.

The peak resident set of ngspice on the drawn rx_i is given below (run C-7, ``/usr/bin/time -v`` around one run
of each deck that the batch wrote). Both sit far inside the budget of 2.5 GiB a run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Peak resident set
     - Share of 2.5 GiB
     - Analysis time
   * - match bench, chosen settings, 500 MHz
     - 22.7 MiB (23,204 kB)
     - 0.9 %
     - 51.7 s
   * - hrr bench, T/800, 500 MHz
     - 40.1 MiB (41,028 kB)
     - 1.6 %
     - 307.2 s

6. Runs
=======

The figures above come from the runs below, made on this machine (8 cores) on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Command
     - Output
   * - C-1
     - ``make all`` and ``mako cost-study --out build --jobs 7`` at commit a668c7c. Magic's reference run,
       the last to end, ran beside ``make test`` (run M-3 of the match datasheet) for 9 of its 33 minutes and
       alone for the last 18
     - build/study/cost/cost.csv and build/study/cost/netlists
   * - C-2
     - ``mako cost-study --out build --jobs 5`` at commit fdc3e70 (reltol 2e-3, the sizing before the
       gate-fringe allowance)
     - build/study/cost/cost.csv
   * - C-3
     - ``bash .ci/run`` on a fresh clone of commit 069faae, HOME empty, CI=true
     - the elapsed minutes that .ci/run prints
   * - C-4
     - ``make all``, then ``target/release/mako cost-study --out build --jobs 5`` at commit f938f30, 47.6 min
       of wall time. Five runs of the batch ran at once until the last short run ended after 26 min, and
       Magic's reference ran on alone for the last 22 min, beside other work on the machine
     - build/study/cost/cost.csv and build/study/cost/netlists
   * - C-5
     - ``bash .ci/run`` on a fresh clone of commit 1b55ab7, HOME empty, CI=true
     - the figures and elapsed minutes that .ci/run prints
   * - C-6
     - ``make all`` at commit 5978d6f, then ``cargo build --release`` and ``target/release/mako cost-study
       --out build --jobs 3`` at commit 69ffeca, from 20:25 to 20:49 UTC, 23.5 min of wall time. The load
       average, read each minute, stood at 12 to 17 until minute 8 and at 3 to 5.5 from minute 11
     - build/study/cost/cost.csv and build/study/cost/netlists
   * - C-7
     - ``PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -v ngspice -b NAME.sp`` on copies of run C-6's
       decks drawn_chosen_500mhz and drawn_hrr_t800_500mhz, side by side from 20:47 UTC, beside the end of
       run C-6's last run, with the load average between 1.8 and 3.4
     - build/study/cost/memory/NAME, with the time report in time.txt
