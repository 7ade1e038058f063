.. ------------------------------------------------------------------------------
.. failures.rst  --  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design Failures
===============

Each entry gives a failure that a run showed (or, where marked, that analysis showed before any
run), its cause and its fix.

1. Power Stage
--------------

1.1 Dead time over 400 ps
   At tt the dead time at the switch gates was 358 to 449 ps, and 463 to 607 ps at slow (phase
   bench). Cause: long-channel (L = 0.5 um) feedback inverters in the non-overlap generator on top
   of the three-stage buffer. Fix: minimum-length feedback inverters, which give 175 to 328 ps over
   the three corners.

1.2 S1 ahead of S2
   The series PMOS S1 turned on about 80 ps before S2, so the fast corner's dead time fell to
   166 ps (phase bench). Cause: the S1 branch of the series driver is one stage shorter. Fix: the S1
   branch tapers at a ratio of 8, and the fast-corner minimum is 175 ps.

1.3 Enable latch open during the series state (found by analysis)
   A latch that is transparent on a low phase clock alone opens while phi1 is still high, so a new
   word could switch a cell with no dead time. Fix: the latch passes only while the clock is low
   and phi2 is high.

1.4 Capacitor corner not applied in block benches
   A ``.param`` placed after the kit's ``.lib`` did not move the MIM capacitance, so the slow
   block bench ran with typical capacitors. Cause: the kit's section sets the passive parameters
   itself. Fix: the slow and fast block benches load the kit's parameter files for low and high
   passives directly (9.45 pF a unit at slow).

2. Whole Circuit
----------------

2.1 Whole-circuit run too slow with the default solver
   The first steady run at tt did not finish 450 ns in 15 minutes. A 40 ns slice took 28 ms a
   time point with 61,000 time points a microsecond. Cause: ngspice's default sparse solver on
   about 900 MOSFETs. Fix: ``klu`` in the simulator options halves the cost of a time point, and
   the benches let the step grow to 100 ps between edges.

2.2 Override-fed limit cycle at 5 mA
   In the first steady run at tt and 5 mA the output rang from 673 to 721 mV (41 mV band). The
   output had fallen to 572 mV during calibration, and after that every full-scale override,
   with the clamp, lifted VOUT by about 45 mV. While VOUT sat above target the codes stepped
   down, so they never reached the load and the overrides carried half of the charge. Fix: a
   code does not step against an override while the opposite side is blanked (no step down
   after full scale, no step up after zero). The band at 5 mA fell to 30 mV, and the regulate
   bench at tt then had no override in its steady windows.

2.3 CI's spice work over its budget
   The first whole run of the sign-off, with eight runs sharing the machine, took 162
   core-minutes in the whole-circuit benches and about 60 in the 30 offset runs, against 200. Fix:
   the pre-calibration ramp of the offset bench was cut from 240 to 120 ns (a reported figure
   only). The start-up and steady runs were cut to 0.6 and 0.40 us at first, but the shorter
   steady run left the ringing at 5 mA and the fast corner in its window (median -8.0 mV), and the
   CI run showed the whole-circuit benches at 94 core-minutes, so both are back at 0.8 and 0.45 us.

2.4 Pre-calibration trip point outside the shortened ramp
   In the first CI run after that cut, one fast sample found no pre-calibration trip point of the
   upper comparator, so its calibrated figures were void too. Cause: the shortened ramp was only
   looked at from -10 mV. Fix: the ramp runs from -25 to +25 mV (2.1 mV a decision) and is read
   from its start.

2.5 Truncation-error tolerance cut by the digital bridges
   Looser simulator options moved no time point count, and the run logs showed why: with XSPICE
   devices in a deck, ngspice cuts trtol to 1 whatever the options say. Fix: the whole-circuit
   benches set xtrtol to 2, which saved 18% of CPU on the regulate and startup runs at tt and moved
   no figure by more than 0.03 mV or 0.02 points. At 3 to 7 one marginal decision went the other
   way within 200 to 380 ns and the runs parted from the reference, which a steady run at half the
   relative tolerance had matched in every code step and within 0.02 mV, so the larger values were
   not kept. Note that at 2 the regulate run at fast fell into the override-fed cycle of 4.16,
   which the run at 1 had escaped, so xtrtol moves which side of that bistable loop a run lands on.

2.6 Offset bench with larger time steps
   To cut CI's cost, the offset bench was run with a 100 ps instead of a 20 ps print step (which
   also caps ngspice's step) and xtrtol 2 (``signoff sim ... offset``, all 30 samples). The time
   points fell from 28,100 to 13,000 a run and the CPU by about 45%, and the pre-calibration trip
   points moved by at most 0.02 mV, but 17 of the 90 calibrated offsets ended beyond 1.5 mV and 8
   beyond the 2 mV limit (-2.53 mV worst), against none beyond 1.5 mV at 20 ps in the CI run of
   8230f29. Cause: the calibration's last decisions are taken within a step of the trip point,
   and the coarser steps changed how the latch regenerates from such small inputs. Not kept: the
   bench stays at xtrtol 1. A 40 ps step with xtrtol 1 was then run on all 30 samples, with the
   run ending at 415 ns on the same sweep line: no calibrated offset moved by more than 0.032 mV,
   no trim code moved, and one pre-calibration trip point at fast moved by one decision
   (-0.77 to -2.81 mV, as at 30 ps). The time points fell by a third, and this step is kept.

