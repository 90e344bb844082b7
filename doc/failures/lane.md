# Lane bench: design failures

The failures below were met while the lane bench was brought up. Every figure is from the schematic.

## 1. Netlist expansion time

The first step-response deck, with the whole receive bit on the victim's far end, took over two minutes before its transient started. ngspice spent 113 s in subcircuit and parameter expansion, because each SKY130 transistor carries its own copy of the binned model cards, and the expansion time grows faster than linearly with the number of transistors (3 s for 500 transistors against 15 s for 1,000 in a test deck). The clock path then held about 3,000 transistors and the driver about 700. The deskew chain was rebuilt with two-transistor load units (346 transistors for the whole clock path), the driver was segmented into nine slice instances with multipliers (247 transistors), and each auxiliary deck of the lane bench now holds only the blocks it measures.

## 2. Newton iterations in the transmitter

A 1.5 ns run of the whole lane took 113 s with the Sparse solver and the trapezoidal rule, at 17 Newton iterations a time point, most of them in the TSPC dividers and latches of the serialiser. KLU with Gear integration took 16 s for the same run at 5 iterations a point. The lane decks use both.

## 3. Operating point with a held receiver bias

The lane first started the clock receiver at its settled bias with an `.ic` on the receiver's input node. With KLU the operating point then failed after gmin and source stepping, and with Sparse the transient needed 13 iterations a point. The `.ic` was dropped. The delay table now drives the clock pad from a source that rests at the mid level for the operating point, and the whole-lane run reads no received word before 45 ns, by which time the receiver's bias has settled.

## 4. Gear on the pad diodes

The kit's pad diodes carry a series resistance of under a nanoohm. On the quiet line of the step-response deck, Gear integration stopped with a time step of 6e-24 s on a neighbour's pad diode. The step deck keeps the trapezoidal rule, and any Gear run that stops on a time step too small is run once more with the trapezoidal rule, which the bench reports.

## 5. Multipliers on subcircuit instances

ngspice passes an instance's `m` down to a kit transistor only when some kit device in the deck is already called with `m`. A deskew stage with `m=15` standing for the other bits' spine loads therefore loaded the spine as one stage in its own bench and as fifteen in the lane. The neighbours' loads are now one inverter of fifteen single-finger devices, and every device inside tx_slice and tap_decoder carries `m=1`, so that the driver's segments multiply in every deck.

## 6. Word clock edge

The first lane read the demux's words on the falling edge of the word clock. The demux's outputs change just after that edge, so the words were read while they moved. They are now read on the rising edge, in the middle of the word.

## 7. Device bypass and a false operating point

The lane deck ran with the trapezoidal rule at 10 ps and ngspice's device bypass, which skips the static ladder, tap selects and decoders and saved about 30% of the lane's CPU time at tt. In the CI run of commit 6e4a802 the lane at ff settled on a false operating point with bypass on: the receive die's ground sat at 129 mV, its supply drew 246 mA, and vrefeven started at 129.3 mV. The bench's own check of the Vref nodes at time zero against the block runs' ladder taps refused the run. Bypass is now off in the lane deck. An operating point of the same ff deck without bypass gave the ground at 9.3 mV and vrefeven at 202.5 mV, as the check expects.

## 8. Words counted before the capture clocks ran

The first run of the whole lane at ss, 1.71 V, -40 °C (`make lane-crossed`, commit baf4990) compared 160 bits with 2 wrong, sent bits 0 and 2, and every later bit right. The bench counted the demux's words from a fixed 8 ns. At that crossing the forwarded clock reaches the slicers only 12.8 ns into the run, against about 5 ns at tt, so the first word counted, read at 17.1 ns, held decisions of the first four clock cycles, while the replica pair's pattern divider and capture clocks were starting. The logic counts nothing until the clock receiver's 200 ns valid time has passed, so such bits never reach it. The bench now counts words from eight clock periods after the first rising edge of sclk. Read that way, the same run's waveform gives 0 errors in 155 bits at ss, 1.71 V, -40 °C and 0 in 160 at ff, 1.71 V, 125 °C. The run made again with that count (`make lane-crossed-ss-cold`, commit adfd67e) gave the same figures: 0 errors in 155 bits.

## 9. Operating point at ff with the replica pair

