* garbled, extracted by Magic
* ==================================================================================================
* garbled.spice
* A device line with a broken net list
* ==================================================================================================

.subckt garbled d g s vss
X0 d g (s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u ((l=0.13u
.ends garbled
