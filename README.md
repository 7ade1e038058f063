<!-- ------------------------------------------------------------------------------
     README.md  --  DCM 2:1 switched-capacitor regulator on SKY130
     ------------------------------------------------------------------------------ -->

# DCM 2:1 Switched-Capacitor Regulator

This is a fully integrated 2:1 series-parallel switched-capacitor regulator on the open SKY130
process. It converts a 1.71 to 1.89 V supply to 0.7 V at 1 to 10 mA for the digital rail of a
radio chip. Regulation is by dithered capacitance modulation. Four phases, staggered by 5 ns,
switch at 50 MHz, and each phase holds four binary-weighted cells of MIM flying capacitance.
Every phase keeps its own 4-bit code, which steps by one at its turn on the decision of the
target comparator, so charge reaches the output in small packets of one capacitor unit. Two
window comparators override the code to full scale or zero outside 0.675 to 0.725 V and fire a
push-pull shunt clamp. At enable, the controller trims the offset of each comparator by a 5-bit
binary search. One phase is drawn in Magic, and its extracted netlist stands in all four phases
of every whole-circuit bench.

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

All figures come from the CI run of commit bd96089 (`bash .ci/run` on a clean clone, 2026-12-20,
`signoff run signoff/regulator.toml`, verdict SIGNOFF FAIL before the four rows marked "missed"
below were added to the pending list). The controller runs as RTL in d_cosim. The offset rows
give the range of 10 fixed-seed mismatch samples at each corner.

| Row | Limit | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| median_1ma | -10 to 10 | 3.11 | 3.97 | 0.77 | mV |
| median_10ma | -10 to 10 | -1.23 | -4.41 | -1.06 | mV |
| ripple_10ma | at most 40 | 23.2 | 39.4 | 38.9 | mV |
| efficiency_10ma | at least 50 | 58.0 | 57.2 | 55.4 | % |
| undershoot | at most 80 | 31.0 | 33.9 | 54.0 | mV |
| overshoot | at most 90 | 36.0 | 43.7 | 40.0 | mV |
| loop_stability (missed) | 0 | 0 | 1 | 0 | cycles |
| ripple_10ma_stretch | at most 20 (tt) | | 39.4 | | mV |
| efficiency_10ma_stretch | at least 60 (tt) | | 57.2 | | % |
| function (5 mA) | -10 to 10 | -5.35 | -3.28 | 4.55 | mV |
| noload_power (missed) | at most 1.0 (tt) | | 1.535 | | mW |
| startup | at most 1000 | 350 | 185 | 425 | ns |
| bias_startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | |
| offset_target, lower, upper | -2 to 2 | -0.79 to 1.18 over the three comparators and corners | | | mV |
| logic_bench, logic_reset | 0 | | 0, 0 | | |
| phase_efficiency (dcm_phase) | at least 50 | 65.3 | 66.9 | 65.8 | % |
| clamp_before_ready (own) | at most 0.1 | 0.044 | 0.018 | 0.028 | pC |
| clamp_sink_after_ready (own) | at most 0.1 | 0.00000000002 | 0.000000015 | 0.0000005 | pC |
| band_1ma (own) | at most 40 | 14.3 | 10.2 | 6.9 | mV |
| band_5ma (own, missed) | at most 40 | 36.0 | 30.2 | 53.0 | mV |
| code_spread_regulate (own, pending) | at most 1 | 3 | 4 | 3 | steps |
| code_spread_5ma (own, pending) | at most 1 | 4 | 4 | 1 | steps |
| settled_before_1ma (own) | at least 0 | 122 | 57 | 67 | ns |
| settled_before_10ma (own, missed) | at least 0 | -15 | -125 | -90 | ns |
| latch_close_earliest, latest (own) | 1.33 to 2.2 | 2.09 | 1.61 | 1.33 | ns |
| controller_setup_slack, hold (own) | at least 0.5, 0 | | 0.53, 0.38 | | ns |
| clamp_source, clamp_sink (own) | 6 to 10 | 8.8, 8.8 | 7.8, 7.6 | 6.7, 6.7 | mA |
| clamp at 1.71/1.89 V and -40/85 C (own) | 6 to 10 | 6.18 to 9.81 mA source, 6.27 to 9.43 mA sink over the three corners | | | mA |

The regulate bench prints the recovery to within 10 mV (20 ns medians) of each event: 5, 70 and
60 ns after READY (slow, tt, fast), and 165, 275 and 240 ns after the 1 to 10 mA step. The
recovery after the 10 to 1 mA step does not fit the 100 ns left in the run at any corner, and is
printed as failed. The offsets before calibration are reported only: their worst 3-sigma spread is
16.9 mV (target), 20.1 mV (lower) and 17.7 mV (upper). The controller's share of the input power
is OpenSTA's estimate from the run's own activity (0.21 mW at no load, 0.36 mW at 10 mA and tt),
because the controller is RTL and its supply current is not simulated.

The drawn phase costs the whole circuit power and loop margin against its schematic. At tt on the
schematic phase (a run of the same benches before the layout key was set) the 10 mA band was
20.6 mV and the no-load power 0.986 mW, with the controller of that run. The long clock lines of
the drawn phase are the cause (`doc/failures.rst`, 5.6 and 5.7).

