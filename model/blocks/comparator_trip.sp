* comparator trip  --  trip points of three comparators at trim codes 15, 16, 17
* ------------------------------------------------------------------------------
* comparator_trip.sp  --  trip point and trim step from one slow sweep
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------
* CLK starts high, so that the operating point holds the comparators in reset
* and their trim reference starts settled.

vsupply   supply  0 dc {vdd}
rsupply   supply  vin 0.2
csupply   vin     0 1n
vclock    clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclock    clk_src clk 50

xbias     vin 0 ibias15 ibias16 ibias17 ibias_clamp dcm_bias
rclamp    vin ibias_clamp 50k
xclock    vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer
cw_cmp    clk_cmp  0 60f
cw_ctrl   clk_ctrl 0 20f

* ------------------------------------------------------------------------------
* References and the common sweep
* ------------------------------------------------------------------------------
* The inputs rise 0.1 mV a decision from -9 to +5 mV about the reference, so
* that a trim step of twice the intended one still leaves both trip points of
* codes 15 and 17 inside the sweep.

vref_src  ref_src 0 dc 0.700
rref15    ref_src ref15 1k
rref16    ref_src ref16 1k
rref17    ref_src ref17 1k
vsweep    inp_src 0 pwl(0 0.691 20n 0.691 720n 0.705)
rinp15    inp_src inp15 0.2
rinp16    inp_src inp16 0.2
rinp17    inp_src inp17 0.2

* ------------------------------------------------------------------------------
* Comparators at codes 15, 16 and 17
* ------------------------------------------------------------------------------

vcal      cal  0 dc 0
vhigh     high 0 dc {vdd}
xcode15   vin 0 clk_cmp inp15 ref15 cal 0    high high high high ibias15 out15 dcm_comparator
xcode16   vin 0 clk_cmp inp16 ref16 cal high 0    0    0    0    ibias16 out16 dcm_comparator
xcode17   vin 0 clk_cmp inp17 ref17 cal high 0    0    0    high ibias17 out17 dcm_comparator
cw_out15  out15 0 40f
cw_out16  out16 0 40f
cw_out17  out17 0 40f

* output latches start cleared
.ic v(out15)=0 v(xcode15.outq)={vdd} v(out16)=0 v(xcode16.outq)={vdd}
+   v(out17)=0 v(xcode17.outq)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The sign-off's reltol of 1e-3 lets the latches decide at random within about
* 1.5 mV of their trip points, so the comparator runs tighten it.

.option reltol=1e-4 vntol=1e-6

.control
set num_threads=1
save v(clk_ctrl) v(inp16) v(ref15) v(ref16) v(ref17) v(out15) v(out16) v(out17)
tran 5p 724n 0 100p
set wr_singlescale
set wr_vecnames
wrdata comparator_trip.dat v(clk_ctrl) v(inp16) v(ref15) v(ref16) v(ref17) v(out15) v(out16) v(out17)
rusage all
.endc

.end
