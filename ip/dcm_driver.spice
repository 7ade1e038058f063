* ------------------------------------------------------------------------------
* dcm_driver.spice  --  tapered switch-gate drivers of one cell
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Series pair driver
* ------------------------------------------------------------------------------
* out is the inverse of in and drives S2, outb follows in and drives S1.
* Widths are per capacitor unit.

.subckt dcm_driver vin vss in out outb units=1

* first stage, fans out to both branches
XA1     a        in       vss      vss   sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m={units}
XA2     a        in       vin      vin   sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 m={units}

* S2 branch, ratio about 4 a stage into 42 fF a unit
XB1     b        a        vss      vss   sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 m={units}
XB2     b        a        vin      vin   sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 m={units}
XC1     out      b        vss      vss   sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 nf=1 ad=0.6264 as=0.6264 pd=4.9  ps=4.9  m={units}
XC2     out      b        vin      vin   sky130_fd_pr__pfet_01v8 w=4.32 l=0.15 nf=1 ad=1.2528 as=1.2528 pd=9.22 ps=9.22 m={units}

* S1 branch, ratio about 8 into 38 fF a unit
* The branch is one stage shorter than S2's, so it runs at the higher ratio to
* land its edges with S2's. At ratio 4 it leads S2 by about 80 ps.
XD1     outb     a        vss      vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 m={units}
XD2     outb     a        vin      vin   sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 m={units}
.ends dcm_driver

* ------------------------------------------------------------------------------
* Parallel pair driver
* ------------------------------------------------------------------------------
* out is the inverse of in and drives S3 and S4 together (51 fF a unit).

.subckt dcm_driver_parallel vin vss in out units=1

* minimum first stage, the gate before it is minimum too
XX1     x        in       vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
XX2     x        in       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}

* ratio about 4 a stage into the switches
XY1     y        x        vss      vss   sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m={units}
XY2     y        x        vin      vin   sky130_fd_pr__pfet_01v8 w=1.36 l=0.15 nf=1 ad=0.3944 as=0.3944 pd=3.3  ps=3.3  m={units}
XZ1     out      y        vss      vss   sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 m={units}
XZ2     out      y        vin      vin   sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 nf=1 ad=1.5544 as=1.5544 pd=11.3 ps=11.3 m={units}
.ends dcm_driver_parallel
