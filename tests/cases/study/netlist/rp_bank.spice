* ==================================================================================================
* rp_bank.spice
* rp_bank case schematic, one branch
* ==================================================================================================

.subckt rp_bank rpn vss
XR0_0 rpn n0 vss rppd w=4.7u l=1u b=0 m=1
XM0 n0 vss vss vss sg13_lv_nmos w=10.92u l=0.13u ng=2 m=1
.ends rp_bank
