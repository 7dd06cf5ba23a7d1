* ==================================================================================================
* gm_headroom.sp
* gm unit saturation margins at one corner
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------

.param vdd           = 1.2
.param vcm           = 0
.param vout          = 0.3
.param unit_current  = 107u

.temp 27

* supplies
Vdd      vdd       0         {vdd}
Vmeas    vdd       vdd_unit  0

* inputs at the common mode
Vinp     inp       0         {vcm}
Vinn     inn       0         {vcm}

* outputs held
* The next stage holds outp and outn; 0.3 V is assumed until it is designed.
Voutp    outp      0         {vout}
Voutn    outn      0         {vout}

* tail bias, set in the analysis
Vb       vb        0         0.5

* --------------------------------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------------------------------

.include gm_unit.spice

Xunit    inp  inn  outp  outn  tail  vb  vdd_unit  gm_unit

* --------------------------------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------------------------------

.csparam vdd          = {vdd}
.csparam unit_current = {unit_current}

.control
set num_threads=1

* tail bias for the unit current
dc Vb 0 $&vdd 1m
meas dc vb_bias find v(vb) when i(Vmeas)=$&unit_current
alter Vb dc = $&vb_bias

* operating point
save all @n.xunit.xmt.nsg13_lv_pmos[vdss] @n.xunit.xminp.nsg13_lv_pmos[vdss] @n.xunit.xminn.nsg13_lv_pmos[vdss]
op

* margins over saturation
let tail_vsd_v      = v(vdd_unit) - v(tail)
let tail_vdsat_v    = abs(@n.xunit.xmt.nsg13_lv_pmos[vdss])
let input_vsd_v     = v(tail) - v(outn)
let input_vdsat_v   = abs(@n.xunit.xminp.nsg13_lv_pmos[vdss])
let tail_margin_v   = tail_vsd_v - tail_vdsat_v
let input_margin_v  = input_vsd_v - input_vdsat_v
let unit_current_ua = i(Vmeas) * 1e6
print unit_current_ua tail_vsd_v tail_vdsat_v tail_margin_v input_vsd_v input_vdsat_v input_margin_v
.endc

* --------------------------------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.end
