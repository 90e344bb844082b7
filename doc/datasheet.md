# mamori-link datasheet, release 1

Every figure in this datasheet comes from the schematic netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice 45 on the SKY130 `libs.tech/combined` models. The run that made each figure is named beside it as a `signoff` command. No figure comes from the model or from an extracted layout in this release.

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
| swing at the far pad, no taps | 337.8 mV | 317.0 mV | 357.0 mV |
| mid level | 169.2 mV | 159.0 mV | 178.7 mV |
| driver output resistance | 399.9 Ω | 466.5 Ω | 343.8 Ω |
| termination | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| source-to-termination ratio | 4.002 | 4.002 | 4.000 |
| Vref step | 5.00 mV | 4.75 mV | |
| ladder current | 64.3 µA | 52.2 µA | |

The ladder's tap i sits at vdd·(2 + i)/360, from 10 mV (tap 0) to 325 mV (tap 63) at tt. Training sweeps a window of 32 codes, whose start (0, 16 or 32) shifts the window by 80 mV either way around the nominal window 16 to 47.

## 4. Block results

The figures of the blocks are given in this table, each with its bench and corner.

| block | figure | value | run |
|---|---|---|---|
| tx_driver | de-emphasis span, post 0 to 9 | 7.18 / 7.13 / 7.14 dB (tt / ss / ff) | `driver` bench |
| tx_driver | largest de-emphasis step | 1.10 / 1.15 / 1.16 dB | `driver` bench |
| tx_driver | tap alignment skew at the slices | 2.0 / 2.0 / 1.8 ps | `driver` bench |
| tx_driver | far-pad edge, 20 to 80% | 188 / 234 / 145 ps | `driver` bench |
| tx_serializer | serial errors, 128 bits of PRBS7 | 0 at tt, ss and ff | `serializer` bench |
| tx_serializer | edge skew of main, preb, postb and clkline | 3.6 / 8.0 / 6.3 ps | `serializer` bench |
| slicer | offset after Vref trim, worst of 30 mismatch samples | 5.2 mV at tt | `slicer` bench with `--samples 30` |
| slicer | offset before trim, worst of 30 samples | 47.7 mV at tt | `slicer` bench with `--samples 30` |
| slicer | decision time for 10 mV | 242 ps at tt, 309 ps at ss | `slicer` bench |
| vref_tapmux | kickback on vref | 3.3 mV at tt | `vref_tapmux` bench |
| pad_esd | capacitance at 0.17 V | 200 fF | `pad_esd` bench |
| rx_data | demux capture margin, 10 mV input | 334 ps even, 297 ps odd, 0 errors at ss | `demux_timing` bench at ss |
| channel | insertion loss at 1 GHz | 2.50 / 3.29 / 1.95 dB | `channel` bench |
| channel | pulse against the FFT of S21 | 0.38% of the peak at tt | `channel` bench |
| clock group | clock edge shift, worst neighbour patterns | 0.35 / 2.78 / 0.10 ps | `clock_shift` bench |

DESKEW_ROWS

## 5. Lane results

LANE_ROWS

## 6. Limits not met

The figures that miss a budget in this release are listed in this table. The specification's rows that are not met stand in `signoff/pending` with their reasons.

| item | figure | budget |
|---|---|---|
| slicer decision time for 10 mV at ss | 309 ps | 200 ps |

## 7. Channel model

The channel is the project's own model of a 10 mm interposer trace: three coupled RLGC lines of 20 sections with a skin branch in series and a dielectric branch in shunt, 50 Ω and 69 ps of delay, 15% mutual capacitance and inductance to each neighbour, and copper's +0.39 %/K on the series resistance. It is a bench model, and no compliance with any standard is claimed. Its insertion loss and crosstalk are plotted in `img/channel_loss.png`, made by `scripts/plot_channel.py` from a run of the `channel` bench at tt.
