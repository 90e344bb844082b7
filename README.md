# mamori-link

mamori-link is a 16-bit die-to-die data slice for chiplets on a silicon interposer, in SKY130 at 1.8 V. Each bit runs at 2 Gb/s, single-ended and ground-referenced, and a 1 GHz half-rate clock is forwarded beside the data on a shielded line. The line is underdriven: a 400 Ω segmented inverter driver feeds a 100 Ω termination to ground, which gives about 0.34 V of swing. The three transmit taps (pre, main and post) are chosen from the step-response worst-case eye. From the victim's step response and both neighbours' coupled step responses, the budget derives the worst bit patterns and picks the taps that maximise the ratio of the lower to the upper bound of the high level, following *Optimization of FIR Filter to Improve Eye Diagram for General Transmission Line Systems* (Cheng, Lai and Wu), section II.

This release holds the logic of one slice in SystemVerilog, a real-number model of everything between the 250 MHz gearboxes, and one data bit with its forwarded clock at transistor level. The logic trains all 16 bits on the model, and the transistor lane then carries PRBS7 through pads and the project's own coupled channel model at the deskew and Vref codes that the logic found, at the typical, slow and fast corners. The drawn slicers and the logic's stock flow come in later releases.

## 1. Block diagram

The data path of one bit and the clock is shown below. Every block between the 250 MHz gearboxes is a transistor netlist in `spice/`, and the levels above it are in `spice/top/`. The logic is in `rtl/` and the model in `model/`.

```
TX  mamori_tx: 16 x (PRBS7, framing, calibration preset, tap presets, 16:8 gearbox) @125/250M, sideband responder
        > tx_serializer: 8:4 mux2 > 4:2 mux2 > tap latches > 3 mux2_final @1G
        > tx_driver (tap_decoder, segmented tx_slice, 400 ohm) > pad_esd > data pad
    1 GHz > div2 > div2 > div2 (500, 250, 125 MHz)
    clock lane: mux2_final tied 1/0 @1G > tx_driver, every slice on main > pad_esd > clock pad
CH  10 mm coupled RLGC trace (bench model), 200 fF pad and ESD at each end,
    data line between two switching neighbours, clock line between grounded shields
RX  data pad > pad_esd, rx_term 100 ohm > 2 PMOS StrongARM slicers (vref_ladder, vref_tapmux each)
        > sr_latch > even retimed by a latch > 2:8 demux (dff, div2) > 8 bits @250M
    clock pad > pad_esd, rx_term > clock_rx > spine (16 loads) > deskew chain (deskew_stage, 128 codes)
        > sclk, sclkb to the slicers
    mamori_rx: per-bit elastic FIFO and 8:16 gearbox, PRBS7 checkers per slicer, word alignment,
        sequencer on the local 125 MHz clock with watchdogs and restarts, registers, sideband requester
```

## 2. Results

Every figure below names the run that made it and whether it comes from the schematic or the model. No figure comes from an extracted layout. The CI run is the clean-clone run of `bash .ci/run` on commit 6e4a802, which ran `signoff run signoff/lane.toml` and the block benches of `make blocks`. Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

### 2.1 Lane on transistors

The lane's figures from the CI run are given in this table (schematic). The deskew and Vref codes are those that the real logic found for bit 7 when it trained all 16 bits on the model with the same corner's block runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 160 bits | 0 of 160 bits | no figure (see below) | 0, at least 127 bits |
| eye height at the slicer input | 289 mV | 246 mV | | at least 100 mV |
| eye width at the slicer input | 0.922 UI | 0.841 UI | | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 13.4 pJ/bit | 12.1 pJ/bit | | at most 30 pJ/bit at tt |
| model eye height against the lane | 2.8% | 1.6% | | at most 20% |
| model eye width against the lane | 1.1% | 5.9% | | at most 20% |
| model sampling phase against the lane | 7.5 ps | 15.9 ps | | at most 20 ps |
| taps chosen by the budget (pre, post half-slices) | 0, 1 | 0, 2 | 0, 0 (model bench) | |
| deskew code, Vref codes (even, odd), from the logic | 25; 34, 34 | 26; 33, 33 | 67; 35, 35 (model bench) | |
| CPU seconds a simulated bit | 5.3 | 4.4 | | |

At ff the lane bench of the CI run stopped before its transistor run, on its own check of the Vref nodes at time zero, which read vrefeven at 129.3 mV where it expected 297.5 mV for tap 35. The deck then ran with ngspice's device bypass, which had let an operating point at ff settle on a false solution before. In that operating point the receive die's ground sat at 129 mV and its supply drew 246 mA. Bypass is now off in the lane deck. An operating point of the same ff deck with bypass off (ngspice, run by hand) gave the receive ground at 9.3 mV and vrefeven at 202.5 mV, where the check expects 202.5 mV, but the whole lane has not been run at ff since, so it has no figure at ff from this release yet; release 1's CI run met every lane row at ff (0 errors in 159 bits, 312 mV, 0.952 UI).

### 2.2 Model and training

