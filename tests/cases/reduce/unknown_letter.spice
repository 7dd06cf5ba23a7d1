* unknown_letter, extracted by Magic
* ==================================================================================================
* unknown_letter.spice
* An inductor, which Magic never writes
* ==================================================================================================

.subckt unknown_letter d s
L0 d s 1n
.ends unknown_letter
