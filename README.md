<!-- ------------------------------------------------------------------------------
     README.md  --  DCM 2:1 switched-capacitor regulator on SKY130
     ------------------------------------------------------------------------------ -->

# DCM 2:1 Switched-Capacitor Regulator

This is a fully integrated 2:1 series-parallel switched-capacitor regulator on the open SKY130
process. It converts a 1.71 to 1.89 V supply to 0.7 V at 1 to 10 mA for the digital rail of a
radio chip. Regulation is by dithered capacitance modulation. Four phases, staggered by 5 ns,
switch at 50 MHz, and each phase holds four binary-weighted cells of MIM flying capacitance.
The four phases share one total code, which moves by one capacitor unit a cycle on the
decision of the target comparator and is spread evenly over them, and the phase that turns adds
one more unit in the direction of the decision that the total does not keep. Two window
comparators force one phase to full scale or zero a crossing outside 0.675 to 0.725 V, move the
total towards the load, and arm a push-pull shunt clamp. At enable, the controller trims the
offset of each comparator by a 5-bit binary search. One phase is drawn in Magic, and its
extracted netlist stands in all four phases of every whole-circuit bench.

## 1. Block Diagram

The analog blocks are hand-written SPICE under `ip/`, and the controller is SystemVerilog under
`rtl/`, run inside ngspice through d_cosim (Icarus).

```
 VIN ─┬───────────────────────────────────────────────────────────────────────────────┐
      │                                                                               │
 CLK ─► dcm_clock_buffer ─┬─ clk_ctrl ─► dcm_controller ─ phase_clk[3:0] ─► dcm_clock_delay x4 ─► dcm_phase x4 ─┬─ VOUT
                          │                 ▲    │     └─ word[15:0] ─────────────────────────►  (cells, NOG,   │
                          └─ clk_cmp ─┐     │    └─ trim, cal                                    latch, drivers)│
 VREF, VREFL, VREFH ──► dcm_comparator x3 ─┴─ decisions ─► dcm_clamp ◄── enables ─────────────────────────────┤
                              ▲                                                                                │
 VOUT ────────────────────────┘          dcm_bias ─► comparator trims, clamp mirror                            │
```

## 2. Results

The table below gives the figures of the whole circuit on transistors. The phase is the
extracted layout in all four instances (`signoff/dcm_phase.toml`, SIGNOFF PASS), and every other
block is its schematic with junction areas and estimated wire loads. The limits are the
specification's, and the project's own rows are marked. Rows that are not met are listed in
`signoff/pending`.

All figures come from the CI run of commit 5e59d82 (`bash .ci/run` on a clean clone with an empty
HOME, 2026-12-21, 13.5 minutes, 39 CPU minutes). In it `signoff run signoff/regulator.toml`
passed every row but noload_power, which is on the pending list, and the model goals, and stopped
at its planted fault of the trim reference, whose patch no longer applied to the new comparator.
The patch was mended in 01045d2. The CI run of 514c4bb (12.9 minutes, 42.7 CPU minutes, exit 0)
repeated every figure to the last digit, with SIGNOFF PASS for `dcm_phase`, and SIGNOFF OPEN for
the regulator with noload_power its only open row and its goals and three faults passed. Rows marked "model" come from the real-number model. The controller runs as RTL in
d_cosim, and its share of the input power is OpenSTA's estimate on the routed netlist with its
parasitics, from the run's own activity. The offset rows give the range of 10 fixed-seed
mismatch samples at each corner.

