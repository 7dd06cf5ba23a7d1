* ==================================================================================================
* probe_300mhz.sp
* Eight-path match probe with PSP switches and ideal C and R
* ==================================================================================================

* Run on 2026-12-19 with ngspice 45 at tt (PDK=ihp-sg13g2, the kit's .spiceinit beside it), it
* printed zin_re_ohm = 46.57, zin_im_ohm = -17.36 and s11_db = -14.88. The cargo test
* the_probe_network_reads_the_transistor_run in src/sizer/switched.rs holds the switched-network model
* of the same elements to that run.

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------

.param vdd = 1.2 flo = 300e6 rp = 30
.param period = {1 / flo} high = {period / 8 - 40p}
.csparam tone_hz = {flo + 4e6}
.csparam lo_hz = {flo}
VDD vdd 0 {vdd}
VSOURCE source 0 sin(0 6.32m {flo + 4e6})
RSOURCE source rf 50
VLO0 lo0 0 pulse(0 {vdd} {0 * period / 8} 20p 20p {high} {period})
VLO1 lo1 0 pulse(0 {vdd} {1 * period / 8} 20p 20p {high} {period})
VLO2 lo2 0 pulse(0 {vdd} {2 * period / 8} 20p 20p {high} {period})
VLO3 lo3 0 pulse(0 {vdd} {3 * period / 8} 20p 20p {high} {period})
VLO4 lo4 0 pulse(0 {vdd} {4 * period / 8} 20p 20p {high} {period})
VLO5 lo5 0 pulse(0 {vdd} {5 * period / 8} 20p 20p {high} {period})
VLO6 lo6 0 pulse(0 {vdd} {6 * period / 8} 20p 20p {high} {period})
VLO7 lo7 0 pulse(0 {vdd} {7 * period / 8} 20p 20p {high} {period})
VLOB0 lob0 0 pulse({vdd} 0 {0 * period / 8} 20p 20p {high} {period})
VLOB1 lob1 0 pulse({vdd} 0 {1 * period / 8} 20p 20p {high} {period})
VLOB2 lob2 0 pulse({vdd} 0 {2 * period / 8} 20p 20p {high} {period})
VLOB3 lob3 0 pulse({vdd} 0 {3 * period / 8} 20p 20p {high} {period})
VLOB4 lob4 0 pulse({vdd} 0 {4 * period / 8} 20p 20p {high} {period})
VLOB5 lob5 0 pulse({vdd} 0 {5 * period / 8} 20p 20p {high} {period})
VLOB6 lob6 0 pulse({vdd} 0 {6 * period / 8} 20p 20p {high} {period})
VLOB7 lob7 0 pulse({vdd} 0 {7 * period / 8} 20p 20p {high} {period})

* --------------------------------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------------------------------

.subckt path rf bb rpn lo lob lo_discharge vdd
XMN bb lo rf 0 sg13_lv_nmos w=87.36u l=0.13u ng=16
XMP bb lob rf vdd sg13_lv_pmos w=43.68u l=0.13u ng=8
CS bb 0 15p
CGATE bb 0 2.5p
RBIAS bb 0 20k
XMCP bb lo cp 0 sg13_lv_nmos w=87.36u l=0.13u ng=16
XMDIS cp lo_discharge rpn 0 sg13_lv_nmos w=87.36u l=0.13u ng=16
CP cp 0 25p
.ends
XPATH0 rf bb0 rpn lo0 lob0 lo4 vdd path
XPATH1 rf bb1 rpn lo1 lob1 lo5 vdd path
XPATH2 rf bb2 rpn lo2 lob2 lo6 vdd path
XPATH3 rf bb3 rpn lo3 lob3 lo7 vdd path
XPATH4 rf bb4 rpn lo4 lob4 lo0 vdd path
XPATH5 rf bb5 rpn lo5 lob5 lo1 vdd path
XPATH6 rf bb6 rpn lo6 lob6 lo2 vdd path
XPATH7 rf bb7 rpn lo7 lob7 lo3 vdd path
RP rpn 0 {rp}

* --------------------------------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------------------------------

.control
set num_threads=1
save v(rf) v(source)
let step_limit = 1 / (lo_hz * 200)
let grid = 1 / (lo_hz * 400)
tran $&grid 400n 150n $&step_limit
linearize v(rf) v(source)
let points = length(time) - 1
let t = time[0, points - 1]
let omega = 2 * pi * tone_hz
let v_rf = v(rf)[0, points - 1]
let i_rf = (v(source)[0, points - 1] - v_rf) / 50
let v_re = 2 * mean(v_rf * cos(omega * t))
let v_im = -2 * mean(v_rf * sin(omega * t))
let i_re = 2 * mean(i_rf * cos(omega * t))
let i_im = -2 * mean(i_rf * sin(omega * t))
let power = i_re^2 + i_im^2
let zin_re_ohm = (v_re * i_re + v_im * i_im) / power
let zin_im_ohm = (v_im * i_re - v_re * i_im) / power
let s11_db = 10 * log10(((zin_re_ohm - 50)^2 + zin_im_ohm^2) / ((zin_re_ohm + 50)^2 + zin_im_ohm^2))
print s11_db
print zin_re_ohm
print zin_im_ohm
.endc

* --------------------------------------------------------------------------------------------------
* Models
* --------------------------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.end
