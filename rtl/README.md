# DCM Controller

## 1. Design

The controller is the regulator's only logic. It generates the four phase clocks, searches the
three comparator trims at enable, and then modulates the cells of the four phases from one total
code N (0 to 60) that they share. Phase p's code is the integer part of (N + p) / 4, so the four
codes sum to N and stay within one step of each other at every moment. It is synthesisable
SystemVerilog for sky130_fd_sc_hd and runs in ngspice through d_cosim (Icarus) in the
regulator benches.

Inside the window N moves one unit a cycle on the target decision. The word that the turning
phase latches is its code at N stepped by the live decision, plus one more unit (KP) in the same
direction, which N does not keep, so every turn carries exactly KP units of proportional action.
Below the lower threshold the turning phase takes full scale, and above the upper one zero. One
forced phase is taken a crossing: the same side is held off for three cycles, until that phase's
packet has been sampled, and KP is held back for the same time. An override also moves N two
more units towards the load, so that a state in which overrides carry part of the load cannot
last. The clamp of a side is armed only once a forced packet of the crossing has been seen and
the output is still outside the window. After a crossing ends, the opposite override and clamp
are blanked for four cycles. The figures were chosen on the real-number model
(`doc/design_review.rst`, section 4).

| Constant | Value | Meaning |
|---|---|---|
| KP | 1 | proportional units of every turn, held back while a forced packet lands |
| FORCE_HOLD | 3 | cycles a forced phase holds its own side off |
| OVERRIDE_STEP | 2 | units that an override moves N, besides its step of one |
| BLANK_CYCLES | 4 | cycles the opposite side stays blanked after a crossing; no model run shows it acting (`doc/failures.rst`, 7.9) |
| TOTAL_FULL | 60 | N at full scale; a step that would pass 0 or 60 stops there |

The sources are listed below.

| File | Contents |
|---|---|
| `dcm_controller.sv` | the controller |
| `dcm_word_select.sv` | one phase's word from the decisions (kit cells under `DCM_SKY130_CELLS`) |
| `dcm_late_select.sv` | four-way late select, override detect, late OR and fanout buffer (kit cells) |
| `dcm_clock_gate.sv` | latch clock gate (kit's `dlclkp` under `DCM_SKY130_CELLS`) |
| `dcm_controller_cosim.sv` | d_cosim wrapper, writes `controller.vcd` |
| `dcm_controller_synth.tcl`, `dcm_controller.sdc` | synthesis script and timing constraints |
| `dcm_controller_sta.tcl` | OpenSTA setup and hold slack with a 5% derate |
| `rtl.mk` | make targets `rtl`, `synth`, `controller-test`, `controller-test-gate`, `controller-power` |

## 2. Ports

The ports of `dcm_controller` are listed below. All are single-ended logic at the core supply.

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz master clock |
| en | in | enable, asynchronous |
| above_target, above_lower, above_upper | in | 1 when VOUT is above 0.700, 0.675 or 0.725 V, valid at most 1.68 ns after the falling edge of clk until at least 0.5 ns after the next falling edge |
| phase_clk[3:0] | out | 50 MHz, 50% duty, from flops; phase p rises 5 ns after phase p-1 |
| word[15:0] | out | word[4p+3:4p] is latched by phase p at its rising edge; bit 4p+j enables the cell of weight 2^j |
| trim_target[4:0], trim_lower[4:0], trim_upper[4:0] | out | offset binary, 16 in reset |
| cal | out | comparator inputs shorted to their references |
| ready | out | calibration finished, modulation running |
| clamp_source_en, clamp_sink_en | out | the clamp's VIN-to-VOUT or VOUT-to-VSS branch may fire |

## 3. Timing

Phases switch on rising edges of clk and the comparators decide on falling edges. Everything
that a word depends on changes at a falling edge, or with the decisions after it, and never at a
rising edge. Each phase clock passes `dcm_clock_delay` in the core, so the phase latch closes 1.35
to 2.06 ns after the controller's phase clock rises (clock_delay bench on the extracted phase,
fast and slow). The decision-to-word path therefore has half a cycle plus that delay.

At each falling edge the decisions are still those that the phase which has just risen latched,
and the controller takes its step of N from them. For the phase that turns at the next rising
edge it registers both outcomes of the live decision (its code one unit above N plus KP, and one
unit below N minus KP), so the word path is a multiplexer and an and-or gate. The arithmetic
of those outcomes starts from N's registers and runs for a whole cycle. The decisions select
among the four outcomes of the edge (step up, step down, full, zero) in a last four-way
multiplexer, for N, its limit flags and the phase's outcomes alike, because they arrive only
2.1 ns after the falling edge at slow.

The sequence from enable is given below in rising edges of clk.

