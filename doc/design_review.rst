==========================
mamori-link design review
==========================

1. Scope
========

The plan was reviewed against the specification before design work
started, by reading and by hand calculation, in three parts: ordinary
operation, limits and mode changes, and budgets. A second reading of the
plan raised four more cases, listed as R1 to R4. The plan's sections on
the logic, the model and verification were reviewed in the same way when
they were written, which raised findings 10 to 14, and the review of
release 1's runs asked for three repairs, listed as A to C in section 3.
The review of the built lane, logic and drawn pair of releases 2 and 3
raised findings 15 to 21: the decision, the demux capture and the
forwarded clock at ss, 1.71 V, -40 C, block budgets that CI ran without
judging them, the training at every corner, the logic's synchronisers,
the model's noise, the measurements' table reader, and figures older than
their runs. The review of the first two repairs raised findings 22 to
26: a capture clock that rested on an untrimmed analog decision, a
comparator that was no longer a StrongARM, printed figures that no row
judged, a start-up row that could not fail, and a pending row that
blamed the sign-off tool for what it is meant to do. Each case below was
worked through and the plan was changed where it held. No limit was
eased.

The status column uses three words. *Shown* means the covering run exists
in this release and gave the figure quoted. *Planned* means the part that
carries the fix is not built yet; where a row already misses on it, the
case stands in ``signoff/pending``. *Open* means the run exists but does
not yet show the fix, and the case stands in ``signoff/pending`` with its
figure.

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
       first and failed at ss (``doc/failures/rx_data.md``, sections 3
       and 6).
     - ``benches/demux_timing.sp`` at ss with a 10 mV slicer input; the
       lane's PRBS rows.
     - superseded by finding 15: the retiming latch was taken out when
       the first demux row was clocked from the replica pair, whose edge
       falls after both decisions of a cycle; the demux bench at ss then
       finds 0 of 58 bits wrong at 10 mV (``doc/failures/rx_data.md``,
       sections 19 and 20)
   * - 2
     - 64 deskew codes give 504 ps at ff, about 1 UI. With the eye centre
       at the end of the range the sweep keeps a cut eye and samples 64 ps
       early.
     - high
     - 128 codes, a range of at least 2 UI at ff (R3), steps of at most
       25 ps at ss. The sweep keeps only runs that touch neither end.
     - ``benches/deskew.sp`` (range and step at tt, ss and ff); the
       logic bench case that moves the fixed delay across one UI.
     - shown: 128 codes, range 1440.8, 1665.4 and 1214.4 ps and largest
       step 14.8, 17.5 and 11.5 ps at tt, ss and ff (deskew bench, CI run
       of commit 8299d9e, schematic chain loaded by the extracted pairs);
       ``skew_across_ui`` keeps a code within one code of an eye centre of
       the scan at all 10 skews (logic bench at tt, same run, model); at ff
       the sweep can still miss a narrow crossing (finding 17)
   * - 3
     - Every 16-bit rotation of a PRBS7 stream is itself PRBS7, so word
       alignment on PRBS7 reaches ready at an arbitrary rotation.
     - high
     - A framing pattern (16'h00FF, then 7 words of PRBS7 from its seed)
       sets each bit's shift and FIFO read offset.
     - Logic bench case ``framing_reset_apart`` (TX and RX reset apart,
       per-bit latency).
     - shown: 256 mission words end to end on all 16 bits, 0 errors,
       0 slips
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
     - shown: 5.23 mV worst after trim over 30 samples of the drawn pair
       (slicer bench, CI run of commit 8299d9e, extracted, trim codes 24
       to 37); in ``offsets_40mv`` every slicer's threshold ends within
       one Vref step of the line (worst 4.71 mV, logic bench, same run,
       model), and the window check of step 5 passes
   * - 5
     - The model's sampling phase is never compared with the transistors,
       so a 7% error in the composed clock delay at ss (45 ps) passes the
       eye rows and fails the PRBS row.
     - medium
     - The model takes the clock path's delay table at every code, and a
       locked row holds the sampling phase to 20 ps.
     - Locked row ``model_sampling_phase`` in the lane bench.
     - shown at the signed-off corners: 8.6, 17.9 and 14.7 ps at tt, ss
       and ff (lane bench, CI run of commit 8299d9e, extracted pairs);
       open at ss, 1.71 V, -40 C, where the phase is 44.1 ps off
       (``make lane-crossed``, commit fa2cdde, finding 15)
   * - 6
     - From decision to error counter the path is 3.5 to 4.5 words against
       3 settling words, and the self-synchronising checker counts each
       wrong bit three times.
     - medium
     - 6 settling words per code; the checker re-seeds while settling and
       runs free while counting.
     - Logic bench case ``window_edge``.
     - shown: eye from code 43 to 81, kept code 63 against the scan's
       centre 62; an even-only error gives 1216 errors in the even count
       and none in the odd (logic bench at tt, CI run of commit 8299d9e,
       model)
   * - 7
     - A forwarded clock between switching neighbours moves its 0.17 V
       crossing by 40 to 50 ps.
     - medium
     - Grounded shields beside the clock line; 5 ps is budgeted for what
       remains.
     - ``benches/clock_shift.sp`` with the worst neighbour patterns beyond
       the shields.
     - shown: 0.41 ps at tt, 1.87 ps at ss, 0.10 ps at ff (``clock_shift``,
       CI run of commit 8299d9e at ss, single runs on commit 5ba53f4 at
       tt and ff, schematic)
   * - 8
     - res_high_po moves +19% at ss and -15% at ff, which breaks absolute
       resistor budgets and drops the ladder current to 40 uA at ss.
     - medium
     - Budgets on the source-to-termination ratio (4.0 within 3%) with
       +/-20% absolute; the ladder sized for 50 uA at ss.
     - ``benches/driver.sp`` prints the ratio at each corner;
       ``benches/vref_ladder.sp`` prints the current at ss.
     - shown: ratio 4.002, 4.002 and 4.000 at tt, ss and ff (driver
       bench, CI run of commit 8299d9e); ladder current 209.1 uA at ss
       (``vref_ladder`` of ``make blocks``, same run), on the ladder of
       about 7 kOhm that repair B put in (schematic)
   * - 9
     - The lane could cost 6 CPU seconds a bit rather than one, which puts
       CI past its limit on 2 cores.
     - medium
     - Bench drivers for the neighbours, segmented slices and shared
       loads simulated as one instance with a multiplier, the cost
       measured on a short run first.
     - The lane bench prints ``cpu_s_per_bit``; the CPU and wall time of
       a clean-clone CI run are in the README, section 2.4.
     - open: 6.0, 4.7 and 7.8 CPU s a bit at tt, ss and ff (lane bench,
       CI run of commit 8299d9e, beside the other benches), and the whole
       run misses its budget (finding 14)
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
     - Logic bench cases ``framing_reset_apart``, ``tx_late_5us`` and
       ``tx_late_50us``.
     - shown: a 2-bit sideband request and acknowledge before every
       step; ready 21.4 and 22.3 us after a transmit half released 5 and
       50 us late, with 2 and 22 restarts (cause: no acknowledge)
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
     - shown: each slicer's window is centred on its own pre-trim code
       (finding 10); ``opposite_die_corners`` (ss into ff and ff into ss,
       +-40 mV offsets) reaches ready with 0 errors at the trained codes
   * - R3
     - The deskew range at ff (889 ps) cannot hold an eye of 420 ps that
       an outer bit with one neighbour can show, so a good link can fail
       training.
     - high
     - A range of at least 2 UI (1000 ps) at ff; the model bench sweeps
       the fixed delay over one UI.
     - ``benches/deskew.sp`` range at ff; logic bench case
       ``skew_across_ui``.
     - shown: 1214 ps at ff; the fixed delay moved
       across one UI in 10 steps, each trained within one code of the
       eye centre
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
     - Logic bench cases ``no_forwarded_clock``,
       ``clock_lost_mid_sweep`` and ``ppm_100``.
     - shown: with no clock the cause is recorded and the sequencer
       restarts (6 restarts in 20 us, never ready); a clock lost at
       6.2 us is recorded at step 3 and training ends 23.1 us after it
       returns; 6,000 mission words at 100 ppm with 0 errors and 0 slips
   * - 10
     - One 32-code Vref window for both slicers of a bit cannot hold both
       crossings: a transmit die at tt and 1.89 V into a receive die at ss
       and 1.71 V with offsets of +40 and -40 mV puts them at codes 31
       and 48.
     - high
     - Each slicer has its own window, centred on its own pre-trim code.
     - Logic bench case ``opposite_offsets_mid_levels``.
     - shown: 16 mid levels one code apart, 16 positions between taps;
       all 16 runs reach ready, every threshold within one Vref step of
       the line (worst 4.95 mV)
   * - 11
     - The deskew sweep ran before any Vref trim, so with +40 mV of offset
       and dies at opposite corners every code counts errors and the kept
       code is arbitrary.
     - high
     - A six-code binary pre-trim of each slicer on the calibration
       preset before the deskew sweep.
     - Logic bench case ``opposite_die_corners``, both orders.
     - shown: ready with 0 PRBS errors at the trained codes, ss into ff
       and ff into ss
   * - 12
     - Time-outs were final, so a transmit die released 5 us late ended
       training for good, and a clock lost in mid-sweep left the
       sequencer waiting with no cause.
     - high
     - A watchdog on every step, counted on the local clock; on expiry
       the cause is recorded, the sequencer holds 1 us and restarts, and
       restarts are counted. Only the calibration failure is final.
     - Logic bench cases ``tx_late_5us``, ``tx_late_50us``,
       ``no_forwarded_clock``, ``clock_lost_mid_sweep``,
       ``no_vref_window``.
     - shown: see R1 and R4; ``no_vref_window`` ends in the failed state
       with cause 'no Vref window' after 21.4 us, with no restart
   * - 13
     - A deskew code that jumps while the clock runs shortens a clock
       pulse in the chain and can slip the demux dividers, and a code
       written in calibration hold then corrupts mission data.
     - high
     - Codes move one step a word, in training and on register writes,
       and leaving calibration hold after a write runs word alignment
       again.
     - ``benches/deskew_jump.sp`` at ss; logic bench case
       ``deskew_write_in_hold``.
     - shown: a jump from code 127 to 20 at ss shortens an sclk half
       period to 208.1 ps and slips the capture clock, which counts 9
       edges in 11 clock cycles, while a one-step change gives 482.5 ps
       and no slip (``deskew_jump`` of ``make blocks``, CI run of commit
       8299d9e, schematic with the extracted pairs in rx_data). In the
       logic case, in the same run, the codes move one step a word,
       framing runs again and 64 mission words are right on all 16 bits
   * - 14
     - The CI budget fails on 2 cores: each lane bench is some 25 CPU
       minutes a corner, the model bench repeats its block runs, and the
       faults rerun their benches at every corner.
     - medium
     - A CPU budget of 160 minutes for the whole run, short block runs
       (the delay table from the chain with its real driver and load plus
       one run of the fixed path), and short benches for the faults.
     - The CPU table in the README, from the CI run.
     - open: the clean-clone CI run of commit 39c1719, held to two
       cores with ``taskset``, took 117.7 CPU minutes and 59.6 minutes of
       wall time, against the budget of 100 CPU minutes by the project's
       own measure (``budget_ci_cpu`` in ``signoff/pending``); the faults
       now rerun short benches at tt, the lane deck, block runs, demux and
       deskew benches were cut where nothing is measured
       (``doc/failures/ci.md``). The run of commit 8299d9e had taken
       191.9 CPU minutes and 60.4 minutes on 8 cores, and a run of commit
       8da33eb on another machine of the same kind 262.8
   * - 15
     - The odd stream's first demux capture has no margin at ss, 1.71 V,
       -40 C: clock edge to latch output took about 620 ps there through
       the two-stage NOR latch, and the first row captured one divider
       clock-to-q after the next sclk rise. A copy of the demux bench
       with 115 mV lost 2 of 128 bits, and the lane bench stopped in its
       clock block run, which looked for each spine edge within 0.45 of a
       period of its far-pad edge. The forwarded clock is 40 to 50 ps off
       its half period through the whole path there.
     - high
     - A one-stage symmetric decision latch on a slicer core with no
       four-high stack; the first demux row clocked from a second drawn
       pair, the replica, on a copy of sclkb, so that its edge follows the
       decision and falls after both decisions of a cycle (the even
       retiming latch is then not needed and was taken out); the demux
       bench reads slack against the first row's own setup and hold,
       measured in the same deck, on the receive clock path's own clocks;
       the block runs pair clock edges by count from the clock's start.
     - ``signoff/slicer_pair.toml`` (decision latency at tt, ss and ff,
       -40 and 125 C); the demux rows of ``signoff/blocks.toml`` at ss,
       -40 and 125 C; the clock path rows of ``signoff/blocks.toml``;
       ``make lane-crossed``.
     - open, and superseded for the pair and the replica by findings
       22 and 23: in the clean-clone CI run of commit 8299d9e the decision
       latency is 185.7 to 328.0 ps against 400 ps at tt, ss and ff,
       -40 and 125 C, and the demux slack at least 196 ps with 0 of 58
       bits wrong at ss, -40 and 125 C, at 10 and 50 mV (extracted
       pairs); every lane, model and logic row of ``signoff/lane.toml``
       holds at tt, ss and ff, after sclkb's split was retrimmed for
       the replica's clock load (``doc/failures/rx_clock.md``, section
       19); the whole lane carries 151 bits at ss, 1.71 V, -40 C and
       160 at ff, 1.71 V, 125 C with no error (``make lane-crossed``,
       commit fa2cdde, ``doc/crossed_corners.md``, section 5); the
       whole clock path's sclk-to-sclkb interval is 38.4 ps off at ss,
       1.71 V, -40 C against 20 ps
       (``blocks:spec:clock_path_interval_ss_cold``), and there the
       model's sampling phase is 44.1 ps off the lane's
   * - 16
     - The block benches that CI kept judged nothing, since ``signoff
       sim`` prints figures and holds none of them to a limit: a planted
       tap-decoder slip printed 128 decoder errors and passed, and the
       demux bench read a raw distance to an ideal clock edge as margin.
     - high
     - A configuration of kind models, ``signoff/blocks.toml``, whose
       rows are the blocks' budgets at the corners where CI runs them,
       with the crossings through ``at`` and every known miss on the
       pending list with its figure; demux slack against the first row's
       own setup and hold, on the receive clock path's own clocks.
     - ``signoff run signoff/blocks.toml`` in CI; the planted
       tap-decoder slip must fail it, checked once by hand.
     - shown: ``signoff/blocks.toml`` now holds 19 more rows on the ten
       benches that ``make blocks`` used to print (tap decoder errors and
       checks, pad capacitance, Vref selector kickback and settling, ladder
       current and tap resistance, clock receiver duty and start, final
       mux lane skew, half-slice figures, deskew jump slips, channel loss
       and pulse error, clock edge shift), each at the corner where CI
       runs its bench, and it replaces ``make blocks`` in CI. The planted
       slip (xmain1 on post0) fails it: ``decoder_errors`` 128 against 0
       and ``SIGNOFF FAIL``, exit 1 (``signoff run signoff/blocks.toml
       --only spec`` in a copy of commit edf52fd, ``doc/corners.md``,
       section 10). Two rows miss and stand open: the final mux's lane
       skew at ff (12.33 ps against 10) and the clock path's interval at
       ss, 1.71 V, -40 C
   * - 17
     - At ff the deskew sweep can miss a crossing narrower than one code
       and keep a code beside an eye edge: ``skew_across_ui`` on the ff
       parameter files trained bits 0 and 15 to code 42 against a centre
       of 59.0. The checker re-seeds every slot, so a slicer whose instant
       moved into the next bit counts no error. CI runs the case at tt
       only.
     - high
     - A free-running reference state per slicer, seeded once, marks a
       bit boundary wherever a re-seeded state differs; an error-free run
       longer than one bit in codes is rejected; the check step also tests
       the kept code a few codes either side.
     - ``skew_across_ui`` and ``window_edge`` at tt, ss and ff with skew
       steps finer than one code on bits 0 and 15; a case whose eye is
       wider than the range.
     - planned: the repair of the training at every corner is not built;
       the logic bench runs at tt only, where ``skew_across_ui`` passes in
       the CI run of commit 8299d9e, and the ff lane's training rests on
       where the crossings of its parameter file fall
       (``doc/crossed_corners.md``, section 5); no row of
       ``signoff/pending`` holds the case
   * - 18
     - ``release_pointers`` (17 synchronisers) and ``data_valid`` (one)
       are combinational decodes of the sequencer's binary state, so a
       decode glitch on a state change can reset one bit's FIFO write
       address for a cycle.
     - high
     - Every signal that enters a synchroniser comes from a flop.
     - A test that finds every synchroniser's input in the RTL and fails
       where logic drives it.
     - planned: part of the repair of the training at every corner;
       both signals are still decoded from the state in
       ``rtl/rx_sequencer.sv``, and the test is not written
   * - 19
     - The model's slicer is noiseless, so no Vref code gives a partial
       ones count: a mutant that returns the window start on partial
       counts passed 19 of 20 Vref cases. The error-rate estimate's 1 mV
       and 2 ps are assumed, not simulated.
     - medium
     - A seeded input-referred noise in the model's slicer and a random
       jitter on its sampling instants, sized from ``.noise`` runs of the
       extracted pair, the clock receiver and the deskew chain at the same
       corner; the residual limit tightened to about half a step plus
       three sigma.
     - Vref cases run with noise; the estimate states its noise and
       jitter with their runs.
     - planned: the model has no noise yet, and the datasheet's error
       rate states the assumed 1 mV and 2 ps
   * - 20
     - The measurements' table reader maps columns by position, so a
       header with two vectors swapped or renamed (sclk and sclkb, or two
       supplies) is accepted.
     - medium
     - The reader checks every header name against what it expects.
     - Unit tests with a swapped and a renamed column, which must fail.
     - planned: the reader checks the number of columns only
   * - 21
     - Figures marked as from the CI run were older than it: the
       datasheet's deskew table, kickback, far-pad edge and serializer
       skew, and seven statuses of this table. The CPU time of a CI run
       was under-stated. The receive half synthesises to 48,415 sky130hd
       cells (0.449 mm² of cells, 7,653 flip-flops, 1,690 cells a bit in
       the lane trainer), which makes the stock flow of release 4 long in
       CI.
     - medium
     - Figures regenerated from the final run's report, each naming its
       run; a CPU budget of 100 minutes by the project's own measure; one
       sweep engine shared by the 16 bits, with only per-bit results per
       bit.
     - The README's CPU table from the final clean-clone run; the receive
       half's cell count after synthesis, printed by the flow.
     - open: the datasheet's figures, this table's statuses and the
       plots were made again from the CI run of commit 8299d9e or from
       named single runs, and the README's from the CI run of commit
       39c1719, which took 117.7 CPU minutes on two cores against the
       budget of 100 (``budget_ci_cpu``); the cut of the receive half's
       48,415 cells is planned in release 4's flow
   * - 22
     - The capture clock rested on an untrimmed analog decision. The
       replica pair decided a shared input node against two references
       that stepped about 40 mV either way, and the clock edge kicked that
       node by 65 mV. With 30 fixed-seed mismatch samples the replica
       bench of the present design counts missed capture-clock edges in
       30 of 30 samples at ss, 1.71 V, -40 C and at ff, 1.89 V, -40 C
       with 50 mV added to its input either way, and in 1 or 2 of 30 with
       no offset (``doc/failures/rx_data.md``, section 27). A stopped
       c500 or c500b slips the bit's words until the next training.
     - critical
     - The replica's two Vref inputs are the pattern divider's q and qb,
       so each swings rail to rail and both are loaded alike, and its
       shared input sits at a sixth of the supply, from one divider for
       the slice's 16 bits with a decap at each bit. A gate at 0 V wins
       and a gate at the supply is off, so no offset turns a decision.
       The replica path is its own level, ``spice/top/rx_capture.spice``.
     - ``benches/replica.sp`` with 30 fixed-seed mismatch samples at ss,
       1.71 V, -40 C and ff, 1.89 V, -40 C, 50 mV added either way,
       rows ``replica_missed_edges`` and ``replica_cycles_checked`` of
       ``signoff/blocks.toml``; the demux rows at 10, 50 and 150 mV.
     - shown: in the clean-clone CI run of commit b166c1c the replica
       bench counted 0 missed edges in 32 cycles of each of 30 samples at
       ss, 1.71 V, -40 C and at ff, 1.89 V, -40 C, with the StrongARM
       pair as extracted; on the old replica the same bench counted
       missed edges in 30 of 30 samples at both (commit dd5df48). The
       demux rows at ss, -40 and 125 C hold at 10, 50 and 150 mV, the
       smallest slack being the odd setup slack at 10 mV at ss, -40 C
       (80.5 ps), with 0 of 56 bits wrong in every run
   * - 23
     - The redrawn comparator was no longer a StrongARM: the input pair
       and the cross-coupled PMOS both hung from the tail, so the losing
       input PMOS kept sourcing current for the rest of the evaluation
       (553 uA a slicer at tt), and the regenerative pair had no gain
       ahead of it.
     - high
     - A PMOS-input StrongARM again: the low-Vt cross-coupled PMOS
       stand on the input pair's drains dp and dn, xp and xn are reset
       to ground and dp and dn equalised while the clock is low, so that
       no path from the supply to ground is left once a slicer has
       decided. The pair is redrawn.
     - The pair's rows in ``signoff/slicer_pair.toml``: decision latency,
       the current over the last 200 ps of the evaluation, the losing
       output's peak and what is left at the next edge, at tt, ss and
       ff, -40 and 125 C; the locked offset row; the lane's energy.
     - open: the StrongARM is drawn and passes DRC, LVS, extraction,
       the loser-peak and residue rows and the planted fault in the CI
       run of commit b166c1c, and its core draws 0.017 uA once decided
       (schematic hand run at tt); the offset after trim is 5.94 mV
       against 15 mV (30 samples at tt, commit 77838d2). Its decision
       latency is 437.0 ps at ss, 1.71 V, -40 C against 400 ps
       (``slicer_pair:spec:decision_latency``, 311.5 ps at tt and at
       most 398.8 ps at ss, 125 C), the current over the last 200 ps of
       the evaluation reads 176 to 878 uA against 20 uA because the
       decision itself still moves there
       (``slicer_pair:spec:current_after_decision``), and the 10 mV
       decision at ss takes 390 ps (``lane:spec:slicer_decision_10mv``);
       the attempts are in ``doc/slicer_decision.md``, section 6. The lane's energy at tt is
       15.1 pJ/bit in the CI run, against 16.0 pJ/bit with the pair
       before
   * - 24
     - Figures that CI printed and no row judged: the driver's
       data-to-clock edge difference (24.1 ps at ss against 10 ps) and
       source-to-termination ratio, the half-slice's edge difference at
       tt and ff (14.5 and 13.2 ps), the clock receiver's duty and the
       Vref selector's kickback at the corners where they are largest,
       and the decision's losing output and residue. Two pending rows
       stood under keys that matched no check.
     - medium
     - Every budget figure that a CI bench prints is a row at each
       corner where the bench runs, and each miss stands on the pending
       list under its row's key with its figure.
     - Rows of ``signoff/lane.toml`` on the driver and deskew benches,
       rows of ``signoff/blocks.toml`` on the half-slice, final mux, pad,
       clock receiver and Vref selector benches at their corners, and
       the rows of ``signoff/slicer_pair.toml``.
     - shown: the rows are judged in the CI run of commit b166c1c, and
       three miss, each keyed on the pending list with its figure: the
       driver's edge difference at ss (24.1 ps), the half-slice's at tt
       and ff (14.5 and 13.2 ps) and the final mux's lane skew at tt
       and ff (11.7 and 12.3 ps); the clock receiver runs at tt and ss
       and the Vref selector at ss and ff, the corners where their
       figures are largest
   * - 25
     - ``clock_receiver_start`` could not fail: the settled bias was
       averaged over the last cycle of the settling loop, so the figure
       was at most 199 ns against its row's 200 ns.
     - medium
     - The bench runs to 261 ns, takes the settled bias over 259 to
       260 ns and counts cycles to 259 ns, so the figure can read up to
       239 ns.
     - ``benches/clock_rx.sp``; a copy with a feedback resistor of
       795 um instead of 53 um reads 210 ns and fails the row
       (``doc/failures/rx_clock.md``, section 22).
     - shown: the row reads 29 and 36 ns at tt and ss in the CI run
       of commit b166c1c, and the copy with the slower coupling fails it
       at 210 ns
   * - 26
     - A pending row blamed signoff for labelling rows "schematic" when
       the bench also holds the extracted pair, which is what signoff is
       meant to do, and the datasheet kept figures older than its run.
     - medium
     - The row is gone, the documents say "schematic with the extracted
       pair", and the datasheet's figures come from one named run.
     - The pending list; the datasheet against its named run.
     - shown: ``tool_netlist_column`` is off the pending list, and the
       datasheet's figures come from the CI run of commit b166c1c or name
       their own run
   * - 27
     - No document said that trained codes hold only at the temperature
       and supply of training.
     - medium
     - Bring-up and datasheet ask for training again after a change;
       mission-mode re-centring is later work.
     - No run holds codes across conditions.
     - planned

