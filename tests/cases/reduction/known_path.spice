* ==================================================================================================
* known_path.spice
* mixer_path stand-in of known elements
* ==================================================================================================

* 1 pF and 2 kohm from rf to vss, and 12 ohm from rf to bb
.subckt mixer_path rf bb rpn lo lob lo_discharge vdd vss
CKNOWN rf vss 1p
RSHUNT rf vss 2k
RKNOWN rf bb 12
.ends mixer_path
