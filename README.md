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

Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the model. The slicer pair is drawn, and every bench simulates it as extracted from its layout (capacitance only), so its figures and those of the lane are marked extracted; the other blocks are schematic. The CI run is the clean-clone run of `bash .ci/run` on commit 528eab1, which drew the pair, ran the unit tests and the block benches of `make blocks`, and then `signoff run` on `signoff/slicer_pair.toml`, which ended in `SIGNOFF PASS`, and on `signoff/lane.toml`, which ended in `SIGNOFF OPEN`: every row was met except the six rows of the logic's stock flow, which is not built yet (`signoff/pending`). Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

### 2.1 Lane on transistors

The lane's figures from the CI run are given in this table (extracted slicer pair, every other block schematic). The deskew and Vref codes are those that the real logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 160 bits | 0 of 160 bits | 0 of 152 bits | 0, at least 127 bits |
| eye height at the slicer input | 288 mV | 230 mV | 314 mV | at least 100 mV |
| eye width at the slicer input | 0.919 UI | 0.831 UI | 0.939 UI | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 13.8 pJ/bit | 12.5 pJ/bit | 15.6 pJ/bit | at most 30 pJ/bit at tt |
| model eye height against the lane | 2.8% | 1.5% | 2.9% | at most 20% |
| model eye width against the lane | 1.1% | 6.4% | 4.4% | at most 20% |
| model sampling phase against the lane | 5.2 ps | 13.6 ps | 12.2 ps | at most 20 ps |
| taps chosen by the budget (pre, post half-slices) | 0, 1 | 1, 2 | 0, 1 | |
| deskew code, Vref codes (even, odd), from the logic | 22; 31, 31 | 23; 30, 30 | 64; 31, 31 | |
| CPU seconds a simulated bit, beside the other benches | 6.0 | 4.8 | 7.1 | |

The lane at ff plays 152 bits because the budget's worst-case patterns there are shorter. The lane deck runs without ngspice's device bypass, which had let the operating point at ff settle on a false solution in an earlier CI run (`doc/failures/lane.md`), and each run checks its Vref nodes at time zero against the ladder taps of its block runs.

### 2.2 Model and training

The model bench's figures from the CI run are given in this table. They come from the model, with its parameters from block runs at the same corner, which simulate the extracted slicer pair and the other blocks' schematics. The error rate is an estimate from the margin of the model's eye at the trained sampling instants, with 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model assumes and does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| model eye height on the lane's bit patterns | 296 mV | 233 mV | 323 mV | at least 100 mV |
| model eye width | 0.930 UI | 0.884 UI | 0.980 UI | at least 0.55 UI |
| training of all 16 bits | 21.8 us | 21.8 us | 21.6 us | at most 100 us |
| estimated error rate, log10 (stretch) | -1894 | -1020 | -2610 | at most -12 |
| CPU seconds of the bench | 338 | 319 | 342 | |

When the clock lane's block run finds no clock at the spine, the model bench goes on with the driver and channel alone. It prints the model's eye from a parameter file that holds only the step responses, and leaves out the training time, codes and error rate, so their rows fail.

The logic bench (`signoff run`, bench `logic`, no corner) runs the real RTL of both dies around the model with the parameter files in `tb/params`, which `make params` wrote from the block runs of the present netlists. Its figures from the CI run are given in this table, and each case is described in `tb/README.md`.

| figure | value | limit |
|---|---|---|
| failed checks | 0 | 0 |
| checks | 130,838 | at least 1000 |
| no-window case ends in the calibration failure state | 1 | 1 |
| outputs unknown after reset (Icarus) | 0 | 0 |
| nominal training time | 21.78 us, 0 restarts | |
| transmit half released 5 and 50 us late | ready 21.4 and 22.3 us after its release | at most 100 us |
| fixed skew moved across one UI in 10 steps | every kept code within 1 code of an eye centre | |
| CPU seconds of the bench | 91 | |

### 2.3 Blocks on transistors

The block rows of the specification from the CI run are given in this table (schematic, except the slicer pair, which is extracted).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer pair offset after Vref trim, worse slicer, worst of 30 mismatch samples (extracted) | 4.75 mV, trim codes 25 to 39 | | | at most 15 mV |
| deskew range, code 0 to 127 | 1441 ps | 1665 ps | 1214 ps | at least 250 ps (1000 ps at ff, own goal) |
| largest deskew step, sclk and sclkb | 14.8 ps | 17.5 ps | 11.1 ps | at most 25 ps |

The drawn slicer pair's own configuration, `signoff/slicer_pair.toml`, gave these figures in the same run (extracted): an area of 2124 µm², no DRC violation in Magic's full rules or the kit's KLayout deck, an LVS match with its 9 ports, 368.5 fF of extracted wiring capacitance over all nets, and a worst trimmed offset of 4.75 mV over 30 mismatch samples at tt. Its layout is described in `doc/datasheet.md`, section 5, and plotted in `doc/img/slicer_pair_layout.png`.

