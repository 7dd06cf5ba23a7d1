* swapped, extracted by Magic
* ==================================================================================================
* swapped.spice
* Two nmos fingers, drain and source swapped
* ==================================================================================================

.subckt swapped d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
Cw0 d s 1.5f
X1 s g d vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.13u pre_layout=0
.ends swapped
