* ------------------------------------------------------------------------------
* dcm_nonoverlap.spice  --  two-phase non-overlap clock generator
* ------------------------------------------------------------------------------

.subckt dcm_nonoverlap vin vss clk phi1 phi2

* ------------------------------------------------------------------------------
* Input and cross-coupled gates
* ------------------------------------------------------------------------------
* Each side waits for the other output, fed back through one inverter, to fall.

XI1     clkb     clk      vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2     clkb     clk      vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 1 NAND (clk, not phi2)
XN11    a1       clk      n1       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN12    n1       return2  vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN13    a1       clk      vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN14    a1       return2  vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 2 NAND (not clk, not phi1)
XN21    a2       clkb     n2       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN22    n2       return1  vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN23    a2       clkb     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN24    a2       return1  vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* Ratio about 3 a stage into 15 units of cell gating and the phase-wide wire

XP11    b1       a1       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP12    b1       a1       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP13    c1       b1       vss      vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XP14    c1       b1       vin      vin   sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XP15    phi1     c1       vss      vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XP16    phi1     c1       vin      vin   sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

XP21    b2       a2       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP22    b2       a2       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP23    c2       b2       vss      vss   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XP24    c2       b2       vin      vin   sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XP25    phi2     c2       vss      vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XP26    phi2     c2       vin      vin   sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* Minimum inverters. With the output buffer and the cell gating this gives 175 to
* 330 ps of dead time at the switch gates over the corners.

XR11    return1  phi1     vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR12    return1  phi1     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR21    return2  phi2     vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR22    return2  phi2     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dcm_nonoverlap
