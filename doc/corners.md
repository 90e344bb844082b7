# mamori-link block benches at the corners

Every block bench of the lane runs at the three corners that the signed-off configuration holds, so each block is seen at both ends of the temperature range. The figures in this document come from the netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice on the SKY130 `libs.tech/combined` models. The slicer pair is simulated as extracted from its layout (capacitance only) in every bench that holds it. The rows marked for the slicer pair and the demux_timing rows of section 3, the deskew and clock path rows of section 4 and the vref_tapmux rows of section 6 therefore come from the extracted pair and the schematic of every other block. The slicer and sr_latch rows of section 3 not so marked come from the separate schematic cells of release 2, and every other figure is schematic. No figure comes from the model. Each figure comes from one run of

    signoff sim signoff/lane.toml BENCH --corner C --out build/run_corners/C_BENCH

where BENCH is the bench named in the table and C the corner of the column. The slicer bench runs with `--samples 0`, so its figures are those of nominal devices, and its mismatch row is judged in CI.

The ten benches that the block budgets judge in CI (section 10) are defined in `signoff/blocks.toml` with the same decks, and `make corners` runs them through that configuration and every other block bench through `signoff/lane.toml`. The columns of the driver, tx_slice, mux2_final, pad_esd, vref_tapmux, clock_rx and deskew benches were run again for the rows of section 10, and the text below each table names the run that made its figures.

## 1. Corners

The three corners are listed in this table.

| corner | devices | supply | temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | -40 °C | low |

## 2. Transmit path

The transmit blocks give the figures in this table. Delays run from the mid-supply crossing of the clock or data input to that of the output.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| div2 | clock to q | 205.8 ps | 275.0 ps | 162.9 ps |
| div2 | q to qb skew | 53.4 ps | 72.0 ps | 41.3 ps |
| div2 | duty error, high less low | -47.2 ps | -64.3 ps | -37.6 ps |
| div2 | q held in reset | 0.11 mV | 0.17 mV | 0.07 mV |
| mux2 | errors in 19 bits at 500 MHz | 0 | 0 | 0 |
| mux2 | delay from A and from B | 137.2 / 137.1 ps | 174.9 / 174.5 ps | 109.0 / 108.9 ps |
| mux2 | settle margin | 862.8 ps | 825.1 ps | 891.1 ps |
| latch | clock to q, d to q | 99.8 / 117.9 ps | 125.0 / 146.6 ps | 79.7 / 95.8 ps |
| latch | setup, hold | 101.8 / -81.5 ps | 132.0 / -111.7 ps | 91.6 / -61.3 ps |
| latch | select margin, hold margin | 400.2 / 158.8 ps | 375.0 / 217.4 ps | 420.3 / 120.5 ps |
| mux2_final | delay, rising and falling output | 201.3 / 211.2 ps | 277.0 / 276.9 ps | 154.4 / 165.3 ps |
| mux2_final | data edge against the clock lane mux | 11.7 ps | 5.6 ps | 12.3 ps |
| serializer | errors in 128 bits of PRBS7 | 0 | 0 | 0 |
| serializer | edge skew of main, preb, postb and clkline | 9.4 ps | 6.3 ps | 9.5 ps |
| serializer | shortest and longest UI | 493.4 / 506.6 ps | 490.1 / 509.9 ps | 499.2 / 500.9 ps |
| serializer | latency, and its spread | 4234.4 / 7.2 ps | 4137.8 / 11.2 ps | 4295.4 / 5.2 ps |
| serializer | launch hold, launch setup | 609.0 / 1427.1 ps | 394.8 / 1656.1 ps | 750.3 / 1275.7 ps |
| tx_slice | half-slice resistance | 12784 Ω | 14898 Ω | 10994 Ω |
| tx_slice | inverter pull-up, pull-down | 205.0 / 125.6 Ω | 241.6 / 184.1 Ω | 172.6 / 73.7 Ω |
| tx_slice | inverter share of the slice | 1.60 % | 1.62 % | 1.57 % |
| tx_slice | delay to the leg, rising and falling | 119.1 / 133.6 ps | 168.6 / 169.3 ps | 87.1 / 100.3 ps |
| tx_slice | difference of those delays | 14.5 ps | 0.7 ps | 13.2 ps |
| tx_slice | skew of the main, pre and post slices from one stream | 0 ps | 0 ps | 0 ps |
| tap_decoder | wrong selects in 6912 checks | 0 | 0 | 0 |

The tx_slice and mux2_final rows come from `signoff sim signoff/blocks.toml BENCH --corner C` on commit b3fb6aa, which gave the same figures as the earlier runs of this table, and the other rows from the runs named at the top of this document.

