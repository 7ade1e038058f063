* ------------------------------------------------------------------------------
* dcm_phase.spice  --  one interleaved 2:1 converter phase
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bit slice
* ------------------------------------------------------------------------------
* Enable latch, cell gating, drivers and the cell of one word bit. The latch
* passes only while phi2 is high, so en never moves while phi1 or the dead time
* after it can see it, and the gating cannot glitch.

.subckt dcm_phase_bit vin vout vss phi1 phi2 gate gateb word hold units=1

* enable latch
XL1     word     gate     hold     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2     word     gateb    hold     vin   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3     enb      hold     vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
XL4     enb      hold     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XL5     en       enb      vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
XL6     en       enb      vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XL7     en       gateb    hold     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL8     en       gate     hold     vin   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* series gating, NAND (phi1, en)
XG1     ser_b    phi1     ga       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XG2     ga       en       vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XG3     ser_b    phi1     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XG4     ser_b    en       vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}

* parallel gating, NOR (phi2, not en)
XG5     par_b    phi2     vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
XG6     par_b    enb      vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
XG7     par_b    phi2     gb       vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}
XG8     gb       enb      vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={units}

* drivers and cell
Xseries   vin vss ser_b ser_n ser_p         dcm_driver          units={units}
Xparallel vin vss par_b par                 dcm_driver_parallel units={units}
Xcell     vin vout vss ser_p ser_n par      dcm_sc_cell         units={units}
.ends dcm_phase_bit

* ------------------------------------------------------------------------------
* Phase
* ------------------------------------------------------------------------------

.subckt dcm_phase vin vout vss clk word3 word2 word1 word0

* clock input pair
XK1     clkb     clk      vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XK2     clkb     clk      vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
* The core clock stops low while no bit is enabled, so an idle phase rests in
* its parallel state and only the latch gate keeps switching. idle moves only
* while the latches are open, which is while clk is low, so the core clock
* cannot glitch.
XK3     clkin    clkb     vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK4     clkin    clkb     kp       vin   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK5     clkin    idle     vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK6     kp       idle     vin      vin   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

Xnonoverlap vin vss clkin phi1 phi2 dcm_nonoverlap

* ------------------------------------------------------------------------------
* Idle detect
* ------------------------------------------------------------------------------
* A slow rise is harmless, because any extra core clock edge then meets only
* disabled bits.

XI1     idle     hold0    vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2     idle     hold1    vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3     idle     hold2    vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4     idle     hold3    vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5     idle     hold0    i1       vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI6     i1       hold1    i2       vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI7     i2       hold2    i3       vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI8     i3       hold3    vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Latch gate
* ------------------------------------------------------------------------------
* Transparent while clk is low and phi2 is high. Closing follows the clock edge,
* ahead of phi2 and phi1, and opening waits for phi2 after phi1 has fallen.
* In an idle phase phi2 stays high, so the latches open on the falling clock
* edge itself. That only lengthens their transparent time: they still hold
* the word present when the rising edge closes them.
* The gate lines reach only the four latches beside it (about 50 fF extracted),
* so the gate and its inverter are two fingers wide.

XT1     gateb    clkb     tn       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XT2     tn       phi2     vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XT3     gateb    clkb     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XT4     gateb    phi2     vin      vin   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XT5     gate     gateb    vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XT6     gate     gateb    vin      vin   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2

* ------------------------------------------------------------------------------
* Bit slices, word0 switches one capacitor unit
* ------------------------------------------------------------------------------

Xbit0   vin vout vss phi1 phi2 gate gateb word0 hold0 dcm_phase_bit units=1
Xbit1   vin vout vss phi1 phi2 gate gateb word1 hold1 dcm_phase_bit units=2
Xbit2   vin vout vss phi1 phi2 gate gateb word2 hold2 dcm_phase_bit units=4
Xbit3   vin vout vss phi1 phi2 gate gateb word3 hold3 dcm_phase_bit units=8

* ------------------------------------------------------------------------------
* Output decoupling
* ------------------------------------------------------------------------------
* 28.2 pF per 1000 x 4 um gate at 0.7 V and tt, 18 give 0.51 nF.

XDC     vss      vout     vss      vss   sky130_fd_pr__nfet_01v8 w=1000 l=4 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58 m=18
.ends dcm_phase
