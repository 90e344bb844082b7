# rx_data design failures

The failures below were met while the dff, the rx_data assembly and their testbenches were brought up. Every figure is from the schematic.

## 1. Slow clock-to-q in the dff

The first dff drove q through two inverters after the slave's clocked inverter, and its clock-to-q was 201 ps at tt. The slave now reads the master's storage node, so its own input node already carries the inverted data, and q is driven from that node by one inverter. Clock-to-q fell to 175 ps at tt.

## 2. Setup time of the dff for a falling input

With a falling d the master node is pulled up through two stacked 1.0 um pfets and the storage inverter then pulls down through a 0.42 um nfet. Setup for a falling d was 142 ps at ss, against 67 ps for a rising d. The storage inverter was widened to 1.0/0.65 um, which brings the setup time to 127 ps at ss. Widening the input pfets to 1.68 um would give 93 ps but adds about 1 fF on every data input, so it was not kept.

## 3. Late even decisions at ss with a 10 mV input

The demux timing testbench at ss gives 18 word errors in 128 bits. The even latch output moves only 47 ps ahead of the rising edge of sclkb, so the slicer and SR latch together take about 450 ps from the rising edge of sclk, against a retiming dff that needs 127 ps of setup at ss. The even stream at the demux then moved 20 times where the latch output moved 36 times. An earlier run at ss on an earlier state of the shared cells gave no errors and 180 ps at the same point. The errors stayed at 18 with both dff sizings tried (storage inverter 0.84/0.42 um and 1.0/0.65 um, input pfets 1.0 um), so the dff is not the cause. The cause lies in the slicer and latch delay at 10 mV, and it is open. A faster decision at 10 mV or a faster latch would close it. A retiming latch that is transparent while sclk is low would also tolerate the late decision, but it departs from the planned flip-flop.

## 4. Time step collapse in the demux timing testbench

At ss the transient stopped with "timestep too small" on a clock source node, always at one of the pulse source's breakpoints, with trapezoidal integration and a 1 ps step limit. The run did not repeat at the same time point. The testbench now uses Gear integration, which ran cleanly at tt and ss.

## 5. Testbench control-script pitfalls

In ngspice, a `<` inside a `let` expression is taken as input redirection, so comparisons inside `let` must use `lt` and `gt`. Vectors created after a transient belong to that run's plot and vanish from view after the next run, so the dff testbench declares every vector before the first run and destroys each run's plot once it is measured.

## 6. Even retiming moved to a latch

Failure 3 was closed by holding the even decision in a latch that is open while sclk is low, in place of the flip-flop on the falling edge. A late decision now passes as soon as it lands and is held through the demux's capturing edge. The demux timing testbench at ss with a 10 mV input then gave 0 errors in 128 bits, with margins of 334 ps on the even stream and 297 ps on the odd stream (run `signoff sim signoff/lane.toml demux_timing --corner ss`, schematic).

## 7. Even margin judged at the wrong edge

The demux timing bench judged the even decision at the falling edge of sclk, where the retiming latch opens. Since the retiming became a latch, the decision must be in place when the latch closes, at the rising edge, and the bench read a margin of 0 at ss, -40 °C for the wrong reason. It now judges the even margin at the rising edge. It also saves only the nets that it checks and runs with a 5 ps step limit, which agrees with a 1 ps limit within 1 ps at a fifth of the CPU time.

## 8. Slicer trim bench: integration method lost on every reset

The slicer bench set `option method=gear` in its control block and called `reset` before every trial, and `reset` rebuilds the circuit without the options set there, so every trial ran on the trapezoidal method. The bench now changes its line and code sources with `alter`, so nothing is re-read and the sample's mismatch holds, and it states `method=trap`, the method that every earlier figure was measured with. With the trials guided by the slicer's own decision times, the bench runs 10.4 transients a sample instead of 29, and 30 samples take 4.3 to 4.6 CPU minutes at tt against 16.3 (`signoff sim signoff/lane.toml slicer --corner tt --samples 30`, schematic). The worst trimmed offset moved from 5.12 to 5.14 mV and every trim code stayed the same.

The threshold is not converged in the time step: on one sample a 5 ps step moves it by 0.29 mV and Gear at 10 ps by 0.10 mV, against the search's 0.1 mV resolution. The 15 mV limit leaves a wide margin, so the step was kept.

