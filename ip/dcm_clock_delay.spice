* ------------------------------------------------------------------------------
* dcm_clock_delay.spice  --  phase clock delay ahead of the word latch
* ------------------------------------------------------------------------------

.subckt dcm_clock_delay vin vss in out

* ------------------------------------------------------------------------------
* Delay stages
* ------------------------------------------------------------------------------
* Long channels set the delay, so the phase latch closes after the controller's
* word has settled: 1.35 to 2.06 ns from this input to the latch close of the
* extracted phase, fast to slow. The controller's SDC credits the earliest and
* bounds hold with the latest, so a change here must move both.

XS1N    s1       in       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P    s1       in       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N    s2       s1       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P    s2       s1       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3N    s3       s2       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P    s3       s2       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* Sharp edges into the phase's clock input and its wire.

XONN    out      s3       vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XONP    out      s3       vin      vin   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* local wires
Cs1     s1       vss      1f
Cs2     s2       vss      1f
Cs3     s3       vss      1f
Cout    out      vss      5f

.ends dcm_clock_delay
