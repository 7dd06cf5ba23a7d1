==================================================
mako-tiles match: mixer_path, rp_bank and Rp codes
==================================================

1. The design
=============

The I channel takes its input match from its eight mixer paths, after the paper "A Passive Mixer-First Receiver
Front-End without External Components for Mobile TV Applications", Section II.A. Path k samples rf onto its
sample capacitor Cs through the mixer switch in phase k. In the same phase a second switch joins the discharge
capacitor Cp to bb, and in the opposite phase (k + 4) a third switch joins Cp to the shared node rpn, where the
Rp bank discharges it towards vcm. Rp is never in the signal path while bb is connected, and the charge that
Cp loses each period sets the resistance that the baseband presents, which the mixer's transparency brings to
rf. Because the eight discharge windows never overlap, one bank serves every path.

vcm is 0 V (datasheet "mako-tiles sizer", Section 5), so the bank, the bias resistors and the capacitors all
return to vss and rx_i has no DC block. The element values below are those of ``mako size`` on specs/rx_i.toml
(run M-1).

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Element
     - Drawn as
     - Value
   * - Mixer switch
     - nmos 16 x 5.46 um and pmos 8 x 5.46 um, L 0.13 um
     - Ron 7.2, 10.0 and 5.8 ohm at tt, ss and ff (S2)
   * - Cs, bb to vss
     - 2 cmim of 70 x 47.62 um
     - 10 pF
   * - Cp, cp to vss
     - 3 cmim of 70 x 63.49 um
     - 20 pF
   * - Cp switch, bb to cp on phase k
     - nmos 16 x 5.46 um
     - as the mixer nmos
   * - Discharge switch, cp to rpn on phase k + 4
     - nmos 8 x 5.46 um
     - half the mixer nmos, so rpn holds 0.24 pF, 1.2 % of Cp
   * - Rp bank branch k (k = 0 to 3)
     - 2^k rppd of 3.8 x 1 um in parallel, nmos of 4 x 2^k fingers of 5.46 um
     - branch 0 is 114.9 ohm at tt, code 15 is 7.66 ohm
   * - Bias resistor, each bb to vss
     - rppd 0.5 x 38.65 um
     - 20 kohm at tt
   * - Load of bb2 and bb6
     - cmim 50.33 x 50.335 um
     - 3.8 pF, the gate capacitance of the 17 centre-group inputs
   * - MIM of rx_i
     - 8 x (Cs + Cp) and the two loads
     - 0.165 mm2, inside the 0.25 mm2 budget

Cs and Cp come from the design spec ([match]), and the sizer picks the bank. Its capacitor study
(match_capacitors.csv, run M-1) gives the best worst-corner S11 at each bench LO for Cs of 6, 10 and 15 pF and
Cp of 15, 20 and 25 pF, with the bank's resistance free. The table below shows part of it.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 20 20

   * - Cs (pF)
     - Cp (pF)
     - MIM (mm2)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 500 MHz (dB)
   * - 6
     - 20
     - 0.139
     - -15.15
     - -15.68
     - -14.70
   * - 10
     - 15
     - 0.133
     - -11.53
     - -15.84
     - -14.58
   * - 10
     - 20
     - 0.160
     - -14.52
     - -15.37
     - -14.18
   * - 10
     - 25
     - 0.187
     - -15.43
     - -14.79
     - -13.86
   * - 15
     - 20
     - 0.187
     - -13.75
     - -14.65
     - -13.62

