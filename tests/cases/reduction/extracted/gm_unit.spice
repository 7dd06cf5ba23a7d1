* gm_unit, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* gm_unit.spice
* A reduced netlist left where Magic's should be
* ==================================================================================================

.subckt gm_unit inp inn outp outn vb vdd
X0 tail vb vdd vdd sg13_lv_pmos ad=2p pd=8u as=2p ps=8u w=4u l=1u ng=2 pre_layout=0
.ends gm_unit
