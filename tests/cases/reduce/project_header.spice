* project_header, extracted by the project
* ==================================================================================================
* project_header.spice
* The project's own netlist, as signoff hands it back
* ==================================================================================================

.subckt project_header d g s vss
X0 d g s vss sg13_lv_nmos ad=2p pd=8u as=2p ps=8u w=4u l=0.13u ng=2 pre_layout=0
.ends project_header