The driver bench gives the figures in this table, from `signoff sim signoff/lane.toml driver --corner C` on commit b3fb6aa. Its two de-emphasis rows are judged by the specification's rows in CI, and its ratio, resistances, tap skew and edge difference by the project's rows of section 10.

| figure | tt | ss | ff |
|---|---|---|---|
| de-emphasis span, post 0 to 9 | 7.187 dB | 7.202 dB | 7.186 dB |
| largest de-emphasis step | 1.160 dB | 1.157 dB | 1.160 dB |
| driver output resistance | 399.9 Ω | 466.5 Ω | 343.8 Ω |
| termination | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| source-to-termination ratio | 4.0016 | 4.0023 | 4.0003 |
| swing at the far pad, no taps | 338.2 mV | 317.6 mV | 358.1 mV |
| mid level | 169.0 mV | 158.9 mV | 178.8 mV |
| far-pad edge, 20 to 80 %, rising and falling | 188.3 / 187.6 ps | 232.0 / 229.4 ps | 153.4 / 153.5 ps |
| tap alignment skew at the slices | 1.97 ps | 2.06 ps | 1.81 ps |
| main stream to transmit pad at post 16 | 326.9 ps | 442.1 ps | 239.8 ps |
| main stream to transmit pad at code 0, rising against falling | 5.6 ps | 24.1 ps | 6.3 ps |

## 3. Receive path

The receive front end, the decision latches and the demux give the figures in this table. The demux_timing bench drives rx_data from the receive clock path at deskew code 0 and plays 64 bits of PRBS7 at 10 mV, 64 at 50 mV and 64 at 150 mV about each slicer's trimmed threshold. Its slack is the data's gap to a capturing edge of the first demux row less that row's own setup or hold time, which spare flip-flops find on the same edges in the same deck, and the worst gap of either direction is taken.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| rx_term | termination at the high level | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| pad_esd | pad capacitance at the mid level | 199.4 fF | 215.7 fF | 183.2 fF |
| slicer | trim code | 33 | 33 | 33 |
| slicer | offset before and after trim | 4.80 / 1.17 mV | 4.08 / 1.43 mV | 5.33 / 1.00 mV |
| slicer | decision time for 10 mV | 242.0 ps | 309.0 ps | 186.4 ps |
| sr_latch | set, reset | 101 / 43 ps | 129 / 60 ps | 81 / 33 ps |
| slicer pair, extracted | trim codes, even and odd | 31, 31 | 31, 31 | 31, 31 |
| slicer pair, extracted | offset before and after trim, worse slicer | 7.15 / 2.86 mV | 7.52 / 3.40 mV | 7.43 / 2.82 mV |
| slicer pair, extracted | decision time for 10 mV, slower slicer | 210 ps | 260 ps | 165.6 ps |
| slicer pair, extracted | set and reset of the latches from the winning core node, worse latch | 109.4 / 108.8 ps | 135.9 / 145.1 ps | 86.9 / 82.2 ps |
| slicer pair, extracted | clock edge to latch output for 50 mV, worse of -40 and 125 °C | 240.7 ps | 328.0 ps | 190.9 ps |
| dff | clock to q | 175.3 ps | 227.4 ps | 136.8 ps |
| dff | setup, hold | 105.4 / -32.3 ps | 127.3 / -36.7 ps | 88.8 / -22.1 ps |
| demux_timing | setup slack, even / odd, 10 mV | 620.9 / 114.5 ps | 661.7 / 150.9 ps | 589.1 / 88.7 ps |
| demux_timing | hold slack, even / odd, 10 mV | 303.0 / 812.3 ps | 249.3 / 759.6 ps | 344.0 / 847.1 ps |
| demux_timing | setup slack, even / odd, 50 mV | 644.5 / 140.4 ps | 692.2 / 184.2 ps | 606.0 / 107.4 ps |
| demux_timing | hold slack, even / odd, 50 mV | 280.0 / 790.9 ps | 218.6 / 727.6 ps | 324.2 / 830.3 ps |
| demux_timing | setup slack, even / odd, 150 mV | 660.9 / 158.1 ps | 713.5 / 205.5 ps | 619.2 / 121.7 ps |
| demux_timing | hold slack, even / odd, 150 mV | 264.3 / 774.3 ps | 197.8 / 706.1 ps | 313.5 / 820.1 ps |
| demux_timing | errors at 10, 50 and 150 mV, of 56 bits each | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| demux_timing | first-row setup / hold on the capture clocks, worse direction | 97.7 / -28.6 ps | 114.1 / -27.2 ps | 85.7 / -20.6 ps |
| replica | missed capture clock cycles of 32, 50 mV either way at the replica input, nominal devices | 0 | 0 | 0 |
| replica | capture delay from sclkb's rise, nominal devices | 467.5 to 472.5 ps | 589.7 to 596.0 ps | 372.4 to 378.2 ps |

