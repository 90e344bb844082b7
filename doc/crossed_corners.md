# mamori-link crossed corners

The signed-off corners move devices, passives, supply and temperature together: slow devices with high resistance at low supply and 125 °C, fast devices with low resistance at high supply and -40 °C. The block benches also run at four corners where these move apart, so that a block which relies on one of them tracking another is found. Every block bench, the driver bench, the slicer bench without mismatch samples and the deskew bench are run there, and the whole lane on the logic's codes is run at the two crossings of supply and temperature (section 5).

The figures come from the netlists in `spice/`, with junction areas and estimated wire loads, simulated in ngspice on the SKY130 `libs.tech/combined` models. Since the slicer pair was drawn, every bench that holds it simulates it as extracted from its layout (capacitance only). Most rows of sections 2 and 3 come from the whole configuration's run on commit 6e4a802, before the pair was drawn, so they are schematic throughout, the slicer and latch of release 2 included, also where a bench loads a block with them (vref_tapmux, deskew). The slicer, latch and demux rows of section 2, the deskew_chain_interval row, and the tables of sections 4.2, 4.3 and 5 come from a drawn pair as extracted and the schematic of every other block, each with its run named there. The slicer figures in the first paragraph of section 4.2 are those of the release 2 schematic. The lane's training and codes in section 5 come from the model.

## 1. Corners

The four crossed corners are listed in this table with the command that reaches each one. The first two move the supply and temperature of a signed-off corner. The other two need corners of their own, which the configuration `corners/crossed.toml` holds. That configuration lies outside `signoff/`, so CI does not run it.

| corner | devices | supply | temperature | res_high_po and MIM | command |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high | `signoff sim signoff/lane.toml BENCH --corner ss --at temp=-40 --at vdd=1.71` |
| ff_hot | ff | 1.71 V | 125 °C | low | `signoff sim signoff/lane.toml BENCH --corner ff --at temp=125 --at vdd=1.71` |
| ss_rc_low | ss | 1.71 V | 125 °C | low | `signoff sim corners/crossed.toml BENCH --corner ss_rc_low` |
| ff_rc_high | ff | 1.89 V | -40 °C | high | `signoff sim corners/crossed.toml BENCH --corner ff_rc_high` |

Each run wrote its folder with `--out build/run_corners/xCORNER_BENCH`. The configuration also holds ss_cold and ff_hot, so `signoff run corners/crossed.toml` judges its rows at all four corners in one run. The channel bench has no kit devices and does not use the supply, so it runs at ss_cold and ff_hot with the temperature alone (`--at temp=-40` and `--at temp=125`), and its figures at ss_rc_low and ff_rc_high are those of ss and ff.

## 2. Rows at the crossings

The configuration holds each block to its own budget from mamori-link architecture (sections 4 and 5), not to the specification's rows. Its rows and the figures at each crossing are given in this table. A figure in bold misses its row.