At 100 MHz the charge that Cp removes each period sets a floor of 1 / (Cp fLO) under the baseband resistance
(500 ohm for 20 pF), so a smaller Cp loses the match there, and the best bank resistance lies at the low end of
the search (1 ohm). A larger Cp loses it at 500 MHz. More Cs adds reactance at the 4 MHz channel edge. Cs of
6 pF matches 0.3 to 0.6 dB better than 10 pF, and 10 pF is kept because Cs is also the baseband pole that filters
out-of-band tones (the paper's abstract). Phases 2 and 6 drive only the Q channel, which is not built, so their bb
nodes carry a MIM load equal to the gate capacitance that the centre group puts on bb0 and bb4.

The ports of the two cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Cell
     - Port
     - Use
   * - mixer_path
     - rf
     - RF input, common to the eight paths
   * -
     - bb
     - baseband node of the path, to the gm array
   * -
     - rpn
     - shared discharge node, to rp_bank
   * -
     - lo, lob
     - phase k and its complement
   * -
     - lo_discharge
     - phase k + 4
   * -
     - vdd, vss
     - supply
   * - rp_bank
     - rpn
     - shared discharge node
   * -
     - rp0 to rp3
     - Rp code, static, high selects a branch
   * -
     - vss
     - ground and vcm

2. The match model (S3)
=======================

The sizer predicts Zin with a model of the switched network itself. Each switch is its on-resistance, every
capacitor and resistor is linear, and each LO window lasts one eighth of the period less one 20 ps edge, as the
bench's pulses do from 50 % to 50 %. The periodic steady state under a tone e^(jwt) is found from the state transition over one LO period
(trapezoid steps, 64 in each window), and Zin is the ratio of the rf voltage and the source current at the tone.
The model holds 18 nodes (rf, eight bb, eight cp and rpn). It carries the Cp switch's resistance, the charge
that Cp shares with bb in its own window, and rpn's capacitance, which the paper's form does not.

The elements at each corner come from the sizer's own tables. Ron and the rf node capacitance come from S2,
the input gates' Cgg from the gm/ID tables (S1), and the rppd's head and sheet resistance from one ngspice run
of two kit rppd 1 um wide at each corner (rppd.csv, 70.0 ohm um and 256.9 ohm a square at tt). Cs and Cp
follow the kit's cmim corner (1.1 at wcs for ss, 0.9 at bcs for ff). The rf node carries 0.1 pF of wiring
beside the switches and 0.18 pF of gate fringe (the design spec's rf_bus and gate_fringe). The second is the
allowance for the outer gate fringe that Magic's one-finger lines put on rf beyond the merged lines that
signoff simulates, 0.171 pF with one path on and seven off, so the code table also matches Magic's reading
(datasheet "Layout of the array tiles", Section 4.1).

The paper's transparency form, Zin = 1 / (jw Csh + 1 / (Rsw + gamma Zbb || Zsh)) with gamma = 0.1187,
Rbb = 1 / (alpha Cp fLO), alpha = 1 - exp(-T / (8 R Cp)) and Zsh = N gamma (Rs + Rsw) / (1 - N gamma), is
computed beside it from the same elements. Its Zin lies 11 to 30 % from the bench's (Section 4). The two
differ most at 100 MHz, where Rs Cs is close to the 1.25 ns window and where Cp, larger than Cs, pulls bb well
below its held value when it connects, so bb is far from the constant voltage that the form assumes.

The bank's unit width is chosen from 0.5 to 5 um in 0.05 um steps so that, with the best code at each LO of the
table, the worst |Gamma| over tt, ss and ff is least. Each code is then chosen at each LO by the same rule,
from the full model. The same code holds at every corner and sample.

3. Code table
=============

The table below is the code of each LO frequency, with the bank's resistance and the predicted S11 at the tone
4 MHz above the LO (run M-1). The match bench takes the code of the nearest row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 14 14 14

   * - LO (MHz)
     - Code
     - Bank at tt (ohm)
     - S11 tt (dB)
     - S11 ss (dB)
     - S11 ff (dB)
   * - 100, 125
     - 15
     - 7.66
     - -14.67, -16.04
     - -14.09, -15.45
     - -14.27, -15.68
   * - 150
     - 13
     - 8.84
     - -16.42
     - -15.95
     - -15.87
   * - 175
     - 11
     - 10.45
     - -16.47
     - -15.97
     - -15.70
   * - 200, 225
     - 9
     - 12.77
     - -16.43, -16.38
     - -15.57, -15.68
     - -15.64, -15.36
   * - 250 to 500
     - 8
     - 14.36
     - -16.29 to -14.95
     - -15.26 to -13.94
     - -15.36 to -13.95

The predicted S11 is worst at the channel edge that the bench measures. At the three bench frequencies and
every corner, |Gamma| grows steadily from the LO (offset 0) to 4 MHz, for example from -22.10 to -16.07 dB at
300 MHz and tt, and the largest of offsets 0 to 4 MHz in 0.5 MHz steps lies at 4 MHz at all nine points
(build/size/match_offsets.csv, match_ripple.csv).

4. Predicted against simulated Zin
==================================

``make match`` runs ``signoff sim signoff/baseband.toml match --schematic`` on rx_i's schematic at tt, ss and
ff and 100, 300 and 500 MHz, and ``mako match-check`` holds each predicted Zin to within 20 % of the complex
Zin that the bench measured, and the predicted code to an S11 under the row's -10 dB. The table below is from
run M-3. The error is |Zin predicted - Zin measured| / |Zin measured|.

.. list-table::
   :header-rows: 1
   :widths: 9 9 7 19 19 11 12 14

   * - Corner
     - LO (MHz)
     - Code
     - Measured (ohm)
     - Predicted (ohm)
     - S11 (dB)
     - Error
     - Paper's form
   * - tt
     - 100
     - 15
     - 50.91 - j18.02
     - 51.39 - j18.38
     - -15.09
     - 1.1 %
     - 25.5 %
   * - tt
     - 300
     - 7
     - 43.54 - j11.66
     - 42.85 - j11.90
     - -16.99
     - 1.6 %
     - 12.2 %
   * - tt
     - 500
     - 7
     - 42.94 - j12.37
     - 41.57 - j12.71
     - -16.37
     - 3.1 %
     - 17.3 %
   * - ss
     - 100
     - 15
     - 55.70 - j19.27
     - 56.14 - j19.58
     - -14.56
     - 0.9 %
     - 20.3 %
   * - ss
     - 300
     - 7
     - 52.67 - j16.89
     - 51.66 - j17.04
     - -15.69
     - 1.9 %
     - 15.1 %
   * - ss
     - 500
     - 7
     - 52.23 - j19.22
     - 50.18 - j19.08
     - -14.61
     - 3.7 %
     - 20.5 %
   * - ff
     - 100
     - 15
     - 50.63 - j19.25
     - 51.30 - j19.40
     - -14.52
     - 1.3 %
     - 29.9 %
   * - ff
     - 300
     - 7
     - 38.57 - j9.57
     - 38.23 - j9.72
     - -15.53
     - 0.9 %
     - 11.3 %
   * - ff
     - 500
     - 7
     - 37.34 - j9.42
     - 36.62 - j9.78
     - -14.91
     - 2.1 %
     - 14.7 %

Row s11 is met on the schematic at all nine points, worst at -14.52 dB (ff, 100 MHz). The worst model error is
3.7 %, at ss and 500 MHz. The row still stands open in signoff/pending because rx_i is not laid out, so no
extracted run exists yet.

The model was first held to a transistor run of the plan's probe network (tests/cases/match/probe_300mhz.sp: 15
and 25 pF, Rp 30 ohm, ideal C and R, 300 MHz), which read 46.57 - j17.36 ohm. The model gives that within 3 %
(cargo test the_probe_network_reads_the_transistor_run). On a path that barely loads the source, its
baseband output lies within 2 % of the rf tone averaged over the window, sin(pi / 8) / (pi / 8) = 0.9745 by
hand (cargo test an_unloaded_path_holds_the_window_average).

5. Ripple, baseband pole and rpn's charge carry-over
====================================================

The same model gives the baseband output, the bb nodes summed with the I channel's weights (17 on bb0, 12 on
bb1 and bb7, and their negatives on bb4, bb5 and bb3), at the offset from the LO. Over offsets of -4 to 4 MHz in
0.5 MHz steps it predicts a ripple of 0.08 to 0.19 dB and a baseband pole (3 dB below the gain at the LO) of 22
to 34 MHz, above 25 MHz at ff and 100 MHz, where the search stops at a quarter of the LO (run M-1,
match_ripple.csv). The ripple bench, which is not built yet, is to check them within 0.3 dB.

