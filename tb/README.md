# mamori-link logic bench

The logic bench closes the real RTL of both dies around the real-number model and checks the training sequence, the modes and the mission data path of all 16 bits. `tb/slice_tb.sv` instantiates `mamori_tx`, `slice_model` and `mamori_rx`, drives the receive die's own 125 MHz clock, both resets and the register port, and wires the 2-bit sideband between the halves. `tb/slicer_monitor.sv` is the testbench's own PRBS7 checker on the slicer streams. The bench runs in Verilator 5 (`--binary --timing`), compiled once per bench run and run once for every case or case position, each with its own plusargs and files. The figures it prints come from the model, not from transistors.

## 1. Testbench

The testbench sits between the parts as listed in this table.

| item | what the testbench does |
|---|---|
| local clock | 125 MHz, exact, on the receive die; the model's `tx_ppm` moves the transmit die against it |
| resets | `tx_rst_n` and `local_rst_n` released at times given in ns (`+tx_reset_ns`, `+rx_reset_ns`, 200 by default) |
| sideband | request and acknowledge wires with unequal delays (1.1 and 2.3 ns, 1.7 and 0.9 ns), so both bits never change together |
| receive clocks | `fwd_clk250`, `fwd_clk125` and every `bit_clk` pass a gate that stops and starts them on a low level |
| register port | one process drives `reg_write`, `reg_addr` and `reg_wdata` on the falling edge of the local clock and samples `reg_rdata` one cycle after the address |
| mission words | `tx_data` of bit i carries the word count n as n XOR (i·0x1357), a new n every `clk125` cycle of the transmit die |
| slicer monitors | a PRBS7 checker per slicer on `bit_q`, seeded from the received bits and then free running |
| code override | the testbench can drive the model's deskew and Vref codes and the transmit request itself, for the eye scan |

Each slicer sees every second bit of its bit's PRBS7 stream, and that stream obeys the same recurrence, so each monitor checks one slicer on its own. A wrong bit counts once and against its own slicer, and a slicer stuck at zero counts every bit as an error.

The eye scan runs before the receive half leaves reset. It requests PRBS7 from the transmit half itself, sets each slicer's Vref code to the tap nearest the line's mid level less that slicer's offset, and steps the deskew code of every bit from 0 to 127, one code a local word. At each code the monitors settle for 4 local words and count for 16 (128 bits a slicer). The eye centres of a bit are the centres of its error-free runs that touch neither end of the range and come within two codes of the longest such run. The longest run is taken among the runs that start after code 1 and end before code 126, because an eye edge can sit a code apart in the scan and in the logic's sweep, which read at other Vref codes and word counts, so a run that starts at code 1 in the scan may start at code 0 in the sweep and be dropped there as touching the end. The scan never looks at the receive logic.

Every run is given an expectation file written by `scripts/training.py` from the parameter files and the case's knobs. It holds the Vref taps, the delay table and, for every bit, the line's mid level at the calibration preset and both slicer offsets. The mid level is found as the model finds it: half the victim's step response plus those of the bit's neighbours (one at bits 0 and 15), averaged over the UI at the end of the model's span, times the cross-die ratio and the level scale, plus the mid shift.

## 2. Checks

Every check adds one to the run's check count and every failure one to its failure count, and a failure prints the case, the check and the values. The checks are listed in this table.

| check | rule |
|---|---|
| ready | ready within the case's limit and not failed; training time at most 100 µs from the release that counts (receive reset, transmit reset for a late transmitter, clock return for a lost clock) |
| training time register | within 4 local words of the testbench's own count |
| restarts | none when the transmit half leaves reset no later than the receive half and the clock is never lost |
| cause register | holds every cause that the status poll saw |
| codes | every code register reads the code driven into the model; every deskew code lies inside 1 to 126 |
| residual threshold error | for every slicer, tap voltage of the trained code plus offset less the mid level, at most the larger Vref step next to the code plus the slicer resolution |
| eye centre | with a scan, every bit's deskew code within one code of an eye centre |
| PRBS test | PRBS test mode at the trained codes: no monitor error on either slicer, ones of each slicer between 40% and 60%, every test error register zero, test words counted |
| mission data | every bit of every valid word equals the word sent, all 16 bits of one word from the same transmitted word, no slip |
| deskew steps | no deskew code into the model moves more than one code within a local word |
| tap preset | with taps given, preset 0 reads back as written and the transmit half uses those taps after training |
| model | no assertion of the model failed; each failed assertion adds a failure |

## 3. Cases

The cases are listed in this table with the review finding that each covers. A case name is also the prefix of its figures. The offsets are those of the even and the odd slicer, and the seeds of the model are fixed.

