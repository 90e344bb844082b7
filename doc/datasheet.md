# mamori-link datasheet

Every figure below names its run and whether it comes from the model, the schematic or an extracted layout. The schematic figures come from the netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice 45 on the SKY130 `libs.tech/combined` models. The slicer pair is drawn, and every bench simulates it as extracted from its layout by Magic (capacitance only), so its own figures and those of the lane are marked extracted: the lane is then the schematic of every other block with the extracted pair. The model figures come from the real-number model in `model/`, with its parameters from block runs at the same corner. "CI run" is the clean-clone run of `bash .ci/run` on commit 528eab1.

## 1. Operation

One data bit and its forwarded clock make up a lane. The transmitter serialises eight bits from the logic at 250 MHz into a 2 Gb/s stream, together with the stream one bit ahead (pre) and one bit behind (post). A segmented inverter driver of 32 half-slices of 12.8 kΩ sums the three streams on its pad. The forwarded clock leaves through a copy of the same driver from a final mux whose inputs are tied, so the clock's edges leave on the data's edges.

At the receiver, a 100 Ω termination to ground sets the swing. Two PMOS-input StrongARM slicers sample the data at half rate, one on each edge of the deskewed clock, against their own Vref taps, and each sets a one-stage decision latch. Both slicers and their latches are one drawn block, slicer_pair (section 5). A second drawn pair on a copy of sclkb decides a known input every cycle, and its two latch outputs clock the first row of a 2:8 demux after both decisions of a cycle have landed. The demux gives eight bits and a 250 MHz word clock to the logic.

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

The line levels and the Vref ladder are given in this table for the three corners. The driver figures come from `signoff sim signoff/lane.toml driver --corner C`, the ladder from the `vref_ladder` bench.

| quantity | tt | ss | ff |
|---|---|---|---|
| swing at the far pad, no taps | 338.2 mV | 317.6 mV | 358.1 mV |
| mid level | 169.2 mV | 159.0 mV | 178.7 mV |
| driver output resistance | 399.9 Ω | 466.5 Ω | 343.8 Ω |
| termination | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| source-to-termination ratio | 4.0016 | 4.0023 | 4.0003 |
| Vref step | 5.00 mV | 4.75 mV | |
| ladder current (release 2 ladder, `make corners`) | 257.7 µA | 209.1 µA | 318.3 µA |

The ladder's tap i sits at vdd·(2 + i)/360, from 10 mV (tap 0) to 325 mV (tap 63) at tt. Training sweeps a window of 32 codes, whose start (0, 16 or 32) shifts the window by 80 mV either way around the nominal window 16 to 47.

## 4. Block results

The figures of the blocks are given in this table, each with its bench and corner (schematic, except where the slicer pair is marked extracted). A bench without a named run was run singly, with its figures in `doc/corners.md`.

| block | figure | value | run |
|---|---|---|---|
| tx_driver | de-emphasis span, post 0 to 9 | 7.19 / 7.20 / 7.19 dB (tt / ss / ff) | `driver` bench, CI run |
| tx_driver | largest de-emphasis step | 1.16 / 1.16 / 1.16 dB | `driver` bench, CI run |
| tx_driver | tap alignment skew at the slices | 2.0 / 2.1 / 1.8 ps | `driver` bench, CI run |
| tx_driver | far-pad edge, 20 to 80% | 188 / 234 / 145 ps | `driver` bench |
| tx_serializer | serial errors, 128 bits of PRBS7 | 0 at tt, ss and ff | `serializer` bench |
| tx_serializer | edge skew of main, preb, postb and clkline | 3.6 / 8.0 / 6.3 ps | `serializer` bench |
| slicer_pair | offset after Vref trim, worse slicer, worst of 30 mismatch samples (extracted) | 5.16 mV at tt | `slicer` bench, CI run of commit adfd67e, in `signoff/lane.toml` |
| slicer_pair | clock edge to latch output for 50 mV about the trimmed threshold (extracted) | 240.7 / 328.0 / 185.7 ps at -40 °C, 236.2 / 299.0 / 190.9 ps at 125 °C | `decision_latency` bench, CI run of commit adfd67e, in `signoff/slicer_pair.toml` |
| slicer_pair | offset before trim, worse slicer, nominal devices (extracted) | 7.49 mV at tt, 7.48 mV at ss | `slicer` bench with `--samples 0`, commit 12a77fb |
| slicer_pair | decision time for 10 mV at ss, slower slicer, nominal devices (extracted) | 250 ps | `slicer` bench with `--samples 0`, commit 12a77fb |
| slicer_pair | latch set and reset, from the winning core node to latch output (extracted) | 109.4 / 108.8 ps at tt; within 8.1% of each other at tt, ss and ff, -40 and 125 °C | `sr_latch` bench, commit 0881a82 (`doc/slicer_decision.md`, section 4.4) |
| vref_tapmux | kickback on vref; full-span settling | 3.11 mV and 26.4 ns at ss | `vref_tapmux` bench at ss, CI run |
| pad_esd | capacitance at the mid level | 199.4 / 215.7 / 183.2 fF | `pad_esd` bench, `make corners`; 215.7 fF at ss in the CI run |
| rx_data | first demux row slack at ss, worst stream and side, 10 mV and 50 mV about each trimmed threshold (extracted pair) | 247 ps and 276 ps odd setup, 224 ps and 193 ps even hold; 0 and 0 of 58 bits wrong | `demux_timing` bench, `signoff run signoff/blocks.toml`, commit 3e9220c |
| channel | insertion loss at 1 GHz | 2.50 / 3.29 / 1.95 dB | `channel` bench; 2.50 dB at tt in the CI run |
| channel | pulse against the FFT of S21 | 0.38% of the peak at tt | `channel` bench |
| clock group | clock edge shift, worst neighbour patterns | 0.41 / 1.87 / 0.10 ps | `clock_shift` bench, `make corners`; 1.87 ps at ss in the CI run |

