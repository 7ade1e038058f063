* controller d_cosim check
* ------------------------------------------------------------------------------
* cosim_check.sp  --  controller d_cosim wiring at tt
* ------------------------------------------------------------------------------
* Run from a scratch folder after `make -f rtl/rtl.mk rtl`; the run writes
* controller.vcd into the current folder.

.param vdd=1.8

.include ../../build/rtl/dcm_controller.model

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vclk    clk_source 0  pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk    clk_source clk  50
cclk    clk        0    10f

ven     en_source  0  pwl(0 0 60n 0 60.2n {vdd} 400n {vdd} 400.2n 0)
ren     en_source  en   50
cen     en         0    10f

* comparator patterns after calibration, sampled at falling edges
vtarget pattern_target 0 pwl(0 0 200n 0 200.1n {vdd} 280n {vdd} 280.1n 0)
vlower  pattern_lower  0 pwl(0 {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd})
vupper  pattern_upper  0 pwl(0 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)

* ------------------------------------------------------------------------------
* Comparator stand-in
* ------------------------------------------------------------------------------
* During calibration each decision is 1 once its own trim reaches a fixed
* code, so the search must settle one below it (20, 7 and 26).
btrim_target trim_target_value 0 v=(16*v(tt4)+8*v(tt3)+4*v(tt2)+2*v(tt1)+v(tt0))/{vdd}
btrim_lower  trim_lower_value  0 v=(16*v(tl4)+8*v(tl3)+4*v(tl2)+2*v(tl1)+v(tl0))/{vdd}
btrim_upper  trim_upper_value  0 v=(16*v(tu4)+8*v(tu3)+4*v(tu2)+2*v(tu1)+v(tu0))/{vdd}

bcalibrating calibrating 0 v=u(v(cal)-{vdd/2})
bdecide_target decide_target 0 v=v(calibrating)*{vdd}*u(v(trim_target_value)-20.5) + (1-v(calibrating))*v(pattern_target)
bdecide_lower  decide_lower  0 v=v(calibrating)*{vdd}*u(v(trim_lower_value)-7.5)   + (1-v(calibrating))*v(pattern_lower)
bdecide_upper  decide_upper  0 v=v(calibrating)*{vdd}*u(v(trim_upper_value)-26.5)  + (1-v(calibrating))*v(pattern_upper)

aadc_in [clk en decide_target decide_lower decide_upper]
+       [clk_d en_d decide_target_d decide_lower_d decide_upper_d] adc_buffer
ainv    clk_d clk_bar_d inverter
alatch_target decide_target_d clk_bar_d null null above_target_d null sr_latch
alatch_lower  decide_lower_d  clk_bar_d null null above_lower_d  null sr_latch
alatch_upper  decide_upper_d  clk_bar_d null null above_upper_d  null sr_latch

.model adc_buffer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model inverter   d_inverter rise_delay=1p fall_delay=1p
.model sr_latch   d_dff clk_delay=1.5n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
acontroller [clk_d en_d above_target_d above_lower_d above_upper_d]
+ [pc3_d pc2_d pc1_d pc0_d
+  w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+  tt4_d tt3_d tt2_d tt1_d tt0_d tl4_d tl3_d tl2_d tl1_d tl0_d tu4_d tu3_d tu2_d tu1_d tu0_d
+  cal_d ready_d clamp_source_en_d clamp_sink_en_d] null dcm_controller

adac_out [pc3_d pc2_d pc1_d pc0_d
+  w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+  tt4_d tt3_d tt2_d tt1_d tt0_d tl4_d tl3_d tl2_d tl1_d tl0_d tu4_d tu3_d tu2_d tu1_d tu0_d
+  cal_d ready_d clamp_source_en_d clamp_sink_en_d]
+ [phase3 phase2 phase1 phase0
+  w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+  tt4 tt3 tt2 tt1 tt0 tl4 tl3 tl2 tl1 tl0 tu4 tu3 tu2 tu1 tu0
+  cal ready clamp_source clamp_sink] dac_buffer

