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
   * - MIM of rx_i
     - 8 x (Cs + Cp)
     - 0.160 mm2, inside the 0.25 mm2 budget

Cs and Cp come from the design spec ([match]), and the sizer picks the bank. Its capacitor study
(match_capacitors.csv, run M-1) gives the best worst-corner S11 at the design spec's lowest, middle and highest LO
(100, 300 and 500 MHz for rx_i) for Cs of 6, 10 and 15 pF and Cp of 15, 20 and 25 pF, with the bank's resistance
free. The table below shows part of it.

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
out-of-band tones (the paper's abstract). Phases 2 and 6 drive only the Q channel, which is not built. Their bb
nodes carry gate loads in the gm array, so that every bb node carries the gates of 17 units, and S3 counts
those gates on every path (datasheet "mako-tiles gm array", Section 6).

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
computed beside it from the same elements. Its Zin lies 8 to 29 % from the bench's (Section 4). The two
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

``signoff run`` runs the match bench on rx_i's schematic at tt, ss and ff and 100, 300 and 500 MHz, and
``make after`` runs ``mako match-check`` on the values of that run. It holds each predicted Zin to within 20 %
of the complex Zin that the bench measured, and the predicted code to an S11 under the row's -10 dB. The table
below is from run M-3. The error is |Zin predicted - Zin measured| / |Zin measured|.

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
     - 51.27 - j18.29
     - 51.44 - j19.00
     - -14.98
     - 1.4 %
     - 24.8 %
   * - tt
     - 300
     - 8
     - 43.97 - j11.94
     - 42.51 - j12.62
     - -17.00
     - 3.5 %
     - 11.4 %
   * - tt
     - 500
     - 8
     - 42.97 - j12.51
     - 40.87 - j13.68
     - -16.31
     - 5.4 %
     - 16.2 %
   * - ss
     - 100
     - 15
     - 56.08 - j19.73
     - 56.27 - j20.42
     - -14.36
     - 1.2 %
     - 19.9 %
   * - ss
     - 300
     - 8
     - 52.16 - j16.77
     - 50.94 - j17.89
     - -15.74
     - 3.0 %
     - 13.3 %
   * - ss
     - 500
     - 8
     - 51.95 - j19.19
     - 48.88 - j20.24
     - -14.61
     - 5.9 %
     - 18.9 %
   * - ff
     - 100
     - 15
     - 51.02 - j19.26
     - 51.21 - j19.91
     - -14.54
     - 1.2 %
     - 28.7 %
   * - ff
     - 300
     - 8
     - 39.03 - j9.08
     - 38.03 - j10.35
     - -15.97
     - 4.0 %
     - 8.4 %
   * - ff
     - 500
     - 8
     - 37.83 - j9.92
     - 36.18 - j10.61
     - -15.01
     - 4.6 %
     - 14.6 %

Row s11 is met on the schematic at all nine points, worst at -14.36 dB (ss, 100 MHz). The worst model error is
5.9 %, at ss and 500 MHz. The model carries the 0.18 pF gate-fringe allowance that the schematic does not, so
it reads Zin a little low at 300 and 500 MHz, where that capacitance weighs most. The row still stands open in
signoff/pending because rx_i is not laid out, so no extracted run exists yet.

The model was first held to a transistor run of the plan's probe network (tests/cases/match/probe_300mhz.sp: 15
and 25 pF, Rp 30 ohm, ideal C and R, 300 MHz), which read 46.57 - j17.36 ohm. The model gives that within 3 %
(cargo test the_probe_network_reads_the_transistor_run). On a path that barely loads the source, its
baseband output lies within 2 % of the rf tone averaged over the window, sin(pi / 8) / (pi / 8) = 0.9745 by
hand (cargo test an_unloaded_path_holds_the_window_average).

5. Ripple, baseband pole and rpn's charge carry-over
====================================================