A hand run of a signoff deck must use signoff's start-up file (`SPICE_USERINIT_DIR` pointed at the run's `spice/` folder), because without it ngspice draws another mismatch sample.

## 9. Latch bench read the pair's outputs too early

When the sr_latch bench moved onto the pair's latches, its check that each state holds while both slicer outputs are low read the outputs 250 ps after sclk fell. At ss the resized slicer's outputs fall only about 350 ps after that edge, so the check failed on a sound latch. It now reads the last 40 ps before the next edge and judges each state from 200 ps after its own edge.

## 10. PWL source changed in place

The pair's slicer bench sets each slicer's input level for its own half period with one PWL source, changed between trials in place. `alter vline[pwl]` is refused, and the form that ngspice takes is `alter @vline[pwl]`.

## 11. Slicer bench too slow for two runs in CI

The pair's slicer bench runs 30 mismatch samples in each of two configurations. On the extracted pair it first took 1129 CPU s for 30 samples at tt (`signoff sim signoff/lane.toml slicer --corner tt --samples 30`), four times the single-slicer bench of release 2, because every trial simulates two Vref selectors and both slicers, and the slower drawn slicer needed more trials. On a mismatch sample the bench now stops once both trimmed thresholds are found, which the row needs, and leaves the offset before trim and the decision times to the nominal runs. A sample also runs at a 20 ps step limit, which moved the trimmed thresholds by at most 0.6 mV against 10 ps, and its guided searches fall back to bisection after three guided trials instead of five. The same 30 samples then took 427 CPU s, with the worst trimmed offset at 5.00 mV against 5.14 mV before.

## 12. Demux timing with the drawn pair

On the extracted pair the demux timing bench at ss stopped with "too few data moves": its input lies 10 mV either side of the mid level with Vref on the mid level, and the drawn pair's systematic offset of about 10 mV put one side of that input on the threshold. The bench now trims each slicer's Vref first, as training does, by bisection on the line's low level before the first bit, and then sets its 10 mV input about the slicer's own threshold. It then runs to its end, and at ss it finds 12 of 128 bits wrong, with capture margins of 394 ps (even), 96 ps (odd) and 343 ps (retiming). The drawn slicer needs about 390 ps to decide 10 mV at ss, and its latch sets 233 ps after it at tt and later at ss, so a 10 mV decision reaches the demux late in its cycle. Which bits fail, and why, was not analysed further in this release. This stands open in `signoff/pending`; the lane's own data lie far from the threshold and carry no errors at ss.

## 13. Decision latency of the four-high slicer core

At ss, 1.71 V and -40 C the pair took about 620 ps from the clock edge to its latch output, which left the odd stream's first capture without setup time. Replacing the two-stage NOR latch by a one-stage latch alone brought it to 603 ps (decision latency bench, extracted, commit baccad6): the core still needed 370 ps to bring the winning node to half supply. The cross-coupled PMOS stood in series under the input pair, so every path of the core held four devices, and at 1.71 V and -40 C both cross-coupled pairs were barely on at the common-mode step. In schematic runs with the extraction's wiring added as capacitors, the 8.4 fF on each of xp and xn cost 92 ps and the wiring of the buffer and latch nodes 88 ps at that crossing. The input pair now drains onto xp and xn and the cross-coupled PMOS hang from the tail, so no path holds more than three devices, and the same bench gave 351 ps at ss, 1.71 V, -40 C (commit 7b66f6e).

## 14. Both first inverters switched on the common-mode step

In the three-high core both cross-coupled PMOS are fully on at the clock edge, so xp and xn rose together to 0.85 to 0.9 V at ff and 125 C before they parted. That is above the threshold of the first inverters, whose strong low-Vt NMOS favour the decision edge, so the losing side's inverters switched as well. Its active-high output reached 1.29 V, the wrong side's latch driver fought the right one, and the reset took 84 ps against a set of 45 ps (decision latency bench with its check on the losing output, on the pair of commit 7b66f6e). The low-Vt NMOS pair was widened from 3 to 4 um, which lowers the common-mode step, and the first inverters' PMOS from 0.84 to 1.5 um, which raises their threshold. The losing output now peaks at 71.5 mV at ff and 125 C and under 23 mV elsewhere (commit fc8c025).

