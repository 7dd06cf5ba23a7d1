* hr_gm_array, reduced by mako reduce from Magic's extraction
* Tails of each group joined on one net by write_group_case in reduction.rs
.subckt hr_gm_array bb0 bb1 bb3 bb4 bb5 bb7 outp outn vb vdd
X1 outn bb7 tail_c vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X3 tail_a vb vdd vdd sg13_lv_pmos ad=125.268p pd=709.68u as=125.268p ps=709.68u w=569.4u l=1u ng=60 pre_layout=0
X7 tail_b bb4 outp vdd sg13_lv_pmos ad=236.4768p pd=1362.72u as=187.2108p ps=1024.08u w=985.32u l=0.5u ng=102 pre_layout=0
X8 vdd vb tail_c vdd sg13_lv_pmos ad=125.268p pd=709.68u as=125.268p ps=709.68u w=569.4u l=1u ng=60 pre_layout=0
X11 outn bb1 tail_a vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X14 outn bb0 tail_b vdd sg13_lv_pmos ad=187.2108p pd=1024.08u as=236.4768p ps=1362.72u w=985.32u l=0.5u ng=102 pre_layout=0
X15 outp bb3 tail_c vdd sg13_lv_pmos ad=132.1488p pd=722.88u as=166.9248p ps=961.92u w=695.52u l=0.5u ng=72 pre_layout=0
X17 tail_a bb5 outp vdd sg13_lv_pmos ad=166.9248p pd=961.92u as=132.1488p ps=722.88u w=695.52u l=0.5u ng=72 pre_layout=0
X36 tail_b vb vdd vdd sg13_lv_pmos ad=177.463p pd=1005.38u as=177.463p ps=1005.38u w=806.65u l=1u ng=85 pre_layout=0
Cw0 bb0 bb1 2.5053e-14
Cw1 bb0 bb3 3.27561e-15
Cw2 bb0 bb4 2.34822e-14
Cw3 bb0 bb5 4.10994e-15
Cw4 bb0 bb7 4.97375e-15
Cw5 bb0 tail_c 1.2846e-16
Cw6 bb0 tail_a 1.2852e-16
Cw7 bb0 tail_b 4.64975e-15
Cw8 bb0 tail_b 4.64975e-15
Cw9 bb0 tail_b 4.64975e-15
Cw10 bb0 tail_b 4.64975e-15
Cw11 bb0 tail_c 1.2846e-16
Cw12 bb0 tail_c 1.2852e-16
Cw13 bb0 tail_a 1.2852e-16
Cw14 bb0 tail_a 1.2852e-16
Cw15 bb0 tail_b 4.64981e-15
Cw16 bb0 tail_b 4.64975e-15
Cw17 bb0 tail_a 1.2846e-16
Cw18 bb0 tail_b 4.64975e-15
Cw19 bb0 tail_c 1.2846e-16
Cw20 bb0 tail_b 4.64981e-15
Cw21 bb0 tail_a 1.2852e-16
Cw22 bb0 tail_c 1.2846e-16
Cw23 bb0 tail_c 1.2852e-16
Cw24 bb0 tail_a 1.2846e-16
Cw25 bb0 tail_b 4.64981e-15
Cw26 bb0 tail_c 1.2846e-16
Cw27 bb0 tail_b 4.64975e-15
Cw28 bb0 tail_a 1.2846e-16
Cw29 bb0 tail_b 4.64975e-15
Cw30 bb0 tail_b 4.64981e-15
Cw31 bb0 tail_a 1.2846e-16
Cw32 bb0 tail_a 1.2852e-16
Cw33 bb0 tail_c 1.2846e-16
Cw34 bb0 tail_c 1.2852e-16
Cw35 bb0 tail_c 1.2852e-16
Cw36 bb0 tail_b 4.64975e-15
Cw37 bb0 tail_b 4.64975e-15
Cw38 bb0 tail_b 4.64975e-15
Cw39 bb0 tail_a 1.2846e-16
Cw40 bb0 tail_a 1.2846e-16
Cw41 bb0 tail_c 1.2852e-16
Cw42 bb0 tail_b 4.64975e-15
Cw43 bb0 tail_a 1.2846e-16
Cw44 bb0 tail_b 4.64975e-15
Cw45 bb0 tail_c 1.2846e-16
Cw46 bb0 outn 1.2448e-13
Cw47 bb0 outp 1.04977e-14
Cw48 bb0 untied_substrate 8.29979e-15
Cw49 bb0 vb 3.98879e-14
Cw50 bb0 vdd 8.84897e-14
Cw51 bb1 bb3 2.27648e-14
Cw52 bb1 bb4 1.45862e-14
Cw53 bb1 bb5 1.98033e-14
Cw54 bb1 bb7 5.11084e-15
Cw55 bb1 tail_c 2.3105e-16
Cw56 bb1 tail_a 4.75229e-15
Cw57 bb1 tail_b 2.31e-16
Cw58 bb1 tail_b 2.31e-16
Cw59 bb1 tail_b 2.31e-16
Cw60 bb1 tail_b 2.31e-16
Cw61 bb1 tail_c 2.3105e-16
Cw62 bb1 tail_c 2.31e-16
Cw63 bb1 tail_a 4.75229e-15
Cw64 bb1 tail_a 4.75229e-15
Cw65 bb1 tail_b 2.31e-16
Cw66 bb1 tail_b 2.31e-16
Cw67 bb1 tail_a 4.75229e-15
Cw68 bb1 tail_b 2.3105e-16
Cw69 bb1 tail_c 2.3105e-16
Cw70 bb1 tail_b 2.31e-16
Cw71 bb1 tail_a 4.75229e-15
Cw72 bb1 tail_c 2.3105e-16
Cw73 bb1 tail_c 2.31e-16
Cw74 bb1 tail_a 4.75229e-15
Cw75 bb1 tail_b 2.31e-16
Cw76 bb1 tail_c 2.3105e-16
Cw77 bb1 tail_b 2.31e-16
Cw78 bb1 tail_a 4.75229e-15
Cw79 bb1 tail_b 2.3105e-16
Cw80 bb1 tail_b 2.31e-16
Cw81 bb1 tail_a 4.75229e-15
Cw82 bb1 tail_a 4.75229e-15
Cw83 bb1 tail_c 2.3105e-16
Cw84 bb1 tail_c 2.31e-16
Cw85 bb1 tail_c 2.31e-16
Cw86 bb1 tail_b 2.3105e-16
Cw87 bb1 tail_b 2.3105e-16
Cw88 bb1 tail_b 2.31e-16
Cw89 bb1 tail_a 4.75229e-15
Cw90 bb1 tail_a 4.75229e-15
Cw91 bb1 tail_c 2.31e-16
Cw92 bb1 tail_b 2.3105e-16
Cw93 bb1 tail_a 4.75229e-15
Cw94 bb1 tail_b 2.31e-16
Cw95 bb1 tail_c 2.31e-16
Cw96 bb1 outn 9.02567e-14
Cw97 bb1 outp 8.97629e-15
Cw98 bb1 untied_substrate 6.5457e-16
Cw99 bb1 vb 1.85768e-14
Cw100 bb1 vdd 6.94804e-14
Cw101 bb3 bb4 2.52001e-14
Cw102 bb3 bb5 4.7708e-15
Cw103 bb3 bb7 2.00126e-14
Cw104 bb3 tail_c 2.12137e-15
Cw105 bb3 tail_a 2.096e-16
Cw106 bb3 tail_b 2.096e-16
Cw107 bb3 tail_b 2.096e-16
Cw108 bb3 tail_b 2.0962e-16
Cw109 bb3 tail_b 2.0962e-16
Cw110 bb3 tail_c 2.12137e-15
Cw111 bb3 tail_c 2.12137e-15
Cw112 bb3 tail_a 2.096e-16
Cw113 bb3 tail_a 2.096e-16
Cw114 bb3 tail_b 2.096e-16
Cw115 bb3 tail_b 2.0962e-16
Cw116 bb3 tail_a 2.0962e-16
Cw117 bb3 tail_b 2.096e-16
Cw118 bb3 tail_c 2.12137e-15
Cw119 bb3 tail_b 2.096e-16
Cw120 bb3 tail_a 2.096e-16
Cw121 bb3 tail_c 2.12137e-15
Cw122 bb3 tail_c 2.12137e-15
Cw123 bb3 tail_a 2.0962e-16
Cw124 bb3 tail_b 2.096e-16
Cw125 bb3 tail_c 2.12137e-15
Cw126 bb3 tail_b 2.0962e-16
Cw127 bb3 tail_a 2.0962e-16
Cw128 bb3 tail_b 2.096e-16
Cw129 bb3 tail_b 2.096e-16
Cw130 bb3 tail_a 2.0962e-16
Cw131 bb3 tail_a 2.096e-16
Cw132 bb3 tail_c 2.12137e-15
Cw133 bb3 tail_c 2.12137e-15
Cw134 bb3 tail_c 2.12137e-15
Cw135 bb3 tail_b 2.096e-16
Cw136 bb3 tail_b 2.096e-16
Cw137 bb3 tail_b 2.0962e-16
Cw138 bb3 tail_a 2.0962e-16
Cw139 bb3 tail_a 2.0962e-16
Cw140 bb3 tail_c 2.12137e-15
Cw141 bb3 tail_b 2.096e-16
Cw142 bb3 tail_a 2.096e-16
Cw143 bb3 tail_b 2.096e-16
Cw144 bb3 tail_c 2.12137e-15
Cw145 bb3 outn 7.52363e-14
Cw146 bb3 outp 1.0351e-13
Cw147 bb3 untied_substrate 6.8056e-16
Cw148 bb3 vb 6.74119e-15
Cw149 bb3 vdd 7.11385e-14
Cw150 bb4 bb5 2.37451e-14
Cw151 bb4 bb7 5.24863e-15
Cw152 bb4 tail_c 1.8013e-16
Cw153 bb4 tail_a 1.8016e-16
Cw154 bb4 tail_b 2.09191e-15
Cw155 bb4 tail_b 2.09191e-15
Cw156 bb4 tail_b 2.09191e-15
Cw157 bb4 tail_b 2.09191e-15
Cw158 bb4 tail_c 1.8013e-16
Cw159 bb4 tail_c 1.8016e-16
Cw160 bb4 tail_a 1.8016e-16
Cw161 bb4 tail_a 1.8016e-16
Cw162 bb4 tail_b 2.09193e-15
Cw163 bb4 tail_b 2.09191e-15
Cw164 bb4 tail_a 1.8013e-16
Cw165 bb4 tail_b 2.09191e-15
Cw166 bb4 tail_c 1.8013e-16
Cw167 bb4 tail_b 2.09193e-15
Cw168 bb4 tail_a 1.8016e-16
Cw169 bb4 tail_c 1.8013e-16
Cw170 bb4 tail_c 1.8016e-16
Cw171 bb4 tail_a 1.8013e-16
Cw172 bb4 tail_b 2.09193e-15
Cw173 bb4 tail_c 1.8013e-16
Cw174 bb4 tail_b 2.09191e-15
Cw175 bb4 tail_a 1.8013e-16
Cw176 bb4 tail_b 2.09191e-15
Cw177 bb4 tail_b 2.09193e-15
Cw178 bb4 tail_a 1.8013e-16
Cw179 bb4 tail_a 1.8016e-16
Cw180 bb4 tail_c 1.8013e-16
Cw181 bb4 tail_c 1.8016e-16
Cw182 bb4 tail_c 1.8016e-16
Cw183 bb4 tail_b 2.09191e-15
Cw184 bb4 tail_b 2.09191e-15
Cw185 bb4 tail_b 2.09191e-15
Cw186 bb4 tail_a 1.8013e-16
Cw187 bb4 tail_a 1.8013e-16
Cw188 bb4 tail_c 1.8016e-16
Cw189 bb4 tail_b 2.09191e-15
Cw190 bb4 tail_a 1.8013e-16
Cw191 bb4 tail_b 2.09191e-15
Cw192 bb4 tail_c 1.8013e-16
Cw193 bb4 outn 1.0507e-13
Cw194 bb4 outp 1.2814e-13
Cw195 bb4 untied_substrate 1.20443e-15
Cw196 bb4 vb 1.00186e-14
Cw197 bb4 vdd 8.97711e-14
Cw198 bb5 bb7 3.4552e-14
Cw199 bb5 tail_c 1.8582e-16
Cw200 bb5 tail_a 2.09756e-15
Cw201 bb5 tail_b 1.8579e-16
Cw202 bb5 tail_b 1.8579e-16
Cw203 bb5 tail_b 1.8579e-16
Cw204 bb5 tail_b 1.8579e-16
Cw205 bb5 tail_c 1.8582e-16
Cw206 bb5 tail_c 1.8579e-16
Cw207 bb5 tail_a 2.09756e-15
Cw208 bb5 tail_a 2.09756e-15
Cw209 bb5 tail_b 1.8579e-16
Cw210 bb5 tail_b 1.8579e-16
Cw211 bb5 tail_a 2.09756e-15
Cw212 bb5 tail_b 1.8582e-16
Cw213 bb5 tail_c 1.8582e-16
Cw214 bb5 tail_b 1.8579e-16
Cw215 bb5 tail_a 2.09756e-15
Cw216 bb5 tail_c 1.8582e-16
Cw217 bb5 tail_c 1.8579e-16
Cw218 bb5 tail_a 2.09756e-15
Cw219 bb5 tail_b 1.8579e-16
Cw220 bb5 tail_c 1.8582e-16
Cw221 bb5 tail_b 1.8579e-16
Cw222 bb5 tail_a 2.09756e-15
Cw223 bb5 tail_b 1.8582e-16
Cw224 bb5 tail_b 1.8579e-16
Cw225 bb5 tail_a 2.09756e-15
Cw226 bb5 tail_a 2.09756e-15
Cw227 bb5 tail_c 1.8582e-16
Cw228 bb5 tail_c 1.8579e-16
Cw229 bb5 tail_c 1.8579e-16
Cw230 bb5 tail_b 1.8582e-16
Cw231 bb5 tail_b 1.8582e-16
Cw232 bb5 tail_b 1.8579e-16
Cw233 bb5 tail_a 2.09756e-15
Cw234 bb5 tail_a 2.09756e-15
Cw235 bb5 tail_c 1.8579e-16
Cw236 bb5 tail_b 1.8582e-16
Cw237 bb5 tail_a 2.09756e-15
Cw238 bb5 tail_b 1.8579e-16
Cw239 bb5 tail_c 1.8579e-16
Cw240 bb5 outn 7.80064e-14
Cw241 bb5 outp 9.19878e-14
Cw242 bb5 untied_substrate 9.5949e-16
Cw243 bb5 vb 6.75368e-15
Cw244 bb5 vdd 6.89521e-14
Cw245 bb7 tail_c 4.68952e-15
Cw246 bb7 tail_a 1.6823e-16
Cw247 bb7 tail_b 1.6823e-16
Cw248 bb7 tail_b 1.6823e-16
Cw249 bb7 tail_b 1.6829e-16
Cw250 bb7 tail_b 1.6829e-16
Cw251 bb7 tail_c 4.68952e-15
Cw252 bb7 tail_c 4.68952e-15
Cw253 bb7 tail_a 1.6823e-16
Cw254 bb7 tail_a 1.6823e-16
Cw255 bb7 tail_b 1.6823e-16
Cw256 bb7 tail_b 1.6829e-16
Cw257 bb7 tail_a 1.6829e-16
Cw258 bb7 tail_b 1.6823e-16
Cw259 bb7 tail_c 4.68952e-15
Cw260 bb7 tail_b 1.6823e-16
Cw261 bb7 tail_a 1.6823e-16
Cw262 bb7 tail_c 4.68952e-15
Cw263 bb7 tail_c 4.68952e-15
Cw264 bb7 tail_a 1.6829e-16
Cw265 bb7 tail_b 1.6823e-16
Cw266 bb7 tail_c 4.68952e-15
Cw267 bb7 tail_b 1.6829e-16
Cw268 bb7 tail_a 1.6829e-16
Cw269 bb7 tail_b 1.6823e-16
Cw270 bb7 tail_b 1.6823e-16
Cw271 bb7 tail_a 1.6829e-16
Cw272 bb7 tail_a 1.6823e-16
Cw273 bb7 tail_c 4.68952e-15
Cw274 bb7 tail_c 4.68952e-15
Cw275 bb7 tail_c 4.68952e-15
Cw276 bb7 tail_b 1.6823e-16
Cw277 bb7 tail_b 1.6823e-16
Cw278 bb7 tail_b 1.6829e-16
Cw279 bb7 tail_a 1.6829e-16
Cw280 bb7 tail_a 1.6829e-16
Cw281 bb7 tail_c 4.68952e-15
Cw282 bb7 tail_b 1.6823e-16
Cw283 bb7 tail_a 2.5703e-16
Cw284 bb7 tail_b 2.5703e-16
Cw285 bb7 tail_c 4.77832e-15
Cw286 bb7 outn 9.21187e-14
Cw287 bb7 outp 9.27362e-15
Cw288 bb7 untied_substrate 4.19658e-15
Cw289 bb7 vb 1.89963e-14
Cw290 bb7 vdd 7.14751e-14
Cw291 tail_c tail_b 3.403e-16
Cw292 tail_c tail_a 3.403e-16
Cw293 tail_c outn 3.47603e-15
Cw294 tail_c outp 3.49791e-15
Cw295 tail_c vb 4.44553e-15
Cw296 tail_c vdd 4.70655e-15
Cw297 tail_a tail_c 3.403e-16
Cw298 tail_a tail_b 3.403e-16
Cw299 tail_a outn 3.47603e-15
Cw300 tail_a outp 3.49791e-15
Cw301 tail_a vb 4.44553e-15
Cw302 tail_a vdd 4.70655e-15
Cw303 tail_b tail_c 3.403e-16
Cw304 tail_b outn 3.47495e-15
Cw305 tail_b outp 3.49662e-15
Cw306 tail_b vb 4.44546e-15
Cw307 tail_b vdd 5.05067e-15
Cw308 tail_b tail_a 3.403e-16
Cw309 tail_b outn 3.47495e-15
Cw310 tail_b outp 3.49662e-15
Cw311 tail_b vb 4.44553e-15
Cw312 tail_b vdd 5.0503e-15
Cw313 tail_b tail_a 3.403e-16
Cw314 tail_b tail_c 3.403e-16
Cw315 tail_b outn 3.47603e-15
Cw316 tail_b outp 3.49791e-15
Cw317 tail_b vb 4.44553e-15
Cw318 tail_b vdd 4.70655e-15
Cw319 tail_b tail_b 3.403e-16
Cw320 tail_b outn 3.47603e-15
Cw321 tail_b outp 3.49791e-15
Cw322 tail_b vb 4.44553e-15
Cw323 tail_b vdd 4.70655e-15
Cw324 tail_c tail_b 3.403e-16
Cw325 tail_c outn 3.47603e-15
Cw326 tail_c outp 3.49791e-15
Cw327 tail_c vb 4.44553e-15
Cw328 tail_c vdd 4.70655e-15
Cw329 tail_c tail_a 3.403e-16
Cw330 tail_c outn 3.47603e-15
Cw331 tail_c outp 3.49791e-15
Cw332 tail_c vb 4.44546e-15
Cw333 tail_c vdd 4.70792e-15
Cw334 tail_a tail_b 3.403e-16
Cw335 tail_a outn 3.47603e-15
Cw336 tail_a outp 3.49791e-15
Cw337 tail_a vb 4.44553e-15
Cw338 tail_a vdd 4.70755e-15
Cw339 tail_a tail_c 3.403e-16
Cw340 tail_a outn 3.47603e-15
Cw341 tail_a outp 3.49791e-15
Cw342 tail_a vb 4.44553e-15
Cw343 tail_a vdd 4.70655e-15
Cw344 tail_b tail_b 3.403e-16
Cw345 tail_b outn 3.47603e-15
Cw346 tail_b outp 3.49791e-15
Cw347 tail_b vb 4.44553e-15
Cw348 tail_b vdd 4.70655e-15
Cw349 tail_b tail_a 3.403e-16
Cw350 tail_b outn 3.47603e-15
Cw351 tail_b outp 3.49791e-15
Cw352 tail_b vb 4.44553e-15
Cw353 tail_b vdd 4.70655e-15
Cw354 tail_a tail_c 3.403e-16
Cw355 tail_a outn 3.47603e-15
Cw356 tail_a outp 3.49791e-15
Cw357 tail_a vb 4.44546e-15
Cw358 tail_a vdd 4.70792e-15
Cw359 tail_b tail_c 3.403e-16
Cw360 tail_b outn 3.47603e-15
Cw361 tail_b outp 3.49791e-15
Cw362 tail_b vb 4.44553e-15
Cw363 tail_b vdd 4.70755e-15
Cw364 tail_c tail_a 3.403e-16
Cw365 tail_c outn 3.47603e-15
Cw366 tail_c outp 3.49791e-15
Cw367 tail_c vb 4.44553e-15
Cw368 tail_c vdd 4.70655e-15
Cw369 tail_b tail_b 3.403e-16
Cw370 tail_b outn 3.47603e-15
Cw371 tail_b outp 3.49791e-15
Cw372 tail_b vb 4.44553e-15
Cw373 tail_b vdd 4.70655e-15
Cw374 tail_a tail_c 3.403e-16
Cw375 tail_a outn 3.47603e-15
Cw376 tail_a outp 3.49791e-15
Cw377 tail_a vb 4.44553e-15
Cw378 tail_a vdd 4.70655e-15
Cw379 tail_c tail_b 3.403e-16
Cw380 tail_c outn 3.47603e-15
Cw381 tail_c outp 3.49791e-15
Cw382 tail_c vb 4.44546e-15
Cw383 tail_c vdd 4.70792e-15
Cw384 tail_c tail_a 3.403e-16
Cw385 tail_c outn 3.47603e-15
Cw386 tail_c outp 3.49791e-15
Cw387 tail_c vb 4.44553e-15
Cw388 tail_c vdd 4.70755e-15
Cw389 tail_a tail_b 3.403e-16
Cw390 tail_a outn 3.47603e-15
Cw391 tail_a outp 3.49791e-15
Cw392 tail_a vb 4.44553e-15
Cw393 tail_a vdd 4.70655e-15
Cw394 tail_b tail_b 3.403e-16
Cw395 tail_b outn 3.47603e-15
Cw396 tail_b outp 3.49791e-15
Cw397 tail_b vb 4.44553e-15
Cw398 tail_b vdd 4.70655e-15
Cw399 tail_c tail_a 3.403e-16
Cw400 tail_c outn 3.47603e-15
Cw401 tail_c outp 3.49791e-15
Cw402 tail_c vb 4.44553e-15
Cw403 tail_c vdd 4.70655e-15
Cw404 tail_b tail_a 3.403e-16
Cw405 tail_b outn 3.47603e-15
Cw406 tail_b outp 3.49791e-15
Cw407 tail_b vb 4.44546e-15
Cw408 tail_b vdd 4.70792e-15
Cw409 tail_a tail_c 3.403e-16
Cw410 tail_a outn 3.47603e-15
Cw411 tail_a outp 3.49791e-15
Cw412 tail_a vb 4.44553e-15
Cw413 tail_a vdd 4.70755e-15
Cw414 tail_b tail_c 3.403e-16
Cw415 tail_b outn 3.47603e-15
Cw416 tail_b outp 3.49791e-15
Cw417 tail_b vb 4.44553e-15
Cw418 tail_b vdd 4.70655e-15
Cw419 tail_b tail_c 3.403e-16
Cw420 tail_b outn 3.47603e-15
Cw421 tail_b outp 3.49791e-15
Cw422 tail_b vb 4.44553e-15
Cw423 tail_b vdd 4.70655e-15
Cw424 tail_a tail_b 3.403e-16
Cw425 tail_a outn 3.47603e-15
Cw426 tail_a outp 3.49791e-15
Cw427 tail_a vb 4.44553e-15
Cw428 tail_a vdd 4.70655e-15
Cw429 tail_a tail_b 3.403e-16
Cw430 tail_a outn 3.47603e-15
Cw431 tail_a outp 3.49791e-15
Cw432 tail_a vb 4.44546e-15
Cw433 tail_a vdd 4.70792e-15
Cw434 tail_c tail_b 3.403e-16
Cw435 tail_c outn 3.47603e-15
Cw436 tail_c outp 3.49791e-15
Cw437 tail_c vb 4.44553e-15
Cw438 tail_c vdd 4.70755e-15
Cw439 tail_c tail_a 3.403e-16
Cw440 tail_c outn 3.47603e-15
Cw441 tail_c outp 3.49791e-15
Cw442 tail_c vb 4.44553e-15
Cw443 tail_c vdd 4.70655e-15
Cw444 tail_c tail_a 3.403e-16
Cw445 tail_c outn 3.47603e-15
Cw446 tail_c outp 3.49791e-15
Cw447 tail_c vb 4.44553e-15
Cw448 tail_c vdd 4.70655e-15
Cw449 tail_b tail_c 3.403e-16
Cw450 tail_b outn 3.47603e-15
Cw451 tail_b outp 3.49791e-15
Cw452 tail_b vb 4.44553e-15
Cw453 tail_b vdd 4.70655e-15
Cw454 tail_b outn 3.47495e-15
Cw455 tail_b outp 3.49683e-15
Cw456 tail_b vb 4.43358e-15
Cw457 tail_b vdd 5.06226e-15
Cw458 tail_b outn 3.47495e-15
Cw459 tail_b outp 3.49683e-15
Cw460 tail_b vb 4.43365e-15
Cw461 tail_b vdd 5.0619e-15
Cw462 tail_a tail_b 3.403e-16
Cw463 tail_a outn 3.47603e-15
Cw464 tail_a outp 3.49791e-15
Cw465 tail_a vb 4.44553e-15
Cw466 tail_a vdd 4.70655e-15
Cw467 tail_a outn 3.47495e-15
Cw468 tail_a outp 3.56713e-15
Cw469 tail_a vb 4.43365e-15
Cw470 tail_a vdd 5.0609e-15
Cw471 tail_c outn 3.47495e-15
Cw472 tail_c outp 3.56713e-15
Cw473 tail_c vb 4.43358e-15
Cw474 tail_c vdd 5.06226e-15
Cw475 tail_b outn 3.47495e-15
Cw476 tail_b outp 3.56713e-15
Cw477 tail_b vb 4.43365e-15
Cw478 tail_b vdd 5.0619e-15
Cw479 tail_a outn 3.47495e-15
Cw480 tail_a outp 3.49662e-15
Cw481 tail_a vb 4.44553e-15
Cw482 tail_a vdd 5.0493e-15
Cw483 tail_b outn 3.47495e-15
Cw484 tail_b outp 3.49662e-15
Cw485 tail_b vb 4.44546e-15
Cw486 tail_b vdd 5.05067e-15
Cw487 tail_c outn 3.47495e-15
Cw488 tail_c outp 3.49662e-15
Cw489 tail_c vb 4.44553e-15
Cw490 tail_c vdd 5.0503e-15
Cw491 outn outp 4.76115e-14
Cw492 outn untied_substrate 5.6197e-15
Cw493 outn vb 3.12975e-14
Cw494 outn vdd 6.1629e-14
Cw495 outp untied_substrate 2.12429e-15
Cw496 outp vb 1.85964e-14
Cw497 outp vdd 9.02046e-14
Cw498 untied_substrate vb 1.41079e-15
Cw499 vb vdd 6.2381e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends hr_gm_array
