* hr_gm_array, extracted by Magic
.subckt hr_gm_array bb0 bb1 bb3 bb4 bb5 bb7 outp outn vb vdd
.ends hr_gm_array