Once the ff parameter files trained again (RX clock path design failures, section 19), the lane bench at ff (`signoff sim signoff/lane.toml lane --corner ff`, commit fa2cdde) reached its transistor run, where ngspice's operating point failed dynamic gmin stepping, true gmin stepping and source stepping and then stayed in its transient operating point for 47 minutes with no output, until the run was stopped by hand. Copies of the same deck were run by hand: an `op` alone converged by true gmin stepping, the deck cut to a 1 ns transient converged by true gmin stepping without a change and by dynamic gmin stepping with `.option rshunt=1e12` (1 TΩ from every node to ground, about 2 pA a node), with sclk low and sclkb high as at the other corners. The whole 94 ns deck with rshunt (commit f116aec) still failed both gmin steppings but completed source stepping and went on into its transient. How the transient's length reaches the operating point was not found. The deck now carries rshunt, and the check of its Vref nodes at time zero against the ladder taps still guards against a false solution. The lanes at tt and ss and at the two crossings had converged without it.

## 10. Time step of the lane deck

Each lane run cost 16 to 24 CPU minutes in the CI run of commit 8299d9e, three fifths of the CPU budget for the whole CI. The tt deck of that run (`spec/lane/tt/lane_full/lane.sp`) was run by hand in copies with one setting changed each, several at once on a shared machine, and every result was compared with that of the unchanged deck run beside it. These hand runs lacked the `set ngbehavior=hsa` of signoff's start-up file, so their waveforms differ from the CI run's by about 11 ps in clock edges, and only the differences between copies are meaningful. The results are given in this table.

| setting | time points | CPU s | largest (mean) shift of sclk and sclkb edges after 30 ns | received bits |
|---|---|---|---|---|
| unchanged (trap, 10 ps) | 19759 | 1408 | | 168, reference |
| 20 ps step limit | 18491 | 1369 | 7.9 (3.3) ps | same |
| device bypass | 19846 | 1177 | 5.3 (3.0) ps | same |
| reltol 2e-3 | 16046 | 1244 | 2.4 (1.1) ps | same |
| trtol 14 | 16011 | 1265 | 2.5 (1.1) ps | same |
| reltol 2e-3 and a 20 ps step limit | 14222 | 1192 | 14.4 (7.7) ps | same |

The CPU seconds moved with the machine's load by more than the settings moved them, so the time points are the firmer measure. Device bypass also settled the ff operating point on a false solution before (section 7). The lane deck first took trtol 14, which loosens only the truncation error test of the transient, saved only the vectors that the bench reads, and ended 12 bits after the last bit rather than 16. Together these cut the lane's simulated time points by about a fifth.

The lane benches on the tree of commit fe321d7 (`signoff sim signoff/lane.toml lane --corner C`, three at once, extracted pair) gave the figures in this table, against those of the CI run of commit 8299d9e.

| corner | errors, bits | eye height, width | model phase error | transistor run, CPU s | time points |
|---|---|---|---|---|---|
| tt | 0 of 159 (160) | 285.4 mV, 0.918 UI (286.0, 0.920) | 9.4 ps (8.6) | 951 (1188) | 14297 (17357) |
| ss | 0 of 158 (160) | 229.6 mV, 0.837 UI (229.7, 0.837) | 16.4 ps (17.9) | 830 (935) | 13154 (15215) |
| ff | 0 of 151 (152) | 314.4 mV, 0.943 UI (314.7, 0.939) | 15.5 ps (14.7) | 1135 (1465) | 15613 (19638) |

Three more settings were then run by hand on the tt deck of that run, this time with signoff's start-up file, against its own result. Gear integration at 10 ps took 13267 time points and moved the clock edges by 12 to 16 ps, a truncation error factor of 30 took 12169 points and moved them by up to 2.6 ps, and reltol 2e-3 with the factor of 14 took 12238 points and moved them by up to 2.8 ps, every run with the same 160 received bits. A clean-clone CI run of commit 8c87c18 with the factor of 14, held to two cores with `taskset`, was stopped after 65 minutes with its lane configuration unfinished: the block budgets had taken 36.5 CPU minutes and the lane benches at tt and ss 24.1 and 22.0, which put the whole run near 150 CPU minutes, so that a machine 1.6 times slower would need close to CI's 120 minutes on two cores. The lane deck therefore takes the factor of 30, whose clock edges lie within 2.6 ps of the factor of 14's, which lie within 1.9 ps of the default's, with the same received bits. The step limit stays at 10 ps.