2.7 Results at fast changed between builds of the same layout
   The CI run of 137aa5f gave 53.1 mV of ripple at 10 mA and no recovery within 10 mV after READY
   at fast, where the run of 8230f29 had given 57.1 mV and 22 ns, with the same circuits and
   benches. Two 300 ns regulate runs at fast from the same build were identical to the last
   byte, and a run from another build parted from them by up to 7.6 mV from 227 ns on. Cause:
   Magic wrote the 884 coupling capacitors of the same drawn phase in another order from one
   extraction to the next, with three values moved in the sixth digit, so ngspice numbered the
   nodes differently and the round-off differed, and the bistable loop at fast (4.16) took that
   up. Fix: ``layout/canonical_caps.py`` sorts the capacitors by their node pair and rounds them
   to four significant digits after each extraction, and two extractions now give the same file.
   The figures at fast remain one draw of a bistable loop.

2.8 Bench load capacitor a tenth of the specification's
   The model's block run of the output capacitance (``model/blocks/cout.sp``) measured 0.70 pF for
   one 10 x 10 um nfet_01v8 gate at 0.7 V and tt, so the bench's 285 devices gave 0.20 nF, not the
   specification's 2 nF. Cause: the fixture's comment multiplied 285 squares of 100 um2 by
   7.03 fF/um2 and wrote 2.0 nF for 0.20 nF. Every whole-circuit figure up to the CI run of
   321ecad, and findings E1 to E3, were taken on about 2.2 nF of output capacitance where the
   plan counted 4 nF. Fix: 2857 devices in ``benches/fixture.sp``. The model's agreement runs
   keep 285 devices, so that they stay comparable with the transistor loop figures of E1 and E3.

2.9 Time reversals in the forced-decision run
   The first open-loop run of the controller with a forced decision sequence
   (``model/agreement/forced.sp``) printed "time reversal in Icarus Shim VPI" from 278 ns on,
   first with the decisions delayed inside the logic and then with a strobe source of their own.
   Cause: the co-simulation advanced Icarus to an event that ngspice then stepped back over.
   Fix: the forced decisions change at the controller's rising clock edge, an input event that
   the regulator's own benches also use, and the run finished without the error.

