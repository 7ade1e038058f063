* clamp  --  clamp branch currents at 0.7 V and their delay from decision and enable
* ------------------------------------------------------------------------------
* clamp.sp  --  each branch switched by its decision, then by its enable
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply and the held output
* ------------------------------------------------------------------------------

vsupply   supply  0 dc {vdd}
rsupply   supply  vin 0.2
csupply   vin     0   1n
vout_src  out_src 0 dc 0.7
rout      out_src out_pin 0.2
vmeas_out out_pin vout 0

* ------------------------------------------------------------------------------
* Logic inputs, 100 ps edges behind 50 ohm
* ------------------------------------------------------------------------------
* Each branch is turned on by its decision for 200 ns, long enough for the
* mirror to settle after the kick of its switch, and then on and off by its
* enable. Source: above_lower at 5 and 205 ns, allow_source at 220 and 240 ns.
* Sink: above_upper at 250 and 450 ns, allow_sink at 465 and 485 ns.

ven       en_src 0 dc {vdd}
ren       en_src en 50
vsource   as_src 0 pwl(0 {vdd} 215n {vdd} 215.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0 247n 0 247.1n {vdd})
rsource   as_src allow_source 50
vsink     ak_src 0 pwl(0 {vdd} 460n {vdd} 460.1n 0 465n 0 465.1n {vdd} 485n {vdd} 485.1n 0)
rsink     ak_src allow_sink 50
vlower    lo_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 205n 0 205.1n {vdd} 217n {vdd} 217.1n 0 245n 0 245.1n {vdd})
rlower    lo_src above_lower 50
vupper    up_src 0 pwl(0 0 250n 0 250.1n {vdd} 450n {vdd} 450.1n 0 462n 0 462.1n {vdd} 490n {vdd} 490.1n 0)
rupper    up_src above_upper 50

* ------------------------------------------------------------------------------
* Bias and clamp
* ------------------------------------------------------------------------------

xbias     vin 0 spare0 spare1 spare2 ibias dcm_bias
rspare0   vin spare0 50k
rspare1   vin spare1 50k
rspare2   vin spare2 50k
xclamp    vin vout 0 ibias en allow_source allow_sink above_lower above_upper dcm_clamp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vmeas_out) v(allow_source) v(allow_sink) v(above_lower) v(above_upper)
tran 5p 495n 0 50p
set wr_singlescale
set wr_vecnames
wrdata clamp.dat i(vmeas_out) v(allow_source) v(allow_sink) v(above_lower) v(above_upper)
rusage all
.endc

.end
