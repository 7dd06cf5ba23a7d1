* ==================================================================================================
* hr_gm_array.spice
* Array case: a unit, a load and a dummy site
* ==================================================================================================

.subckt gm_unit inp inn outp outn vb vdd
XMT tail vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP outn inp tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
XMINN outp inn tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
.ends gm_unit

.subckt gm_load inp inn vdd
XMT vdd vdd vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP vdd inp vdd vdd sg13_lv_pmos w=29.82u l=0.5u ng=6 m=1
XMINN vdd inn vdd vdd sg13_lv_pmos w=29.82u l=0.5u ng=6 m=1
.ends gm_load

.subckt gm_dummy vdd
XMT vdd vdd vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP vdd vdd vdd vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
XMINN vdd vdd vdd vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
.ends gm_dummy

.subckt hr_gm_array bb0 bb4 outp outn vb vdd
XSITE_0_0 vdd gm_dummy
XSITE_1_0 bb0 bb4 outp outn vb vdd gm_unit
XSITE_2_0 bb0 bb4 vdd gm_load
.ends hr_gm_array