## 15. First inverters not recovered by the next edge

At ss, 1.71 V and -40 C the first inverter's output rose back through its 0.84 um PMOS against the gate of the latch's 4 um PMOS and its wiring. It reached 1.29 V only at the next clock edge, so the active-high output behind it was still at 0.87 V there (decision latency bench, 933 mV left at the edge, pair of commit 7b66f6e). The first inverters' PMOS are now 1.5 um and the second inverters' NMOS 1.2 um, and at most 7.2 mV is left at any corner.

## 16. Latch set and reset apart over temperature

The one-stage latch sets through its PMOS from the slow edge of the first inverter, which also drives the latch's gate load, and resets through its NMOS from the fast edge of the second inverter. At the cold corners the PMOS set slows and at ss and 125 C the NMOS reset slows. With 1 um pull-downs the reset took 83 ps against a set of 65 ps at ss and 125 C (commit 9b21b85). At 1.2 um they lie within 10% of each other at tt and 25 C and at ff and 125 C, but 21 to 25% apart at -40 C and 16% apart at ss and 125 C (commit fc8c025). Longer keepers changed the reset and not the set. The plan's 10% is not met at the temperature extremes, and the latency row, which includes both, is met at every corner.

## 17. Latch set and reset apart once timed from the slicer

Timed from the active-low set and the active-high clear, the latch's set and reset hid the inverter that only the reset passes. Timed alike from the winning cross-coupled node, the reset of the pair of commit afc4922 trailed the set by 28 to 43% at every corner and temperature (sr_latch bench, commit 731336f). No choice of gates removes the extra stage, because the latch PMOS needs a falling gate and its NMOS a rising one. The latch PMOS was narrowed from 4 to 3 um, the latch NMOS widened from 1.2 to 2.2 um and the second inverters' PMOS from 1.5 to 2.5 um, and set and reset now lie within 8.1% of each other at tt, ss and ff at -40 and 125 C (commit 0881a82).

## 18. Second inverters not recovered against a wider latch NMOS

With latch NMOS of 2.5 um and 3 um, the second inverters pulled outp and outn back down through their 1.2 um NMOS against the larger gate and its wiring, and left 84 and 270 mV on them at the next clock edge at ss and 125 C (decision latency bench, commit 731336f with those widths). The second inverters' NMOS are now 1.6 um, and with the 2.2 um latch NMOS at most 6.6 mV is left at any corner (commit 12a77fb).

## 19. Capture margins that hid the odd stream's missing setup

The demux bench reported the distance from each data move to the nearest capturing edge, with ideal antiphase clocks, and called it a margin. The first demux row captured both streams one divider clock-to-q after a rising edge of sclk, while the decision from the odd slicer's clock edge to its latch output took about 620 ps at ss, 1.71 V and -40 °C. At that crossing a copy of the bench with ±115 mV lost 2 of 128 bits, the odd data arriving 65 ps before the capturing edge against the flip-flop's 153.6 ps of setup, and the margin of 96 ps that the bench printed at ss did not show it. The first row is now clocked from a second drawn slicer pair on a copy of sclkb, so its edge follows the decision over process, supply, temperature and wiring, and the even retiming latch is gone (section 20). The bench now prints setup and hold slack: the data's gap to the capturing edge less the first-row flip-flop's own setup or hold time, found by spare flip-flops on the same edges in the same deck, with the clocks taken from rx_clock itself.

## 20. Replica-timed capture clock

The even decision is stable from about D after a rising edge of sclk until D after the next, and the odd one from D after the falling edge until D after the next, where D is the clock edge to latch output time. An edge at about sclk's fall plus D plus a fixed delay therefore lands inside both windows, after the odd decision has settled and before the next even one arrives, and the even decision no longer needs a latch to hold it. The replica pair decides ±50 mV about its own input each cycle, with its Vrefs switched by a divider on sclk, and its two latch outputs set on alternate cycles, so they form the 500 MHz two-phase clock of the first row directly, each phase rising on a latch set. The fixed delay is the two inverters that copy sclkb and the four of each capture clock buffer. On the pair of commit 8206e7f at tt, the capture edge comes 495 ps after sclkb rises and both decisions reach the first row about 230 ps after their clock edges at 50 mV, which leaves the odd decision 270 ps ahead of the edge and the next even decision 230 ps behind it (a trace of the demux bench's 50 mV run, commit ddb085e, extracted). The 250 MHz divider runs on the replica's c500, as it ran on the old divider's. The pattern divider stays on sclk, because it must move the replica's Vrefs well before the replica's next edge.

