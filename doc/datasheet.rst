.. ------------------------------------------------------------------------------
.. datasheet.rst  --  DCM 2:1 switched-capacitor regulator
.. ------------------------------------------------------------------------------

DCM 2:1 Switched-Capacitor Regulator
====================================

1. Description
--------------

The regulator converts a 1.71 to 1.89 V supply to 0.7 V for 1 to 10 mA of digital load, fully
integrated on SKY130. It is a 2:1 series-parallel converter with four phases, staggered by 5 ns
and switched at 50 MHz from a 200 MHz master clock. Each phase holds four binary-weighted cells
of 1, 2, 4 and 8 MIM capacitor units (about 10.7 pF each). A disabled cell rests in its parallel
state, so it moves no charge and draws no gate drive, and a phase with all four cells disabled
also stops its non-overlap clocks.

The output is regulated by dithered capacitance modulation, in the manner of the
flying-capacitance dithering of "A Fully-Integrated 40-Phase Flying-Capacitance-Dithered
Switched-Capacitor Voltage Regulator with 6mV Output Ripple" (Bang et al., section "Proposed
Technique"). The four phases share one total code, which moves by one capacitor unit a cycle on
the decision of the target comparator and is spread evenly over them. Outside the window of
0.675 to 0.725 V one phase a crossing is forced to full scale or zero, and a push-pull shunt
clamp is armed. At enable, each comparator's offset is trimmed by a 5-bit binary search.

The blocks and their connections are shown below. The analog blocks are SPICE subcircuits under
``ip/``, and the controller is SystemVerilog under ``rtl/``.

::

   VIN ─┬────────────────────────────────────────────────────────────────────────────┐
        │                                                                            │
   CLK ─► dcm_clock_buffer ─┬─ clk_ctrl ─► dcm_controller ─ phase_clk[3:0] ─► dcm_clock_delay x4 ─► dcm_phase x4 ─┬─ VOUT
                            │                 ▲    │     └─ word[15:0] ──────────────────────────►              │
                            └─ clk_cmp ─┐     │    └─ trim, cal                                                  │
   VREF, VREFL, VREFH ──► dcm_comparator x3 ─┴─ decisions ─► dcm_clamp ◄── enables ────────────────────────────┤
                                ▲                                                                             │
   VOUT ────────────────────────┘          dcm_bias ─► comparator trims, clamp mirror                         │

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
     - 0.7 V, 1 to 10 mA, on 2 nF of decoupling outside the IP
   * - CLK
     - input
     - 200 MHz master clock
   * - EN
     - input
     - high runs the regulator; low clears READY and the clamp at once, parks every cell
       phase by phase, then resets the controller
   * - VREF, VREFL, VREFH
     - input
     - 0.700, 0.675 and 0.725 V, each with 20 pF of decoupling inside
   * - READY
     - output
     - calibration finished, modulation running

3. Operating Conditions
-----------------------

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VIN
     - 1.71 to 1.89 V
   * - Ambient
     - -40 to 85 C
   * - Load
     - 1 to 10 mA, steps with 10 ns edges
   * - Output decoupling
     - 2 nF outside the IP (nfet_01v8 gate capacitance), 2 nF inside
   * - CLK
     - 200 MHz, running, or standing high, for 2 us before EN rises, because the comparators'
       trim reference settles in about 1 us after a reset that follows a long evaluation
   * - EN low after power-up
     - at least eight cycles of CLK (40 ns) with CLK running, before EN rises
   * - EN low for a new calibration
     - at least eight cycles of CLK; a dip of less than four cycles parks the phases and
       resumes without a new calibration

It is signed off at the three corners below.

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

4. Electrical Characteristics
-----------------------------

