* comparator trip point against trim code, by bisection on a dc input
* ------------------------------------------------------------------------------
* comparator_trim.sp  --  trim DAC step over the code range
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
vsupply  vin    0 dc {vdd}
vlevel   level  0 dc {vdd}
vclk_src clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk     clk_src mclk 50
iibias   ibias  0 10u
iibias_l ibias_l 0 10u
iibias_u ibias_u 0 10u
vinp     inp_src 0 dc 0.7
rinp     inp_src inp 0.2
cinp     inp     0 4n
vref     ref_src 0 dc 0.7
rref     ref_src ref 1k
vcal     cal 0 dc 0
vtrim4   trim4 0 dc 0
vtrim3   trim3 0 dc 0
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0

* The clock comes through the buffer with the other two comparators and the
* core's wire on it. CLK starts high so that the operating point holds the
* comparators in reset. Started in evaluation, the first reset kicks the trim
* reference gate (tref) by about 0.15 V, and it takes about 1 us to settle.
xclock   vin 0 mclk clk_ctrl clk dcm_clock_buffer
xdut     vin 0 clk inp ref cal trim4 trim3 trim2 trim1 trim0 ibias out dcm_comparator
xlower   vin 0 clk ref_l ref_l cal trim4 trim3 trim2 trim1 trim0 ibias_l out_l dcm_comparator
xupper   vin 0 clk ref_u ref_u cal trim4 trim3 trim2 trim1 trim0 ibias_u out_u dcm_comparator
vref_l   ref_l_src 0 dc 0.675
rref_l   ref_l_src ref_l 1k
vref_u   ref_u_src 0 dc 0.725
rref_u   ref_u_src ref_u 1k
cw_cmp   clk      0 60f
cw_ctl   clk_ctrl 0 10f
cout     out   0 40f
cout_l   out_l 0 40f
cout_u   out_u 0 40f
.ic v(out)=0 v(xdut.outq)={vdd} v(out_l)=0 v(xlower.outq)={vdd} v(out_u)=0 v(xupper.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Eleven halvings of +-50 mV, two decisions each, give 0.05 mV.
.control
set num_threads=1
save v(out) v(level)
op
set level = "$&v(level)"
destroy all
* vectors made here live in the constant plot and survive destroy all
let c = 0
let low = 0
let high = 0
let middle = 0
let n = 0
let result = 0
let trip = 0
foreach code 0 8 15 16 24 31
  let c = $code
  alter vtrim4 dc = floor(c/16)*$level
  alter vtrim3 dc = (floor(c/8)-2*floor(c/16))*$level
  alter vtrim2 dc = (floor(c/4)-2*floor(c/8))*$level
  alter vtrim1 dc = (floor(c/2)-2*floor(c/4))*$level
  alter vtrim0 dc = (c-2*floor(c/2))*$level
  let low = -0.05
  let high = 0.05
  let n = 0
  while n < 11
    let middle = (low + high)/2
    alter vinp dc = 0.7 + middle
    tran 20p 11n
    meas tran decision find v(out) at=10.9n
    let result = decision
    destroy all
    if result > $level/2
      let high = middle
    else
      let low = middle
    end
    let n = n + 1
  end
  let trip = (low + high)/2*1000
  echo "trip_code_$code = $&trip"
end
rusage all
.endc
.end
