# RX clock path: design failures

## 1. rx_clock unpowered in the deskew bench

The first deskew run found no edge on the spine, and every node inside rx_clock sat at 0 V. ngspice replaces a node name by a parameter of the same name on an instance line that carries more than about 100 nodes. The rx_clock instance has 132, so its `vdd` became the expression `{vdd}`, a new node with nothing on it. A short deck showed the limit between 100 and 101 ports and showed that a supply net with any other name works. The benches now call the supply net `supply`, and any deck that instantiates rx_clock must do the same.

## 2. Duty-cycle error from the slicer clock splitter

The first splitter took sclkb through a pass gate and a weak cross-coupled pair at the middle nodes, straight from the last chain stage. The pair fought the pass gate, the last stage loaded unevenly, and sclk came out 54 ps short of half a period at tt. The splitter now squares the chain output with one inverter, takes sclk through the pass gate and sclkb through an inverter, and places the weak cross-coupled pair on the outputs. The output inverters and the spine driver were then resized, which brought the duty-cycle error at tt to about 5 ps at the low codes.

## 3. Unequal rising and falling steps of a load unit

The first load unit was an NMOS switch and an NMOS gate capacitor. The switch passes only up to about vdd - vt, so one unit moved the rising edge of its stage by about 10.5 ps at tt and the falling edge by about 5.5 ps. Two stages were then put on every code line so that each clock edge took one rising and one falling share of a step. That balanced the delay steps but not the duty cycle, because the two stages of a pair see different input slopes. In the full 128-code sweep at tt the duty-cycle error at sclk grew to 41 ps by code 50, and from code 58 the delay fell again as the clock pulse closed (194 ps of error at code 61).

The unit is now a transmission gate, with its own small inverter for the complement, and a capacitor of one NMOS and one PMOS gate. The deskew_stage bench at tt gives 1.2 ps of difference between the rising and falling step and 6.2 ps of duty shift over a whole pair, against 4 ps and 56 ps before. In the chain at tt the duty-cycle error is about 1 ps at code 0 but still grows to 23 ps by code 16, where the first pair is full, because that pair is driven by the sharper spine edges. The first steps are also about 17.7 ps, which leaves little margin to the 25 ps row at ss. Both are open, and the full sweep at every corner is still to be run.

## 4. Crossing times limited by the time step

With a 20 ps time step the delay at code 0 at ff came out 14 ps longer than with a 5 ps step, and two adjacent steps of the same load came out as 6 and 15 ps. The deskew bench therefore runs with a 10 ps step, which gives the code 0 delay at ff within 3 ps of the 5 ps result. The cost is about 30 CPU seconds a code on a loaded machine, so one corner takes about an hour.

## 5. Crossing skew at ss

The pass gate and the inverter of the splitter track differently with process. At ss the crossing skew between sclk and sclkb is about 22 ps against a few ps at tt and about 6 ps at ff. This is not yet fixed.

## 6. Simulation cost of the transmission-gate chain

The chain of item 3 held 16 stages of sixteen transmission-gate units (about 98 transistors a stage), and the spine carried 15 more such stages as loads, about 3,000 transistors in all. The deskew bench took about an hour a corner, and the lane, which runs this chain with every other block, could not afford it. The chain is now 32 stages of four two-transistor units, 127 units for t0 to t126,. The clock path is now 346 transistors. The deskew bench steps all 128 codes inside one transient with a 5 ps maximum time step. Each code line rises 2 ns after the one before, and each code is read on the first pair of edges that passes the newly loaded stage after its switch, so the bench runs in five to ten minutes a corner.

## 7. Series-switch unit in the spread chain

The first unit of the reworked chain was again an NMOS switch in series with an NMOS gate capacitor. In a chain of unloaded stages one unit of 2.5 x 0.7 um delayed the rising output of its stage by 13.5 ps and the falling output by 4.9 ps at tt. Code lines that alternate between odd and even stages cancel this over each pair of codes, but every odd code carried the whole difference, and in the chain the delay steps alternated between 2.3 and 16 ps while the duty-cycle error stepped between 10 and 26 ps.