## 21. Spare flip-flop searches during a paused transient

The first slack bench searched the spare flip-flops' setup and hold by pausing the data run before each group of four capture edges and changing the spares' PWL sources in place. In ngspice 45 a PWL source changed while the transient is paused kept its old waveform, so no spare ever saw data and every search failed. Separate trials from the operating point cost about 6 CPU seconds a simulated ns once the receive clock path is in the deck, so the searches now run in the five trials that trim the Vrefs, with three searching spares a clock on a unity-gain copy of each capture clock, which split each interval in four.

## 22. Coarse time step in the receive clock path

With a 10 ps step limit the clock path's edges came 16 ps later than with 5 ps (Gear, tt), because the error adds up along the 32 deskew stages. The data runs and the spare searches keep the 5 ps limit. The trims read only held decisions.

## 23. Trim trials too short at ss, -40 °C

From the operating point the first rising edge of sclk comes 4.13 ns into the run at ss, 1.71 V and -40 °C, against 2.62 ns at tt, so a 5 ns trim trial read a decision that had not been taken. The first trial ran 8 ns, and at ss, 1.71 V and -40 °C the second rising edge of c500b, which places the spare flip-flops' data, came after its end (`signoff run signoff/blocks.toml`, commit 3e9220c, "capture clock missing in trial 0"). The first trial now runs 9 ns, the others through four capture edges, and each checks that both slicer clocks have risen twice at least 1.2 ns before the decision is read.

## 24. First word captured while the capture clocks start

At tt the demux bench found one wrong bit at each amplitude, in the first word at both, with the slack well above 0. A trace of the same run showed every pair captured right from the fourth on. The wrong bit belonged to a pair of the line's idle level, captured in the first nanoseconds after the operating point while the replica and its clock buffers start. The word check now leaves out the first three pairs, which hold only the idle level.

## 25. Spare flip-flop tests that started from the test before

The spare flip-flops of the demux bench ran their four tests on four consecutive edges of one clock: rising data setup, falling data setup, rising data hold and falling data hold. A test passed when q reached the level that it had to capture, but q started from whatever the test before had left. Where the rising setup test failed, q was already low when the falling setup test came, and a falling capture that barely moved the slave passed. The falling hold test depended on the rising hold test in the same way. At ss and 125 °C the bench read falling setup times of 46.2 and 47.6 ps and falling hold times of -48.6 and -48.7 ps (c500, c500b), where a copy that held each preceding test at 450 ps gave 112.5 and 111.2 ps and -29.4 and -28.2 ps, so the slack was overstated by up to about 65 ps.

Every spare now tests on alternate edges only. The edge between two tests captures a level held at least 1 ns either side of it, so each test starts with q at the level opposite to the one that it must capture, and the bench stops if q is elsewhere at the test edge. The searches run in the two data runs, on fifteen edges of each capture clock. Six searching spares a clock make twelve probes of each test a run, and the second run splits the interval that the first left, so each search ends within 2.4 ps. A search keeps the earliest passing probe above its latest failing one. The five trials only trim the Vrefs, and each reads a slicer's decision 800 ps after the third rise of its clock.

The figures before and after are given in this table, from `signoff sim -j 1 signoff/blocks.toml demux_timing --corner ss --at temp=125` and `--at temp=-40 --at vdd=1.71` on commit 7c4f58b (before) and f1328e4 (after), with the extracted pairs and every other block schematic. Setup and hold times are given as c500 / c500b.