.model dac_buffer dac_bridge out_low=0 out_high={vdd} out_undef={vdd/4} t_rise=100p t_fall=100p

bword0 word0 0 v=(8*v(w3)+4*v(w2)+2*v(w1)+v(w0))/{vdd}
bword1 word1 0 v=(8*v(w7)+4*v(w6)+2*v(w5)+v(w4))/{vdd}
bword2 word2 0 v=(8*v(w11)+4*v(w10)+2*v(w9)+v(w8))/{vdd}
bword3 word3 0 v=(8*v(w15)+4*v(w14)+2*v(w13)+v(w12))/{vdd}

.control
set num_threads=1
save phase0 phase1 phase2 phase3 word0 word1 word2 word3 cal ready clamp_source clamp_sink
+    trim_target_value trim_lower_value trim_upper_value
tran 10p 500n

* phase clocks
meas tran rise0 when v(phase0)=0.9 rise=3
meas tran rise1 when v(phase1)=0.9 rise=3
meas tran rise2 when v(phase2)=0.9 rise=3
meas tran rise3 when v(phase3)=0.9 rise=3
meas tran fall0 when v(phase0)=0.9 fall=3
meas tran next0 when v(phase0)=0.9 rise=4

* calibration
meas tran cal_rise   when v(cal)=0.9 rise=1 td=60n
meas tran cal_fall   when v(cal)=0.9 fall=1 td=60n
meas tran ready_rise when v(ready)=0.9 rise=1 td=60n
meas tran trim_target find v(trim_target_value) at=150n
meas tran trim_lower  find v(trim_lower_value)  at=150n
meas tran trim_upper  find v(trim_upper_value)  at=150n

* words
meas tran word0_190 find v(word0) at=190n
meas tran word1_190 find v(word1) at=190n
meas tran word2_190 find v(word2) at=190n
meas tran word3_190 find v(word3) at=190n
meas tran word0_247 find v(word0) at=247n
meas tran word2_247 find v(word2) at=247n
meas tran word1_262 find v(word1) at=262n
meas tran word1_282 find v(word1) at=282n
meas tran sink_262  find v(clamp_sink) at=262n
meas tran sink_282  find v(clamp_sink) at=282n

* park and reset
meas tran ready_fall when v(ready)=0.9 fall=1 td=400n
meas tran word_max_park max v(word0) from=410n to=500n
meas tran phase_max_end max v(phase0) from=430n to=500n
meas tran trim_target_end find v(trim_target_value) at=495n

let failures = 0
if abs(rise1 - rise0 - 5n) > 0.1n
  let failures = failures + 1
end
if abs(rise2 - rise1 - 5n) > 0.1n
  let failures = failures + 1
end
if abs(rise3 - rise2 - 5n) > 0.1n
  let failures = failures + 1
end
if abs(fall0 - rise0 - 10n) > 0.1n
  let failures = failures + 1
end
if abs(next0 - rise0 - 20n) > 0.1n
  let failures = failures + 1
end
if abs(cal_fall - cal_rise - 50n) > 0.1n
  let failures = failures + 1
end
if abs(ready_rise - cal_fall - 5n) > 0.1n
  let failures = failures + 1
end
if abs(trim_target - 20) > 0.1
  let failures = failures + 1
end
if abs(trim_lower - 7) > 0.1
  let failures = failures + 1
end
if abs(trim_upper - 26) > 0.1
  let failures = failures + 1
end
if abs(word0_190 - 4) + abs(word1_190 - 4) + abs(word2_190 - 4) + abs(word3_190 - 3) > 0.1
  let failures = failures + 1
end
if abs(word0_247 - 15) + abs(word2_247 - 15) > 0.1
  let failures = failures + 1
end
if abs(word1_262) < 0.1 | abs(word1_282) > 0.1
  let failures = failures + 1
end
if sink_262 > 0.9 | sink_282 < 0.9
  let failures = failures + 1
end
if ready_fall > 450n | word_max_park > 0.1 | phase_max_end > 0.1 | abs(trim_target_end - 16) > 0.1
  let failures = failures + 1
end
echo "cosim_check failures = $&failures"
.endc

.end
