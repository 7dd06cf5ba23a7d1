* hr_gm_array, reduced by mako reduce from Magic's extraction
* ==================================================================================================
* hr_gm_array.spice
* Array case, a group of three devices and a load merged
* ==================================================================================================

.subckt hr_gm_array bb0 bb4 outp outn vb vdd
X1 outn bb0 tail_a vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 pre_layout=0
X2 outp bb4 tail_a vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 pre_layout=0
X3 tail_a vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 pre_layout=0
X4 vdd bb0 vdd vdd sg13_lv_pmos w=59.64u l=0.5u ng=12 pre_layout=0
Cw0 bb0 bb4 3.0e-14
Rfloat0 untied_substrate 0 1e15
.ends hr_gm_array
