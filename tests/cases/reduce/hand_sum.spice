* hand_sum, extracted by Magic
* ==================================================================================================
* hand_sum.spice
* Two pmos fingers of a gm_unit input, as Magic writes them
* ==================================================================================================

.subckt hand_sum tail inp outn vdd
X0 outn inp tail vdd sg13_lv_pmos ad=1.8354p pd=10.04u as=3.2844p ps=20u w=9.66u l=0.5u pre_layout=0
X1 outn inp tail vdd sg13_lv_pmos ad=1.8354p pd=10.04u as=1.8354p ps=10.04u w=9.66u l=0.5u pre_layout=0
Cw0 inp outn 7.00465e-15
.ends hand_sum
