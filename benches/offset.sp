* comparator offsets before and after start-up calibration
* ------------------------------------------------------------------------------
* offset.sp  --  comparator trip points before and after calibration
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/dcm_bias.spice
.include ../ip/dcm_clock_buffer.spice
.include ../ip/dcm_comparator.spice
.include ../ip/dcm_clamp.spice

* ------------------------------------------------------------------------------
* Supply, clock and enable
* ------------------------------------------------------------------------------
vsupply  supply  0 dc {vdd}
vlevel   level   0 dc {vdd}
rsupply  supply  vin 0.2
csupply  vin     0 1n

* CLK starts high, so that the operating point holds the comparators in
* reset as a running clock leaves them. A start in evaluation drives every trim
* unit's drain to VIN, and the first reset then kicks the trim reference gate
* (tref) by about 0.15 V, which takes about 1 us to settle and moves the step
* between calibration and the measurement after it.
vclk_src clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50

* EN stays low for the pre-calibration ramp, then starts calibration
ven_src  en_src  0 pwl(0 0 165n 0 165.2n {vdd})
ren      en_src  en 50
cen      en      0 10f

* ------------------------------------------------------------------------------
* References through 1 kohm
* ------------------------------------------------------------------------------
vref_t   ref_t_src 0 dc 0.700
rref_t   ref_t_src ref_target 1k
vref_l   ref_l_src 0 dc 0.675
rref_l   ref_l_src ref_lower  1k
vref_u   ref_u_src 0 dc 0.725
rref_u   ref_u_src ref_upper  1k

* ------------------------------------------------------------------------------
* Signal inputs, each as stiff as the output node
* ------------------------------------------------------------------------------
* Every input follows its own reference plus one common sweep: -25 to +25 mV
* before calibration (2.1 mV a decision), held during calibration, then
* -5 to +3.25 mV at 0.25 mV a decision. The run ends with the sweep, so a
* calibrated trip point above +3 mV fails its measure.
vsweep   sweep 0 pwl(0 -25m 40n -25m 160n 25m 165n -6m 250n -5m 415n 3.25m)
esig_t   sig_t_src 0 vol='0.700 + v(sweep)'
esig_l   sig_l_src 0 vol='0.675 + v(sweep)'
esig_u   sig_u_src 0 vol='0.725 + v(sweep)'
rsig_t   sig_t_src inp_target 0.2
rsig_l   sig_l_src inp_lower  0.2
rsig_u   sig_u_src inp_upper  0.2
csig_t   inp_target 0 4n
csig_l   inp_lower  0 4n
csig_u   inp_upper  0 4n

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias    vin 0 ibias_target ibias_lower ibias_upper ibias_clamp dcm_bias
xclock   vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer

xtarget  vin 0 clk_cmp inp_target ref_target cal tt4 tt3 tt2 tt1 tt0 ibias_target above_target dcm_comparator
xlower   vin 0 clk_cmp inp_lower  ref_lower  cal tl4 tl3 tl2 tl1 tl0 ibias_lower  above_lower  dcm_comparator
xupper   vin 0 clk_cmp inp_upper  ref_upper  cal tu4 tu3 tu2 tu1 tu0 ibias_upper  above_upper  dcm_comparator

* the clamp loads the window comparators and the bias as in the core
vclamp   clamp_out_src 0 dc 0.7
rclamp   clamp_out_src clamp_out 0.2
xclamp   vin clamp_out 0 ibias_clamp en clamp_source clamp_sink above_lower above_upper dcm_clamp
cctrl    clk_ctrl 0 5f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
aadc_in  [clk_ctrl en above_target above_lower above_upper]
+        [clk_d en_d above_target_d above_lower_d above_upper_d] adc_buffer
.model adc_buffer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

acontroller [clk_d en_d above_target_d above_lower_d above_upper_d]
+ [pc3_d pc2_d pc1_d pc0_d
+  w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+  tt4_d tt3_d tt2_d tt1_d tt0_d tl4_d tl3_d tl2_d tl1_d tl0_d tu4_d tu3_d tu2_d tu1_d tu0_d
+  cal_d ready_d clamp_source_d clamp_sink_d] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dcm_controller.vvp"] delay=1e-12

