# mamori-link datasheet

Every figure below names its run and whether it comes from the model, the schematic or an extracted layout. The schematic figures come from the netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice 45 on the SKY130 `libs.tech/combined` models. The slicer pair is drawn, and every bench that holds it simulates it as extracted from its layout by Magic (capacitance only). Those are the slicer, decision latency, demux, replica, Vref selector, deskew, deskew jump, clock path and lane benches, whose figures come from the schematic with the extracted pair. The model figures come from the real-number model in `model/`, with its parameters from block runs at the same corner.

"CI run" is the clean-clone run of `CI=true bash .ci/run`, with an empty HOME, on commit b166c1c, on eight cores, which exited with 0. Its figures are those of `build/signoff/{lane,blocks,slicer_pair}/` in that clone, the reports and values of each configuration and the logs of each bench run. signoff's tables label a row "schematic" when its bench holds any cell without a layout and name those cells in a note, so they call the figures of the schematic with the extracted pair "schematic". Clean-clone runs of commits 27eadba and b621b3a, whose changes after b166c1c are documents, a Makefile list, the replica bench's clock loads and one more row, gave every figure the same. A figure that the CI run does not hold names its own run.

## 1. Operation

One data bit and its forwarded clock make up a lane. The transmitter serialises eight bits from the logic at 250 MHz into a 2 Gb/s stream, together with the stream one bit ahead (pre) and one bit behind (post). A segmented inverter driver of 32 half-slices of 12.8 kΩ sums the three streams on its pad. The forwarded clock leaves through a copy of the same driver from a final mux whose inputs are tied, so the clock's edges leave on the data's edges.

At the receiver, a 100 Ω termination to ground sets the swing. Two PMOS-input StrongARM slicers sample the data at half rate, one on each edge of the deskewed clock, against their own Vref taps, and each sets a one-stage decision latch. Both slicers and their latches are one drawn block, slicer_pair (section 5). A second drawn pair on a copy of sclkb, the replica, decides an input whose references swing rail to rail, so that no offset can turn its decision, and its two latch outputs clock the first row of a 2:8 demux after both decisions of a cycle have landed. The demux gives eight bits and a 250 MHz word clock to the logic.

## 2. Ports of the lane

The assemblies that a user instantiates are listed in this table. Static codes are active high, bit 0 first.

| subcircuit | port | function |
|---|---|---|
| tx_bit | d0..d7 | data from the logic, launched on the falling edge of clk250; d0 is sent first |
| tx_bit | clk, rst | 1 GHz clock; divider reset, active high |
| tx_bit | pre0..pre2, post0..post4 | tap codes: pre 0 to 4 half-slices, post 0 to 9 for equalisation, post 16 for the calibration preset |
| tx_bit | datapad, clockpad | to the interposer |
| tx_bit | clk250, clk125 | clocks to the logic |
| rx_bit | datapad, clockpad | from the interposer |
| rx_bit | codeeven0..5, codeodd0..5 | Vref tap of each slicer, 0 to 63 |
| rx_bit | t0..t126 | deskew code in thermometer form: code k has t0..t(k-1) high |
| rx_bit | q0..q7, clk250 | received word, q0 the earliest bit, read on the rising edge of clk250 |

## 3. Levels

The line levels and the Vref ladder are given in this table for the three corners (schematic). The driver figures come from the driver bench of the CI run. The ladder figures come from the `vref_ladder` bench of the CI run at ss and from single runs on commit 5ba53f4, whose ladder and bench are those of the CI run, at tt and ff.

| quantity | tt | ss | ff |
|---|---|---|---|
| swing at the far pad, no taps | 338.2 mV | 317.6 mV | 358.1 mV |
| mid level | 169.0 mV | 158.9 mV | 178.8 mV |
| driver output resistance | 399.9 Ω | 466.5 Ω | 343.8 Ω |
| termination | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| source-to-termination ratio | 4.0016 | 4.0023 | 4.0003 |
| Vref step | 5.00 mV | 4.75 mV | 5.25 mV |
| ladder current | 257.7 µA | 209.1 µA | 318.3 µA |

