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

rx_i is not drawn yet, so its cost is measured on stand-ins built from rx_i's schematic. The Magic and the
reduced stand-ins take gm_unit, mixer_path and rp_bank from Magic's netlists or from the reduced ones and keep
the schematic's array, with its 9 dummy sites left out as the reduction drops tied-off devices and its gate
loads (gm_load) as drawn in the schematic. The merged stand-in takes mixer_path and rp_bank from the reduced
netlists and the whole array from the reduced hr_gm_array, so it simulates what ``signoff`` will once rx_i is
drawn. The table below gives the MOS devices that each netlist simulates after flattening (run C-4).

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

``mako cost-study`` runs one batch at tt: the match bench on the four netlists at 500 MHz with the reference and
the chosen settings and at 300 MHz with the chosen, and the hrr bench at 500 MHz on the reduced and the merged
stand-ins. Absolute times on this machine move by up to half from batch to batch, so every run's cost an LO
cycle is also given as a ratio to the schematic's match reference at 500 MHz in the same batch. The seconds are
ngspice's transient analysis time. The table below gives the match runs of run C-4.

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

The locked table implies the runs of the extracted rx_i below, in LO cycles of settling and window (at 500 MHz a
microsecond is 500 cycles). The match bench's runs are 0.3 us long with the chosen settling. The hrr rows are
charged 150 ns of settling, and the benches that are not built keep 150 ns until each one's own check shows a
shorter one holds. The hrr rows are priced at c_hrr, the merged stand-in's cost a cycle on the hrr bench at
T/800, and every other row at c, its cost a cycle on the match bench with the chosen settings.

.. list-table::
   :header-rows: 1
   :widths: 46 12 18 24

   * - Bench
     - Runs
     - LO cycles
     - Cost a cycle
   * - match (0.05 + 0.25 us)
     - 9
     - 810
     - c
   * - hrr (0.15 + 0.25 us)
     - 9
     - 1,080
     - c_hrr
   * - hrr Monte Carlo, 40 samples at 500 MHz
     - 40
     - 8,000
     - c_hrr
   * - ripple (about 1.7 us in four runs)
     - 9
     - 4,590
     - c
   * - supply (0.1 us, 500 MHz)
     - 3
     - 150
     - c
   * - noise, iip3 (stretch, 300 MHz, short forms)
     - 6
     - 2,200
     - c
   * - rows in all
     - 76
     - 16,830
     - 7,750 c + 9,080 c_hrr
   * - fault deleted_unit (hrr3, 9 runs)
     - 9
     - 1,080
     - c_hrr
   * - fault rp_open (s11, 9 runs)
     - 9
     - 810
     - c

``signoff`` runs the faults after every other check, each fault's runs on its share of the cores (two of eight
with four faults), so the fault phase is wall time of its own. On 8 cores the rows take (7,750 c + 9,080 c_hrr)
/ 8 and the fault phase deleted_unit's 1,080 cycles on two cores, 540 c_hrr. On 2 cores the rows take
(7,750 c + 9,080 c_hrr) / 2 and deleted_unit runs on one core, 1,080 c_hrr.

Run C-4 gives c = 0.424 s and c_hrr = 1.498 s (3.53 c). The table below puts them in, and again with every
cost 1.5 times higher. Every figure in it is an estimate. The simulation times are the batch's costs a cycle
times the cycles above, spread evenly over the cores. The minutes for DRC, LVS, extraction, LEF and the fault
builds are carried over from the ledger of run C-1 and were not measured again.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Item
     - 8 cores
     - 8 cores, costs x 1.5
     - 2 cores
     - 2 cores, costs x 1.5
   * - rows
     - 35.2 min
     - 52.8 min
     - 140.7 min
     - 211.1 min
   * - fault phase
     - 13.5 min
     - 20.2 min
     - 27.0 min
     - 40.4 min
   * - drc, lvs, pex, lef and fault builds
     - about 1 min
     - about 1 min
     - about 2 min
     - about 2 min
   * - ``signoff run`` whole
     - 50 min
     - 74 min
     - 170 min
     - 253 min
   * - .ci/run
     - 57 min
     - 81 min
     - 187 min
     - 270 min

The .ci/run line adds the 7 min (8 cores) and 17 min (2 cores) that the ledger of run C-1 gave ``make``, the own
checks, cargo test and ``make after``. At the batch's costs ``signoff run`` takes about 50 min on 8 cores,
past its budget of 42 min, and .ci/run about 57 min, past its budget of 55 min but inside the specification's
60 minutes. With every cost 1.5 times higher neither holds. The hrr rows carry 81 % of the core time, the 40
samples alone 25 min on 8 cores. At the batch's c_hrr / c of 3.53, ``signoff run`` ends within 42 min on 8
cores for c of 0.36 s or less, and the 2-core rows and faults end within 50 minutes for c of 0.13 s or less.
``release:budget:ci_time`` stays in signoff/pending with these figures.

The .ci/run of today runs only the match bench, on rx_i's schematic, since rx_i is not drawn. On a fresh clone
it took 25 min (1,528 s) on 8 cores with the machine otherwise idle, of which the spec check of ``signoff run``,
the nine match runs, took 255 s (run C-5). The own checks have grown: the hrr bench on rx_i's schematic, which
now holds the loads, took 347 s of ``make check`` on two jobs, and the reduction check with its 400 samples of
the array 4.7 min on three. Earlier fresh-clone runs took 9 min (run C-3, before the gm array) and 14 min (before the
loads).

5. Runs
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
