* ==================================================================================================
* array_current.sp
* gm array supply current against one unit's
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------

.param vdd           = 1.2
.param vcm           = 0
.param vout          = 0.3
.param unit_current  = 107u
.param units         = 41

.temp 27

* supplies, one meter for the lone unit and one for the array
Vdd        vdd        0           {vdd}
Vunit      vdd        vdd_unit    0
Varray     vdd        vdd_array   0

* baseband inputs at the common mode
Vbb0       bb0        0           {vcm}
Vbb1       bb1        0           {vcm}
Vbb2       bb2        0           {vcm}
Vbb3       bb3        0           {vcm}
Vbb4       bb4        0           {vcm}
Vbb5       bb5        0           {vcm}
Vbb6       bb6        0           {vcm}
Vbb7       bb7        0           {vcm}

* outputs held
* The next stage holds outp and outn; 0.3 V is assumed until it is designed.
Voutp      outp       0           {vout}
Voutn      outn       0           {vout}

* tail bias, set in the analysis
Vb         vb         0           0.5

* --------------------------------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------------------------------

* hr_gm_array.spice defines gm_unit, gm_load and gm_dummy too.
.include hr_gm_array.spice

Xunit      bb0  bb4  outp  outn  tail  vb  vdd_unit  gm_unit
Xarray     bb0  bb1  bb2  bb3  bb4  bb5  bb6  bb7  outp  outn  vb  vdd_array  hr_gm_array

* --------------------------------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------------------------------

.csparam vdd          = {vdd}
.csparam unit_current = {unit_current}
.csparam units        = {units}

.control
set num_threads=1

* tail bias for the unit current
dc Vb 0 $&vdd 10m
meas dc vb_bias find v(vb) when i(Vunit)=$&unit_current
alter Vb dc = $&vb_bias

* operating point
op

* array against units
let unit_current_ua   = i(Vunit) * 1e6
let array_current_ma  = i(Varray) * 1e3
let unit_equivalents  = i(Varray) / i(Vunit)
let load_dummy_current_ua  = (i(Varray) - units * i(Vunit)) * 1e6
print unit_current_ua array_current_ma unit_equivalents load_dummy_current_ua
.endc

* --------------------------------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.end
