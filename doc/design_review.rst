.. ------------------------------------------------------------------------------
.. design_review.rst  --  faults found in the plan and their fixes
.. ------------------------------------------------------------------------------

Design Review
=============

1. Result
---------

The plan was read by reviewers who had no part in it. They worked concrete cases through it by
charge-balance arithmetic and reported only faults that they could show with a failing case. No
circuit was simulated in that review. A second reading of the plan added case S1. The table below
gives each finding, its severity, the fix that the design carries, and the test or row that covers
it. Rows named in the last column are locked rows of ``signoff/regulator.toml`` unless they are
marked as the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One shared code stepped by one each cycle and applied to the rising phase forms a double
       integrator with about four cycles of delay. At tt and 10 mA it rang from code 3 to 11 with an
       80 ns period and VOUT ran from 674 to 733 mV, so overrides fired every 80 to 130 ns.
     - serious
     - Each phase keeps its own code and steps it at its own turn. The word is combinational from
       the live decision and latched by the phase, so the decision lands half a cycle later. 2 nF of
       decap sits under the MIM arrays.
     - Controller plant test at three corners (``make controller-test``, in CI). Rows
       loop_stability, ripple_10ma, median_1ma, median_10ma, function, startup.
   * - R2
     - One phase forced to full scale commits up to 157 pC at fast and 1 mA, and with 1.5 cycles of
       latency a second phase is forced before the first packet lands. The clamp ignored its own
       on-time, so the two clamps chattered and a 10 to 1 mA step overshot by 91.5 mV.
     - serious
     - Half-cycle latency, four cycles of blanking of the opposite override and clamp, a clamp
       mirrored to 8 mA with at most 40 pC a cycle, and the override-charge budget.
     - Rows undershoot, overshoot and loop_stability at every corner.
   * - R3
     - About 38 ungated flip-flops made the controller 0.45 mW, and the no-load sum came to 1.05 to
       1.2 mW against 1 mW.
     - serious
     - Clock gating of the code, trim and calibration registers, trim full scale at most 15 uA a
       comparator, and 0.35 mW for the controller by OpenSTA.
     - Row noload_power. The steady bench prints the OpenSTA figure (controller_mw).
   * - R4
     - Sixteen whole-circuit runs of 12.6 us came to 250 to 640 core-minutes, over CI's time on two
       cores, and a 1.3 us start-up run could pass the default limit of one run.
     - serious
     - One regulate bench per corner carries both loads and both steps. Start-up runs 0.8 us, the
       whole-circuit benches set 60 minutes, and CI's spice work is held at 200 core-minutes.
     - The README's run table. Every whole-circuit bench runs in CI with its time limit.
   * - R5
     - A reference gate on 1 pF behind 1 kohm moves 3.4 mV at tail turn-on. In calibration both
       gates share that node, so the kick is common-mode and is not trimmed, and each threshold sat
       2 to 4 mV off.
     - serious
     - 20 pF of MIM on each reference input. The offset bench drives the signal input from a node as
       stiff as VOUT.
     - Rows offset_target, offset_lower and offset_upper (10 seeds at three corners).
   * - R6
     - With an LSB of up to 1.8 mV a 5-bit search leaves up to one LSB, and the carry at zero
       offset has a sigma of 17% of an LSB with 3% unit sources.
     - serious
     - LSB of 1.0 to 1.5 mV, a built-in half-LSB offset, unit sources matched to 1%, and trim
       current from the comparator's own bias.
     - The offset rows at three corners. The offset bench prints the trim step.
   * - R7
     - At 1 mA one code unit carries more charge than a cycle of load, so the median sits 3.8 to
       4.3 mV above the decision point and the error budget came to 11.3 mV.
     - margin
     - Dither bias budgeted at 3 mV with 4 nF of output capacitance, and the sampling-phase item
       cut to 2 mV.
     - Rows median_1ma at every corner.
   * - R8
     - When READY rises the latches still hold decisions taken with shorted inputs. Opposite stale
       states can turn both clamps on (16 mA from VIN to VSS for about 3.8 ns).
     - minor
     - Calibration ends one cycle before READY, and the clamp and the override act only on
       decisions sampled after the inputs reconnect.
     - Controller override test, which fails if a clamp enable or a word acts on a decision taken
       with shorted inputs. The project's own rows clamp_before_ready and clamp_sink_after_ready
       (startup bench, every corner).
   * - R9
     - An asynchronous clear at EN falling bypasses the dead time, so switch pairs overlap for 0.15
       to 0.3 ns (5 to 10 pC of shoot-through).
     - minor
     - Each phase is parked at its own turn before the controller resets.
     - Controller park test.
   * - S1
     - VIN rises with EN low, VOUT at 0 and CLK held low. The comparators sit in evaluation with
       "below" latched and READY may power up at 1, so the source clamp drives VOUT towards VIN.
     - serious
     - Both clamp branches are gated by the EN pin in transistors, so EN low turns them off with no
       clock.
     - The project's own row clamp_off_en_low (clamp bench, EN low, CLK stopped).