The rows above the slicer pair's are those of release 2, when the slicer and its latch were separate cells and schematic. The slicer pair's rows come from `signoff sim signoff/lane.toml slicer --corner C --samples 0` and `signoff sim signoff/lane.toml sr_latch --corner C` on commit 5ba53f4, whose pair and benches are those of the clean-clone CI run of commit 8299d9e, and the last row from the decision_latency bench of `signoff/slicer_pair.toml` in that CI run. The sr_latch bench drives the latches through the pair's own slicers at the full eye and times each latch edge from the winning core node. The release 3 pair set its two-stage NOR latch through two 2 um PMOS in series into about 15 fF of extracted wiring and next stage, which made its set 233 ps at tt, and the pair was redesigned with a one-stage latch (`doc/slicer_decision.md`, section 4). The first demux row is now clocked from a second drawn pair on a copy of sclkb, so its edge follows the decision, and the even retiming latch is gone (`doc/failures/rx_data.md`, sections 19 and 20). The redrawn pair decides 10 mV sooner than the schematic slicer of release 2 at every corner, and it carries about 7 mV of systematic offset from its wiring, which the trim removes (`doc/slicer_decision.md`, `doc/failures/layout.md`).

The slicer's decision time misses its 200 ps budget at tt and ss, as in release 1. The first demux row's capture clock comes from a replica pair whose Vrefs swing rail to rail about a shared level, so that no mismatch can turn its decision, and the demux slack shows what is left of the bit. The demux_timing rows come from `signoff sim -j 1 signoff/blocks.toml demux_timing --corner C --at temp=T` on commit f968c6e, with the corner's own temperature and supply, and the replica rows from `signoff sim signoff/blocks.toml replica --corner C --at temp=T --samples 0` on commit 153ab63, schematic with the extracted pairs. The replica bench adds 50 mV in series with the replica's input one way and then the other, and its rows in CI judge 30 mismatch samples at ss and ff at -40 °C (`doc/failures/rx_data.md`, sections 27 and 28, which also give the demux at ss, 1.71 V, -40 °C and at ff, 1.71 V, 125 °C).

## 4. Clock path

The clock receiver and one pair of deskew stages give the figures in this table. The clock receiver bench starts a 1 GHz clock after 20 ns of rest and loads the receiver with the spine and the first deskew stage of all 16 bits. It reads the delay and duty cycle 200 ns after the clock starts, and runs 40 ns further so that the settled bias is taken from the end of the run (RX clock path design failures, section 22). Its rows come from `signoff sim signoff/blocks.toml clock_rx --corner C` on commit 906f998, and the deskew_stage rows from the runs named at the top of this document.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| clock_rx | pad to clock delay | 242.1 ps | 310.0 ps | 181.4 ps |
| clock_rx | duty-cycle error | 8.9 ps | 3.4 ps | 6.3 ps |
| clock_rx | input bias within 5 mV of its value 240 ns after the start | 29 ns | 36 ns | 22 ns |
| clock_rx | input bias 240 ns after the start | 856.2 mV | 849.0 mV | 885.7 mV |
| clock_rx | power with the spine | 963.7 µW | 883.5 µW | 1086.7 µW |
| deskew_stage | pair delay at code 0 | 60.3 ps | 80.4 ps | 46.6 ps |
| deskew_stage | pair range over 8 codes | 63.6 ps | 70.9 ps | 55.8 ps |
| deskew_stage | largest and smallest step | 11.4 / 3.9 ps | 14.3 / 3.2 ps | 8.9 / 4.5 ps |
| deskew_stage | rising against falling step, and duty shift | 2.4 / 8.1 ps | 3.6 / 11.2 ps | 1.9 / 6.3 ps |

