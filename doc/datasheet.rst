.. ------------------------------------------------------------------------------
.. datasheet.rst  --  DCM 2:1 switched-capacitor regulator
.. ------------------------------------------------------------------------------

DCM 2:1 Switched-Capacitor Regulator
====================================

1. Description
--------------

The regulator converts a 1.71 to 1.89 V supply to 0.7 V for 1 to 10 mA of digital load. It is a
fully integrated 2:1 series-parallel converter with four phases, staggered by 5 ns and switched at
50 MHz from a 200 MHz master clock. Each phase holds four binary-weighted cells of 1, 2, 4 and 8
capacitor units (about 10.7 pF of MIM each). A disabled cell stays in its parallel state, so it
moves no charge and draws no gate drive. A phase with all four cells disabled also stops its
non-overlap clocks, and only its word latch keeps switching.

The output is regulated by dithered capacitance modulation, in the manner of the flying-capacitance
dithering of "A Fully-Integrated 40-Phase Flying-Capacitance-Dithered Switched-Capacitor Voltage
Regulator with 6mV Output Ripple" (Bang et al., section "Proposed Technique"). Each phase keeps its
own 4-bit code. At its turn the code steps by one on the target comparator's decision, and the
word that the phase latches is its code stepped by the decision of half a cycle earlier. Charge
therefore arrives in packets of one capacitor unit every 5 ns. Outside the window of 0.675 to
0.725 V the phase that turns takes full scale or zero, and a push-pull shunt clamp fires. For four
master cycles after an override ends, the opposite override and clamp are blanked. No code steps
up for four cycles after a zero override, and none steps down for eight after a full-scale one. Note that nothing holds the four codes together, so in steady state
two phases can carry the load at a 10 ns rhythm.

At enable, each comparator's signal input is shorted to its reference and its 5-bit offset trim
is found by binary search, all three at once, in eleven master cycles. READY rises one cycle
after the inputs reconnect.

2. Pins
-------

The pins of the IP are listed below. Logic levels are VIN and VSS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN, VSS
     - supply
     - 1.71 to 1.89 V and ground
   * - VOUT
     - output
     - 0.7 V, 1 to 10 mA, on 2 nF of external decoupling
   * - CLK
     - input
     - 200 MHz master clock
   * - EN
     - input
     - low clears READY and turns the clamp off at once, parks every cell phase by phase, then
       resets the controller
   * - VREF, VREFL, VREFH
     - input
     - 0.700, 0.675 and 0.725 V, each with 20 pF of decoupling inside
   * - READY
     - output
     - calibration finished, modulation running

3. Operating Conditions
-----------------------

The IP is specified over the conditions below, and signed off at the three corners that follow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Ambient
     - -40 to 85 C
   * - Load
     - 1 to 10 mA, steps with 10 ns edges
   * - Output decoupling
     - 2 nF of nfet_01v8 gate capacitance outside, 2 nF inside
   * - EN low after power-up
     - at least eight cycles of CLK (40 ns), with CLK running, before EN rises
   * - CLK before EN
     - running, or standing high, for 2 us before EN rises, because the comparators' trim
       reference settles in about 1 us after a reset that follows a long evaluation

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.71 V
     - -40 C
     - low
   * - fast
     - ff
     - 1.89 V
     - 85 C
     - high

4. Performance
--------------

The measured performance over the three corners, with the run that made each figure, is the
results table of the README (section 2). Every whole-circuit figure there comes from the
extracted phase in all four instances, with the other blocks as schematics with junction areas
and estimated wire loads, on the specification's 2 nF bench capacitor. The figures of the
regulate bench are plotted below, from the CI run that the README names.

.. image:: regulate.png
   :alt: VOUT and load current of the regulate bench at slow, tt and fast

5. Blocks
---------

Each analog block is one SPICE subcircuit under ``ip/``. Their contents and device counts are given
below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - MOSFETs
   * - dcm_phase
     - enable latch, idle detect, non-overlap generator, gating, tapered drivers, four cells,
       0.5 nF decap
     - 183
   * - dcm_sc_cell
     - flying MIM capacitor and switches S1 to S4, sized to 12 ohm at full code and slow
     - 4
   * - dcm_comparator
     - PMOS-input pair on a static tail, dynamic latch, SR latch and output buffer, 5-bit trim,
       20 pF reference cap
     - 73
   * - dcm_bias
     - constant-gm beta multiplier on res_high_po with start-up, three 10 uA sinks, and the
       clamp's reference mixed with a current that falls with temperature
     - 16
   * - dcm_clamp
     - 8 mA source and sink mirrored from the bias, gated by EN, READY and blanking
     - 31
   * - dcm_clock_buffer
     - CLK buffer, comparator clock (inverted) and controller clock
     - 8
   * - dcm_clock_delay
     - long-channel delay of each phase clock, so the word latch closes after the word settles
     - 8

The whole circuit holds 1,042 MOSFETs (four phases, three comparators, four clock delays, the
clamp, the bias, the clock buffer and a READY buffer of 4). The controller is SystemVerilog under ``rtl/`` (see
``rtl/README.md``) and runs in ngspice through d_cosim.

6. Layout
---------

One phase is drawn by ``layout/dcm_phase.tcl`` in Magic from the kit's device generators and
extracted by ``layout/extract_phase.tcl`` with Magic's parallel-device merge, capacitance only.
The extracted phase replaces the schematic in all four instances of every whole-circuit bench.
Its main figures are given below (``signoff run signoff/dcm_phase.toml``).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - about 837 x 324 um (271,039 um2 of bounding box)
   * - MIM array
     - 16 x 8 units of 25.7 um at 28.9 x 27.4 um pitch, 8 dummies, each binary group
       common-centroid, over the phase's 0.5 nF of nfet decap
   * - Devices after merging
     - 183 MOSFETs and 128 MIM units
   * - Extracted wiring capacitance
     - 21.7 pF
   * - Checks
     - Magic's full DRC, the kit's KLayout deck and LVS with netgen are clean

The bottom plates carry about 110 fF a unit (8% of the unit, against the 2% that the schematic
assumed), which costs the phase about six points of efficiency against its schematic. The phase
bench gives 66.1, 67.4 and 66.2% at slow, tt and fast on the extracted phase. The clock lines of
the phase each run in a band of their own, and the four word latches sit beside the latch gate,
so that only the static hold nets cross the transistor row.

.. image:: dcm_phase_layout.png
   :alt: the drawn phase

