* ==================================================================================================
* lvs_nmos.spice
* lvs_nmos with w=3u where the layout has 2u
* ==================================================================================================
.subckt lvs_nmos d g s
XMN d g s sub sg13_lv_nmos w=3u l=0.13u ng=1 m=1
RTAP s sub ptap1 A=0.6084p P=3.12u
.ends
