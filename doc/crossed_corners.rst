.. ------------------------------------------------------------------------------
.. crossed_corners.rst  --  block figures at the crossed corners
.. ------------------------------------------------------------------------------

1. Crossed Corners
==================

The locked corners pair the slow transistors with -40 C and low resistance and capacitance,
and the fast transistors with 85 C and high resistance and capacitance. The specification's
ranges (1.71 to 1.89 V, -40 to 85 C) also allow the skewed transistor corners (sf, fs) and
passives skewed against the transistors (ss with high R and C, ff with low R and C). A
sign-off row can add a temperature or a supply to a locked corner but cannot name these, so
each block's shortest bench was run once at them, outside CI.

The sf and fs corners use typical passives and were run at 1.8 V and 27 C and at the supply
and temperature extremes named in the table. The skewed-passive corners keep the supply and
temperature of the locked corner of their transistors (1.71 V and -40 C for ss, 1.89 V and
85 C for ff), and the bias and clamp benches were also run at the other three supply and
temperature extremes. A range gives the lowest and highest figure over those runs.

Every figure comes from the schematic with junction areas and estimated wire loads. The
bias, clamp and clock buffer benches were run by ``signoff sim`` and the phase benches by
ngspice with the kit's parameter files of the corner. The phase figures are those of the
phase schematic at commit d461e0c (non-overlap generator, drivers and cells with their wire
loads), and the switch resistance is that of a full-code cell.

The figures at the crossed corners are given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - Crossing
     - Measured
     - Result
     - Run
   * - bias
     - start-up ratio
     - 0.95 to 1.05
     - sf, fs, ss high RC, ff low RC, each at 1.71 and 1.89 V, -40 and 85 C
     - 1.00 (every run)
     - pass
     - ``benches/bias.sp``
   * - bias
     - clamp reference start-up ratio
     - 0.95 to 1.05
     - as above
     - 1.00 (every run)
     - pass
     - ``benches/bias.sp``
   * - clamp
     - source current (mA)
     - 6 to 10
     - sf, 1.8 V and 27 C, and 1.71 or 1.89 V at -40 or 85 C
     - 6.77 to 7.51
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - source current (mA)
     - 6 to 10
     - fs, as above
     - 7.88 to 8.55
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - source current (mA)
     - 6 to 10
     - ss high RC, 1.71 or 1.89 V at -40 or 85 C
     - 6.63 to 7.27
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - source current (mA)
     - 6 to 10
     - ff low RC, as above
     - 8.33 to 9.11
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - sink current (mA)
     - 6 to 10
     - sf, as above
     - 7.01 to 7.54
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - sink current (mA)
     - 6 to 10
     - fs, as above
     - 7.54 to 8.15
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - sink current (mA)
     - 6 to 10
     - ss high RC, as above
     - 6.63 to 7.16
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - sink current (mA)
     - 6 to 10
     - ff low RC, as above
     - 8.25 to 8.87
     - pass
     - ``benches/clamp.sp``
   * - clamp
     - output current with EN low (uA)
     - at most 1
     - sf, fs, ss high RC, ff low RC, as above
     - at most 0.0098
     - pass
     - ``benches/clamp.sp``
   * - clock buffer
     - supply power at 200 MHz (uW)
     - at most 100 (no-load budget)
     - sf, 1.8 V and 27 C, and 1.71 or 1.89 V at -40 or 85 C
     - 55.4 to 70.5
     - pass
     - ``benches/blocks/clock_buffer_power.sp``
   * - clock buffer
     - supply power at 200 MHz (uW)
     - at most 100 (no-load budget)
     - fs, as above
     - 56.7 to 72.0
     - pass
     - ``benches/blocks/clock_buffer_power.sp``
   * - clock buffer
     - supply power at 200 MHz (uW)
     - at most 100 (no-load budget)
     - ss high RC and ff low RC
     - 55.7 and 72.0
     - pass
     - ``benches/blocks/clock_buffer_power.sp``
   * - non-overlap
     - dead time at the 8-unit and 1-unit gates (ps)
     - 150 to 400
     - sf, 1.8 V and 27 C, 1.71 V at -40 and 85 C, 1.89 V at -40 C
     - 173.9 to 280.2
     - pass
     - ``benches/blocks/phase_body.sp``
   * - non-overlap
     - dead time (ps)
     - 150 to 400
     - fs, as above
     - 168.7 to 293.4
     - pass
     - ``benches/blocks/phase_body.sp``
   * - non-overlap
     - dead time (ps)
     - 150 to 400
     - ss high RC, 1.71 V, -40 C
     - 230.0 to 328.5
     - pass
     - ``benches/blocks/phase_body.sp``
   * - non-overlap
     - dead time (ps)
     - 150 to 400
     - ff low RC, 1.89 V, 85 C
     - 174.7 to 206.9
     - pass
     - ``benches/blocks/phase_body.sp``
   * - driver
     - 10 to 90% edge at the 8-unit gates (ps)
     - at most 300
     - sf, as for the dead time
     - 223.5
     - pass
     - ``benches/blocks/phase_body.sp``
   * - driver
     - edge (ps)
     - at most 300
     - fs, as for the dead time
     - 193.0
     - pass
     - ``benches/blocks/phase_body.sp``
   * - driver
     - edge (ps)
     - at most 300
     - ss high RC and ff low RC
     - 220.5 and 178.8
     - pass
     - ``benches/blocks/phase_body.sp``
   * - cell
     - switch resistance at full code (ohm)
     - at most 12
     - sf, as for the dead time
     - 9.21
     - pass
     - ``benches/blocks/cell_slow.sp`` netlist
   * - cell
     - switch resistance (ohm)
     - at most 12
     - fs, as for the dead time
     - 9.29
     - pass
     - ``benches/blocks/cell_slow.sp`` netlist
   * - cell
     - switch resistance (ohm)
     - at most 12
     - ss high RC and ff low RC
     - 9.49 and 8.33
     - pass
     - ``benches/blocks/cell_slow.sp`` netlist