| figure | ss, 125 °C, before | after | ss, 1.71 V, -40 °C, before | after |
|---|---|---|---|---|
| setup time, rising data | 64.4 / 62.7 ps | 62.4 / 62.1 ps | 45.2 / 46.4 ps | 46.0 / 46.1 ps |
| setup time, falling data | 46.2 / 47.6 ps | 113.6 / 114.0 ps | 75.9 / 75.1 ps | 139.7 / 137.4 ps |
| hold time, rising data | -46.6 / -47.1 ps | -45.3 / -45.1 ps | -31.9 / -31.9 ps | -31.8 / -31.9 ps |
| hold time, falling data | -48.6 / -48.7 ps | -28.9 / -27.2 ps | -74.9 / -74.2 ps | -54.7 / -54.1 ps |
| odd setup slack, 10 mV / 50 mV | 244.7 / 273.0 ps | 176.9 / 210.4 ps | 233.6 / 267.6 ps | 164.6 / 202.2 ps |
| even hold slack, 10 mV / 50 mV | 235.0 / 204.0 ps | 221.0 / 192.1 ps | 225.6 / 197.6 ps | 225.7 / 197.2 ps |
| even setup slack, 10 mV / 50 mV | 745.2 / 776.2 ps | 688.1 / 718.2 ps | 721.1 / 753.8 ps | 656.5 / 689.3 ps |
| odd hold slack, 10 mV / 50 mV | 738.2 / 710.2 ps | 733.4 / 700.9 ps | 728.0 / 700.0 ps | 723.4 / 698.7 ps |
| demux errors, 10 mV and 50 mV | 0 of 56, 0 of 56 | 0 of 56, 0 of 56 | 0 of 56, 0 of 56 | 0 of 56, 0 of 56 |
| Vref trim, even / odd | -6.25 / -8.75 mV | -6.25 / -8.75 mV | -6.25 / -6.25 mV | -6.25 / -8.75 mV |
| time of one run | 536 s | 444 CPU s | 563 s | 486 CPU s |

The times before are the wall time of each single-thread run, which `signoff sim` does not time, and the times after are user and system time from `/usr/bin/time`. Reading the deck and finding one operating point takes 10 CPU s at ss, 1.71 V, -40 °C, and the bench does it seven times. Every row is still met. At ss, 1.71 V, -40 °C the odd slicer's trim moved by one step of the bisection, 2.5 mV, once the trim trials stopped after the third edges of the slicer clocks instead of running through four capture edges. Reading the last point 1.3 ns after the second rise gave the same trim (commit a1ce072), and the cause was not analysed further.

## 26. Save list dropped by reset

The data runs call `reset` to take the new amplitude and Vrefs, and `reset` drops the list given by `save`. Each data run therefore kept every node and device vector, and in the data run's plot the name supply meant the waveform of the supply node instead of the supply level. A first version of the searches of section 25 judged the spare tests against that vector, the verdicts could not be stored, and every probe counted as passing, which gave setup times near -47 ps and hold times near -147 ps at ss and 125 °C in a run of that version, which was not committed. The deck now gives its list again after every reset and uses a scalar of its own for the supply level in the spare tests.

## 27. Replica decisions that mismatch can reverse

The replica pair of section 20 decided its own input, held at 0.094 of the supply by a divider of about 1 kΩ with 50 fF, against two references that stepped about ±40 mV about it with the pattern, and the clock edge kicked the shared input by tens of millivolts. An untrimmed slicer's offset has a sigma near 13.4 mV, so some samples decide the same way every cycle, and then c500 or c500b stops and the bit's words slip (design review of the plan, finding 22). The replica bench (`benches/replica.sp`) runs the replica path alone, with the extracted pair, its references, clock inverters, capture buffers and 250 MHz divider, the first row's flip-flops on c500 and c500b and the slicer clocks from buffers of rx_clock's final size. It adds an offset in series with the replica's input, first one way and then the other, and counts the cycles in which either capture clock fails to toggle, 16 for each direction.

On the old replica the bench counted missed edges in every one of 30 mismatch samples with 50 mV either way, and in one or two samples with no offset, as given in this table (`signoff sim -j 1 signoff/blocks.toml replica --corner C --at temp=T --samples 30`, with `--at offset=0` for the last three rows, commit dd5df48, schematic with the extracted pair).

| corner | offset at the replica input | samples with missed edges | missed cycles of 32 in those samples |
|---|---|---|---|
| ss, 1.71 V, -40 °C | ±50 mV | 30 of 30 | 16 to 32 (20 samples stopped in both directions) |
| ff, 1.89 V, -40 °C | ±50 mV | 30 of 30 | 16 to 32 (13 samples stopped in both directions) |
| tt, 1.8 V, 25 °C | 0 | 1 of 30 | 32 |
| ss, 1.71 V, 125 °C | 0 | 1 of 30 | 32 |
| ff, 1.89 V, -40 °C | 0 | 2 of 30 | 32 |

