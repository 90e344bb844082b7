=============================
mamori-link design review
=============================

1. Review of the plan
=====================

The plan was reviewed against the specification before design work started,
by reading and by hand calculation, in three parts: ordinary operation,
limits and mode changes, and budgets. A second review of the plan raised four
more cases. Every case below was worked through and the plan was changed
where it held. No limit was eased.

The findings, their fixes and the runs that cover them are listed in the
following table. Status is *shown* where the named run exists in this release
and printed the figure given, *planned* where the part that carries the fix is
not built yet (it stands in the pending list), and *open* where the run exists
but the fix is not yet shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - The even slicer's SR latch changes 140 to 260 ps after the rising
       edge, and the demux's /2 clock, toggled by the same edge, captures it
       120 to 180 ps after that edge, so the bit taken depends on the input
       amplitude at tt and ss.
     - high
     - The even decision is retimed by a flip-flop on the falling edge, so
       both streams change after the falling edge and the demux captures in
       mid-bit.
     - benches/demux_timing.sp at ss with a 10 mV slicer input; the lane's
       PRBS rows.
     - RESULT1
