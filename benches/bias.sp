* bias start-up from a slow supply ramp against a forced operating point
* ------------------------------------------------------------------------------
* bias.sp  --  bias start-up ratio, ramped against forced
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/dcm_bias.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* 0 to vdd in 20 us, then held
VRAMP  ramp_src 0 pwl(0 0 1u 0 21u {vdd})
RRAMP  ramp_src vin_ramp 0.2
CRAMP  vin_ramp 0 1n
VFIX   fix_src  0 {vdd}
RFIX   fix_src  vin_fix  0.2
CFIX   vin_fix  0 1n

* ------------------------------------------------------------------------------
* Ramped bias and its consumers
* ------------------------------------------------------------------------------
XRAMP  vin_ramp 0 r0 r1 r2 r3 dcm_bias
VSENR  r0s r0 0
XRL0   r0s r0s vin_ramp vin_ramp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ comparator diodes
XRL1   r1  r1  vin_ramp vin_ramp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRL2   r2  r2  vin_ramp vin_ramp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
VSENR3 r3s r3 0
XRL3   r3s r3s vin_ramp vin_ramp sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clamp diode

* ------------------------------------------------------------------------------
* Forced bias and its consumers
* ------------------------------------------------------------------------------
XFIX   vin_fix 0 f0 f1 f2 f3 dcm_bias
VSENF  f0s f0 0
XFL0   f0s f0s vin_fix vin_fix sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XFL1   f1  f1  vin_fix vin_fix sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XFL2   f2  f2  vin_fix vin_fix sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
VSENF3 f3s f3 0
XFL3   f3s f3s vin_fix vin_fix sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The forced copy is held in its running state for the operating point only.
.ic v(xfix.ng)=0.6 v(xfix.pg)={vdd-1.05} v(xfix.kick)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(vsenr) i(vsenf) i(vsenr3) i(vsenf3) v(vin_ramp)
tran 20n 30u
meas tran ramped find i(vsenr) at=29.9u
meas tran forced find i(vsenf) at=29.9u
meas tran clamp_ramped find i(vsenr3) at=29.9u
meas tran clamp_forced find i(vsenf3) at=29.9u
let ratio = ramped / forced
let clamp_ratio = clamp_ramped / clamp_forced
let ramped_ua = ramped * 1e6
let forced_ua = forced * 1e6
echo "startup_ratio = $&ratio"
echo "ramped_ua = $&ramped_ua"
echo "forced_ua = $&forced_ua"
echo "clamp_startup_ratio = $&clamp_ratio"
rusage all
.endc
.end
