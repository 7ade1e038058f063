* ------------------------------------------------------------------------------
* fixture.sp  --  sources, pins and load capacitor of the regulator
* ------------------------------------------------------------------------------
* Every pin has a 0 V meter source, so the IP's own input power is v * i.

* ------------------------------------------------------------------------------
* Supply: 0.2 ohm with 1 nF of rail decoupling at the pin
* ------------------------------------------------------------------------------

vsupply    supply  0       dc {vdd}
rsupply    supply  vin_pin 0.2
csupply    vin_pin 0       1n
vmeas_vin  vin_pin vin     0

* ------------------------------------------------------------------------------
* References through 1 kohm
* ------------------------------------------------------------------------------

vref_src   ref_src   0         dc 0.700
rref       ref_src   vref_pin  1k
vmeas_vref vref_pin  vref      0
vrefl_src  refl_src  0         dc 0.675
rrefl      refl_src  vrefl_pin 1k
vmeas_vrefl vrefl_pin vrefl    0
vrefh_src  refh_src  0         dc 0.725
rrefh      refh_src  vrefh_pin 1k
vmeas_vrefh vrefh_pin vrefh    0

* ------------------------------------------------------------------------------
* 200 MHz clock, 100 ps edges behind 50 ohm
* ------------------------------------------------------------------------------
* CLK starts high, so that the operating point holds the comparators in reset
* as a running clock leaves them, and their trim reference starts settled.

vclk_src   clk_src   0       pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk       clk_src   clk_pin 50
vmeas_clk  clk_pin   clk     0

* ------------------------------------------------------------------------------
* Enable at 45 ns, 200 ps edge
* ------------------------------------------------------------------------------
* EN stays low for eight clock cycles first, which the controller's reset needs.

ven_src    en_src    0       pwl(0 0 45n 0 45.2n {vdd})
ren        en_src    en_pin  50
vmeas_en   en_pin    en      0

* ------------------------------------------------------------------------------
* Regulator and its 2.0 nF load capacitor
* ------------------------------------------------------------------------------
* nfet_01v8 gate capacitance is 7.0 fF/um2 at 0.7 V and tt, 0.70 pF for one
* 10 x 10 um device (model/blocks/cout.sp), so 2857 devices give 2.0 nF.

xdut       vin 0 vout clk en vref vrefl vrefh ready dcm_regulator
xcload     0 vout 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=2857
cw_ready   ready 0 50f
