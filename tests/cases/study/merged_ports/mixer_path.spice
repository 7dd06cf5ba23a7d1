* mixer_path, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* mixer_path.spice
* mixer_path case, reduced
* ==================================================================================================

.subckt mixer_path rf bb lo lob vdd vss
X0 bb lo rf vss sg13_lv_nmos w=10.92u l=0.13u ng=2 pre_layout=0
X2 bb lob rf vdd sg13_lv_pmos w=10.92u l=0.13u ng=2 pre_layout=0
X4 bb vss cap_cmim l=47.62u w=70u
Cw0 bb rf 1.2e-15
.ends mixer_path
