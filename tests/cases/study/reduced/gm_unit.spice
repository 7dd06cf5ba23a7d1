* gm_unit, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* gm_unit.spice
* gm_unit case, reduced
* ==================================================================================================

.subckt gm_unit inp inn outp outn vb vdd
X0 tail inn outp vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 pre_layout=0
X1 tail inp outn vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 pre_layout=0
X6 tail vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 pre_layout=0
Cw0 inn inp 4.6462e-16
.ends gm_unit