2.10 CI's spice work over its budget on a machine of two cores
   The CI runs of 137aa5f and aa37b31 summed 226 and 319 core-minutes of ngspice against 200.
   Tried on the benches' own decks: the offset bench at 40 ps and 415 ns (2.6, 34% fewer time
   points), the start-up bench cut from 600 to 450 ns (every figure equal at tt and slow, 25%
   less CPU, and a settle up to 305 ns still shown with its 100 ns window; with the 2 nF bench
   capacitor of 2.8 the settle at slow is 360 ns, so the run ends at 550 ns), and on a 150 ns slice
   of the regulate deck at tt a 200 ps maximum step (no fewer time points), ``bypass=1`` (VOUT
   moved by 37 mV, rejected) and ``maxord=3`` (no gain). In the whole-circuit runs 73% of the
   CPU is device load, 42% of the time points fall in the 0.5 ns after each clock edge (clock,
   phase and word bridges, comparator regeneration) and the rest are held at about 38 ps by the
   truncation-error limit at xtrtol 2. The startup and offset cuts are kept, and the CI run of
   6d3f5e4 summed 167 core-minutes with the model bench added (the README's run-cost table).

3. Comparators, Bias and Clamp
------------------------------

3.1 StrongARM stack without headroom at slow
   A PMOS-input StrongARM needs the tail node above the 0.7 V inputs by one PMOS threshold, which
   is 0.95 to 1.1 V at the slow corner, against 1.01 V between VIN and the inputs. Fix: a two-stage
   dynamic comparator, with the PMOS input pair on a static 50 uA tail, an NMOS-input latch and an
   SR latch.

3.2 Trim sign reversed at fast
   The first second stage released on a PMOS threshold, which sits above the tail voltage at the
   fast corner. Fix: an NMOS-input second stage.

3.3 Trim step of 5 to 17 mV at slow
   With a switched tail, trim current flowed before the pair turned on. Fix: a static tail.

3.4 Integration nodes loaded by the trim
   NMOS trim sinks in triode loaded the integration nodes. Fix: PMOS unit sources, with the PMOS
   steering switches acting as cascodes.

3.5 Step error at the 15 to 16 carry
   Switch charge that was not binary-weighted gave a step of -0.15 mV at the carry. Fix: every
   bit is built from copies of one unit source and one unit switch.

3.6 Hysteresis of 2.3 mV
   SR-latch gate loads depended on the stored state. Fix: inverters between the second stage and
   the SR latch.

3.7 Systematic offset from the calibration switch
   A switch on the signal gate alone left an offset. Fix: a matching switch, always on, on the
   reference gate.

3.8 Calibrated residuals up to 3.4 mV
   Calibration and operation saw different switch resistances. Fix: calibration switches widened
   to 4 um.

3.9 Search residual between 0 and one step
   With the trim convention of the search, the residual fell between 0 and one step. Fix: one extra
   trim unit is steered into the signal side during calibration only, which centres the residual
   at plus or minus half a step.

3.10 Bias start-up fought the operating point at slow
   The start-up device kept injecting after the core had started. Fix: start-up current from VIN
   with a stronger release device.

3.11 Bias current varied by a factor of two over corners
   The first constant-gm core ran in strong inversion. Fix: a core near weak inversion (K = 8),
   now flat within 4%.

3.12 Clamp mirror ratio wrong at slow
   A narrow diode against a wide output lost the ratio. Fix: L = 0.3 um diodes at least 2 um wide,
   and outputs as 10 um fingers.

3.13 Clamp current 75% high at turn-on
   The switch edges kicked the mirror gates. Fix: small MIM capacitors, driven by inverters from
   the switch gates, cancel the kick.

3.14 Devices without a model
   A single instance wider than about 1000 um, and a pfet of w = 0.42 um at l = 20 um at the ss
   corner, found no model. Fix: m copies of 10 um fingers, and w = 0.5 um.

3.15 Clamp leakage with EN low at fast
   The clamp bench gave 1.46 uA into VOUT with EN low at the fast corner, against the project's
   1 uA row. Cause: subthreshold leakage of the source switch at L = 0.15 um and 85 C. Fix:
   L = 0.18 um at the same W/L, which gives 10 nA.

3.16 Clamp current outside 6 to 10 mA at the crossed corners
   The clamp bench gave 11.5 mA (source) and 12.8 mA (sink) at ss, 1.71 V and 85 C, and 4.15 mA
   (source) at ff, 1.71 V and -40 C. Causes: the constant-gm bias current spans 7.7 to 15.3 uA over
   the specification's supply and temperature ranges, and the 10 um output fingers fed from 2 and
   2.5 um diodes moved the mirror ratios by up to 40%. Fix: the clamp's reference mixes the core
   current with a gate-voltage-over-resistor current that falls with temperature, the big
   mirrors are copies of their diode's own finger, and the source kick capacitor went from 0.2 to
   0.155 pF. Over the three corners at both supply and temperature extremes the clamp now gives
   6.18 to 9.81 mA (source) and 6.27 to 9.43 mA (sink).

3.17 Comparator power over its share of the no-load budget
   Each comparator draws 165 uW at tt and 200 MHz, 120 uW of it static (the 50 uA tail, the
   10 uA diode and the trim reference), against about 95 uW in the budget. Attempts, all with
   benches/blocks/comparator_speed.sp at tt for power and at slow for the delay (1.63 ns today),
   and comparator_delay.sp at slow and fast:

   - A PMOS switch between the tail source and the pair, off in reset: 144 to 150 uW and 1.88 to
     1.96 ns at slow. The tail also flows through the whole evaluation half, and at slow the tail
     source keeps only 0.14 V of headroom, so the tail sagged 0.2 V in reset and the pair started
     late.
   - The same with 50 or 100 fF on the tail source: 154 to 158 uW, faster at tt and fast but not
     at slow (1.69 to 1.76 ns).
   - The switch driven by the NAND of the clock and both latch nodes, so the tail also stops once
     the latch has decided: 120 to 123 uW at tt, but 2.43 to 2.49 ns worst at slow (2.21 ns now)
     and 0.96 to 1.10 ns least at fast, outside the controller's SDC either way.
   - Switches between the pair and the integration nodes: the charge parked on the pair's drains
     swamped a 2 mV input.

   Not fixed. The comparator is unchanged, and the no-load power was met elsewhere (5.7).

3.18 Trim range short of four sigma at fast
   The offset bench at fast gave a pre-calibration offset sigma of 5.8 mV over 30 draws, while
   31 steps of at most 1.5 mV reach only 23.25 mV, or 4.0 sigma. A 2% larger trim reference
   (XMBR w = 4.5 um) gave a mean fitted step of 1.53 mV at fast (1.40 to 1.71 mV by sample), over
   the 1.5 mV limit, and was taken back. Not fixed: the range needs a smaller offset, which means
   a larger input pair, and the step is left at 1.10 / 1.24 / 1.45 mV (comparator_trim.sp). The
   30 pre-calibration offsets at fast in the CI run of 8230f29 also have a mean of -2.4 mV (sd
   5.9 mV), so mean +- 4 sd spans -26.1 to +21.3 mV against a reach of 21.8 and 23.2 mV either
   side of code 16.

3.19 Trim range short of four sigma at slow and tt as well
   The offset bench at fast with the mismatch draw kept on one group of devices at a time (30
   samples a group) gave 4.09 mV of sd from the second stage's NMOS inputs (XMNI1/2, w = 2 um,
   over a first-stage gain of about 2), 3.22 mV from the input pair, 0.97 mV from the latch and
   under 0.02 mV from the trim DAC, 5.30 mV together against 5.34 mV with all of it drawn. With
   the DAC alone drawn the code-16 trip point is -0.75 mV, so the 10-sample means of -1.6 to
   -3.9 mV are mostly sampling noise. The step follows 1 / gm of the pair (1.10, 1.24 and
   1.46 mV at slow, tt and fast), so code 0 reached only -17.7 mV at slow. Tried: XMNI at
   w = 4 um (nf = 2). The pooled sd fell to 4.10, 3.54 and 3.81 mV at fast, slow and tt (30
   samples), the slow decision grew by 24 ps, and four sigma was met at fast only. A pair of
   twice the width took the slow decision from 2.27 to 2.76 ns and was not kept.

