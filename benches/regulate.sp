* regulate  --  load steps and steady windows of the whole regulator
* ------------------------------------------------------------------------------
* regulate.sp  --  1 mA, step to 10 mA, 10 mA, step to 1 mA
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/dcm_regulator.spice
.include fixture.sp
.param vdd=1.8

* ------------------------------------------------------------------------------
* Load: 1 mA, 10 mA from 450 ns, 1 mA from 800 ns, 10 ns edges
* ------------------------------------------------------------------------------
* The output droops by about 40 mV while the comparators calibrate, and the
* loop takes about 100 ns to recover from READY, so the 1 mA window starts at
* 250 ns. The measurement prints how long before each window the loop settled.

vmeas_load vout load 0
iload      load 0 pwl(0 1m 450n 1m 460n 10m 800n 10m 810n 1m)
.ic v(vout)=0.7

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 100p 900n
.save v(vout) i(vmeas_load) v(vin) i(vmeas_vin) v(vref) i(vmeas_vref) v(vrefl) i(vmeas_vrefl)
+     v(vrefh) i(vmeas_vrefh) v(clk) i(vmeas_clk) v(en) i(vmeas_en) v(ready)
+     v(xdut.clk_ctrl) v(xdut.above_lower) v(xdut.above_upper)

* The XSPICE bridges make ngspice cut trtol to 1, which xtrtol sets back.
* At 2 the regulate and startup runs at tt moved no figure by more than
* 0.03 mV or 0.02 points against 1, at 18% less CPU. At fast, 2 moved the
* regulate run into the bistable 10 mA cycle that 1 had escaped
* (doc/failures.rst 2.5 and 4.16).
.control
set num_threads=1
set xtrtol=2
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vout) i(vmeas_load) v(vin) i(vmeas_vin) v(vref) i(vmeas_vref) v(vrefl) i(vmeas_vrefl) v(vrefh) i(vmeas_vrefh) v(clk) i(vmeas_clk) v(en) i(vmeas_en) v(ready) v(xdut.clk_ctrl) v(xdut.above_lower) v(xdut.above_upper)
.endc

.end
