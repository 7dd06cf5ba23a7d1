# Design review: findings and what shows each mended

The findings are those of the project's design review of the plan (one round, before any work), R1 to R13, and
the cases of the second review (a person's reading of the plan, C1 and C2). For each: the test or run that shows
it mended, or "not built yet" with the step of the plan's order of work (architecture, Section 11) that will.
A finding leaves "not built yet" only when its test exists and passes in `make test`.

## First review

| id | finding | status | test or run |
|---|---|---|---|
| R1 | CI budget does not close | not built yet (step 5) | The cost an LO cycle of the extracted rx_i is measured in step 5. Today `make test` simulates nothing; row release:budget:ci_time stays in signoff/pending. |
| R2 | own checks read sign-off results that do not exist yet | partly built | `make check` (LVS and its tests) reads only build/ views made by `make`, never build/signoff/. `make after` and its test on a missing or garbled report come in step 7. |
| R3 | the comparator fault could never be caught | not built yet (step 9) | The comp_input_shrunk fault and the row checker's cases just past each comp_offset limit. |
| R4 | only the tiler knew the gm site map | partly built | One plan a cell in build/size/sizing.json feeds both the netlister and the tiler (src/sizing.rs). The gm site map itself and the cargo test of equal site counts come in step 2 (sizer, part 1). |
| R5 | leaf GDS structure names clash in the tiler | mended | cargo test `tiler::gds::tests::two_leaves_that_each_hold_nmos_keep_both` (two leaves that each hold "nmos" keep both, renamed) and `a_duplicate_structure_name_fails`. |
| R6 | the match model left out the RF node's capacitance | not built yet (step 3) | S3 with Csh from S2, against the match bench. |
| R7 | the Pelgrom check in dB cannot catch a factor of 2 | not built yet (step 7) | S5 in linear power; a case with the coefficients doubled must fail. |
| R8 | the Verilog-A S11 tolerance in dB | not built yet (step 8) | The 0.05 bound on the reflection coefficient; the cases 57 against 53 ohm and 40 against 62.5 ohm. |
| R9 | unmet stretch rows and the release rule | held by the pending list | Every stretch row stands in signoff/pending until met; no attempt is recorded yet. |
| R10 | the pre-extraction pass re-ran every row inside CI | not built yet (step 8) | `make datasheet-full` outside CI; `make test` runs no `--schematic` pass. |
| R11 | memory of a run that saves every vector | not built yet (step 3) | Each bench saves only what it measures. |
| R12 | work items larger than three hours | held by the order of work | The issues follow the eleven steps of the plan's order of work. |
| R13 | the RF coupling capacitor was an external part; MIM area had no budget | not built yet (steps 2 and 3) | The vcm study and the match bench with the 50 ohm source on rf directly. |

## Second review

| id | case | status |
|---|---|---|
| C1 | In the ripple bench, tones at flo + 4 MHz and flo - 4 MHz land in the same output bin | held; not built yet (step 7), listed |
| C2 | Ladder range and comparator input range are never agreed | held; not built yet (steps 9 and 10), listed |

**C1.** The I output alone folds flo + f and flo - f onto the same baseband bin, so a run that carries both reads
their sum. Hand calculation: gains of -1.4 dB at +4 MHz and -0.2 dB at -4 MHz, in phase, sum to
(0.851 + 0.977) / 2 = 0.914, -0.78 dB; the bench would print a ripple near 0.8 dB where the true ripple is 1.4 dB,
over the specification's 1.0 dB. A symmetric one-pole method check cannot see it. Rule for the ripple bench: no
run carries tones at +f and -f; the points of each sign come from their own runs (for example 0, +4, -2 MHz and 0
in quadrature, -4, +2 MHz), and the method check includes a load whose gain differs between the two sidebands
(hand-calculated). The reason of row baseband:spec:ripple in signoff/pending names the rule.

**C2.** Nothing fixes refn, refp or the comparator's input common mode for both cells, so each cell can pass its
row at a point where the other never works: with refn = 0 V and refp = 1.2 V the lowest tap is 1.2 V / 16 = 75 mV,
far below the threshold of an nmos input pair. Rule for the flash cells: refn and refp are set once in the design
spec, within the input pair's working range, and both the comp bench and the dnl bench read them; the comp bench
runs at the lowest and the highest tap and prints the offset of larger magnitude. The reasons of the flash rows in
signoff/pending name the rule.
