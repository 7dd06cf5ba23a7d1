* rx_i, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* rx_i.spice
* Drawn channel case, calling an array that it does not hold
* ==================================================================================================

.subckt rx_i rf lo lob ibias outp outn vdd vss
X0 bb0 lo rf vss sg13_lv_nmos w=10.92u l=0.13u ng=2 pre_layout=0
X1 bb0 lob rf vdd sg13_lv_pmos w=10.92u l=0.13u ng=2 pre_layout=0
X2 bb0 vss cap_cmim l=47.62u w=70u
X3 bb0 vss vss rppd l=38.65u w=0.5u
X4 bb0 bb0 outp outn ibias vdd hr_gm_array
X5 outp bb0 xarray_tail_a vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 pre_layout=0
X6 xarray_tail_a ibias vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 pre_layout=0
X7 ibias ibias vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 pre_layout=0
Cw0 bb0 rf 1.2e-15
Cw1 outp outn 3.1e-15
Rfloat0 net_12_4 0 1e15
.ends rx_i
