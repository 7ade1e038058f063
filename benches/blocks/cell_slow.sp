dcm_sc_cell switch resistance, slow corner
* ------------------------------------------------------------------------------
* cell_slow.sp  --  switch on-resistance of a full-code cell, slow
* ------------------------------------------------------------------------------

* resistor and capacitor skew, so the sections' own files are included here.

.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice

.param vdd=1.71
.temp -40

.include ../../ip/dcm_sc_cell.spice

* ------------------------------------------------------------------------------
* Cells in the series and the parallel state
* ------------------------------------------------------------------------------
* One 15-unit cell stands for a phase at full code. At 1 GHz the flying
* capacitor is a few milliohms, so the impedance seen at vout is the two
* switches of that state in series, each at zero drain-source voltage.

Vin       vin       0         {vdd}
Vgate_on  gate_on   0         {vdd}

Vseries   vout_s    0         dc 0.7 ac 1
Xseries   vin  vout_s    0  0  gate_on  0        dcm_sc_cell units=15

Vparallel vout_p    0         dc 0.7 ac 1
Xparallel vin  vout_p    0  vin  0      gate_on  dcm_sc_cell units=15

.control
set num_threads=1
op
let r_s1 = 1/@m.xseries.xs1.msky130_fd_pr__pfet_01v8[gds]
let r_s2 = 1/@m.xseries.xs2.msky130_fd_pr__nfet_01v8[gds]
let r_s3 = 1/@m.xparallel.xs3.msky130_fd_pr__nfet_01v8[gds]
let r_s4 = 1/@m.xparallel.xs4.msky130_fd_pr__nfet_01v8[gds]
echo "s1_ohm = $&r_s1"
echo "s2_ohm = $&r_s2"
echo "s3_ohm = $&r_s3"
echo "s4_ohm = $&r_s4"
ac lin 1 1e9 1e9
let r_series   = real(-1/i(Vseries))
let r_parallel = real(-1/i(Vparallel))
echo "s1_plus_s2_ohm = $&r_series"
echo "s3_plus_s4_ohm = $&r_parallel"
.endc
.end
