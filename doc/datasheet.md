# mamori-link datasheet

This datasheet still holds the figures of release 1, except where a row says otherwise. The figures of release 2 (the lane on the logic's codes, the model, training and the logic bench) are in `README.md` section 2, each with its run, and the block figures at every corner are in `doc/corners.md` and `doc/crossed_corners.md`. Every figure of release 1 below comes from the schematic netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice 45 on the SKY130 `libs.tech/combined` models, from `signoff run signoff/lane.toml` in the clean-clone CI run of commit 6e55670 or from single runs of the named bench.

## 1. Operation

One data bit and its forwarded clock make up a lane. The transmitter serialises eight bits from the logic at 250 MHz into a 2 Gb/s stream, together with the stream one bit ahead (pre) and one bit behind (post). A segmented inverter driver of 32 half-slices of 12.8 kΩ sums the three streams on its pad. The forwarded clock leaves through a copy of the same driver from a final mux whose inputs are tied, so the clock's edges leave on the data's edges.

At the receiver, a 100 Ω termination to ground sets the swing. Two PMOS-input StrongARM slicers sample the data at half rate, one on each edge of the deskewed clock, against their own Vref taps. The even decision is held through the falling edge and a 2:8 demux gives eight bits and a 250 MHz word clock to the logic.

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

The figures of the blocks are given in this table, each with its bench and corner.

| block | figure | value | run |
|---|---|---|---|
| tx_driver | de-emphasis span, post 0 to 9 | 7.19 / 7.20 / 7.19 dB (tt / ss / ff) | `driver` bench, CI run |
| tx_driver | largest de-emphasis step | 1.16 / 1.16 / 1.16 dB | `driver` bench, CI run |
| tx_driver | tap alignment skew at the slices | 2.0 / 2.1 / 1.8 ps | `driver` bench, CI run |
| tx_driver | far-pad edge, 20 to 80% | 188 / 234 / 145 ps | `driver` bench |
| tx_serializer | serial errors, 128 bits of PRBS7 | 0 at tt, ss and ff | `serializer` bench |
| tx_serializer | edge skew of main, preb, postb and clkline | 3.6 / 8.0 / 6.3 ps | `serializer` bench |
| slicer | offset after Vref trim, worst of 30 mismatch samples | 5.2 mV at tt | `slicer` bench, CI run |
| slicer | offset before trim, worst of 30 samples | 47.7 mV at tt | `slicer` bench, CI run |
| slicer | trim codes over the 30 samples | 28 to 41 | `slicer` bench, CI run |
| slicer | decision time for 10 mV | 242 ps at tt, 309 ps at ss | `slicer` bench |
| vref_tapmux | kickback on vref | 3.3 mV at tt | `vref_tapmux` bench |
| pad_esd | capacitance at 0.17 V | 199.4 fF | `pad_esd` bench, CI run |
| rx_data | demux capture margin, 10 mV input | 334 ps even, 297 ps odd, 0 errors at ss | `demux_timing` bench at ss |
| channel | insertion loss at 1 GHz | 2.50 / 3.29 / 1.95 dB | `channel` bench |
| channel | pulse against the FFT of S21 | 0.38% of the peak at tt | `channel` bench |
| clock group | clock edge shift, worst neighbour patterns | 0.41 ps at tt (CI run); 2.78 / 0.10 ps at ss / ff before the pad clamps | `clock_shift` bench |

The deskew chain's figures from the CI run are given in this table.

| figure | tt | ss | ff |
|---|---|---|---|
| range, code 0 to code 127 | 1445 ps | 1671 ps | 1220 ps |
| largest step | 14.7 ps | 21.7 ps | 12.1 ps |
| smallest step | 8.8 ps | 5.1 ps | 8.1 ps |
| duty-cycle error, worst code | 12.4 ps | 15.8 ps | 8.4 ps |
| sclk to sclkb crossing skew | 1.3 ps | 7.1 ps | 4.2 ps |
| pad to sclk delay at code 0 | 1369 ps | 1804 ps | 1053 ps |

## 5. Lane results

The lane's figures are given in `README.md` section 2, from the CI run. The lane plays 224 bits at tt and ss and 216 at ff: 40 bits of warm-up, 136 bits of PRBS7, the budget's two worst-case patterns with both neighbours on their worst patterns, and a tail. The neighbours are bench drivers, a PWL source at the slice's open-circuit level with the slice's own edge and the chosen taps, behind 32 leg resistors of res_high_po. Supplies come through 0.5 Ω and 100 pH of bump and package, with 20 pF of MIM decap on each die. Energy is the supply energy of both dies over the counted bits, so it holds every transistor of the data bit, the whole clock lane, the clock receiver, the spine's loads and the deskew chain.

## 6. Limits not met

The figures that miss a budget in this release are listed in this table. The specification's rows that are not met stand in `signoff/pending` with their reasons.

| item | figure | budget |
|---|---|---|
| slicer decision time for 10 mV at ss | 309 ps | 200 ps |

## 7. Channel model

The channel is the project's own model of a 10 mm interposer trace: three coupled RLGC lines of 20 sections with a skin branch in series and a dielectric branch in shunt, 50 Ω and 69 ps of delay, 15% mutual capacitance and inductance to each neighbour, and copper's +0.39 %/K on the series resistance. It is a bench model, and no compliance with any standard is claimed. Its insertion loss and crosstalk are plotted in `img/channel_loss.png`, made by `scripts/plot_channel.py` from a run of the `channel` bench at tt.
