* mixer_path, extracted by Magic
* ==================================================================================================
* mixer_path.spice
* mixer_path case, one device a finger
* ==================================================================================================

.subckt mixer_path rf bb lo lob vdd vss
X0 bb lo rf vss sg13_lv_nmos w=5.46u l=0.13u
X1 rf lo bb vss sg13_lv_nmos w=5.46u l=0.13u
X2 bb lob rf vdd sg13_lv_pmos w=5.46u l=0.13u
X3 rf lob bb vdd sg13_lv_pmos w=5.46u l=0.13u
X4 bb vss cap_cmim l=47.62u w=70u
Cw0 bb rf 1.2e-15
.ends mixer_path