| row | figure | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| divider_clock_to_q | div2.clk_to_q_ps | at most 500 ps | 265.7 | 194.5 | 275.0 | 162.9 |
| divider_reset | div2.q_in_reset_v | at most 0.1 V | 0.0001 | 0.0004 | 0.0002 | 0.0001 |
| mux_errors | mux2.errors | 0 | 0 | 0 | 0 | 0 |
| mux_settle_margin | mux2.settle_margin_ps | at least 0 | 812.5 | 875.7 | 825.1 | 891.1 |
| latch_select_margin | latch.select_margin_ps | at least 0 | 366.0 | 409.5 | 375.0 | 420.3 |
| latch_hold_margin | latch.hold_margin_ps | at least 0 | 186.2 | 157.7 | 217.4 | 120.5 |
| final_mux_lane_skew | mux2_final.lane_skew_ps | at most 10 ps | **35.6** | 4.5 | 5.6 | **12.3** |
| serializer_errors | serializer.serial_errors | 0 | 0 | 0 | 0 | 0 |
| serializer_edge_skew | serializer.edge_skew_ps | at most 10 ps | **33.4** | 9.1 | 6.3 | 9.5 |
| slice_inverter_share | tx_slice.inverter_share_pct | at most 3 % | 1.72 | 1.68 | 2.16 | 1.18 |
| decoder_errors | tap_decoder.decoder_errors | 0 | 0 | 0 | 0 | 0 |
| driver_ratio | driver.source_to_termination_ratio | 3.88 to 4.12 | 4.006 | 4.005 | 4.024 | 3.984 |
| driver_edge_difference | driver.edge_delay_difference_ps | at most 10 ps | **18.8** | **14.9** | **27.1** | 5.0 |
| driver_tap_skew | driver.tap_skew_ps | at most 10 ps | 2.3 | 2.0 | 2.1 | 1.8 |
| termination | rx_term.termination_ohm | 80 to 120 Ω | 107.2 | 93.4 | 87.4 | 114.5 |
| pad_capacitance | pad_esd.pad_cap_ff | 180 to 220 fF | 210.3 | 189.1 | 215.7 | 183.2 |
| clock_edge_shift | clock_shift.clock_shift_ps | at most 5 ps | 0.42 | 0.88 | 0.70 | 0.60 |
| ladder_current | vref_ladder.ladder_current_ua | at least 50 µA | 219.9 | 274.1 | 274.8 | 242.4 |
| ladder_tap_resistance | vref_ladder.tap_res_max_kohm | at most 10 kΩ | 1.15 | 0.92 | 0.92 | 1.15 |
| vref_settle_rise | vref_tapmux.settle_rise_ns | at most 38.4 ns | 23.2 | 16.0 | 17.3 | 21.9 |
| vref_settle_fall | vref_tapmux.settle_fall_ns | at most 38.4 ns | 4.5 | 4.3 | 5.4 | 3.3 |
| vref_settle_sibling | vref_tapmux.sibling_settle_ns | at most 38.4 ns | 23.2 | 16.0 | 17.3 | 21.9 |
| vref_kickback | vref_tapmux.kickback_mv | at most 5 mV | 2.22 | 3.97 | 3.81 | 2.79 |
| slicer_decision | slicer.decision_ps_10mv | at most 200 ps | **no figure** | **269.2** | **390** | **222.9** |
| decision_latch_set | sr_latch.set_ps | at most 200 ps | 155.6 | 102.9 | 135.9 | 86.9 |
| decision_latch_reset | sr_latch.reset_ps | at most 200 ps | 143.4 | 105.6 | 145.1 | 82.2 |
| flop_clock_to_q | dff.clk_to_q_ps | at most 500 ps | 235.6 | 159.9 | 227.4 | 136.8 |
| flop_setup | dff.setup_ps | at most 500 ps | 153.6 | 89.5 | 127.3 | 88.8 |
| demux_setup_slack_even_10mv | demux_timing.setup_slack_even_10mv_ps | at least 0 | 740 | 679 | not run | not run |
| demux_hold_slack_even_10mv | demux_timing.hold_slack_even_10mv_ps | at least 0 | 208 | 291 | not run | not run |
| demux_setup_slack_odd_10mv | demux_timing.setup_slack_odd_10mv_ps | at least 0 | 239 | 178 | not run | not run |
| demux_hold_slack_odd_10mv | demux_timing.hold_slack_odd_10mv_ps | at least 0 | 724 | 795 | not run | not run |
| demux_errors_10mv | demux_timing.demux_errors_10mv | 0 | 0 | 0 | not run | not run |
| demux_setup_slack_even_50mv | demux_timing.setup_slack_even_50mv_ps | at least 0 | 773 | 698 | not run | not run |
| demux_hold_slack_even_50mv | demux_timing.hold_slack_even_50mv_ps | at least 0 | 180 | 273 | not run | not run |
| demux_setup_slack_odd_50mv | demux_timing.setup_slack_odd_50mv_ps | at least 0 | 271 | 199 | not run | not run |
| demux_hold_slack_odd_50mv | demux_timing.hold_slack_odd_50mv_ps | at least 0 | 695 | 774 | not run | not run |
| demux_errors_50mv | demux_timing.demux_errors_50mv | 0 | 0 | 0 | not run | not run |
| clock_receiver_duty | clock_rx.duty_error_ps | at most 20 ps | 11.1 | 3.7 | 2.9 | 7.9 |
| clock_receiver_start | clock_rx.settle_ns | at most 200 ns | 19 | 25 | 21 | 38 |
| deskew_pair_step | deskew_stage.pair_step_ps | at most 20 ps | 14.2 | 9.9 | 14.3 | 8.9 |
| deskew_chain_range | deskew.range_ps | at least 875 ps | 1987.1 | 1232.4 | 1668.8 | 1213.8 |
| deskew_chain_duty | deskew.duty_error_ps | at most 20 ps | **28.6** | **23.0** | 10.9 | 9.4 |
| deskew_chain_step | deskew.step_ps | at most 20 ps | 17.9 | 13.5 | 17.6 | 11.4 |
| deskew_chain_interval | deskew.interval_error_ps | at most 20 ps | 17.8 | 13.4 | not run | not run |