| Event | Edge |
|---|---|
| EN rises | 0 |
| ready may rise once the run flop releases (two-flop synchroniser, falling edge) | 2 |
| reset released (two-flop synchroniser, one history stage) | 3 |
| cal rises, phase 0 rises for the first time | 4 |
| trim bit k read at falling edges 2, 4, 6, 8 and 10 of the search | 6 to 14 |
| cal falls | 15 |
| ready rises, clamp enables follow | 16 |
| first word from a live decision latched | 17 |

## 4. Reset

There is no reset pin. EN low clears `ready` and `cal` at once through the run flop's
asynchronous clear, with no clock, and `ready` gates both clamp enables, which also take the raw
EN pin. The run flop releases on a falling edge, half a cycle clear of the rising edges that it
frees. A four-stage history of the synchronised EN is the synchronous reset of the rest when all
four stages are set. With CLK running, EN must stay low for at least eight cycles of CLK (40 ns)
after power-up for every output to be known, and an EN dip of less than four cycles parks the
phases without resetting them. In reset the codes and words are 0, the trims 16, cal, ready and
the clamp enables 0 and the phase clocks low.

When EN falls during modulation the clamp enables drop at once. The words are forced to 0 at the
next falling edge, so each phase latches 0 at its own next turn, and reset follows after all four
phases have done so. No flop that drives the power stage is cleared asynchronously. After a short
dip, ready returns without a new calibration, and a dip that cuts a calibration short lets the
search resume where it stood.

## 5. Calibration

All three trims are searched in parallel, two cycles a bit, on falling edges. A trial bit is set
at a falling edge, and the decision taken at the next falling edge, a whole cycle after the trims
moved, is read at the falling edge after that. The decision taken as the trims move is never read.
The first read comes 7.5 ns after the inputs were shorted. A decision of 1 clears the bit. With the
comparator convention (a higher code makes 1 more likely, code 15.5 would be null) the search
ends on the highest code that still decides 0, so each threshold ends between 0 and 1 LSB above
its reference.

## 6. Overrides and blanking

A threshold decision that is not held off or blanked forces the turning phase's word. The forced
side is then held off for three rising edges, and the opposite side is blanked while the crossing
lasts and for four rising edges after it. All of this state sits in flops that change at falling
edges and is cleared asynchronously while ready is low, so the decisions taken with shorted
inputs never act. The clamp enables are flops of their own, armed once the crossing's forced
packet has been seen and cleared when the output returns inside the window.

## 7. Clock gating and power

N and its limit flags run on a clock that is gated off whenever N cannot move, which is every
cycle at no load. The override state runs on a second gated clock that only runs while a
threshold decision or its hold lasts. A phase reloads its two outcomes at its turn only within
four cycles of a change or while the decision asks for a step up or an override, and each phase
has its own arithmetic, so nothing toggles at rest. The trims and the search and the EN history
have gates of their own. Only the synchroniser, the run flops and the phase clocks run on every
edge.

The power below is OpenSTA's, over 200 ns after settling in the plant test, with a gate-level
replay of the run's inputs into each netlist (`make -f rtl/rtl.mk controller-power`). The routed
netlist carries the parasitics that the kit's rules extract from the stock flow's layout
(section 11). It is an estimate, because ngspice does not simulate the controller's supply
current. The benches' power rows use the routed figure, over each run's own activity.

| Activity | Liberty view | Synthesized | Routed |
|---|---|---|---|
| tt, 10 mA (N moves every cycle) | tt_025C_1v80 | 0.81 mW | 1.15 mW |
| tt, no load (N at 0) | tt_025C_1v80 | 0.18 mW | 0.31 mW |

The routed netlist adds a clock tree of 13 buffers (96 uW at no load), port buffers and the
wires. The figure at 10 mA is over the 0.35 mW of the plan's budget, because every cycle now
moves N, its flags and the outcomes of one phase (`doc/failures.rst`, 7.4), and the no-load
figure leaves the regulator's no-load row open (`doc/failures.rst`, 8.3).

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

With `DCM_ROUTED` defined, the wrapper runs the routed netlist (module `dcm_controller_routed`,
written by `flow/run.sh`) on the outputs and the RTL beside it for the dump, and logs to
`routed_mismatch.log` every output difference between the two that outlasts 10 ps. The routed
netlist runs with the kit's functional models and 1 ps unit delays, because an event that Icarus
schedules ahead of ngspice's time stops the co-simulation. `make regulate-routed` adds each
output's routed delay as a digital delay in the deck (section 11).

## 9. Verification

`tests/controller/run.sh` (make target `controller-test`) runs the tests below and prints
`failures` and `unknown_outputs`, the loop checks of the model runs as `loop_failures`, then
OpenSTA's setup and hold slack of the synthesized netlist at ss_n40C_1v76
(`setup_slack_slow_ns`, `hold_slack_slow_ns`). With `--gate` it runs the calibration, park and
reset tests on the synthesized netlist with the kit's cell models, without the model runs, whose
checks read the controller's registers by name.

