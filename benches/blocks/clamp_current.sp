* clamp branch currents and charge a cycle with the output held at 0.7 V
* ------------------------------------------------------------------------------
* clamp_current.sp  --  clamp source and sink currents, charge a cycle
* ------------------------------------------------------------------------------
* Hand run from this folder; for the slow and fast corners swap the library
* section (ss, ff) and add .temp -40 or 85 with vdd 1.71 or 1.89.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/dcm_bias.spice
.include ../../ip/dcm_clamp.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vin     0 dc {vdd}
vlevel   level   0 dc {vdd}
vout_src out_src 0 dc 0.7
rout     out_src out_pin 0.2
vmeter   out_pin vout 0

* EN at 100 ns; the lower decision fires the source for 5 ns at 150 ns, the
* upper decision the sink for 5 ns at 200 ns
ven_src  en_src 0 pwl(0 0 100n 0 100.2n {vdd})
ren      en_src en 50
vlow_src low_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 155n 0 155.1n {vdd})
rlow     low_src above_lower 50
vup_src  up_src 0 pwl(0 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0)
rup      up_src above_upper 50
vallow   allow 0 dc {vdd}

* ------------------------------------------------------------------------------
* Bias with the comparator diodes on its other sinks
* ------------------------------------------------------------------------------
xbias    vin 0 ibias0 ibias1 ibias2 ibias3 dcm_bias
xload0   ibias0 ibias0 vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xload1   ibias1 ibias1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xload2   ibias2 ibias2 vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xclamp   vin vout 0 ibias3 en allow allow above_lower above_upper dcm_clamp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vmeter) i(vsupply) v(level)
tran 10p 250n
meas tran source_current avg i(vmeter) from=152n to=154n
meas tran sink_current   avg i(vmeter) from=202n to=204n
meas tran source_charge integ i(vmeter) from=149n to=160n
meas tran sink_charge   integ i(vmeter) from=199n to=210n
meas tran idle_current  avg i(vsupply) from=120n to=145n
meas tran supply_level find v(level) at=1n
* the meter reads current into the clamp's output pin
let source_ma = -source_current*1000
let sink_ma = sink_current*1000
let source_pc = -source_charge*1e12
let sink_pc = sink_charge*1e12
let idle_uw = -idle_current*supply_level*1e6
echo "source_ma = $&source_ma"
echo "sink_ma = $&sink_ma"
echo "source_pc = $&source_pc"
echo "sink_pc = $&sink_pc"
echo "idle_uw = $&idle_uw"
.endc
.end