The whole configuration was also run with `signoff run corners/crossed.toml -j 3 --out build/run_corners/crossed_run2`. It took 1439 s on three cores and 3911 CPU seconds. Its spec check passed 33 of 38 rows and failed final_mux_lane_skew, serializer_edge_skew, driver_edge_difference and deskew_chain_duty, and slicer_decision, whose run at ss_cold gave no value. Its figures are those of the table, except the slicer, latch and demux rows, which were run again on the redrawn pair (`signoff sim corners/crossed.toml slicer sr_latch -j 3 --samples 0`, commit 324c8fe, and the demux runs of section 4.2). The slicer_decision row now gives the StrongARM pair's figures of commit 77838d2 (section 4.2). The whole configuration has not been run again since. The deskew bench was run again at ss_cold and ff_hot after sclkb's split was retrimmed for the replica's clock load, and section 4.3 gives those figures; the deskew rows of the table are those of the earlier run, except deskew_chain_interval, a row added with the retrim, whose figures are those of section 4.3 and which was not run at ss_rc_low and ff_rc_high.

## 3. Other figures at the crossings

The figures that no row holds are given in this table for the record.

| bench | figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| div2 | q to qb skew | 82.4 ps | 41.0 ps | 72.0 ps | 41.3 ps |
| div2 | duty error, high less low | -69.2 ps | -37.8 ps | -64.3 ps | -37.6 ps |
| mux2 | delay from A and from B | 187.6 / 187.4 ps | 124.3 / 124.2 ps | 174.9 / 174.5 ps | 109.0 / 108.9 ps |
| latch | clock to q, d to q | 134.0 / 157.4 ps | 90.6 / 109.3 ps | 125.0 / 146.6 ps | 79.7 / 95.8 ps |
| latch | setup, hold | 162.0 / -91.5 ps | 92.1 / -81.9 ps | 132.0 / -111.7 ps | 91.6 / -61.3 ps |
| mux2_final | delay, rising and falling output | 248.2 / 280.5 ps | 199.4 / 197.1 ps | 277.0 / 276.9 ps | 154.4 / 165.3 ps |
| serializer | shortest and longest UI | 483.1 / 516.9 ps | 498.2 / 501.8 ps | 490.1 / 509.9 ps | 499.2 / 500.9 ps |
| serializer | launch hold, launch setup | 442.5 / 1618.1 ps | 625.8 / 1400.2 ps | 394.8 / 1656.1 ps | 750.3 / 1275.7 ps |
| tx_slice | half-slice resistance | 13729 Ω | 11794 Ω | 11243 Ω | 14592 Ω |
| tx_slice | delay to the leg, rising and falling | 137.5 / 183.8 ps | 121.4 / 123.4 ps | 168.6 / 167.8 ps | 87.1 / 100.9 ps |
| tx_slice | difference of those delays | 46.2 ps | 2.0 ps | 0.8 ps | 13.8 ps |
| driver | de-emphasis span and largest step | 7.192 / 1.160 dB | 7.184 / 1.159 dB | 7.188 / 1.160 dB | 7.189 / 1.159 dB |
| driver | swing, mid level | 327.0 / 163.4 mV | 311.9 / 156.0 mV | 309.1 / 154.4 mV | 364.0 / 181.9 mV |
| driver | far-pad edge, rising and falling | 199.5 / 199.2 ps | 179.4 / 178.8 ps | 173.3 / 171.0 ps | 199.3 / 198.3 ps |
| vref_ladder | tap 0, tap 63, step | 9.5 / 308.8 / 4.75 mV | 9.5 / 308.8 / 4.75 mV | 9.5 / 308.8 / 4.75 mV | 10.5 / 341.3 / 5.25 mV |
| slicer | offset before and after trim | no figure | 5.61 / 0.05 mV | 3.99 / 1.68 mV | 5.51 / 0.82 mV |
| clock_rx | pad to clock delay | 443.5 ps | 223.1 ps | 302.5 ps | 185.0 ps |
| deskew_stage | pair delay at code 0 | 77.2 ps | 58.5 ps | 80.4 ps | 46.6 ps |
| deskew | delay at code 0 | 1891.1 ps | 1322.6 ps | 1801.5 ps | 1066.4 ps |
| deskew | sclk to sclkb skew | 6.6 ps | 6.4 ps | 7.0 ps | 4.5 ps |
| channel | insertion loss at 1 GHz | 1.949 dB | 3.286 dB | 3.286 dB | 1.949 dB |
| clock_shift | clock edge shift | 0.42 ps | 0.88 ps | 0.70 ps | 0.60 ps |