The rows of the stock flow (violations and slacks) and the model's agreement with the transistors
are not measured yet, and stand in `signoff/pending` with the parts that are not built.

The regulate bench at each corner is plotted below (`scripts/plot_regulate.py` made it from the
same run): 1 mA, a step to 10 mA at 450 ns and back to 1 mA at 800 ns. The dotted lines are the
target and the window thresholds. The drawn phase is shown after it.

![regulate bench](doc/regulate.png)

![drawn phase](doc/dcm_phase_layout.png)

## 3. Departures From the Plan

The design follows the plan in its blocks, ports and timing, with the departures below. The reasons
are given in `doc/failures.rst`.

- The comparators are not StrongARM stacks. A PMOS-input StrongARM of the same input area and
  trim decides in 1.38 ns from its clock at slow, but its trim steps run backwards and it draws
  about 62 uW more a comparator at tt (`benches/blocks/strongarm_speed.sp`). Each comparator is a
  PMOS input pair on a static 50 uA tail, an NMOS-input dynamic latch, an SR latch and an output
  buffer.
- The phase codes are independent and drift apart, as in the first cut. Codes held within one
  step of each other were built and tried, and not kept (`doc/failures.rst`, 4.7 to 4.9 and 4.13).
- No code steps up for four cycles after a zero override, and none steps down for eight cycles
  after a full-scale one (`doc/failures.rst`, 4.16).
- A phase whose four cells are all disabled stops its core clock and rests in its parallel state,
  and the controller keeps the clock of a code at a rail off while its decision pushes it
  further. Both were added for the no-load power of the drawn phase (`doc/failures.rst`, 5.7).
- Each phase clock passes `dcm_clock_delay`, so that the word latch closes 1.35 to 2.06 ns after
  the controller's phase clock and the decision-to-word path closes at the slow Liberty.
- The calibration reads each trial bit on a falling edge, a whole cycle after the trims moved, and
  takes eleven cycles.
- The d_cosim wrapper of the controller has two output ports of at most 32 bits, because ngspice's
  Icarus interface hangs on a wider one.

The block budgets below are not met. None of them is a row of the specification.

| Budget | Plan | Measured |
|---|---|---|
| comparator decision after the CLK falling edge, slow | 1.5 ns | 2.22 ns with 2 mV overdrive and the controller's pins (block bench, schematic) |
| comparators, no load, tt | 0.2 mW for three, 0.08 mW for their trims | 0.49 mW for three with trims (block bench, schematic) |
| trim range at fast | 4 sigma | 3.98 sigma (step 1.45 mV, pooled sigma 5.63 mV) |
| clamp charge a cycle | 40 pC | 35 to 52 pC (clamp block bench, schematic) |
| controller at 10 mA, tt | 0.35 mW | 0.36 mW (OpenSTA, regulate run) |
| CI's whole work | 200 core-minutes | 303 core-minutes |

## 4. Run Cost

The whole circuit holds 1,002 MOSFETs, 173 in each extracted phase, and 128 MIM units and 834
capacitors in each extracted phase. The figures below are ngspice's own counts from the same CI
run, one thread a run, eight runs at a time on eight cores.

| Bench | Simulated | Time points a us | CPU (s), slow / tt / fast |
|---|---|---|---|
| regulate | 0.90 us | 72,000 to 76,000 | 2065 / 1916 / 1949 |
| startup | 0.60 us | 75,000 to 81,000 | 1460 / 1343 / 1341 |
| steady, 5 mA | 0.45 us | 69,000 to 74,000 | 1007 / 957 / 963 |
| steady, no load | 0.45 us | 57,000 | 805 (tt) |

A time point costs about 30 ms, and a simulated microsecond about 37 minutes. The whole-circuit
benches take 230 core-minutes, and the whole CI run 303 core-minutes (46 minutes of wall time on
eight cores), against 200. That does not fit CI's 120 minutes on a machine of two cores. The
first cut took 17 minutes a simulated microsecond at about 50,000 time points. The drawn phase
costs about 15% a time point, and the rest of the rise came with the controller and the
comparator changes.

The first extraction of the phase held 1,446 instances. Magic's merge
(`layout/extract_phase.tcl`) brought them to 301 (173 MOSFETs and 128 MIM units, which it does not
merge), and the idle detect of the present phase to 311.

## 5. Use

The project needs these tools on the PATH: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus
Verilog 13, Yosys with read_slang, OpenSTA (`sta`), Magic, netgen, KLayout, Python 3 with NumPy
and pytest, and the sign-off command `signoff`. The PDK is read from `$PDK_ROOT/sky130A`. Only the datasheet plot
(`scripts/plot_regulate.py`) needs matplotlib, which CI does not install. `signoff` is the project's
sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list.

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
run by `make long-runs` (six runs of more than 48 CPU minutes each), which writes
`doc/long_runs.txt`. Their record of the present design is not made yet.

## 6. Files

The project's files are arranged as shown below.

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `dcm_core` and `dcm_regulator` that join them |
| `rtl/` | the controller, its d_cosim wrapper, clock gate, synthesis and timing scripts |
| `layout/` | the Magic scripts that draw and extract the phase, its make file and its picture |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `blocks/` |
| `scripts/` | measurement of ripple, median, power and settling, and the controller's power |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | pytest tests of the scripts, their inputs (`cases/`), the controller's Icarus tests and the planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures and crossed corners |
