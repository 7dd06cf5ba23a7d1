* ==================================================================================================
* lvs_nmos.spice
* lvs_nmos with the ptap1 tap as a device
* ==================================================================================================
* The deck extracts the ptap1 PCell as a device, so it is written here in the kit's xschem
* lvs_format (R prefix, pins TIE and WELL, area and perimeter in m).
.subckt lvs_nmos d g s
XMN d g s sub sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RTAP s sub ptap1 A=0.6084p P=3.12u
.ends
