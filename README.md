# mamori-link

mamori-link is a 16-bit die-to-die data slice for chiplets on a silicon interposer, in SKY130 at 1.8 V. Each bit runs at 2 Gb/s, single-ended and ground-referenced, and a 1 GHz half-rate clock is forwarded beside the data on a shielded line. The line is underdriven: a 400 Ω segmented inverter driver feeds a 100 Ω termination to ground, which gives about 0.34 V of swing. The three transmit taps (pre, main and post) are chosen from the step-response worst-case eye. From the victim's step response and both neighbours' coupled step responses, the budget derives the worst bit patterns and picks the taps that maximise the ratio of the lower to the upper bound of the high level, following *Optimization of FIR Filter to Improve Eye Diagram for General Transmission Line Systems* (Cheng, Lai and Wu), section II.

This release holds the logic of one slice in SystemVerilog, a real-number model of everything between the 250 MHz gearboxes, and one data bit with its forwarded clock at transistor level. The pair of slicers with their decision latches is drawn in Magic, and every bench simulates it as extracted from that layout. The logic trains all 16 bits on the model, and the transistor lane then carries PRBS7 through pads and the project's own coupled channel model at the deskew and Vref codes that the logic found, at the typical, slow and fast corners. The logic's stock flow comes in a later release.

## 1. Block diagram

The data path of one bit and the clock is shown below. Every block between the 250 MHz gearboxes is a transistor netlist in `spice/`, and the levels above it are in `spice/top/`. The slicer pair is also drawn, by `layout/slicer_pair.tcl`. The logic is in `rtl/` and the model in `model/`.

```
TX  mamori_tx: 16 x (PRBS7, framing, calibration preset, tap presets, 16:8 gearbox) @125/250M, sideband responder
        > tx_serializer: 8:4 mux2 > 4:2 mux2 > tap latches > 3 mux2_final @1G
        > tx_driver (tap_decoder, segmented tx_slice, 400 ohm) > pad_esd > data pad
    1 GHz > div2 > div2 > div2 (500, 250, 125 MHz)
    clock lane: mux2_final tied 1/0 @1G > tx_driver, every slice on main > pad_esd > clock pad
CH  10 mm coupled RLGC trace (bench model), 200 fF pad and ESD at each end,
    data line between two switching neighbours, clock line between grounded shields
RX  data pad > pad_esd, rx_term 100 ohm > slicer_pair, drawn: 2 PMOS StrongARM slicers and their
        one-stage decision latches (vref_ladder, vref_tapmux each) > 2:8 demux (dff, div2) > 8 bits @250M
        first demux row clocked by c500, c500b from a second drawn slicer_pair, the replica, on a copy of sclkb
    clock pad > pad_esd, rx_term > clock_rx > spine (16 loads) > deskew chain (deskew_stage, 128 codes)
        > sclk, sclkb to the slicers and the replica
    mamori_rx: per-bit elastic FIFO and 8:16 gearbox, PRBS7 checkers per slicer, word alignment,
        sequencer on the local 125 MHz clock with watchdogs and restarts, registers, sideband requester
```

## 2. Results

Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the model. The slicer pair is drawn, and every bench simulates it as extracted from its layout (capacitance only), so its figures and those of the lane are marked extracted; the other blocks are schematic. The CI run is the clean-clone run of `bash .ci/run` on commit 39c1719, with an empty HOME, held to two cores by `taskset -c 0,1` as on a CI machine of this kind. It drew the pair, ran the unit tests, and then `signoff run` on the three configurations at once: `signoff/slicer_pair.toml` ended in `SIGNOFF PASS`, `signoff/blocks.toml` in `SIGNOFF OPEN` with two rows open (the forwarded clock's interval at ss, 1.71 V, -40 °C and the final mux's lane skew at ff), and `signoff/lane.toml` in `SIGNOFF OPEN` with the six rows of the logic's stock flow open, which is not built yet. The run exited with 0. Every open row stands in `signoff/pending` with its reason. Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

### 2.1 Lane on transistors

