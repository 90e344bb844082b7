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

Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the model. The slicer pair is drawn, and every bench that holds it simulates it as extracted from its layout (capacitance only), so those figures come from the schematic with the extracted pair; signoff's tables label such rows "schematic" and name the cells without a layout in a note. The CI run is the clean-clone run of `bash .ci/run` on commit b166c1c, with an empty HOME, on the eight cores of this machine of kind `chip`, with the shared folder beside the clone so that signoff also compared the locked files. It drew the pair, ran the unit tests (329 passed), and then `signoff run` on the three configurations at once. Each ended in `SIGNOFF OPEN`, the run exited with 0, and every open row stands in `signoff/pending` with its reason: `signoff/slicer_pair.toml` with the StrongARM pair's decision latency at ss, 1.71 V, -40 °C and its current after the decision, `signoff/blocks.toml` with the forwarded clock's interval at ss, 1.71 V, -40 °C, the final mux's lane skew and the half-slice's edge difference, and `signoff/lane.toml` with one failed check of the logic bench, the driver's edge difference at ss, the 10 mV decision at ss and the six rows of the logic's stock flow, which is not built yet. Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

### 2.1 Lane on transistors

The lane's figures from the CI run are given in this table (schematic with the extracted slicer pairs). The deskew and Vref codes are those that the real logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 158 bits | 0 of 158 bits | 0 of 151 bits | 0, at least 127 bits |
| eye height at the slicer input | 288 mV | 230 mV | 313 mV | at least 100 mV |
| eye width at the slicer input | 0.920 UI | 0.833 UI | 0.947 UI | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 15.1 pJ/bit | 13.5 pJ/bit | 16.8 pJ/bit | at most 30 pJ/bit at tt |
| model eye height against the lane | 2.8% | 1.4% | 3.3% | at most 20% |
| model eye width against the lane | 1.1% | 6.0% | 3.5% | at most 20% |
| model sampling phase against the lane | 14.7 ps | 15.1 ps | 13.5 ps | at most 20 ps |
| taps chosen by the budget (pre, post half-slices) | 0, 1 | 1, 2 | 0, 1 | |
| deskew code, Vref codes (even, odd), from the logic | 65; 36, 36 | 22; 35, 35 | 59; 37, 37 | |
| CPU seconds a simulated bit, transistor run alone | 3.6 | 3.6 | 4.2 | |

The energy at tt fell from 16.0 pJ/bit with the pair before, whose losing input device kept drawing current after each decision, to 15.1 pJ/bit. The lane deck runs without ngspice's device bypass, by the trapezoidal rule at up to 10 ps with a truncation error factor of 30 (`doc/failures/lane.md`, sections 7 and 10). The sampling phase compares the clock paths alone, since the lane's instants and the model's both take the slicer clock edge plus the same aperture from the same block run. Each run checks its Vref nodes at time zero against the ladder taps of its block runs, and the demux's words are counted from eight clock periods after the first slicer clock edge (`doc/failures/lane.md`, section 8).

The whole lane was also run at the two crossings of supply and temperature by `make lane-crossed` on commit c0da4ff, outside CI, with the same pair and replica and with the codes that training found at each. At ss, 1.71 V, -40 °C it carried 144 bits with no error, with an eye of 232.0 mV and 0.757 UI and 12.9 pJ/bit, and at ff, 1.71 V, 125 °C 160 bits with no error, with 266.4 mV, 0.882 UI and 15.3 pJ/bit. At ss, 1.71 V, -40 °C the model's sampling phase is 55.4 ps off the lane's, which stands open (`doc/crossed_corners.md`, section 5).

### 2.2 Model and training

The model bench's figures from the CI run are given in this table. They come from the model, with its parameters from block runs at the same corner, which simulate the extracted slicer pair and the other blocks' schematics. The error rate is an estimate from the margin of the model's eye at the trained sampling instants, with 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model assumes and does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| model eye height on the lane's bit patterns | 296 mV | 233 mV | 323 mV | at least 100 mV |
| model eye width | 0.930 UI | 0.884 UI | 0.980 UI | at least 0.55 UI |
| training of all 16 bits | 21.5 us | 21.8 us | 21.5 us | at most 100 us |
| estimated error rate, log10 (stretch) | -1719 | -856 | -2878 | at most -12 |
| CPU seconds of the bench | 338 | 357 | 290 | |