rpn holds the discharge switches' capacitance, 0.24 pF at tt, 1.2 % of Cp, and carries charge from one path's
discharge window to the next. The model with rpn's capacitance and with it taken away differs by at most
0.16 ohm in Zin (ss, 500 MHz, match_carry.csv), well inside the 20 % tolerance. The sizer fails when rpn's
capacitance exceeds 2 % of Cp.

6. Method check of the bench
============================

The match bench (build/bench/match.sp, written by ``mako bench``) drives rf from a 50 ohm source to ground with
a -40 dBm tone 4 MHz above the LO, runs 16 ideal LO pulse sources at vdd, settles for 50 ns, and takes one
coherent window of 250 ns (25, 75 or 125 LO cycles and 26, 76 or 126 tone cycles). The step is limited to a
fiftieth of the LO period and reltol is 2e-3, the settings that Section 8.1 chose. It resamples rf and the
source voltage on a grid of 400 points an LO period, takes their components at the tone, and prints s11_db,
zin_re_ohm, zin_im_ohm and lo_cycles. It saves only v(rf) and v(source).

``make method`` runs the same deck writer on three known loads at 300 MHz in plain ngspice. The bench must read
a matched load under -40 dB, and the others within 0.2 dB of the hand figure with the sign of Im(Zin) kept. The
table below is from run M-8, with the bench's present settings.

