* ==================================================================================================
* charge_with_pmos.sp
* Mixer switch DC shift, pmos switching
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------

.param vdd             = 1.2
.param vcm             = 0
.param period          = 2n
.param edge            = 20p
.param high_time       = 0.25n
.param flat_top        = {high_time - 2*edge}
.param cycles          = 26
.param average_cycles  = 5

.temp 27

* supplies and common mode
Vdd      vdd  0    {vdd}
Vss      vss  0    0
Vcm      vcm  0    {vcm}

* lo phase
* The 0.25 ns high time includes both 20 ps edges, which leaves a 0.21 ns flat top.
Vlo      lo   0    PULSE(0 {vdd} 0 {edge} {edge} {flat_top} {period})

* lob complement
Vlob     lob  0    PULSE({vdd} 0 0 {edge} {edge} {flat_top} {period})

* --------------------------------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------------------------------

.include mixer_switch.spice

Rsource  vcm  rf   50
Xswitch  rf   bb   lo   lob  vdd  vss  mixer_switch
Csample  bb   vss  15p
Rbias    bb   vcm  10k

* --------------------------------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------------------------------

.csparam vcm            = {vcm}
.csparam period         = {period}
.csparam cycles         = {cycles}
.csparam average_cycles = {average_cycles}

.save v(bb)

* Reltol is tightened because the default leaves about 0.6 % error in a shift of a few millivolts.
.options reltol=1e-5

.control
set num_threads=1

* transient run
let stop_time = cycles*period
let max_step = 5p
tran 1p $&stop_time 0 $&max_step

* average window
let average_start = stop_time - average_cycles*period
meas tran bb_mean avg v(bb) from=$&average_start to=$&stop_time

* previous window for settling
* The shift counts as settled when this window and the last agree within 1 %.
let previous_start = average_start - average_cycles*period
meas tran bb_mean_previous avg v(bb) from=$&previous_start to=$&average_start

* last period ripple
let ripple_start = stop_time - period
meas tran bb_pp pp v(bb) from=$&ripple_start to=$&stop_time

* results
let bb_shift_mv = (bb_mean - vcm)*1e3
let bb_shift_previous_mv = (bb_mean_previous - vcm)*1e3
let settle_change_pct = 100*(bb_shift_mv - bb_shift_previous_mv)/bb_shift_mv
let bb_pp_mv = bb_pp*1e3
print bb_shift_mv bb_shift_previous_mv settle_change_pct bb_pp_mv
.endc

* --------------------------------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.end
