* pmos-input strongarm candidate, decision delay at the slow corner
* ------------------------------------------------------------------------------
* strongarm_speed.sp  --  strongarm candidate, clock to output
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.71
.param overdrive=2m
.param trip=0
.include ../../ip/dcm_clock_buffer.spice
.include ../../ip/dcm_clamp.spice

* ------------------------------------------------------------------------------
* Candidate
* ------------------------------------------------------------------------------
.subckt dcm_strongarm vin vss clk inp ref cal trim4 trim3 trim2 trim1 trim0 ibias out

* clock and calibration inverters
XMCKP  clkb clk  vin vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58  ps=7.16
XMCKN  clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMCLP  calb cal  vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMCLN  calb cal  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* calibration switches
XMSIN  gate calb inp  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
XMSIP  gate cal  inp  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
XMSRN  gate cal  ref  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
XMSRP  gate calb ref  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
XMSDN  gref vin  ref  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
XMSDP  gref vss  ref  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16

* trim reference from the bias
XMBD   ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=8    l=0.5 nf=2 ad=1.16  as=2.32  pd=4.58 ps=9.16
XMBR   nref  ibias vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBN   nref  nref  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBM   tref  nref  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBU   tref  tref  vin vin sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=7 mult=7

* strongarm
XMT    tail  clkb vin  vin sky130_fd_pr__pfet_01v8 w={wtail} l=0.15 nf=4 ad={0.145*wtail} as={0.174*wtail} pd={0.58*wtail} ps={0.7*wtail}
XMP1   dip   gate tail vin sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=23.2 ps=27.84
XMP2   din   gref tail vin sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=23.2 ps=27.84
XMLP1  outa  outb dip  vin sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 nf=2 ad={0.145*wlp} as={0.29*wlp} pd={wlp+1} ps={2*wlp+2}
XMLP2  outb  outa din  vin sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 nf=2 ad={0.145*wlp} as={0.29*wlp} pd={wlp+1} ps={2*wlp+2}
XMLN1  outa  outb vss  vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 nf=1 ad={0.29*wln} as={0.29*wln} pd={2*wln+0.58} ps={2*wln+0.58}
XMLN2  outb  outa vss  vss sky130_fd_pr__nfet_01v8 w={wln} l=0.15 nf=1 ad={0.29*wln} as={0.29*wln} pd={2*wln+0.58} ps={2*wln+0.58}
XMR1   dip   clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2   din   clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3   outa  clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4   outb  clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, equal loads
XMBA1  clrb  outa vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBA2  clrb  outa vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBB1  setb  outb vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBB2  setb  outb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand latch, set when inp wins
XMQP1  out   setb vin  vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQP2  out   outq vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1  out   setb qn1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN2  qn1   outq vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP3  outq  clrb vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP4  outq  out  vin  vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN3  outq  clrb qn2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN4  qn2   out  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim dac, as in the present comparator
XMI0   trim0b trim0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ0   trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1   trim1b trim1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ1   trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2   trim2b trim2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ2   trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3   trim3b trim3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ3   trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4   trim4b trim4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ4   trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU0   tk0 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMU1   tk1 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XMU2   tk2 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XMU3   tk3 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XMU4   tk4 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XMH    th  tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
XMHS   dip calb th  vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW0P  dip trim0  tk0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XMW0N  din trim0b tk0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XMW1P  dip trim1  tk1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMW1N  din trim1b tk1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMW2P  dip trim2  tk2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMW2N  din trim2b tk2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMW3P  dip trim3  tk3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMW3N  din trim3b tk3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMW4P  dip trim4  tk4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMW4N  din trim4b tk4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16

* reference decoupling
XCREF  ref vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=12

* wire loads
CWCLK  clk   vss 5f
CWINP  inp   vss 10f
CWREF  ref   vss 10f
CWCAL  cal   vss 5f
CWOUT  out   vss 10f
CWIB   ibias vss 10f
CWG    gate  vss 2f
CWGR   gref  vss 2f
CWT    tail  vss 2f
CWDP   dip   vss 1f
CWDN   din   vss 1f
CWOA   outa  vss 1f
CWOB   outb  vss 1f
CWCB   clkb  vss 2f

.ends dcm_strongarm

.param wtail=24 wlp=4 wln=2

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  supply 0 dc {vdd}
rsupply  supply vin 0.2
csupply  vin    0 1n
vlevel   level  0 dc {vdd}
vclk_src clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
iibias   ibias  0 10u
iibias2  ibias2 0 10u
iibias3  ibias3 0 10u
iclampb  ibias_clamp 0 10u

