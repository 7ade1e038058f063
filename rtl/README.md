# DCM Controller

## 1. Design

The controller is the regulator's only logic. It generates the four phase clocks, searches the
three comparator trims at enable, and then modulates the cells of each phase by dithering a
4-bit code a phase. It is synthesisable SystemVerilog for sky130_fd_sc_hd and runs in ngspice
through d_cosim (Icarus) in the regulator benches.

Each phase keeps its own code. The word that a phase latches is combinational from the live
comparator decisions: full scale below the lower threshold, zero above the upper one, and
otherwise its code plus one (VOUT below target) or minus one (VOUT above target). The code then
takes the stepped value at the falling edge after the phase rises, so the override acts on the
applied word only. For four cycles after an override ends, the opposite override and clamp are
blanked, and no code steps against the override (down after full scale, up after zero), so the
codes do not unlearn the charge that the override has just committed.

The sources are listed below.

| File | Contents |
|---|---|
| `dcm_controller.sv` | the controller |
| `dcm_word_select.sv` | one phase's word from the decisions (kit cells under `DCM_SKY130_CELLS`) |
| `dcm_clock_gate.sv` | latch clock gate (kit's `dlclkp` under `DCM_SKY130_CELLS`) |
| `dcm_controller_cosim.sv` | d_cosim wrapper, writes `controller.vcd` |
| `dcm_controller_synth.tcl`, `dcm_controller.sdc` | synthesis script and timing constraints |
| `rtl.mk` | make targets `rtl`, `synth`, `controller-test`, `controller-test-gate`, `controller-power` |

## 2. Ports

The ports of `dcm_controller` are listed below. All are single-ended logic at the core supply.

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz master clock |
| en | in | enable, asynchronous |
| above_target, above_lower, above_upper | in | 1 when VOUT is above 0.700, 0.675 or 0.725 V, valid 1.5 ns after the falling edge of clk until after the next falling edge |
| phase_clk[3:0] | out | 50 MHz, 50% duty, from flops; phase p rises 5 ns after phase p-1 |
| word[15:0] | out | word[4p+3:4p] is latched by phase p at its rising edge; bit 4p+j enables the cell of weight 2^j |
| trim_target[4:0], trim_lower[4:0], trim_upper[4:0] | out | offset binary, 16 in reset |
| cal | out | comparator inputs shorted to their references |
| ready | out | calibration finished, modulation running |
| clamp_source_en, clamp_sink_en | out | the clamp's VIN-to-VOUT or VOUT-to-VSS branch may fire |

## 3. Timing

Phases switch on rising edges of clk and the comparators decide on falling edges. Everything
that a word depends on changes at a falling edge, or with the decisions 1.5 ns after it, and
never at a rising edge, so a phase latch never sees its word move while it closes. The
decision-to-word path therefore has 1 ns.

The sequence from enable is given below in rising edges of clk.

| Event | Edge |
|---|---|
| EN rises | 0 |
| reset released (two-flop synchroniser, one history stage) | 3 |
| cal rises, phase 0 rises for the first time, trial bit 4 set | 4 |
| trim bit k read, bit k-1 set | 6, 8, 10, 12 |
| bit 0 read, cal falls | 14 |
| ready rises, clamp enables follow | 15 |
| first word from a live decision latched | 16 |

## 4. Reset

There is no reset pin. A four-stage history of the synchronised EN is the synchronous reset
when all four stages are set, so the design leaves X within seven rising edges of clk with EN
low, and an EN dip of less than four cycles parks the phases without resetting them. In reset
the codes and words are 0, the trims 16, cal, ready and the clamp enables 0 and the phase clocks
low.

When EN falls during modulation the clamp enables drop at once, from the raw pin. The words are
forced to 0 at the next falling edge after the synchroniser, so each phase latches 0 at its own
next turn, and reset follows after all four phases have done so (seven cycles from EN). No flop
that drives the power stage is cleared asynchronously.

## 5. Calibration

All three trims are searched in parallel, two cycles a bit. A trial bit is set at a rising edge
and read at the rising edge two cycles later, which carries the second falling-edge decision
after the trim changed. A decision of 1 clears the bit. With the comparator convention (a higher
code makes 1 more likely, code 15.5 would be null) the search ends on the highest code that
still decides 0, so each threshold ends between 0 and 1 LSB above its reference.

## 6. Overrides and blanking

After a low-threshold override ends, the zero override and the clamp's sink branch are blanked
for four rising edges. After a high-threshold override ends, the full-scale override and the
source branch are blanked the same way. Blanking state is cleared while ready is low, so the
decisions taken with shorted inputs never act.

## 7. Clock gating and power

The per-phase codes, the trims and calibration state, the EN history and the blanking state sit
behind seven latch clock gates. Only the synchroniser, the phase clocks and the target sample
(seven flops) run on every edge.

The power below is OpenSTA's, over 200 ns after settling in the plant test, with a gate-level
replay of the run's inputs into the synthesized netlist (`make -f rtl/rtl.mk controller-power`).
It is an estimate, because ngspice does not simulate the controller's supply current.

| Activity | Liberty view | Power |
|---|---|---|
| tt, 10 mA | tt_025C_1v80 | 0.289 mW |
| tt, no load (codes near 0) | tt_025C_1v80 | 0.196 mW |

## 8. Co-simulation

`make -f rtl/rtl.mk rtl` writes `build/rtl/dcm_controller.vvp` and the model card
`build/rtl/dcm_controller.model`, which a deck includes by a path relative to itself. The
wrapper takes `din[4:0]` = {clk, en, above_target, above_lower, above_upper}. Its outputs leave
as `dout_high[19:0]` = {phase_clk, word} and `dout_low[18:0]` = {trims, cal, ready,
clamp_source_en, clamp_sink_en}, because ngspice's Icarus shim holds each port in one 32-bit
word and hangs on a wider one. d_cosim numbers the bits across ports in declaration order, so
the instance's node list reads as one 39-bit vector, most significant bit first:

```
acontroller [clk_d en_d above_target_d above_lower_d above_upper_d]
+ [pc3_d pc2_d pc1_d pc0_d
+  w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+  tt4_d tt3_d tt2_d tt1_d tt0_d tl4_d tl3_d tl2_d tl1_d tl0_d tu4_d tu3_d tu2_d tu1_d tu0_d
+  cal_d ready_d clamp_source_en_d clamp_sink_en_d] null dcm_controller
```

The wrapper reads X and Z inputs as 0, because an adc_bridge passes through X between in_low
and in_high and a 0-X-1 clock edge would count twice. `benches/blocks/cosim_check.sp` is the
hand-run check of the wiring at tt.

## 9. Verification

`tests/controller/run.sh` (make target `controller-test`) runs the tests below and prints
`failures` and `unknown_outputs`. With `--gate` it runs them on the synthesized netlist with the
kit's cell models. Both pass with 0 failures and 0 unknown outputs.

| Test | Checks |
|---|---|
| plant_test | charge-balance plant at three corners and 1, 5, 10 mA: no threshold decision in 200 ns after settling, ripple and median printed |
| calibration_test | six sets of offsets with the trims reaching the comparators 3 ns late: exact codes, saturation, 10 cycles, ready one cycle after cal |
| park_test | EN dropped at eight points of the rotation: every phase latches 0 at its turn, no word change within 0.5 ns of its phase's rising edge, no series state cut short, reset state; a 7 ns EN dip parks without a reset |
| override_test | 4000 cycles of random decisions against a reference of words, overrides, blanking, clamp enables, and no action on decisions from shorted inputs |
| reset_test | power-up from X with EN low and X decisions: every output known after 10 cycles and after it, then calibration and ready |

The plant is the seed of the real-number model. Each phase moves q times its latched code in
each half, spread with a 2 ns time constant, with q = Cu (VIN - 2 VOUT) of 3.6, 2.5 and 5.4 pC
at 0.7 V at tt, slow and fast, into 4 nF with a constant load. Ideal comparators with a 1.25 mV
trim LSB sample VOUT at each falling edge. Its results at RTL are given below.

| Corner | Load | Ripple (1-99%) | Median - 0.700 V | Threshold decisions |
|---|---|---|---|---|
| tt | 1 mA | 2.6 mV | +0.7 mV | 0 |
| tt | 5 mA | 10.3 mV | +1.5 mV | 0 |
| tt | 10 mA | 13.0 mV | +3.1 mV | 0 |
| slow | 1 mA | 2.0 mV | +0.4 mV | 0 |
| slow | 5 mA | 9.6 mV | +1.6 mV | 0 |
| slow | 10 mA | 8.9 mV | -1.4 mV | 0 |
| fast | 1 mA | 3.5 mV | +0.7 mV | 0 |
| fast | 5 mA | 10.8 mV | +1.5 mV | 0 |
| fast | 10 mA | 15.9 mV | +2.7 mV | 0 |

Note that the per-phase codes do not stay together. The dither settles into a pattern locked to
the rotation, in which alternate phases carry the charge (at tt and 10 mA the codes end at 13,
0, 14 and 0, and at slow two phases sit at 15). The plant still regulates, but the charge
packets arrive at 100 MHz rather than 200 MHz, and at slow the saturated phases leave less
headroom than the architecture assumed.

## 10. Synthesis and timing

`make -f rtl/rtl.mk synth` maps the design with yosys (read_slang) to sky130_fd_sc_hd at
tt_025C_1v80, keeping out the isolation, probe and delay cells. The netlist has 332 cells
(55 flops, 7 clock gates), 2785 um2 of cell area.

The worst setup slack of the unplaced netlist against `dcm_controller.sdc` is given below. The
critical path is always a decision to a word output. OpenROAD's resizer without placement moved
the slow figure only to -0.41 ns, because each decision port drives up to 22 pins.

| Liberty view | Setup slack | Hold slack |
|---|---|---|
| tt_025C_1v80 | +0.09 ns | +0.21 ns |
| ss_n40C_1v76 | -0.45 ns | +0.40 ns |
| ff_100C_1v95 | +0.40 ns | +0.10 ns |
