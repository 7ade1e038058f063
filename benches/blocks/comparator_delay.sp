* comparator decision delay from the master clock, loaded as in the core
* ------------------------------------------------------------------------------
* comparator_delay.sp  --  master clock to decision, three comparators
* ------------------------------------------------------------------------------
* Hand run from this folder. For another corner swap the library section and
* the temperature, set vdd, and set trip to that corner's code-16 trip point
* from comparator_trim.sp (-1.05 mV ss -40 C, -1.20 mV tt, -1.29 mV ff 85 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param trip=-1.20m
.param overdrive=2m
.include ../../ip/dcm_clock_buffer.spice
.include ../../ip/dcm_comparator.spice
.include ../../ip/dcm_clamp.spice

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------
* CLK starts high so that the operating point holds the comparators in reset,
* because a start in evaluation kicks the trim reference for about 1 us.
vsupply  supply 0 dc {vdd}
rsupply  supply vin 0.2
csupply  vin    0 1n
vlevel   level  0 dc {vdd}
vclk_src clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
iibias_t ibias_t 0 10u
iibias_l ibias_l 0 10u
iibias_u ibias_u 0 10u
iclampb  ibias_clamp 0 10u

* ------------------------------------------------------------------------------
* References and inputs
* ------------------------------------------------------------------------------
* Each input swaps sides of its trip point 1.15 ns after a falling CLK edge,
* every second cycle, so that each decision of a new sign follows a settled
* input. Falling edges at 26.05 and 36.05 ns give the rise and the fall.
vref_t   ref_t_src 0 dc 0.700
rref_t   ref_t_src ref_t 1k
vref_l   ref_l_src 0 dc 0.675
rref_l   ref_l_src ref_l 1k
vref_u   ref_u_src 0 dc 0.725
rref_u   ref_u_src ref_u 1k

vinp_t   inp_t_src 0 pulse({0.700+trip-overdrive} {0.700+trip+overdrive} 2.2n 50p 50p 9.95n 20n)
vinp_l   inp_l_src 0 pulse({0.675+trip-overdrive} {0.675+trip+overdrive} 2.2n 50p 50p 9.95n 20n)
vinp_u   inp_u_src 0 pulse({0.725+trip-overdrive} {0.725+trip+overdrive} 2.2n 50p 50p 9.95n 20n)
rinp_t   inp_t_src inp_t 0.2
rinp_l   inp_l_src inp_l 0.2
rinp_u   inp_u_src inp_u 0.2
cinp_t   inp_t 0 4n
cinp_l   inp_l 0 4n
cinp_u   inp_u 0 4n

* code 16, operation
vcal     cal   0 dc 0
vtrim4   trim4 0 dc {vdd}
vtrim3   trim3 0 dc 0
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xclock   vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer
xtarget  vin 0 clk_cmp inp_t ref_t cal trim4 trim3 trim2 trim1 trim0 ibias_t above_target dcm_comparator
xlower   vin 0 clk_cmp inp_l ref_l cal trim4 trim3 trim2 trim1 trim0 ibias_l above_lower  dcm_comparator
xupper   vin 0 clk_cmp inp_u ref_u cal trim4 trim3 trim2 trim1 trim0 ibias_u above_upper  dcm_comparator

* clamp held off, as a gate load on the window decisions only
ven      en    0 dc {vdd}
vallow   allow 0 dc 0
vcout    clamp_out_src 0 dc 0.7
rcout    clamp_out_src clamp_out 0.2
xclamp   vin clamp_out 0 ibias_clamp en allow allow above_lower above_upper dcm_clamp

* ------------------------------------------------------------------------------
* Wire and controller loads
* ------------------------------------------------------------------------------
* Core wire estimates, and one controller input the size of an hd inverter.
cw_cmp   clk_cmp      0 60f
cw_ctl   clk_ctrl     0 10f
cw_t     above_target 0 30f
cw_l     above_lower  0 40f
cw_u     above_upper  0 40f

XMCTP    ctl_t above_target vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMCTN    ctl_t above_target 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCLP    ctl_l above_lower  vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMCLN    ctl_l above_lower  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCUP    ctl_u above_upper  vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMCUN    ctl_u above_upper  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
cw_ctl_t ctl_t 0 2f
cw_ctl_l ctl_l 0 2f
cw_ctl_u ctl_u 0 2f

* pin loads of the synthesised controller at ss_n40C_1v76 (OpenSTA report_net)
cpin_t   above_target 0 117f
cpin_l   above_lower  0 25f
cpin_u   above_upper  0 28f

* output latches start cleared
.ic v(above_target)=0 v(xtarget.outq)={vdd} v(above_lower)=0 v(xlower.outq)={vdd}
+   v(above_upper)=0 v(xupper.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(clk_cmp) v(level) v(above_target) v(above_lower) v(above_upper)
tran 5p 40n
meas tran supply_level find v(level) at=1n
let half = supply_level/2

* from the master CLK falling edge
meas tran rise_t trig v(clk) val=$&half fall=1 td=25n targ v(above_target) val=$&half rise=1 td=25n
meas tran fall_t trig v(clk) val=$&half fall=1 td=35n targ v(above_target) val=$&half fall=1 td=35n
meas tran rise_l trig v(clk) val=$&half fall=1 td=25n targ v(above_lower)  val=$&half rise=1 td=25n
meas tran fall_l trig v(clk) val=$&half fall=1 td=35n targ v(above_lower)  val=$&half fall=1 td=35n
meas tran rise_u trig v(clk) val=$&half fall=1 td=25n targ v(above_upper)  val=$&half rise=1 td=25n
meas tran fall_u trig v(clk) val=$&half fall=1 td=35n targ v(above_upper)  val=$&half fall=1 td=35n

* buffer share, master edge to comparator clock pin
let low_level = 0.2 * supply_level
let high_level = 0.8 * supply_level
meas tran slew_t trig v(above_target) val=$&low_level rise=1 td=25n targ v(above_target) val=$&high_level rise=1 td=25n
meas tran slew_u trig v(above_upper)  val=$&low_level rise=1 td=25n targ v(above_upper)  val=$&high_level rise=1 td=25n
meas tran buffer trig v(clk) val=$&half fall=1 td=25n targ v(clk_cmp) val=$&half rise=1 td=25n

let target_rise_ns = rise_t*1e9
let target_fall_ns = fall_t*1e9
let lower_rise_ns  = rise_l*1e9
let lower_fall_ns  = fall_l*1e9
let upper_rise_ns  = rise_u*1e9
let upper_fall_ns  = fall_u*1e9
let buffer_ns      = buffer*1e9
* pairwise larger and smaller of the six
let worst = (rise_t + fall_t + abs(rise_t - fall_t))/2
let least = (rise_t + fall_t - abs(rise_t - fall_t))/2
foreach delay rise_l fall_l rise_u fall_u
  let worst = (worst + $delay + abs(worst - $delay))/2
  let least = (least + $delay - abs(least - $delay))/2
end
let worst_ns = worst*1e9
let least_ns = least*1e9
echo "target_rise_ns = $&target_rise_ns"
echo "target_fall_ns = $&target_fall_ns"
echo "lower_rise_ns = $&lower_rise_ns"
echo "lower_fall_ns = $&lower_fall_ns"
echo "upper_rise_ns = $&upper_rise_ns"
echo "upper_fall_ns = $&upper_fall_ns"
echo "buffer_ns = $&buffer_ns"
echo "worst_ns = $&worst_ns"
echo "least_ns = $&least_ns"
let slew_ns = 1e9 * max(slew_t, slew_u)
echo "slew_ns = $&slew_ns"
rusage all
.endc
.end
