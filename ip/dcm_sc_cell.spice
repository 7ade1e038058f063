* ------------------------------------------------------------------------------
* dcm_sc_cell.spice  --  series-parallel 2:1 flying capacitor cell
* ------------------------------------------------------------------------------

.subckt dcm_sc_cell vin vout vss ser_p ser_n par units=1

* ------------------------------------------------------------------------------
* Flying capacitor
* ------------------------------------------------------------------------------
* One capacitor unit is 8 MIM squares of 25.7 um (10.7 pF at nominal).
* The met3 plate sits on the bottom node, which swings 0.7 V against 1.1 V on top.

XC1     top      bottom   sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7 m={8*units}

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Widths are per capacitor unit, for at most 180 ohm a unit (12 ohm at 15 units)
* at 1.71 V, ss and -40 C. S2 and S3 see only about 1.0 V of gate drive from VOUT.
* At 15 units and that corner S1 is 9.1, S2 and S3 9.5 and S4 6.4 ohm.

XS1     top      ser_p    vin      vin   sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m={units}
XS2     bottom   ser_n    vout     vss   sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 m={units}
XS3     top      par      vout     vss   sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 m={units}
XS4     bottom   par      vss      vss   sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={units}
.ends dcm_sc_cell
