* dummy, extracted by Magic
* ==================================================================================================
* dummy.spice
* A unit finger beside tied-off dummies of each kind
* ==================================================================================================

.subckt dummy d g s vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 vdd g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
Cw0 d vss 2f
.ends dummy
