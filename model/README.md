<!-- ------------------------------------------------------------------------------
     README.md  --  real-number model of the regulator's analog core
     ------------------------------------------------------------------------------ -->

# Real-Number Model of the Analog Core

The model replaces the four phases, the comparators and the clamp with real-number
SystemVerilog, and runs them in Icarus around the controller of `rtl/` itself. Every figure that
sets the loop (charges, switching instants, comparator timing, clamp currents) comes from a
parameter file, so the model can carry the numbers of block runs at each corner.

## 1. Core

Each of the four phases holds cells of 1, 2, 4 and 8 units. A cell of u units is a flying
capacitor of u Cu (Cu = unit_cap_pf times the unit scale), and its voltage is one of the 16
states. The cell's connection and its current into VOUT are listed below.

| State | Switches | Current into VOUT | Flying voltage |
|---|---|---|---|
| series | S1 top to VIN, S2 bottom to VOUT | i = (VIN - VOUT - Vcf) u / Rs | dVcf/dt = i / (u Cu) |
| parallel | S3 top to VOUT, S4 bottom to VSS | i = (Vcf - VOUT) u / Rp | dVcf/dt = -i / (u Cu) |
| dead time | none | 0 | held |

The series switches of a cell are driven by the series drive AND its enable, and the parallel
switches by the parallel drive OR NOT its enable, so a disabled cell rests in the parallel state
and loads VOUT. Each phase takes its four word bits at its phase clock rise plus latch_close_ns
and holds them for the cycle. The drives switch at these instants after the controller's phase
clock edges, each moved by the delay shift:

| Drive | On | Off |
|---|---|---|
| series | rise + series_on_ns | fall + series_off_ns |
| parallel | fall + parallel_on_ns | next rise + parallel_off_ns |

The output node holds cout_pf + cout_slope_pf_per_v (VOUT - 0.7 V), the load and the clamp. It is
solved by backward Euler in 10 ps steps: every connected cell is a conductance (its switch
resistance in series with C / 10 ps) to a source at its old state, VOUT follows from the node
equation, and each cell's state from the new VOUT. The cells of full code have about 10 ohm, and
this scheme stays stable for them. With no load, code 0 and VOUT at 0.7 V, or any code and VOUT
at VIN / 2, no charge moves.

Every instant is rounded to the 10 ps grid, and the steps run half a step off that grid, so no
event meets a step. A run stops at the start with a message when series and parallel would
overlap, or when a shifted instant lies outside 0 to 10 ns of its edge.

## 2. Comparators and Clamp

The three comparators (0.700, 0.675 and 0.725 V) sample at each falling clock edge plus
sample_ns. Each compares VOUT + offset + (trim - 15.5) trim_step_mv with its reference, or the
reference itself while cal is set, and presents the decision decide_ns after the sample. The
clamp sources clamp_source_ma while clamp_source_en and not above_lower, and sinks clamp_sink_ma
while clamp_sink_en and above_upper, each clamp_delay_ns after its condition changes.

## 3. Bench

`model_bench.sv` runs a 200 MHz clock (first rising edge at 2.5 ns unless +first_rise_ns moves
it) and raises EN 1.2 ns after the tenth rising edge, or at +en_ns. The regulator's benches have
their first rising edge of the controller's clock at 3.65 ns and EN at 45.1 ns, and every record
below uses those. Its options are plusargs, listed below.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file (`name = value`, every name required) |
| +mode=closed, held, forced or random | closed | see below |
| +seed=N | 1 | seed of the random decisions |
| +code=K or +codes=A,B,C,D | | held codes (held mode only) |
| +below_cycles=M | 0 | forced cycles below target after ready |
| +load_ma=X or +load_pwl=FILE | 10 mA | constant load, or `time_ns current_ma` lines joined linearly |
| +vout_start=V | 0.7 | VOUT and every flying capacitor at the start |
| +delay_shift_ns=D | 0 | moves the four switching instants |
| +unit_scale=S | 1 | scales Cu |
| +offset_target_mv, +offset_lower_mv, +offset_upper_mv | 0 | comparator offsets |
| +tstop_ns=T, +record_from_ns=T | 1200, 0 | run length and start of the records |
| +out=FILE, +events=FILE | | records (below) |

In closed mode the controller runs with the modelled comparators and clamp. In held mode the
controller is held in reset, the phase clocks rotate as the controller's do from the first
rising edge after 50 ns, every word is held at its code, and the clamp is off. In forced mode the
controller runs and `decision_pattern.sv` gives the decisions: above_lower stays 1 and
above_upper 0, and above_target is 0 until the first falling edge after ready. From there it is
0 for M cycles, then repeats 0, 0, 1, 1, 1, 1, 0, 0, each value presented sample_ns + decide_ns
after its falling edge. The same module drives the transistor run of the forced sequence. In
random mode `decision_walk.sv` gives the decisions from a random walk of the output level in steps
of the window, with an occasional jump across it, so every override, hold and blanking case comes
up. Its decisions are contradictory while the inputs are shorted, up to the first falling edge
after calibration.

The waveform record has one `time_ns vout_v` row every 10 ps. The event record has one row a
master rising edge, read 1 ps after it: the three decisions, the four phase codes
(`controller.phase[p].code`, or the held codes), the words that the phases hold latched, ready
and cal. A controller under test must keep the signals `phase[p].code`.

