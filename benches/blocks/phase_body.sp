* ------------------------------------------------------------------------------
* phase_body.sp  --  phase testbench body shared by the corner decks
* ------------------------------------------------------------------------------

.include ../../ip/dcm_sc_cell.spice
.include ../../ip/dcm_driver.spice
.include ../../ip/dcm_nonoverlap.spice
.include ../../ip/dcm_phase.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vsupply  vin_bus   0         {vdd}
Rsupply  vin_bus   vin_pin   0.2
Cvin     vin_pin   0         1n
Vsin     vin_pin   vin_dut   0

Vhold    vout_bus  0         0.7
Rhold    vout_bus  vout_pin  0.2
Cvout    vout_pin  0         0.5n
Vsout    vout_dut  vout_pin  0

* ------------------------------------------------------------------------------
* Clock and word
* ------------------------------------------------------------------------------
* Rising edges at 1 ns + 20 ns k. The word moves 5 ns after a rising edge, while
* the enable latch is closed, and each code holds for seven cycles (140 ns).

Vclk     clk_src   0         PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)
Rclk     clk_src   clk       50

* code order 0 1 2 4 6 8 15
Vword0   w0_src    0         PWL(0 0 146n 0 146.1n {vdd} 286n {vdd} 286.1n 0 846n 0 846.1n {vdd})
Vword1   w1_src    0         PWL(0 0 286n 0 286.1n {vdd} 426n {vdd} 426.1n 0 566n 0 566.1n {vdd} 706n {vdd} 706.1n 0 846n 0 846.1n {vdd})
Vword2   w2_src    0         PWL(0 0 426n 0 426.1n {vdd} 706n {vdd} 706.1n 0 846n 0 846.1n {vdd})
Vword3   w3_src    0         PWL(0 0 706n 0 706.1n {vdd})
Rword0   w0_src    word0     100
Rword1   w1_src    word1     100
Rword2   w2_src    word2     100
Rword3   w3_src    word3     100

* ------------------------------------------------------------------------------
* Phase under test
* ------------------------------------------------------------------------------

Xdut     vin_dut   vout_dut  0  clk  word3 word2 word1 word0  dcm_phase

.save i(Vsin) i(Vsout) v(vin_dut) v(vout_dut) v(clk)
+ v(xdut.phi1) v(xdut.phi2) v(xdut.gate)
+ v(xdut.xbit3.ser_n) v(xdut.xbit3.ser_p) v(xdut.xbit3.par)
+ v(xdut.xbit0.ser_n) v(xdut.xbit0.ser_p) v(xdut.xbit0.par)

.csparam vdd={vdd}
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set noaskquit
tran 5p 987n 0 20p

* ------------------------------------------------------------------------------
* Charge, current and efficiency per code
* ------------------------------------------------------------------------------
* Each code is averaged over its last three cycles, from 81 ns + 140 ns k to
* 141 ns + 140 ns k. VIN power and output power are taken at the phase's pins.

let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 6
let codes[5] = 8
let codes[6] = 15
let iout_all = vector(7)
let pin_all  = vector(7)
let eff_all  = vector(7)
let k = 0
echo
echo "  code   iout_ma   charge_pc   packet_pc   pin_mw   pout_mw   efficiency_pct"
while k < 7
  let t_start = 81n + 140n*k
  let t_stop  = 141n + 140n*k
  meas tran iout  avg i(Vsout) from=$&t_start to=$&t_stop
  meas tran iin   avg i(Vsin)  from=$&t_start to=$&t_stop
  let pinst  = v(vin_dut)*i(Vsin)
  let poutst = v(vout_dut)*i(Vsout)
  meas tran pin  avg pinst  from=$&t_start to=$&t_stop
  meas tran pout avg poutst from=$&t_start to=$&t_stop
  let iout_all[k] = iout
  let pin_all[k]  = pin
  let eff_all[k]  = 100*pout/pin
  let code_now = codes[k]
  let iout_ma = 1000*iout
  let charge_pc = 1e12*iout*20n
  let packet_pc = charge_pc/2
  let pin_mw = 1000*pin
  let pout_mw = 1000*pout
  let eff_now = eff_all[k]
  echo "  $&code_now   $&iout_ma   $&charge_pc   $&packet_pc   $&pin_mw   $&pout_mw   $&eff_now"
  let k = k + 1
end

* efficiency at 2.5 mA, interpolated between neighbouring codes
let k = 1
let eff_25 = 0
while k < 7
  let i_low  = iout_all[k-1]
  let i_high = iout_all[k]
  if i_low < 2.5m
    if i_high >= 2.5m
      let e_low  = eff_all[k-1]
      let e_high = eff_all[k]
      let eff_25 = e_low + (e_high - e_low)*(2.5m - i_low)/(i_high - i_low)
    end
  end
  let k = k + 1
