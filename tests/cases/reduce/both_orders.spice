* both_orders, extracted by Magic
* ==================================================================================================
* both_orders.spice
* Fingers between a and b in both orders, a third on c and d
* ==================================================================================================

.subckt both_orders a b c d g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 c g d vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
Cw0 a b 1f
X2 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
Rfloat0 c 0 1e15
.ends both_orders