The deskew chain's figures from the CI run are given in this table.

| figure | tt | ss | ff |
|---|---|---|---|
| range, code 0 to code 127 | 1440 ps | 1665 ps | 1214 ps |
| largest step, sclk and sclkb | 14.6 ps | 17.4 ps | 11.0 ps |
| smallest step | 8.4 ps | 8.8 ps | 7.3 ps |
| duty-cycle error, worst code | 11.0 ps | 10.7 ps | 8.3 ps |
| sclk to sclkb crossing skew | 1.6 ps | 7.0 ps | 4.7 ps |
| pad to sclk delay at code 0 | 1377 ps | 1809 ps | 1063 ps |

## 5. Slicer pair layout

The two slicers and their decision latches are drawn as one block, slicer_pair, by `layout/slicer_pair.tcl` in Magic with the kit's own device generators. Every device is a sum of single-finger units, each with its own diffusion, on a 1.3 µm pitch. The odd half is the even half mirrored about the input line, which runs on met3 between them, so both slicers see the same input, clock and Vref wiring. In each half the tail and the input pair share one well, and the input pair is a common-centroid quad of 2 µm units over two rows with dummies at both ends. Below them both cross-coupled pairs, both resets and the first buffer inverters share one row, PMOS in a stem of the well and NMOS either side, then the second inverters with the latch's pull-ups, and the latch. The cross-coupled nodes change sides of the slicer's axis on met4 bridges over their row, so that both carry the same wiring. Every core row is mirror-symmetric about the slicer's own axis. Gates rise and diffusions fall on met1 to one met2 track a net in the channel between rows, and met3 columns join a net's tracks. Substrate and well taps stand in every row. The supplies run on met4 along the top and bottom edges. The layout is plotted in `img/slicer_pair_layout.png`.

The pair's figures from `signoff run signoff/slicer_pair.toml` in the CI run of commit adfd67e are given in this table (extracted, capacitance only).

| figure | value |
|---|---|
| area | 2042 µm² |
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS against `spice/slicer_pair.spice` | match, 54 devices and 9 ports |
| extracted wiring capacitance, all nets | 365.1 fF |
| clock edge to latch output for 50 mV, tt, ss and ff at -40 and 125 °C | 185.7 to 328.0 ps (limit 400 ps) |
| planted fault, one via left out | caught by LVS |

The extracted wiring of one slicer's inner nodes in the same run is given in this table, each the sum of its capacitance to the substrate, the well and every other net. The core has no dp and dn nodes since the cross-coupled PMOS hang from the tail.

| node | wiring | node | wiring |
|---|---|---|---|
| xp, xn | 14.14 fF, 14.01 fF | bp, bn (first buffers) | 5.50 fF, 5.49 fF |
| tail | 27.36 fF | outp, outn (second buffers) | 3.62 fF, 3.63 fF |
| clkb | 22.90 fF | input (both slicers) | 11.91 fF |
| latch outputs (even, qb) | 9.76 fF, 8.97 fF | sclk, sclkb | 8.62 fF, 8.62 fF |

