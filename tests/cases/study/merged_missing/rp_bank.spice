* rp_bank, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* rp_bank.spice
* rp_bank case, reduced
* ==================================================================================================

.subckt rp_bank rpn vss
X0 n0 rpn vss rppd l=1u w=4.7u
X1 n0 vss vss vss sg13_lv_nmos w=10.92u l=0.13u ng=2 pre_layout=0
.ends rp_bank