The unit is now a PMOS gate on the stage output whose source, drain and well form a node that the NMOS switch grounds. With the well at vss the gate stays in accumulation over the whole swing, so the capacitance is close to linear. One unit of 1 x 0.5 um then moves the rising and falling edges by 10.9 and 10.6 ps at tt, 11.0 and 13.7 ps at ss, and 10.4 and 8.5 ps at ff. Each unit needs its own small n-well, and its well-to-substrate capacitance stays on the node when the switch is off. That residual is not in the schematic and must be checked once the cell is drawn.

## 8. Receiver duty cycle not settled in the deskew bench

The deskew bench read code 0 about 2 ns after the clock started. The clock at the spine then still moved by about 1 ps a cycle, from +3 ps to +12 ps of duty-cycle error at tt over the first 30 ns, while the receiver input settled to its running bias through the 50 kohm feedback resistor. The spine driver had been trimmed on that unsettled clock, and the drift also read as a duty-cycle error that grew with the code. The bench now holds code 0 for the first 42 ns and traces it 36 ns in, and the spine driver's PMOS was reduced from 17.5 to 16.2 um.

## 9. Slicer clock duty cycle over the corners

With the chain fixed, the squaring inverter (2.6/1) still drove the pass gate and the split inverter with slow edges. Its share of the duty-cycle error was +12 ps at ss and -8 ps at ff, and at ff sclk came out 24 ps long and sclkb 20 ps short at code 0. The squaring inverter is now 5.2/2, the chain inverters are 2.5/1, and the sclkb driver's PMOS is 4 um. On the settled clock at code 0 this gives the duty-cycle errors in the table below.

| corner | sclk (ps) | sclkb (ps) | crossing skew (ps) |
|---|---|---|---|
| tt | +4.0 | -4.4 | 3.4 |
| ss | +0.8 | +7.9 | 6.8 |
| ff | +6.0 | -9.2 | 6.5 |

The chain itself also moves the duty cycle by a fixed amount per stage, about -0.25 ps a stage at tt and ss and +0.15 ps at ff with 2/1 inverters. Its cause was not established. It is absorbed in the trim above, but a longer chain would need it addressed.

## 10. Neighbour stages with m=15 left out of the spine load

The other 15 bits' first stages were one deskew_stage instance with m=15. A code 0 run with that instance gave the same pad to sclk delay as a single stage (354.6 ps modulo the period at tt), while 15 separate instances gave 380.9 ps, so ngspice ignored m on that instance with this kit and the spine carried one fifteenth of its load. The neighbours are now one inverter of 15 single-finger devices, each sized as the deskew_stage inverter, which gave 383.7 ps. The heavier spine cut the duty cycle at clk by about 10 ps at every corner, and the spine driver's PMOS was raised from 16.2 to 17.8 um to restore it. The clock_rx bench again loads the spine with 16 separate stages.

The settled duty-cycle errors at code 0 after this change are given in the table below.

| corner | sclk (ps) | sclkb (ps) | crossing skew (ps) |
|---|---|---|---|
| tt | +4.3 | -5.5 | 3.9 |
| ss | +2.8 | +6.1 | 6.9 |
| ff | +5.4 | -8.4 | 6.4 |

The same deck also reads about 7 ps less delay under signoff, which runs ngspice with `ngbehavior=hsa`, than with the default behaviour. The steps and the range agree within a picosecond, so only the absolute delay is affected.

## 11. Deskew bench read moving edges

The release 1 deskew bench read each code on the first edge after its switch, at a fixed clock phase, so the edge could pass the loaded stage while its unit was still switching. At ss it gave steps of 5.1 and 21.7 ps around codes 102 to 104 where static runs give 16.1 and 11.6 ps. The bench now switches each code line 150 ps after the last edge of the previous code has passed the stage it loads, and reads every code on two cycles of both sclk and sclkb. A code whose two cycles differ by more than 1 ps is held again for up to 8 cycles after the sweep, and the bench fails if it never settles. Switching 75 ps after an edge added 0.5 ps to that edge's sclkb delay, and 150 ps leaves at most 0.2 ps.

## 12. Alternating sclk edges

Two successive sclk edges of a fully settled code differ by 0.82 ps at ff, 0.91 ps at ss and 1.04 ps at tt, because the divider on sclk loads alternate edges differently. A plain 1 ps agreement test would have failed every code at tt. The bench measures the alternation on code 0 and removes it before the test, and each code's delay is the mean of its two cycles. sclkb alternates by about 0.1 ps.

