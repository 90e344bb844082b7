==========================
mamori-link design review
==========================

1. Scope
========

The plan was reviewed against the specification before design work
started, by reading and by hand calculation, in three parts: ordinary
operation, limits and mode changes, and budgets. A second reading of the
plan raised four more cases, listed as R1 to R4. Each case below was worked
through and the plan was changed where it held. No limit was eased.

The status column uses three words. *Shown* means the covering run exists
in this release and gave the figure quoted. *Planned* means the part that
carries the fix is not built yet, and the case stands in
``signoff/pending``. *Open* means the run exists but does not yet show the
fix, and the case stands in ``signoff/pending`` with its figure.

2. Findings
===========

The findings, their fixes and the runs that cover them are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - The even slicer's SR latch changes 140 to 260 ps after the rising
       edge, and the demux's /2 clock, toggled by the same edge, captures
       it 120 to 180 ps after that edge, so the bit taken depends on the
       input amplitude.
     - high
     - The even decision is held by a latch that is open while sclk is
       low, so both streams settle after the falling edge and the demux
       captures in mid-bit. A flip-flop on the falling edge was tried
       first and failed at ss (section 3).
     - ``benches/demux_timing.sp`` at ss with a 10 mV slicer input; the
       lane's PRBS rows.
     - shown: 0 errors in 128 bits at ss, capture margins 334 ps
       (even) and 297 ps (odd)
   * - 2
     - 64 deskew codes give 504 ps at ff, about 1 UI. With the eye centre
       at the end of the range the sweep keeps a cut eye and samples 64 ps
       early.
     - high
     - 128 codes, a range of at least 2 UI at ff (R3), steps of at most
       25 ps at ss. The sweep keeps only runs that touch neither end.
     - ``benches/deskew.sp`` (range and step at tt, ss and ff); the
       logic bench case that moves the fixed delay across one UI.
     - shown: 128 codes, range 1445, 1671 and 1220 ps and largest
       step 14.7, 21.7 and 12.1 ps at tt, ss and ff; the logic case is
       planned
   * - 3
     - Every 16-bit rotation of a PRBS7 stream is itself PRBS7, so word
       alignment on PRBS7 reaches ready at an arbitrary rotation.
     - high
     - A framing pattern (16'h00FF, then 7 words of PRBS7 from its seed)
       sets each bit's shift and FIFO read offset.
     - Logic bench case with TX and RX reset apart and per-bit latency.
     - planned
   * - 4
     - The Vref ladder spans less than the eye, so every code is
       error-free and the trim never happens; at ss an untrimmed offset
       can leave no zero-error deskew code.
     - high
     - Errors and ones are counted per slicer, each slicer is trimmed on
       the mid level that the calibration preset holds, and a PRBS window
       is checked around that code.
     - ``benches/slicer.sp`` (trim on a mid-level input, 30 mismatch
       samples); the lane's Vref codes come from the same trim.
     - shown for the slicer: 5.2 mV worst after trim over 30 samples
       (47.7 mV before); the PRBS window check is planned with the logic
   * - 5
     - The model's sampling phase is never compared with the transistors,
       so a 7% error in the composed clock delay at ss (45 ps) passes the
       eye rows and fails the PRBS row.
     - medium
     - The model takes the clock path's delay table at every code, and a
       locked row holds the sampling phase to 20 ps.
     - Locked row ``model_sampling_phase`` in the lane bench.
     - planned
   * - 6
     - From decision to error counter the path is 3.5 to 4.5 words against
       3 settling words, and the self-synchronising checker counts each
       wrong bit three times.
     - medium
     - 6 settling words per code; the checker re-seeds while settling and
       runs free while counting.
     - Logic bench case with a window edge at a known code.
     - planned
   * - 7
     - A forwarded clock between switching neighbours moves its 0.17 V
       crossing by 40 to 50 ps.
     - medium
     - Grounded shields beside the clock line; 5 ps is budgeted for what
       remains.
     - ``benches/clock_shift.sp`` with the worst neighbour patterns beyond
       the shields.
     - shown: 0.35 ps at tt, 2.78 ps at ss, 0.10 ps at ff
   * - 8
     - res_high_po moves +19% at ss and -15% at ff, which breaks absolute
       resistor budgets and drops the ladder current to 40 uA at ss.
     - medium
     - Budgets on the source-to-termination ratio (4.0 within 3%) with
       +/-20% absolute; the ladder sized for 50 uA at ss.
     - ``benches/driver.sp`` prints the ratio at each corner;
       ``benches/vref_ladder.sp`` prints the current at ss.
     - shown: ratio 4.002, 4.002 and 4.000 at tt, ss and ff; ladder
       current 52.2 uA at ss
   * - 9
     - The lane could cost 6 CPU seconds a bit rather than one, which puts
       CI past its limit on 2 cores.
     - medium
     - Bench drivers for the neighbours, segmented slices and shared
       loads simulated as one instance with a multiplier, the cost
       measured on a short run first.
     - The lane bench prints ``cpu_s_per_bit``; the CI wall time of a
       clean clone is in section 4.
     - shown: 4.6 and 5.0 CPU s a bit at tt and ff, not one; CI took
       about 40 minutes on 8 cores, above the 30-minute aim. On 2 cores
       it is estimated at about 75 minutes from the CPU times of the same
       run, not measured
   * - R1
     - Nothing keeps the far die's transmitter in step with the
       receiver's training. A receiver that leaves reset 10 us after the
       transmitter sees the calibration preset in the middle of its
       deskew sweep.
     - high
     - The logic must hold a request and acknowledge between the dies
       that names the pattern, and wait for it before each step. The
       logic bench must run two instances with resets several
       microseconds apart.
     - Logic bench case with two instances and separate resets.
     - planned
   * - R2
     - Driver and termination sit on different dies, so the 4.0 ratio
       within 3% does not hold across them. A transmitter at -15% and
       1.89 V with a receiver at +15% and 1.71 V puts the mid level at
       0.225 V, near the top of a 32-step ladder.
     - high
     - The ladder has 64 taps from 0.010 to 0.325 V at tt, and training
       sweeps a 32-code window that a coarse shift of 16 steps moves
       either way. The logic must set the window on the calibration
       preset before the deskew sweep, and the model bench must carry
       both opposite-corner cases.
     - ``benches/vref_ladder.sp`` (tap span); model cases at opposite
       corners.
     - planned: the 64-tap ladder (10 to 325 mV at tt) is built, the
       logic and model cases are not
   * - R3
     - The deskew range at ff (889 ps) cannot hold an eye of 420 ps that
       an outer bit with one neighbour can show, so a good link can fail
       training.
     - high
     - A range of at least 2 UI (1000 ps) at ff; the model bench sweeps
       the fixed delay over one UI.
     - ``benches/deskew.sp`` range at ff; model bench sweep.
     - shown: 1220 ps at ff; the model sweep is planned
   * - R4
     - The clock of the sequencer and of the FIFO read side is not
       defined. Derived from the forwarded clock, a missing clock stops
       the time-out. Derived from the local clock, a 100 ppm offset
       slips the FIFO every 40 us.
     - high
     - The sequencer and its time-outs must run on the local clock, and
       the FIFO read side, gearbox and receive data on a divided
       forwarded clock, with defined crossings. The logic bench must
       test a missing forwarded clock and a frequency offset.
     - Logic bench cases.
     - planned

3. Design failures met
======================

The design failures met while the blocks were brought up are kept with
their causes and fixes in ``doc/failures/``, one file a group of blocks.

4. Runs behind the status
=========================

The figures in section 2 come from the clean-clone CI run of commit
6e55670 (``signoff run signoff/lane.toml`` and ``make blocks``), from the
schematic. The ss clock-shift figure and the ss ladder current come from
single runs of those benches while the blocks were designed.