The ladder's tap i sits at vdd·(2 + i)/360, from 10 mV (tap 0) to 325 mV (tap 63) at tt. Training sweeps a window of 32 codes, whose start (0, 16 or 32) shifts the window by 80 mV either way around the nominal window 16 to 47.

## 4. Block results

The figures of the blocks are given in this table, each with its bench, corner and run. They are schematic, except where the slicer pair is marked extracted. Single runs on commit 5ba53f4 are of netlists and benches that the CI run holds unchanged.

| block | figure | value | run |
|---|---|---|---|
| tx_driver | de-emphasis span, post 0 to 9 | 7.19 / 7.20 / 7.19 dB (tt / ss / ff) | `driver` bench, CI run |
| tx_driver | largest de-emphasis step | 1.16 / 1.16 / 1.16 dB | `driver` bench, CI run |
| tx_driver | tap alignment skew at the slices | 2.0 / 2.1 / 1.8 ps | `driver` bench, CI run |
| tx_driver | far-pad edge, 20 to 80 %, rising and falling | 188.3 and 187.6 / 232.0 and 229.4 / 153.4 and 153.5 ps | `driver` bench, CI run |
| tx_driver | main stream to transmit pad at code 0, rising against falling | 5.6 / **24.1** / 6.3 ps (budget 10 ps) | `driver` bench, CI run |
| tx_serializer | serial errors, 128 bits of PRBS7 | 0 at tt, ss and ff | `serializer` bench, single runs on commit 5ba53f4 |
| tx_serializer | edge skew of main, preb, postb and clkline | 9.4 / 6.3 / 9.5 ps | `serializer` bench, single runs on commit 5ba53f4 |
| mux2_final | data edge against the clock lane mux | **11.7** / 5.6 / **12.3** ps (budget 10 ps) | `mux2_final` bench, CI run |
| tx_slice | resistance of one half-slice | 12.78 / 14.90 / 10.99 kΩ | `tx_slice` bench, CI run |
| tx_slice | inverter share of the half-slice | 1.60 / 1.62 / 1.57 % | `tx_slice` bench, CI run |
| tx_slice | rising against falling delay to the leg | **14.5** / 0.7 / **13.2** ps (budget 10 ps) | `tx_slice` bench, CI run |
| tap_decoder | wrong selects over all 256 codes | 0 of 6912 checks at tt | `tap_decoder` bench, CI run |
| slicer_pair | offset after Vref trim, worse slicer, worst of 30 mismatch samples (extracted) | 5.94 mV at tt (sample 14), trim codes 29 to 39 | `slicer` bench, CI run |
| slicer_pair | offset before and after trim, worse slicer, nominal devices (extracted) | 10.29 / 1.16 mV at ss, trim code 34 | `slicer` bench at ss (row slicer_decision_10mv), CI run |
| slicer_pair | decision time for 10 mV, slower slicer, nominal devices (extracted) | 288.4 ps at tt, **390** ps at ss (budget 200 ps) | `slicer` bench with `--samples 0` at tt on commit 77838d2, whose pair is that of the CI run; at ss, CI run |
| slicer_pair | clock edge to latch output for 50 mV about the trimmed threshold (extracted) | 311.5 / **437.0** / 234.7 ps at -40 °C, 309.9 / 398.8 / 246.5 ps at 125 °C (limit 400 ps) | `decision_latency` bench of `signoff/slicer_pair.toml`, CI run |
| slicer_pair | pair's mean supply current over the last 200 ps of a slicer's evaluation (extracted) | **604 / 649 / 176 µA** at -40 °C, **726 / 878 / 385 µA** at 125 °C (limit 20 µA) | the same runs |
| slicer_pair | peak of the losing slicer output; outputs left at the next edge (extracted) | at most 65.5 mV (ff, 125 °C); at most 5.9 mV (ss, 125 °C) | the same runs |
| slicer_pair | latch set and reset, from the winning core node to latch output (extracted) | 108.0 and 103.3 ps at tt, -40 °C; within 2.5 to 9.7 % of each other at tt, ss and ff, -40 and 125 °C | `decision_latency` bench, row decision_latch_balance of `signoff/blocks.toml`, CI run |
| vref_tapmux | kickback on vref while the slicer runs (extracted pair) | 4.50 mV at ss, 4.81 mV at ff | `vref_tapmux` bench, CI run |
| vref_tapmux | full-span settling, rise and fall (extracted pair) | 26.5 and 6.8 ns at ss, 13.9 and 2.6 ns at ff | the same runs |
| pad_esd | capacitance at the mid level | 199.4 / 215.7 / 183.2 fF | `pad_esd` bench, CI run |
| clock_rx | clock receiver's duty-cycle error; start-up | 8.9 and 3.4 ps; 29 and 36 ns (tt and ss) | `clock_rx` bench, CI run |
| rx_data | first demux row slack, worst over ss at -40 and 125 °C, 10, 50 and 150 mV about each trimmed threshold (extracted pairs) | odd setup 80.5 ps (10 mV, -40 °C), even hold 188.1 ps (150 mV, 125 °C); 0 of 56 bits wrong at each | `demux_timing` bench of `signoff/blocks.toml`, CI run |
| rx_capture | missed capture-clock edges, 30 mismatch samples, 50 mV added to the replica's input either way (extracted replica) | 0 in 32 cycles of every sample at ss, 1.71 V, -40 °C and at ff, 1.89 V, -40 °C | `replica` bench of `signoff/blocks.toml`, CI run |
| rx_capture | capture delay from sclkb, over the 30 samples (extracted replica) | 693 to 734 ps at ss, 1.71 V, -40 °C; 418 to 433 ps at ff, 1.89 V, -40 °C | `replica` bench of the clean-clone CI run of commit b621b3a, with the data pair's clock inverters as loads (`doc/failures/rx_data.md`, section 31) |
| channel | insertion loss at 1 GHz | 2.50 dB at tt (3.29 and 1.95 dB at ss and ff) | `channel` bench, CI run at tt, single runs on commit 5ba53f4 at ss and ff |
| channel | pulse against the FFT of S21 | 0.38 % of the peak at tt | `channel` bench, CI run |
| clock group | clock edge shift, worst neighbour patterns | 1.87 ps at ss (0.41 and 0.10 ps at tt and ff) | `clock_shift` bench, CI run at ss, single runs on commit 5ba53f4 at tt and ff |
| clock path | sclk rise to sclkb rise less half a period, transmit clock lane to slicer clocks at code 64 (extracted pair) | +7.3 / +1.6 / +10.0 ps; -11.0 ps at ff, 1.71 V, 125 °C; **-37.6** ps at ss, 1.71 V, -40 °C (budget 20 ps) | `clock_path` bench of `signoff/blocks.toml`, CI run |

