* held  --  four drawn phases and the output node with every code held
* ------------------------------------------------------------------------------
* held.sp  --  four phases, codes held, open loop
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/dcm_clock_delay.spice
.include ../../ip/dcm_phase.spice
.param vdd=1.8
.param code=7
.param iload=10m
.param bench_devices=285

* ------------------------------------------------------------------------------
* Supply: 0.2 ohm with 1 nF of rail decoupling at the pin
* ------------------------------------------------------------------------------

vsupply    supply  0       dc {vdd}
rsupply    supply  vin     0.2
csupply    vin     0       1n

* ------------------------------------------------------------------------------
* Phase clocks as the controller's bridge gives them
* ------------------------------------------------------------------------------
* 50 MHz, 80 ps edges, staggered by one 5 ns master cycle from 50 ns on, with
* the wire of the core.

vclk0      pclk0   0       pulse(0 {vdd} 50n 80p 80p 9.92n 20n)
vclk1      pclk1   0       pulse(0 {vdd} 55n 80p 80p 9.92n 20n)
vclk2      pclk2   0       pulse(0 {vdd} 60n 80p 80p 9.92n 20n)
vclk3      pclk3   0       pulse(0 {vdd} 65n 80p 80p 9.92n 20n)
cw_pclk0   pclk0   0       40f
cw_pclk1   pclk1   0       40f
cw_pclk2   pclk2   0       40f
cw_pclk3   pclk3   0       40f

* ------------------------------------------------------------------------------
* Held word
* ------------------------------------------------------------------------------

vbit3      bit3    0       dc {vdd * floor(code / 8)}
vbit2      bit2    0       dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit1      bit1    0       dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit0      bit0    0       dc {vdd * (code - 2 * floor(code / 2))}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

xdelay0    vin 0 pclk0 late0                          dcm_clock_delay
xdelay1    vin 0 pclk1 late1                          dcm_clock_delay
xdelay2    vin 0 pclk2 late2                          dcm_clock_delay
xdelay3    vin 0 pclk3 late3                          dcm_clock_delay
xphase0    vin vout 0 late0 bit3 bit2 bit1 bit0       dcm_phase
xphase1    vin vout 0 late1 bit3 bit2 bit1 bit0       dcm_phase
xphase2    vin vout 0 late2 bit3 bit2 bit1 bit0       dcm_phase
xphase3    vin vout 0 late3 bit3 bit2 bit1 bit0       dcm_phase

* ------------------------------------------------------------------------------
* Output node: wiring, the bench's 2.0 nF gate capacitor and the load
* ------------------------------------------------------------------------------

cw_vout    vout    0       2p
xcload     0 vout 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m={bench_devices}
iload      vout    0       pwl(0 0 50n 0 60n {iload})
.ic v(vout)=0.7

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 100p 400n
.save v(vout) v(pclk0)

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata held.dat v(vout) v(pclk0)
.endc

.end
