* ==================================================================================================
* lvs_nmos.spice
* lvs_nmos with a broken device line the reader rejects
* ==================================================================================================
.subckt lvs_nmos d g s
XMN d g (s sub sg13_lv_nmos w=2u ((l=0.13u
RTAP s sub ptap1 A=0.6084p P=3.12u
.ends
