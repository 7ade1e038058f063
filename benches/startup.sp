* startup  --  whole regulator from enable into a discharged output
* ------------------------------------------------------------------------------
* startup.sp  --  enable to calibrated and settled, 70 ohm load
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/dcm_regulator.spice
.include fixture.sp
.param vdd=1.8

* ------------------------------------------------------------------------------
* Load: 10 mA at 0.7 V
* ------------------------------------------------------------------------------

rload      vout 0 70
.ic v(vout)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The settling figure needs one 100 ns median window after the settling point,
* so the run shows settling up to 355 ns after EN. With the shared total code
* the 550 ns runs settled at 335, 275 and 310 ns (tt, slow, fast), and the
* same data cut at 500 ns gives every figure unchanged.
.tran 100p 500n
.save v(vout) v(vin) v(en) v(ready)
+     @m.xdut.xcore.xclamp.xmps.msky130_fd_pr__pfet_01v8[id]
+     @m.xdut.xcore.xclamp.xmns.msky130_fd_pr__nfet_01v8[id]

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
let clamp_source = @m.xdut.xcore.xclamp.xmps.msky130_fd_pr__pfet_01v8[id]
let clamp_sink = @m.xdut.xcore.xclamp.xmns.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vin) v(en) v(ready) clamp_source clamp_sink
.endc

.end
