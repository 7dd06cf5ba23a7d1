* rx_i, reduced by mako reduce from Magic's extraction
.subckt rx_i rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 rp0 rp1 rp2 rp3 ibias outp outn vdd vss
XN0 rf lo0 bb0 vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP0 bb0 lob0 rf vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD0 xpath0_cp lo4 rpn vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS0 bb0 lo0 xpath0_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC0 xpath0_cp vss cap_cmim l=63.49u w=70u
XN1 bb1 lo1 rf vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP1 rf lob1 bb1 vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD1 xpath1_cp lo5 rpn vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS1 bb1 lo1 xpath1_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC1 xpath1_cp vss cap_cmim l=63.49u w=70u
XN2 rf lo2 bb2 vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP2 bb2 lob2 rf vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD2 xpath2_cp lo6 rpn vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS2 bb2 lo2 xpath2_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC2 xpath2_cp vss cap_cmim l=63.49u w=70u
XN2B rf lo2 bb2 vss sg13_lv_nmos w=10u l=0.13u ng=2
XN3 bb3 lo3 rf vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP3 rf lob3 bb3 vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD3 xpath3_cp lo7 rpn vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS3 bb3 lo3 xpath3_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC3 xpath3_cp vss cap_cmim l=63.49u w=70u
XN4 rf lo4 bb4 vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP4 bb4 lob4 rf vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD4 rpn lo0 xpath4_cp vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS4 bb4 lo4 xpath4_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC4 xpath4_cp vss cap_cmim l=63.49u w=70u
XN5 bb5 lo5 rf vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP5 rf lob5 bb5 vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD5 rpn lo1 xpath5_cp vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS5 bb5 lo5 xpath5_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC5 xpath5_cp vss cap_cmim l=63.49u w=70u
XN6 rf lo6 bb6 vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP6 bb6 lob6 rf vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
XD6 rpn lo2 xpath6_cp vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS6 bb6 lo6 xpath6_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC6 xpath6_cp vss cap_cmim l=63.49u w=70u
XN7 bb7 lo7 rf vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XP7 rf lob7 bb7 vdd sg13_lv_pmos
+ w=43.68u l=0.13u ng=8
XD7 rpn lo3 xpath7_cp vss sg13_lv_nmos w=43.68u l=0.13u ng=8
XS7 bb7 lo7 xpath7_cp vss sg13_lv_nmos w=87.36u l=0.13u ng=16
XC7 xpath7_cp vss cap_cmim l=63.49u w=70u
XR0 xbank_n0 rpn vss rppd l=1u w=3.8u
XB0 xbank_n0 rp0 vss vss sg13_lv_nmos w=21.84u l=0.13u ng=4
XT1 xarray_tail_a bb1 outn vdd sg13_lv_pmos w=695.52u l=0.5u ng=72
C1 rf vss 120f
C2 rpn vss 40f
C3 rf rpn 2f
C4 bb0 vss 10f
.ends