The four planted faults were caught in the same run: the slice resistor drawn as res_xhigh_po by the model's eye height (12.8 mV at ss, up to 44.7 mV at the other corners, model), a deskew load switch on the wrong code line by the deskew step (34.4 ps at ss; at ff the doubled step of 22.1 ps stays under the limit), a Vref search that keeps the first good code by the logic bench (1,108 failed checks), and a via left out of the drawn pair by LVS (30 PMOS in the layout against 28 in the schematic).

The demux timing bench, which plays 128 bits 10 mV either side of each slicer's threshold at ss, now trims each slicer's Vref first, because the drawn pair carries about 10 mV of systematic offset. It finds 12 of the 128 bits wrong through the drawn pair, with capture margins of 394, 96 and 343 ps on the even, odd and retimed streams; this stands open in `signoff/pending` (`doc/failures/rx_data.md`, section 12). The drawn slicer decides 10 mV in 319, 390 and 244 ps at tt, ss and ff (`doc/corners.md`), against a budget of 200 ps at ss, and its three attempts at that budget are recorded in `doc/slicer_decision.md`.

Every block bench was also run at tt, ss and ff, and once at four crossed corners, outside CI. Those figures are in `doc/corners.md` and `doc/crossed_corners.md`, with their runs. The eyes at tt and ss are plotted in `doc/img/eye_tt.png` and `doc/img/eye_ss.png`, the channel's loss in `doc/img/channel_loss.png`, a training run at tt in `doc/img/training_tt.png`, and the model's margin scan at ss in `doc/img/bathtub_ss.png`.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

### 2.4 CPU time

The CPU time of each bench in the CI run is given in this table, in CPU minutes. The command benches print their own CPU time (`cpu_s`), and the block benches of `make blocks`, the drawing of the pair, the unit tests and each `signoff run` were timed by the Makefile. The deck benches inside `signoff run` print none, so their figures come from single runs of `signoff sim` under `/usr/bin/time` on the same decks, as noted.

| bench | tt | ss | ff | source |
|---|---|---|---|---|
| lane (block runs, training, model eye, transistor lane) | 26.8 | 22.7 | 30.3 | `cpu_s`, CI run |
| model | 5.6 | 5.3 | 5.7 | `cpu_s`, CI run |
| logic (no corner) | 1.5 | | | `cpu_s`, CI run |
| deskew | 2.5 | 2.6 | 3.3 | single runs, commit 15cabde, beside other runs |
| driver | 0.6 | 0.6 | 0.7 | single runs (`doc/corners.md`) |
| slicer pair, 30 mismatch samples, in each of the two configurations | 7.1 | | | single run of `signoff sim signoff/lane.toml slicer --samples 30`, commit 0e95e93 |
| `signoff run signoff/slicer_pair.toml` whole (DRC, LVS, extraction, 30 samples, fault) | 9.4 | | | Makefile timing, CI run |
| the rest of `signoff run signoff/lane.toml`: the deskew, driver and slicer benches and the three fault reruns | 45.4 in all | | | the Makefile's timing of the run (143.3) less the command benches' `cpu_s`, CI run |
| drawing the pair in Magic | under 0.1 | | | Makefile timing |
| block benches of `make blocks` | 8.4 in all | | | Makefile timing, CI run |
| unit tests | 1.2 | | | Makefile timing, CI run |

The whole CI run took 42.5 minutes of wall time on 8 cores and 162.3 CPU minutes (9,595 s user and 143 s system of `/usr/bin/time bash .ci/run`), 2.3 minutes over the 160-minute budget, which stands open in `signoff/pending`. The lane costs 4.8 to 7.1 CPU seconds a simulated bit beside the other benches. This release added the drawn pair's own configuration, whose 30 mismatch samples repeat those of the lane's configuration, and the pair's bench simulates two Vref selectors and both slicers in every trial. To hold its cost down, a mismatch sample now stops once both trimmed thresholds are found and runs at a 20 ps step limit (`doc/failures/rx_data.md`, section 11). The previous release's CI runs of the same decks moved by about 6% from run to run.

## 3. Use

Two commands do all of the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at tt through `signoff sim signoff/lane.toml lane --corner tt` and prints its figures |
| `make test` | the test command: rebuilds the generated netlists, draws the slicer pair, runs the unit tests, runs the block benches that guard what no row guards yet, then `signoff run` on `signoff/slicer_pair.toml`, `signoff/blocks.toml` and `signoff/lane.toml` |

`.ci/run` installs the Python packages that the project imports (`requirements.txt`) and any missing system tools (make, git, rsync, patch, g++, Icarus Verilog, Verilator), then calls `make test` and prints `signoff/pending`.

`make layout` draws the slicer pair into `build/layout/` (GDS and Magic views, never committed), and every target that simulates the pair draws it first. `make plots` renders it into `doc/img/slicer_pair_layout.png` with the other plots. The sweeps too long for CI are make targets whose results are recorded: `make corners` runs every block bench at tt, ss and ff (`doc/corners.md`), `make crossed` runs the crossed corners of `corners/crossed.toml` (`doc/crossed_corners.md`), `make lane-crossed` runs the whole lane on the logic's codes at ss, 1.71 V, -40 °C and at ff, 1.71 V, 125 °C (`doc/crossed_corners.md`), and `make params` writes the logic bench's parameter files in `tb/params` from the block runs of each corner. `make model` and `make logic` run those benches alone.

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
