* ==================================================================================================
* hr_gm_array.spice
* Schematic written by mako netlist
* ==================================================================================================
* Copied from a build by write_group_case in reduction.rs
* unit cell of the harmonic-recombining gm array: pmos differential pair and pmos tail on the group's tail node
* Sizes from sizing.json (mako size, from the gm/ID and switch tables)
.subckt gm_unit inp inn outp outn tail vb vdd
XMT tail vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP outn inp tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
XMINN outp inn tail vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
.ends gm_unit

* gate load of the gm array: two pmos gates on one bb pair with their channel on vdd
* Sizes from sizing.json (mako size, from the gm/ID and switch tables)
.subckt gm_load inp inn vdd
XMT vdd vdd vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP vdd inp vdd vdd sg13_lv_pmos w=29.82u l=0.5u ng=6 m=1
XMINN vdd inn vdd vdd sg13_lv_pmos w=29.82u l=0.5u ng=6 m=1
.ends gm_load

* dummy site of the gm array: the unit's devices with gate, source, drain and tail on vdd
* Sizes from sizing.json (mako size, from the gm/ID and switch tables)
.subckt gm_dummy vdd
XMT vdd vdd vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1
XMINP vdd vdd vdd vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
XMINN vdd vdd vdd vdd sg13_lv_pmos w=57.96u l=0.5u ng=6 m=1
.ends gm_dummy

* gm array sites planned by mako for groups A:B:C of 12:17:12 units
.subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd
XSITE_0_0 vdd gm_dummy
XSITE_1_0 bb1 bb5 vdd gm_load
XSITE_2_0 bb7 bb3 vdd gm_load
XSITE_3_0 bb2 bb6 vdd gm_load
XSITE_4_0 vdd gm_dummy
XSITE_5_0 bb2 bb6 vdd gm_load
XSITE_6_0 bb2 bb6 vdd gm_load
XSITE_7_0 bb2 bb6 vdd gm_load
XSITE_8_0 bb1 bb5 vdd gm_load
XSITE_9_0 bb7 bb3 vdd gm_load
XSITE_10_0 vdd gm_dummy
XSITE_0_1 bb2 bb6 vdd gm_load
XSITE_1_1 vdd gm_dummy
XSITE_2_1 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_3_1 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_4_1 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_5_1 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_6_1 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_7_1 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_8_1 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_9_1 vdd gm_dummy
XSITE_10_1 bb2 bb6 vdd gm_load
XSITE_0_2 bb2 bb6 vdd gm_load
XSITE_1_2 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_2_2 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_3_2 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_4_2 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_5_2 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_6_2 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_7_2 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_8_2 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_9_2 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_10_2 bb2 bb6 vdd gm_load
XSITE_0_3 bb2 bb6 vdd gm_load
XSITE_1_3 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_2_3 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_3_3 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_4_3 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_5_3 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_6_3 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_7_3 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_8_3 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_9_3 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_10_3 bb2 bb6 vdd gm_load
XSITE_0_4 bb7 bb3 vdd gm_load
XSITE_1_4 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_2_4 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_3_4 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_4_4 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_5_4 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_6_4 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_7_4 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_8_4 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_9_4 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_10_4 bb1 bb5 vdd gm_load
XSITE_0_5 bb1 bb5 vdd gm_load
XSITE_1_5 vdd gm_dummy
XSITE_2_5 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_3_5 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_4_5 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_5_5 bb7 bb3 outp outn tail_c vb vdd gm_unit
XSITE_6_5 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_7_5 bb1 bb5 outp outn tail_a vb vdd gm_unit
XSITE_8_5 bb0 bb4 outp outn tail_b vb vdd gm_unit
XSITE_9_5 vdd gm_dummy
XSITE_10_5 bb7 bb3 vdd gm_load
XSITE_0_6 vdd gm_dummy
XSITE_1_6 bb2 bb6 vdd gm_load
XSITE_2_6 bb2 bb6 vdd gm_load
XSITE_3_6 bb2 bb6 vdd gm_load
XSITE_4_6 bb7 bb3 vdd gm_load
XSITE_5_6 bb1 bb5 vdd gm_load
XSITE_6_6 bb2 bb6 vdd gm_load
XSITE_7_6 bb2 bb6 vdd gm_load
XSITE_8_6 bb2 bb6 vdd gm_load
XSITE_9_6 bb2 bb6 vdd gm_load
XSITE_10_6 vdd gm_dummy
.ends hr_gm_array