The deskew chain's figures from the deskew bench of the CI run are given in this table (schematic chain, with sclk and sclkb loaded by the extracted pairs as in rx_data).

| figure | tt | ss | ff |
|---|---|---|---|
| range, code 0 to code 127 | 1440.9 ps | 1665.5 ps | 1213.7 ps |
| largest step, sclk and sclkb | 14.9 ps | 17.3 ps | 11.2 ps |
| smallest step | 8.3 ps | 8.8 ps | 7.3 ps |
| high time of sclk or sclkb less half a period, worst code | 14.0 ps | 15.7 ps | 10.9 ps |
| sclk rise to sclkb rise less half a period, worst code | +16.7 ps | +10.8 ps | +13.2 ps |
| sclk to sclkb crossing skew, worst code | 5.4 ps | 9.1 ps | 8.8 ps |
| pad to sclk delay at code 0 | 1394 ps | 1830 ps | 1079 ps |

## 5. Slicer pair layout

The two slicers and their decision latches are drawn as one block, slicer_pair, by `layout/slicer_pair.tcl` in Magic with the kit's own device generators. Every device is a sum of single-finger units, each with its own diffusion, on a 1.3 µm pitch. The odd half is the even half mirrored about the input line, which runs on met3 between them, so both slicers see the same input, clock and Vref wiring. In each half the tail and the input pair share one well, and the input pair is a common-centroid quad of 2.4 µm units over two rows with dummies at both ends, except that the PMOS which equalises dp and dn takes the left dummy's slot in the lower row. dp and dn leave the quads on met3 columns either side of the slicer's axis. Below them both cross-coupled pairs, the resets of xp and xn and the first buffer inverters share one row, then the second inverters with the latch's pull-ups, and the latch. The cross-coupled nodes change sides of the slicer's axis on met4 bridges over their row, so that both carry the same wiring. Every core row is mirror-symmetric about the slicer's own axis. Gates rise and diffusions fall on met1 to one met2 track a net in the channel between rows, and met3 columns join a net's tracks. The slicer clock's column stands 9 µm from vref's to keep the clock's kickback on vref small. Substrate and well taps stand in every row, and the supplies run on met4 along the top and bottom edges. The layout is plotted in `img/slicer_pair_layout.png`.

