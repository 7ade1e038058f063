* clock_delay  --  phase clock pin to the closing of the word latch
* ------------------------------------------------------------------------------
* clock_delay.sp  --  controller's phase clock to the latch close, one phase
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/dcm_clock_delay.spice
.include ../ip/dcm_phase.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, output and word
* ------------------------------------------------------------------------------

vsupply  supply 0       dc {vdd}
rsupply  supply vin     0.2
csupply  vin    0       1n
vout     vout   0       dc 0.7
vword    word   0       dc {vdd}
vhalf    half   0       dc {0.5*vdd}

* ------------------------------------------------------------------------------
* Phase clock from a controller output: 80 ps edges behind 500 ohm
* ------------------------------------------------------------------------------

vclk_src clk_src 0      pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
rclk     clk_src phase_clk 500
cwire    phase_clk 0    40f

xdelay   vin 0 phase_clk clk_delayed dcm_clock_delay
xphase   vin vout 0 clk_delayed word word word word dcm_phase

* ------------------------------------------------------------------------------
* Run: the second rising edge is measured
* ------------------------------------------------------------------------------

.tran 10p 30n
.save v(phase_clk) v(clk_delayed) v(xphase.gate) v(half)

.control
set num_threads=1
run
rusage all
meas tran clock_at  when v(phase_clk)=v(half)   rise=2
meas tran latch_at  when v(xphase.gate)=v(half) fall=2
meas tran switch_at when v(clk_delayed)=v(half) rise=2
let latch_delay = (latch_at - clock_at) * 1e9
let clock_delay = (switch_at - clock_at) * 1e9
echo "latch_delay_ns = $&latch_delay"
echo "clock_delay_ns = $&clock_delay"
.endc

.end