When the clock lane's block run finds no clock at the spine, the model bench goes on with the driver and channel alone. It prints the model's eye from a parameter file that holds only the step responses, and leaves out the training time, codes and error rate, so their rows fail.

The logic bench (`signoff run`, bench `logic`, no corner) runs the real RTL of both dies around the model with the parameter files in `tb/params`, which `make params` wrote anew from the StrongARM pair's block runs on the netlists of the CI run. Its figures from the CI run are given in this table, and each case is described in `tb/README.md`.

| figure | value | limit |
|---|---|---|
| failed checks | 1 | 0 (open) |
| failed checks of the nominal case | 0 | 0 |
| checks | 129,678 | at least 1000 |
| no-window case ends in the calibration failure state | 1 | 1 |
| outputs unknown after reset (Icarus) | 0 | 0 |
| nominal training time | 21.46 us, 0 restarts | |
| CPU seconds of the bench | 86 | |

The failed check is in the case of a transmitter at ff into a receiver at ss with 40 mV offsets opposite on every bit: bit 0's deskew sweep misses a crossing that falls between two codes and keeps a code on it, which the check step then fails. This is the sweep's fault of the design review's finding 17, which the repair of the training at every corner takes up (`doc/failures/logic.md`, section 10). With the parameter files before, the same case happened to see that crossing and passed. The Vref search fault is aimed at the nominal case's own row meanwhile.

### 2.3 Blocks on transistors