The table below gives every row of the specification at each corner, from the CI run of commit
5e59d82 (``bash .ci/run`` on a clean clone, ``signoff run signoff/regulator.toml`` and
``signoff/dcm_phase.toml``). Whole-circuit figures come from the extracted phase in all four
instances, with every other analog block as its schematic with junction areas and estimated
wire loads, and the controller as RTL in d_cosim. The controller's power in the efficiency and
no-load rows is OpenSTA's estimate on the routed netlist with its parasitics, from the run's own
activity. Rows marked model come from the real-number model. The offset rows give the range of
10 fixed-seed mismatch samples a corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 8 18

   * - Parameter
     - Limit
     - slow
     - tt
     - fast
     - Unit
     - Source
   * - Median output error, 1 mA (median_1ma)
     - -10 to 10
     - -0.10
     - 1.84
     - 3.63
     - mV
     - regulate bench
   * - Median output error, 10 mA (median_10ma)
     - -10 to 10
     - 0.51
     - 1.68
     - 1.96
     - mV
     - regulate bench
   * - Ripple at 10 mA, 1% to 99% band (ripple_10ma)
     - at most 40
     - 12.0
     - 16.3
     - 17.8
     - mV
     - regulate bench
   * - Efficiency at 10 mA (efficiency_10ma)
     - at least 50
     - 56.1
     - 54.7
     - 52.8
     - %
     - regulate bench
   * - Undershoot, 1 to 10 mA step (undershoot)
     - at most 80
     - 38.7
     - 31.1
     - 36.2
     - mV
     - regulate bench
   * - Overshoot, 10 to 1 mA step (overshoot)
     - at most 90
     - 46.5
     - 41.0
     - 26.6
     - mV
     - regulate bench
   * - Steady override cycles (loop_stability)
     - 0
     - 0
     - 0
     - 0
     - cycles
     - regulate bench
   * - Ripple at 10 mA, stretch (ripple_10ma_stretch)
     - at most 20 at tt
     -
     - 16.3, met
     -
     - mV
     - regulate bench
   * - Efficiency at 10 mA, stretch (efficiency_10ma_stretch)
     - at least 60 at tt
     -
     - 54.7, missed
     -
     - %
     - regulate bench
   * - Median output error, 5 mA (function, function_tt)
     - -10 to 10
     - 0.61
     - -1.72
     - 0.19
     - mV
     - steady bench
   * - Input power, no load (noload_power)
     - at most 1.0 at tt
     -
     - 1.108, missed (0.802 from the pins, 0.306 controller)
     -
     - mW
     - steady bench
   * - Start-up, EN to settled (startup)
     - at most 1000
     - 275
     - 335
     - 310
     - ns
     - start-up bench
   * - Bias start-up (bias_startup)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     -
     - bias bench
   * - Offset after calibration, target, lower, upper (offset_*)
     - -2 to 2
     - -1.08 to 1.16
     - -0.80 to 0.71
     - -0.79 to 0.72
     - mV
     - offset bench, 10 samples
   * - Offset before calibration, 3 sigma of 10 samples (precal_offset_*)
     - reported
     - -15.0 to 13.8
     - -16.3 to 13.5
     - -17.6 to 13.3
     - mV
     - offset bench, 10 samples
   * - Transistor ripple for the model's agreement (ripple_10ma_at_*)
     - reported
     - 12.0
     - 16.3
     - 17.8
     - mV
     - regulate bench
   * - Model ripple at 10 mA (model_ripple_10ma_*), model
     - within 25% of the transistors' (goal)
     - 12.4 (+2.6%)
     - 18.1 (+11.1%)
     - 16.1 (-9.9%)
     - mV
     - model bench
   * - Controller bench failures, reset test unknowns (logic_bench, logic_reset)
     - 0
     -
     - 0, 0
     -
     -
     - controller bench
   * - Routed violations (flow_violations)
     - 0
     -
     - 0
     -
     -
     - flow bench
   * - Setup and hold slack at the slow library (setup_slack_slow, hold_slack_slow)
     - at least 0
     - 0.170, 0.395
     -
     -
     - ns
     - flow bench
   * - Setup and hold slack at the fast library (setup_slack_fast, hold_slack_fast)
     - at least 0
     -
     -
     - 1.042, 0.095
     - ns
     - flow bench
   * - Phase efficiency at full code (phase_efficiency, dcm_phase)
     - at least 50
     - 66.1
     - 67.4
     - 66.2
     - %
     - phase bench, extracted phase

