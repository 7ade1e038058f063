* clock buffer power at 200 MHz with its three comparators and the bridge
* ------------------------------------------------------------------------------
* clock_buffer_power.sp  --  clock buffer supply power and delays
* ------------------------------------------------------------------------------
* Hand run from this folder; for the slow and fast corners swap the library
* section (ss, ff) and add .temp -40 or 85 with vdd 1.71 or 1.89.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/dcm_clock_buffer.spice
.include ../../ip/dcm_comparator.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* the buffer has its own supply source so that its power is read alone
vsupply  vin  0 dc {vdd}
vbuffer  vinb 0 dc {vdd}
vlevel   level 0 dc {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
vref     ref 0 dc 0.7
iibias0  ibias0 0 10u
iibias1  ibias1 0 10u
iibias2  ibias2 0 10u

* ------------------------------------------------------------------------------
* Buffer and loads
* ------------------------------------------------------------------------------
xbuffer  vinb 0 clk clk_ctrl clk_cmp dcm_clock_buffer
cbridge  clk_ctrl 0 5f
xcmp0    vin 0 clk_cmp ref ref 0 0 0 0 0 0 ibias0 out0 dcm_comparator
xcmp1    vin 0 clk_cmp ref ref 0 0 0 0 0 0 ibias1 out1 dcm_comparator
xcmp2    vin 0 clk_cmp ref ref 0 0 0 0 0 0 ibias2 out2 dcm_comparator

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vbuffer) v(clk) v(clk_ctrl) v(clk_cmp) v(level)
tran 5p 60n
meas tran supply_level find v(level) at=1n
let half = supply_level/2
meas tran buffer_current avg i(vbuffer) from=20n to=60n
meas tran clock_rise when v(clk)=$&half rise=5
meas tran ctrl_rise when v(clk_ctrl)=$&half rise=5
meas tran cmp_fall when v(clk_cmp)=$&half fall=5
let power_uw = -buffer_current*supply_level*1e6
let ctrl_delay_ps = (ctrl_rise - clock_rise)*1e12
let cmp_delay_ps = (cmp_fall - clock_rise)*1e12
echo "power_uw = $&power_uw"
echo "ctrl_delay_ps = $&ctrl_delay_ps"
echo "cmp_delay_ps = $&cmp_delay_ps"
.endc
.end