2. Review of the First Cut and of the Drawn Phase
-------------------------------------------------

The first cut was read as netlists and waveforms, and its CI run was repeated on a clean clone.
That reading added C1 to C5. A reading of the plan for the drawn phase, the model and the flow
added D1 to D3. The table below gives each finding in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``ready`` left its unknown power-up state as 1, and the reset needed four cycles of EN low,
       so the source clamp drew 7 to 10 mA for 11 ns after EN rose and VOUT jumped 26 mV. With EN
       high from power-up the controller never reset.
     - serious
     - EN low clears ``ready`` and ``cal`` through an asynchronous run flop, released on a falling
       edge, and ``ready`` gates both clamp enables. The phases keep their parked release. EN
       must stay low for eight cycles of CLK, which every bench honours (EN rises at 45 ns).
     - Controller reset test (EN high at power-up with the clock stopped, then low) and park test.
       The project's own rows clamp_before_ready and clamp_sink_after_ready (startup bench, every
       corner).
   * - C2
     - Independent phase codes drifted to (13, 0, 11, 0) at tt and 10 mA, with a sustained band of
       21.9 mV, while the regulate bench's short window read 9.7 mV.
     - serious
     - Not fixed. Codes held within one step rang in the plant test, and with a second step of the
       word they held together but rang through both thresholds at fast on the drawn phase
       (``doc/failures.rst``, 4.7 to 4.9 and 4.13). The regulate bench prints the loop's recovery
       before each window. On the drawn phase the independent codes fell into an override-fed
       cycle at 10 mA, and a one-sided hold of the codes after a full-scale override now keeps
       them out of it (4.16).
     - The project's own rows code_spread_regulate and code_spread_5ma (on the pending list),
       band_1ma, band_5ma, settled_before_1ma and settled_before_10ma at every corner, and the
       record of ``make long-runs`` (``doc/long_runs.txt``), whose fast 5 mA windows reach
       44.3 to 56.8 mV (``doc/failures.rst``, 4.17, on the pending list).
   * - C3
     - The StrongARM departure rested on an argument, and the three static tails cost 0.27 mW of
       the no-load budget.
     - serious
     - A PMOS-input StrongARM of the same input area and trim was built and benched at slow. It
       decides in 1.38 ns from its clock, but its trim steps run backwards, because the unit
       sources' capacitance outweighs the trim current, and it draws about 62 uW more a
       comparator at tt. The present comparator is kept, with an output buffer added. Switching
       its tail off outside evaluation saved at most 45 uW a comparator and made it slower at
       slow than the word path allows (``doc/failures.rst``, 3.17).
     - ``benches/blocks/strongarm_speed.sp`` at slow, and the offset rows.
   * - C4
     - The decision-to-word path missed by 0.45 ns at the slow Liberty, and the comparator took
       1.58 to 1.68 ns against the SDC's 1.5 ns.
     - serious
     - The SDC takes the measured decision delays and slew. The blank flags are flops of their
       own, the enable of the word acts in its last cell, the codes sample the decision at the
       falling edge, the calibration reads on falling edges, and each phase clock passes
       ``dcm_clock_delay``, so the word latch closes 1.35 to 2.06 ns later.
     - The project's own rows controller_setup_slack (at least 0.5 ns at ss_n40C_1v76 with a 5%
       derate), controller_hold_slack, latch_close_earliest and latch_close_latest.
   * - C5
     - The trim step was 1.47 to 2.10 mV at fast, and calibrated offsets reached 1.86 mV.
     - margin
     - The trim reference mirrors the bias diode with its own finger width, so its current holds
       over process: the step is 1.10, 1.24 and 1.45 mV at slow, tt and fast. At fast the codes
       reach 21.8 and 23.2 mV either side of code 16, while the 30 pre-calibration offsets of the
       CI run of 8230f29 have a mean of -2.4 mV and an sd of 5.9 mV, so the range is short of 4
       sigma and stands on the pending list.
     - The offset rows at three corners (calibrated offsets within -0.79 to 1.18 mV), and the trim
       step printed by the offset bench.
   * - D1
     - Magic writes one device a gate region, so an extracted phase could hold 320 to 1,250
       instances against the schematic's 173.
     - serious
     - ``layout/extract_phase.tcl`` extracts with Magic's own parallel-device merge, capacitance
       only, and sign-off takes it with ``extracted =``. The first extraction held 1,446
       instances, the merged one 301 (173 MOSFETs and 128 MIM units, which Magic does not merge).
       The idle detect of the present phase brings it to 311.
     - LVS of ``signoff/dcm_phase.toml`` and the README's run-cost table.
   * - D2
     - One charge packet a phase turn cannot model the ripple within 25%.
     - serious
     - The model under ``model/`` keeps each cell's flying-capacitor voltage as a state, with
       series and parallel halves through their switch resistances from the switching instants
       of the drawn phase. Every code held at 10 at slow and 10 mA gave a band of 2.88 mV in the
       model against 2.85 mV on transistors (``doc/model_agreement.txt``).
     - The held and forced agreement runs (``make model-agreement``) and the model goals.
   * - D3
     - Zero slack before placement leaves negative slack after the stock flow's port buffers and
       derate.
     - serious
     - As C4, with the latch close credited as a negative output delay from its earliest measured
       value at fast, not as a generated clock.
     - The project's own row controller_setup_slack; later the flow's slack rows.

