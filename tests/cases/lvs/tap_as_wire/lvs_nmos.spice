* ==================================================================================================
* lvs_nmos.spice
* lvs_nmos with its tap as a wire
* ==================================================================================================
* The deck extracts the ptap1 PCell as a device, so this netlist does not match.
.subckt lvs_nmos d g s
XMN d g s s sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
