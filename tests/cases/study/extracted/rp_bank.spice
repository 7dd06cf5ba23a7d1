* rp_bank, extracted by Magic
* ==================================================================================================
* rp_bank.spice
* rp_bank case, one device a finger
* ==================================================================================================

.subckt rp_bank rpn vss
X0 n0 rpn vss rppd l=1u w=4.7u
X1 n0 vss vss vss sg13_lv_nmos w=5.46u l=0.13u
X2 vss vss n0 vss sg13_lv_nmos w=5.46u l=0.13u
.ends rp_bank