The sample that stopped at every corner is the same draw (sample 11). The copy bench of the design review had found 3 of 30 with no offset at tt, ss and ff.

## 28. Rail-to-rail replica

The replica's Vrefs are now the pattern divider's q and qb themselves, so each slicer compares the shared input with 0 V on one cycle and with the supply on the next. A PMOS input at 0 V against one at the shared level wins by the whole level, and one at the supply is off and always loses, so no offset of the pair can turn either decision. The shared input is held at a sixth of the supply (0.30 V at 1.8 V), inside the data's common-mode range, so the pair decides there as it does on data and any PMOS-input StrongARM core serves. One divider of 10 and 2 kΩ makes that level for the slice's 16 bits, and each bit holds a 200 fF MIM decap beside its replica. rx_capture.spice models a bit's share of the divider as 16 times its resistance, which is what one bit sees when all 16 replicas kick the line at once. The replica's clock edges move the level between 272.7 and 308.9 mV at ss, 1.71 V, -40 °C, between 267.0 and 316.9 mV at ss, 125 °C, between 281.7 and 334.3 mV at tt and between 292.9 and 352.3 mV at ff, 1.89 V, -40 °C (`signoff sim signoff/blocks.toml replica --corner C --at temp=T --samples 0`, nominal devices, commit 153ab63), so the input stays at least 267 mV from 0 V, about 20 sigma of the untrimmed offset. q and qb each carry one slicer input and the same wiring, so both sides are loaded alike. By their resistances the three references of the old replica drew about 0.45 mA a bit, and a bit's share of the shared level draws under 10 µA. The replica section (pattern divider, level, replica clock inverters, replica pair, capture buffers and the 250 MHz divider) now sits in its own file, `spice/top/rx_capture.spice`, so that the replica bench places exactly what rx_data holds, and the loads that sclk and sclkb see are those of before.

The replica bench now counts no missed edge in any of the 30 samples at either row's corner, as given in this table (`signoff sim -j 1 signoff/blocks.toml replica --corner C --at temp=-40 --samples 30`, commit f968c6e, schematic with the extracted pair). The delay runs from sclkb's rise to the capture clock that rises in that cycle.

| corner | missed cycles | cycles checked | capture delay over the 30 samples | CPU time of 30 samples |
|---|---|---|---|---|
| ss, 1.71 V, -40 °C | 0 in every sample | 32 | 607.0 to 636.3 ps | 188 s |
| ff, 1.89 V, -40 °C | 0 in every sample | 32 | 368.4 to 384.4 ps | 219 s |

The wider input makes the replica decide sooner than the old one, and the capture edge comes earlier: against section 25, the odd stream's setup slack at 10 mV fell by 31.7 ps at ss, 1.71 V, -40 °C and by 26.0 ps at ss, 125 °C, and the even stream's hold slack at 50 mV rose by 35.8 and 26.5 ps. The capture buffers were kept as they were, because every demux slack stays positive. The odd stream's setup at 10 mV is now the smallest slack at every corner, and a later capture edge would trade it against the even stream's hold at 150 mV, which is smallest at ss, 125 °C. The demux bench now plays a third data run at 150 mV, the lane's own eye, where the data decides fastest and the first row's hold is shortest. Its spare flip-flops search in the first two runs only. The demux figures on the rail-to-rail replica are given in this table (`signoff sim -j 1 signoff/blocks.toml demux_timing --corner C --at temp=T`, with `--at vdd=1.71` at ff, 125 °C, commit f968c6e, schematic with the extracted pairs).

| figure | tt | ss, 1.71 V, -40 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|---|
| odd setup slack, 10 / 50 / 150 mV | 114.5 / 140.4 / 158.1 ps | 132.9 / 170.5 / 196.6 ps | 150.9 / 184.2 / 205.5 ps | 88.7 / 107.4 / 121.7 ps | 127.8 / 148.5 / 163.5 ps |
| even hold slack, 10 / 50 / 150 mV | 303.0 / 280.0 / 264.3 ps | 260.6 / 233.0 / 216.6 ps | 249.3 / 218.6 / 197.8 ps | 344.0 / 324.2 / 313.5 ps | 314.4 / 296.5 / 282.4 ps |
| even setup slack, worst amplitude | 620.9 ps | 623.6 ps | 661.7 ps | 589.1 ps | 621.8 ps |
| odd hold slack, worst amplitude | 774.3 ps | 717.6 ps | 706.1 ps | 820.1 ps | 774.9 ps |
| demux errors at each amplitude, of 56 bits | 0 | 0 | 0 | 0 | 0 |
| CPU time of the run | 377 s | 335 s | 328 s | 500 s | 364 s |

