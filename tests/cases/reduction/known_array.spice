* ==================================================================================================
* known_array.spice
* gm array stand-in with drawn gm sigmas of 1, 2 and 3 %
* ==================================================================================================

.subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd
GA outp 0 bb1 bb5 {agauss(1m, 0.01m, 1)}
GB outp 0 bb0 bb4 {agauss(1m, 0.02m, 1)}
GC outp 0 bb7 bb3 {agauss(1m, 0.03m, 1)}
.ends hr_gm_array