* The window input swaps sides of its trip point a cycle after each falling
* clock edge, so one decision of each sign follows a settled input.
vinp     inp_src 0 pulse({0.675+trip-overdrive} {0.675+trip+overdrive} 2.2n 50p 50p 9.95n 20n)
rinp     inp_src inp 0.2
cinp     inp     0 4n
vref     ref_src 0 dc 0.675
rref     ref_src ref 1k
vother   other_src 0 dc 0.7
rother   other_src other 0.2
cother   other   0 4n
vreft    reft_src 0 dc 0.7
rreft    reft_src reft 1k
vrefu    refu_src 0 dc 0.725
rrefu    refu_src refu 1k
vcal     cal 0 dc 0
vtrim4   trim4 0 dc {vdd}
vtrim3   trim3 0 dc 0
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0
ven      en  0 dc {vdd}
vallow   allow 0 dc 0
vcout    clamp_out_src 0 dc 0.7
rcout    clamp_out_src clamp_out 0.2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xclock   vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer
xdut     vin 0 clk_cmp inp   ref  cal trim4 trim3 trim2 trim1 trim0 ibias  out     dcm_strongarm
xtarget  vin 0 clk_cmp other reft cal trim4 trim3 trim2 trim1 trim0 ibias2 out_t   dcm_strongarm
xupper   vin 0 clk_cmp other refu cal trim4 trim3 trim2 trim1 trim0 ibias3 out_u   dcm_strongarm
cw_cmp   clk_cmp 0 60f
cctrl    clk_ctrl 0 5f

* Output loads as in the core: wire, the clamp's gate and a controller input
* the size of an hd inverter. The clamp is held off so that it draws nothing.
cw_out   out   0 40f
cw_out_t out_t 0 30f
cw_out_u out_u 0 40f
xclamp   vin clamp_out 0 ibias_clamp en allow allow out out_u dcm_clamp
XMCIP    ctl_n out   vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMCIN    ctl_n out   0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMCTP    ctl_t out_t vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMCTN    ctl_t out_t 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
cctl     ctl_n 0 2f
cctlt    ctl_t 0 2f
.ic v(out)=0 v(xdut.outq)={vdd} v(out_t)=0 v(xtarget.outq)={vdd} v(out_u)=0 v(xupper.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The trip point at code 16 is found first by bisection on a held input
* (eleven halvings of +-50 mV, 0.05 mV), and the delay run is centred on it.
* CLK starts high, so that the operating point is a reset, and falls at
* 1.05 ns and every 5 ns after. The input is above its trip point at the
* edges of 26.05 and 31.05 ns and below at 36.05 and 41.05 ns.
.control
set num_threads=1
save v(clk) v(clk_cmp) v(out) v(level) i(vsupply)
op
set supply = "$&v(level)"
destroy all

* vectors made here live in the constant plot and survive destroy all
let level = $supply
let c = 0
let low = 0
let high = 0
let middle = 0
let n = 0
let result = 0
let trip_code = 0
let trip_mv = 0
let trip_0 = 0
let trip_31 = 0
let trip_16 = 0

* trip points at codes 16, 0 and 31
foreach code 16 0 31
  let c = $code
  let low = -0.05
  let high = 0.05
  let n = 0
  while n < 11
    let middle = (low + high)/2
    alterparam overdrive = 0
    alterparam trip = $&middle
    reset
    alter vtrim4 dc = floor(c/16)*level
    alter vtrim3 dc = (floor(c/8)-2*floor(c/16))*level
    alter vtrim2 dc = (floor(c/4)-2*floor(c/8))*level
    alter vtrim1 dc = (floor(c/2)-2*floor(c/4))*level
    alter vtrim0 dc = (c-2*floor(c/2))*level
    tran 20p 11n
    meas tran decision find v(out) at=10.9n
    let result = decision
    destroy all
    if result > level/2
      let high = middle
    else
      let low = middle
    end
    let n = n + 1
  end
  let trip_code = (low + high)/2
  let trip_mv = trip_code*1000
  echo "trip_code_$code = $&trip_mv"
  if c = 16
    let trip_16 = trip_code
  end
  if c = 0
    let trip_0 = trip_mv
  end
  if c = 31
    let trip_31 = trip_mv
  end
end
let trim_step_mv = abs(trip_31 - trip_0)/31
echo "trim_step_mv = $&trim_step_mv"

* delay with 2 mV either side of the code-16 trip point
alterparam overdrive = 2m
alterparam trip = $&trip_16
reset
alter vtrim4 dc = level
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 5p 42n
let half = $supply/2
meas tran pin_rise trig v(clk_cmp) val=$&half rise=1 td=25n targ v(out) val=$&half rise=1 td=25n
meas tran pin_fall trig v(clk_cmp) val=$&half rise=1 td=35n targ v(out) val=$&half fall=1 td=35n
meas tran master_rise trig v(clk) val=$&half fall=1 td=25n targ v(out) val=$&half rise=1 td=25n
meas tran master_fall trig v(clk) val=$&half fall=1 td=35n targ v(out) val=$&half fall=1 td=35n
meas tran supply_current avg i(vsupply) from=2n to=42n
let pin_rise_ns = pin_rise*1e9
let pin_fall_ns = pin_fall*1e9
let master_rise_ns = master_rise*1e9
let master_fall_ns = master_fall*1e9
let power_uw = -supply_current*$supply*1e6
echo "pin_rise_ns = $&pin_rise_ns"
echo "pin_fall_ns = $&pin_fall_ns"
echo "master_rise_ns = $&master_rise_ns"
echo "master_fall_ns = $&master_fall_ns"
echo "power_uw = $&power_uw"
rusage all
.endc
.end