## 13. ngspice control-language traps in the sweep

`alter $var[pwl]` is ignored without a message, so the bench uses `{$var}[pwl]`. `vector(n)` holds 0 to n-1, not zeros. `delete all` also drops the save list, although the running transient is not affected. The first pause of the transient is logged as too many iterations without convergence after an operating point that has converged, and the deck says so where it pauses.

## 14. Deskew bench: false operating point under device bypass

Device bypass takes about a quarter off the deskew bench's transient (a ratio of 0.75 in a side-by-side run at tt) and moves no step by more than 0.52 ps. With bypass and gmin stepping, the operating point at ff settled with every chain node near 0.92 V, the pad at 0.27 V and sclk at 0.91 V, where the solution without bypass has the chain at the rails, the pad at 0.182 V and sclk at 1.89 V. The bench now solves `op` without bypass, keeps the pad, sclk, sclkb and chain nodes, turns bypass on with `gminsteps=0` so that the transient's own operating point is found by source stepping, and fails if the transient starts more than 10 mV from the kept solution. Option changes made at a pause of the transient are ignored by ngspice, so bypass cannot be turned on after the first step instead. With the final deck, `signoff sim signoff/lane.toml deskew` gave a range of 1440.4, 1665.3 and 1213.7 ps and a largest step of 14.58, 17.43 and 11.03 ps at tt, ss and ff (schematic), against 1441.4, 1668.6 and 1214.3 ps and 14.55, 17.39 and 11.03 ps before, and the planted wrong code line still gave steps of 28.1 ps at tt and 34.3 ps at ss.

## 15. Duty cycle of the whole clock path at ss, 1.71 V and -40 °C (open)

The clock_rx bench drives the receiver through the driver's leg resistors with clean 80 ps edges and gives 11.1 ps of duty-cycle error at ss, 1.71 V and -40 °C. The clock path bench (`benches/clock_path.sp`) drives it from the transmit clock lane through the channel's clock group and gives the figures in the table below, from `signoff run signoff/blocks.toml --only spec` on commit b48b9c9 (schematic).

| figure | tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| far pad high time less half a period | +1.4 ps | -36.5 ps | +6.8 ps | +49.1 ps | -18.5 ps |
| spine high time less half a period | +2.2 ps | -2.9 ps | +5.7 ps | -40.0 ps | -9.6 ps |
| sclk rise to sclkb rise less half a period, code 64 | +6.0 ps | -1.6 ps | +10.1 ps | -36.3 ps | -11.2 ps |

At that crossing the far pad is 49 ps long (FIR driver design failures, section 8). The receiver's self-bias holds amp's mean at that of its input, which leaves amp within 5 ps of half a period, but amp swings only from 0.35 to 1.14 V there with slow edges, and the second stage switches below amp's mean and shortens the high time by about 35 ps. The spine is 460 ps high, and sclk's rise leads sclkb's rise by 36 ps less than half a period. At ss and 125 °C the far pad is 36 ps short and the receiver brings the spine within 3 ps of half a period, so the transmit lane's error and the receiver's own do not keep a fixed relation that a size could cancel.

Two repairs were tried at ss, 1.71 V and -40 °C and at the plain corners, with `signoff sim signoff/blocks.toml clock_path` (schematic):

- The second stage was AC-coupled from amp through 200 fF with its own 50 kΩ self-bias, so that it switches at amp's mean. The interval error grew to -60.9 ps at ss, 1.71 V and -40 °C, and the change was dropped.
- A duty-cycle loop was added to clock_rx (commit 818cf1e): trim legs beside the second stage, half of the spine's mean against a quarter of the supply, and a PMOS-pair amplifier into 300 fF that sets the trim voltage. With the bench run to 40 ns, the interval error came to +10.6, +11.3 and +0.5 ps at tt, ss and ss, 1.71 V, -40 °C and +3.3 ps at ff, 1.71 V, 125 °C, and +10.4 ps at ff in a direct ngspice run of the same deck. The loop needs about 35 ns to settle at ss, 1.71 V and -40 °C, because the receiver's start-up holds the spine high for 4 ns and winds the trim voltage the wrong way first. Its operating point holds the spine at half the supply, which leaves every deskew stage at its switching point. The deskew bench then found the transient's start 715.5 mV away from its operating point at tt, and under signoff the operating point at ff failed gmin and source stepping and the run was stopped after 17 CPU minutes. The loop was taken out (commit 45dbb18).

