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
   decision passes two cells. tt now meets, but the unplaced netlist still misses by 0.45 ns at
   the slow Liberty corner (see the pending list).