3. Review of the Drawn Phase and of the Loop Revision
-----------------------------------------------------

The drawn design was traced cycle by cycle from its CI runs and from four trial laws run on its
regulate bench, which added E1 to E5. A reading of the revised plan by charge-balance arithmetic
added F1 to F4. The table below gives each finding in the same form as above. The loop law
that covers E1 to E3, F1 and F3 was chosen on the model (section 4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The window law integrates every decision, so the code and the output capacitance form a
       lossless oscillator. At fast the sum of the codes ramped from 13 to 22 and back with a
       90 ns period and the band at 10 mA was 57.0 mV with two override cycles.
     - serious
     - One total code N shared over the phases, phase p taking the integer part of (N + p) / 4,
       so the codes stay within one step by construction. N moves one unit a cycle on the target
       decision, and the turning phase's word adds KP = 1 unit that N does not keep, applied to
       its own code. The trial law of the finding stays as ``model/trial_law.patch`` on the window
       law kept in ``model/agreement/window_law/``.
     - Rows ripple_10ma, loop_stability, code_spread_regulate, code_spread_5ma, band_5ma and
       settled_before_10ma, ``make long-runs``, the project's row model_loop and the model's
       sweep (``doc/model_records.txt``, ``doc/model_law.txt``).
   * - E2
     - Each packet lands after the sample that should see it: VOUT is lowest 2.6, 3.3 and 4.4 ns
       after the controller's rising edge at fast, tt and slow, while the comparators sample at
       2.5 ns.
     - serious
     - The instants are measured at every corner by the model bench's block runs (series on
       2.72, 3.32 and 4.36 ns after the phase clock, sampling 0.48 to 0.66 ns after the falling
       edge), and the law is sized against them. They are not moved, because a later sample
       would cost word-path slack that the slow corner does not have (0.51 ns against the 0.5 ns
       row), and at fast the model shows a sample 1 ns later to be worth a 1 ns shorter switching
       delay, which the law's margin already covers. The series switch-on after the sample of
       the same cycle is bounded at each corner by the window over which the law was accepted.
     - Own rows series_after_sample_tt, _slow and _fast (model bench), and
       controller_setup_slack.
   * - E3
     - One threshold crossing commits more charge than the window: at READY at fast two phases
       were forced to 15 with the source clamp and VOUT rose to 787 mV.
     - serious
     - One forced phase a crossing, with the same side held off for three cycles until its
       packet has been sampled, and KP and the clamp held back meanwhile. An override also moves
       N two more units towards the load. The clamp of a side is armed only once a forced packet
       of the crossing has been seen and the output is still outside.
     - Rows undershoot, overshoot, loop_stability and startup, the project's row ready_peak
       (at most 25 mV in the 100 ns after READY), and the READY peak of the model's spread.
   * - E4
     - No model predicted the transistors' loop: the charge-balance plant gave 13.2 mV and a code
       spread of 15 at fast and 10 mA where the transistors gave 57.0 mV.
     - serious
     - The real-number model of ``model/``, with its parameters from block runs of the
       extracted phase and the schematic blocks at each corner (``model`` bench), replaces the
       plant in the controller's bench. With the 2 nF bench capacitor its 10 mA band on the
       regulate profile was 19.3, 32.1 and 32.8 mV at tt, slow and fast against the window law's
       24.9, 30.7 and 28.3 mV on transistors, and it is 18.0, 13.5 and 16.1 mV against the present
       law's 15.2, 12.0 and 16.3 mV, each within the goals' 25%. Its loop checks (band over
       25 mV, code spread over one, an override in a steady window) failed the window law at 28
       of 30 loads and corners and pass the present law at all 30. Two gaps of the agreement
       are listed in ``doc/failures.rst`` 6.2 and 6.4.
     - The held and forced agreement runs, the closed-loop spread record, the model goals and
       the project's own row model_loop.
   * - E5
     - CI's ngspice work was 226 to 330 core-minutes against 200, which does not fit a machine of
       two cores.
     - serious
     - The offset bench at a 40 ps step ending at 415 ns (a third fewer time points, no
       calibrated offset moved by more than 0.04 mV) and the start-up bench at 0.55 us. The CI
       run of 6d3f5e4 summed 167 core-minutes with the model bench and its fault, against 226 and
       319 before, and took 28 minutes on eight cores. Its count moved by about 15% between two
       runs of the same benches.
     - The README's run-cost table.
   * - F1
     - At fast and 1 mA a forced phase, a clamp cycle and three phases in flight carry VOUT from
       660 to about 726 mV.
     - serious
     - The crossing's budget counts the forced phase, the clamp and the words in flight: the
       clamp and KP are held back for the three cycles in which the forced packet lands, and the
       phases that turn meanwhile take their codes only.
     - The project's row ready_peak and loop_stability at every corner, and the model's sweep
       and READY spread.
   * - F2
     - A 25 mV bound cannot hold through a 9 mA load step with 10 ns edges.
     - serious
     - The 25 mV bound applies after READY only; the steps keep the undershoot and overshoot
       rows.
     - Rows undershoot and overshoot, and the periodic steps of ``make model-records``.
   * - F3
     - A proportional step added to the total before it is shared gives full gain or none.
     - serious
     - KP acts on the turning phase's own code, so every turn carries exactly KP units.
     - The controller's bench around the model, whose self-checks compute every word from the
       decisions and N.
   * - F4
     - A closed loop with two states cannot validate the model.
     - serious
     - The model is compared first with open-loop transistor runs that have one state (codes
       held, and a fixed forced decision sequence through the controller), then the closed-loop
       transistor figures of the landed and trial laws are placed in the model's spread over two
       start voltages and the switching delay moved by 1 ns either way.
     - ``make model-agreement`` and ``doc/model_agreement.txt``.
   * - G1
     - The undershoot and overshoot were stated for any load step, but come from one step
       instant of the regulate bench.
     - minor
     - The datasheet and README name the step instants.
     - Datasheet sections 4 and 7, README section 2.