A loop can only be kept once its operating point puts the spine at a rail, for example with the trim legs held off until the clock runs, and once it settles within the 30 ns after which the lane compares its sampling phase.

## 16. Clock lane block run lost the clock at ss, 1.71 V and -40 °C (fixed)

The block runs paired each spine edge with the far-pad edge before it within 0.45 of a period, and each chain node's edge with the node before it the same way. At ss, 1.71 V and -40 °C the receiver takes 596 ps on the rising edge and 507 ps on the falling one, so no spine edge was found and the model bench went on without a clock. The runs now count edges from the clock's start on both waveforms, pass over a first input edge that finds the output already on its new side, and fail when an edge is missing or extra or a delay exceeds a period. In the chain run at that crossing the first pulse leaves the switched loads uncharged and shrinks to a runt of about 110 ps at the last stage, which dies before sclk. The chain's count therefore starts 2 ns after the clock, and each stage takes up the count at the edge that the first counted edge became.

The model bench at that crossing (`signoff sim signoff/lane.toml model --corner ss --at temp=-40 --at vdd=1.71`) first stopped at the runt on commit 45dbb18, with 334 sclk edges for 337 at the last stage. On commit b48b9c9 it passes the clock lane run (25.8 CPU s) and the chain run (172.0 CPU s) and stops later: the slicer's resolution from the ramp run is 394.9 mV, outside the model's 0 to 50 mV, training ends without ready, and the model eye refuses the parameter file.

## 17. Slicer inputs on ideal sources in the clock path bench

The first run of the clock path bench stopped at 22 ps with a time step too small at the Vref source. The slicer pair's operating point leaves one of its decision latches at mid level, and with ideal sources on the pair's gates its regeneration stalled the first time steps. The data input is now driven through 80 Ω, as in the block runs, and Vref through 1 kΩ.

## 18. Far pad chatter broke the edge count at ss and ff (fixed)

With the count from the clock's start, the parameter runs of `make params` (commit baf4990) stopped at ss and ff with "far pad to spine: 69 edges at the output for 80 at the input" (72 for 76 at ff), while tt and ss at 1.71 V and -40 °C passed. The far pad rests at its mid level under the calibration preset, and as the clock starts it wanders a few millivolts about that level, which the count read as ten or so extra pad edges. Pad edges are now counted only where the pad goes on past its mid level by a tenth of its swing, and of several crossings the same way the last one before that is kept. The far-pad delays read back from the same runs are 501.4 and 464.3 ps at ss and 316.0 and 306.5 ps at ff, against 501.4 and 316.0 ps in the parameter files of the previous release, and unit tests cover the chatter with and without the band.

The model bench at ss, 1.71 V and -40 °C on the redrawn pair (`signoff sim signoff/lane.toml model --corner ss --at temp=-40 --at vdd=1.71`, commit c7a2083) passes its block runs and trains all 16 bits in 21.6 µs, with a model eye of 278.6 mV and 0.934 UI, so the stop recorded in section 16 on the slicer's resolution is gone with the faster decision.

## 19. sclkb's split untrimmed for the replica's clock load (fixed)

The replica-timed demux put the replica pair's clock inverter (2.52/1.26) on sclkb where the release 3 retiming latch had loaded both sclk and sclkb, and the split's output inverters kept the trim of the old loads (p 4, n 2). The deskew bench then put sclkb's rise 21.4 ps late of half a period at tt at the worst code (15.1 ps at ss, 19.7 ps at ff; CI run of commit adfd67e, schematic with the extracted pair), and the ff parameter file's odd column ran 7.1 ps behind the even one at code 0, where the logic's deskew sweep at ff then found no window for one bit (training ended without ready after 7 restarts, cause 5 at step 3).

The sclkb output pair was resized, and each size was run with the deskew bench at tt, ss and ff (`signoff sim signoff/lane.toml deskew --corner C` on copies of the tree, schematic with the extracted pair), and the likelier sizes at the two crossings of supply and temperature (`signoff sim corners/crossed.toml deskew --corner C`). The interval error at the worst code, with the largest high-time error of the three corners beside it:

| sclkb p/n (µm) | tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C | high time, worst of tt, ss, ff |
|---|---|---|---|---|---|---|
| 4/2 (before) | +21.4 ps | +15.1 ps | +19.7 ps | not run | not run | 18.2 ps |
| 5/2 | +11.6 ps | +5.4 ps | +10.0 ps | not run | not run | 23.2 ps at ss |
| 6/2 | +5.9 ps | -10.7 ps | +4.8 ps | not run | not run | 35.2 ps at ss |
| 7/2 | -7.5 ps | -13.4 ps | -2.7 ps | not run | not run | 44.2 ps at ss |
| 5/2.5 (kept) | +15.0 ps | +10.2 ps | +12.5 ps | -17.8 ps | -13.4 ps | 12.8 ps |
| 5/2.25 | +13.3 ps | +7.8 ps | +11.2 ps | not run | not run | 15.3 ps |
| 5.5/2.75 | +13.3 ps | +9.2 ps | +10.8 ps | -20.7 ps | -13.9 ps | 12.5 ps |
| 6/2.75 | +10.9 ps | +6.8 ps | +8.5 ps | not run | not run | 15.2 ps |
| 6.5/3.25 | +12.1 ps | +9.3 ps | +9.3 ps | not run | not run | 12.4 ps |

Widening the p device alone moves the interval fastest but lengthens sclkb's high time past 20 ps at ss; scaling both widths moves sclkb's rise with its fall. Over the codes the interval still spreads by about 10 ps at each corner (4.9 to 15.0 ps at tt with 5/2.5), which the chain's own duty-cycle drift sets and no size of the split removes, and from ss at 125 °C to ss at -40 °C it moves by some 25 ps. 5/2.5 is the one size of the table that holds the interval within 20 ps at all five conditions run.

Each of three sizes was also taken through `signoff sim scripts/params.toml params --corner C` and the logic's training on the model (`python3 scripts/training.py tb/params/C.txt DIR --taps 0 1`). With 5/2.5 and with 5.5/2.75 all 16 bits train at tt, ss and ff (21.80, 21.80 and 21.46 µs, no failed check). With 6.5/3.25 tt and ss train but at ff the training ended without ready again (7 restarts, cause 5 at step 3), with the odd column 3.8 ps ahead of the even one at code 0, against 0.2 ps with 5/2.5 and 2.1 ps with 5.5/2.75. That the sweep finds a window at ff for one split and not for a neighbouring one, all three within the budget at tt, ss and ff, is the narrow-crossing fault of the review's finding 17: at ff a crossing is about one code wide and the sweep can miss it. The sweep's repair belongs to the training at every corner; until then the training at ff rests on where the crossings of this parameter file happen to fall.

The whole clock path with 5/2.5 (`signoff sim signoff/blocks.toml clock_path --corner C`, run on the same netlists, schematic with the extracted pair) gives +6.2, +0.9 and +8.3 ps at tt, ss and ff, where the CI run of commit adfd67e gave +12.4, +6.0 and +15.4 ps with 4/2, and -11.5 ps at ff, 1.71 V, 125 °C. At ss, 1.71 V, -40 °C, where the receiver shortens the spine's high time by 40 ps (section 15), sclkb's earlier rise adds to that error: -38.4 ps against -29.2 ps with 4/2, which stays on the pending list with section 15's repair.

With 5/2.5 the deskew bench's transient at ff no longer starts from ngspice's source stepping: the bench runs its transient with `gminsteps=0` and device bypass, source stepping fails there, and ngspice's transient operating point finds the start (CI run of commit d025c55, where `signoff` notes that the operating point converged only by the transient fallback). The bench's own check holds that start within 10 mV of the first operating point, found by true gmin stepping, on the pad, sclk, sclkb and every chain node, and it passed, so the run went on from the same solution.

## 20. Deskew bench cost and its first edge after a code switch

The deskew bench held each code for two clock periods and read it on four edges, a rising sclk edge, the sclkb edge after it and the next pair. The first of them passed the newly loaded stage 350 ps after its code line started to rise, sooner than the 400 ps that a read edge must now keep from a switch so that the switch's floating node has settled. With the 28 ns settle and the 10 ps step, a corner cost 201 to 223 CPU s.

