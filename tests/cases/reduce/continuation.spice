* continuation, extracted by Magic
* ==================================================================================================
* continuation.spice
* A device line continued on a plus line
* ==================================================================================================

.subckt continuation d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u
+ w=2u l=0.13u pre_layout=0
.ends continuation