The deskew bench and the clock path bench give the figures in the next table. The deskew bench drives the clock pad through the driver's leg resistors and steps all 128 codes, and its runs are `signoff sim signoff/lane.toml deskew --corner C`. The clock path bench drives the receiver from the transmit clock lane through the channel's clock group, holds the chain at code 64 and loads sclk and sclkb as rx_data does, and its runs are `signoff sim signoff/blocks.toml clock_path --corner C`. The deskew rows come from runs on commit b3fb6aa and the clock path rows from runs on the netlists of commit fa2cdde, both with sclkb's split retrimmed for the replica's clock load (RX clock path design failures, section 19). The figures are schematic with the extracted pair. An interval is the time from sclk's rise to sclkb's rise less half a period, and a high-time error is a clock's high time less half a period.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| deskew | range and largest step | 1441.0 / 14.8 ps | 1665.5 / 17.4 ps | 1214.4 / 11.5 ps |
| deskew | worst high-time error of sclk or sclkb | 12.9 ps | 12.8 ps | 9.3 ps |
| deskew | worst interval error, with its sign | +16.0 ps | +10.4 ps | +12.5 ps |
| clock_path | interval error | +6.2 ps | +0.9 ps | +8.3 ps |
| clock_path | high-time error at the far pad, the spine and sclk | +1.5 / +2.5 / +0.8 ps | -36.4 / -2.7 / +2.6 ps | +6.8 / +5.8 / +0.6 ps |

Over the codes the deskew bench's interval spreads by 8 to 12 ps at each corner (+5.8 to +16.0 ps at tt), from the chain's own duty-cycle drift. The deskew bench took 78.7, 80.9 and 86.2 CPU seconds at tt, ss and ff on commit b3fb6aa (`/usr/bin/time`, user and system), and the clock path bench 63 to 115 CPU seconds a run beside other runs.

## 5. Channel and clock group

The channel model and the shielded clock group give the figures in this table. The channel has no kit devices, so only its temperature sets its corner.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| channel | insertion loss at 1 GHz | 2.496 dB | 3.286 dB | 1.949 dB |
| channel | delay | 69.4 ps | 69.9 ps | 69.1 ps |
| channel | line impedance, 5 to 15 GHz | 51.1 Ω | 51.7 Ω | 50.7 Ω |
| channel | pulse against the FFT of S21 | 0.38 % | 0.33 % | 0.42 % |
| clock_shift | clock edge shift, worst neighbour patterns | 0.41 ps | 1.87 ps | 0.10 ps |

## 6. Reference ladder and selector

Each bit has one resistor ladder and two tap selectors, one for each slicer, on the same taps. The ladder holds 360 equal steps of vdd/360 from ground, so tap i sits at vdd·(2 + i)/360. Every device in it is the same 8 × 1.1 µm res_high_po, so the tap ratios hold at every corner. Each unit at and below the taps is five devices in parallel, and above tap 63 one device stands for five units, which keeps the string's own capacitance low. The string is about 7 kΩ.

Each selector is a two-level NMOS tree with its own 3:8 decoders. code0 to code2 close one of eight 2 µm tap switches in every group of eight taps, and code3 to code5 close one of eight 8 µm group switches to vref. A 1 pF MIM capacitor on vref holds the slicer's kickback.

The figures of the ladder and selector are given in this table. The ladder and selector are schematic, and the vref_tapmux bench loads vref with the extracted slicer pair. The vref_tapmux rows come from `signoff sim signoff/blocks.toml vref_tapmux --corner C` on commit b3fb6aa and the vref_ladder rows from the same command on commit 0323ccf, whose ladder and bench are those of b3fb6aa.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| vref_ladder | tap 0, tap 32, tap 63 | 10.0 / 170.0 / 325.0 mV | 9.5 / 161.5 / 308.7 mV | 10.5 / 178.5 / 341.3 mV |
| vref_ladder | step | 5.00 mV | 4.75 mV | 5.25 mV |
| vref_ladder | tap 32 against 0.0944·vdd | 0.08 mV | 0.07 mV | 0.08 mV |
| vref_ladder | ladder current | 257.7 µA | 209.1 µA | 318.3 µA |
| vref_ladder | largest tap resistance | 1.03 kΩ | 1.21 kΩ | 0.88 kΩ |
| vref_tapmux | settling of a full-span rise, code 0 to 63 | 19.2 ns | 26.5 ns | 13.8 ns |
| vref_tapmux | settling of a full-span fall, code 63 to 0 | 4.1 ns | 6.8 ns | 2.6 ns |
| vref_tapmux | settling of the other selector's vref | 19.2 ns | 26.5 ns | 13.8 ns |
| vref_tapmux | kickback on vref while the extracted pair's slicer runs | 3.88 mV | 3.56 mV | 4.38 mV |

A code change must settle within the six words that the logic waits after it, 48 ns at 125 MHz. Settling is counted until vref stays within 0.5 mV, a tenth of a step, of the level that its tap held at rest. The other selector sits on tap 63, where the rise lands, so it sees the largest disturbance of the shared ladder.