.. list-table::
   :header-rows: 1
   :widths: 30 24 24 11 11

   * - Load
     - Hand (ohm)
     - Bench (ohm)
     - Hand (dB)
     - Bench (dB)
   * - 50 ohm
     - 50
     - 50.00 - j0.00
     - matched
     - -288.9
   * - 100 ohm
     - 100
     - 100.00 + j0.00
     - -9.54
     - -9.54
   * - 30 ohm and 10 pF in series
     - 30 - j52.35
     - 30.00 - j52.30
     - -4.64
     - -4.64

7. Layout
=========

Both cells are stacks of leaf tiles (datasheet "Layout of the array tiles", Sections 1 and 2). mixer_path is
72 um wide and 337 um tall (24,273 um2), with the switches at the bottom and the five MIM devices above them.
It shares its switch leaves with mixer_switch, which is now 72 um wide as well. rp_bank is 17.4 um wide and
77 um tall (1,342 um2), with each branch's resistors stacked below its switch and a substrate tie after each
branch. ``signoff run`` passed drc, lvs, pex and lef on gm_unit, mixer_switch, mixer_path and rp_bank, and the
KLayout LVS gate matched all four (run M-4).

8. Cost
=======

rx_i's schematic holds 268 PSP devices (the 77-site gm array alone 231), 42 cmim and 23 rppd. One match run at
500 MHz simulates 200 LO cycles. Run M-5, the tt run at 500 MHz alone on this machine, took 467 s, which is
2.34 s an LO cycle, about 4.7 times the plan's target of 0.5 s for the extracted rx_i. In run M-4 the spec
check of ``signoff run``, which is the same nine runs on 8 cores, took 652 s. ``make match`` and
``signoff run`` each make these nine schematic runs, so ``make test`` spends them twice until rx_i is laid
out, and the whole .ci/run took 31 min (1,876 s).

8.1 Step and settling
---------------------

The reference of the bench is the pulse LO with the step limited to T/200 and 150 ns of settling. ``mako
step-study`` (run M-6) ran rx_i's schematic at tt, at 100 and 500 MHz, with the pulse LO and with the smooth LO
(tanh edges that set no breakpoint) at steps of T/200, T/100 and T/50, and read windows after 50, 100 and 150 ns
from each run. It then tried four tolerance options, one at a time, at the largest step that held. A setting
holds when Zin stays within 1 % of the reference, as abs(Zin - Zin_ref) / abs(Zin_ref), and S11 within 0.1 dB,
at both LO points. The study takes the largest step, then the shortest settling, then the fastest run. The
table below gives the worse of the two LO points after 50 ns of settling and the time of the 500 MHz run (400
ns with all three windows, four runs at once). build/study/step/step.csv holds every window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - LO, step and option
     - Zin error (%)
     - S11 difference (dB)
     - 500 MHz run (s)
   * - pulse, T/200 (the reference)
     - 0.21
     - 0.06
     - 360
   * - pulse, T/100
     - 0.25
     - 0.06
     - 297
   * - pulse, T/50
     - 0.69
     - 0.00
     - 268
   * - smooth, T/200
     - 3.78
     - 0.75
     - 266
   * - smooth, T/100
     - 4.22
     - 0.98
     - 163
   * - smooth, T/50
     - 4.56
     - 1.23
     - 126
   * - pulse, T/50, reltol 2e-3
     - 0.32
     - 0.01
     - 155
   * - pulse, T/50, reltol 5e-3
     - 1.19
     - 0.19
     - 116
   * - pulse, T/50, chgtol 1e-13
     - 0.99
     - 0.19
     - 114
   * - pulse, T/50, trtol 14
     - 0.20
     - 0.03
     - 162

The bench therefore runs the pulse LO at T/50 with reltol 2e-3 and 50 ns of settling. trtol 14 held as well
and was 6 % slower over the two runs. The smooth LO missed at every step, by 1.4 to 6.3 % after 150 ns, and the
three windows of one smooth run differ by up to 3.7 % among themselves, where those of a pulse run differ by
0.3 % at most. Probe decks at T/1000 (run M-7) put the smooth LO 0.54 % from the reference at 100 MHz, but
1.6 % and 0.14 dB off at 500 MHz, where that run took 771 s. Note that its tanh edge is 20 ps from 10 to 90 %,
where the pulse's 20 ps edge runs from 0 to 100 %. With a 16 ps tanh edge, the pulse's own 10 to 90 % time,
the 500 MHz probe still read 1.0 % and 0.18 dB off, so the two LO forms differ in their waveform as well as in
the step they need. The study covers tt only.