The offset, ripple, carry-over and capacitor studies run at the spec's lowest, middle and highest LO, which
for rx_i are the bench's 100, 300 and 500 MHz. The same model gives the baseband output, the bb nodes summed with the I channel's weights (17 on bb0, 12 on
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
coherent window of 250 ns (25, 75 or 125 LO cycles and 26, 76 or 126 tone cycles). The source resistance, and
the reference of S11, is the design spec's source impedance (50 ohm). The step is limited to a fiftieth of the
LO period and reltol is 3e-3, the settings that Section 8 chose. It resamples rf and the source voltage on a
grid of 400 points an LO period, takes their components at the tone, and prints s11_db, zin_re_ohm,
zin_im_ohm, lo_cycles and points_per_cycle. It saves only v(rf) and v(source).

``make method`` runs the same deck writer on three known loads at 300 MHz in plain ngspice. The bench must read
a matched load under -40 dB, and the others within 0.2 dB of the hand figure with the sign of Im(Zin) kept. The
table below is from run M-2.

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
branch. ``signoff run`` passed drc, lvs, pex and lef on gm_unit, mixer_switch, mixer_path and rp_bank, with
the reduced netlists as their extraction, and the KLayout LVS gate matched all four (run M-4).

7.1 The match after extraction
------------------------------

rx_i is drawn whole (datasheet "Layout of the array tiles", Section 5), so ``signoff run`` judges s11 on its
reduced extraction at all nine points (run M-7), and ``make after`` runs the same bench on the schematic with
``signoff sim --schematic`` (run M-8) for S3's comparison in Section 4, which passed with the worst Zin error
at 6.00 % (tt, 500 MHz). The table below puts both side by side. Every extracted point meets the limit of
-10 dB, the worst by 0.53 dB at ss and 500 MHz, so the s11 row has left signoff/pending. The extraction
lowers Re(Zin) and makes it more capacitive at every point, most at 500 MHz, where it costs 3.9 to 5.0 dB. The
rf net carries 1,585.7 fF of wiring, 1,425.8 fF of it on the eight paths' own straps, against S3's rf allowance
of 0.1 pF, so the drawn rf wiring, not rx_i's feed, sets most of the loss.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24 16 24

   * - Corner and LO
     - Schematic S11 (dB)
     - Schematic Zin (ohm)
     - Extracted S11 (dB)
     - Extracted Zin (ohm)
   * - tt, 100 MHz
     - -14.93
     - 51.2 - j18.4
     - -13.72
     - 48.8 - j20.8
   * - tt, 300 MHz
     - -16.93
     - 44.1 - j12.2
     - -13.25
     - 39.0 - j16.3
   * - tt, 500 MHz
     - -16.42
     - 43.1 - j12.4
     - -11.45
     - 35.4 - j18.2
   * - ss, 100 MHz
     - -14.34
     - 56.1 - j19.8
     - -13.37
     - 53.2 - j22.4
   * - ss, 300 MHz
     - -15.75
     - 52.2 - j16.8
     - -12.65
     - 45.4 - j22.4
   * - ss, 500 MHz
     - -14.58
     - 51.9 - j19.3
     - -10.53
     - 39.9 - j26.0
   * - ff, 100 MHz
     - -14.48
     - 50.9 - j19.4
     - -13.29
     - 48.3 - j21.7
   * - ff, 300 MHz
     - -15.68
     - 39.0 - j9.7
     - -12.77
     - 35.4 - j13.6
   * - ff, 500 MHz
     - -14.95
     - 37.7 - j9.9
     - -11.09
     - 32.0 - j14.6

The bus resistance that "c" extraction leaves out moves Zin at tt and 100 MHz by 1.08 ohm and S11 by 0.15 dB
(datasheet "Layout of the array tiles", Section 5.4, run B-1).

8. Step limit, settling and tolerances
======================================

Every match run drives 16 LO sources across the whole of rx_i, so the bench's step limit, settling time and
tolerance options set most of its cost. ``mako step-study`` (run M-5) runs the bench on rx_i's schematic at tt,
at 100 and 500 MHz, and holds each setting to the reference, the pulse LO with the step limited to T/200 and
150 ns of settling. A setting holds when Zin stays within 1 % of the reference, as
\|Zin - Zin_ref\| / \|Zin_ref\|, and S11 within 0.1 dB, at both LO points. The settling times of 50, 100 and
150 ns are windows of one 400 ns run, each a coherent 250 ns long. The study tries the pulse LO and the smooth LO
(tanh edges that set no breakpoint) at steps of T/200, T/100 and T/50, then six tolerance options at the
largest step that holds. It takes the largest step, then the shortest settling, then the fastest run, and the
signed-off bench (``bench::CHOSEN``) carries its choice. The table below gives, after 50 ns of settling, the
worse of the two LO points, and the time and time points an LO cycle of the 500 MHz run (400 ns, six runs at
once). build/study/step/step.csv holds every window.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - LO, step and option
     - Zin error (%)
     - S11 difference (dB)
     - 500 MHz run (s)
     - Points a cycle
   * - pulse, T/200 (the reference after 150 ns)
     - 0.07
     - 0.01
     - 397
     - 338
   * - pulse, T/100
     - 0.18
     - 0.04
     - 355
     - 267
   * - pulse, T/50
     - 0.38
     - 0.06
     - 313
     - 228
   * - smooth, T/200
     - 3.29
     - 0.61
     - 312
     - 225
   * - smooth, T/100
     - 2.41
     - 0.48
     - 228
     - 136
   * - smooth, T/50
     - 3.28
     - 0.59
     - 160
     - 81
   * - pulse, T/50, reltol 2e-3
     - 0.43
     - 0.05
     - 237
     - 191
   * - pulse, T/50, reltol 3e-3
     - 0.22
     - 0.05
     - 209
     - 174
   * - pulse, T/50, reltol 5e-3
     - 1.25
     - 0.16
     - 178
     - 152
   * - pulse, T/50, chgtol 1e-13
     - 1.05
     - 0.17
     - 175
     - 152
   * - pulse, T/50, trtol 14
     - 0.27
     - 0.03
     - 231
     - 192
   * - pulse, T/50, reltol 2e-3 and trtol 14
     - 0.86
     - 0.17
     - 205
     - 163

The bench therefore runs the pulse LO at T/50 with reltol 3e-3 and 50 ns of settling. reltol 5e-3,
chgtol 1e-13 and the pair of reltol 2e-3 and trtol 14 are faster but move S11 by 0.16 to 0.17 dB at 500 MHz.
The method check passes with the chosen settings (Section 6).

The smooth LO missed at every step and settling, by 1.2 to 4.6 % in Zin, and the three windows of one smooth
run differ among themselves by up to 6.9 %, where those of a pulse run differ by 0.3 % at most. Without a
breakpoint an edge falls within one to three time points, and the charge that the switches move follows where
those points fall. Probe decks at T/1000 (run M-6, about 1,000 points a cycle) put the smooth LO 0.54 % from
the reference at 100 MHz, but 1.6 % and 0.14 dB off at 500 MHz, and a tanh edge of 16 ps from 10 to 90 %, the
pulse ramp's own figure, still 1.0 % and 0.18 dB off there. The two LO forms therefore differ in waveform as
well as in the step that they need. The smooth sources stay in the deck writer (``LoForm::Smooth``, with the
cargo test the_smooth_lo_phases_hold_width_gap_edge_and_complement), and the pulse sources remain the bench's.
The study covers tt only.

The cost of an LO cycle with these settings, on the schematic, on the extracted stand-ins and on the drawn
rx_i, is in the datasheet "mako-tiles cost of an LO cycle".

9. Runs
=======

The figures above come from the runs below, made on this machine (8 cores) on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Command
     - Output
   * - M-1
     - ``make size``, inside ``make test`` at commit 29245d0
     - build/size/sizing.json, rppd.csv, match.csv, match_offsets.csv, match_ripple.csv, match_carry.csv,
       match_capacitors.csv
   * - M-2
     - ``make method``, in the same ``make test``
     - build/check/method
   * - M-3
     - ``signoff run signoff/baseband.toml`` and ``make after``, in the same ``make test``
     - build/signoff/baseband/spec/values.csv and build/check/match/compare.csv
   * - M-4
     - ``make lvs`` and ``signoff run signoff/baseband.toml``, in the same ``make test``
     - build/check/lvs and build/signoff/baseband
   * - M-5
     - ``mako step-study --out build --jobs 6`` at commit b95a65f, beside one ngspice probe of another folder
     - build/study/step/step.csv
   * - M-7
     - ``signoff run signoff/baseband.toml`` at commit 5978d6f, rx_i on its reduced extraction
     - build/signoff/baseband/spec/values.csv; 4 min 29 s for the whole run, 219 s for the nine match runs
   * - M-8
     - ``signoff sim signoff/baseband.toml match --schematic`` and ``mako match-check`` on its values, on the
       views of M-7, beside two other jobs
     - build/signoff/baseband.sim.match/spec/values.csv; 10 min 16 s
   * - M-6
     - ngspice on decks of an earlier step study (commit fdc3e70, before the gate-fringe allowance moved the
       code table), with the step limit set to T/1000: the smooth LO at 100 and 500 MHz, the smooth LO with a
       16 ps edge at 500 MHz, and the reference at 100 MHz, each against that study's reference
     - build/study/probe
