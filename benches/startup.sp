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

.tran 100p 800n
.save v(vout) v(vin) v(en) v(ready)

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vin) v(en) v(ready)
.endc

.end