The lane's figures from the CI run are given in this table (extracted slicer pairs, every other block schematic). The deskew and Vref codes are those that the real logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 159 bits | 0 of 158 bits | 0 of 151 bits | 0, at least 127 bits |
| eye height at the slicer input | 286 mV | 230 mV | 314 mV | at least 100 mV |
| eye width at the slicer input | 0.918 UI | 0.838 UI | 0.948 UI | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 16.0 pJ/bit | 14.3 pJ/bit | 18.1 pJ/bit | at most 30 pJ/bit at tt |
| model eye height against the lane | 3.7% | 1.6% | 2.7% | at most 20% |
| model eye width against the lane | 1.3% | 5.5% | 3.4% | at most 20% |
| model sampling phase against the lane | 10.3 ps | 16.6 ps | 16.1 ps | at most 20 ps |
| taps chosen by the budget (pre, post half-slices) | 0, 1 | 1, 2 | 0, 1 | |
| deskew code, Vref codes (even, odd), from the logic | 22; 31, 31 | 22; 31, 31 | 64; 32, 32 | |
| CPU seconds a simulated bit, transistor run alone | 3.4 | 3.4 | 4.3 | |

In the CI run of commit adfd67e the ff lane had stopped before its transistor run, because the logic's training on the model ended without ready: the replica pair's clock inverter had put sclkb's rise 21.4 ps late at tt and the ff delay table's odd column 7.1 ps behind the even one, where the deskew sweep missed a crossing about one code wide. sclkb's split in rx_clock is now trimmed for that load (`doc/failures/rx_clock.md`, section 19), and the ff transistor run needed 1 TΩ from every node to ground for its operating point (`doc/failures/lane.md`, section 9). That the training at ff rests on where the crossings of the parameter file fall is the sweep's fault of the review's finding 17, which the repair of the training at every corner takes up. The lane deck runs without ngspice's device bypass, by the trapezoidal rule at up to 10 ps with a truncation error factor of 30, which moved the slicer clock edges by under 4.5 ps against the default of 7 and left every received bit the same (`doc/failures/lane.md`, sections 7 and 10). The sampling phase compares the clock paths alone, since the lane's instants and the model's both take the slicer clock edge plus the same aperture from the same block run. Each run checks its Vref nodes at time zero against the ladder taps of its block runs, and the demux's words are counted from eight clock periods after the first slicer clock edge (`doc/failures/lane.md`, section 8).

The whole lane was also run at the two crossings of supply and temperature by `make lane-crossed` on commit fa2cdde, outside CI. At ss, 1.71 V, -40 °C it carried 151 bits with no error, with an eye of 263.5 mV and 0.781 UI and 13.4 pJ/bit, and at ff, 1.71 V, 125 °C 160 bits with no error, with 265.8 mV, 0.882 UI and 16.3 pJ/bit. At ss, 1.71 V, -40 °C the model's sampling phase is 44.1 ps off the lane's, which stands open (`doc/crossed_corners.md`, section 5).

### 2.2 Model and training

The model bench's figures from the CI run are given in this table. They come from the model, with its parameters from block runs at the same corner, which simulate the extracted slicer pair and the other blocks' schematics. The error rate is an estimate from the margin of the model's eye at the trained sampling instants, with 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model assumes and does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| model eye height on the lane's bit patterns | 296 mV | 233 mV | 323 mV | at least 100 mV |
| model eye width | 0.930 UI | 0.884 UI | 0.980 UI | at least 0.55 UI |
| training of all 16 bits | 21.8 us | 21.8 us | 21.5 us | at most 100 us |
| estimated error rate, log10 (stretch) | -1782 | -993 | -2617 | at most -12 |
| CPU seconds of the bench | 239 | 264 | 276 | |

When the clock lane's block run finds no clock at the spine, the model bench goes on with the driver and channel alone. It prints the model's eye from a parameter file that holds only the step responses, and leaves out the training time, codes and error rate, so their rows fail.

The logic bench (`signoff run`, bench `logic`, no corner) runs the real RTL of both dies around the model with the parameter files in `tb/params`, which `signoff sim scripts/params.toml params` wrote from the shortened block runs of commit e1d6643, on the netlists of the CI run. Its figures from the CI run are given in this table, and each case is described in `tb/README.md`.

| figure | value | limit |
|---|---|---|
| failed checks | 0 | 0 |
| checks | 130,838 | at least 1000 |
| no-window case ends in the calibration failure state | 1 | 1 |
| outputs unknown after reset (Icarus) | 0 | 0 |
| nominal training time | 21.79 us, 0 restarts | |
| CPU seconds of the bench | 74 | |

