# mamori-link slice logic

The slice logic is synthesisable SystemVerilog in two tops. `mamori_tx` sits on the transmit die and turns 16-bit words into the 8-bit groups that each `tx_bit` serialises. `mamori_rx` sits on the receive die. It takes each bit's demux words, trains the deskew and Vref codes of all 16 bits at once and returns aligned 16-bit words. The two dies agree on the test pattern through a 2-bit sideband. Both tops take `BITS` (16) as a parameter, and `files.f` lists the sources in compile order.

## 1. Transmit half

Every bit has its own PRBS7 generator (x^7 + x^6 + 1) with a seed of its own. The seeds are states of the reference sequence 8·i bits apart, so neighbouring bits never switch together. One 16-bit word is made per clk125 cycle, bit 0 first, and the pattern is one of these four:

| sideband code | pattern | words | taps |
|---|---|---|---|
| 0 | hold | `tx_data` (mission words) | selected preset |
| 1 | PRBS7 | free-running PRBS7 | selected preset |
| 2 | calibration preset | 16'hFFFF | pre 0, post 16 |
| 3 | framing | 16'h00FF, then 7 words of PRBS7 restarted from the seed, repeated | selected preset |

The responder synchronises `sb_request` and takes a new value after two equal samples. It switches the pattern at the next word and returns the pattern as `sb_ack`. The gearbox sends the low byte and then the high byte of each word on `d`, changing on the falling edge of clk250. It finds the first half of a word from a toggle that clk125 flips, so clk125 is never sampled as data.

The tap presets are written through the `cfg` port in the clk125 domain, and `cfg_rdata` is a combinational read of `cfg_addr`. The preset registers are given in this table.

| cfg_addr | register | reset | fields |
|---|---|---|---|
| 0 | preset 0 | 0x21 (pre 1, post 1) | [7:5] pre, [4:0] post |
| 1 | preset 1 | 0x22 (pre 1, post 2) | as preset 0 |
| 2 | preset 2 | 0x01 (pre 0, post 1) | as preset 0 |
| 3 | preset 3 | 0x00 (pre 0, post 0) | as preset 0 |
| 4 | select | 0 | [1:0] preset in use |

A preset write with pre above 4 or post above 9 is ignored, so post 16 can only come from the calibration preset.

## 2. Receive data path

Each bit writes its demux word (`bit_q`, q0 first) into an elastic FIFO of four 8-bit entries on its own bit clock. The read side runs on `fwd_clk125` and takes two entries a word, which makes it the 8:16 gearbox as well. When the pointers are released, the read side waits for the Gray write pointer to move and then starts its pair three entries past the synchronised pointer. The pair it samples is then the two entries written before the latest one, and every write lies at least 4 ns from the sampling edge. Deskew moves a write clock by at most 1.7 ns, which this margin absorbs.

The PRBS7 checker and the counters work on the FIFO words before alignment. Even word positions hold q0, q2, q4 and q6, so every error and every one is charged to its own slicer whatever the bit's word boundary. During the settling words the checker loads its state from the received bits, and during the 8 counted words it runs free, so each wrong bit counts once. Each count window gives four counts per bit, each from 0 to 64: errors and ones of the even and the odd slicer.

Word alignment keeps the last four FIFO words of each bit (64 bits) and searches them for the marker 16'h00FF. When every bit holds the marker in the same cycle, each bit takes its own position (0 to 48) as its shift (position bits [3:0]) and word offset (bits [5:4]). The marker must then appear in the aligned word of every bit twice more, 8 and 16 words later, before alignment is reported. A run of 8 ones followed by 8 zeros never occurs in PRBS7, so the marker cannot be found anywhere else in the framing pattern.

## 3. Clocks and crossings

The logic runs in the clock domains of this table.

| domain | clock | logic |
|---|---|---|
| tx | `clk125`, and the falling edge of `clk250` | responder, presets and pattern generators, with the gearbox on the falling edge |
| local | `local_clk` | sequencer, watchdogs, lane trainers, registers, sideband requester |
| forwarded | `fwd_clk125` | FIFO read side and 8:16 gearbox, checkers and counters, word alignment, `rx_data`, `rx_valid` |
| heartbeat | `fwd_clk250` | a 4-bit counter whose top bit shows that the forwarded clock runs |
| bit i | `bit_clk[i]` | FIFO write side of bit i |

No logic samples a signal of `fwd_clk250` on `fwd_clk125` or the reverse. Their edges coincide, and a simulator that makes one clock from the other would otherwise order the two in delta cycles. On the transmit side the gearbox reads the clk125 word register half a clk250 period after it changes, which is a 2 ns path within the tx domain.

Every crossing uses one of three schemes, as listed in this table. Instance paths are given from the top, and every synchroniser instance name begins with `sync_`. Its first flop is `stage_meta`.