The pair's figures from `signoff run signoff/slicer_pair.toml` in the CI run are given in this table (extracted, capacitance only).

| figure | value |
|---|---|
| area | 2478 µm² |
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS against `spice/slicer_pair.spice` | match, 56 devices and 9 ports |
| extracted wiring capacitance, all nets | 397.2 fF |
| clock edge to latch output for 50 mV, tt, ss and ff at -40 and 125 °C | 234.7 to 437.0 ps (limit 400 ps, missed at ss, -40 °C) |
| mean supply current over the last 200 ps of a slicer's evaluation | 176 to 878 µA (limit 20 µA, missed) |
| planted fault, one via left out | caught by LVS |

The extracted wiring of one slicer's inner nodes in the same run is given in this table, each the sum of its capacitance to the substrate, the well and every other net in the run's extracted netlist (`build/signoff/slicer_pair/netlists/slicer_pair.spice`).

| node | wiring | node | wiring |
|---|---|---|---|
| xp, xn | 9.30 fF, 9.15 fF | bp, bn (first buffers) | 5.24 fF, 5.21 fF |
| dp, dn | 8.56 fF, 9.13 fF | outp, outn (second buffers) | 3.64 fF, 3.62 fF |
| tail | 20.42 fF | clkb | 24.49 fF |
| input (both slicers) | 12.18 fF | sclk, sclkb | 10.23 fF, 10.23 fF |
| latch outputs (even, qb) | 9.78 fF, 8.98 fF | vrefeven | 6.20 fF |

## 6. Lane results

The lane's figures from the lane bench of the CI run are given in this table (schematic with the extracted slicer pairs). The deskew and Vref codes are those that the logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 of 158 bits | 0 of 158 bits | 0 of 151 bits | 0, at least 127 bits |
| eye height at the slicer input | 288 mV | 230 mV | 313 mV | at least 100 mV |
| eye width at the slicer input | 0.920 UI | 0.833 UI | 0.947 UI | at least 0.55 UI |
| energy, both dies | 15.1 pJ/bit | 13.5 pJ/bit | 16.8 pJ/bit | at most 30 pJ/bit at tt |
| taps (pre, post half-slices) | 0, 1 | 1, 2 | 0, 1 | |
| deskew code; Vref codes (even, odd) | 65; 36, 36 | 22; 35, 35 | 59; 37, 37 | |

The lane plays a whole PRBS7 period of 128 bits, the budget's two worst-case patterns with both neighbours on their worst patterns, and a tail, after about 10 ns of idle line from reset. The neighbours are bench drivers, a PWL source at the slice's open-circuit level with the slice's own edge and the chosen taps, behind 32 leg resistors of res_high_po. Supplies come through 0.5 Ω and 100 pH of bump and package, with 20 pF of MIM decap on each die. Energy is the supply energy of both dies over the counted bits, so it holds every transistor of the data bit, the whole clock lane, the clock receiver, the spine's loads and the deskew chain. With the pair before the StrongARM, whose losing input device kept drawing current after each decision, the CI run of commit 8299d9e gave 16.0 pJ/bit at tt.