Every slack is positive. The even hold at 150 mV is shortest at ss, 125 °C, where CI already runs the bench, so its 150 mV rows stand at ss at both temperatures. The odd setup at 10 mV is shortest at ff, -40 °C (88.7 ps), which CI does not run. The ss runs with three data runs took less CPU time than the two data runs of section 25 on the old replica (444 and 486 s). The deskew code jump from 127 to 20 of the deskew_jump bench, whose 208 ps half period of sclk had slipped the demux dividers on the old replica (block benches at the corners, section 10), no longer slips them at ss: c500 changed once in each of the 11 pad cycles, and the one-step change did not slip either (`signoff sim -j 1 signoff/blocks.toml deskew_jump --corner ss`, commit f968c6e).

The whole lane at tt carried 159 bits with no error on the rail-to-rail replica, with an eye of 285.9 mV and 0.918 UI, 15.36 pJ/bit and a model sampling phase 8.9 ps off the lane's (`signoff sim -j 1 signoff/lane.toml lane --corner tt`, commit 91ce089, schematic with the extracted pairs), against 16.0 pJ/bit in the CI run of commit 39c1719. At ff it carried 151 bits with no error, with 314.4 mV, 0.949 UI, 17.35 pJ/bit against 18.1 and a phase 14.7 ps off (`--corner ff`, same commit). The whole block budgets' configuration, `signoff run signoff/blocks.toml -j 1` on commit 91ce089, gave the same figure on every demux and replica row as the runs above and met them all, and ended in `SIGNOFF OPEN` with only the two rows that already stood in `signoff/pending` open (the forwarded clock's interval at ss, 1.71 V, -40 °C and the final mux's lane skew at ff). It took 1675 CPU s (user and system).

## 29. Replica bench too slow for 30 samples

The first replica bench played each offset in a transient of its own, held both rows of demux flip-flops on the capture clocks and the 250 MHz divider's outputs, and loaded sclk and sclkb with a second slicer pair. A sample of that deck, which was not committed, took 28.4 CPU s at tt on the circuit of commit 48fc7a4, which would have made 14 CPU minutes a corner. The second row's twelve flip-flops took half of it, though they load only the 250 MHz divider's outputs, so they now stand as their gate capacitance. The data pair stands as the 30 fF that its clock inputs draw by charge over swing at tt, and both offsets play in one transient with a 20 ps step limit. A sample now takes 6 to 7 CPU s, the first row's six flip-flops about half of that.

## 30. Replica rows refused with every sample alike

The first run of the new replica at ss and ff gave 0 missed edges and 32 cycles in every sample, and signoff judged neither row, because nothing that the bench printed showed the mismatch acting (commit 884a2c6). The bench now also prints the earliest and latest capture delay over the checked cycles, which move by some 30 ps over the 30 samples, beside the counts.

## 31. The replica bench's clock loads

The replica bench first loaded sclk and sclkb with 30 fF each for the data pair's clock inputs. A capacitor does not switch as the data slicers' clock inverters do, so they now stand in the bench as those inverters (four low-Vt NMOS units of 2.5 um against three PMOS units of 2.5 um each, as in slicer_pair), with the pair's extracted clock wiring and the load of each inverter's output. The first row's retiming flip-flops now take their data from the flip-flops before them, as in rx_data. The whole data pair and twelve second-row flip-flops were tried too: the flip-flops took a sample from 8.8 to 22 CPU s, and the pair behind its clock inverters loads neither clock, so the second row stays as its gate capacitance on the 250 MHz divider's outputs, which the edge count does not use. With 30 mismatch samples the bench still counts no missed edge at ss, 1.71 V, -40 °C and ff, 1.89 V, -40 °C, with capture delays of 693 to 734 ps and 418 to 433 ps (`signoff sim signoff/blocks.toml replica --corner C --at temp=-40`, working copy of commit 8ee137c with this bench).