end
echo "efficiency_2p5ma_pct = $&eff_25"

* ------------------------------------------------------------------------------
* Gate overlap over the whole run
* ------------------------------------------------------------------------------
* The lower of two opposing gate drives, both taken as turn-on voltage. It must
* stay well under a threshold, through code changes as well as steady cycles.

let top3    = (v(xdut.xbit3.par) + vdd - v(xdut.xbit3.ser_p) - abs(v(xdut.xbit3.par) - vdd + v(xdut.xbit3.ser_p)))/2
let bottom3 = (v(xdut.xbit3.par) + v(xdut.xbit3.ser_n) - abs(v(xdut.xbit3.par) - v(xdut.xbit3.ser_n)))/2
let top0    = (v(xdut.xbit0.par) + vdd - v(xdut.xbit0.ser_p) - abs(v(xdut.xbit0.par) - vdd + v(xdut.xbit0.ser_p)))/2
let bottom0 = (v(xdut.xbit0.par) + v(xdut.xbit0.ser_n) - abs(v(xdut.xbit0.par) - v(xdut.xbit0.ser_n)))/2
meas tran overlap_top3    max top3    from=20n to=987n
meas tran overlap_bottom3 max bottom3 from=20n to=987n
meas tran overlap_top0    max top0    from=20n to=987n
meas tran overlap_bottom0 max bottom0 from=20n to=987n

* ------------------------------------------------------------------------------
* Dead time and edges at the gates of the 8-unit and 1-unit cells
* ------------------------------------------------------------------------------
* Code 15 runs from 846 ns. Crossings are at half of VIN, series starts at
* 921 ns and parallel at 931 ns.

let half = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
meas tran dead_par_to_sern3 trig v(xdut.xbit3.par)   val=$&half fall=1 td=915n targ v(xdut.xbit3.ser_n) val=$&half rise=1 td=915n
meas tran dead_par_to_serp3 trig v(xdut.xbit3.par)   val=$&half fall=1 td=915n targ v(xdut.xbit3.ser_p) val=$&half fall=1 td=915n
meas tran dead_sern_to_par3 trig v(xdut.xbit3.ser_n) val=$&half fall=1 td=925n targ v(xdut.xbit3.par)   val=$&half rise=1 td=925n
meas tran dead_serp_to_par3 trig v(xdut.xbit3.ser_p) val=$&half rise=1 td=925n targ v(xdut.xbit3.par)   val=$&half rise=1 td=925n
meas tran dead_par_to_sern0 trig v(xdut.xbit0.par)   val=$&half fall=1 td=915n targ v(xdut.xbit0.ser_n) val=$&half rise=1 td=915n
meas tran dead_par_to_serp0 trig v(xdut.xbit0.par)   val=$&half fall=1 td=915n targ v(xdut.xbit0.ser_p) val=$&half fall=1 td=915n
meas tran dead_sern_to_par0 trig v(xdut.xbit0.ser_n) val=$&half fall=1 td=925n targ v(xdut.xbit0.par)   val=$&half rise=1 td=925n
meas tran dead_serp_to_par0 trig v(xdut.xbit0.ser_p) val=$&half rise=1 td=925n targ v(xdut.xbit0.par)   val=$&half rise=1 td=925n

meas tran rise_sern3 trig v(xdut.xbit3.ser_n) val=$&lo rise=1 td=915n targ v(xdut.xbit3.ser_n) val=$&hi rise=1 td=915n
meas tran fall_sern3 trig v(xdut.xbit3.ser_n) val=$&hi fall=1 td=925n targ v(xdut.xbit3.ser_n) val=$&lo fall=1 td=925n
meas tran rise_serp3 trig v(xdut.xbit3.ser_p) val=$&lo rise=1 td=925n targ v(xdut.xbit3.ser_p) val=$&hi rise=1 td=925n
meas tran fall_serp3 trig v(xdut.xbit3.ser_p) val=$&hi fall=1 td=915n targ v(xdut.xbit3.ser_p) val=$&lo fall=1 td=915n
meas tran rise_par3  trig v(xdut.xbit3.par)   val=$&lo rise=1 td=925n targ v(xdut.xbit3.par)   val=$&hi rise=1 td=925n
meas tran fall_par3  trig v(xdut.xbit3.par)   val=$&hi fall=1 td=915n targ v(xdut.xbit3.par)   val=$&lo fall=1 td=915n

* ------------------------------------------------------------------------------
* Run cost
* ------------------------------------------------------------------------------

rusage trantime tranpoints traniter
echo "simulated_us = 0.987"
.endc