## 4. Failures at the crossings

### 4.1 Transmit data-to-clock skew (miss)

The clock lane is built from the same final mux and driver as the data, so a data edge that moves against a clock edge of the other direction is offset by each block's difference of rising and falling delay. The timing budget of mamori-link architecture (section 5) allows 10 ps for this skew over the whole transmitter. The figures that bear on it are given in this table, in ps.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| mux2_final, data edge against the clock lane mux | 11.7 | 5.6 | 12.3 | 35.6 | 4.5 | 5.6 | 12.3 |
| serializer, edge skew of main, preb, postb and clkline | 9.4 | 6.3 | 9.5 | 33.4 | 9.1 | 6.3 | 9.5 |
| driver, main stream to transmit pad, rising against falling | 5.6 | 24.1 | 6.3 | 18.8 | 14.9 | 27.1 | 5.0 |

In the final mux a falling output starts in the two series PMOS of the first stage and a rising one in the two series NMOS. At -40 °C in ss the PMOS pair loses far more drive than the NMOS pair, and the falling output takes 280.5 ps against 248.2 ps for the rising one. The serializer carries the same muxes, and its edge skew follows theirs.

The leaf alone was sized against this and does not hold it. On the 84 fF load that the bench carried before, a last stage of 6/3 µm and first-stage PMOS of 2.5 µm kept the mux within 6.4 ps at all seven corners. With the real next stage it gave 33.0 ps at ss_cold. A first stage of 5/2 µm, a third stage of 3.6/1.8 µm and a last stage of 3/1.5 µm brought the serializer to 8.9 ps at ss_cold but 21.5 ps at ff_hot, where the heavier clock load spread the clock split's duty cycle to 484 and 516 ps. Those runs used the corner decks that signoff writes, run directly in ngspice. The release 1 sizes are kept.

The driver adds its own difference. The two stream buffers of tx_driver rise some 17 to 27 ps later than they fall at every corner, and the half-slice falls later than it rises by 0.8 ps hot and up to 46.2 ps cold, because its tri-state stage charges the output inverter through two PMOS in series.

The final mux, the clock split of tx_serializer, the stream buffers of tx_driver and the half-slice have to be balanced together, with the share of delay that each device type drives held equal on both edges, so that the difference cancels as process and temperature move the PMOS against the NMOS.

### 4.2 Slicer decision time (miss)

