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
        SR latches (vref_ladder, vref_tapmux each) > even retimed by a latch > 2:8 demux (dff, div2) > 8 bits @250M
    clock pad > pad_esd, rx_term > clock_rx > spine (16 loads) > deskew chain (deskew_stage, 128 codes)
        > sclk, sclkb to the slicers
    mamori_rx: per-bit elastic FIFO and 8:16 gearbox, PRBS7 checkers per slicer, word alignment,
        sequencer on the local 125 MHz clock with watchdogs and restarts, registers, sideband requester
```

## 2. Results

Every figure below names the run that made it and whether it comes from the schematic or the model. No figure comes from an extracted layout. The CI run is the clean-clone run of `bash .ci/run` on commit 8250595, which ran the unit tests, the block benches of `make blocks` and `signoff run signoff/lane.toml`, and ended in `SIGNOFF OPEN`: every row was met except the six rows of the logic's stock flow, which is not built yet (`signoff/pending`). Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

### 2.1 Lane on transistors

The lane's figures from the CI run are given in this table (schematic). The deskew and Vref codes are those that the real logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 160 bits | 0 of 160 bits | 0 of 152 bits | 0, at least 127 bits |
| eye height at the slicer input | 289 mV | 246 mV | 318 mV | at least 100 mV |
| eye width at the slicer input | 0.921 UI | 0.842 UI | 0.932 UI | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 13.4 pJ/bit | 12.1 pJ/bit | 15.3 pJ/bit | at most 30 pJ/bit at tt |
| model eye height against the lane | 2.9% | 1.6% | 4.8% | at most 20% |
| model eye width against the lane | 1.2% | 5.8% | 5.1% | at most 20% |
| model sampling phase against the lane | 5.4 ps | 12.1 ps | 11.5 ps | at most 20 ps |
| taps chosen by the budget (pre, post half-slices) | 0, 1 | 0, 2 | 0, 0 | |
| deskew code, Vref codes (even, odd), from the logic | 25; 34, 34 | 26; 33, 33 | 67; 35, 35 | |
| CPU seconds a simulated bit, beside the other benches | 6.2 | 4.9 | 7.8 | |

The lane at ff plays 152 bits because the budget's worst-case patterns at taps 0, 0 are shorter. The lane deck runs without ngspice's device bypass, which had let the operating point at ff settle on a false solution in an earlier CI run (`doc/failures/lane.md`), and each run checks its Vref nodes at time zero against the ladder taps of its block runs.

### 2.2 Model and training

The model bench's figures from the CI run are given in this table. They come from the model, with its parameters from block runs on the schematic at the same corner. The error rate is an estimate from the margin of the model's eye at the trained sampling instants, with 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model assumes and does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| model eye height on the lane's bit patterns | 297 mV | 250 mV | 333 mV | at least 100 mV |
| model eye width | 0.932 UI | 0.891 UI | 0.979 UI | at least 0.55 UI |
| training of all 16 bits | 21.8 us | 21.8 us | 21.4 us | at most 100 us |
| estimated error rate, log10 (stretch) | -2029 | -1278 | -2848 | at most -12 |
| CPU seconds of the bench | 262 | 263 | 288 | |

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
| CPU seconds of the bench | 85 | |

### 2.3 Blocks on transistors

The block rows of the specification from the CI run are given in this table (schematic).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer offset after Vref trim, worst of 30 mismatch samples | 5.1 mV (52.7 mV before) | | | at most 15 mV |
| deskew range, code 0 to 127 | 1440 ps | 1665 ps | 1214 ps | at least 250 ps (1000 ps at ff, own goal) |
| largest deskew step, sclk and sclkb | 14.6 ps | 17.4 ps | 11.0 ps | at most 25 ps |

The three planted faults of this release were caught in the same run: the slice resistor drawn as res_xhigh_po by the model's eye height (13.8 mV at ss, 28.0 mV at tt and 44.6 mV at ff, model), a deskew load switch on the wrong code line by the deskew step (28.1 ps at tt and 34.3 ps at ss; at ff the doubled step of 22.1 ps stays under the limit), and a Vref search that keeps the first good code by the logic bench (1,106 failed checks).

Every block bench was also run at tt, ss and ff, and once at four crossed corners, outside CI. Those figures are in `doc/corners.md` and `doc/crossed_corners.md`, with their runs. The eyes at tt and ss are plotted in `doc/img/eye_tt.png` and `doc/img/eye_ss.png`, the channel's loss in `doc/img/channel_loss.png`, a training run at tt in `doc/img/training_tt.png`, and the model's margin scan at ss in `doc/img/bathtub_ss.png`.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

### 2.4 CPU time

The CPU time of each bench in the CI run is given in this table, in CPU minutes. The command benches print their own CPU time (`cpu_s`), and the block benches of `make blocks` and the unit tests were timed by the Makefile. The deck benches print none, so their figures come from single runs of `signoff sim` under `/usr/bin/time` on the same decks, as noted.

| bench | tt | ss | ff | source |
|---|---|---|---|---|
| lane (block runs, training, model eye, transistor lane) | 26.5 | 21.6 | 31.4 | `cpu_s`, CI run |
| model | 4.4 | 4.4 | 4.8 | `cpu_s`, CI run |
| logic (no corner) | 1.4 | | | `cpu_s`, CI run |
| deskew | 2.5 | 2.6 | 3.3 | single runs, commit 15cabde, beside other runs |
| driver | 0.6 | 0.6 | 0.7 | single runs (`doc/corners.md`) |
| slicer, 30 mismatch samples | 4.3 to 4.6 | | | single runs, commit 6542cd5 |
| fault: slice resistor, model bench | 5.3 | 1.0 | 5.6 | `cpu_s`, CI run |
| fault: deskew code line, deskew bench | 2.5 | 2.6 | 3.3 | as the deskew bench |
| fault: Vref first good code, logic bench | 1.6 | | | `cpu_s`, CI run |
| block benches of `make blocks` | 8.6 in all | | | Makefile timing, CI run |
| unit tests | 1.3 | | | Makefile timing, CI run |

The whole CI run took 41.8 minutes of wall time on 8 cores and 142.7 CPU minutes (8,456 s user and 107 s system of `/usr/bin/time bash .ci/run`), within the 160-minute budget but over the 30-minute aim for the wall time, which the three lane benches of 22 to 31 minutes each set. An earlier clean-clone run of the same decks (commit 285670c) took 42.9 minutes and 152.1 CPU minutes with the same figures, so the CPU time moves by some 6% from run to run. The lane costs 4.9 to 7.8 CPU seconds a simulated bit beside the other benches. This release cut the slicer bench from 16.3 to under 5 CPU minutes by guiding its trim searches with the slicer's own decision times, the deskew bench by a quarter with device bypass from a checked operating point, and the lane's flush after the last bit from 24 to 16 bits.

## 3. Use

Two commands do all of the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at tt through `signoff sim signoff/lane.toml lane --corner tt` and prints its figures |
| `make test` | the test command: rebuilds the generated netlists, draws the slicer pair, runs the unit tests, runs the block benches that guard what no row guards, then `signoff run` on `signoff/slicer_pair.toml` and `signoff/lane.toml` |

`.ci/run` installs the Python packages that the project imports (`requirements.txt`) and any missing system tools (make, git, rsync, patch, g++, Icarus Verilog, Verilator), then calls `make test` and prints `signoff/pending`.

`make layout` draws the slicer pair into `build/layout/` (GDS and Magic views, never committed), and `make plots` renders it into `doc/img/slicer_pair_layout.png` with the other plots. The sweeps too long for CI are make targets whose results are recorded: `make corners` runs every block bench at tt, ss and ff (`doc/corners.md`), `make crossed` runs the crossed corners of `corners/crossed.toml` (`doc/crossed_corners.md`), and `make params` writes the logic bench's parameter files in `tb/params` from the block runs of each corner. `make model` and `make logic` run those benches alone.

The project needs these tools, which are installed on the machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (the `libs.tech/combined` models and the Magic set-up), Magic 8.3 with Netgen and KLayout for the drawn pair, Icarus Verilog 13, Verilator 5, Python 3 with NumPy and the KLayout module, and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/lane.limits.toml` at the typical, slow and fast corners, and the drawn pair's DRC, LVS, extraction and offset row in `signoff/slicer_pair.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the corner records, the design failures and the plots |