The undershoot and overshoot rows are taken at one step instant of the regulate bench (1 to
10 mA at 450 ns, 10 to 1 mA at 800 ns). A step that lands elsewhere against CLK can give a
larger figure.

The controller's estimate is 1.01, 1.06 and 1.32 mW at 10 mA (slow, tt, fast) and 0.31 mW with
no load. The project's own rows (code spread, settling before each step, READY peak, bands at 1
and 5 mA, clamp currents over supply and temperature, latch close, model windows) are listed with
their figures in the README.

5. Loop and Law
---------------

The controller keeps one total code N from 0 to 60. Phase p's code is the integer part of
(N + p) / 4, so the four codes sum to N and never differ by more than one. The word that a phase
latches at its turn sets which of its four cells switch. The law's constants are listed below.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Action
   * - step of N
     - 1 unit a cycle
     - up on a decision below target, down above it; N stops at 0 and 60
   * - KP
     - 1 unit
     - added to the turning phase's word in the direction of the decision, not kept in N
   * - forced phase
     - one a crossing
     - the turning phase takes full scale below 0.675 V or zero above 0.725 V
   * - FORCE_HOLD
     - 3 cycles
     - the forced side is held off, and KP and the clamp held back, until the forced packet
       has been sampled
   * - OVERRIDE_STEP
     - 2 units
     - an override moves N this much further towards the load
   * - BLANK_CYCLES
     - 4 cycles
     - the opposite override and clamp are blanked after a crossing

A clamp side is armed only once the crossing's forced packet has been seen and the output is
still outside the window. The law was chosen on the real-number model of ``model/``, which runs
the controller itself around four phases of sixteen flying-capacitor states, three sampled
comparators and the clamp, with parameters from block runs of the extracted phase at each
corner. A law was accepted only where every load from 1 to 10 mA at every corner held its band
from two start voltages, with the switching instants moved by 1 ns either way and the unit
charge by 15% (``doc/model_records.txt``, ``doc/design_review.rst`` section 4). The model's
ripple at 10 mA stands beside the transistors' as a row of section 4.

The plot below gives the model's ripple from 1 to 10 mA at each corner, with the transistor
points at 10 mA. The model prints no efficiency, so its efficiency panel shows only the lossless
2:1 ceiling (2 VOUT / VIN). The model lines come from ``make datasheet-plots`` on commit 47b39ec,
and the markers from the CI run of section 4.

.. image:: ripple_efficiency.png
   :alt: ripple and efficiency against load, model and transistors

The load steps of the regulate bench at tt are shown below (transistors, extracted phase,
controller as RTL, ``make datasheet-plots`` on commit 47b39ec).

.. image:: load_step.png
   :alt: VOUT and load current around the 1 to 10 mA and 10 to 1 mA steps at tt

The start-up from EN with VOUT at 0 and a 70 ohm load is shown below (start-up bench at tt,
transistors, extracted phase, same run). READY rises 79 ns after EN, and every 100 ns median
lies within 10 mV of target from 335 ns.

.. image:: startup.png
   :alt: VOUT and READY from EN at tt

6. Calibration
--------------

At enable each comparator's signal input is shorted to its reference, and its 5-bit
current-steering trim is found by binary search, all three at once, two cycles a bit, in eleven
master cycles. The search ends on the highest code that still decides below, so each threshold
ends between 0 and 1 step above its reference. READY rises one cycle after the inputs
reconnect. The trim step and reach at each corner are listed below, from hand runs of
``comparator_trim.sp`` on the comparator of commit 5e59d82 (schematic), with the offset bench's
10 samples of ``model/offset_statistics.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Reach about code 16
     - Pre-calibration offset, mean and sd (lower comparator)
   * - slow
     - 1.41 mV
     - -22.8 to +20.9 mV
     - -2.5 and 3.9 mV
   * - tt
     - 1.41 mV
     - -22.6 to +21.1 mV
     - -3.0 and 4.4 mV
   * - fast
     - 1.44 mV
     - -23.1 to +21.6 mV
     - -3.0 and 4.9 mV

