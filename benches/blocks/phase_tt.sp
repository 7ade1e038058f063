dcm_phase testbench, tt corner
* ------------------------------------------------------------------------------
* phase_tt.sp  --  phase charge, efficiency and dead time, tt
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include phase_body.sp
.end