Note that the clamp's reference current follows the bias core only in part. A gate voltage
over a resistor, which falls with temperature, carries most of it, because the core current
alone spans 7.7 to 15.3 uA over the specification's corners and gave clamp currents of 4.1
to 12.8 mA.

2. Drawn Phase and Latch Timing
===============================

After the phase was drawn and its idle clock stop added, the phase bench and the clock delay
bench were run again at supply and temperature crossings of the locked corners, on the extracted
phase, by ``signoff sim`` with ``--at``. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Crossing
     - Measured
     - Result
     - Run
   * - phase efficiency at full code (%)
     - at least 50
     - slow at 85 C
     - 65.9
     - pass
     - ``benches/phase.sp``
   * - phase efficiency at full code (%)
     - at least 50
     - fast at 1.71 V
     - 68.8
     - pass
     - ``benches/phase.sp``
   * - phase clock pin to latch close (ns)
     - at most 2.20
     - slow at 85 C
     - 2.16
     - pass
     - ``benches/clock_delay.sp``
   * - phase clock pin to latch close (ns)
     - at least 1.33
     - fast at 1.71 V
     - 1.58
     - pass
     - ``benches/clock_delay.sp``
   * - phase clock pin to latch close (ns)
     - at least 1.33
     - fast at -40 C
     - 1.21
     - listed
     - ``benches/clock_delay.sp``

The latch closes earlier than the SDC's credit at fast and -40 C, where every other part of the
path is faster too. At that crossing the comparators decide 1.54 to 1.64 ns after the CLK pin
(``benches/blocks/comparator_delay.sp``), and OpenSTA on the synthesised controller with the
ff_n40C_1v95 Liberty, a 5% derate and these figures in the SDC (decision 1.30 to 1.50 ns after
the controller's clock, latch close 1.21 ns) gives +1.67 ns of setup and +0.08 ns of hold slack.
The SDC keeps pairing the earliest close of the locked corners with the slow Liberty.

3. Comparator Trim Step
=======================

The trim reference of the present comparator is a long mirror whose ratio tracks the input
pair's gm over process (``doc/failures.rst``, 3.20). It tracks temperature less well, so the step
leaves its range at one crossing. The figures below come from ``benches/blocks/comparator_trim.sp``
(schematic, hand runs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step
     - Result
   * - ss, 1.71 V, 85 C
     - 1.59 mV (1.34 mV with the comparator before)
     - over the 1.5 mV bound, listed
   * - ff, 1.89 V, -40 C
     - 1.18 mV
     - pass
   * - tt, 1.8 V, -40 C
     - 1.25 mV
     - pass

At ss and 85 C a residual offset after calibration of up to one step, 1.59 mV, stays inside the
offset rows' 2 mV.