### 2.3 Blocks on transistors

The block rows of the specification from the CI run are given in this table (schematic, except the slicer pair, which is extracted).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer pair offset after Vref trim, worse slicer, worst of 30 mismatch samples (extracted) | 5.23 mV | | | at most 15 mV |
| deskew range, code 0 to 127 | 1441 ps | 1666 ps | 1214 ps | at least 250 ps (1000 ps at ff, own goal) |
| largest deskew step, sclk and sclkb | 14.8 ps | 17.4 ps | 11.5 ps | at most 25 ps |
| sclk-to-sclkb interval from the clock pad, worst code and worse of two cycles (plan's budget) | 16.0 ps | 10.4 ps | 12.5 ps | at most 20 ps |

The drawn slicer pair's own configuration, `signoff/slicer_pair.toml`, gave these figures in the same run (extracted): an area of 2042.2 µm², DRC, LVS and extraction passed, and the missing-via fault caught. Its row is the decision latency, from the clock edge to the latch output for 50 mV either side of each slicer's trimmed threshold, with the pair driven by clock buffers of the final slicer clock size and loaded by its demux flip-flops. The latency is given in this table (worse of rising and falling, both slicers).

| corner | -40 °C | 125 °C | limit |
|---|---|---|---|
| tt | 240.7 ps | 236.2 ps | at most 400 ps |
| ss | 328.0 ps | 299.0 ps | at most 400 ps |
| ff | 185.7 ps | 190.9 ps | at most 400 ps |

The pair's latch is one symmetric stage, each output pulled up from one slicer's first buffer and down from the other's second, and its set and reset from the winning core node lie within 8.6% of each other at every corner and temperature (row decision_latch_balance of `signoff/blocks.toml`, same run; worst at ss, 125 °C). The pair decides 10 mV in 260 ps at ss (`signoff sim signoff/lane.toml slicer --corner ss --samples 0`, commit 5ba53f4), against the plan's 200 ps, which stays open in `signoff/pending`. Its layout is plotted in `doc/img/slicer_pair_layout.png` by `make plots` on commit 0881a82, from the GDS that `layout/slicer_pair.tcl` draws, which has not changed since.

The first demux row is clocked from a second drawn pair, the replica, whose two slicers run on a copy of sclkb and decide ±50 mV each cycle. Its latch outputs set on alternate cycles and give c500 and c500b through four inverters, so the capture edge follows the decision over process, supply and temperature and falls after both decisions of a cycle. The even retiming latch of earlier releases is therefore gone. The block budgets' configuration, `signoff/blocks.toml`, judges the demux slack at ss at -40 and 125 °C and the whole forwarded clock path. The demux figures of the CI run are given in this table (extracted pairs, every other block schematic); single runs of the same bench on commit f1328e4 gave the same figures.

| figure | ss, 125 °C | ss, 1.71 V, -40 °C | budget |
|---|---|---|---|
| odd stream's setup slack at the first row, 10 mV / 50 mV | 177 / 210 ps | 165 / 202 ps | at least 0 |
| even stream's hold slack at the first row, 10 mV / 50 mV | 221 / 192 ps | 226 / 197 ps | at least 0 |
| even setup and odd hold slack, worst | 688 ps | 657 ps | at least 0 |
| demux errors at 10 mV and at 50 mV | 0 of 56, 0 of 56 | 0 of 56, 0 of 56 | 0 |

The slack is the data's gap to the capturing edge less the first row's own setup or hold time, which spare flip-flops find on the same clocks during the same data runs, each test starting from the opposite level at q, and the clocks come from the whole receive clock path (clock receiver, spine, deskew chain at code 0). The demux bench at tt and at ff, 1.71 V, 125 °C was run by hand and is recorded in `doc/corners.md` and `doc/crossed_corners.md`. Those runs were made before the spare tests were corrected (rx_data design failures, section 25), so their slack can be overstated.

The forwarded clock's sclk-to-sclkb interval, from the transmit clock lane through the channel's clock group, pads, clock receiver, spine and deskew chain at code 64, is 6.2, 0.9 and 8.3 ps off half a period at tt, ss and ff, and 11.5 ps at ff, 1.71 V, 125 °C, against the 20 ps budget (the CI run, schematic with the extracted pair). At ss, 1.71 V, -40 °C it is 38.4 ps off, because the far pad's clock is 49 ps long high there and the receiver makes the spine 40 ps short, and that row stands open in `signoff/pending` (`doc/failures/rx_clock.md`, sections 15 and 19).

The block budgets' configuration also judges ten block benches, each at the one corner where CI runs it: the tap decoder over all 256 codes, the final mux's data edge against the clock lane's, the half-slice's inverter share, resistance and rising against falling delay, the pad capacitance, the channel's loss and its pulse against the FFT of S21, the forwarded clock's edge shift, the Vref ladder's current and tap resistance, the Vref selector's settling and kickback, the clock receiver's duty-cycle error and start, and the demux dividers through a one-step deskew code change. Their rows and figures are given in mamori-link block benches at the corners, section 10, from single runs on commit 504bc17, and the CI run gave the same figure on every row (schematic, with the extracted pair where a bench holds it). Every row is met except the final mux's data edge, which lies 12.3 ps from the clock lane's at ff against the 10 ps budget and stands open in `signoff/pending`. A tap decoder slip planted by hand in a copy of the tree fails the row decoder_errors (same document, section 10.1).

The three planted faults of the lane configuration were caught in the same run, each on a short bench: the slice resistor drawn as res_xhigh_po by the model's eye on the driver and channel alone at tt (bench `model_data`, 24.6 mV against 100 mV), a deskew load switch on the wrong code line by a copy of the step row at tt (28.25 ps against 25 ps), and a Vref search that keeps the first good code by the logic bench (1122 failed checks); and the via left out of the drawn pair by LVS in the pair's configuration.

Every block bench was also run at tt, ss and ff, and once at four crossed corners, outside CI. Those figures are in `doc/corners.md` and `doc/crossed_corners.md`, with their runs. The plots were made from the clean-clone CI run of commit 8299d9e, and each names that run in its footer. The eyes at tt and ss in `doc/img/eye_tt.png` and `doc/img/eye_ss.png` come from that run's lane benches (transistors, extracted pair), the channel's loss in `doc/img/channel_loss.png` from its channel bench, and the training at tt in `doc/img/training_tt.png` and the model's margin scan at ss in `doc/img/bathtub_ss.png` from the model on that run's tt and ss parameter files.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

### 2.4 CPU time

The CPU time of each bench in the CI run is given in this table, in CPU minutes (user and system). The command benches print their own CPU time (`cpu_s`), and the drawing of the pair, the unit tests and each `signoff run` were timed by the Makefile's `/usr/bin/time`. The run was held to two cores of this machine of kind `chip` with `taskset -c 0,1`, and the three configurations ran at once, so every bench shared its core with others as on a CI machine of this kind.

| bench | tt | ss | ff | source |
|---|---|---|---|---|
| lane (block runs, training, model eye, transistor lane) | 18.5 | 18.3 | 18.2 | `cpu_s`, CI run |
| model | 4.0 | 4.4 | 4.6 | `cpu_s`, CI run |
| model_data, the slice resistor fault's short bench | 0.4 | | | `cpu_s`, CI run |
| logic (no corner) | 1.2 | | | `cpu_s`, CI run |
| the rest of `signoff run signoff/lane.toml`: deskew, driver and slicer benches, and the three fault reruns (deskew at tt, model_data at tt, logic) | 17.4 in all | | | the configuration's 87.0 CPU minutes less the command benches' `cpu_s` |
| `signoff run signoff/blocks.toml` whole: two demux runs at ss, five clock path runs, six decision latency runs and the ten block benches | 27.7 in all | | | `/usr/bin/time`, CI run |
| `signoff run signoff/slicer_pair.toml` whole (DRC, LVS, extraction, six latency runs, fault) | 2.1 | | | `/usr/bin/time`, CI run |
| unit tests | 0.9 | | | `/usr/bin/time`, CI run |
| drawing the pair in Magic | under 0.1 | | | `/usr/bin/time`, CI run |

The CI run took 117.7 CPU minutes and 59.6 minutes of wall time on two cores (`/usr/bin/time` around `bash .ci/run`). The run of the commit before it, f97d2eb, which differed only in the lane deck's truncation error factor of 14, took 132.8 CPU minutes and 69.0 minutes on two other cores of the same machine at the same time. The clean-clone run of commit d025c55 had taken 190.9 CPU minutes on eight cores. The cuts that were made, and why the budget of 100 CPU minutes is still missed, are recorded in `doc/failures/ci.md`. That budget stands open in `signoff/pending`. A machine 1.6 times slower would take about 95 minutes on two cores at this rate, within CI's 120 minutes. A clean-clone run of commit b56e4d4, whose changes after 39c1719 are in documents and the pending list alone, on all eight cores with the shared folder beside the clone, so that signoff also compared the locked files (the run on two cores had it inside the clone, and its lock check found nothing to compare), took 27.0 minutes of wall time, within the 30-minute aim, and 131.4 CPU minutes, the more because eight benches at once contend for the machine. It gave every row the same figure as the run on two cores, the same verdicts, the lock check passed in each configuration, and it exited with 0. A last clean-clone run of commit 55e52b8 on eight cores, after only text and one unit test had changed, took 25.5 minutes and 119.0 CPU minutes, gave the same figures and verdicts, and exited with 0.

## 3. Use

Two commands do all of the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at tt through `signoff sim signoff/lane.toml lane --corner tt` and prints its figures |
| `make test` | the test command: rebuilds the generated netlists, draws the slicer pair if it is not drawn yet, runs the unit tests, then `signoff run` on `signoff/slicer_pair.toml`, `signoff/blocks.toml` and `signoff/lane.toml` at once, each with the cores that the process may use |

`.ci/run` installs the Python packages that the project imports (`requirements.txt`) and any missing system tools (make, git, rsync, patch, g++, Icarus Verilog, Verilator), then calls `make test` and prints `signoff/pending`.

The slicer pair is drawn into `build/layout/` (GDS and Magic views, never committed). Every target that simulates the pair depends on `build/layout/slicer_pair.gds`, which is drawn when it is missing or older than `layout/slicer_pair.tcl`, so a fresh clone draws it once and later targets leave it alone until the script changes. `make layout` draws it again. `make plots` renders it into `doc/img/slicer_pair_layout.png` with the other plots. The sweeps too long for CI are make targets whose results are recorded: `make corners` runs every block bench at tt, ss and ff, through `signoff/blocks.toml` for the ten benches that it judges and `signoff/lane.toml` for the others (`doc/corners.md`; a bench that misses a row exits non-zero, so `make -k corners` finishes the sweep), `make crossed` runs the crossed corners of `corners/crossed.toml` (`doc/crossed_corners.md`), `make lane-crossed` runs the whole lane on the logic's codes at ss, 1.71 V, -40 °C and at ff, 1.71 V, 125 °C (`doc/crossed_corners.md`), and `make params` writes the logic bench's parameter files in `tb/params` from the block runs of each corner. `make model` and `make logic` run those benches alone.

The project needs these tools, which are installed on the machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (the `libs.tech/combined` models and the Magic set-up), Magic 8.3 with Netgen and KLayout for the drawn pair, Icarus Verilog 13, Verilator 5, Python 3 with NumPy and the KLayout module, and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/lane.limits.toml` at the typical, slow and fast corners, the drawn pair's DRC, LVS, extraction and decision-latency row in `signoff/slicer_pair.toml`, and the blocks' own budgets in `signoff/blocks.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

## 4. Layout of the repository

The repository is organised as follows.

| path | contents |
|---|---|
| `spice/` | one leaf block a file, the cells that signoff lists |
| `layout/` | the Magic script that draws the slicer pair with the kit's device generators, and its plot script |
| `spice/top/` | the levels above: tx_serializer, tx_driver, tx_bit, rx_clock, rx_data, rx_bit |
| `benches/` | ngspice decks, one a block, and the row benches driver, slicer and deskew |
| `benches/lib/` | bench-only models: the channel, the package and the bench drivers |
| `rtl/` | the logic of one slice, `mamori_tx` and `mamori_rx`, with its datasheet |
| `model/` | the real-number model of the analog slice, with its description |
| `tb/` | the logic bench, the reset test, the model's eye top and the parameter files |
| `scripts/` | the budget, the measurements, the block runs, the model, logic and lane benches, one stage a file, and the netlist generators |
| `corners/` | the crossed-corner configuration, outside CI |
| `tests/` | unit tests of the measurements; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (the lane, the drawn pair and the block budgets), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the corner records, the design failures and the plots |