4. Loop Law Chosen on the Model
-------------------------------

The law that covers E1 to E3, F1 and F3 was chosen on the real-number model with each corner's
parameters from block runs of the drawn phase (``model/params``). A law was accepted only where
every load from 1 to 10 mA held its band from two start states (0.70 and 0.66 V), with the
switching delay moved by 1 ns either way and the unit charge by 15% either way, with no override
in a steady window and a code spread of at most one. The agreement gaps of ``doc/failures.rst``
widen the margins: the band limit at tt is 19.8 mV in place of 25 mV (6.2), and the delay moves
by 1.16 ns at slow (6.4).

The constants were varied one at a time on copies of the controller (``make model-law``,
``doc/model_law.txt``). The table below gives the cases of the loop checks that fail at 1, 5 and
10 mA over the margins (54 a corner) and the worst READY peak of the regulate profile.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - KP, hold, override step
     - failing tt
     - failing slow
     - failing fast
     - READY peak, fast
   * - 0, 3, 2
     - 45
     - 32
     - 37
     - 35.4 mV
   * - **1, 3, 2 (landed)**
     - **0**
     - **0**
     - **1**
     - **31.5 mV**
   * - 2, 3, 2
     - 8
     - 0
     - 5
     - 22.6 mV
   * - 3, 3, 2
     - 29
     - 0
     - 14
     - 31.1 mV
   * - 1, 1, 2
     - 0
     - 0
     - 1
     - 35.7 mV
   * - 1, 2, 2
     - 0
     - 0
     - 2
     - 34.5 mV
   * - 1, 3, 0
     - 1
     - 0
     - 0
     - 31.3 mV
   * - 1, 3, 4
     - 1
     - 0
     - 2
     - 34.3 mV