3. Repairs from the review of release 1
=======================================

The review of release 1's runs asked for three repairs, listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 27 20 12

   * - No.
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - A
     - The deskew bench read some codes up to 11 ps wrong: at ss it gave
       steps of 5.1 and 21.7 ps around codes 102 to 104, where static
       runs give 16.1 and 11.6 ps, because the sclk edge read after a
       switch was still moving.
     - Each code is switched at a quiet moment of the stage it loads and
       read on two cycles of both sclk and sclkb, which must agree within
       1 ps (the 0.8 to 1 ps alternation that the divider puts on sclk
       removed); a code that never settles fails the bench. The step
       figure is the larger of both outputs.
     - ``benches/deskew.sp`` against static runs of single codes.
     - shown: at ss the steps from code 101 to 105 are 11.9, 15.8, 11.9
       and 16.0 ps against 11.6, 15.9, 11.6 and 16.2 ps from static runs
       with the same time step
   * - B
     - The block benches reached only 25 C, or only ss, and vref_tapmux
       settled a full-span step in 46.8 ns at ss against its 48 ns
       allowance.
     - Every block bench runs at tt, ss and ff by ``make corners``;
       the Vref selector was rebuilt as a two-level one-hot tree of NMOS switches on a ladder of about 7 kOhm, because the release 1 pair, measured against the tap at rest with both selectors on the ladder, took 123 ns at ss.
     - ``make corners``, recorded in ``doc/corners.md``.
     - shown: every block bench at tt, ss and ff, and a full-span Vref
       change settles in 26.5 ns at ss (``vref_tapmux`` of ``make
       blocks``, CI run of commit 8299d9e, extracted pair); the budgets
       missed at the corners stand in ``signoff/pending``
   * - C
     - The lane bench held 975 lines of every stage in one file.
     - The stages are split one a file, and the block runs are a module
       of their own that the model and lane benches both call.
     - ``scripts/`` and its unit tests.
     - shown

