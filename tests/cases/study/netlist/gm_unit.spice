* ==================================================================================================
* gm_unit.spice
* gm_unit case schematic, three devices
* ==================================================================================================

.subckt gm_unit inp inn outp outn vb vdd
XMT tail vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP outn inp tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
XMINN outp inn tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
.ends gm_unit