The block rows of the specification from the CI run are given in this table (schematic, with the extracted pair where a bench holds it).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer pair offset after Vref trim, worse slicer, worst of 30 mismatch samples (extracted) | 5.94 mV | | | at most 15 mV |
| deskew range, code 0 to 127 | 1441 ps | 1666 ps | 1214 ps | at least 250 ps (875 ps, own row) |
| largest deskew step, sclk and sclkb | 14.9 ps | 17.3 ps | 11.2 ps | at most 25 ps (20 ps, own row) |
| sclk-to-sclkb interval from the clock pad, worst code (plan's budget) | 16.7 ps | 10.8 ps | 13.2 ps | at most 20 ps |

The slicer is a PMOS-input StrongARM: a clocked PMOS tail, a PMOS input pair onto dp and dn, low-Vt cross-coupled PMOS from dp and dn to the outputs xp and xn, low-Vt cross-coupled NMOS to ground, xp and xn reset to ground and dp and dn equalised while the clock is low, two inverters a side and a one-stage decision latch. Once it has decided, no path from the supply to ground is left (`doc/slicer_decision.md`, section 6). The drawn pair's own configuration, `signoff/slicer_pair.toml`, gave these figures in the CI run (extracted): an area of 2478.1 µm², DRC, LVS and extraction passed, and the missing-via fault caught. Its rows are given in this table.

| figure | tt, -40 / 125 °C | ss, -40 / 125 °C | ff, -40 / 125 °C | limit |
|---|---|---|---|---|
| clock edge to latch output for 50 mV about the trimmed threshold | 311.5 / 309.9 ps | **437.0** / 398.8 ps | 234.7 / 246.5 ps | at most 400 ps |
| pair's mean supply current over the last 200 ps of a slicer's evaluation | **604 / 726 µA** | **649 / 878 µA** | **176 / 385 µA** | at most 20 µA |
| peak of the losing slicer output | 6.3 / 15.5 mV | 4.5 / 10.2 mV | 11.1 / 65.5 mV | at most 150 mV |
| slicer outputs left at the next edge | 0.3 / 0.7 mV | 1.4 / 5.9 mV | 0.3 / 0.6 mV | at most 10 mV |
| latch set against reset (row of `signoff/blocks.toml`) | 4.4 / 4.1 % | 2.5 / 7.4 % | 9.7 / 3.9 % | at most 10 % |

The latency misses at ss, 1.71 V, -40 °C, where the pair before it, whose cross-coupled PMOS hung from the tail, took 328.0 ps. The stacked core regenerates from a common-mode step at which both cross-coupled pairs are barely on at 1.71 V, and the twenty sizings tried on the schematic gave at best 400.4 ps there (`doc/slicer_decision.md`, section 6.2). The current row reads the decision itself, because at every corner the decision and the latch output still move, and the winning node still charges through three devices in series, in the last 200 ps of the evaluation. The pair decides 10 mV in 390 ps at ss (row slicer_decision_10mv of `signoff/lane.toml`) against the plan's 200 ps. All three stand open in `signoff/pending`. The layout is plotted in `doc/img/slicer_pair_layout.png` from the GDS that `layout/slicer_pair.tcl` draws.

The first demux row is clocked from a second drawn pair, the replica, in `spice/top/rx_capture.spice`. Its two slicers run on a copy of sclkb, their Vref inputs are the pattern divider's q and qb, which swing rail to rail, and their shared input sits at a sixth of the supply from one divider for the slice's 16 bits. A gate at 0 V wins and a gate at the supply is off, so no offset can turn a decision, and the latch outputs set on alternate cycles and give c500 and c500b through four inverters. The replica bench runs the replica path alone with 30 fixed-seed mismatch samples and 50 mV added to its input either way, at ss, 1.71 V, -40 °C and ff, 1.89 V, -40 °C. In the CI run it counted no missed capture-clock edge in 32 cycles of any sample at either corner, where the replica before it missed edges in every sample (`doc/failures/rx_data.md`, sections 27 and 28). The demux figures of the CI run are given in this table (schematic with the extracted pairs).

| figure | ss, 125 °C | ss, 1.71 V, -40 °C | budget |
|---|---|---|---|
| odd stream's setup slack at the first row, 10 / 50 / 150 mV | 124.8 / 176.4 / 213.8 ps | 80.5 / 145.3 / 197.5 ps | at least 0 |
| even stream's hold slack at the first row, 10 / 50 / 150 mV | 275.0 / 224.8 / 188.1 ps | 308.9 / 252.4 / 210.1 ps | at least 0 |
| even setup and odd hold slack, worst | 634.4 ps | 576.2 ps | at least 0 |
| demux errors at 10, 50 and 150 mV | 0 of 56 at each | 0 of 56 at each | 0 |

The slack is the data's gap to the capturing edge less the first row's own setup or hold time, which spare flip-flops find on the same clocks during the same data runs, and the clocks come from the whole receive clock path (clock receiver, spine, deskew chain at code 0). The demux bench was also run at tt, ff, 1.89 V, -40 °C and ff, 1.71 V, 125 °C on the replica with the pair before it, with every slack positive (`doc/failures/rx_data.md`, section 28).

The forwarded clock's sclk-to-sclkb interval, from the transmit clock lane through the channel's clock group, pads, clock receiver, spine and deskew chain at code 64, is 7.3, 1.6 and 10.0 ps off half a period at tt, ss and ff, and 11.0 ps at ff, 1.71 V, 125 °C, against the 20 ps budget. At ss, 1.71 V, -40 °C it is 37.6 ps off, because the far pad's clock is 49 ps long high there and the receiver makes the spine 40 ps short, and that row stands open (`doc/failures/rx_clock.md`, sections 15 and 19).

The block budgets' configuration judges every budget figure that its benches print at each corner where they run. The half-slice, final mux and pad benches run at tt, ss and ff, the clock receiver at tt and ss and the Vref selector at ss and ff, where their figures are largest (`doc/corners.md`, section 10). The transmitter misses its 10 ps data-to-clock skew at three places, each open on the pending list under its row: the final mux's data edge lies 11.7 and 12.3 ps from the clock lane's at tt and ff, the half-slice's rising and falling delays differ by 14.5 and 13.2 ps at tt and ff, and the driver's by 24.1 ps at ss. Every other row holds.

The three planted faults of the lane configuration were caught in the same run, each on a short bench: the slice resistor drawn as res_xhigh_po by the model's eye on the driver and channel alone at tt (bench `model_data`), a deskew load switch on the wrong code line by a copy of the step row at tt, and a Vref search that keeps the first good code by the logic bench's nominal case; and the via left out of the drawn pair by LVS in the pair's configuration.

Every block bench was also run at tt, ss and ff, and once at four crossed corners, outside CI. Those figures are in `doc/corners.md` and `doc/crossed_corners.md`, with their runs. The plots were made from the CI run, and each names it: the eyes at tt and ss in `doc/img/eye_tt.png` and `doc/img/eye_ss.png` from its lane benches (transistors, extracted pair), the channel's loss in `doc/img/channel_loss.png` from its channel bench, and the training at tt in `doc/img/training_tt.png` and the model's margin scan at ss in `doc/img/bathtub_ss.png` from the model on its tt and ss parameter files.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

### 2.4 CPU time

The CPU time of each bench in the last clean-clone CI run, of commit 310c28a, is given in this table, in CPU minutes (user and system). Its changes after b621b3a are documents. Its lane figures at tt, ss and ff are those of the run of b166c1c, and the rows that miss are the same, with the same figures, as the pending list gives. The command benches print their own CPU time (`cpu_s`), and the drawing of the pair, the unit tests and each `signoff run` were timed by the Makefile's `/usr/bin/time`. The three configurations ran at once on eight cores, each with eight jobs.

| bench | tt | ss | ff | source |
|---|---|---|---|---|
| lane (block runs, training, model eye, transistor lane) | 13.6 | 13.2 | 15.5 | `cpu_s`, CI run of 310c28a |
| model | 3.5 | 3.4 | 3.5 | `cpu_s`, CI run of 310c28a |
| model_data, the slice resistor fault's short bench | 0.4 | | | `cpu_s`, CI run of 310c28a |
| logic (no corner) | 1.1 | | | `cpu_s`, CI run of 310c28a |
| the rest of `signoff run signoff/lane.toml`: deskew, driver and slicer benches, the slicer's nominal run at ss, and the three fault reruns | 18.5 in all | | | the configuration's 72.7 CPU minutes less the command benches' `cpu_s` |
| `signoff run signoff/blocks.toml` whole: two demux runs at ss, the replica's 30 samples at ss and ff, five clock path runs, six decision latency runs and the block benches at their corners | 34.0 in all | | | `/usr/bin/time`, CI run of 310c28a |
| replica bench, one sample (part of the line above) | | 0.15 | | `signoff sim signoff/blocks.toml replica --samples 0` at ss, -40 °C, quiet machine |
| `signoff run signoff/slicer_pair.toml` whole (DRC, LVS, extraction, six latency runs, fault) | 1.3 | | | `/usr/bin/time`, CI run of 310c28a |
| unit tests | 1.0 | | | `/usr/bin/time`, CI run of 310c28a |
| drawing the pair in Magic | under 0.1 | | | `/usr/bin/time`, CI run of 310c28a |

The run of commit 310c28a took 109.0 CPU minutes and 21.6 minutes of wall time (`time` around `bash .ci/run` with an empty HOME, exit 0), within the 30-minute aim and over the budget of 100 CPU minutes, which stands open in `signoff/pending` as `budget_ci_cpu`. Runs of the same benches on this machine took 150.4 CPU minutes and 28.3 minutes (commit b621b3a), 156.9 CPU minutes and 29.7 minutes (commit b166c1c) and 128.0 CPU minutes and 25.5 minutes (commit 27eadba), for the same figures, and an earlier clean-clone run of commit 310c28a took 113.9 CPU minutes and 21.8 minutes. What made the same benches cost 109 to 157 CPU minutes was not traced. The run of commit 39c1719, held to two cores, had taken 117.7 CPU minutes and 59.6 minutes. What the new benches add and what was not measured is recorded in `doc/failures/ci.md`, section 2.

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
| `spice/top/` | the levels above: tx_serializer, tx_driver, tx_bit, rx_clock, rx_capture, rx_data, rx_bit |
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
