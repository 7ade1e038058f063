* ------------------------------------------------------------------------------
* dcm_bias.spice  --  constant-gm bias, start-up, clamp reference
* ------------------------------------------------------------------------------

.subckt dcm_bias vin vss ibias0 ibias1 ibias2 ibias3

* ------------------------------------------------------------------------------
* Beta multiplier core
* ------------------------------------------------------------------------------
XMP1   pg    pg    vin  vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16    $ wide, headroom at slow
XMP2   ng    pg    vin  vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMN1   ng    ng    vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16   $ near weak inversion, flat over corners
XMN2   pg    ng    src  vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=46.4 ps=58   $ K = 8
XR1    src   vss   vss sky130_fd_pr__res_high_po w=0.35 l=31                                         $ sets 2.5 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XMS1   kick  vss   vin  vin sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, about 0.4 uA; w=0.42 at l=20 fails at ss
XMS2   kick  ng    vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ releases the kick once running
XMS3   vin   kick  ng   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
XMO0   ibias0 ng   vss  vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29    $ 4x, 10 uA each to the comparators
XMO1   ibias1 ng   vss  vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
XMO2   ibias2 ng   vss  vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29

* ------------------------------------------------------------------------------
* Clamp reference
* ------------------------------------------------------------------------------
* The core current rises by a third from -40 to 85 C, too much for the clamp's
* 6 to 10 mA. A gate voltage over a resistor falls with temperature, so the
* clamp takes about four parts of that current to one of the core's.
XMCA   cv     pg   vin  vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4     $ one core finger each, two core currents
XMCB   cv     cv   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 m=2
XRC    cv     vss  vss sky130_fd_pr__res_high_po w=0.35 l=200                                           $ takes about 2.7 uA of them
XMCC   cs     cv   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 m=4    $ twice the diode's share
XMCF   cs     pg   vin  vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9     $ four and a half core currents
XMCG   cs     cs   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 m=5
XMO3   ibias3 cs   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16 m=8

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWNG   ng     vss  5f
CWPG   pg     vss  5f
CWCV   cv     vss  5f
CWCS   cs     vss  5f
CWO0   ibias0 vss  50f
CWO1   ibias1 vss  50f
CWO2   ibias2 vss  50f
CWO3   ibias3 vss  50f

.ends dcm_bias