The release 1 pair is compared with the present pair in this table. The release 1 bench judged vref against the tap while the tap itself was still sagging, and had one selector on the ladder, so it read settling low. The release 1 pair in the present bench was run with the windows stretched to 160 ns, and the release 1 bench at ff was run once more. Those runs used the corner decks that signoff writes, run directly in ngspice, and all three rows were run with the schematic slicer of release 2 on vref, before the pair was drawn.

| pair and bench | figure | tt | ss | ff |
|---|---|---|---|---|
| release 1, release 1 bench | rise, fall, kickback | 32.8 ns, 8.2 ns, 3.26 mV | 46.8 ns, 11.6 ns, 3.19 mV | 21.5 ns, 5.2 ns, 3.44 mV |
| release 1, present bench | rise, fall, kickback | 93.7 ns, 14.8 ns, 3.32 mV | 123 ns, 16.8 ns, 3.28 mV | 71.1 ns, 13.8 ns, 3.45 mV |
| present pair, present bench, release 2 slicer | rise, fall, kickback | 19.1 ns, 4.1 ns, 3.19 mV | 26.4 ns, 6.8 ns, 3.11 mV | 13.8 ns, 2.6 ns, 3.40 mV |

The release 1 pair was limited by capacitance on the ladder, not by its switches. Its six levels of 8 µm switches put 2.4 pF on the taps of each selector at ss, more than the decap, and each code change moved the charge of every inner node of the tree to a new tap. The ladder, at 4.8 kΩ a tap at ss, then took tens of nanoseconds to recover, and wider switches made it slower. The present selector puts 0.38 pF on the taps (an AC run at ss with all taps tied and vref held), and the ladder carries four times the current.

## 7. Budgets not met

The figures that miss a budget of mamori-link architecture (sections 4 and 5) at these corners are listed in this table. No row of the specification holds them. The three transmitter figures are project rows that CI judges at tt, ss and ff (section 10), and each stands open in `signoff/pending` under its row's key.

| item | figure | budget | row |
|---|---|---|---|
| slicer decision time for 10 mV | 210 ps at tt, 260 ps at ss (extracted pair, commit 5ba53f4; 242.0 and 309.0 ps on the release 2 schematic) | 200 ps | none |
| mux2_final, data edge against the clock lane mux | 11.7 ps at tt, 12.3 ps at ff | 10 ps of data-to-clock skew for the whole transmitter | final_mux_lane_skew |
| tx_slice, stream to leg, rising against falling | 14.5 ps at tt, 13.2 ps at ff | the same 10 ps | slice_edge_difference |
| driver, main stream to transmit pad, rising against falling | 24.1 ps at ss | the same 10 ps | driver_edge_difference |

The clock lane goes through the same final mux and driver as the data, so a data edge against a clock edge of the other direction is offset by their differences of rising and falling delay. In the final mux, the two series PMOS of its first stage set the falling output, and their drive moves against that of the NMOS with process and temperature. The driver's difference has two parts. The two stream buffers of tx_driver rise about 20 to 25 ps later than they fall at these corners. The half-slice falls later than it rises by 0.7 ps at ss and 14.5 ps at tt, and by more when cold, because its tri-state stage charges its large load through two PMOS in series. At tt and ff the two parts nearly cancel, and at ss they do not.

## 8. Bench changes for the corners

These changes let every bench reach all three corners and measure what the block sees there.

- pad_esd biases the pad at the corner's own mid level, 0.0944·vdd, in place of a fixed 0.17 V.
- clock_shift takes the far-end crossings at 0.0944·vdd in place of a fixed 0.17 V.
- vref_tapmux carries both selectors on the ladder, judges settling against the tap level at rest, and plays data at 0.189·vdd. Its step limit is 50 ps, which gives the same figures as 10 ps within 0.03 mV of kickback at under a third of the CPU time.
- demux_timing saves only the nets that it checks and runs its data with a 5 ps step limit, then linearizes onto a 1 ps grid. It now takes its clocks from rx_clock and reads slack against the first row's own setup and hold times (`doc/failures/rx_data.md`, section 19).
- mux2_final and serializer load each stream with the two stream buffers at the head of tx_driver in place of an 84 fF estimate, which dated from before those buffers. The mux's skew at tt rose from 5.8 to 11.7 ps with the real load.
- driver, tx_slice, clock_rx and deskew_stage send their intermediate measures to /dev/null, so only figures are printed.
- driver prints the difference of its rising and falling delay from the main stream to the transmit pad at code 0, and tx_slice the same difference to the leg.

## 9. Bench cost

The CPU time of each bench at each corner, from `/usr/bin/time -f %U` on the command above, is given in this table. The mux2_final, tx_slice, driver, pad_esd, vref_tapmux and clock_rx rows are those of the runs of sections 2, 4 and 6 on commits b3fb6aa and 906f998, and the vref_ladder row that of the runs on commit 0323ccf. The machine was shared, so single figures move by some 10 %.

