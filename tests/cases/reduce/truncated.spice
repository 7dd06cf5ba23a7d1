* truncated, extracted by Magic
* ==================================================================================================
* truncated.spice
* A netlist cut off before its .ends
* ==================================================================================================

.subckt truncated d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
Cw0 d s 1f
