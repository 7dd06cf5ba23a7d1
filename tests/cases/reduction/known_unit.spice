* ==================================================================================================
* known_unit.spice
* gm_unit stand-in with a drawn input offset of 1 mV sigma
* ==================================================================================================

.subckt gm_unit inp inn outp outn tail vb vdd
VOFFSET inp shifted dc {agauss(0, 1m, 1)}
GP outp 0 shifted inn 1m
GN outn 0 inn shifted 1m
.ends gm_unit