## 6. Lane results

The lane's figures from the CI run are given in this table (extracted slicer pair, every other block schematic). The deskew and Vref codes are those that the logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 of 160 bits | 0 of 160 bits | 0 of 152 bits | 0, at least 127 bits |
| eye height at the slicer input | 288 mV | 230 mV | 314 mV | at least 100 mV |
| eye width at the slicer input | 0.919 UI | 0.831 UI | 0.939 UI | at least 0.55 UI |
| energy, both dies | 13.8 pJ/bit | 12.5 pJ/bit | 15.6 pJ/bit | at most 30 pJ/bit at tt |
| taps (pre, post half-slices) | 0, 1 | 1, 2 | 0, 1 | |
| deskew code; Vref codes (even, odd) | 22; 31, 31 | 23; 30, 30 | 64; 31, 31 | |

The lane plays a whole PRBS7 period of 128 bits, the budget's two worst-case patterns with both neighbours on their worst patterns, and a tail, after about 10 ns of idle line from reset. The neighbours are bench drivers, a PWL source at the slice's open-circuit level with the slice's own edge and the chosen taps, behind 32 leg resistors of res_high_po. Supplies come through 0.5 Ω and 100 pH of bump and package, with 20 pF of MIM decap on each die. Energy is the supply energy of both dies over the counted bits, so it holds every transistor of the data bit, the whole clock lane, the clock receiver, the spine's loads and the deskew chain.

## 7. Model, training and logic

The model's agreement with the lane, from the same lane benches of the CI run, is given in this table. The model's eye is taken on the lane's own bit patterns at the trained deskew code, and the phase is each sampling instant's place between the crossing points of its own eye.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| eye height, model against lane | 2.8% | 1.5% | 2.9% | at most 20% |
| eye width, model against lane | 1.1% | 6.4% | 4.4% | at most 20% |
| sampling phase, model against lane | 5.2 ps | 13.6 ps | 12.2 ps | at most 20 ps |

The model bench's figures from the CI run are given in this table (model, with parameters from block runs on the extracted slicer pair). The error rate assumes 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| eye height | 296 mV | 233 mV | 323 mV | at least 100 mV |
| eye width | 0.930 UI | 0.884 UI | 0.980 UI | at least 0.55 UI |
| training of all 16 bits | 21.8 us | 21.8 us | 21.6 us | at most 100 us |
| estimated error rate, log10 | -1894 | -1020 | -2610 | at most -12 (stretch) |

The logic bench ran the RTL of both dies around the model in the CI run, with 0 failed checks in 130,838, the no-window case ending in the calibration failure state, and 0 unknown outputs after reset in Icarus. Its cases and their figures are listed in `tb/README.md` and `README.md` section 2.2.

## 8. Limits not met

The budgets that this release misses are listed in this table, each with its run. They stand in `signoff/pending` with their reasons.

| item | figure | budget | run |
|---|---|---|---|
| slicer decision time for 10 mV at ss (extracted) | 250 ps | 200 ps | `slicer` bench, nominal at ss, commit 12a77fb; attempts in `doc/slicer_decision.md` |
| slicer decision time at ss, 1.71 V, -40 C (extracted) | 280 ps | 200 ps | `signoff sim corners/crossed.toml slicer sr_latch -j 3 --samples 0`, commit 324c8fe |
| transmitter data-to-clock skew | 11.7 ps (tt), 12.3 ps (ff), 35.6 ps at ss, 1.71 V, -40 C | 10 ps | `doc/corners.md`, `doc/crossed_corners.md` |
| deskew duty-cycle error at ss, 1.71 V, -40 C | 28.6 ps | 20 ps | `make crossed` |

## 9. Channel model

The channel is the project's own model of a 10 mm interposer trace: three coupled RLGC lines of 20 sections with a skin branch in series and a dielectric branch in shunt, 50 Ω and 69 ps of delay, 15% mutual capacitance and inductance to each neighbour, and copper's +0.39 %/K on the series resistance. It is a bench model, and no compliance with any standard is claimed. Its insertion loss and crosstalk are plotted in `img/channel_loss.png`, made by `scripts/plot_channel.py` from a run of the `channel` bench at tt.
