* comparator trip point against trim code, by bisection on a dc input
* ------------------------------------------------------------------------------
* comparator_trim.sp  --  trim DAC step over the code range
* ------------------------------------------------------------------------------
* Hand run from this folder; for the slow and fast corners swap the library
* section (ss, ff) and add .temp -40 or 85 with vdd 1.71 or 1.89.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/dcm_comparator.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  vin    0 dc {vdd}
vlevel   level  0 dc {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
iibias   ibias  0 10u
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

xdut     vin 0 clk inp ref cal trim4 trim3 trim2 trim1 trim0 ibias out dcm_comparator
cout     out 0 15f
.ic v(out)=0 v(xdut.outq)={vdd}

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
    tran 20p 12n
    meas tran decision find v(out) at=11.5n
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
.endc
.end