| Test | Checks |
|---|---|
| model runs | the controller around the real-number model (`model/`) with each corner's parameters from `model/params/`, 1 to 10 mA and 25 mA (past full code, so N sits at 60 at slow), 1.4 us. The self-checks of `model/controller_checks.sv` model the law from the decisions alone (N's steps and limits, codes from N, every word against its code, KP and its hold, overrides, holds and blanking, clamp arming, phase clock order, READY) and count into failures. A band over 25 mV, a code spread over one or an override in the steady window from 1.0 to 1.4 us counts into loop_failures, at 1 to 10 mA only |
| random decisions | the same checks over 4000 cycles of random-walk decisions (`model/decision_walk.sv`, seed 7), which must reach at least 20 full overrides, 20 zero ones and 20 held-off crossings, and which stay contradictory while the inputs are shorted |
| calibration_test | six sets of offsets with the trims reaching the comparators 3 ns late: exact codes, saturation, 11 cycles, ready one cycle after cal, trims moving on falling edges only |
| park_test | EN dropped at eight points of the rotation: ready and cal cleared within 0.5 ns, every phase latches 0 at its turn, no word change within 0.5 ns of its phase's rising edge, no series state cut short, reset state; a 7 ns EN dip parks without a reset and without a new calibration |
| reset_test | power-up from X with EN high and the clock stopped: EN low clears cal, ready and the clamp enables with no clock; every output known after eight cycles with EN low and after it, then calibration and ready |

The calibration and park tests still drive the charge-balance plant of `tests/controller/dcm_plant.sv`,
whose output node plays no part in what they check.

## 10. Synthesis and timing

`make -f rtl/rtl.mk synth` maps the design with yosys (read_slang) to sky130_fd_sc_hd at
tt_025C_1v80, keeping out the isolation, probe and delay cells, the weakest (_0) cells and the
single-drive flops, and names each flop after its output. The ABC script adds buffering and gate
sizing against a 4 ns target, because the default mapping left fanouts of 20 to 46 on N and its
flags. The netlist has 675 cells, among them the hand-placed multiplexers, buffers and gates of
the late decision paths.

The SDC takes the comparators' measured decision delay and slew as the input delay and credits
each word with the measured earliest close of its phase latch behind `dcm_clock_delay`. The reset
history is a two-cycle path (it holds for at least four cycles). The slack of the unplaced
netlist with a 5% derate (`rtl/dcm_controller_sta.tcl`) is given below.

| Liberty view | Setup slack | Hold slack |
|---|---|---|
| tt_025C_1v80 | +0.95 ns | +0.20 ns |
| ss_n40C_1v76 | +0.51 ns | +0.39 ns |
| ff_100C_1v95 | +1.22 ns | +0.09 ns |

The worst setup path at ss_n40C_1v76 is a decision to a word, through a mux select and an a31o.
The registered outcomes of the next phase keep at least 0.55 ns, and the two loop clock gates
0.5 ns.

## 11. Stock flow

`flow/run.sh build` (make target `flow`, part of `make all`) runs the kit's stock OpenROAD flow
(`$FLOW_HOME`) on the RTL for sky130hd with `flow/config.mk`, from synthesis to the GDS. The flow
repairs at the slow and fast corners together (ss_n40C_1v76 and ff_n40C_1v95) with 0.1 ns of
setup and hold margin, reads the same SDC (with its 5% derate), and builds its clock tree from
the one- and two-times clock buffers with no dummy load (`doc/failures.rst`, 8.3). The flow's own
`make lvs` is not used. It then writes the routed netlist with plain instance names, its
parasitics at each corner (kit rules: maximum RC at slow, nominal at tt, minimum at fast), each
output's latest delay after its launching edge or decision, and the d_cosim image of section 8.

`flow/run.sh report` (the `flow` bench of `signoff/regulator.toml`) times the routed design at
each library corner alone, on its own extraction, and counts the router's DRC violations, the
kit's KLayout DRC violations in the flow's GDS (front end, back end and grid), the antenna
violations and the unrouted nets.

| Figure | Value |
|---|---|
| die | 131.7 x 131.7 um, 7,597 um2 of cells (46%) |
| cells | 786, besides 1,782 tap, fill and decap cells |
| setup slack, ss_n40C_1v76, maximum RC | +0.170 ns |
| hold slack, ss_n40C_1v76, maximum RC | +0.395 ns |
| setup slack, ff_n40C_1v95, minimum RC | +1.042 ns |
| hold slack, ff_n40C_1v95, minimum RC | +0.095 ns |
| router DRC, KLayout DRC, antenna and open-net violations | 0 |

The worst setup path at slow is still a decision to a word. The phase clocks leave through the
kit's delay buffer that the flow chose for the ports, 1.51 to 1.63 ns after the clock edge at
slow (0.66 to 0.70 ns at fast), which the RTL leaves out. `make regulate-routed` runs the
regulate bench at slow on the routed netlist with these delays (`doc/regulate_routed.txt`).

