* ==================================================================================================
* lvs_nmos.spice
* lvs_nmos with drain and gate swapped at the device
* ==================================================================================================
.subckt lvs_nmos d g s
XMN g d s sub sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RTAP s sub ptap1 A=0.6084p P=3.12u
.ends