The bench now reads each code on one sclk edge and one sclkb edge, the first two that pass the loaded stage 400 ps or more after the switch. Edges pass a stage every 500 ps, and the next line must wait 150 ps after the code's last edge has passed the stage it loads (section 11). The edge 350 ps after a switch is therefore left out of the figures and a code lasts 1.5 ns. A shorter dwell such as the chain block run's 1.3 ns cannot hold a chosen pair of edges with both margins, because that run keeps whichever edges clear its 60 ps guard. The edge left out is still measured and must agree within 1 ps with the same clock's edge one cycle later once the divider's alternation is taken out. A code that fails is held again after the sweep as before, and no code failed at tt, ss or ff.

When the sclkb edge comes first, the high times and the interval pair it with the sclk edge through the pad's own edges. The interval of successive cycles moves by about ±0.5 ps with the divider's alternation. The old bench read every code on cycles of the same parity, which the timing of its sweep set, and at tt that was the better parity. The bench now gives the interval of the worse cycle, which is 1.0 ps more than before at tt.

A per-cycle readout of code 0 up to 45 ns decided the settle. It was taken with the bench's own netlist, time step and bypass, run by hand. Between 28 and 45 ns code 0's sclk delay still falls by 0.6, 0.7 and 0.35 ps at tt, ss and ff, and its interval rises by 0.7, 0.2 and 0.7 ps. A shorter settle would move the range by more than 0.3 ps, so it stays at 28 ns. At tt, ss and ff the worst intervals and high times come from codes above 90, which are read after 160 ns. The time step cannot be made coarser where no edge is timed, because the bench runs one transient, paused at every code, and its maximum step holds throughout.

The first version of the new sweep measured the first edge after the guard in both directions and kept the one that was found. signoff voided the run because the other measure had found nothing. The bench now measures the edge of the opposite direction first and then the next one in the same direction, so every measure it makes must succeed.

The figures before and after the change are given in the table below, from `signoff sim signoff/lane.toml deskew --corner C --out build/deskew_C` on commit 7c4f58b (before) and commit 477e309 (after), schematic with the extracted slicer pair. CPU time is the user and system time of the whole call.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_ps | 1440.8 | 1441.0 | 1665.4 | 1665.5 | 1214.4 | 1214.4 |
| step_ps | 14.835 | 14.82 | 17.47 | 17.41 | 11.525 | 11.49 |
| step_sclkb_ps | 13.0 | 13.0 | 16.1 | 16.1 | 10.55 | 10.68 |
| min_step_ps | 8.46 | 8.23 | 8.88 | 8.78 | 7.20 | 7.26 |
| duty_error_ps | 12.8 | 12.9 | 12.6 | 12.8 | 9.3 | 9.3 |
| skew_ps | 6.1 | 6.1 | 8.4 | 8.5 | 8.45 | 8.5 |
| delay_code0_ps | 1388.1 | 1388.2 | 1822.3 | 1822.3 | 1072.4 | 1072.5 |
| interval_error_ps | 15.0 | 16.0 | 10.2 | 10.4 | 12.5 | 12.46 |
| revisited_codes | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU time | 222.7 s | 179.1 s | 210.3 s | 173.3 s | 201.0 s | 152.0 s |

The two crossings of supply and temperature were run the same way with `--at temp=-40 --at vdd=1.71` at ss and `--at temp=125 --at vdd=1.71` at ff, and give the figures in the table below.

| figure | ss, 1.71 V, -40 °C before | after | ff, 1.71 V, 125 °C before | after |
|---|---|---|---|---|
| range_ps | 1986.8 | 1987.1 | 1230.4 | 1230.5 |
| step_ps | 17.825 | 17.797 | 13.555 | 13.58 |
| step_sclk_ps | 17.48 | 17.27 | 13.555 | 13.58 |
| min_step_ps | 13.21 | 13.22 | 6.855 | 6.785 |
| duty_error_ps | 30.27 | 31.81 | 23.63 | 23.64 |
| skew_ps | 13.2 | 13.25 | 10.5 | 11.3 |
| delay_code0_ps | 1906.1 | 1906.1 | 1335.5 | 1335.5 |
| interval_error_signed_ps | -17.75 | -18.79 | -13.41 | -13.447 |
| CPU time | 191.6 s | 167.4 s | 197.2 s | 144.1 s |