Every comparator's mean -+ 4 sd lies inside the reach at every corner, with 0.6 mV to spare
at fast. The histogram below gives the offsets before and after calibration over 1,000
fixed-seed draws a corner of the pre-calibration trip points (``model/calibration.py``, seed 1,
commit 47b39ec, model). No trim saturates, and no calibrated trip point lies beyond 2 mV
(``doc/model_records.txt``).

.. image:: offset_histogram.png
   :alt: comparator offsets before and after calibration, model

The comparator's input-referred noise is an estimate from ngspice's ``.noise`` on one held state
of the integrating first stage, because ngspice's devices are silent in a transient
(``benches/blocks/comparator_noise.sp``, schematic, hand runs on the comparator of commit
5e59d82). It is listed below, with the
integration time that sets its bandwidth (1 / (2 T_int)).

.. list-table::
   :header-rows: 1

   * - Corner
     - Integration time
     - Input-referred noise, estimate
   * - slow
     - 1.11 ns
     - 215 uV rms
   * - tt
     - 0.77 ns
     - 264 uV rms
   * - fast
     - 0.61 ns
     - 336 uV rms

The input pair gives most of it. The estimate leaves out the reset noise of the integrating
nodes and the second stage, and their leak would raise it by about 10%.

7. Controller Timing
--------------------

The controller runs at 200 MHz. Phases switch on rising edges of CLK and the comparators decide
after falling edges, and each phase clock passes ``dcm_clock_delay``, so the word latch of a
phase closes after its word has settled. The constraints are measured figures of the analog
blocks, listed below (``rtl/dcm_controller.sdc``).

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Source
   * - clock period, uncertainty
     - 5.0 ns, 0.1 ns
     - CLK
   * - decision after the falling edge (input delay)
     - 1.25 to 2.08 ns, 0.30 ns slew
     - comparator delay bench (2.22 ns at slow, 1.48 ns at fast, less the clock buffer)
   * - word latch close after the phase clock (output credit)
     - 1.33 to 2.20 ns
     - clock_delay bench on the extracted phase (2.06 ns at slow, 1.35 ns at fast)
   * - derate
     - 5%
     - late 1.05, early 0.95

The controller goes through the kit's stock OpenROAD flow (``flow/run.sh``) for sky130hd, with
repair at the slow and fast libraries together. Each library corner is then timed alone on the
routed design's own extraction. The results of the flow's run in the sign-off run of section 4
are given below.

.. list-table::
   :header-rows: 1

   * - Library, parasitics
     - Setup slack
     - Hold slack
   * - ss_n40C_1v76, maximum RC
     - +0.170 ns
     - +0.395 ns
   * - ff_n40C_1v95, minimum RC
     - +1.042 ns
     - +0.095 ns

The worst setup path is a decision to a word. The router left no DRC or antenna violation and
no open net, and the kit's KLayout deck (front end, back end and grid) finds no violation in the
flow's GDS. The phase clocks leave the routed controller 1.51 to 1.63 ns after the clock edge
at slow, and the words 1.41 to 1.48 ns after their decision.

