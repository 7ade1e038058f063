* phase  --  clock delay and extracted phase, VOUT held, codes 1, 4 and 15
* ------------------------------------------------------------------------------
* phase.sp  --  unit charge, switch resistance and switching instants
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply through 0.2 ohm with 1 nF at the pin, output held at 0.7 V
* ------------------------------------------------------------------------------

vsupply     supply     0          dc {vdd}
rsupply     supply     vin        0.2
csupply     vin        0          1n
vhold       hold       0          dc 0.7
vmeas_vout  vout       hold       0

* ------------------------------------------------------------------------------
* Phase clock from the controller's bridge: 50 MHz, 80 ps edges, 40 fF of wire
* ------------------------------------------------------------------------------

vclock      phase_clk  0          pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
cwire       phase_clk  0          40f

* ------------------------------------------------------------------------------
* Word: code 1, then 4, then 15, four cycles each
* ------------------------------------------------------------------------------
* Each change falls in the middle of a low clock half, while the latch is open.

vword0      word0      0          pwl(0 {vdd} 77n {vdd} 77.08n 0 157n 0 157.08n {vdd})
vword1      word1      0          pwl(0 0 157n 0 157.08n {vdd})
vword2      word2      0          pwl(0 0 77n 0 77.08n {vdd})
vword3      word3      0          pwl(0 0 157n 0 157.08n {vdd})

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdelay      vin 0 phase_clk phase_late dcm_clock_delay
xphase      vin vout 0 phase_late word3 word2 word1 word0 dcm_phase

* ------------------------------------------------------------------------------
* Run: twelve cycles, the series half of a thirteenth
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vin) v(phase_clk) i(vmeas_vout) v(xphase.gate) v(word3) v(word2) v(word1) v(word0)
tran 10p 246n 0 20p
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(vin) v(phase_clk) i(vmeas_vout) v(xphase.gate) v(word3) v(word2) v(word1) v(word0)
rusage all
.endc

.end