8.2 Cost of an LO cycle
-----------------------

``mako cost-study`` (run M-9) ran the bench at tt in one batch on three netlists: rx_i's schematic, and two
stand-ins that take gm_unit, mixer_path and rp_bank from Magic's extraction and from ``mako reduce`` and leave
out the 36 dummy sites of the gm array. Each ran at 500 MHz with the reference and with the chosen settings,
and at 300 MHz with the chosen settings. The batch ran five runs at a time, and Magic's reference run ran without
the others for its last 17 of 30 minutes (beside the runs of another study for the last 4), so its ratio reads
low. The ratio is the time an LO cycle over that of the schematic's
reference run in the same batch, and S11 and Zin are those of each run.

.. list-table::
   :header-rows: 1
   :widths: 16 24 8 10 8 8 12 14

   * - Netlist
     - Settings
     - LO (MHz)
     - MOS devices
     - s a cycle
     - Ratio
     - S11 (dB)
     - Zin (ohm)
   * - schematic
     - reference
     - 500
     - 268
     - 1.48
     - 1
     - -16.37
     - 42.94 - j12.37
   * - schematic
     - chosen
     - 500
     - 268
     - 1.03
     - 0.70
     - -16.38
     - 42.83 - j12.27
   * - schematic
     - chosen
     - 300
     - 268
     - 0.69
     - n/a
     - -17.00
     - 43.43 - j11.56
   * - Magic
     - reference
     - 500
     - 1,142
     - 9.00
     - 6.08
     - -11.47
     - 35.42 - j18.21
   * - Magic
     - chosen
     - 500
     - 1,142
     - 5.17
     - 3.49
     - -11.49
     - 35.38 - j18.07
   * - Magic
     - chosen
     - 300
     - 1,142
     - 4.63
     - n/a
     - -13.30
     - 38.83 - j16.01
   * - reduced
     - reference
     - 500
     - 160
     - 1.11
     - 0.75
     - -11.84
     - 36.09 - j17.68
   * - reduced
     - chosen
     - 500
     - 160
     - 0.59
     - 0.40
     - -11.84
     - 36.07 - j17.63
   * - reduced
     - chosen
     - 300
     - 160
     - 0.46
     - n/a
     - -13.63
     - 39.37 - j15.62

The reduced stand-in with the chosen settings costs 0.40 of the schematic's reference an LO cycle, and a
500 MHz run of it is 150 LO cycles where the reference's is 200. The extracted stand-ins read S11 4.5 to 4.9
dB worse than the schematic at 500 MHz. The reduced one reads Zin 2.1 % from Magic's at 500 MHz and 1.6 % at
300 MHz, and S11 0.35 and 0.33 dB better, since its merged lines carry less gate fringe on rf than Magic's
one-finger lines.

9. Runs
=======

The figures above come from the runs below, made on this machine (8 cores) on 2026-12-19 (M-1 to M-5) and
2026-12-20 (M-6 to M-9).

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Command
     - Output
   * - M-1
     - ``make size`` at commit e0733e3
     - build/size/sizing.json, rppd.csv, match.csv, match_offsets.csv, match_ripple.csv, match_carry.csv,
       match_capacitors.csv
   * - M-2
     - ``make method``, in the fresh-clone CI run of commit 715c082
     - build/check/method
   * - M-3
     - ``make match``, in the same CI run
     - build/signoff/baseband.sim.match/spec/values.csv and build/check/match/compare.csv
   * - M-4
     - ``make lvs`` and ``signoff run signoff/baseband.toml``, in the same CI run
     - build/check/lvs and build/signoff/baseband
   * - M-5
     - ngspice on M-3's deck of tt at 500 MHz, alone on the machine
     - the time of the run
   * - M-6
     - ``mako step-study --out build --jobs 4`` at commit fdc3e70, beside M-7's 500 MHz deck
     - build/study/step/step.csv
   * - M-7
     - ngspice on M-6's decks smooth_t200 at 100 and 500 MHz and reference at 100 MHz with the step limit set
       to T/1000, and on the 500 MHz smooth deck with tau set for a 16 ps edge
     - build/study/probe
   * - M-8
     - ``mako method --out build`` at commit fdc3e70
     - build/check/method
   * - M-9
     - ``mako cost-study --out build --jobs 5`` at commit fdc3e70, after ``make all``
     - build/study/cost/cost.csv
