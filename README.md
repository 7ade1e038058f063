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
binary search.

## 1. Block Diagram

The analog blocks are hand-written SPICE under `ip/`, and the controller is SystemVerilog under
`rtl/`, run inside ngspice through d_cosim (Icarus).

```
 VIN ─┬──────────────────────────────────────────────────────────────────────┐
      │                                                                      │
 CLK ─► dcm_clock_buffer ─┬─ clk_ctrl ─► dcm_controller ─ phase_clk[3:0] ─► dcm_phase x4 ─┬─ VOUT
                          │                 ▲    │     └─ word[15:0] ───►  (cells, NOG,   │
                          └─ clk_cmp ─┐     │    └─ trim, cal              latch, drivers)│
 VREF, VREFL, VREFH ──► dcm_comparator x3 ─┴─ decisions ─► dcm_clamp ◄── enables ────────┤
                              ▲                                                          │
 VOUT ────────────────────────┘          dcm_bias ─► comparator trims, clamp mirror      │
```

## 2. Results

The table below gives the figures of the whole circuit on transistors (schematic, with junction
areas and estimated wire loads). Each figure names the run that made it. The limits are the
specification's. Rows that are not yet met are listed in `signoff/pending`.

The figures come from the CI run of commit 1a30c19 (`bash .ci/run` on a clean clone, 2026-12-20,
`signoff run signoff/regulator.toml`, verdict SIGNOFF OPEN). Every figure is from the schematic
of every block (no layout is drawn yet), with the controller as RTL in d_cosim. The offset rows
give the range of 10 fixed-seed mismatch samples at each corner.

| Row | Limit | slow | tt | fast | Unit |
|---|---|---|---|---|---|
| median_1ma | -10 to 10 | 4.65 | 0.68 | 1.19 | mV |
| median_10ma | -10 to 10 | -0.28 | -1.36 | -0.74 | mV |
| ripple_10ma | at most 40 | 7.6 | 9.7 | 19.8 | mV |
| efficiency_10ma | at least 50 | 65.6 | 63.4 | 60.8 | % |
| undershoot | at most 80 | 37.9 | 32.4 | 38.2 | mV |
| overshoot | at most 90 | 32.7 | 34.4 | 40.0 | mV |
| loop_stability (overrides) | 0 | 0 | 0 | 0 | cycles |
| ripple_10ma_stretch | at most 20 (tt) | | 9.7 | | mV |
| efficiency_10ma_stretch | at least 60 (tt) | | 63.4 | | % |
| function (5 mA) | -10 to 10 | 0.90 | -2.72 | 2.00 | mV |
| noload_power | at most 1.0 (tt) | | 0.938 | | mW |
| startup | at most 1000 | 340 | 320 | 275 | ns |
| bias_startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | |
| offset_target | -2 to 2 | -0.95 to 1.05 | -0.91 to 0.85 | -1.15 to 1.86 | mV |
| offset_lower | -2 to 2 | -0.96 to 0.80 | -0.43 to 1.08 | -0.89 to 1.86 | mV |
| offset_upper | -2 to 2 | -0.97 to 1.03 | -0.92 to 0.83 | -1.64 to 1.36 | mV |
| logic_bench, logic_reset | 0 | | 0, 0 | | |
| clamp_off_en_low (own row) | at most 1 | 0.0000003 | 0.0000065 | 0.0098 | uA |
| clamp_source, clamp_sink (own rows) | 6 to 10 | 7.2, 9.4 | 7.9, 9.6 | 8.0, 9.6 | mA |

The offsets before calibration are reported only: their worst 3-sigma spread is 16.0 mV (target),
12.5 mV (lower) and 15.9 mV (upper). The controller's share of the input power is OpenSTA's estimate
from the run's own activity (0.20 mW at no load, 0.32 mW at 10 mA and tt), because the controller
is RTL and its supply current is not simulated.

The rows of the stock flow (violations and slacks) and the model's agreement with the transistors
are not measured yet, and stand in `signoff/pending` with the parts that are not built.

