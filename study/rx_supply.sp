* ==================================================================================================
* rx_supply.sp
* Supply current of rx_i at its operating point
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------

.param vdd           = 1.2
.param vout          = 0.3
.param unit_current  = 107u
.param units         = 41

.temp 27

* supply and bias
Vdd        vdd        0           {vdd}
Ibias      ibias      0           {unit_current}

* LO phases and Rp code held low, so that every switch is off
Vlo        lo         0           0
Vlob       lob        0           {vdd}
Vrp        rp         0           0

* outputs held
* The next stage holds outp and outn; 0.3 V is assumed until it is designed.
Voutp      outp       0           {vout}
Voutn      outn       0           {vout}

* --------------------------------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------------------------------

.include mixer_switch.spice
.include mixer_path.spice
.include rp_bank.spice
.include hr_gm_array.spice
.include rx_i.spice

Xrx        0  lo lo lo lo lo lo lo lo  lob lob lob lob lob lob lob lob  rp rp rp rp  ibias  outp  outn  vdd  0  rx_i

* --------------------------------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------------------------------

.csparam unit_current = {unit_current}
.csparam units        = {units}

.control
set num_threads=1
op

* Ibias sinks the reference's current, which vdd feeds, so the supply is vdd's current alone.
let supply_current_ma = -i(Vdd) * 1e3
let unit_equivalents  = supply_current_ma / (unit_current * 1e3)
let output_current_ma = (i(Voutp) + i(Voutn)) * 1e3
print supply_current_ma unit_equivalents output_current_ma
.endc

* --------------------------------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------------------------------

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOSlv.lib mos_tt

.end