The slicer decides 10 mV in 309.0 ps at ss_rc_low and 217.8 ps at ff_hot, against its 200 ps budget, as it does at ss. At ss_cold the slicer bench stops: its trim search reads each decision 450 ps after the clock edge, and the slicer needs longer than that for inputs within about 6 mV of its threshold. A sweep of the same deck at code 32 gives 414 ps for 10 mV at ss_cold. Its low-Vt regenerative NMOS pair starts to regenerate only when both core nodes have risen to about 0.7 V, and at -40 °C in ss that takes about 250 ps. The demux figure of 177 ps on the odd stream at ss_cold came from the release 2 schematic, whose bench read the distance from a data move to an ideal clock edge. The demux bench now reads slack on the receive clock path's own clocks with the first row clocked from the replica pair (`doc/failures/rx_data.md`, sections 19 and 20). At ss_cold, through `signoff sim signoff/blocks.toml demux_timing --corner ss --at temp=-40` on commit 0652226 (the same corner as the lane configuration's ss at -40 °C and 1.71 V, extracted pair), the odd stream's setup slack is 271 ps at 50 mV and the even stream's hold slack 180 ps, with 0 of 58 bits wrong. At 10 mV the odd setup slack is 239 ps and the even hold slack 208 ps, with 0 of 58 bits wrong. At ff_hot (commit 0652226) the even stream's hold slack is 273 ps at 50 mV and 291 ps at 10 mV, and the odd setup slack 199 and 178 ps, with no bit wrong.

The slicer figures at the start of this section are those of the release 2 schematic, and the demux figures after them come from the redrawn pair as extracted. The slicer pair has since been drawn and resized, and its slicer bench was run again at the four crossings on the extracted release 3 pair (`signoff sim corners/crossed.toml slicer --corner C --samples 0`). The results are given in this table.

| figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| decision time for 10 mV | no figure | 250.0 ps | 390 ps | 243.7 ps |
| offset before and after trim, worse slicer | no figure | 8.72 / 1.63 mV | 10.69 / 1.96 mV | 10.10 / 0.86 mV |

At ss_cold that bench stopped, because the release 3 pair did not decide 10 mV within the 450 ps that it reads.

The pair was then redesigned with a one-stage decision latch and a core without a four-high stack, and redrawn (`doc/slicer_decision.md`, section 4). Its slicer and latch benches were run at the four crossings on the extracted pair (`signoff sim corners/crossed.toml slicer sr_latch -j 3 --samples 0`, commit 324c8fe). The results are given in this table.

| figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| decision time for 10 mV | 280 ps | 180 ps | 250 ps | 165.6 ps |
| offset before and after trim, worse slicer | 6.43 / 2.26 mV | 7.55 / 3.53 mV | 8.31 / 4.13 mV | 6.75 / 2.21 mV |
| latch set, from the winning core node | 155.6 ps | 102.9 ps | 135.9 ps | 86.9 ps |
| latch reset, from the winning core node | 143.4 ps | 105.6 ps | 145.1 ps | 82.2 ps |
| set and reset mismatch | 8.1% | 2.6% | 6.6% | 5.5% |

The pair is now a PMOS-input StrongARM again, with its cross-coupled PMOS stacked on the input pair's drains and those drains equalised in reset (`doc/slicer_decision.md`, section 6). Its slicer bench at the crossings (`signoff sim -j 2 corners/crossed.toml slicer --samples 0`, commit 77838d2, whose pair is that of the release) gave 390 ps for 10 mV at ss_rc_low, 269.2 ps at ff_hot and 222.9 ps at ff_rc_high. At ss_cold it stopped with no figure, because a 10 mV decision there outlasts the 450 ps that the bench reads.

The 10 mV decision misses the plan's 200 ps at every crossing, and stands in `signoff/pending` as `crossed_slicer_decision`. The decision for 50 mV about the trimmed threshold, from clock edge to latch output, is held by the pair's own row to 400 ps at every corner and at -40 and 125 °C, which the StrongARM misses at ss, 1.71 V, -40 °C (437.0 ps, `slicer_pair:spec:decision_latency`). The demux at ss_cold on the StrongARM pair and its replica (`signoff sim signoff/blocks.toml demux_timing --corner ss --at temp=-40` on a merge of both whose netlists and benches are those of commit c0da4ff) gives an odd setup slack of 80.5, 145.3 and 197.5 ps at 10, 50 and 150 mV and an even hold slack of 308.9, 252.4 and 210.1 ps, with 0 of 56 bits wrong at each.