The model bench's figures from the CI run are given in this table. They come from the model, with its parameters from block runs on the schematic at the same corner. The error rate is an estimate from the margin of the model's eye at the trained sampling instants, with 1 mV rms of noise at the slicer input and 2 ps rms of random jitter, which the model assumes and does not simulate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| model eye height on the lane's bit patterns | 297 mV | 250 mV | 333 mV | at least 100 mV |
| model eye width | 0.932 UI | 0.891 UI | 0.979 UI | at least 0.55 UI |
| training of all 16 bits | 21.8 us | 21.8 us | 21.4 us | at most 100 us |
| estimated error rate, log10 (stretch) | -2029 | -1278 | -2848 | at most -12 |
| CPU seconds of the bench | 283 | 282 | 337 | |

The logic bench (`signoff run`, bench `logic`, no corner) runs the real RTL of both dies around the model with the parameter files in `tb/params`. Its figures from the CI run are given in this table, and each case is described in `tb/README.md`.

| figure | value | limit |
|---|---|---|
| failed checks | 0 | 0 |
| checks | 130,838 | at least 1000 |
| no-window case ends in the calibration failure state | 1 | 1 |
| outputs unknown after reset (Icarus) | 0 | 0 |
| nominal training time | 21.76 us, 0 restarts | |
| transmit half released 5 and 50 us late | ready 21.4 and 22.3 us after its release | at most 100 us |
| fixed skew moved across one UI in 10 steps | every kept code within 1 code of the eye centre | |
| CPU seconds of the bench | 113 | |

### 2.3 Blocks on transistors

The block rows of the specification from the CI run are given in this table (schematic).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer offset after Vref trim, worst of 30 mismatch samples | 5.1 mV (52.6 mV before) | | | at most 15 mV |
| deskew range, code 0 to 127 | 1441 ps | 1669 ps | 1214 ps | at least 250 ps (1000 ps at ff, own goal) |
| largest deskew step, sclk and sclkb | 14.5 ps | 17.4 ps | 11.0 ps | at most 25 ps |

Every block bench was also run at tt, ss and ff, and once at four crossed corners, outside CI. Those figures are in `doc/corners.md` and `doc/crossed_corners.md`, with their runs. The eyes at tt and ss are plotted in `doc/img/eye_tt.png` and `doc/img/eye_ss.png`, the channel's loss in `doc/img/channel_loss.png`, a training run at tt in `doc/img/training_tt.png`, and the model's margin scan at ss in `doc/img/bathtub_ss.png`.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

### 2.4 CPU time

The CPU time of each bench in the CI run is given in this table, in CPU minutes. The command benches print their own CPU time (`cpu_s`). The deck benches print none, so their figures come from single runs of `signoff sim` under `/usr/bin/time` on the same commit while the machine was otherwise idle, as noted. The block benches of `make blocks` were timed by the Makefile in the CI run.

| bench | tt | ss | ff | source |
|---|---|---|---|---|
| lane (block runs, training, model eye, transistor lane) | 23.4 | 20.0 | stopped | `cpu_s`, CI run |
| model | 4.7 | 4.7 | 5.6 | `cpu_s`, CI run |
| logic (no corner) | 1.9 | | | `cpu_s`, CI run |
| deskew | 3.1 | 3.0 | 3.2 | single runs, commit d070d3c |
| driver | 0.6 | 0.6 | 0.7 | single runs (`doc/corners.md`) |
| slicer, 30 mismatch samples | 13.0 | | | single run, commit 06f5740 |
| block benches of `make blocks` | 9.2 in all | | | Makefile timing, CI run |
| unit tests | 1.2 | | | Makefile timing, CI run |

The lane simulated 160 bits at 5.3 CPU seconds a bit at tt and 4.4 at ss, against 4.6 to 5 alone and 7.9 to 9.6 under load in release 1. The three planted faults rerun the model bench and the deskew bench at every corner and the logic bench once, some 26 CPU minutes by the figures above. The whole CI run took 38.8 minutes of wall time on 8 cores and 145 CPU minutes (8,579 s user and 114 s system of `/usr/bin/time bash .ci/run`), but its ff lane stopped before the transistor run and its lanes ran with device bypass on. With bypass off and the ff lane run whole, the run is estimated at 170 to 180 CPU minutes, over the 160-minute budget, which stands open in `signoff/pending`. In the same run the deskew and Vref faults were caught, and the slice resistor fault was not, because the model bench stopped in its clock block run (listed in `signoff/pending`).

## 3. Use

Two commands do all of the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at tt through `signoff sim signoff/lane.toml lane --corner tt` and prints its figures |
| `make test` | the test command: rebuilds the generated netlists, runs the unit tests, runs the block benches that guard what no row guards, then `signoff run signoff/lane.toml` |

`.ci/run` installs the Python packages that the project imports (`requirements.txt`) and any missing system tools (make, git, rsync, patch, g++, Icarus Verilog, Verilator), then calls `make test` and prints `signoff/pending`.

The sweeps too long for CI are make targets whose results are recorded: `make corners` runs every block bench at tt, ss and ff (`doc/corners.md`), `make crossed` runs the crossed corners of `corners/crossed.toml` (`doc/crossed_corners.md`), and `make params` writes the logic bench's parameter files in `tb/params` from the block runs of each corner. `make model` and `make logic` run those benches alone.

The project needs these tools, which are installed on the machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (the `libs.tech/combined` models), Icarus Verilog 13, Verilator 5, Python 3 with NumPy, and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/lane.limits.toml` at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

## 4. Layout of the repository

The repository is organised as follows.

| path | contents |
|---|---|
| `spice/` | one leaf block a file, the cells that signoff lists |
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