The record also varies the opposite side's blanking after a crossing (1, 2 or 4 cycles), which
changed no figure in any run, and gives the worst of eight periodic load steps (44 to 57 mV for
the landed law). The blanking therefore has no reason in a model run, and it is a listed
departure (``doc/failures.rst`` 7.9).

With no proportional step the loop is E1's oscillator (bands of 53 to 61 mV). One unit a turn
damps it, and more units add to the limit cycle that E2's two samples of delay leave. Without an
override step the 10 mA band of the regulate profile at slow grows to 24 to 33 mV, where
overrides carry part of the load as in E3. The forced hold of three cycles lowers the READY peak
at fast.

Over the whole acceptance sweep (``make model-records``, ``doc/model_records.txt``, 180 cases a
corner) the landed law keeps every code spread at one and fires no override in a steady window.
Eleven cases exceed their band limit: seven at tt (19.9 to 20.8 mV) and four at fast (25.5 to
30.7 mV), each with the delay moved 1 ns later or the charge 15% larger. They are a listed miss
(``doc/failures.rst`` 7.6). The eight periodic load steps stay within 29 to 57 mV of target.

The law was then run on transistors with the extracted phase (CI run of c58c347). The table
below gives its loop rows at each corner, with the model's figure for the same profile.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow
     - tt
     - fast
     - Limit
   * - ripple_10ma, transistors (model)
     - 12.0 (13.5) mV
     - 15.2 (18.0) mV
     - 16.3 (16.1) mV
     - 40 mV, stretch 20 mV
   * - code spread, regulate and 5 mA windows
     - 1
     - 1
     - 1
     - 1
   * - override cycles in the steady windows
     - 0
     - 0
     - 0
     - 0
   * - settled_before_1ma, settled_before_10ma
     - 37, 15 ns
     - 117, 65 ns
     - 67, 85 ns
     - at least 0
   * - ready_peak
     - 11.5 mV
     - 5.1 mV
     - 16.1 mV
     - 25 mV
   * - undershoot, overshoot
     - 38.7, 46.5 mV
     - 40.1, 40.2 mV
     - 34.1, 42.5 mV
     - 80, 90 mV
   * - band_5ma
     - 14.6 mV
     - 31.1 mV
     - 28.2 mV
     - 40 mV

``make long-runs`` (``doc/long_runs.txt``) repeats the steady bench for 1.5 us at 5 and 10 mA at
every corner: every settled 200 ns window from 300 ns on holds a band of 8.5 to 26.5 mV with a
code spread of one. The model's 10 mA band is within 19% of the transistors' at every corner,
which meets the model goals again on the new law.