The whole lane at the crossings of supply and temperature, from `make lane-crossed` on commit c0da4ff (the pair and replica of the CI run, outside CI), each crossing run at the codes that training found at that crossing, is given in this table.

| figure | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C | limit |
|---|---|---|---|
| PRBS7 errors | 0 of 144 bits | 0 of 160 bits | 0 |
| eye height, eye width | 232.0 mV, 0.757 UI | 266.4 mV, 0.882 UI | 100 mV, 0.55 UI |
| energy | 12.9 pJ/bit | 15.3 pJ/bit | |
| model sampling phase against the lane | **55.4 ps** | 9.2 ps | 20 ps at tt, ss and ff |

The eyes at tt and ss of the CI run are plotted below, the transistor lane in blue and the model on the same bits in orange, with each one's even and odd sampling instants.

![Eye at the slicer input at tt](img/eye_tt.png)

Figure 1. Eye at tt from the lane bench of the CI run (extracted slicer pairs, every other block schematic, with the model behind it), plotted by `scripts/plot_eye.py` from the run's folder `build/signoff/lane/spec/lane/tt`.

![Eye at the slicer input at ss](img/eye_ss.png)

Figure 2. Eye at ss from the same run, plotted from `build/signoff/lane/spec/lane/ss`.

## 7. Model, training and logic

The model's agreement with the lane, from the same lane benches of the CI run, is given in this table (model against the schematic with the extracted slicer pairs). The model's eye is taken on the lane's own bit patterns at the trained deskew code, and the phase is each sampling instant's place between the crossing points of its own eye. Both sides take their instants as the slicer clock edge plus the same aperture from the same block run, so the phase row compares the model's clock path with the lane's and not the slicer's own aperture, which only the aperture block run measures.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| eye height, model against lane | 2.8% | 1.4% | 3.3% | at most 20% |
| eye width, model against lane | 1.1% | 6.0% | 3.5% | at most 20% |
| sampling phase, model against lane | 14.7 ps | 15.1 ps | 13.5 ps | at most 20 ps |

The model bench's figures from the CI run are given in this table (model, with parameters from block runs on the extracted slicer pair and the schematic of every other block). The error rate assumes 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| eye height | 296 mV | 233 mV | 323 mV | at least 100 mV |
| eye width | 0.930 UI | 0.884 UI | 0.980 UI | at least 0.55 UI |
| training of all 16 bits | 21.5 us | 21.8 us | 21.5 us | at most 100 us |
| estimated error rate, log10 | -1719 | -856 | -2878 | at most -12 (stretch) |

The trained codes hold only at the temperature and supply of training, so training must be repeated (control register, bit 0) after either has changed.

The logic bench ran the RTL of both dies around the model in the CI run, with the parameter files in `tb/params`, which `make params` wrote from the StrongARM pair's block runs. It found 1 failed check in 129,678, the no-window case ending in the calibration failure state, 0 failed checks in the nominal case and 0 unknown outputs after reset in Icarus. The failed check is bit 0's deskew sweep in the case of a transmitter at ff into a receiver at ss with opposite 40 mV offsets, which misses a crossing between two codes and keeps a code on it (`doc/failures/logic.md`, section 10). Its cases are listed in `tb/README.md`.

One bit's training and the model's margin across the UI are plotted below. Both plots ran the RTL of the CI run on the model with a parameter file that the CI run wrote, so neither is a transistor run.

![Training of bit 7 at tt](img/training_tt.png)

Figure 3. Deskew and Vref sweeps of bit 7 at tt, the logic bench's nominal case (model), on the parameter file of the lane bench at tt of the CI run, by `scripts/plot_training.py --params build/signoff/lane/spec/lane/tt/params.txt`. With the transmit reset preset (pre 1, post 1) it keeps deskew code 66 and Vref codes 36 and 36, where the lane bench's own training with the budget's taps (pre 0, post 1) kept code 65.

![Margin across the UI at ss](img/bathtub_ss.png)

