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
Section 4). rx_i is not drawn yet, so its cost is measured on stand-ins: rx_i's schematic with gm_unit,
mixer_path and rp_bank taken from Magic's netlists or from the reduced ones, and the 36 dummy sites of the gm
array left out, as the reduction drops tied-off devices. The table below gives the MOS devices that each
netlist simulates after flattening (run C-1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Netlist
     - MOS devices
     - Note
   * - rx_i's schematic
     - 268
     - the 77-site gm array holds 231
   * - stand-in from Magic's netlists
     - 1,142
     - one device a finger
   * - stand-in from the reduced netlists
     - 160
     - dummy sites left out

2. Bench settings
=================

The match bench runs 16 ideal LO pulse sources with the step limited to T/50, reltol 3e-3 and 50 ns of settling
before its 250 ns window. The step study of the match datasheet ("mako-tiles match", Section 8) chose them,
holding Zin within 1 % and S11 within 0.1 dB of the pulse LO at T/200 with 150 ns of settling. LO sources with
smooth edges, which set no breakpoint, missed that tolerance at every step, so the pulse sources stay. Below,
"reference" is the pulse LO at T/200 with 150 ns of settling (200 LO cycles a 500 MHz run) and "chosen" is the
bench's setting (150 cycles).

3. Cost of an LO cycle
======================

``mako cost-study`` runs the match bench at tt on the three netlists in one batch, at 500 MHz with each setting
and at 300 MHz with the chosen one. Absolute times on this machine move by up to half from batch to batch, so
each figure is also given as a ratio to the schematic's reference run of the same batch, an LO cycle against an
LO cycle. The seconds are ngspice's transient analysis time. The table below is from run C-1 (seven runs at
once on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 16 12 9 11 11 9 11 21

   * - Netlist
     - Settings
     - LO (MHz)
     - s a cycle
     - Points a cycle
     - Ratio
     - S11 (dB)
     - Zin (ohm)
   * - schematic
     - reference
     - 500
     - 1.60
     - 338
     - 1
     - -16.33
     - 43.06 - j12.53
   * - schematic
     - chosen
     - 500
     - 0.91
     - 175
     - 0.57
     - -16.31
     - 42.97 - j12.51
   * - Magic
     - reference
     - 500
     - 9.69
     - 337
     - 6.07
     - -11.44
     - 35.49 - j18.40
   * - Magic
     - chosen
     - 500
     - 5.37
     - 176
     - 3.36
     - -11.48
     - 35.49 - j18.23
   * - reduced
     - reference
     - 500
     - 1.07
     - 336
     - 0.67
     - -11.82
     - 36.22 - j17.89
   * - reduced
     - chosen
     - 500
     - 0.58
     - 171
     - 0.36
     - -11.90
     - 36.25 - j17.66
   * - schematic
     - chosen
     - 300
     - 0.86
     - 182
     -
     - -17.00
     - 43.97 - j11.94
   * - Magic
     - chosen
     - 300
     - 5.43
     - 187
     -
     - -13.33
     - 39.00 - j16.11
   * - reduced
     - chosen
     - 300
     - 0.71
     - 184
     -
     - -13.62
     - 39.53 - j15.80

The reduced stand-in with the chosen settings costs 0.36 of the schematic's reference an LO cycle, against the
target of 0.3, and an earlier batch on the sizing before the gate-fringe allowance (run C-2) read 0.40. The
reduction takes Magic's netlist from 6.07 to 0.67 of the reference at the same settings, and the chosen
settings take each netlist to 0.54 to 0.57 of its own reference an LO cycle, by 171 to 176 time points a cycle
in place of 336 to 338. The rest of the cost is the pulse LO's breakpoints: 16 pulse sources put about 24 in
every LO cycle, and ngspice restarts its step at each. The smooth LO at T/50 took 81 points a cycle on the
schematic, but it read Zin 3.3 % off the reference. Timing within one batch also spreads: the reduced stand-in
cost 0.58 s a cycle at 500 MHz and 0.71 s at 300 MHz with the same settings.

The extracted wiring moves the match. The stand-ins read S11 4.4 to 4.9 dB worse than the schematic at
500 MHz (-11.5 to -11.9 dB against -16.3 dB) and 3.4 to 3.7 dB worse at 300 MHz, inside the -10 dB row but
with little margin. The reduced stand-in reads Zin within 2.4 % of Magic's and S11 0.3 to 0.4 dB better, since
its merged lines carry less gate fringe on rf. The rf wiring is redrawn, and S3 takes the drawn figure, in the
step of the match after extraction.

4. The ledger
=============

The locked table implies the runs of the extracted rx_i below, in LO cycles of settling and window (at 500 MHz a
microsecond is 500 cycles). The match bench's runs are 0.3 us long with the chosen settling. The other benches
are not built, and they keep 150 ns of settling until each one's own check shows a shorter one holds.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Bench
     - Runs
     - LO cycles
   * - match (0.05 + 0.25 us)
     - 9
     - 810
   * - hrr (0.15 + 0.25 us)
     - 9
     - 1,080
   * - hrr Monte Carlo, 40 samples at 500 MHz
     - 40
     - 8,000
   * - ripple (about 1.7 us in four runs)
     - 9
     - 4,590
   * - supply (0.1 us, 500 MHz)
     - 3
     - 150
   * - noise, iip3 (stretch, 300 MHz, short forms)
     - 6
     - 2,200
   * - rows in all
     - 76
     - 16,830
   * - fault deleted_unit (hrr3, 9 runs)
     - 9
     - 1,080
   * - fault rp_open (s11, 9 runs)
     - 9
     - 810

signoff runs the faults after every other check, each fault's runs on its share of the cores (two of eight with
four faults), so the fault phase is wall time of its own. With c seconds an LO cycle the rows take 16,830 c / 8
on 8 cores, and the fault phase the longest fault's runs, deleted_unit's 1,080 cycles on two cores, 540 c. On
2 cores the rows take 16,830 c / 2 and deleted_unit runs on one core, 1,080 c.

The table below puts in c of the reduced stand-in with the chosen settings, 0.58 s a cycle in run C-1, where
seven runs shared the 8 cores, as ``signoff run`` shares them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - LO cycles of wall time
     - 8 cores
     - 2 cores
   * - rows
     - 2,104 (8 cores), 8,415 (2 cores)
     - 20 min
     - 81 min
   * - fault phase
     - 540 (8 cores), 1,080 (2 cores)
     - 5 min
     - 10 min
   * - drc, lvs, pex, lef and fault builds
     - none
     - about 1 min
     - about 2 min
   * - ``signoff run`` whole
     -
     - 26 min
     - 93 min

With ``make`` (1 min), the own checks (4 min), cargo test (2 min) and ``make after``, .ci/run would take about
33 min on 8 cores, inside the 60 minutes, and about 110 min on 2 cores, past them. The 2-core case needs c of
0.32 s or less for its rows and faults to end within 50 minutes. ``release:budget:ci_time`` stays in
signoff/pending with these figures.

The .ci/run of today runs only the match bench, on rx_i's schematic, since rx_i is not drawn. On a fresh clone
it took 9 min (528 s) on 8 cores, of which the spec check of ``signoff run``, the nine match runs, took 195 s
(run C-3). Before the chosen settings and the one match pass, the fresh-clone runs of commits 715c082 and
8054536 took 31 and 27 min.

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
