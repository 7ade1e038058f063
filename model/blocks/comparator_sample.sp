* comparator sample  --  input steps swept across the comparator clock edge
* ------------------------------------------------------------------------------
* comparator_sample.sp  --  sampling instant of three comparators at code 16
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.param trip=-1.2m
.param swing=10m

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------

vsupply   supply  0 dc {vdd}
rsupply   supply  vin 0.2
csupply   vin     0 1n
vclock    clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclock    clk_src clk 50

xbias     vin 0 ibias_t ibias_l ibias_u ibias_clamp dcm_bias
xclock    vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer
cw_cmp    clk_cmp  0 60f
cw_ctrl   clk_ctrl 0 20f

* ------------------------------------------------------------------------------
* References and inputs
* ------------------------------------------------------------------------------
* Each input sits swing below its trip point and rises swing above it for
* 2.5 ns a cycle. The pulse period is 30 ps longer than the clock's, so the
* step walks from about 0.1 ns before to 1.4 ns after the falling edge of
* clk_ctrl.

vref_t    ref_t_src 0 dc 0.700
vref_l    ref_l_src 0 dc 0.675
vref_u    ref_u_src 0 dc 0.725
rref_t    ref_t_src ref_t 1k
rref_l    ref_l_src ref_l 1k
rref_u    ref_u_src ref_u 1k

vstep     step 0 pulse({-swing} {swing} 11.125n 50p 50p 2.5n 5.03n)
einp_t    inp_t_src 0 vol='0.700 + trip + v(step)'
einp_l    inp_l_src 0 vol='0.675 + trip + v(step)'
einp_u    inp_u_src 0 vol='0.725 + trip + v(step)'
rinp_t    inp_t_src inp_t 0.2
rinp_l    inp_l_src inp_l 0.2
rinp_u    inp_u_src inp_u 0.2

* code 16, operation
vcal      cal  0 dc 0
vhigh     high 0 dc {vdd}

* ------------------------------------------------------------------------------
* Comparators, clamp and controller loads as in the core
* ------------------------------------------------------------------------------

xtarget   vin 0 clk_cmp inp_t ref_t cal high 0 0 0 0 ibias_t above_target dcm_comparator
xlower    vin 0 clk_cmp inp_l ref_l cal high 0 0 0 0 ibias_l above_lower  dcm_comparator
xupper    vin 0 clk_cmp inp_u ref_u cal high 0 0 0 0 ibias_u above_upper  dcm_comparator

vclamp    clamp_out_src 0 dc 0.7
rclamp    clamp_out_src clamp_out 0.2
xclamp    vin clamp_out 0 ibias_clamp high 0 0 above_lower above_upper dcm_clamp

cw_t      above_target 0 30f
cw_l      above_lower  0 40f
cw_u      above_upper  0 40f
cpin_t    above_target 0 117f
cpin_l    above_lower  0 25f
cpin_u    above_upper  0 28f

* output latches start cleared
.ic v(above_target)=0 v(xtarget.outq)={vdd} v(above_lower)=0 v(xlower.outq)={vdd}
+   v(above_upper)=0 v(xupper.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The sign-off's reltol of 1e-3 lets the latches decide at random within about
* 1.5 mV of their trip points, so the comparator runs tighten it.

.option reltol=1e-4 vntol=1e-6

.control
set num_threads=1
save v(clk_ctrl) v(step) v(above_target) v(above_lower) v(above_upper)
tran 5p 282n 0 100p
set wr_singlescale
set wr_vecnames
wrdata comparator_sample.dat v(clk_ctrl) v(step) v(above_target) v(above_lower) v(above_upper)
rusage all
.endc

.end
