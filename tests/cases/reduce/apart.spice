* apart, extracted by Magic
* ==================================================================================================
* apart.spice
* Fingers differing in length, gate, bulk, model or m
* ==================================================================================================

.subckt apart d g g2 s vdd vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.26u pre_layout=0
X2 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 d g s vdd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 m=2
X6 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=1
.ends apart
