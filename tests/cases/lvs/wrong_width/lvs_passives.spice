* ==================================================================================================
* lvs_passives.spice
* lvs_passives with a longer MIM and a wider rppd
* ==================================================================================================
.subckt lvs_passives plus minus a b sub
XCC1 plus minus cap_cmim w=3u l=3.5u m=1
XRR1 a b sub rppd w=1u l=0.5u b=0 m=1
.ends
