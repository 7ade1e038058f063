* ------------------------------------------------------------------------------
* dcm_comparator.spice  --  trimmed PMOS-input two-stage dynamic comparator
* ------------------------------------------------------------------------------
* Junction areas follow ad = as = 0.29 w and pd = ps = 2 (w + 0.29), with
* shared diffusions counted once on multi-finger devices.

.subckt dcm_comparator vin vss clk inp ref cal trim4 trim3 trim2 trim1 trim0 ibias out

* ------------------------------------------------------------------------------
* Clock and calibration inverters
* ------------------------------------------------------------------------------
XMCKP  clkb clk  vin vin sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the first-stage resets
XMCKN  clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCLP  calb cal  vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ static, minimum
XMCLN  calb cal  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Calibration switches
* ------------------------------------------------------------------------------
* signal gate from inp
XMSIN  gate calb inp  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16   $ low resistance, kickback errors scale with it
XMSIP  gate cal  inp  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
* signal gate from ref
XMSRN  gate cal  ref  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16   $ same as the inp path
XMSRP  gate calb ref  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16
* reference gate, always on
XMSDN  gref vin  ref  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16   $ matches the signal gate impedance
XMSDP  gref vss  ref  vin sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=1.16  ps=5.16

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* The trim reference is a long mirror (l = 1 um) of the l = 0.5 um diode. Its
* ratio rises at ss and cold and falls at ff and hot, which cancels the pair's
* gm: the step is 1.41 / 1.41 / 1.44 mV at slow / tt / fast, where a copy of
* the diode's finger gave 1.10 / 1.24 / 1.46 mV and 16 steps reached only
* 17.7 mV at slow. A 0.42 um mirror here moved the step by a third between ss
* and ff. The extra current at slow also speeds the first stage.
* The tref gate carries about 3.6 pF of unit gates on 1.5 uA, so it settles
* in about 1 us. With CLK stopped low the comparator rests in evaluation, every
* unit drain sits at VIN, and the first reset kicks tref by about 0.15 V. CLK
* must therefore run, or stand high, for 2 us before EN starts calibration.
XMBD   ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16     $ 10 uA diode, low overdrive for tail headroom
XMBT   tail  ibias vin vin sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=21.2 ps=30.2      $ 5x, 50 uA tail for speed at slow
XMBR   nref  ibias vin vin  sky130_fd_pr__pfet_01v8 w=19.5 l=1   nf=2 ad=2.83  as=5.66  pd=10.33 ps=20.66 $ 6.1 uA at tt, 6.7 uA at slow, 5.5 uA at fast
XMBN   nref  nref  vss vss  sky130_fd_pr__nfet_01v8 w=2    l=4   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=4 mult=4
XMBM   tref  nref  vss vss  sky130_fd_pr__nfet_01v8 w=2    l=4   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ quarter, 1.5 uA
XMBU   tref  tref  vin vin  sky130_fd_pr__pfet_01v8 w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=7 mult=7   $ seven trim units, sets the lsb

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XMP1   dip   gate tail vin sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=23.2 ps=27.84     $ 6 um2 for offset sigma
XMP2   din   gref tail vin sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=23.2 ps=27.84
XMR1   dip   clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset to ground
XMR2   din   clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Second stage latch
* ------------------------------------------------------------------------------
* nmos inputs, so the release level stays below the tail at the fast corner
* Their threshold mismatch, divided by the first stage's gain (about 2 at
* fast), gave the largest share of the offset at w = 2 um (4.1 of 5.3 mV sd
* at fast); at w = 4 um it is about 2.4 mV, beside 3.2 mV from the input pair.
XMNI1  xa    dip  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16      $ 6 fF on each integration node
XMNI2  xb    din  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XMLN1  outa  outb xa   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN2  outb  outa xb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP1  outa  outb vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2  outb  outa vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA   outa  clk  vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset high
XMRB   outb  clk  vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRX   xa    clk  vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRY   xb    clk  vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------
* Buffer both latch nodes first, because a gate input of the SR latch loads
* them by its stored state and would give the comparator hysteresis.
XMBA1  clr   outa vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal loads on outa and outb
XMBA2  clr   outa vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBB1  set   outb vin  vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBB2  set   outb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nor latch, set when inp wins
XMQP1  qp1   clr  vin  vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ series pull-up
XMQP2  q     outq qp1  vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN1  q     clr  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQN2  q     outq vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQP3  qp2   set  vin  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP4  outq  q    qp2  vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN3  outq  set  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQN4  outq  q    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output buffer. The latch alone gave 0.87 ns edges on the output wire and
* the controller's select pins at slow, which cost the word path 0.4 ns.
XMOA1  qb    q    vin  vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ taper 1 : 4
XMOA2  qb    q    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMOB1  out   qb   vin  vin sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87  as=1.74  pd=3.58 ps=7.16  $ 40 fF of wire and about 40 fF of pins
XMOB2  out   qb   vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* A set bit feeds its current into din and a clear bit into dip, so every
* code carries the same total and code 15.5 is balanced. The pmos switches
* sit in saturation below the sources and hold them at a fixed drain voltage.
XMI0   trim0b trim0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
XMJ0   trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1   trim1b trim1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ1   trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2   trim2b trim2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ2   trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3   trim3b trim3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ3   trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4   trim4b trim4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMJ4   trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* unit sources, one instance a bit
* Units are w=0.5 because w=0.42 at l=20 falls in a bin whose ss model fails
* its parameter check.
* The m copies of a bit share one mismatch draw, so mult scales that draw
* as for independent units. The switches are cascodes in saturation and are
* copies of one unit switch, so their settling charge is binary weighted too.
XMU0   tk0 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  mult=1   $ 10 um2 at 0.4 V overdrive, 1 % by Pelgrom
XMU1   tk1 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2  mult=2 
XMU2   tk2 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4  mult=4 
XMU3   tk3 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8  mult=8 
XMU4   tk4 tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16

* Calibration ends on the last code that still decides 0, which leaves the
* trip point up to one step high. One more unit into dip during calibration
* only moves that window to half a step either side of zero.
XMH    th   tref vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  mult=1   $ one unit, half a step
XMHS   dip  calb th  vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering switches
XMW0P  dip trim0  tk0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ one per unit, l=0.5 keeps the drain of the sources high
XMW0N  din trim0b tk0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 
XMW1P  dip trim1  tk1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 
XMW1N  din trim1b tk1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 
XMW2P  dip trim2  tk2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 
XMW2N  din trim2b tk2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 
XMW3P  dip trim3  tk3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 
XMW3N  din trim3b tk3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 
XMW4P  dip trim4  tk4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMW4N  din trim4b tk4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
* Bottom plates sit on vss, so their 2 % parasitic is shorted.
XCREF  ref vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=12                                      $ 20 pF, holds kickback to 0.2 mV

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWCLK  clk   vss 5f
CWINP  inp   vss 10f
CWREF  ref   vss 10f
CWCAL  cal   vss 5f
CWOUT  out   vss 10f
CWQ    q     vss 1f
CWQB   qb    vss 1f
CWIB   ibias vss 10f
CWG    gate  vss 2f
CWGR   gref  vss 2f
CWDP   dip   vss 1f
CWDN   din   vss 1f
CWOA   outa  vss 1f
CWOB   outb  vss 1f
CWXA   xa    vss 1f
CWXB   xb    vss 1f

.ends dcm_comparator
