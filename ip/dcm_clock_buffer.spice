* ------------------------------------------------------------------------------
* dcm_clock_buffer.spice  --  master clock buffer, controller and comparator clocks
* ------------------------------------------------------------------------------

.subckt dcm_clock_buffer vin vss clk clk_ctrl clk_cmp

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XMIP   clkn  clk   vin vin sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ light load on the 50 ohm pin
XMIN   clkn  clk   vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* Controller clock
* ------------------------------------------------------------------------------
XMCP   clk_ctrl clkn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ bridge input and short wire
XMCN   clk_ctrl clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------
XMDP   clkd  clkn  vin vin sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98   $ taper 1 : 3
XMDN   clkd  clkn  vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMOP   clk_cmp clkd vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16   $ three comparators and their wire
XMON   clk_cmp clkd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWIN   clk      vss 5f
CWN    clkn     vss 2f
CWD    clkd     vss 2f
CWCT   clk_ctrl vss 10f
CWCM   clk_cmp  vss 20f

.ends dcm_clock_buffer