Every whole-circuit bench runs the controller as RTL in d_cosim. ``make regulate-routed`` runs
the regulate bench at slow on the routed netlist instead, with each output's routed delay at slow
as a digital delay in the deck, beside the same bench on the RTL. The routed netlist runs with
unit delays of 1 ps, because Icarus inside d_cosim cannot hold events ahead of ngspice's time
(``doc/failures.rst`` 8.4), and the RTL beside it gave the same outputs throughout. Its main
figures are listed below (``doc/regulate_routed.txt``, commit 47b39ec, extracted phase), with
the undershoot and overshoot taken at the same step instants as in section 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - Routed
     - Unit
   * - median error at 1 mA and 10 mA
     - -0.10, 0.51
     - 1.29, -0.49
     - mV
   * - ripple at 10 mA
     - 12.0
     - 17.1
     - mV
   * - efficiency at 10 mA
     - 56.1
     - 54.8
     - %
   * - undershoot, overshoot
     - 38.7, 46.5
     - 45.8, 49.4
     - mV
   * - steady overrides, code spread
     - 0, 1
     - 0, 1
     -
   * - READY peak
     - 11.5
     - 11.3
     - mV
   * - settled before the 1 mA and 10 mA steps
     - 37, 15
     - 39, 5
     - ns

The loop holds every row with the routed delays, and the ripple at 10 mA and the undershoot
grow. With the routed delays the phases switch about 1.6 ns later against the comparators'
sample than with the RTL, a shift that the RTL runs and the model leave out, so the model's
ripple at slow stands against the RTL runs.

8. Layout and Area
------------------

One phase is drawn by ``layout/dcm_phase.tcl`` in Magic from the kit's device generators and
extracted with Magic's parallel-device merge, capacitance only. The extracted phase replaces the
schematic in all four instances of every whole-circuit bench. Its figures are listed below
(``signoff run signoff/dcm_phase.toml`` in the CI run of section 4, SIGNOFF PASS, extracted
layout).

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

The bottom plates carry about 110 fF a unit (8% of the unit), which costs the phase about six
points of efficiency against its schematic. The phase bench gives 66.1, 67.4 and 66.2% at slow,
tt and fast on the extracted phase.

.. image:: dcm_phase_layout.png
   :alt: the drawn phase

The routed controller is 131.7 x 131.7 um (17,340 um2), with 786 cells in 7,597 um2 (46%
utilization), from the stock flow of the same run. The other analog blocks are not drawn. The area of the IP is given below, with the
undrawn blocks estimated from their devices.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - four phases
     - 1.084 mm2
     - drawn phase, four times
   * - controller
     - 0.017 mm2
     - stock flow's die
   * - comparators, bias, clamp, clock buffer, clock delays
     - not drawn
     - schematics; the three comparators' 20 pF reference capacitors alone take about
       0.03 mm2 of MIM
   * - output decoupling inside (2 nF)
     - not drawn
     - the phases hold 0.5 nF each under their MIM arrays

9. Departures
-------------

The design departs from the plan and the specification in the points below. Each reason is
given in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1

   * - Departure
     - Reason
   * - No-load power over 1.0 mW with the routed controller
     - the stock flow's clock tree and the clock pins of the ten clock gates bring the
       controller's estimate to 0.31 mW at tt (8.3)
   * - Pre-calibration offset sd of 3.8 to 4.9 mV, over the plan's 4 mV
     - the trim reaches 4 sigma at every corner with a step made flat over the corners, which
       reaches 1.59 mV at the crossed corner ss, 1.71 V, 85 C (3.19, 3.20)
   * - Comparators are a static-tail input pair with a dynamic latch, not StrongARM stacks
     - a StrongARM of the same input area had trim steps that ran backwards and drew about
       62 uW more a comparator
   * - Comparator decision at slow about 2.2 ns, over the plan's 1.5 ns
     - the input pair is sized for offset; the word path holds it at +0.17 ns after routing
   * - Efficiency at 10 mA under the 60% stretch at tt
     - bottom-plate charge of the drawn MIM array (5.6) and the controller's power (7.4)
   * - Opposite-side blanking kept with no reason shown in a model run
     - removing it was not repeated on the law's record and the transistors (7.9)
   * - Controller at 10 mA over the plan's 0.35 mW
     - every cycle moves N, its flags and one phase's outcomes (7.4), and the routed tree adds
       to it (8.3)
   * - d_cosim wrapper with two output ports
     - ngspice's Icarus interface hangs on a port wider than 32 bits (4.1)
