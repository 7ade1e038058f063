* steady  --  whole regulator at a fixed load
* ------------------------------------------------------------------------------
* steady.sp  --  median output and input power at one load
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/dcm_regulator.spice
.include fixture.sp
.param vdd=1.8
.param iload=5m
.param tstop=450n

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

vmeas_load vout load 0
iload      load 0 dc {iload}
.ic v(vout)=0.7

* ------------------------------------------------------------------------------
* Run: the last 200 ns are measured
* ------------------------------------------------------------------------------
* tstop is longer only for the long runs of the make target long-runs.

.tran 100p {tstop}
.save v(vout) v(vin) i(vmeas_vin) v(vref) i(vmeas_vref) v(vrefl) i(vmeas_vrefl)
+     v(vrefh) i(vmeas_vrefh) v(clk) i(vmeas_clk) v(en) i(vmeas_en)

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
wrdata steady.dat v(vout) v(vin) i(vmeas_vin) v(vref) i(vmeas_vref) v(vrefl) i(vmeas_vrefl) v(vrefh) i(vmeas_vrefh) v(clk) i(vmeas_clk) v(en) i(vmeas_en)
.endc

.end
