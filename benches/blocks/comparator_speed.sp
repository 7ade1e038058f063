* comparator clock to output delay at the slow corner
* ------------------------------------------------------------------------------
* comparator_speed.sp  --  clock to output at slow, small overdrive
* ------------------------------------------------------------------------------
* The input alternates 2 mV either side of the trip point every cycle, and
* changes right after each clock edge so that it has settled by the next.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.71
.param trip=-0.9m
.param overdrive=2m
.include ../../ip/dcm_comparator.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vin    0 dc {vdd}
vlevel   level  0 dc {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
iibias   ibias  0 10u
vinp     inp_src 0 pulse({0.7+trip-overdrive} {0.7+trip+overdrive} 1.2n 50p 50p 4.95n 10n)
rinp     inp_src inp 0.2
cinp     inp     0 4n
vref     ref_src 0 dc 0.7
rref     ref_src ref 1k
vcal     cal 0 dc 0
vtrim4   trim4 0 dc {vdd}
vtrim3   trim3 0 dc 0
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0

xdut     vin 0 clk inp ref cal trim4 trim3 trim2 trim1 trim0 ibias out dcm_comparator
* bridge input and the clamp gate as the next stage
cout     out 0 15f
.ic v(out)=0 v(xdut.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(out) v(level) i(vsupply)
tran 5p 41n
meas tran supply_level find v(level) at=1n
let half = supply_level/2
* the input is above the trip point at the edges of 26 ns and below at 31 ns
meas tran delay_rise trig v(clk) val=$&half rise=1 td=25n targ v(out) val=$&half rise=1 td=25n
meas tran delay_fall trig v(clk) val=$&half rise=1 td=30n targ v(out) val=$&half fall=1 td=30n
meas tran supply_current avg i(vsupply) from=10n to=40n
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let power_uw = -supply_current*supply_level*1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "power_uw = $&power_uw"
.endc
.end
