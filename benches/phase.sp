* phase  --  one phase alone at full code
* ------------------------------------------------------------------------------
* phase.sp  --  efficiency of one phase with VOUT held at 0.7 V
* ------------------------------------------------------------------------------
* Every pin has a 0 V meter source, so each pin's input power is v * i.

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply: 0.2 ohm with 1 nF at the pin
* ------------------------------------------------------------------------------

vsupply     supply    0          dc {vdd}
rsupply     supply    vin_pin    0.2
csupply     vin_pin   0          1n
vmeas_vin   vin_pin   vin        0

* ------------------------------------------------------------------------------
* Output held at 0.7 V
* ------------------------------------------------------------------------------

vhold       hold      0          dc 0.7
rhold       hold      vout_pin   0.2
chold       vout_pin  0          1n
vmeas_vout  vout      vout_pin   0

vmeas_vss   vss       0          0

* ------------------------------------------------------------------------------
* 50 MHz clock, 100 ps edges behind 50 ohm
* ------------------------------------------------------------------------------

vclk_src    clk_src   0          pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rclk        clk_src   clk_pin    50
vmeas_clk   clk_pin   clk        0

* ------------------------------------------------------------------------------
* Full code through 100 ohm
* ------------------------------------------------------------------------------

vword       word_src  0          dc {vdd}
rword3      word_src  word3_pin  100
rword2      word_src  word2_pin  100
rword1      word_src  word1_pin  100
rword0      word_src  word0_pin  100
vmeas_word3 word3_pin word3      0
vmeas_word2 word2_pin word2      0
vmeas_word1 word1_pin word1      0
vmeas_word0 word0_pin word0      0

* ------------------------------------------------------------------------------
* Phase
* ------------------------------------------------------------------------------

xdut        vin vout vss clk word3 word2 word1 word0 dcm_phase

* ------------------------------------------------------------------------------
* Run: six periods to settle, four measured (121 to 201 ns)
* ------------------------------------------------------------------------------

.tran 20p 201n 0 50p
.save v(vin) i(vmeas_vin) v(vout) i(vmeas_vout) v(clk) i(vmeas_clk)
+     v(word3) v(word2) v(word1) v(word0) i(vmeas_word3) i(vmeas_word2)
+     i(vmeas_word1) i(vmeas_word0)

.control
set num_threads=1
run
rusage all
let p_vin   = v(vin) * i(vmeas_vin)
let p_clk   = v(clk) * i(vmeas_clk)
let p_word  = v(word3) * i(vmeas_word3) + v(word2) * i(vmeas_word2) + v(word1) * i(vmeas_word1) + v(word0) * i(vmeas_word0)
let p_out   = v(vout) * i(vmeas_vout)
meas tran vin_w    avg p_vin  from=121n to=201n
meas tran clk_w    avg p_clk  from=121n to=201n
meas tran word_w   avg p_word from=121n to=201n
meas tran out_w    avg p_out  from=121n to=201n
let input_mw       = 1000 * (vin_w + clk_w + word_w)
let output_mw      = 1000 * out_w
let efficiency_pct = 100 * out_w / (vin_w + clk_w + word_w)
print input_mw output_mw efficiency_pct
.endc

.end
