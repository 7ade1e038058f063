* reference node disturbance from the input pair, in operation and calibration
* ------------------------------------------------------------------------------
* comparator_kickback.sp  --  kickback on the reference node
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/dcm_comparator.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vin    0 dc {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
iibias   ibias  0 10u
vinp     inp_src 0 dc 0.702
rinp     inp_src inp 0.2
cinp     inp     0 4n
vref     ref_src 0 dc 0.7
rref     ref_src ref 1k
* calibration from 200 ns
vcal     cal 0 pwl(0 0 200n 0 200.2n {vdd})

xdut     vin 0 clk inp ref cal vin 0 0 0 0 ibias out dcm_comparator
cout     out 0 15f
.ic v(out)=0 v(xdut.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The reference node settles over many cycles behind 1 kohm and 20 pF, so
* the figures come from the last 50 ns of each mode.
.control
set num_threads=1
save v(ref)
tran 10p 400n
meas tran operate_mean avg v(ref) from=150n to=200n
meas tran operate_peak pp  v(ref) from=150n to=200n
meas tran calibrate_mean avg v(ref) from=350n to=400n
meas tran calibrate_peak pp  v(ref) from=350n to=400n
let operate_shift_mv = (operate_mean - 0.7)*1000
let operate_ripple_mv = operate_peak*1000
let calibrate_shift_mv = (calibrate_mean - 0.7)*1000
let calibrate_ripple_mv = calibrate_peak*1000
echo "operate_shift_mv = $&operate_shift_mv"
echo "operate_ripple_mv = $&operate_ripple_mv"
echo "calibrate_shift_mv = $&calibrate_shift_mv"
echo "calibrate_ripple_mv = $&calibrate_ripple_mv"
.endc
.end
