=============
Design review
=============

1. Findings
===========

The plan was reviewed before any design work (R1 to R13), again after the match probe (R14 to R18), once
more by reading the plan and the specification (C1 and C2), after the cost change that brought the reduced
extraction and the breakpoint-free LO sources (R19 to R23), while the gm array was drawn (R24 and R25), and
after the hrr change that brought equal loads, the shared tails and the converged hrr bench (R26 to R31), and
while rx_i was drawn whole (R32).
Each finding is a case that fails in the plan as it stood. The table below gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Where the cover is "not built
yet", the step of the order of work that builds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first table implied 119 extracted rx_i runs, 45 min on 8 cores for the rows alone at 3 min a run,
       and a 312-device probe took 1.0 s an LO cycle, so 3 min a run was optimistic.
     - high
     - Monte Carlo at 500 MHz only, a ledger in LO cycles, about 165 devices, ``.save`` of measured nodes only.
     - A stand-in of rx_i from the reduced cell netlists costs 0.58 s an LO cycle with the match bench's
       chosen settings, 0.36 of the schematic's pulse-LO run at T/200, and the filled ledger puts
       ``signoff run`` at about 26 min on 8 cores and 93 min on 2 (datasheet "mako-tiles cost of an LO
       cycle", Sections 3 and 4). The drawn rx_i is measured in the rx_i layout step.
   * - R2
     - ``make check`` ran before ``signoff run``, so S5 found no Monte Carlo values and no report.json.
     - high
     - ``make after`` runs after ``signoff run`` and reads its report, never re-simulating.
     - ``make check`` reads only build/ views made by ``make``. ``make after`` and its garbled-report case are not
       built yet (step 7).
   * - R3
     - Fault runs measure binding rows only, so a shrunk comparator input never fails comp_offset.
     - high
     - The patch changes the sizing, and the fault's command holds the comp sim's values to the limit.
     - Not built yet (step 9, fault comp_input_shrunk and row-checker cases).
   * - R4
     - The tiler drew 77 sites where the netlister wrote 41 units, so LVS fails and dummies on the tail bus
       draw 7.5 mA against the 5 mA limit.
     - high
     - The sizer writes one site map, read by netlister, tiler and centroid check, with dummies tied to vdd.
     - sizing.json holds the site map, and the netlister writes hr_gm_array from it with dummies on vdd. The
       cargo test netlist_instances_gds_references_and_sites_agree holds the netlist's instances, the GDS
       references and the sites equal for a small case map and for 12 : 17 : 12. The sizer datasheet's
       array-current run (Section 7) shows the 36 dummies drawing under 1 nA. The supply row waits for rx_i
       (step 6).
   * - R5
     - Two leaves each hold a KLayout variant cell "nmos" of another width, and a merged GDS keeps only one.
     - high
     - The tiler prefixes every imported structure with its leaf name and fails on a duplicate.
     - cargo tests two_leaves_that_each_hold_nmos_keep_both and a_duplicate_structure_name_fails.
   * - R6
     - About 2 pF on rf at 500 MHz gives Zin = 45.5 - j14.3 ohm where the model says 50 ohm, 31 % off.
     - medium
     - S3 carries the shunt capacitance Csh from S2 and predicts the ripple too.
     - S2 predicts the rf node capacitance of the eight switches and ``make predictions`` checks it within
       15 % at each corner (datasheet "mako-tiles sizer", Section 4). S3 carries it, with 0.1 pF of rf wiring
       and 0.18 pF of gate fringe, and ``make after`` holds the predicted Zin within 20 % of the match bench's
       values from ``signoff run`` on rx_i's schematic at tt, ss and ff and 100, 300 and 500 MHz. The worst
       error was 5.9 % (datasheet "mako-tiles match", Section 4). The predicted ripple waits for the ripple
       bench (step 7).
   * - R7
     - HRR in dB has a spread near 5.6 dB whatever the mismatch, so doubled A_VT stays within 1.5 in sigma.
     - medium
     - Compare the mean of 10^(-HRR/10) within a factor of 1.5.
     - Not built yet (step 7, a case with the coefficients doubled).
   * - R8
     - 57 against 53 ohm read -23.7 against -30.7 dB, while 40 and 62.5 ohm both read -19.1 dB.
     - medium
     - Bound the reflection coefficient, \|Gamma_model - Gamma_rx_i\| at most 0.05.
     - Not built yet (step 8, both cases).
   * - R9
     - A stretch row that stays unmet blocks every release.
     - low
     - Such a row stays printed with its best figure after analysis and three recorded attempts.
     - signoff/pending lists every stretch row. No attempt is recorded yet.
   * - R10
     - ``signoff sim --schematic`` over every row repeats all runs inside CI.
     - medium
     - ``make datasheet-full`` runs the schematic pass at a release, outside CI.
     - ``make test`` runs no schematic pass. ``make datasheet-full`` is not built yet (step 8).
   * - R11
     - A ripple run that saves every vector holds about 1.9 GB and a trnoise run 8.8 GB.
     - medium
     - Each bench saves only what it measures, under 2.5 GiB a run.
     - The match bench saves v(rf) and v(source) only. Its memory was not measured.
   * - R12
     - The rx_i step took about an hour of simulation a pass before any layout.
     - low
     - The order of work is split into eleven steps of about three hours.
     - The issues follow those steps.
   * - R13
     - The bench's coupling capacitor was an external part, and about 80 pF on chip had no area line.
     - high
     - The source drives rf directly, a DC block is drawn in rx_i if vcm is above 0 V, and MIM has a
       0.25 mm2 budget.
     - The sizer's common-mode study (datasheet "mako-tiles sizer", Section 5) chose vcm = 0 V, so rx_i needs
       no DC block. The match bench drives rf from its 50 ohm source with no part between them, and rx_i's
       MIM is 0.165 mm2, which the sizer holds under 0.25 mm2 (datasheet "mako-tiles match", Section 1).
   * - R14
     - The match margin was shown 1 MHz from the LO, about 7 dB better than at the 4 MHz channel edge.
     - high
     - S3 evaluates the bench's own tone at tt, ss and ff and picks each code by the worst \|Gamma\|.
     - The sizer evaluates the bench's tone at tt, ss and ff with the kit's cmim and rppd corners, 0.1 pF of
       rf wiring and 0.18 pF of gate fringe, and picks the bank and each code by the worst \|Gamma\|. Its
       offset study puts the largest \|Gamma\| of offsets 0 to 4 MHz at 4 MHz at all nine bench points, and
       the bench met s11 on the schematic at all nine, worst at -14.36 dB (datasheet "mako-tiles match",
       Sections 3 and 4).
   * - R15
     - A deck that printed the better of two tones passed every method check, whose loads are flat.
     - medium
     - One tone at the channel edge, and a series RC method load that catches a swapped sign of Im(Zin).
     - The match bench has one tone at flo + 4 MHz in one coherent 250 ns window. ``make method`` runs its
       deck writer on 50 ohm, 100 ohm and 30 ohm with 10 pF in series, and the cargo test
       a_swapped_sign_of_the_reactance_fails holds the sign (datasheet "mako-tiles match", Section 6).
   * - R16
     - With 196 devices the cost is about 0.56 s a cycle, 41 of the 42 min on 8 cores, and the LO edges alone
       hold it near 0.46 s.
     - medium
     - Shorter match runs and ordered levers, with a target of 0.35 s a cycle extracted.
     - The step study chose the pulse LO at T/50 with reltol 3e-3 and 50 ns of settling, and LO sources
       without breakpoints missed its 1 % hold at every step (datasheet "mako-tiles match", Section 8). The
       reduced stand-in costs 0.58 s a cycle, so the target is missed (datasheet "mako-tiles cost of an LO
       cycle", Section 3).
   * - R17
     - On 2 cores the Monte Carlo alone fits 60 min only below 0.40 s a cycle.
     - high
     - The 60 min hold on 8 cores, and .ci/run prints its core count first and its elapsed minutes last.
     - .ci/run prints both lines. Row release:budget:ci_time stays open until a whole 8-core run ends
       within 60 min, and the 2-core case stays unmet there.
   * - R18
     - Rp 12 ohm, Rdis 10 ohm and Cp 40 pF at 100 MHz give Rbb = 331 ohm, against 178 ohm from the limit
       form.
     - low
     - The sizer keeps the exponential form of alpha.
     - cargo test discharge_resistance_at_100_mhz_keeps_the_exponential (330 ohm against 176 ohm). The sizer's
       model goes further and simulates the switched network, since the paper's form read Zin up to 30 % off
       at 100 MHz (datasheet "mako-tiles match", Section 2).
   * - C1
     - Tones at flo + 4 MHz and flo - 4 MHz land in one output bin, so gains of -1.4 and -0.2 dB read
       -0.78 dB and a true ripple of 1.4 dB passes the 1.0 dB row.
     - high
     - No ripple run carries tones at +f and -f, and the method check has unequal sidebands.
     - Not built yet (step 7). The rule stands in the reason of row baseband:spec:ripple.
   * - C2
     - Comparator and ladder each pass at their own reference, while the lowest tap of a 0 to 1.2 V ladder
       is 75 mV, far below the nmos pair's threshold.
     - high
     - refn and refp are set once for both cells, and the comp bench runs at the lowest and highest tap.
     - Not built yet (steps 9 and 10). The rule stands in the reasons of the flash rows.
   * - R19
     - With ``extracted`` set to build/reduced, ``signoff extract`` on an empty build/ fails, and on an old
       build/ it hands back the reduced file headed "extracted by the project", so a changed layout is never
       simulated.
     - high
     - ``extracted = "$reduced"`` with ``reduced`` in [vars]; ``make`` runs ``signoff extract ... -D reduced=``
       and then ``mako reduce``, which refuses a netlist that Magic did not write.
     - Every .ci/run starts from an empty build/, where ``make`` extracts with the setting taken away and then
       reduces (run C-3 of the datasheet "mako-tiles cost of an LO cycle"). The reducer's case
       project_header.spice, headed as the project's own extraction, must fail (cargo test
       unreadable_cut_missing_and_foreign_netlists_fail).
   * - R20
     - An Rp opened in rx_i's layout alone makes Magic's netlist differ from the schematic, so signoff refuses
       the reduced netlist and s11 errors instead of failing.
     - high
     - rp_open's patch opens Rp in the cell plan that both the tiler and the netlister read.
     - Not built yet (the step of the match after extraction builds rp_open and runs it through signoff's
       faults check).
   * - R21
     - The fault runs come after every other check on a share of the cores, 10.5 min at 0.5 s a cycle, which
       the ledger did not count.
     - high
     - The ledger counts the fault phase as wall time of its own, and the hrr bench moves to bins of 4, 8 and
       12 MHz in one 0.25 us window.
     - The ledger in the datasheet "mako-tiles cost of an LO cycle", Section 4, counts the fault phase apart
       from the rows, on two of the eight cores. The hrr bench reads bins of 4, 8 and 12 MHz in one 0.25 us
       window and runs once on rx_i's schematic in ``make check`` (datasheet "mako-tiles gm array", Section 5).
   * - R22
     - With "c" extraction the rf and rpn buses' resistance, of the order of Rsw and Rp, is not seen, and 6 ohm
       more on one path moves its Rbb at 100 MHz by 13 %.
     - medium
     - Parasitics stay "c"; rx_i's layout gives each path's rf and rpn resistance from its squares and a side
       run of the match bench with those resistors added.
     - ``mako tile`` writes each path's resistance (0.36 to 0.60 ohm on rf, 1.49 to 1.73 ohm on rpn, within 4 mohm
       for paths k and 7 - k), and ``mako bus-study`` puts it into the reduced rx_i. At tt and 100 MHz Zin moved
       by 1.08 ohm (2.0 %) and S11 by 0.15 dB (run B-1), so no rc mode of the reducer is built (datasheet
       "Layout of the array tiles", Section 5.4).
   * - R23
     - The kit's lv models divide the gate's outer fringe by ng, so Magic's one-finger lines put more
       capacitance on rf than the merged lines, and DC and gm comparisons cannot see it.
     - low
     - The reduction follows the kit's multi-finger form, and S3 carries the difference as an allowance on rf.
     - ``make reduction`` reads mixer_path's rf-port admittance at 500 MHz in both forms with the switch on
       and off. One path on and seven off put 0.171 pF more on rf in Magic's form, and the check fails when
       that exceeds the design spec's gate_fringe of 0.18 pF, which S3 adds to Csh (datasheet "Layout of the
       array tiles", Section 4.1, and cargo test the_fringe_allowance_just_either_side).

   * - R24
     - A gm_unit's ports are full-height Metal3 straps, so units abutted in a column join their straps, and a
       trial array read inp on bb0, bb1 and bb7 together in every unit.
     - high
     - The array's rows stand 0.83 um apart, which also keeps their wells 0.62 um apart (NW.b).
     - signoff's lvs on hr_gm_array (231 devices and 10 ports match), and the centroid check reads every
       unit's group from the nets on its gates (datasheet "mako-tiles gm array", Sections 2 and 3).
   * - R25
     - A dummy drawn as a gm_unit with its six ports on vdd keeps its tail floating, so its devices are not
       shorted, the reducer keeps the 36 dummies' 108 devices in every extracted run, and the drawn tail
       cannot be tied from outside the unit.
     - medium
     - Dummy sites are gm_dummy cells, the unit's leaves with gate, source, drain and tail on vdd inside.
     - ``mako reduce`` on hr_gm_array keeps 123 of Magic's 1,309 devices and drops the 612 dummy fingers
       (datasheet "mako-tiles gm array", Section 4).
   * - R26
     - The ledger priced c from one batch beside ratios to another batch's schematic run, and charged the hrr
       bench the match bench's 50 ns of settling, so 40 hrr samples at 4 c took 38.7 min.
     - high
     - The ledger keeps one batch's figures, holds with every cost 1.5 times higher, charges hrr 150 ns until
       its own check shows less, and leans on the array merged a group.
     - The cost batch on the merged and unmerged reduced stand-ins, the schematic's reference and the hrr
       bench at T/800 (datasheet "mako-tiles cost of an LO cycle", Sections 3 and 4). The fresh-clone CI time
       once hrr is declared is not measured yet (the step that declares hrr).
   * - R27
     - 27 live load units, each a gm_unit with its own tail, would add 66 % to the array's current and 81
       devices to every extracted run.
     - high
     - The loads are gm_gate devices with their channel on vdd, drawing no current, whose devices on one net
       share their terminals; the units of a group share one tail node.
     - ``mako reduce`` takes hr_gm_array from 1,309 devices to 15, three a group and one a loaded net
       (datasheet "mako-tiles gm array", Section 4). The array draws 41.00 units' current at tt, ss and ff,
       and rx_i 4.511 mA at tt (datasheet "mako-tiles sizer", Section 7). The group case of
       ``make reduction`` (Section 6.5 of the gm array datasheet).
   * - R28
     - A 0.125 us window holds 12.5 LO cycles at 100 MHz, so the LO-rate residue leaks into the third's bin
       about 10 dB above a balanced design's residual.
     - high
     - A shorter window must hold whole cycles at every LO point, 0.1 us with bins at 10, 20 and 30 MHz, and
       its hold is shown at 100 MHz too.
     - Not built yet (the converged hrr bench's step study and tone plan).
   * - R29
     - centroid.py grouped units by the nets on their gates, so load copies on (bb1, bb5) placed away from the
       array would join group A and fail a correct layout.
     - medium
     - The loads are their own cell, gm_load, and site role, and the check holds each load to a load site of
       the site map on the same pair.
     - The centroid check's cases: loads copied far outside the grid fail as misplaced loads and leave group
       A's centroid at 0.0 nm; a load traded with a dummy or a unit, on another pair or missing fails
       (checks/test_centroid.py, datasheet "mako-tiles gm array", Section 3).
   * - R30
     - A converged hrr run of rx_i's schematic at 500 MHz takes 10 to 14 min on one thread, past the five
       minutes for own checks.
     - medium
     - The hrr bench prints each bb net's bin phase, and the load-equality check reads them from signoff's
       values in ``make after``; schematic corners go to the datasheet's own run.
     - The bench prints the phases and ``mako load-check`` reads them from any hrr log. Its schematic runs
       (``make loads``, 14 to 22 min a run here) run on their own, outside ``make check`` (datasheet "mako-tiles
       gm array", Section 6.4). Reading them from signoff's values waits for the step that declares hrr.
   * - R31
     - The kit draws dw and dl once a device instance, unscaled by its area, so a merged 12-unit group draws its
       geometric mismatch once where its units drew it 12 times; a 400-sample check against Magic's per-finger
       netlist would fail without saying which way it errs.
     - high
     - The merge stays as a conservative reduction. The reduction check holds each group's gm sigma merged at
       or above the per-unit one, with the ratio within 15 % of the hand ratio from the kit's parameters.
     - The group case of ``make reduction`` on 400 fixed-seed samples of the array (datasheet "mako-tiles gm
       array", Section 6.5), with cases either side of each limit in cargo test.
   * - R32
     - The kit recommends at most 174,800 um2 of MIM a chip (MIM.gR). The drawn rx_i holds 159,997.6 um2, so
       the Q channel of the next release would bring a chip to about 320,000 um2, and the plan's MIM budget of
       0.25 mm2 lies over the kit's figure too.
     - medium
     - None in this release, where rx_i alone meets the figure. Cs and Cp, which S1 and S3 pick against the
       match and the ripple, must come down, or the two channels share them, before the Q channel is drawn.
     - ``make mim-area`` holds rx_i's own total to the kit's figure. signoff's drc, which counts every library
       cell side by side, reports 179,997.3 um2 and stands as a 'tool:' row (datasheet "Layout of the array
       tiles", Section 5.6).

2. Hand figures
===============

The figures of C1 and C2 come from hand calculations, and no circuit was simulated for them. In C1 the two
sidebands add in phase as (0.851 + 0.977) / 2 = 0.914, which is -0.78 dB. In C2 the lowest of 16 equal taps
between 0 and 1.2 V lies at 1.2 V / 16 = 75 mV.