3.20 Trim step flattened over the corners
   Fix, with the XMNI of 3.19: the trim reference mirror is longer than the bias diode (XMBR
   w = 19.5 um, l = 1 um, against the diode's 0.5 um), so its ratio rises at ss and cold and
   falls at ff and hot as the pair's gm does. The step is 1.41, 1.41 and 1.44 mV at slow, tt and
   fast (``comparator_trim.sp``), and codes 0 and 31 reach -22.8 to +20.9, -22.6 to +21.1 and
   -23.1 to +21.6 mV. On the offset rows' 10 samples every comparator's mean -+ 4 sd lies inside
   that reach at every corner, with 0.6 mV to spare at fast. The slow decision is 2.241 ns
   (28 ps faster, from the larger trim current), the earliest at fast 1.460 ns, and the
   kickback is at or below the old one. The three comparators draw 18 uW more. Not fixed: the
   flattening comes from process more than temperature, so the step is 1.59 mV at ss, 1.71 V,
   85 C (1.34 mV before), a crossed corner that no row holds, and the 10-sample sd is still 4.4
   to 4.9 mV at fast and tt against the plan's 4 mV. A sixth trim bit reached -36.8 to +34.0 mV
   at slow but cost 152 ps of decision at slow and a wider controller, and was not taken.

4. Controller
-------------

4.1 ngspice hung with a 39-bit wrapper output
   ngspice's Icarus shim holds each port in one 32-bit word, and a one on any output bit above
   31 looped forever. Fix: the wrapper's outputs leave as two ports of at most 32 bits, in the
   same order.

4.2 Counters stepped twice a clock in co-simulation
   An ``adc_bridge`` with in_low below in_high gives X inside the band, and a 0-X-1 edge counts as
   two rising edges in Verilog. Fix: the bridges use in_low equal to in_high, and the wrapper reads
   X and Z as 0.

4.3 Digital outputs read as analog values
   dac_bridge outputs had the same names as digital nodes, which ngspice accepted without a
   message. Fix: every digital node takes a ``_d`` suffix.

4.4 Controller power over budget
   The first OpenSTA estimate was 0.42 mW at tt and 10 mA. Cause: 20 ungated flip-flops and an
   inverter for each falling-edge flip-flop. Fix: the phase counter was folded into the phase
   rotation, and the enable history and blanking state were clock-gated (0.29 mW).

4.5 Decision-to-word path
   Synthesis merged the late decisions with flip-flop signals into wide gates, and the path missed
   timing at tt by 0.34 ns. Fix: ``dcm_word_select`` places the kit's cells by hand, so each
   decision passes two cells. tt now meets, but the unplaced netlist still missed by 0.45 ns at
   the slow Liberty corner (see 4.10).

4.6 Clamp on for 11 ns at enable
   ``ready`` left its unknown power-up state as 1 and the reset needed four cycles of EN low, so
   the source clamp drew 7 to 10 mA from 20.1 to 31 ns in every whole-circuit run. Fix: an
   asynchronous run flop clears ``ready`` and ``cal`` while EN is low, and the benches hold EN low
   for 45 ns. The startup bench at tt now gives 0.016 pC of clamp charge before READY.

4.7 Phase codes drifted apart
   Independent codes settled to (13, 0, 11, 0) at tt and 10 mA with a 21.9 mV band. Cause: each
   code integrated the decision at a fixed place in the pattern of transfers, and nothing held
   the split between phases. Not fixed: the attempts in 4.8, 4.9 and 4.13 were not kept, and the
   rows on the code spread stand on the pending list.

4.8 Balanced codes rang from threshold to threshold (plant test, three attempts)
   One total code stepped by one a cycle and shared over the phases gave a 31.9 mV band at tt and
   5 mA, the total swinging from 6 to 21 with a 120 ns period. Steps clamped to within one step
   of the other codes gave 38.3 mV at tt and 51.1 mV with overrides at fast and 5 mA. Cause:
   with balanced codes the loop is a plain double integrator with the output capacitance, and
   the drift of 4.7 had been halving its gain by saturating two phases. A second step of the word
   on the live decision, which the code does not keep, gave 2.8 to 9.5 mV in the plant test at
   every corner and load (see 4.13 for the transistors).

4.9 Registered word options too slow and too costly
   A base code and a mask of the higher phases, with the next phase's word options registered
   at every falling edge, kept the codes balanced but missed by 2.57 ns at ss_n40C_1v76 and drew
   0.36 mW at no load against 0.20 (OpenSTA, plant activity). Cause: the next state and the next
   options chained four adders in one cycle, and 20 flops clocked every cycle. Per-phase
   registers that test the other three codes for equality with their own code plus or minus one
   then met +0.02 ns at 0.21 mW, and flops of their own for the neighbouring values met +0.51 ns
   at 0.34 mW, over the no-load budget.

4.10 Decision-to-word path at the slow Liberty
   With the measured comparator delay the path missed by 1.63 ns at ss_n40C_1v76 with a 5% derate.
   Fixes, in order: the blank flags became flops of their own (-0.93 ns), the word's enable moved
   into its last cell and the codes sample the decision at the falling edge (-0.97 ns with the
   larger input delay), the SDC took the measured slew in place of a driving cell and the later
   latch close of ``dcm_clock_delay`` as a negative output delay (-0.11 ns), the calibration
   moved to falling edges (+0.12 ns), ready alone clears the blanking (+0.16 ns), the reset
   history became a two-cycle path (+0.51 ns), and the run flop releases on a falling edge, which
   also cleared a removal failure of 0.14 ns (+0.63 ns).

4.11 Override test failed at power-up in RTL
   The test held EN low from time 0, so the asynchronous clear saw no edge and ``cal`` came out of
   X as 1 for one cycle. Silicon clears on the level. Fix: the test lets EN fall from X just
   after power-up, as the pin's level does.

4.12 Latch gate slow in the drawn phase
   On the extracted phase the word latch closed 3.0 to 4.5 ns after the phase clock, against
   1.2 to 1.8 ns on the schematic. Cause: the gate lines run the length of the 790 um transistor
   row (130 fF) behind minimum-size gates. Fix: the latch gate's NAND is three fingers wide and
   its inverter four. Six fingers crashed the kit's generator in Magic, and so did five. The delay
   chain was then shortened to L = 0.65 um, for 1.33 to 2.09 ns at fast and slow.

4.13 Balanced codes with the second step unstable at fast on the drawn phase
   With the codes held within one step and the word's second step, the regulate bench on the
   extracted phase gave a 96.5 mV band at 10 mA with 19 override cycles and 45.5% efficiency at
   fast, and 29 mV at slow (the bands at tt on the schematic were 20.6 mV at 10 mA and 22.8 mV at
   5 mA). Cause: the later latch close of 4.10 and the phase's own delays add to the loop's
   latency, and the second step doubles the loop's proportional gain, so the limit cycle at the
   largest unit charge reached both thresholds. Fix: the independent codes of the first cut are
   back, with every timing change of 4.10 kept.

4.14 Comparator output too slow for the controller's pins
   The SR latch drove the output wire and about 110 fF of the controller's select pins with
   0.87 ns edges, and decided 2.52 ns after the falling edge at slow. Fix: a two-stage output
   buffer (taper 1 to 4), which gives 2.21 ns at slow and 0.29 ns edges with the pins in place.

4.15 Setup slack under 0.5 ns after the rail test of the code clocks
   Holding a code's clock off at a rail (5.7) put four gates on the target decision and the
   code muxes' sixteen selects on the blank flops, and the synthesised netlist then gave 0.493 ns
   at ss_n40C_1v76, through a slower blank flop. Fix: the code registers read both blank flags
   and the decision through buffers of their own, which gives 0.514 ns with the comparator's
   delay remeasured for the new pin load (2.22 ns at slow).

4.16 Override-fed limit cycle at 10 mA on the drawn phase
   After 5.7 the regulate bench at tt traps in a cycle in which one full override every 40 ns
   carries most of the 10 mA, the codes dither between 1 and 2, and the band is 52 mV with 10
   override cycles and 48.1% efficiency. The blanking holds the codes against stepping down for
   only one turn of each phase after a full override, and at the next turn VOUT still sits above
   target. Two runs of the same netlist with different truncation-error settings landed one in the
   cycle and one out of it (29.8 mV), so the operating point at 10 mA is bistable and the earlier
   CI figures at tt were not a margin. Holding the codes for eight cycles on both sides gave
   11.8 mV and 115 ns of recovery at slow and 42.4 mV with no override at tt, but at fast both
   overrides fired in turn, both holds stayed on, the codes froze at 1 and 2 and the band reached
   89 mV. The old law on the same phase gave 83.6 mV with 17 override cycles at fast. Fix: the
   hold is one sided. For eight cycles after a full override no code steps down, and after a zero
   override the codes are held for four cycles as before. The regulate bench then gave 23.1 mV at
   tt and 34.0 mV at fast with no override cycle, and 59.2 and 56.6% efficiency. The recovery
   after the step to 10 mA still takes 310 to 330 ns at tt and fast. Not fixed at fast: the CI
   run of 8230f29, whose benches set xtrtol to 2, fell into the cycle at fast again (57.1 mV and
   two override cycles), so the bistability at the largest unit charge remains.

4.17 Band at 5 mA over 40 mV at fast in the long runs
   ``make long-runs`` (1.5 us at 5 and 10 mA at every corner, ``doc/long_runs.txt``) gave bands of
   44.3 to 56.8 mV in four of the six settled 200 ns windows at fast and 5 mA, while the steady
   bench's 0.45 us run reads 31.1 mV in its one window. Only the window from 1100 to 1300 ns held
   an override (one full, one zero), so in the other three the band comes from the code steps
   alone, with the codes two steps apart and the unit charge at its largest. At tt the 5 mA windows reach 39.4 mV, and at tt and 10 mA the codes drift 10
   to 11 steps apart (one or two phases carry the load) with a 16 mV band. Not fixed: the fixes
   tried for the code spread (4.8, 4.9, 4.13) rang, and the band_5ma row, read in the steady
   bench's window, passes, so the miss is listed under its own key.

5. Layout
---------

5.1 Generator cells shared a name
   ``magic::gencell`` names its cells by a short hash, and an nfet of w = 0.54 um with eight
   fingers got the name of one of w = 0.84 um with four. The second was placed with the first's
   geometry, and extraction showed w = 0.885 um and l = 0 devices. Fix: every generated cell is
   renamed at once after its parameters.

5.2 MIM spacing
   Met3 straps between stacked units sat within 1.34 um of the MIM and left 0.9 um plate gaps
   (15,739 capm.11 errors in Magic, capm.2b in KLayout). Fix: no met3 straps, the bottom plates
   join through the generator's met4 strip, and the pitch became 28.9 x 27.4 um.

5.3 Via under the MIM
   The dummies' via2 to vss sat under the MIM (capm.8, via2.4). Fix: the via moved into the plate
   margin beside the MIM.

5.4 Metal4 spacing to the wide plates
   The 2 um bottom-plate drops and the jumper pads sat 0.375 um from the wide top plates, which
   need 0.4 um (met4.5b). Fix: 0.475 and 0.425 um.

5.5 Latch-up taps
   The 24 and 26 um switch fingers had a tap only below them, up to 27 um away (LU.2, LU.3). Fix:
   a second tap above every device taller than 12 um, strapped to the lower one in met1. It first
   sat 0.22 um from the gate contacts (licon.9, psdm.5a) and moved up by 0.05 um.

5.6 Extracted phase six points less efficient than its schematic
   The phase bench gave 66.9% at tt on the extracted phase against 72.9% on the schematic. Cause:
   the bottom plates carry about 110 fF a unit (8%, where the schematic's estimate was 2%) and the
   top plates about 70 fF. No fix in this revision. The phase row (at least 50%) holds with 65.3%
   at slow.

5.7 Drawn phase costs power and loop margin
   With the extracted phase in all four instances, the no-load input power at tt rose from
   0.986 mW on the schematic to 1.535 mW, the 10 mA band at tt from 20.6 to 39.4 mV with one
   override cycle, and the efficiency at 10 mA fell to 55.4 to 58.0% (CI run of
   bd96089). Cause: the two non-overlap lines and the latch gate pair of each phase ran the
   790 um transistor row, and at the 0.8 um track pitch three quarters of their capacitance was
   coupling to each other. With the word at 0 the phase bench drew 164 uW at tt, against 31 uW
   for the same netlist with every extracted capacitor removed, and the four lines alone cost
   107 uW. Fixes, each measured with the phase bench at word 0 on the extracted phase: a band of
   its own for each line, 2.4 um clear of other metal 3 (132 uW), the four latches' transmission
   gates placed beside the latch gate (118 uW), and a core clock that stops low while no bit is
   enabled, so that an idle phase rests in its parallel state (32 uW). The steady bench at tt
   then gave 1.006 mW with no load and a 24.4 mV band at 5 mA (30.2 mV before). The latch gate
   then drives only 50 fF, so it went back to two fingers (29 uW), and the controller keeps the
   clock of a code at a rail off while the decision pushes it further, which OpenSTA puts at
   0.164 mW with no load against 0.212 mW (same activity).

5.8 Word latch closed early on the shorter gate lines
   After 5.7 the clock delay bench gave 1.11 ns from the phase clock pin to the latch close at
   fast, against the SDC's credit of 1.33 ns. Cause: the gate lines lost four fifths of their
   load. Fix: the latch gate at two fingers (1.21 ns) and the delay stages at L = 0.75 um, for
   1.35 / 1.61 / 2.06 ns at fast, tt and slow.

6. Model
--------

6.1 Switch resistance from the current's decay gave packets too large
   The block runs of the extracted phase give a slow rise of each half's current, so a fit of
   the flying capacitance and switch resistance to the charge and the decay (11.2 pF and 247 ohm
   at tt) made the model's packets 14% too large at tt and 60% at slow against the held-code
   transistor runs. Fix: the fit to the charge and the peak of each half (12.0 pF and 299 ohm at
   tt), which gave the held runs within 4% at tt and fast and 14% at slow. The decay fit is still
   printed by the model bench.

6.2 Open-loop band with forced decisions low at tt
   With the forced decision sequence at tt the model's band was 8.6 mV against the transistors'
   11.5 mV and its folded packet 11% low, while the same run agreed within 4% at fast and slow
   and the held codes at tt within 6%. The codes and latched words of the model and of the
   transistor run's controller dump were equal at every edge. Tried: words latched one step
   earlier (0.3 mV), held codes 6 and 8 on transistors (medians 700.7 and 747.2 mV against the
   model's 701.4 and 751.1 mV, so the charge per code holds), and the output capacitance of 6.3
   (no change at tt). The transistors answer the words of 6 to 8, where the 8-unit cell turns on
   and off, with about twice the model's step of VOUT from one cycle to the next, and that
   dynamic is not found. It stays a listed gap (``doc/model_agreement.txt``).

6.3 Packets 14% too large at slow
   With the fit of 6.1 the model's held-code band and folded packet at slow were 3.2 mV against
   2.9 mV on transistors, and the landed law's 10 mA band on transistors (11.8 mV) lay under the
   model's spread (13.3 to 31.3 mV). Cause: the model bench took the parked phases' flying units
   out of the measured output capacitance at the fitted unit_cap_pf (14.3 pF at slow), which
   stands for the switches' slow turn-on, and not at the capacitance of the current's decay
   (10.0 pF), so cout_pf came out 11% short at slow and 2% at tt and fast. Fix: the decay fit's
   capacitance is taken out. The held and forced runs at slow then agree within 3%, and tt and
   fast move by at most 2 points (``doc/model_agreement.txt``).

6.4 Landed law at slow under the model's spread
   The landed law's 10 mA band on transistors at slow (11.8 mV, 0.2 nF bench capacitor) lies under
   the model's spread over two start voltages and a switching delay moved by 1 ns either way
   (14.0 to 33.1 mV), while the other five closed-loop figures of the landed and trial laws lie
   inside theirs. Tried: the fit to charge and peak of 6.1 (13.3 mV at the low end), the output
   capacitance of 6.3 (14.0 mV), and the fit to charge and decay with that capacitance
   (14.2 mV). The gap is 16% of the transistor figure, and the loop design that uses the model
   must widen its margins at slow by it.

7. Loop Law
-----------

7.1 The total's arithmetic on the word path
   The first cut of the shared total code formed the turning phase's word from N after its
   step, in the half cycle between the falling edge and the close of the phase latch. OpenSTA
   gave -1.58 ns of setup slack at ss_n40C_1v76, and -5.5 ns once the outcomes were registered
   with the arithmetic behind the decisions. Fix: at each falling edge the controller registers
   both outcomes of the live decision for the phase that turns next, from N's registers over a
   whole cycle, and the decisions only pick one of the four outcomes of the edge (step up, step
   down, full, zero) in a last four-way multiplexer. N's limit flags are registered with N for
   the same reason.

7.2 The phase index on the outcome path
   The index of the phase that turns next came from the phase clocks, which change at the rising
   edge, half a cycle before the outcome registers (-3.7 ns). A registered index fixed the timing
   but turned the shared arithmetic at every edge, at rest too (7.4). Fix: each phase has its own
   arithmetic, with its index as a constant.

7.3 Fanouts of 20 to 46 left by synthesis
   With the default ABC mapping the slack of the loop's paths at ss_n40C_1v76 moved between
   -0.19 and +0.55 ns from one edit to the next, on flops driving 20 to 46 pins through the
   weakest cells. Fix: the ABC script buffers and sizes against a 4 ns target, the weakest (_0)
   cells and single-drive flops are kept out, N has a second copy for the phases' arithmetic, the
   hold of KP is a flop of its own, and the override detect and the late OR of READY are placed
   by hand. Every path then keeps 0.5 ns, and the decision-to-word path is the worst at 0.51 ns.

7.4 Controller power
   With one shared arithmetic on a registered index and all loop state on one gated clock, the
   controller's OpenSTA figure was 0.95 mW at 5 mA in the steady bench, and 0.48 mW at no load
   in the plant test against 0.16 mW for the window law, which would have put the no-load row
   over 1 mW. Fix: N and its flags run on a clock of their own, the override state on a second
   one that runs only while a threshold decision or a hold lasts, each phase has its own
   arithmetic, and a phase reloads its outcomes only within four cycles of a change or while the
   decision asks for a step up or an override. The plant test gives 0.18 mW at no load and
   0.80 mW at 10 mA, against 0.30 mW for the window law, because N, its flags and one phase's
   outcomes move at every edge under load.

7.5 Unknown words in the model
   The controller's self-checks flagged words of X at the first turns after READY. A function
   that read module signals other than its arguments sat in a continuous assignment, and Icarus
   did not evaluate it again when those signals changed. Fix: every function takes what it reads
   as arguments.

7.6 The law's margin cases over the band on the model
   Over the acceptance sweep of ``make model-records`` (1 to 10 mA, two start states, the
   switching delay moved by 1 ns either way, 1.16 ns at slow, and the unit charge by 15% either
   way) the landed law keeps every code spread at one and fires no override in a steady window,
   but 11 of the 540 cases exceed their band limit: 6 at tt (20.0 to 20.6 mV against the 19.8 mV
   that the 26% gap of 6.2 leaves of 25 mV) and 5 at fast (25.5 to 30.7 mV), each with the
   charge 15% larger, at 4 to 7 mA (parameters of the comparator of 3.20; with the comparator
   before it, 7 at tt and 4 at fast). Tried, in ``doc/model_law.txt``:
   KP of 0, 2 and 3 (more cases fail at tt and fast, KP of 0 by far), a forced hold of 1 or 2
   cycles (one or two cases at fast), and an override step of 0 or 4 (no failing case at fast
   with 0, but a 10 mA band of 24 to 33 mV at slow on the regulate profile, where overrides carry
   part of the load as in E3). A later sample equals an earlier switching on the model, and the
   slow corner's word path has no slack to give for it (E2). On transistors the law gives 9.6 to
   24.5 mV in every settled window of the long runs at 10 mA (``doc/long_runs.txt``). These cases
   stay a listed miss.

7.7 READY peak from the lower start state on the model
   From a start of 0.66 V the model's highest output in the 100 ns after READY reaches 27.6,
   25.5 and 31.5 mV at tt, slow and fast, over the 25 mV of the row ready_peak, because the
   calibration leaves VOUT about 40 mV under target and the one forced phase and N's ramp meet
   the delay. From the bench's start of 0.70 V it is 4.5 to 16.2 mV. A forced hold of 3 cycles
   in place of 1 or 2 lowered the worst peak at fast from 35.7 and 34.5 mV to 31.5 mV, and an
   override step of 2 in place of 4 from 34.3 mV (``doc/model_law.txt``). The row is met on
   transistors, and the lower start state stays a listed margin case.

7.8 CI's spice work over its budget again
   The CI run of c58c347 summed 209 core-minutes of ngspice against 200 and took 37 minutes on
   eight cores. Its time points a microsecond were those of the CI run of 6d3f5e4 in every
   whole-circuit bench (167 core-minutes then), so each time point cost about a fifth more. A
   250 ns slice of the regulate deck at tt with the window law and with the present law, run side
   by side, cost 27.2 and 28.3 ms a time point, so the larger controller is not the cause, and
   the same benches had already moved by 15% between two CI runs (2.10). Fix: the start-up bench
   ends at 0.5 us, where every figure of that run's data is unchanged (the latest settle, 335 ns
   at tt, is still shown with its 100 ns window). The CI run of c386d60 then summed 177
   core-minutes in 32 minutes, with every figure equal to that of c58c347.

7.9 The blanking has no reason in a model run
   The opposite side's blanking of four cycles after a crossing was varied with the law's other
   constants (``make model-law``). With 1, 2 or 4 cycles every figure of ``doc/model_law.txt`` is
   the same at every corner: the loop checks over the margins, the regulate profile's band and
   READY peak, and the eight periodic load steps. With one forced phase a crossing and its hold,
   the output does not reach the other threshold while the blanking lasts. Tried: the blanking
   removed, with a side held off only while the other threshold's decision stands. The
   controller's self-checks passed with random decisions and at 1 to 10 mA at three corners, and
   the synthesized slack at ss_n40C_1v76 fell to 0.445 ns, then rose to 0.514 ns with the
   four-input OR and NOR cells kept out of synthesis. The change was not kept, because neither
   the law's record nor the transistor runs were repeated on it. The blanking stays, with no
   reason shown, as a listed departure for the next revision.

8. Stock Flow and Routed Controller
-----------------------------------

8.1 Gated clocks behind the inverted clock got no tree
   The first run of the stock flow (``flow/run.sh``) left the slow corner at -0.28 ns of setup
   slack on the trim outputs, and -0.18 ns into READY. The flow clones the clock inverter next to
   its loads so that the tree builder leaves inverted clocks alone, so the eight clock gates on
   the falling edge drove their 8 to 19 registers directly from the smallest gate cell (0.87 ns
   of slew on the search clock). Fix: each clock gate takes the kit cell's strength as a
   parameter, four for the search, step and modulation gates and two for the word gates. The
   flow then met setup and hold at both corners, and the synthesized netlist kept its 0.514 ns.

8.2 The history's multicycle matched nothing in the flow
   The SDC found the history flops by a name that carried the cell, which only the project's
   own synthesis gives, and the flow printed "instance not found". Fix: the flops are found by
   cell with a filter on the name, and the SDC stops unless it finds all four.

8.3 Routed clock tree costs the no-load row
   On the routed netlist the controller's OpenSTA estimate over the plant test at tt was
   0.57 mW with no load and 1.41 mW at 10 mA, against 0.18 and 0.81 mW for the synthesized
   netlist. Cause: the tree builder put a sixteen-times buffer at every level of four trees and a
   sixteen-times dummy load (54 uW alone) on a block of twenty clock sinks. Tried: four-times
   buffers (0.39 mW), then no dummy load (0.33 mW), then one- and two-times buffers (0.31 mW),
   each on the same activity. The last is kept. The tree still holds 13 buffers (96 uW), since
   the builder makes a root and two leaves for each clock net, and splits the clock gates from
   the registers. The steady bench with no load at tt then gave 1.089 mW (0.783 mW from the pins
   and 0.306 mW for the controller) against the 1.0 mW limit, and 1.108 mW with the comparator
   of 3.20 (0.802 mW from the pins), so the no-load row is open. Tried
   as well, in a flow run outside the project: no tree on the block's clock, with trees only on
   the two clocks gated from it, and no port buffers. The controller's estimate fell to
   0.200 mW and the slow setup slack rose to 0.418 ns, but the clock net's 60 fF would then load
   the IP's clock buffer (39 uW at 200 MHz, which the analog benches count), and each decision
   input would load its comparator with 0.41 pF instead of one buffer, beyond the 147 fF for
   which the comparator's delay was measured. The sum, about 1.04 mW, still misses the row, and
   the change was not kept. Not fixed: about 0.11 mW must go, which the controller's clock
   network alone does not give.

8.4 Delays inside d_cosim stop the co-simulation
   The routed netlist with its SDF at slow in d_cosim gave 508 "time reversal in Icarus Shim
   VPI" errors in the regulate bench at slow, which void the run. Cause: ngspice steps back after
   a rejected time point, and Icarus cannot follow once it has run events scheduled ahead of
   ngspice's time. Fix: the routed netlist runs with 1 ps unit delays, which gave no reversal,
   and each output's routed delay at slow reaches the circuit through a digital delay in the
   deck (``scripts/routed_deck.py``). The RTL runs beside the routed netlist, for the dump that
   the measurements read, and every difference between the two that outlasts 10 ps is logged.

8.5 Delay cells kept out of the flow cost the word path
   The phase clocks leave the routed controller through the kit's delay buffer (0.51 ns at slow),
   which the flow chose for the port. With the delay buffers kept out, the flow's port buffers
   became one-times cells, and the decision-to-word path at slow fell to -0.138 ns. The change
   was taken back. The phase clocks' routed delay is part of the routed run (8.4).
