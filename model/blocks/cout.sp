* cout  --  output capacitance of the load capacitor and of one parked phase
* ------------------------------------------------------------------------------
* cout.sp  --  small-signal capacitance on VOUT at 0.68, 0.70 and 0.72 V
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.param bench_devices=285

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply   supply 0 dc {vdd}
rsupply   supply vin 0.2
csupply   vin    0 1n

* ------------------------------------------------------------------------------
* Bench load capacitor and one extracted phase, each on its own source
* ------------------------------------------------------------------------------
* The phase has every word bit low and its clock stopped low, so its cells
* rest in the parallel state and their flying capacitors hang on VOUT.

vload     load   0 dc 0.7 ac 1
xcload    0 load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m={bench_devices}

vphase    phase  0 dc 0.7 ac 1
xphase    vin phase 0 0 0 0 0 0 dcm_phase

* ------------------------------------------------------------------------------
* Run: one frequency at each output level
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) i(vphase)
alter vload dc = 0.68
alter vphase dc = 0.68
ac lin 1 1meg 1meg
wrdata cout_068.dat i(vload) i(vphase)
alter vload dc = 0.70
alter vphase dc = 0.70
ac lin 1 1meg 1meg
wrdata cout_070.dat i(vload) i(vphase)
alter vload dc = 0.72
alter vphase dc = 0.72
ac lin 1 1meg 1meg
wrdata cout_072.dat i(vload) i(vphase)
rusage all
.endc

.end