### 4.3 Deskew chain duty cycle (miss)

The even and odd slicers share one deskew code, so the interval from sclk's rise to sclkb's rise sets the odd sampling instant, and mamori-link architecture (section 5) holds its error from half a period within 20 ps. The deskew bench prints that interval's error at its worst code beside each clock's high time, and the clock path bench gives it for the whole path from the transmit clock lane through the channel, the receiver and the chain at code 64. Their figures at the two supply and temperature crossings, with sclkb's split retrimmed for the replica's clock load (RX clock path design failures, section 19), are given in this table (schematic with the extracted pair). The deskew runs are `signoff sim corners/crossed.toml deskew --corner C` and the clock path runs `signoff sim signoff/blocks.toml clock_path --corner ss` and `--corner ff`, whose runs include the two crossings, all on the netlists of commit fa2cdde.

| figure | ss_cold | ff_hot | budget |
|---|---|---|---|
| deskew, worst high time of sclk or sclkb against half a period | 30.3 ps | 23.6 ps | |
| deskew, sclk rise to sclkb rise less half a period, worst code | -17.8 ps | -13.4 ps | at most 20 ps |
| deskew, range and largest step | 1986.8 / 17.8 ps | 1230.4 / 13.6 ps | at least 875 ps, at most 20 ps |
| clock path, sclk rise to sclkb rise less half a period, code 64 | -38.4 ps | -11.5 ps | at most 20 ps |
| clock path, far pad high time less half a period | +49.0 ps | -18.5 ps | |

From the clock pad the interval holds its budget at both crossings, while each clock's own high time misses it, by 10.3 ps at ss_cold and 3.6 ps at ff_hot; the row deskew_chain_duty judges those high times and the row deskew_chain_interval the interval. Before the retrim (commit 45dbb18, with the release 3 retiming latch on both clocks) the interval was -10.4 and -12.3 ps and the high time 25.1 and 19.8 ps. The whole path misses at ss_cold, because the transmit clock lane delivers a far pad 49 ps long and the receiver turns it into a spine 40 ps short, and sclkb's earlier rise after the retrim adds about 9 ps to the 29.2 ps that the CI run of commit adfd67e gave. The row clock_path_interval_ss_cold of `signoff/blocks.toml` misses on it, while clock_path_interval_ff_hot is met with 11.5 ps. Its cause and the repairs tried are recorded in RX clock path design failures, section 15, and FIR driver design failures, section 8.

### 4.4 Vref selector settling (fixed)

The release 1 ladder and selector settled a full-span code change in 123 ns at ss with both selectors on the ladder, against the six words (48 ns) that the logic allows. The present ladder and selector, described in section 6 of mamori-link block benches at the corners, settle in at most 23.2 ns at the crossings and 26.4 ns at ss, and the rows vref_settle_rise, vref_settle_fall and vref_settle_sibling hold them at 38.4 ns, the six words less 20 %.

## 5. Whole lane at the crossings

The whole lane runs on the logic's codes at the two crossings of supply and temperature by `make lane-crossed`, which calls `signoff sim signoff/lane.toml lane` at each with `--at temp=T --at vdd=1.71`. Each run makes the corner's block runs, trains all 16 bits on the model with the real RTL, and plays PRBS7 and the budget's worst-case patterns through the transistor lane at bit 7's codes, with both neighbours on the worst aggressor pattern. The figures of both runs on commit c0da4ff, the StrongARM pair with dp and dn equalised and the replica whose Vrefs swing rail to rail, are given in this table (extracted slicer pairs, every other block schematic, training and codes from the model).

