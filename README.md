# mako-tiles

mako-tiles is a sizing tool and array compiler for matched receiver baseband arrays on IHP SG13G2, written in
Rust. It draws with the 1.2 V devices of the kit (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). Its first proof
is the I channel of a passive mixer-first receiver (cell rx_i), with the comparator and the reference ladder of a
4-bit flash ADC beside it. The specification is the locked table signoff/baseband.limits.toml, and what is not
built or not met yet stands in signoff/pending.

## Commands

Two commands cover the daily work.

| command | what it does |
|---|---|
| `make` | builds every view of the default design spec (specs/rx_i.toml) under build/ |
| `make test` | runs cargo test, `make`, `make check` (own checks, the kit's KLayout LVS, the gm array's centroid check and rx_i's guard ring, rx_i's MIM area, the sizer's predictions, the second simulation of the reduction, the method checks, the hrr bench on rx_i's schematic and the studies), `signoff run`, which judges rx_i on its reduced extraction, `make after` (the match bench on rx_i's schematic through `signoff sim --schematic`, and S3 against its values) and prints the open items |

`make` runs the steps below in order. Nothing that it builds is committed.

| step | writes |
|---|---|
| `mako size` | build/size/sizing.json, predictions.csv, the Rp code table and Zin predictions (match.csv) and the studies, from gm/ID, switch and rppd tables swept with ngspice in build/size/run. A band past 3.125 GHz is refused at reading, and a predicted S11 over the limit leaves the tables but no sizing.json |
| leaf/leaves.py in KLayout | build/leaf/LEAF.gds and LEAF.ports.json, tiles of SG13_dev PCells |
| `mako netlist` | build/netlist/CELL.spice |
| `mako tile` | build/gds/CELL.gds and build/lef/CELL.lef, rx_i among them, and build/gds/rx_i_wiring.csv (each path's rf and rpn series resistance and each LO line's length) |
| `mako bench` | build/bench/match.sp, the match bench that signoff runs on rx_i, and the hrr bench in its short and in-channel forms (hrr.sp, hrr_in_channel.sp), not declared yet |
| `signoff extract` | build/extracted/CELL.spice, Magic's netlist of each drawn cell, one device a finger |
| `mako reduce` | build/reduced/CELL.spice, Magic's netlist with its fingers merged and tied-off dummies dropped, which signoff simulates |

`make check` adds the steps below.

| step | writes |
|---|---|
| leaf, LVS-gate and centroid-check tests | nothing kept |
| checks/klayout_lvs.py | build/check/lvs |
| checks/centroid.py (`make centroid`) | nothing kept; each group's centroid in the hr_gm_array drawn inside rx_i, four neighbours of every unit, each gate load on its site and pair, the counts against the site map, and the closed vss tap ring around rx_i's eight paths; fails on a miss |
| checks/mim_area.py (`make mim-area`) | nothing kept; rx_i's MIM area against the kit's recommended total a chip (MIM.gR), which signoff's combined layout cannot judge for rx_i alone; fails on a miss |
| `mako check` | build/check/predictions/compare.csv, each prediction against its own ngspice run; fails on a miss |
| `mako method` | build/check/method, the match bench on 50 ohm, 100 ohm and a series RC against their hand figures |
| `mako hrr-method`, `mako hrr-schematic` (`make hrr`) | build/check/hrr, both forms of the hrr bench on an ideal mixer against the hand HRR of three weightings (S4), then on rx_i's schematic at tt and 300 MHz; fails on a miss of the method check, and prints a listed miss when the short form reads a higher HRR than the in-channel form |
| `mako reduction-check` | build/check/reduction/compare.csv and admittance.csv, gm_unit's currents, gm and offset sigma and mixer_path's Ron and rf admittance on Magic's netlist against the reduced one, and each gm group's currents and gm; groups.csv and sensitivity.csv, each group's gm sigma over 400 samples merged (reduced) and per unit (schematic) against the hand ratio from the kit's mismatch section; fails on a miss |
| study/study.mk | build/study, the charge-injection, gm headroom, array-current and supply studies |

`make after` reads what `signoff run` wrote and simulates nothing.

| step | writes |
|---|---|
| `mako match-check` | build/check/match/compare.csv, the predicted Zin against the schematic's match values of `signoff sim --schematic` (build/signoff/baseband.sim.match/spec/values.csv) at every corner and LO point |

`make step-study` and `make cost-study` run the match bench's step, settling and cost studies (`mako step-study`,
`mako cost-study`). The cost study times the match and hrr benches on rx_i's schematic, on the drawn rx_i reduced
whole and on the merged stand-in. The step study takes about an hour on 5 cores and the cost study about 25 min
on 3, so no test runs them, and their figures stand in the match and cost datasheets with their runs.

`make bus-study` runs the match bench at tt and 100 MHz on the reduced rx_i and on a copy with each path's
drawn rf and rpn series resistance from build/gds/rx_i_wiring.csv (`mako bus-study`), and writes both Zin and
their difference to build/study/bus/bus.csv. It is a side run that no test makes, and its figures stand in the
layout datasheet with their run.

`make loads` runs the load-equality check on rx_i's schematic (`mako load-schematic`): the hrr bench at T/800 at
tt, ss and ff and 300 MHz, each bb net's phase at the fifth's bin held within 0.1 degree of the mean progression
(`mako load-check` on any hrr log). It takes about 10 min a corner on 3 cores, so no test runs it, and its
figures stand in the gm array datasheet with their runs.

`mako --help` lists the commands of the tool and their options.

## Sign-off

`signoff` is the sign-off command of this workplace, and the project needs it. `make test` runs
`signoff run signoff/baseband.toml` whole. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

## What it needs

The tests call the tools below. .ci/run installs what Debian has of them and runs `make test` with an empty
HOME.

| tool | used for |
|---|---|
| Rust (cargo) | the mako tool and its tests |
| KLayout with Python | leaf tiles and the kit's KLayout LVS and DRC decks |
| ngspice, Magic, Netgen | the benches and `signoff` |
| the IHP SG13G2 kit under $PDK_ROOT | PCells, rules and models |
| $PYTHON_EXE | a Python with the klayout module, for the kit's run_lvs.py and run_drc.py |

## Folders

The repository is laid out as follows.

| folder | holds |
|---|---|
| src/ | the Rust tool: spec, limits, kit, ngspice runner, match bench, site map, netlist, reducer and studies |
| src/sizer/ | the sizer (`mako size`): gm/ID and switch tables, Rp bank and capacitors, switched network, match model, predictions and sizing.json, with no loop of imports among its modules |
| src/tiler/ | the tiler (`mako tile`): leaf wiring, GDS and LEF writers, the gm array drawn from the site map and rx_i drawn around its cells |
| leaf/ | KLayout leaf tiles and their tests |
| checks/ | own checks (KLayout LVS, the centroid and guard-ring check, the MIM area) and their tests |
| study/ | study decks and their make rules |
| specs/ | design specs |
| signoff/ | sign-off configuration, the locked limits copy and the open items |
| tests/cases/ | inputs the project writes |
| tests/fixtures/ | files taken from elsewhere |
| tests/faults/ | deliberate test bugs as patches, which signoff's faults check plants in a copy |
| doc/ | the design review, the layout, sizer, match, cost and gm array datasheets, and studies that each name their run |
