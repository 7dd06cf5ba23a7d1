* gm_unit, extracted by Magic
* ==================================================================================================
* gm_unit.spice
* gm_unit case, one device a finger
* ==================================================================================================

.subckt gm_unit inp inn outp outn vb vdd
X0 tail inn outp vdd sg13_lv_pmos w=9.66u l=0.5u
X1 tail inp outn vdd sg13_lv_pmos w=9.66u l=0.5u
X2 outp inn tail vdd sg13_lv_pmos w=9.66u l=0.5u
X3 outn inp tail vdd sg13_lv_pmos w=9.66u l=0.5u
X4 tail vb vdd vdd sg13_lv_pmos w=9.49u l=1u
Cw0 inn inp 4.8526e-16
.ends gm_unit
