* ------------------------------------------------------------------------------
* dcm_regulator.spice  --  analog core with the controller in d_cosim
* ------------------------------------------------------------------------------

.include dcm_core.spice

.subckt dcm_regulator vin vss vout clk en vref vrefl vrefh ready

xcore vin vss vout clk en vref vrefl vrefh ready
+     phase_clk3 phase_clk2 phase_clk1 phase_clk0
+     word15 word14 word13 word12 word11 word10 word9 word8
+     word7 word6 word5 word4 word3 word2 word1 word0
+     trim_target4 trim_target3 trim_target2 trim_target1 trim_target0
+     trim_lower4 trim_lower3 trim_lower2 trim_lower1 trim_lower0
+     trim_upper4 trim_upper3 trim_upper2 trim_upper1 trim_upper0
+     cal ready_logic clamp_source_en clamp_sink_en
+     clk_ctrl above_target above_lower above_upper
+     dcm_core

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* The controller is RTL, so its supply current is not simulated. The benches add
* OpenSTA's estimate from this run's own activity (controller.vcd).

* pin loads of the synthesised controller at ss_n40C_1v76 (OpenSTA report_net)
cpin_target above_target vss 117f
cpin_lower  above_lower  vss 25f
cpin_upper  above_upper  vss 28f

asense [clk_ctrl en above_target above_lower above_upper]
+      [clk_d en_d target_d lower_d upper_d] sense
.model sense adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

acontrol [clk_d en_d target_d lower_d upper_d]
+        [phase_clk3_d phase_clk2_d phase_clk1_d phase_clk0_d
+         word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d
+         word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+         trim_target4_d trim_target3_d trim_target2_d trim_target1_d trim_target0_d
+         trim_lower4_d trim_lower3_d trim_lower2_d trim_lower1_d trim_lower0_d
+         trim_upper4_d trim_upper3_d trim_upper2_d trim_upper1_d trim_upper0_d
+         cal_d ready_d source_en_d sink_en_d] null controller
.model controller d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/dcm_controller.vvp"] delay=1e-12)

adrive [phase_clk3_d phase_clk2_d phase_clk1_d phase_clk0_d
+       word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d
+       word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+       trim_target4_d trim_target3_d trim_target2_d trim_target1_d trim_target0_d
+       trim_lower4_d trim_lower3_d trim_lower2_d trim_lower1_d trim_lower0_d
+       trim_upper4_d trim_upper3_d trim_upper2_d trim_upper1_d trim_upper0_d
+       cal_d ready_d source_en_d sink_en_d]
+      [phase_clk3 phase_clk2 phase_clk1 phase_clk0
+       word15 word14 word13 word12 word11 word10 word9 word8
+       word7 word6 word5 word4 word3 word2 word1 word0
+       trim_target4 trim_target3 trim_target2 trim_target1 trim_target0
+       trim_lower4 trim_lower3 trim_lower2 trim_lower1 trim_lower0
+       trim_upper4 trim_upper3 trim_upper2 trim_upper1 trim_upper0
+       cal ready_logic clamp_source_en clamp_sink_en] drive
.model drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=80e-12 t_fall=80e-12)

.ends dcm_regulator