At both crossings the worst interval and high time come from codes below 11. A per-cycle readout of code 0 up to 77 ns at ss, 1.71 V and -40 °C shows the receiver settled there, with the interval moving by about 0.01 ps a cycle after 28 ns. The interval of successive cycles there moves by ±0.39 ps, so the worse cycle accounts for at most 0.78 ps of the interval's 1.04 ps change. The rest has the sign of an sclk edge that runs early, which is what the old bench read 350 ps after each switch, but the two causes were not run apart. The high times and the crossing skew are still read on one cycle each, so they keep the parity that the sweep gives them, and that parity now changes from code to code.

With the planted wrong code line (the deskew load switch fault, applied to a copy of commit c8a17a4), `signoff sim signoff/lane.toml deskew --corner tt` gives a largest step of 28.25 ps, against 28.1 ps in section 14, and fails the step row in 154.1 CPU s.

## 21. A lowered deskew code reads more delay than a raised one (open)

The deskew bench's sweep only raises code lines, and a code that does not settle there is set again after the sweep, which switches off every line above it. No code needed it in the runs of section 20, before or after the change. It was run on purpose on a copy of commit c8a17a4 in which codes 5 and 70 were sent to it, with `signoff sim signoff/lane.toml deskew --corner tt` (schematic with the extracted slicer pair). Both held codes settled on their first pair of cycles, but they read more delay than the same codes in the sweep, as the table below gives.

| code | sclk, sweep | sclk, held | sclkb, sweep | sclkb, held |
|---|---|---|---|---|
| 5 | 1443.96 ps | 1449.30 ps | 1450.21 ps | 1459.80 ps |
| 70 | 2157.74 ps | 2159.75 ps | 2170.84 ps | 2174.00 ps |

Code 5 was held after code 127, so 122 units had just been switched off. Code 70 was held after code 5, with 57 units off and 65 switched on again. The likely cause is the units' floating nodes. A unit switched off leaves its node near 0 V, where a unit that has never been on keeps its operating-point level, and the difference does not leak away within the few cycles held. The nodes were not probed. The bench's held reading is therefore not comparable with its sweep and would have moved the largest step from 14.8 to 18.5 ps in that run. In the lane the logic's training raises the code through its sweep and then sets a lower code, so the kept code's delay can differ from what the sweep saw until those nodes leak to their own level. Both are open.

## 22. The clock receiver's start row could not fail (fixed)

The clock_rx bench took the settled input bias as its mean over 219 to 220 ns, one cycle before the check at 200 ns after the clock starts, and counted the settling cycles from 20 to 220 ns. The last cycle counted was that same window, so it never read more than 5 mV off, and settle_ns was at most 200 against the row's 200 ns. A bias still drifting at 200 ns was measured against itself, so the row clock_receiver_start could not fail.

The bench now runs to 261 ns, 40 ns past its check. The settled bias is the mean over 259 to 260 ns, and cycles are counted up to 259 ns, so settle_ns can read up to 239 ns. The delay, duty cycle and power are still read at the check, and the power measure now fails the run when it is not found. At tt, ss and ff the bench gives the same figures as before (section 4 of mamori-link block benches at the corners), and at ss it took 17.4 and 17.7 CPU s in two runs against 16.6 s for the old bench (`/usr/bin/time`, user and system).

The row was shown to fail once, outside CI. The tracked files of commit 906f998 were copied with `git ls-files | tar` into `/tmp/hrows/scratch`, with the drawn pair in `build/layout`, and the feedback resistor xbias of `spice/clock_rx.spice` was lengthened in that copy to slow the AC coupling. Each case was run with

    signoff sim signoff/blocks.toml clock_rx --corner ss

and gave the figures in this table (schematic).

| xbias length | bench | settle_ns | duty_error_ps | clock_receiver_start |
|---|---|---|---|---|
| 53 µm (design) | present | 36 | 3.4 | met |
| 530 µm | present | 195 | 29.65 | met |
| 795 µm | present | 210 | 79.25 | missed |
| 795 µm | before the change (commit b3fb6aa) | 180 | 79.25 | met |

With the 795 µm resistor the bias at the end of the run is 857.7 mV, 7.3 mV below its mean at 219 to 220 ns, so the old bench took a bias still drifting as settled and passed the row. The duty-cycle row misses first in both slower cases, because a bias away from the amplifier's switching point skews the duty cycle.
