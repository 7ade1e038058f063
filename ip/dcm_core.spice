* ------------------------------------------------------------------------------
* dcm_core.spice  --  analog core of the DCM regulator
* ------------------------------------------------------------------------------

.include dcm_phase.spice
.include dcm_comparator.spice
.include dcm_bias.spice
.include dcm_clamp.spice
.include dcm_clock_buffer.spice
.include dcm_clock_delay.spice

.subckt dcm_core vin vss vout clk en vref vrefl vrefh ready
+ phase_clk3 phase_clk2 phase_clk1 phase_clk0
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0
+ trim_target4 trim_target3 trim_target2 trim_target1 trim_target0
+ trim_lower4 trim_lower3 trim_lower2 trim_lower1 trim_lower0
+ trim_upper4 trim_upper3 trim_upper2 trim_upper1 trim_upper0
+ cal ready_logic clamp_source_en clamp_sink_en
+ clk_ctrl above_target above_lower above_upper

* ------------------------------------------------------------------------------
* Clock and bias
* ------------------------------------------------------------------------------

xclock    vin vss clk clk_ctrl clk_cmp                     dcm_clock_buffer
xbias     vin vss ibias_target ibias_lower ibias_upper ibias_clamp dcm_bias

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------

xtarget   vin vss clk_cmp vout vref  cal
+         trim_target4 trim_target3 trim_target2 trim_target1 trim_target0
+         ibias_target above_target                        dcm_comparator
xlower    vin vss clk_cmp vout vrefl cal
+         trim_lower4 trim_lower3 trim_lower2 trim_lower1 trim_lower0
+         ibias_lower above_lower                          dcm_comparator
xupper    vin vss clk_cmp vout vrefh cal
+         trim_upper4 trim_upper3 trim_upper2 trim_upper1 trim_upper0
+         ibias_upper above_upper                          dcm_comparator

* ------------------------------------------------------------------------------
* Shunt clamp
* ------------------------------------------------------------------------------

xclamp    vin vout vss ibias_clamp en clamp_source_en clamp_sink_en
+         above_lower above_upper                          dcm_clamp

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Each phase clock is held back, so that the phase latches its word after the
* controller's decision-to-word path has settled.
xdelay0   vin vss phase_clk0 phase_late0                    dcm_clock_delay
xdelay1   vin vss phase_clk1 phase_late1                    dcm_clock_delay
xdelay2   vin vss phase_clk2 phase_late2                    dcm_clock_delay
xdelay3   vin vss phase_clk3 phase_late3                    dcm_clock_delay

xphase0   vin vout vss phase_late0 word3  word2  word1  word0  dcm_phase
xphase1   vin vout vss phase_late1 word7  word6  word5  word4  dcm_phase
xphase2   vin vout vss phase_late2 word11 word10 word9  word8  dcm_phase
xphase3   vin vout vss phase_late3 word15 word14 word13 word12 dcm_phase

* ------------------------------------------------------------------------------
* READY output buffer
* ------------------------------------------------------------------------------

xready_n  ready_b ready_logic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p  ready_b ready_logic vin vin sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n    ready   ready_b     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p    ready   ready_b     vin vin sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Routing across the core, estimated from the floorplan of four 0.1 mm2 phases.

cw_vout   vout       vss 2p
cw_cmp    clk_cmp    vss 60f
cw_ctrl   clk_ctrl   vss 20f
cw_pclk0  phase_clk0 vss 40f
cw_pclk1  phase_clk1 vss 40f
cw_pclk2  phase_clk2 vss 40f
cw_pclk3  phase_clk3 vss 40f
cw_target above_target vss 30f
cw_lower  above_lower  vss 40f
cw_upper  above_upper  vss 40f
cw_cal    cal        vss 30f
cw_ready  ready      vss 20f

.ends dcm_core
