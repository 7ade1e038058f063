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

RESULTS_TABLE

## 3. Run Cost

The first whole-circuit run set the simulation budget. Its figures are given below.

COST_TABLE

## 4. Use

The project needs these tools on the PATH: ngspice 45 (with d_cosim and Icarus's ivlng), Icarus
Verilog 13, Yosys with read_slang, OpenSTA (`sta`), Python 3 with NumPy and pytest, and the
sign-off command `signoff`. The PDK is read from `$PDK_ROOT/sky130A`. `signoff` is the project's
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

## 5. Files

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