| bench | tt | ss | ff |
|---|---|---|---|
| div2 | 8.2 s | 9.2 s | 8.1 s |
| mux2 | 2.7 s | 3.0 s | 4.0 s |
| latch | 55.2 s | 57.7 s | 46.2 s |
| mux2_final | 2.8 s | 2.8 s | 2.7 s |
| serializer | 158.3 s | 162.5 s | 160.6 s |
| tx_slice | 16.2 s | 13.9 s | 14.0 s |
| tap_decoder | 99.4 s | 106.7 s | 108.6 s |
| driver | 22.4 s | 21.3 s | 26.3 s |
| rx_term | 1.5 s | 1.4 s | 1.4 s |
| pad_esd | 1.3 s | 1.3 s | 1.3 s |
| vref_ladder | 7.0 s | 7.2 s | 23.2 s |
| vref_tapmux | 24.3 s | 25.6 s | 28.8 s |
| slicer, no samples | 33.4 s | 26.6 s | 29.8 s |
| sr_latch | 1.4 s | 2.0 s | 1.7 s |
| dff | 38.9 s | 36.8 s | 38.7 s |
| demux_timing | 103.2 s | 95.6 s | 129.6 s |
| clock_rx | 17.4 s | 17.2 s | 18.7 s |
| deskew_stage | 4.0 s | 3.0 s | 3.6 s |
| channel | 8.1 s | 10.7 s | 8.8 s |
| clock_shift | 4.5 s | 5.0 s | 3.8 s |
| all benches | 610 s | 610 s | 660 s |

The demux_timing figures above are those of the release 2 bench. The present bench simulates the receive clock path and the replica pair as well, and with its three data runs took 377 CPU s at tt, 328 s at ss and 500 s at ff (commit f968c6e). The replica bench takes 6 to 7 CPU s a sample.

## 10. Block budgets in CI

The lane bench carries every block of the data path as transistors at every corner, so a block that stops working fails its PRBS row. The budgets of single blocks in mamori-link architecture (sections 2, 4 and 5) are held by the project's own rows, and every budget figure that a bench in CI prints is a row at each corner where CI runs that bench. The driver and deskew benches already run at tt, ss and ff for the specification's rows, so their budgets are rows of `signoff/lane.toml` beside the locked ones. The other block benches are defined with their rows in `signoff/blocks.toml`, and a row held at fewer than three corners gives its reason there. Beside the demux, decision latch and clock path rows described in the README (section 2.3), the rows are given in this table, with the figure at each corner where CI runs the bench.

| configuration | bench | row | limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| lane | driver | driver_edge_difference | at most 10 ps | 5.61 ps | **24.06 ps** | 6.34 ps |
| lane | driver | driver_tap_skew | at most 10 ps | 1.97 ps | 2.06 ps | 1.81 ps |
| lane | driver | driver_ratio | 3.88 to 4.12 | 4.0016 | 4.0023 | 4.0003 |
| lane | driver | driver_resistance | 320 to 480 Ω | 399.9 Ω | 466.5 Ω | 343.8 Ω |
| lane | driver | termination_resistance | 80 to 120 Ω | 99.94 Ω | 116.55 Ω | 85.94 Ω |
| lane | deskew | deskew_interval | at most 20 ps | 16.0 ps | 10.4 ps | 12.46 ps |
| lane | deskew | deskew_eye_range | at least 875 ps | 1441.0 ps | 1665.5 ps | 1214.4 ps |
| lane | deskew | deskew_quantisation | at most 20 ps | 14.82 ps | 17.41 ps | 11.49 ps |
| blocks | tap_decoder | decoder_errors | 0 | 0 | not run | not run |
| blocks | tap_decoder | decoder_checks | at least 6912 | 6912 | not run | not run |
| blocks | mux2_final | final_mux_lane_skew | at most 10 ps | **11.73 ps** | 5.58 ps | **12.33 ps** |
| blocks | tx_slice | slice_inverter_share | at most 3 % | 1.60 % | 1.62 % | 1.57 % |
| blocks | tx_slice | slice_resistance | 10.24 to 15.36 kΩ | 12.78 kΩ | 14.90 kΩ | 10.99 kΩ |
| blocks | tx_slice | slice_edge_difference | at most 10 ps | **14.53 ps** | 0.75 ps | **13.22 ps** |
| blocks | tx_slice | slice_tap_skew | at most 10 ps | 0 ps | 0 ps | 0 ps |
| blocks | pad_esd | pad_capacitance | 180 to 220 fF | 199.4 fF | 215.7 fF | 183.2 fF |
| blocks | channel | channel_loss | 2.45 to 2.55 dB | 2.496 dB | not run | not run |
| blocks | channel | channel_pulse_error | at most 1 % | 0.38 % | not run | not run |
| blocks | clock_shift | clock_edge_shift | at most 5 ps | not run | 1.87 ps | not run |
| blocks | vref_ladder | ladder_current | at least 50 µA | not run | 209.1 µA | not run |
| blocks | vref_ladder | ladder_tap_resistance | at most 10 kΩ | not run | 1.21 kΩ | not run |
| blocks | vref_tapmux | vref_settle_rise | at most 38.4 ns | not run | 26.5 ns | 13.8 ns |
| blocks | vref_tapmux | vref_settle_fall | at most 38.4 ns | not run | 6.78 ns | 2.58 ns |
| blocks | vref_tapmux | vref_settle_sibling | at most 38.4 ns | not run | 26.5 ns | 13.8 ns |
| blocks | vref_tapmux | vref_kickback | at most 5 mV | not run | 3.56 mV | 4.38 mV |
| blocks | clock_rx | clock_receiver_duty | at most 20 ps | 8.9 ps | 3.4 ps | not run |
| blocks | clock_rx | clock_receiver_start | at most 200 ns | 29 ns | 36 ns | not run |
| blocks | deskew_jump | deskew_step_slip | 0 | not run | 0 | not run |

