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