| case | finding | runs and conditions | checked beyond the common checks | own figures |
|---|---|---|---|---|
| nominal | | tt with its own slicer offsets | 300 words of PRBS test a bit, 64 mission words | training_us, restarts, deskew, vref_even and vref_odd of bit 7 beside the nearest codes, prbs_bits, prbs_errors_even, prbs_errors_odd, prbs_ones_even, prbs_ones_odd, mission_errors, residual_worst_mv |
| skew_across_ui | 2 | every bit's skew 0 to 450 ps in 10 steps, one run a step, eye scan first | deskew code within one code of the scan's eye centre | centre_error_worst, and per run deskew and centre of bit 7 |
| framing_reset_apart | 3 | both resets at random times 0.2 to 4.2 µs (fixed seed), every bit a latency of 0 to 3 UI | 256 mission words end to end on all 16 bits | mission_words, mission_errors, mission_slips |
| offsets_40mv | 4 | offsets of ±40 mV in all four sign pairs | residual threshold error of every slicer | residual_worst_mv, residual_worst_ratio |
| window_edge | 6 | level scale 0.5, skew 60 ps, which puts the lower edge of the first whole eye a few codes above code 0 at tt, eye scan first | kept deskew code at the eye centre; bit 7's even Vref written to tap 63 in calibration hold, then PRBS test mode: errors in the even count of bit 7 alone, on the monitor and in the test error registers | eye_first, eye_last, centre, deskew, injected_errors_even, injected_errors_odd |
| opposite_offsets_mid_levels | 10 | 16 runs, mid level shifted by -8 to +7 Vref steps; bit b at +(40 + b·step/16) mV and -(40 + b·step/16) mV, so 16 positions between taps in every run | ready in every run, residual threshold error | ready_runs, residual_worst_mv |
| opposite_die_corners | 11, R2 | ss into ff and ff into ss, ±40 mV opposite on every bit | 300 words of PRBS test with no error at the trained codes | prbs_errors_even, prbs_errors_odd, residual_worst_mv |
| tx_late_5us, tx_late_50us | 12, R1 | transmit reset released 5 and 50 µs after the receive reset, the forwarded clock running | ready within 100 µs of the transmit release, restarts recorded as no acknowledge | ready_after_tx_us, restarts |
| no_forwarded_clock | 12, R4 | no transmit clock at all, observed for 20 µs | never ready nor failed, cause 1 (no forwarded clock), at least 3 restarts | restarts, cause |
| clock_lost_mid_sweep | 12, R4 | all receive clocks stopped for 3 µs once bit 0's deskew sweep reaches code 40 | cause 3 (clock lost) at step 3, a restart, then ready | lost_at_us, ready_after_restore_us, restarts |
| ppm_100 | R4 | transmit clock 100 ppm fast | 6,000 mission words (48 µs) with no error and no slip | mission_words, mission_errors, mission_slips |
| deskew_write_in_hold | 13 | after ready, calibration hold; bits 2 and 9 moved by one UI of delay (the other way where no code lies a UI beyond on the first side), bit 13 by 5 codes | codes reach their targets one step a word, framing runs again on leaving hold, the alignment of bits 2 and 9 changes while that of bit 13 stays, 64 mission words right | moved_codes, move_words, realign_words |
| no_vref_window | 4 | bit 5's even slicer offset so that its crossing lies 10 mV under tap 0 | failed state with cause 4 (no Vref window) and no restart before it, still failed 500 words later | flagged, failed_after_us |

## 4. Running

The bench is the signoff command bench `logic` (no corners):

    python3 scripts/logic_bench.py [--params tb/params] [--out FOLDER] [--only CASE ...] [--jobs 2]

It reads `tb/params/tt.txt`, `ss.txt` and `ff.txt`, compiles into `FOLDER/build` (`$SIGNOFF_DIR` under signoff, `build/run_logic` otherwise), runs the reset test (`tb/reset_test.py`, Icarus), runs every case two at a time and prints `failures`, `checks`, `no_window_flagged` and `reset_unknowns`, then each case's own figures as `CASE_FIGURE`, then its CPU time as `cpu_s`. It exits non-zero when a parameter file is missing or garbled, the compile fails, the reset test cannot run, or a simulation exits non-zero or leaves no complete results file. A failed check is a figure, not an exit. A whole bench run took 80 to 92 CPU seconds on this machine, of which the compile is some 45, the reset test 3 and each of the 39 runs about one.

`scripts/training.py` wraps one bring-up for the model and lane benches:

    train(params_file, folder, case_lines=(), bit_under_test=7, taps=None)

It compiles into `folder`, runs the nominal case with the corner's parameter file for both dies and returns `ready`, `failed`, `training_us`, `restarts`, `status` and every bit's `codes`, with the run's `checks` and `failures`. The transmit half uses its reset preset (pre 1, post 1) unless `taps` gives (pre, post), which the testbench writes into preset 0 through the `cfg` port and checks by reading it back. `python3 scripts/training.py PARAMS FOLDER [--taps PRE POST]` does the same from the command line.

A run with `+trace=FILE` also writes the bring-up of the bit under test (`format mamori-slice-trace 1`, then `case`, `bit`, `start`, and a `step`, `apply`, `result` or `ready` line for each event, and `end`), read from the receive logic's own signals. `scripts/plot_training.py` draws `doc/img/training_tt.png` from it.

## 5. Results file

Each run writes a results file, and the bench reads it strictly. Its lines are given in this table.

| line | meaning |
|---|---|
| `case NAME` | the case that ran |
| `ready R`, `failed F` | 1 when ready or failed was ever asserted |
| `training_us T` | receive reset release to the first ready, -1 if never ready |
| `restarts N`, `status S` | last status register read (decimal) and its restart count |
| `bit B deskew K vref_even E vref_odd O` | codes of every bit at the first ready (at the end when never ready) |
| `figure NAME VALUE` | one of the case's figures |
| `checks N`, `failures N` | the run's counts, model assertions included |
| `end` | the run finished |

## 6. Limits

The model's clock knobs start and stop the transmit clock once and cannot restart it, so the lost clock of `clock_lost_mid_sweep` is made by the testbench's gate on the receive die's clocks while the transmit die runs on.

The model's slicer decisions are noiseless, and the parameter files in `tb/params` give resolutions of 10⁻⁷ to 10⁻² mV, so a Vref sweep sees all ones or all zeros at every code and can tell only the two taps around the crossing. The residual rule therefore allows one Vref step plus the resolution. The RTL takes the first code below half ones in that case, so its threshold lies above the line by at most one step.