| Row | Limit | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| median_1ma | -10 to 10 | -0.10 | 1.84 | 3.63 | mV |
| median_10ma | -10 to 10 | 0.51 | 1.68 | 1.96 | mV |
| ripple_10ma | at most 40 | 12.0 | 16.3 | 17.8 | mV |
| efficiency_10ma | at least 50 | 56.1 | 54.7 | 52.8 | % |
| undershoot | at most 80 | 38.7 | 31.1 | 36.2 | mV |
| overshoot | at most 90 | 46.5 | 41.0 | 26.6 | mV |
| loop_stability | 0 | 0 | 0 | 0 | cycles |
| ripple_10ma_stretch | at most 20 (tt) | | 16.3 (met) | | mV |
| efficiency_10ma_stretch | at least 60 (tt) | | 54.7 (missed) | | % |
| function (5 mA) | -10 to 10 | 0.61 | -1.72 | 0.19 | mV |
| noload_power | at most 1.0 (tt) | | 1.108 (missed, pending) | | mW |
| startup | at most 1000 | 275 | 335 | 310 | ns |
| bias_startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | |
| offset_target, lower, upper | -2 to 2 | -1.08 to 1.16 | -0.80 to 0.71 | -0.79 to 0.72 | mV |
| model ripple at 10 mA (model goals, model) | within 25% of ripple_10ma | 12.4 (+2.6%) | 18.1 (+11.1%) | 16.1 (-9.9%) | mV |
| logic_bench, logic_reset | 0 | | 0, 0 | | |
| flow_violations | 0 | | 0 | | |
| setup_slack_slow, hold_slack_slow | at least 0 | 0.170, 0.395 | | | ns |
| setup_slack_fast, hold_slack_fast | at least 0 | | | 1.042, 0.095 | ns |
| phase_efficiency (dcm_phase) | at least 50 | 66.1 | 67.4 | 66.2 | % |
| ready_peak (own) | at most 25 | 11.5 | 9.1 | 16.1 | mV |
| code_spread_regulate, code_spread_5ma (own) | at most 1 | 1, 1 | 1, 1 | 1, 1 | steps |
| settled_before_1ma (own) | at least 0 | 37 | 117 | 67 | ns |
| settled_before_10ma (own) | at least 0 | 15 | 85 | 20 | ns |
| band_1ma (own) | at most 40 | 6.6 | 9.4 | 7.9 | mV |
| band_5ma (own) | at most 40 | 14.6 | 31.1 | 27.3 | mV |
| model_loop (own, model) | 0 | 0 of the 30 loads and corners | | | |
| series_after_sample (own, model bench's block runs) | the law's accepted window | 1.22 | 0.29 | -0.30 | ns |
| model_trim_step (own, model bench's block runs) | 1.0 to 1.5 | 1.35 | 1.40 | 1.45 | mV |
| clamp_before_ready (own) | at most 0.1 | 0.00000000002 | 0.0000016 | 0.0024 | pC |
| clamp_sink_after_ready (own) | at most 0.1 | 0.00000000001 | 0.000000008 | 0.0000003 | pC |
| latch_close_earliest, latest (own) | 1.33 to 2.2 | 2.06 | 1.61 | 1.35 | ns |
| controller_setup_slack, hold (own, synthesized netlist) | at least 0.5, 0 | 0.514, 0.39 | | | ns |
| clamp_source, clamp_sink (own) | 6 to 10 | 8.8, 8.7 | 7.8, 7.6 | 6.7, 6.7 | mA |
| clamp at 1.71/1.89 V and -40/85 C (own) | 6 to 10 | 6.18 to 9.81 mA source, 6.27 to 9.43 mA sink over the three corners | | | mA |

The undershoot and overshoot rows are taken at one step instant of the regulate bench (1 to
10 mA at 450 ns, 10 to 1 mA at 800 ns). A step that lands elsewhere against CLK can give a
larger figure.

The offsets before calibration are reported only. Their mean and sd at each corner are kept in
`model/offset_statistics.txt` (at fast the lower comparator's mean is -3.0 mV and its sd
4.9 mV), and the trim reaches four sigma of them at every corner (`doc/failures.rst`, 3.20).
The controller's estimate is 1.01, 1.06 and 1.32 mW at 10 mA (slow, tt, fast) and 0.31 mW at no
load. The no-load row, met with the synthesized netlist's 0.18 mW, is missed with the routed
one, whose clock tree and clock gates cost the difference (`doc/failures.rst`, 8.3).

The four phases share one total code, with a proportional step of one unit at every turn and
one forced phase a threshold crossing (`rtl/README.md`). The law was chosen on the model and
holds every loop row at every corner. The stretch row of efficiency misses by 5 points at tt.
With the routed controller's delays at slow, the regulate bench still meets every row, with
17.1 mV of ripple at 10 mA against 12.0 mV on the RTL (`doc/regulate_routed.txt`).

The regulate bench plot below (`scripts/plot_regulate.py`) comes from the same CI run, with the
load steps given under the results table. The dotted lines are the target and the window
thresholds. The drawn phase is shown after it.

![regulate bench](doc/regulate.png)

![drawn phase](doc/dcm_phase_layout.png)

## 3. Model

The real-number model of `model/` (SystemVerilog in Icarus) runs the real controller around four
phases whose sixteen flying-capacitor voltages are states, with series and parallel halves
through their switch resistances from the drawn phase's switching instants, the output node,
three sampled comparators with offset and trim, and the clamp. Its parameters come from block
runs of the extracted phase and the schematic blocks at each corner, made by the `model` bench in
every sign-off run (`model/README.md`). A model run of 1.4 us takes about 3 s.

The model was compared first with open-loop transistor runs of the same cells, which have one
state only: the four extracted phases and the output node with every code held (7, 10 and 5 at
tt, slow and fast, near 10 mA), and the same through the controller with a fixed decision
sequence. The table below gives the worst error of each run over its band, median (as charge
per code) and folded packet, from `doc/model_agreement.txt` (`make model-agreement`).

| Run | tt | slow | fast |
|---|---|---|---|
| codes held | 5.4% | 1.3% | 2.7% |
| forced decisions | 26.0% (band), 10.8% (packet) | 3.2% | 3.7% |

The closed-loop transistor figures of the window law of the drawn phase (kept in
`model/agreement/window_law/`) and of the trial law of E1, taken on the 0.2 nF bench capacitor,
were then placed in the model's spread over two start voltages and a switching delay moved by
1 ns either way. Five of the six 10 mA bands lie inside it, and so does the 87 mV peak after
READY at fast. The window law's 11.8 mV at slow lies under the model's 14.0 to 33.1 mV. The two gaps are written in `doc/failures.rst` (6.2 and 6.4), and a loop designed on
the model must widen its margins by them. `doc/model_agreement.txt` was made while the window law
was the controller's. Its forced runs now go through the present law and are not remade here, so
the record stands for the window law.

The loop law was then chosen on the model (`doc/design_review.rst`, section 4): its constants
were varied one at a time (`make model-law`, `doc/model_law.txt`), and a law was accepted only
where every load from 1 to 10 mA at every corner held its band from two start states, with the
switching delay moved by 1 ns either way and the unit charge by 15%, with no override in a
steady window and a code spread of at most one. The gaps above tighten the band limit at tt to
19.8 mV and widen the delay at slow to 1.16 ns.

`make model-records` writes `doc/model_records.txt`: that acceptance sweep at each corner, eight
periodic 1 to 10 mA load steps, the regulate profile over the start states and delays, and the
trim search over 1,000 fixed-seed draws of the pre-calibration trip points. Over the sweep the
landed law keeps every code spread at one and fires no override in a steady window. Eleven of
its 540 cases, each with the charge 15% larger, exceed their band limit (20.0 to 20.6 mV at tt,
25.5 to 30.7 mV at fast), a listed miss (`doc/failures.rst`, 7.6). Of the 1,000 draws at each
corner, none saturates a comparator's trim, every comparator's mean -+ 4 sd lies inside the
trim's reach, and no calibrated trip point lies beyond 2 mV.

## 4. Departures From the Plan

The design follows the plan in its blocks, ports and timing, with the departures below. The reasons
are given in `doc/failures.rst`.

- The comparators are not StrongARM stacks. A PMOS-input StrongARM of the same input area and
  trim decides in 1.38 ns from its clock at slow, but its trim steps run backwards and it draws
  about 62 uW more a comparator at tt (`benches/blocks/strongarm_speed.sp`). Each comparator is a
  PMOS input pair on a static 50 uA tail, an NMOS-input dynamic latch, an SR latch and an output
  buffer.
- A phase whose four cells are all disabled stops its core clock and rests in its parallel state,
  and the controller's loop clocks stop while the total code cannot move. Both serve the no-load
  power (`doc/failures.rst`, 5.7 and 7.4).
- The comparators' sampling instant and the phases' switching instants stay where the drawn
  phase put them, because the decision-to-word path has no slack to give at slow. The loop law
  is sized against them, and own rows hold them inside the window over which it was accepted
  (`doc/design_review.rst`, E2).
- Each phase clock passes `dcm_clock_delay`, so that the word latch closes 1.35 to 2.06 ns after
  the controller's phase clock and the decision-to-word path closes at the slow Liberty.
- The calibration reads each trial bit on a falling edge, a whole cycle after the trims moved, and
  takes eleven cycles.
- The d_cosim wrapper of the controller has two output ports of at most 32 bits, because ngspice's
  Icarus interface hangs on a wider one.
- The whole-circuit benches run the controller as RTL. The routed netlist runs in one make target
  (`make regulate-routed`) with its output delays as digital delays in the deck, because Icarus
  under d_cosim cannot hold the SDF's events ahead of ngspice's time (`doc/failures.rst`, 8.4).
- The trim step is made flat over process by a long reference mirror, and leaves its 1.5 mV bound
  at the crossed corner ss, 1.71 V, 85 C (1.59 mV, `doc/crossed_corners.rst`, section 3).

The block budgets below are not met. None of them is a row of the specification.

| Budget | Plan | Measured |
|---|---|---|
| comparator decision after the CLK falling edge, slow | 1.5 ns | 2.22 ns in the SDC, 2.18 ns in a hand run of `comparator_delay.sp` with the present comparator (block bench, schematic) |
| comparators, no load, tt | 0.2 mW for three, 0.08 mW for their trims | 0.49 mW for three with trims (block bench, schematic) |
| pre-calibration offset sd | 4 mV | 3.8 to 4.9 mV over the comparators and corners (offset bench, 10 samples) |
| clamp charge a cycle | 40 pC | 35 to 52 pC (clamp block bench, schematic) |
| controller at 10 mA, tt | 0.35 mW | 1.06 mW (OpenSTA on the routed netlist, regulate run of the CI run of 5e59d82) |

## 5. Run Cost

The whole circuit holds 1,042 MOSFETs, 183 in each extracted phase, and 128 MIM units and 884
capacitors in each extracted phase. The figures below are ngspice's own counts ("Total analysis
time") from the CI run of 5e59d82, one thread a run, with up to eight runs sharing the machine's
eight cores. That run took 13.5 minutes of wall time and 39 CPU minutes for the whole of
`.ci/run`, of which the stock flow of the controller took 4 minutes of wall time and 10 CPU
minutes on four cores.

| Bench | Simulated | Runs | Time points a us | CPU (s) |
|---|---|---|---|---|
| regulate | 0.90 us | slow, tt, fast | 51,800 to 56,600 | 172 / 164 / 147 |
| startup | 0.50 us | slow, tt, fast | 56,500 to 59,100 | 95 / 96 / 94 |
| steady, 5 mA | 0.45 us | slow, tt, fast | 52,800 to 56,400 | 85 / 87 / 82 |
| steady, no load | 0.45 us | tt | 38,200 | 57 |
| offset | 0.415 us | 30 samples | about 46,000 | 403 in all |
| bias, clamp, clock_delay, dcm_phase | | 36 short runs | | 21 in all |

The same time points cost about an eighth of what they cost in the CI run of c386d60 (177
core-minutes of ngspice in 32 minutes), so the machine, not the benches, moved the cost. Magic,
KLayout, netgen, Yosys, OpenROAD, OpenSTA and Icarus make up most of the rest of the CPU time.

The first extraction of the phase held 1,446 instances. Magic's merge
(`layout/extract_phase.tcl`) brought them to 301 (173 MOSFETs and 128 MIM units, which it does not
merge), and the idle detect of the present phase to 311.

## 6. Use

The project needs these tools on the PATH: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus
Verilog 13, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with the stock OpenROAD flow in
`$FLOW_HOME`, Magic, netgen, KLayout, Python 3 with NumPy and pytest, and the sign-off command
`signoff`. The PDK is read from `$PDK_ROOT/sky130A`. Only the datasheet's plots
(`scripts/plot_regulate.py`, `scripts/plot_datasheet.py`) need matplotlib, which CI does not
install. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

The main job, the regulate bench at the typical corner, is run by:

```
make regulate
```

The tests are run by the command below. It builds the controller, runs the pytest suite and the
controller's Icarus tests, then runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

```
make check
```

The 1.5 us steady runs at 5 and 10 mA at every corner, with the band of every 200 ns window, are
run by `make long-runs` (six runs of 37 to 40 CPU minutes each, one thread a run), which writes
`doc/long_runs.txt`. On the present law every settled window from 300 ns on holds a band of 8.5
to 26.5 mV with a code spread of one, the widest in the first window after settling.

`make regulate-routed` runs the regulate bench at slow on the routed controller with its routed
output delays, beside the same bench on the RTL (two runs of about 2.5 CPU minutes), and writes
`doc/regulate_routed.txt`. `make datasheet-plots` remakes the datasheet's plots
(`doc/datasheet.mk`).

The model's records are made by the targets below, each writing its committed result.

| Target | Runs | Result |
|---|---|---|
| `make model-params` | the `model` bench at three corners (about 2.5 CPU minutes each) | `model/params/` |
| `make model-agreement` | six short transistor runs (3 to 9 CPU minutes each) and the model | `doc/model_agreement.txt` |
| `make model-records` | the acceptance sweep (540 cases), the load steps, the regulate profile's spread and 1,000 calibration draws on the model (about 40 CPU minutes) | `doc/model_records.txt` |
| `make model-law` | the law's constants varied on copies of the controller (about 115 CPU minutes) | `doc/model_law.txt` |
| `make offset-statistics` | the offset bench's 30 runs | `model/offset_statistics.txt` |

## 7. Files

The project's files are arranged as shown below.

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `dcm_core` and `dcm_regulator` that join them |
| `rtl/` | the controller, its d_cosim wrapper, clock gate, synthesis and timing scripts |
| `flow/` | the stock OpenROAD flow of the controller, its report, and the routed views for the benches |
| `layout/` | the Magic scripts that draw and extract the phase, its make file and its picture |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `blocks/` |
| `scripts/` | measurement of ripple, median, power and settling, and the controller's power |
| `model/` | the real-number model, its block runs and parameters, the agreement runs, the records and their scripts |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | pytest tests of the scripts, their inputs (`cases/`), the controller's Icarus tests and the planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures and crossed corners |

## 8. Release

`signoff run --release` was run on both configurations on commit 01045d2, whose circuits, benches
and controller are those of the results table, in the project beside `../shared` (2026-12-21).

| Configuration | Verdict | What is open |
|---|---|---|
| `signoff/dcm_phase.toml` | SIGNOFF PASS | nothing: lock, extraction, LVS, the phase rows, DRC and its planted fault pass |
| `signoff/regulator.toml` | SIGNOFF FAIL | `noload_power`: 1.108 mW against 1.0 mW at tt (0.802 mW from the pins, 0.306 mW for the routed controller) |

Every other row of the regulator (47 of 48), its three model goals, its three planted faults and
the lock passed. The no-load row was met with the synthesized controller's estimate (0.964 mW),
and is missed since the controller's power became OpenSTA's estimate on the routed netlist. The
stock flow's clock tree (13 buffers, 96 uW), the clock pins of the ten clock gates (54 uW), the
port buffers and the wires make the difference. Three settings of the tree were tried, and a
block clock with no tree, whose 60 fF the IP's clock buffer would carry, still gave about
1.04 mW, so the row stays in `signoff/pending` (`doc/failures.rst`, 8.3). A release needs about 0.11 mW less at no
load, from the controller's clock network or from the comparators, whose static tails take
0.27 mW and set the decision time that the word path needs at slow.

