* ==================================================================================================
* mixer_path.spice
* mixer_path case schematic, one switch and Cs
* ==================================================================================================

.subckt mixer_path rf bb lo lob vdd vss
XMN bb lo rf vss sg13_lv_nmos w=10.92u l=0.13u ng=2 m=1
XMP bb lob rf vdd sg13_lv_pmos w=10.92u l=0.13u ng=2 m=1
XCS1 bb vss cap_cmim w=70u l=47.62u m=1
.ends mixer_path
