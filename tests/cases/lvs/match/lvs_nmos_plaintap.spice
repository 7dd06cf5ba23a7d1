* ==================================================================================================
* lvs_nmos_plaintap.spice
* lvs_nmos_plaintap with its tap a wire to the body
* ==================================================================================================
.subckt lvs_nmos_plaintap d g s
XMN d g s s sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