4. Design failures met
======================

The design failures met while the blocks were brought up are kept with
their causes and fixes in ``doc/failures/``, one file a group of blocks.

5. Runs behind the status
=========================

The statuses of findings 22 to 26 come from the clean-clone CI run of
commit b166c1c (``CI=true bash .ci/run`` with an empty HOME on eight
cores, exit 0) and the runs named beside them; the earlier statuses are
those of the runs named below, and where a later finding supersedes one,
its row says so.

The figures in sections 2 and 3 come from the clean-clone CI run of commit
8299d9e (``CI=true bash .ci/run`` with an empty HOME: ``make blocks``,
then ``signoff run`` on ``signoff/slicer_pair.toml``,
``signoff/blocks.toml`` and ``signoff/lane.toml``), unless a run is named
beside them. The block, deskew, slicer, demux, clock path and lane benches
simulate the extracted slicer pair and the schematic of every other
block, and the logic bench's cases run the real RTL around the model with
the parameter files in ``tb/params``. The clock-shift figures of finding 7
at tt and ff come from single runs of ``signoff sim signoff/lane.toml
clock_shift`` on commit 5ba53f4, whose netlists and benches are those of
the CI run. The static deskew runs of repair A, the crossed corners and
the release 1 selector's settling come from single runs recorded in
``doc/corners.md`` and ``doc/crossed_corners.md``. The steps from code 101
to 105 in repair A come from the CI run of commit 6e4a802, before the
deskew bench ran with device bypass, which moves no step by more than
0.52 ps.