| figure | ss_cold | ff_hot | lane row |
|---|---|---|---|
| PRBS7 errors | 0 of 144 bits | 0 of 160 bits | 0, at least 127 bits |
| eye height at the slicer input | 232.0 mV | 266.4 mV | at least 100 mV |
| eye width at the slicer input | 0.757 UI | 0.882 UI | at least 0.55 UI |
| energy, data bit with the clock lane, receiver and deskew | 12.9 pJ/bit | 15.3 pJ/bit | at most 30 pJ/bit at tt |
| model eye height against the lane | 5.1% | 2.9% | at most 20% |
| model eye width against the lane | 18.8% | 4.8% | at most 20% |
| model sampling phase against the lane | **55.4 ps** | 9.2 ps | at most 20 ps |
| training of all 16 bits, model | 21.6 us | 21.7 us | at most 100 us |
| deskew codes of the 16 bits, model | 41 to 43 (13 bits), 105 (3 bits) | 33 and 34 | |
| deskew code, Vref codes (even, odd) of bit 7 | 105; 35, 35 | 33; 35, 35 | |
| taps (pre, post half-slices) | 2, 1 | 0, 1 | |
| CPU time of the run, beside the other lane run and the parameter runs | 1060 s | 982 s | |

Both runs carry every bit compared with no error, and the testbench's mission check after ready finds no wrong word in 64 at either crossing. The codes 41 to 43 and 105 at ss_cold lie one UI apart, on neighbouring eyes. At ff_hot every lane row is met. At ss_cold the model's sampling phase is 55.4 ps off the lane's, against the 20 ps that the locked row holds at the three signed-off corners, and the model's eye is 18.8% wider than the lane's. The model places the odd instant with the far pad's 49 ps duty error less the receiver's, and the whole clock path's sclk-to-sclkb interval there is 38.4 ps off (section 4.3), so the model's odd instant carries more of the far pad's error than the receiver passes on. With the pair before the StrongARM the same runs on commit fa2cdde gave 44.1 ps there (0 of 151 bits, 263.5 mV, 0.781 UI, 13.4 pJ/bit; ff_hot 0 of 160 bits, 265.8 mV, 0.882 UI, 16.3 pJ/bit, 10.6 ps). The slicer clocks now carry more wiring (10.2 fF each against 9.1 fF) and bit 7 trains one UI later, and which of these moved the phase by 11 ps was not traced. The model's phase at ss_cold stands in `signoff/pending` as `crossed_model_phase_ss_cold`.

The sweep's fault of the review's finding 17 is not repaired: a crossing about one code wide can still be missed wherever the codes fall, which the repair of the training at every corner takes up (`doc/failures/logic.md`, section 10, has a case that now misses one).

## 6. Bench cost at the crossings

The CPU time of each run, from `/usr/bin/time -f %U` on the commands above, is given in this table.

| bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| div2 | 6.6 s | 7.0 s | 8.3 s | 6.7 s |
| mux2 | 3.0 s | 3.4 s | 2.8 s | 2.6 s |
| latch | 41.4 s | 59.9 s | 55.8 s | 54.8 s |
| mux2_final | 4.9 s | 4.0 s | 4.1 s | 4.2 s |
| serializer | 210.7 s | 226.7 s | 229.1 s | 202.7 s |
| tx_slice | 20.0 s | 23.0 s | 20.7 s | 22.9 s |
| tap_decoder | 91.0 s | 102.0 s | 109.8 s | 96.9 s |
| driver | 36.8 s | 35.3 s | 35.6 s | 36.9 s |
| rx_term | 1.3 s | 1.3 s | 1.2 s | 1.2 s |
| pad_esd | 1.1 s | 1.2 s | 1.1 s | 1.2 s |
| vref_ladder | 11.6 s | 10.1 s | 11.1 s | 38.1 s |
| vref_tapmux | 39.5 s | 39.7 s | 40.5 s | 44.4 s |
| slicer, no samples | 10.1 s | 27.4 s | 27.6 s | 33.5 s |
| sr_latch | 1.6 s | 1.5 s | 1.4 s | 1.6 s |
| dff | 34.8 s | 40.2 s | 41.1 s | 39.4 s |
| demux_timing | 97.8 s | 110.7 s | 120.7 s | 119.9 s |
| clock_rx | 20.1 s | 21.3 s | 21.3 s | 22.3 s |
| deskew_stage | 3.5 s | 3.8 s | 3.0 s | 3.8 s |
| channel | 7.9 s | 8.3 s | | |
| clock_shift | 5.1 s | 4.4 s | 5.0 s | 4.2 s |
| deskew | 188.3 s | 188.6 s | 142.3 s | 158.6 s |