The driver, deskew, tx_slice, mux2_final, pad_esd and vref_tapmux figures come from `signoff sim CONFIG BENCH --corner C` on commit b3fb6aa, and the clock_rx figures from the same command on commit 906f998. The vref_ladder figures come from the same command on commit 0323ccf, which holds the rows of this table, and the driver, tx_slice, mux2_final, pad_esd, vref_tapmux and clock_rx benches were run once more on that commit and gave the same figures with the verdicts shown. The tap_decoder, channel, clock_shift and deskew_jump figures come from the runs of commit 504bc17 described below, and those benches have not changed since. Every figure is schematic, except that the deskew, vref_tapmux and deskew_jump benches hold the extracted slicer pair. The figures in bold miss their rows and stand open in `signoff/pending` under their rows' keys.

The clock receiver and Vref selector benches were run at all three corners to find the worst (sections 4 and 6). The receiver's duty-cycle error is largest at tt and its start slowest at ss, and the selector's settling is slowest at ss and its kickback largest at ff, so each bench runs at those two corners and no row is held at the third. The tap decoder (about 100 CPU s a run) is a static decoder held at tt, the channel has no kit devices and is held at 25 °C, the clock edge shift is largest at ss, the ladder's current is lowest and its tap resistance highest at ss, and the deskew jump's phase was chosen at ss.

The rows of this revision add these bench runs to CI, with the CPU time of each from `/usr/bin/time` (user and system) around `signoff sim` on commit 0323ccf: tx_slice at tt (15.4 s) and ff (15.9 s), mux2_final at tt (3.0 s) and ss (3.1 s), pad_esd at tt (1.4 s) and ff (1.3 s), vref_tapmux at ff (30.0 s) and clock_rx at tt (17.6 s). The clock_rx bench's 40 ns past its check adds about 1 s to its run at ss (17.7 s against 16.6 s for the bench of commit b3fb6aa). The driver and deskew rows add no run. In all, the rows add about 89 CPU s, or 1.5 CPU minutes, to a CI run on a quiet machine.

The whole configuration was run once with `signoff run signoff/blocks.toml -j 2` on commit bbfca9c, before the rows of this revision, whose netlists and rows were those of 504bc17. It gave the same figure for every row that it then held, met every demux and decision latch row, and ended in `SIGNOFF OPEN` with two rows open, the final mux's lane skew at ff and the forwarded clock's interval at ss, 1.71 V, -40 °C. It took 1428 s of wall time on two cores and 2742 CPU s (user and system), against 39.9 CPU minutes for the configuration and 6.0 for the ten block benches, then run apart from it, in the CI run of d025c55.

The whole configuration with the rows of this revision was run with `signoff run signoff/blocks.toml -j 2 --out build/rows/blocks_run` on commit 9bb8914, whose rows and benches differ from those of commit dc9b08a only in the text of one row and a check of the clock receiver bench that changes none of its figures. Its spec check passed 33 of 36 items, gave every figure of the table above that `signoff/blocks.toml` holds, and ended in `SIGNOFF OPEN` with three rows open: final_mux_lane_skew and slice_edge_difference at tt and ff, and the forwarded clock's interval at ss, 1.71 V, -40 °C. It took 489 s of wall time on two cores and 937 CPU s (user and system).

