* hr_gm_array, reduced by mako reduce from Magic's extraction
* Copied from a build by write_group_case in reduction.rs
.subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd
X1 outn bb7 tail_c vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X3 tail_a vb vdd vdd sg13_lv_pmos ad=125.268p pd=709.68u as=125.268p ps=709.68u w=569.4u l=1u ng=60 pre_layout=0
X7 tail_b bb4 outp vdd sg13_lv_pmos ad=236.4768p pd=1362.72u as=187.2108p ps=1024.08u w=985.32u l=0.5u ng=102 pre_layout=0
X8 vdd vb tail_c vdd sg13_lv_pmos ad=125.268p pd=709.68u as=125.268p ps=709.68u w=569.4u l=1u ng=60 pre_layout=0
X9 vdd bb3 vdd vdd sg13_lv_pmos ad=32.0565p pd=186.85u as=0p ps=0u w=149.1u l=0.5u ng=30 pre_layout=0
X11 outn bb1 tail_a vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X13 vdd bb2 vdd vdd sg13_lv_pmos ad=108.9921p pd=635.29u as=0p ps=0u w=506.94u l=0.5u ng=102 pre_layout=0
X14 outn bb0 tail_b vdd sg13_lv_pmos ad=187.2108p pd=1024.08u as=236.4768p ps=1362.72u w=985.32u l=0.5u ng=102 pre_layout=0
X15 outp bb3 tail_c vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X17 tail_a bb5 outp vdd sg13_lv_pmos ad=166.9248p pd=961.92u as=132.1488p ps=722.88u w=695.52u l=0.5u ng=72 pre_layout=0
X23 vdd bb6 vdd vdd sg13_lv_pmos ad=108.9921p pd=635.29u as=0p ps=0u w=506.94u l=0.5u ng=102 pre_layout=0
X32 vdd bb1 vdd vdd sg13_lv_pmos ad=32.0565p pd=186.85u as=0p ps=0u w=149.1u l=0.5u ng=30 pre_layout=0
X36 tail_b vb vdd vdd sg13_lv_pmos ad=177.463p pd=1005.38u as=177.463p ps=1005.38u w=806.65u l=1u ng=85 pre_layout=0
X50 vdd bb7 vdd vdd sg13_lv_pmos ad=32.0565p pd=186.85u as=0p ps=0u w=149.1u l=0.5u ng=30 pre_layout=0
X109 vdd bb5 vdd vdd sg13_lv_pmos ad=32.0565p pd=186.85u as=0p ps=0u w=149.1u l=0.5u ng=30 pre_layout=0
Cw0 bb0 bb1 3.11254e-14
Cw1 bb0 bb2 2.52789e-15
Cw2 bb0 bb3 3.78569e-15
Cw3 bb0 bb4 2.99636e-14
Cw4 bb0 bb5 3.84515e-15
Cw5 bb0 bb6 2.35952e-15
Cw6 bb0 bb7 5.42174e-15
Cw7 bb0 outn 1.2354e-13
Cw8 bb0 outp 9.30568e-15
Cw9 bb0 tail_a 3.70449e-15
Cw10 bb0 tail_b 1.3241e-13
Cw11 bb0 tail_c 3.78057e-15
Cw12 bb0 untied_substrate 8.27993e-15
Cw13 bb0 vb 1.75674e-14
Cw14 bb0 vdd 1.0251e-13
Cw15 bb1 bb2 3.11163e-14
Cw16 bb1 bb3 4.26979e-15
Cw17 bb1 bb4 2.21229e-14
Cw18 bb1 bb5 3.72837e-14
Cw19 bb1 bb6 3.13585e-15
Cw20 bb1 bb7 6.27575e-15
Cw21 bb1 outn 8.85707e-14
Cw22 bb1 outp 8.32699e-15
Cw23 bb1 tail_a 9.48014e-14
Cw24 bb1 tail_b 5.47216e-15
Cw25 bb1 tail_c 4.58222e-15
Cw26 bb1 untied_substrate 1.31873e-15
Cw27 bb1 vb 1.45318e-14
Cw28 bb1 vdd 1.6442e-13
Cw29 bb2 bb3 5.00818e-14
Cw30 bb2 bb4 2.04416e-15
Cw31 bb2 bb5 3.74494e-15
Cw32 bb2 bb6 2.48067e-14
Cw33 bb2 bb7 5.24204e-15
Cw34 bb2 outn 3.98746e-15
Cw35 bb2 outp 3.61728e-15
Cw36 bb2 tail_a 2.59586e-15
Cw37 bb2 tail_b 3.3211e-15
Cw38 bb2 tail_c 2.69942e-15
Cw39 bb2 untied_substrate 1.21406e-15
Cw40 bb2 vb 3.35322e-15
Cw41 bb2 vdd 3.0776e-13
Cw42 bb3 bb4 3.12686e-14
Cw43 bb3 bb5 4.59809e-15
Cw44 bb3 bb6 3.61484e-15
Cw45 bb3 bb7 3.74616e-14
Cw46 bb3 outn 7.59441e-14
Cw47 bb3 outp 9.1542e-14
Cw48 bb3 tail_a 5.99497e-15
Cw49 bb3 tail_b 6.41321e-15
Cw50 bb3 tail_c 2.89017e-14
Cw51 bb3 untied_substrate 1.3682e-15
Cw52 bb3 vb 8.74818e-15
Cw53 bb3 vdd 1.6092e-13
Cw54 bb4 bb5 3.11926e-14
Cw55 bb4 bb6 2.47237e-15
Cw56 bb4 bb7 3.21932e-15
Cw57 bb4 outn 1.0373e-13
Cw58 bb4 outp 1.2706e-13
Cw59 bb4 tail_a 5.40914e-15
Cw60 bb4 tail_b 3.87857e-14
Cw61 bb4 tail_c 4.75015e-15
Cw62 bb4 untied_substrate 1.1821e-15
Cw63 bb4 vb 1.09194e-14
Cw64 bb4 vdd 8.41215e-14
Cw65 bb5 bb6 3.07026e-14
Cw66 bb5 bb7 3.12407e-14
Cw67 bb5 outn 7.45618e-14
Cw68 bb5 outp 9.14241e-14
Cw69 bb5 tail_a 2.90231e-14
Cw70 bb5 tail_b 5.7511e-15
Cw71 bb5 tail_c 4.90938e-15
Cw72 bb5 untied_substrate 1.38085e-15
Cw73 bb5 vb 9.35571e-15
Cw74 bb5 vdd 1.601e-13
Cw75 bb6 bb7 3.06389e-14
Cw76 bb6 outn 5.10554e-15
Cw77 bb6 outp 3.66203e-15
Cw78 bb6 tail_a 3.20135e-15
Cw79 bb6 tail_b 3.37906e-15
Cw80 bb6 tail_c 2.70176e-15
Cw81 bb6 untied_substrate 3.30797e-15
Cw82 bb6 vb 1.4691e-14
Cw83 bb6 vdd 3.0702e-13
Cw84 bb7 outn 8.96499e-14
Cw85 bb7 outp 8.54292e-15
Cw86 bb7 tail_a 4.36088e-15
Cw87 bb7 tail_b 5.25889e-15
Cw88 bb7 tail_c 9.48303e-14
Cw89 bb7 untied_substrate 4.42107e-15
Cw90 bb7 vb 1.24127e-14
Cw91 bb7 vdd 1.6036e-13
Cw92 outn outp 6.03818e-14
Cw93 outn tail_a 4.63064e-14
Cw94 outn tail_b 6.4167e-14
Cw95 outn tail_c 4.63904e-14
Cw96 outn untied_substrate 6.6992e-16
Cw97 outn vb 3.95583e-14
Cw98 outn vdd 6.08111e-14
Cw99 outp tail_a 4.95029e-14
Cw100 outp tail_b 6.82747e-14
Cw101 outp tail_c 6.97399e-14
Cw102 outp untied_substrate 2.29538e-15
Cw103 outp vb 1.62176e-14
Cw104 outp vdd 8.34699e-14
Cw105 tail_a tail_b 5.69337e-14
Cw106 tail_a tail_c 9.72466e-15
Cw107 tail_a vb 1.1484e-13
Cw108 tail_a vdd 1.0706e-13
Cw109 tail_b tail_c 5.65803e-14
Cw110 tail_b vb 1.3422e-13
Cw111 tail_b vdd 1.0659e-13
Cw112 tail_c untied_substrate 5.90113e-15
Cw113 tail_c vb 9.58595e-14
Cw114 tail_c vdd 7.96415e-14
Cw115 untied_substrate vb 2.36982e-15
Cw116 vb vdd 6.0725e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends hr_gm_array
