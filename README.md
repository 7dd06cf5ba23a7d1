# mako-tiles

A sizing tool and array compiler for matched receiver baseband arrays on IHP SG13G2 (1.2 V: sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim), written in Rust. Its first proof is the I channel of a passive mixer-first
receiver (cell rx_i) and, beside it, the comparator and ladder of a 4-bit flash ADC. The plan is the project's
architecture document; the specification is the locked table signoff/baseband.limits.toml; what is not built or
not met yet is signoff/pending.

## Commands

    make          every view of the default design spec (specs/rx_i.toml) under build/
    make test     cargo test, make, make check (own checks and the kit's KLayout LVS), signoff run, open items

`make` runs, in order: `mako size` (build/size/sizing.json), leaf/leaves.py in KLayout (build/leaf/, SG13_dev
PCell tiles), `mako netlist` (build/netlist/CELL.spice) and `mako tile` (build/gds/CELL.gds, build/lef/CELL.lef).

## What it needs

- `signoff`, the sign-off command of this workplace. `make test` runs `signoff run signoff/baseband.toml`
  whole. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
  failed stands in signoff/pending.
- Rust (cargo), KLayout with Python, ngspice, Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, and
  $PYTHON_EXE, a Python with the klayout module, for the kit's run_lvs.py.

.ci/run installs what Debian has of these and runs `make test` with an empty HOME.

## Folders

    src/          the Rust tool: spec, kit, sizing, netlist, tiler (GDS through gds21, LEF through lef21)
    leaf/         KLayout leaf tiles        checks/   own checks (KLayout LVS) with their tests
    specs/        design specs              signoff/  sign-off configuration, the locked limits copy, pending
    tests/cases/  inputs the project writes    tests/fixtures/  files taken from elsewhere
    docs/         studies and reports, each naming its run