## 4. Runner

`run_model.py` builds the bench once per controller into its work folder (`build/model` unless
`--work` is given), reuses the image while no source changes, runs vvp, and prints the figures of
the window. `--controller window` builds the window law of the drawn phase, kept in
`agreement/window_law/` for the agreement runs. With `--controller trial`,
`model/trial_law.patch` is applied to a copy of that law in the work folder, and the copy is
built instead. Any other value names a controller source file.

```
python3 model/run_model.py --params tests/cases/model_params_tt.txt --load-ma 10
python3 model/run_model.py --params FILE --mode held --code 7 --window 400 600
```

The window defaults to the last 400 ns of a 1200 ns run, and it must be a whole number of 20 ns
periods. The figures are listed below.

| Figure | Meaning |
|---|---|
| ripple_mv | 1% to 99% band of VOUT resampled at 10 ps over the window |
| median_error_mv | median of VOUT minus 700 mV |
| code_spread | largest difference between the four codes at any master edge |
| overrides | master edges with ready and not above_lower or above_upper |
| fold_pp_mv, fold_min_ns | VOUT less its linear trend, averaged over the window folded on the 5 ns master period: its peak-to-peak, and the time of its minimum after the rising edge |
| ripple_10ma_mv | ripple_mv of a closed run at a constant 10 mA |

A bad parameter file, a failed build or run, or a missing or empty record ends the runner with
exit status 1 and a message. The tests are in `tests/test_run_model.py`.

`--profile regulate` gives the regulate bench's load (1 mA, 10 mA from 450 ns, 1 mA from 800 ns,
10 ns edges) and its 10 mA window (605 to 805 ns). `--checks` compiles `controller_checks.sv` as
a second top. It models the loop law from the decisions alone and counts a total code that steps
other than the law says, a phase code that is not the integer part of (N + p) / 4, a word that is
neither the override that a threshold decision demands nor its code one unit past N's step with
KP, a clamp enable that is not armed as the law says or is set during calibration, a phase clock
out of its order or duty, and a run that never reaches READY. In random mode it also fails a run
with fewer than 20 full overrides, 20 zero ones or 20 held-off crossings.

## 5. Parameters From Block Runs

The `model` bench of `signoff/regulator.toml` runs `model_bench.sh` at each corner. It simulates
the blocks listed in its `cell` key through the sign-off's own header and netlist, with the
drawn phase extracted, and writes the parameter file with `extract_params.py`. The runs are
listed below.

| Deck | Blocks | Parameters |
|---|---|---|
| `blocks/phase.sp` | clock delay and extracted phase, VOUT held at 0.7 V, codes 1, 4 and 15 | unit_cap_pf, series_res_ohm, parallel_res_ohm (fit to the charge and peak of each half), the four switching instants, latch_close_ns |
| `blocks/cout.sp` | the bench's load capacitor and one parked phase, AC at 0.68, 0.70 and 0.72 V | cout_pf, cout_slope_pf_per_v |
| `blocks/comparator_trip.sp`, `comparator_sample.sp`, `comparator_decide.sp` | clock buffer and a comparator loaded as in the core | trim_step_mv, sample_ns, decide_ns |
| `blocks/clamp.sp` | bias and clamp | clamp_source_ma, clamp_sink_ma, clamp_delay_ns |

It also prints `series_after_sample_ns`, the series switch-on of a phase after the comparators'
sample of the same cycle, which the rows series_after_sample_tt, _slow and _fast hold within the
delay margin over which the loop law was accepted. The bench then runs the model on the regulate
profile and prints `ripple_10ma_mv` for the model goals. The bench capacitor's device count follows `benches/fixture.sp`, or `--at bench_devices=N`.
`make model-params` copies each corner's file to `params/`, from which the records and the
controller's bench run.

## 6. Agreement and Records

`make model-agreement` runs `agreement/held.sp` (the four extracted phases and the output node
with every code held) and `agreement/forced.sp` (the same through the controller, with the
decision sequence of forced mode) at each corner on the bench capacitor of the transistor loop
figures (285 devices), and compares the model's band, median and folded packet with them in
`agreement.py`. It then runs `records.py spread`, the regulate profile from two start voltages
with the switching delay moved by -1, 0 and +1 ns, for the window law and the trial law. The
result is `doc/model_agreement.txt`.

`make model-records` runs `records.py sweep` (1 to 10 mA, the same start states, the switching
delay moved by 1 ns either way, 1.16 ns at slow, and the unit charge by 15% either way, against a
band limit of 25 mV, 19.8 mV at tt), `records.py steps` (eight 1 to 10 mA load changes, 400 ns
apart), `records.py spread` (the landed law on the regulate profile) and `calibration.py` (1,000
fixed-seed draws of the pre-calibration trip points from `offset_statistics.txt`, searched by the
controller against the model's comparators) on `params/`. The result is `doc/model_records.txt`.
`make model-law` varies KP, the forced hold and the override step on copies of the controller
(`records.py law`) and writes `doc/model_law.txt`. `make offset-statistics` remakes
`offset_statistics.txt` from the offset bench.
