* clamp  --  shunt clamp currents, and its gating by EN with no clock
* ------------------------------------------------------------------------------
* clamp.sp  --  EN low with stale decisions, then each branch alone
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/dcm_bias.spice
.include ../ip/dcm_clamp.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply ramp, then a held output
* ------------------------------------------------------------------------------

vsupply   supply 0 pwl(0 0 2u {vdd})
rsupply   supply vin 0.2
csupply   vin    0   1n
vout_src  out_src 0 dc 0.7
rout      out_src out_pin 0.2
vmeas_out out_pin vout 0

* ------------------------------------------------------------------------------
* Logic inputs, 200 ps edges behind 50 ohm
* ------------------------------------------------------------------------------
* Until 3 us EN is low while READY and both stale decisions ask for both
* branches. From 3 us only the source branch is asked for, from 3.2 us only the
* sink branch.

ven       en_src  0 pwl(0 0 3u 0 3.0002u {vdd})
rven      en_src  en 50
vsource   as_src  0 pwl(0 0 2u {vdd})
rsource   as_src  allow_source 50
vsink     ak_src  0 pwl(0 0 2u {vdd})
rsink     ak_src  allow_sink 50
vlower    lo_src  0 pwl(0 0 3.2u 0 3.2002u {vdd})
rlower    lo_src  above_lower 50
vupper    up_src  0 pwl(0 0 2u {vdd} 3u {vdd} 3.0002u 0 3.2u 0 3.2002u {vdd})
rupper    up_src  above_upper 50

xbias     vin 0 spare0 spare1 spare2 ibias dcm_bias
xclamp    vin vout 0 ibias en allow_source allow_sink above_lower above_upper dcm_clamp
rspare0   vin spare0 50k
rspare1   vin spare1 50k
rspare2   vin spare2 50k

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.tran 1n 3.4u

.control
set num_threads=1
run
let out_magnitude = abs(i(vmeas_out))
meas tran off_peak  max out_magnitude   from=2.5u to=2.99u
meas tran source_a  avg i(vmeas_out)    from=3.1u to=3.19u
meas tran sink_a    avg i(vmeas_out)    from=3.3u to=3.39u
let off_ua = 1e6 * off_peak
let source_ma = -1e3 * source_a
let sink_ma = 1e3 * sink_a
print off_ua source_ma sink_ma
rusage all
.endc

.end