The regulate bench at each corner is plotted below (`scripts/plot_regulate.py` made it from the
same run): 1 mA, a step to 10 mA at 350 ns and back to 1 mA at 750 ns. The dotted lines are the
target and the window thresholds.

![regulate bench](doc/regulate.png)

## 3. Departures From the Plan

The design follows the plan in its blocks, ports and timing, with the departures below. The reasons
are given in `doc/failures.rst`.

- The comparators are not StrongARM stacks. A PMOS-input StrongARM needs one PMOS threshold (0.95
  to 1.1 V at the slow corner) between its tail and the 0.7 V inputs, and VIN leaves only 1.01 V.
  Each comparator is a PMOS input pair on a static 50 uA tail followed by an NMOS-input dynamic
  latch and an SR latch.
- For four cycles after an override ends, no code steps against it. Without this the codes stepped
  down while an override's charge held VOUT above target, and the overrides went on carrying half
  of the load.
- The d_cosim wrapper of the controller has two output ports of at most 32 bits, because ngspice's
  Icarus interface hangs on a wider one.

The block budgets below are not met yet. None of them is a row of the specification.

| Budget | Plan | Measured (block bench, schematic) |
|---|---|---|
| comparator decision after its clock edge, slow | 1.5 ns | 1.58 to 1.68 ns with 2 mV overdrive |
| comparator trim step | 1.0 to 1.5 mV | 0.99 (slow), 1.17 (tt), 1.51 to 2.1 mV (fast) |
| pre-calibration offset sigma | 4 mV | 4.3 to 7 mV |
| clamp charge a cycle | 40 pC | 35 to 41 pC source, 47 to 50 pC sink |
| phase clocks and latches at no load | 0.06 mW | 0.15 mW (four phases at code 0) |
| controller setup slack, unplaced netlist, ss Liberty | 0 ns | -0.45 ns on the decision-to-word path |

At 5 mA the loop rings with a period of about 100 ns. In the steady run at the fast corner the
output spans about 665 to 717 mV, so the median meets its row but the band at mid-load is wider
than at 10 mA. No row of the specification bounds the band at 5 mA.

## 4. Run Cost

The whole circuit holds 953 MOSFETs (four phases of 173, three comparators of 69, the clamp of 31,
the bias of 11, the clock buffer of 8 and the READY buffer of 4). The figures below are ngspice's
own counts from the same CI run, one thread a run, eight runs at a time on eight cores.

| Bench | Simulated | Time points a us | CPU (s), slow / tt / fast |
|---|---|---|---|
| regulate | 0.90 us | 47,000 to 52,000 | 998 / 896 / 909 |
| startup | 0.80 us | 48,000 to 54,000 | 817 / 734 / 756 |
| steady, 5 mA | 0.45 us | 46,000 to 51,000 | 497 / 490 / 446 |
| steady, no load | 0.45 us | 42,000 | 419 (tt) |

A time point of the whole circuit costs about 20 ms (21 us a MOSFET), and a simulated
microsecond about 17 minutes. The whole-circuit benches take 116 core-minutes, and the 30 offset
runs about 30 more, against 200. The whole CI run (build, tests and sign-off) took 21 minutes of
wall time on eight cores.

The first whole-circuit run (the steady bench at tt with ngspice's default solver) took 28 ms a
time point at 61,000 time points a microsecond, about 28 minutes a simulated microsecond, and
did not finish. KLU halved the cost of a time point, and the benches let the step grow to 100 ps
between edges (`doc/failures.rst`, 2.1).

## 5. Use

The project needs these tools on the PATH: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus
Verilog 13, Yosys with read_slang, OpenSTA (`sta`), Python 3 with NumPy and pytest, and the
sign-off command `signoff`. The PDK is read from `$PDK_ROOT/sky130A`. Only the datasheet plot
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

## 6. Files

The project's files are arranged as shown below.

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `dcm_core` and `dcm_regulator` that join them |
| `rtl/` | the controller, its d_cosim wrapper, clock gate and synthesis script |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `blocks/` |
| `scripts/` | measurement of ripple, median, power and settling, and the controller's power |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the scripts and the controller's Icarus tests |
| `doc/` | datasheet, design review and design failures |