Figure 4. Estimated error rate across the UI of bit 7 at ss (model), on the parameter file of the model bench at ss of the CI run, by `scripts/plot_bathtub.py --params build/signoff/lane/spec/model/ss/params.txt`. Its trained instants give log10 -838 for both slicers, against -856 in the model bench's row.

## 8. Limits not met

The budgets that this release misses are listed in this table, each with its run. They stand in `signoff/pending` with their reasons.

| item | figure | budget | run |
|---|---|---|---|
| slicer pair's clock edge to latch output at ss, 1.71 V, -40 °C (extracted) | 437.0 ps | 400 ps | `decision_latency` bench, CI run; attempts in `doc/slicer_decision.md`, section 6.2 |
| slicer pair's current over the last 200 ps of the evaluation (extracted) | 176 to 878 µA | 20 µA | the same runs; attempts in `doc/slicer_decision.md`, section 6.5 |
| slicer decision time for 10 mV at ss (extracted) | 390 ps | 200 ps | `slicer` bench at ss, CI run |
| slicer decision time for 10 mV at the crossings (extracted) | no figure at ss, 1.71 V, -40 °C; 390, 269.2 and 222.9 ps at ss with res and cap low, ff, 1.71 V, 125 °C and ff with res and cap high | 200 ps | `signoff sim -j 2 corners/crossed.toml slicer --samples 0`, commit 77838d2 |
| logic bench's failed checks | 1 of 129,678 | 0 | `logic` bench, CI run |
| transmitter data-to-clock skew, final mux | 11.7 ps at tt, 12.3 ps at ff, 35.6 ps at ss, 1.71 V, -40 °C | 10 ps | `mux2_final` bench, CI run at tt and ff, `make crossed` on commit 6e4a802 at ss, 1.71 V, -40 °C (`doc/crossed_corners.md`) |
| transmitter data-to-clock skew, half-slice's rising against falling delay | 14.5 ps at tt, 13.2 ps at ff | the same 10 ps | `tx_slice` bench, CI run |
| transmitter data-to-clock skew, driver's rising against falling delay | 24.1 ps at ss | the same 10 ps | `driver` bench, CI run |
| deskew chain's high time of sclk or sclkb at ss, 1.71 V, -40 °C (schematic, extracted pair) | 30.3 ps; 23.6 ps at ff, 1.71 V, 125 °C | 20 ps | `signoff sim corners/crossed.toml deskew --corner ss_cold`, commit fa2cdde |
| whole clock path's sclk-to-sclkb interval at ss, 1.71 V, -40 °C (schematic, extracted pair) | -37.6 ps | 20 ps | `clock_path` row of `signoff/blocks.toml`, CI run |
| model's sampling phase against the lane at ss, 1.71 V, -40 °C (extracted pairs) | 55.4 ps | 20 ps, held by the locked row at tt, ss and ff only | `make lane-crossed`, commit c0da4ff |
| CPU time of the whole clean-clone CI run | 156.9 CPU minutes; 128.0, 150.4 and 109.0 in the runs of commits 27eadba, b621b3a and 310c28a | 100 CPU minutes | CI runs, `/usr/bin/time` around `bash .ci/run` |

The CI run took 29.7 minutes of wall time on eight cores, and the runs of commits 27eadba, b621b3a and 310c28a 25.5, 28.3 and 21.6 minutes, within the 30-minute aim.

## 9. Channel model

The channel is the project's own model of a 10 mm interposer trace: three coupled RLGC lines of 20 sections with a skin branch in series and a dielectric branch in shunt, 50 Ω and 69 ps of delay, 15% mutual capacitance and inductance to each neighbour, and copper's +0.39 %/K on the series resistance. It is a bench model, and no compliance with any standard is claimed. Its insertion loss and crosstalk are plotted below.

![Channel insertion loss and crosstalk](img/channel_loss.png)

Figure 5. Insertion loss and crosstalk of the channel model at tt, from the `channel` bench of the CI run, plotted by `scripts/plot_channel.py` from the run's folder `build/signoff/blocks/spec/channel/tt`.