* phase clocks and words stay digital here
adac_out [tt4_d tt3_d tt2_d tt1_d tt0_d tl4_d tl3_d tl2_d tl1_d tl0_d tu4_d tu3_d tu2_d tu1_d tu0_d
+  cal_d clamp_source_d clamp_sink_d]
+ [tt4 tt3 tt2 tt1 tt0 tl4 tl3 tl2 tl1 tl0 tu4 tu3 tu2 tu1 tu0 cal clamp_source clamp_sink] dac_buffer
.model dac_buffer dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output latches start cleared
.ic v(above_target)=0 v(xtarget.outq)={vdd} v(above_lower)=0 v(xlower.outq)={vdd}
+   v(above_upper)=0 v(xupper.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Each trip point is the sweep midway between the last 0 and the first 1
* decision. The output crosses about 1 ns after its decision.
.control
set num_threads=1
save v(level) v(above_target) v(above_lower) v(above_upper) v(sweep)
+    v(inp_target) v(ref_target) v(inp_lower) v(ref_lower) v(inp_upper) v(ref_upper)
+    v(tt4) v(tt3) v(tt2) v(tt1) v(tt0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
+    v(tu4) v(tu3) v(tu2) v(tu1) v(tu0)
* A 40 ps step in place of 20 ps, with trtol left as ngspice sets it, moved no
* calibrated offset of the 30 samples by more than 0.04 mV and no trim code,
* and cut the time points by a quarter. One pre-calibration trip point at fast
* moved by one decision (2.0 mV), as it did at 30 ps.
tran 40p 415n

* supply level from a probe, sweep rates as set in vsweep
meas tran supply_level find v(level) at=1n
let half = supply_level / 2
let step_pre = (50m / 120n) * 5n / 2
let step_cal = (10m / 200n) * 5n / 2

* before calibration
meas tran cross_pre_t when v(above_target)=$&half rise=1 from=45n to=162n
meas tran cross_pre_l when v(above_lower)=$&half  rise=1 from=45n to=162n
meas tran cross_pre_u when v(above_upper)=$&half  rise=1 from=45n to=162n
let at_pre_t = cross_pre_t - 1n
let at_pre_l = cross_pre_l - 1n
let at_pre_u = cross_pre_u - 1n
meas tran in_pre_t find v(inp_target) at=$&at_pre_t
meas tran rf_pre_t find v(ref_target) at=$&at_pre_t
meas tran in_pre_l find v(inp_lower)  at=$&at_pre_l
meas tran rf_pre_l find v(ref_lower)  at=$&at_pre_l
meas tran in_pre_u find v(inp_upper)  at=$&at_pre_u
meas tran rf_pre_u find v(ref_upper)  at=$&at_pre_u

* after calibration
meas tran cross_cal_t when v(above_target)=$&half rise=1 from=265n to=415n
meas tran cross_cal_l when v(above_lower)=$&half  rise=1 from=265n to=415n
meas tran cross_cal_u when v(above_upper)=$&half  rise=1 from=265n to=415n
let at_cal_t = cross_cal_t - 1n
let at_cal_l = cross_cal_l - 1n
let at_cal_u = cross_cal_u - 1n
meas tran in_cal_t find v(inp_target) at=$&at_cal_t
meas tran rf_cal_t find v(ref_target) at=$&at_cal_t
meas tran in_cal_l find v(inp_lower)  at=$&at_cal_l
meas tran rf_cal_l find v(ref_lower)  at=$&at_cal_l
meas tran in_cal_u find v(inp_upper)  at=$&at_cal_u
meas tran rf_cal_u find v(ref_upper)  at=$&at_cal_u

* calibrated codes
meas tran code_t4 find v(tt4) at=410n
meas tran code_t3 find v(tt3) at=410n
meas tran code_t2 find v(tt2) at=410n
meas tran code_t1 find v(tt1) at=410n
meas tran code_t0 find v(tt0) at=410n
meas tran code_l4 find v(tl4) at=410n
meas tran code_l3 find v(tl3) at=410n
meas tran code_l2 find v(tl2) at=410n
meas tran code_l1 find v(tl1) at=410n
meas tran code_l0 find v(tl0) at=410n
meas tran code_u4 find v(tu4) at=410n
meas tran code_u3 find v(tu3) at=410n
meas tran code_u2 find v(tu2) at=410n
meas tran code_u1 find v(tu1) at=410n
meas tran code_u0 find v(tu0) at=410n

let precal_target_mv = (in_pre_t - rf_pre_t - step_pre) * 1000
let precal_lower_mv  = (in_pre_l - rf_pre_l - step_pre) * 1000
let precal_upper_mv  = (in_pre_u - rf_pre_u - step_pre) * 1000
let target_mv = (in_cal_t - rf_cal_t - step_cal) * 1000
let lower_mv  = (in_cal_l - rf_cal_l - step_cal) * 1000
let upper_mv  = (in_cal_u - rf_cal_u - step_cal) * 1000
let trim_target = floor((16*code_t4 + 8*code_t3 + 4*code_t2 + 2*code_t1 + code_t0) / supply_level + 0.5)
let trim_lower  = floor((16*code_l4 + 8*code_l3 + 4*code_l2 + 2*code_l1 + code_l0) / supply_level + 0.5)
let trim_upper  = floor((16*code_u4 + 8*code_u3 + 4*code_u2 + 2*code_u1 + code_u0) / supply_level + 0.5)

echo "precal_target_mv = $&precal_target_mv"
echo "precal_lower_mv = $&precal_lower_mv"
echo "precal_upper_mv = $&precal_upper_mv"
echo "target_mv = $&target_mv"
echo "lower_mv = $&lower_mv"
echo "upper_mv = $&upper_mv"
echo "trim_target = $&trim_target"
echo "trim_lower = $&trim_lower"
echo "trim_upper = $&trim_upper"

* Trim step by least squares over the three comparators: the trip point
* moves by one step a code away from the pre-calibration code 16.
let dc_t = trim_target - 16
let dc_l = trim_lower - 16
let dc_u = trim_upper - 16
let moved = (precal_target_mv - target_mv)*dc_t + (precal_lower_mv - lower_mv)*dc_l + (precal_upper_mv - upper_mv)*dc_u
let spread = dc_t*dc_t + dc_l*dc_l + dc_u*dc_u
if spread > 8
  let trim_step_mv = moved / spread
  echo "trim_step_mv = $&trim_step_mv"
end
rusage all
.endc
.end
