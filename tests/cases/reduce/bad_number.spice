* bad_number, extracted by Magic
* ==================================================================================================
* bad_number.spice
* A wiring capacitor whose value is no number
* ==================================================================================================

.subckt bad_number d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
Cw0 d s 1.5x
.ends bad_number
