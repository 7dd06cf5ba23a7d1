* ==================================================================================================
* rx_i.spice
* rx_i case: one path, the bank and the array
* ==================================================================================================

.subckt rx_i rf lo lob ibias outp outn vdd vss
XPATH0 rf bb0 lo lob vdd vss mixer_path
XBANK bb0 vss rp_bank
XBIAS0 bb0 vss vss rppd w=0.5u l=38.65u b=0 m=1
XARRAY bb0 bb0 outp outn ibias vdd hr_gm_array
XREF ibias ibias vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
.ends rx_i