| crossing | from, to | scheme | instance | reason |
|---|---|---|---|---|
| pattern request | local, tx | two-flop synchroniser, two equal samples | `responder/sync_sideband_request` | level held until acknowledged, whose two bits may resolve a cycle apart |
| acknowledge | tx, local | two-flop synchroniser, two equal samples | `sequencer/requester/sync_sideband_ack` | as the request |
| heartbeat | heartbeat, local | two-flop synchroniser | `sequencer/sync_heartbeat` | level that changes every 32 ns |
| FIFOs running | forwarded, local | two-flop synchroniser | `sequencer/sync_fifo_running` | level |
| pointer release | local, forwarded | two-flop synchroniser | `forward/sync_release_forward` | level |
| pointer release | local, bit i | two-flop synchroniser | `forward/g_lane[i].fifo/sync_release_bit` | level |
| data valid | local, forwarded | two-flop synchroniser | `forward/sync_valid` | level |
| command (measure, align) | local, forwarded | toggle handshake | `handshake_command` | 2-bit value held until acknowledged |
| counts | forwarded, local | toggle handshake | `handshake_measure` | 448-bit value held until acknowledged |
| alignment positions | forwarded, local | toggle handshake | `handshake_align` | 96-bit value held until acknowledged |
| write pointer | bit i, forwarded | two-flop synchroniser on a 2-bit Gray code | `forward/g_lane[i].fifo/sync_write_pointer` | one bit changes a write |
| data | bit i, forwarded | elastic FIFO, read pair away from writes | `forward/g_lane[i].fifo` | same frequency, unknown phase |
| reset release | `local_rst_n` to every receive domain | reset synchroniser | `sync_reset_local`, `sync_reset_forward`, `sync_reset_heartbeat`, `forward/g_lane[i].fifo/sync_reset_bit` | asynchronous assert, release on the domain's own clock |
| reset release | `rst_n` to tx | reset synchroniser | `sync_reset_word` | as above |

The toggle handshakes have `sync_request` and `sync_acknowledge` inside. Their held value (`held`) and the FIFO entries (`entries`) are read in the other domain only while they are stable, so these paths need a timing exception like the synchronisers. The data path never crosses into the local domain, so a frequency offset between the dies' references slips nothing.

## 4. Bring-up

Training starts when `local_rst_n` is released and runs for all 16 bits at once. Every measurement is a slot of 14 local words. The sequencer moves the codes and sends a measure command at the start of the slot, and the forwarded side settles 4 words after the command arrives (2 to 3 words after the codes moved) and then counts 8 words. The counted decisions are therefore made between 4 and 13.5 words after the codes moved, and the next slot can move the codes without disturbing them. The results return while the next slot runs. A pattern request waits for the synchronised acknowledge, and the first slot then starts, so counting begins at least 6 words after the acknowledge.

The steps, their word budgets and their watchdogs are given in this table. A budget counts local words (8 ns) from the step's pattern request to the next step's request, and it includes about 8 words for the acknowledge.

| step | pattern | work | budget, words | watchdog, words |
|---|---|---|---|---|
| 1 | hold | three heartbeat edges, 25 words (200 ns) of clock receiver valid time, pointer release until every FIFO runs | 60 | 256 |
| 2 | calibration | pre-trim, a binary search of six codes for each slicer with 4 extra settling words and one slot a code, then windows centred on the pre-trim codes | 155 | 512 |
| 3 | PRBS7 | ramp to deskew code 0, 128 slots, ramp to the kept code | 1,810 and the ramps (at most 254) | 4,096 |
| 4 | calibration | Vref sweep, 32 slots, each slicer over its own window | 465 | 1,024 |
| 5 | PRBS7 | check at the chosen code and two codes either side, 5 slots | 90 | 256 |
| 6 | framing | word alignment | 50 | 512 |
| 7 | hold or PRBS7 | acknowledge, then ready | 10 | 128 |

With ramps of about 115 words the whole training takes about 2,730 words (21.8 µs). The watchdog of a request counts 128 words from the request to its acknowledge. The watchdog of the step restarts when the acknowledge arrives and counts to the value in the table. The forwarded clock is watched throughout steps 2 to 7, and it counts as lost when the heartbeat shows no edge for 12 words.

The codes hold only for the temperature and supply at which they were trained, because the delay of the receive clock path (clock receiver, spine, deskew chain and splitter) moves with both and the data path has no matching delay. Training must be run again, by a write of 1 to bit 0 of the control register, after the die's temperature or supply has moved. At ss and 1.71 V, training on the model kept deskew code 22 for bit 7 at 125 °C in the CI run of commit b166c1c (mamori-link datasheet, section 6) and codes 41 to 43 for 13 of the 16 bits at -40 °C in `make lane-crossed` on commit c0da4ff (mamori-link crossed corners, section 5).

The codes are chosen by these rules:

- Pre-trim keeps a bit of the search when the slicer returns more than 32 ones in 64. Each slicer's window of 32 codes starts 16 codes below its pre-trim code and is clamped to 0 to 32.
- The deskew sweep runs at the pre-trimmed Vref codes. The errors of both slicers are summed at each code, and runs of equal count are formed. A run that contains code 0 or code 127 is kept only in one case, below. Of the other runs, the one of lowest count is kept, the longest one of those, and the first of equal length. The code kept is its start plus half its length less one, rounded down. When no error-free run stays clear of both ends, as when an eye that nearly fills the UI shows a single crossing in the range, the longer error-free run at an end is kept instead, centred on its part within the range, the one at code 0 on equal length.
- The Vref sweep keeps, for each slicer, the code whose ones count is nearest 32. Equal distances give the centre of the first and last such code, rounded down. A window has a crossing when some code gives 32 or more ones and some code gives 32 or fewer.
- The check passes when every slicer has a crossing in its window and no errors at its chosen code. The errors at the two codes either side are recorded and do not decide.

Deskew codes move one step a word in every case, on the sweep, on the ramps and after a register write.

## 5. Failures and restarts

When a watchdog expires or the forwarded clock is lost, the cause and the step are recorded in the status register. The sequencer then requests hold, withdraws the pointer release for 125 words (1 µs), counts a restart and starts again at step 1. A deskew sweep that keeps no run also restarts. The causes are given in this table.

| code | cause | recorded when | ends in |
|---|---|---|---|
| 0 | none | | |
| 1 | no forwarded clock | the watchdog of step 1 expires | restart |
| 2 | no acknowledge | a request waits 128 words | restart |
| 3 | clock lost | the heartbeat stops in steps 2 to 7 | restart |
| 4 | no Vref window | the check of step 5 fails | final failure, `failed` asserted |
| 5 | no deskew window | no run is kept in step 3 | restart |
| 6 | time-out | any other watchdog expires | restart |

Only cause 4 is final. A transmit die that leaves reset late costs at most one restart cycle (about 2.6 µs) after its release, so it trains within about 25 µs of its own release.

## 6. Modes

The mode register selects mission, PRBS test or calibration hold. In mission mode the ready link requests hold, so the transmitter sends `tx_data`, and `rx_valid` is asserted 8 words after the acknowledge. In PRBS test mode the link requests PRBS7 and runs one slot every 14 words, adding each slicer's errors to its test total. The test totals and the word count are cleared when PRBS test mode begins.

In calibration hold the sequencer and its watchdogs stop where they are, `rx_valid` is negated and the codes can be written. A written deskew code is a target that the code reaches one step a word. Leaving hold after a ready link returns to ready, but when a deskew code was changed in hold, word alignment (step 6) runs again first and `rx_valid` stays negated until it has passed. Leaving hold during training restarts training at step 1 without counting a restart.

## 7. Register map

The receive registers are 32 bits wide at 8-bit addresses in the local domain. `reg_rdata` is a combinational read of `reg_addr`, and a write takes effect on the rising edge of `local_clk` with `reg_write` asserted. The registers are listed in this table, in which i is the bit (0 to 15).

| address | register | access | reset | fields |
|---|---|---|---|---|
| 0x00 | control | W | | [0] write 1 to restart training at step 1, which clears the status, the causes, the restart count and the training time |
| 0x01 | mode | R/W | 0 | [1:0] 0 mission, 1 PRBS test, 2 calibration hold (a write of 3 is ignored) |
| 0x02 | status | R | 0x0000_0001 | [3:0] state (1 to 7 the step, 8 restart hold, 9 failed), [7:4] last cause, [11:8] step of the last restart or failure, [12] ready, [13] failed, [14] hold, [31:16] restart count |
| 0x03 | training time | R | 0 | [23:0] local words from the start of training to ready |
| 0x04 | test words | R | 0 | words counted in PRBS test mode |
| 0x05 | causes | R | 0 | bit n is set once cause n has been recorded since the start |
| 0x10 + i | codes | R, W in hold | 0x0020_2000 | [6:0] deskew code (read: present code, write: target), [13:8] Vref even, [21:16] Vref odd |
| 0x20 + i | counts | R | 0 | of the last count window: [6:0] errors even, [14:8] errors odd, [22:16] ones even, [30:24] ones odd |
| 0x30 + i | trim | R | 0 | [5:0] pre-trim even, [13:8] pre-trim odd, [20:16] check even, [28:24] check odd (bit j is set when the chosen code plus j minus 2 had no errors), [30] crossing even, [31] crossing odd |
| 0x40 + i | alignment | R | 0 | [3:0] shift, [5:4] word offset |
| 0x50 + i | test errors | R | 0 | [15:0] even, [31:16] odd, saturating |

Only the code registers depend on the mode. Any other address reads 0.

## 8. Verification

`tests/test_rtl_lint.py` runs `verilator --lint-only -Wall` on each top and compiles each top in Icarus (`-g2012`), and it fails on any message. Every lint waiver in the sources carries its reason on the line above. The same file runs the reset test, `tb/reset_test.py`, which compiles `tb/reset_test.sv` in Icarus. That bench releases both resets with every clock running and no data, steps the register and preset addresses, and counts the output bits of both tops that are ever X or Z over 4 µs. It prints `reset_unknowns = N` and must give 0. The training sequence itself is checked by the logic bench around the model.
