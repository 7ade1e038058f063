* forced  --  four drawn phases through the controller with forced decisions
* ------------------------------------------------------------------------------
* forced.sp  --  controller path with a fixed decision sequence, open loop
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/dcm_clock_buffer.spice
.include ../../ip/dcm_clock_delay.spice
.include ../../ip/dcm_phase.spice
.param vdd=1.8
.param below=28
.param iload=10m
.param bench_devices=285
.param ramp_start=120n

* ------------------------------------------------------------------------------
* Supply, clock and enable as in the regulator's fixture
* ------------------------------------------------------------------------------

vsupply    supply    0       dc {vdd}
rsupply    supply    vin     0.2
csupply    vin       0       1n
vclk_src   clk_src   0       pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk       clk_src   clk     50
ven_src    en_src    0       pwl(0 0 45n 0 45.2n {vdd})
ren        en_src    en      50

xclock     vin 0 clk clk_ctrl clk_cmp                 dcm_clock_buffer
cw_cmp     clk_cmp   0       60f
cw_ctrl    clk_ctrl  0       20f

* ------------------------------------------------------------------------------
* Below-target cycles after READY, as six logic levels
* ------------------------------------------------------------------------------

vbelow5    below5    0       dc {vdd * floor(below / 32)}
vbelow4    below4    0       dc {vdd * (floor(below / 16) - 2 * floor(below / 32))}
vbelow3    below3    0       dc {vdd * (floor(below / 8) - 2 * floor(below / 16))}
vbelow2    below2    0       dc {vdd * (floor(below / 4) - 2 * floor(below / 8))}
vbelow1    below1    0       dc {vdd * (floor(below / 2) - 2 * floor(below / 4))}
vbelow0    below0    0       dc {vdd * (below - 2 * floor(below / 2))}

* ------------------------------------------------------------------------------
* Controller with the decision sequence
* ------------------------------------------------------------------------------

asense [clk_ctrl en below5 below4 below3 below2 below1 below0]
+      [clk_d en_d b5_d b4_d b3_d b2_d b1_d b0_d] sense
.model sense adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

acontrol [clk_d en_d b5_d b4_d b3_d b2_d b1_d b0_d]
+        [pc3_d pc2_d pc1_d pc0_d
+         w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+         ready_d cal_d target_d] null forced
.model forced d_cosim (simulation="ivlng" sim_args=["$ROOT/build/agreement/forced.vvp"] delay=1e-12)

adrive [pc3_d pc2_d pc1_d pc0_d
+       w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+       ready_d target_d]
+      [pclk3 pclk2 pclk1 pclk0
+       w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+       ready above_target] drive
.model drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=80e-12 t_fall=80e-12)

cw_pclk0   pclk0     0       40f
cw_pclk1   pclk1     0       40f
cw_pclk2   pclk2     0       40f
cw_pclk3   pclk3     0       40f

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

xdelay0    vin 0 pclk0 late0                          dcm_clock_delay
xdelay1    vin 0 pclk1 late1                          dcm_clock_delay
xdelay2    vin 0 pclk2 late2                          dcm_clock_delay
xdelay3    vin 0 pclk3 late3                          dcm_clock_delay
xphase0    vin vout 0 late0 w3  w2  w1  w0            dcm_phase
xphase1    vin vout 0 late1 w7  w6  w5  w4            dcm_phase
xphase2    vin vout 0 late2 w11 w10 w9  w8            dcm_phase
xphase3    vin vout 0 late3 w15 w14 w13 w12           dcm_phase

* ------------------------------------------------------------------------------
* Output node and a load that ramps with the codes
* ------------------------------------------------------------------------------

cw_vout    vout      0       2p
xcload     0 vout 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m={bench_devices}
iload      vout      0       pwl(0 0 {ramp_start} 0 {ramp_start + below * 5n} {iload})
.ic v(vout)=0.7

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 100p 450n
.save v(vout) v(clk_ctrl) v(ready) v(above_target)

* The XSPICE bridges make ngspice cut trtol to 1, which xtrtol sets back, as
* in the whole-circuit benches.
.control
set num_threads=1
set xtrtol=2
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata forced.dat v(vout) v(clk_ctrl) v(ready) v(above_target)
.endc

.end