The settling rows hold six words of 125 MHz (48 ns) less 20 %, as the crossed corners do. The pad row holds the 200 fF that the channel model carries within 10 %, the driver's ratio is held to 4.0 within 3 %, and the slice, driver and termination resistances are held within the 20 % budgeted for absolute resistance. The deskew range is held to one UI plus the widest eye (875 ps), and the largest step to the 10 ps of deskew quantisation in the timing at the slicer. The channel's loss is held to the 2.5 dB of the plan to the tenth of a dB in which it is given, and the pulse row keeps the 1 % tolerance of the channel check itself. The half-slice's three tap paths are the same devices, so their skew reads 0 until the paths are sized apart. The deskew jump bench's jump from code 127 to 20 slipped the demux dividers in the run of commit 504bc17 (c500 changed 9 times in 11 pad cycles, with an sclk half period of 208 ps), which is why codes move one step a word, and its one-step change did not slip (half period 482.5 ps).

The figures that the benches in CI print and no row holds carry no budget of the plan, for the reasons given in this table.

| bench | figures without a row | reason |
|---|---|---|
| driver | de-emphasis at each code, swing, high, low and mid level, far-pad and transmit pad edges, slice edges, pad delay | the plan gives the levels as expected values without a tolerance, and the specification's eye and de-emphasis rows hold what they serve; the edges and delays have no budget, and driver_edge_difference holds the difference that the transmitter's skew takes from them |
| deskew | each clock's high-time error, sclk to sclkb crossing skew, smallest step, step of each clock, delay at code 0, revisited codes | the plan makes the sclk-to-sclkb interval, not each clock's high time, the duty-cycle item of the timing at the slicer, and deskew_interval holds it; the step rows take the larger step of the two clocks, and the others are readouts of the sweep |
| clock_path | signed interval, high-time error at the far pad, the spine, sclk and sclkb | the signed interval is the judged figure with its sign; the interval is the duty-cycle item, and the receiver's own duty cycle is held on its bench |
| mux2_final | rising and falling delay, delay spread | no budget; final_mux_lane_skew times every data edge against the clock lane's edge of the same clock edge |
| tx_slice | inverter pull-up and pull-down, rising and falling delay | slice_inverter_share holds the larger of the two resistances, and slice_edge_difference the difference of the delays |
| pad_esd | pad bias | the operating point at which the capacitance is read |
| channel | delay, impedance | design values of the model without a tolerance |
| clock_rx | delay, input bias and its coupling loss, power | no budget; the lane's energy row holds the receiver's power at tt |
| vref_ladder | tap levels, step, step error, mid-level error | the plan gives the levels but no tolerance |
| deskew_jump | delays at codes 127, 20 and 19, the jump's and the step's edge counts and half periods, the jump's slips | codes move one step a word, so the step's slips are the budget and the jump's are printed for the record |
| model, model_data, lane, logic | codes, taps, the budget's own eye, the model's eye on the lane's patterns, CPU and wall time | every figure with a budget is a locked row; the model's eye on the lane's patterns is the model bench's eye, which its locked rows hold |

The other block benches (div2, mux2, latch, serializer, rx_term, sr_latch, dff and deskew_stage) are not run in CI, and measure margins of blocks whose function the lane's PRBS rows and the deskew rows already hold at every corner. The serializer's edge skew, which is part of the transmitter's data-to-clock skew, is held to 10 ps only at the crossed corners (mamori-link crossed corners, section 4.1), because a run costs about 160 CPU s.

### 10.1 Planted tap decoder slip

The tap decoder rows were shown to catch a designer's slip once, by hand and outside CI. The tracked files of commit edf52fd were copied with `git ls-files | tar` into `/work/runs/rows_slip`, with the drawn pair in `build/layout`, and instance xmain1 of `spice/tap_decoder.spice` was wired to post0 in place of post1 in that copy. The copy was then run with

    signoff run signoff/blocks.toml --only spec -j 2

which is the narrowest selection that holds the tap decoder rows.

The run took 1436 s of wall time and 2504 CPU s, most of it in the two demux runs. Its spec check passed 32 of 35 items and failed the tap decoder row with

    fail decoder_errors: 128 selects (at most 0) at tt

beside the final mux's lane skew at ff, which the copy's pending list did not hold yet, and the forwarded clock's interval at ss, 1.71 V, -40 °C, which it holds. The run ended in `SIGNOFF FAIL blocks (not signed off): 0 passed; failed: spec`, with exit status 1. The slip is not a `[[fault]]` entry, so CI does not run it.
