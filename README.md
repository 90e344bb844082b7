# mamori-link

mamori-link is a 16-bit die-to-die data slice for chiplets on a silicon interposer, in SKY130 at 1.8 V. Each bit runs at 2 Gb/s, single-ended and ground-referenced, and a 1 GHz half-rate clock is forwarded beside the data on a shielded line. The line is underdriven: a 400 Ω segmented inverter driver feeds a 100 Ω termination to ground, which gives about 0.34 V of swing. The three transmit taps (pre, main and post) are chosen from the step-response worst-case eye. From the victim's step response and both neighbours' coupled step responses, the budget derives the worst bit patterns and picks the taps that maximise the ratio of the lower to the upper bound of the high level, following *Optimization of FIR Filter to Improve Eye Diagram for General Transmission Line Systems* (Cheng, Lai and Wu), section II.

This release holds one data bit and its forwarded clock at transistor level, carrying PRBS7 through pads and the project's own coupled channel model at the typical corner. The logic, the real-number model and the drawn slicers come in later releases.

## 1. Block diagram

The data path of one bit and the clock is shown below. Every block between the 250 MHz gearboxes is a transistor netlist in `spice/`, and the levels above it are in `spice/top/`.

```
TX  logic 8 bits @250M > tx_serializer: 8:4 mux2 > 4:2 mux2 > tap latches > 3 mux2_final @1G
        > tx_driver (tap_decoder, segmented tx_slice, 400 ohm) > pad_esd > data pad
    1 GHz > div2 > div2 > div2 (500, 250, 125 MHz)
    clock lane: mux2_final tied 1/0 @1G > tx_driver, every slice on main > pad_esd > clock pad
CH  10 mm coupled RLGC trace (bench model), 200 fF pad and ESD at each end,
    data line between two switching neighbours, clock line between grounded shields
RX  data pad > pad_esd, rx_term 100 ohm > 2 PMOS StrongARM slicers (vref_ladder, vref_tapmux each)
        > sr_latch > even retimed on the falling edge (dff) > 2:8 demux (dff, div2) > 8 bits @250M
    clock pad > pad_esd, rx_term > clock_rx > spine (16 loads) > deskew chain (deskew_stage, 128 codes)
        > sclk, sclkb to the slicers
```

## 2. Results

The figures below come from the schematic netlists with estimated wire loads, simulated in ngspice on the kit's models. Each names the run that made it. No figure in this release comes from the model or from an extracted layout.

The lane's figures come from `signoff run signoff/lane.toml` in the clean-clone CI run of commit 6e55670 (the CI run), which simulated the whole transistor lane at each corner. At ss the lane bench of that run stopped on a warning that it wrongly took as fatal (fixed since); its figures were then read from the same run's waveform with the bench's own measurement code, and a standalone run of the lane bench at ss on commit b21869c (`signoff sim signoff/lane.toml lane --corner ss`) gave the same figures, with 12.4 pJ/bit. Each bit count is the number of received bits compared with those sent, so a count of zero errors proves no low error rate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors through pads and channel, neighbours on the worst pattern | 0 of 165 bits | 0 of 171 bits | 0 of 159 bits | 0, at least 127 bits |
| eye height at the slicer input | 272 mV | 228 mV | 312 mV | at least 100 mV |
| eye width at the slicer input | 0.916 UI | 0.810 UI | 0.952 UI | at least 0.55 UI (0.65 stretch) |
| energy, data bit with the clock lane, receiver and deskew | 13.5 pJ/bit | 12.4 pJ/bit | 15.3 pJ/bit | at most 30 pJ/bit at tt |
| worst-case eye from the budget (step responses of the same corner) | 277 mV, 0.918 UI | 234 mV, 0.870 UI | 323 mV, 0.959 UI | |
| taps chosen by the budget (pre, post half-slices) | 1, 1 | 1, 2 | 0, 1 | |
| deskew code, Vref codes (even, odd) | 44; 34, 34 | | 88; 34, 34 | |
| CPU seconds a simulated bit | 4.6 | | 5.0 | |

The block rows of the specification from the same run are given in this table.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| post-tap de-emphasis span, post 0 to 9 | 7.19 dB | 7.20 dB | 7.19 dB | at least 6 dB |
| largest de-emphasis step | 1.16 dB | 1.16 dB | 1.16 dB | at most 2 dB |
| slicer offset after Vref trim, worst of 30 mismatch samples | 5.2 mV | | | at most 15 mV |
| deskew range, code 0 to 127 | 1445 ps | 1671 ps | 1220 ps | at least 250 ps (1000 ps at ff, own goal) |
| largest deskew step | 14.7 ps | 21.7 ps | 12.1 ps | at most 25 ps |

The deskew and Vref codes were chosen by the lane bench itself: the deskew code from the clock path's delay table measured at the corner, and the Vref codes from a trim of each slicer on the calibration level. The logic and the model that will choose them are not built yet. The rows of the model, the logic and its flow are open. The eyes at tt and ss are plotted in `doc/img/eye_tt.png` and `doc/img/eye_ss.png`, and the channel's loss in `doc/img/channel_loss.png`. The CI run took about 40 minutes on 8 cores, of which the three lane runs took 25 to 27 minutes each in parallel.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints at the end of every run.

## 3. Use

Two commands do all of the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make lane` | runs the whole lane at tt through `signoff sim signoff/lane.toml lane --corner tt` and prints its figures |
| `make test` | the test command: rebuilds the generated netlists, runs the unit tests, runs every block bench at tt, then `signoff run signoff/lane.toml` |

`.ci/run` installs the Python packages that the project imports (`requirements.txt`) and any missing system tools, then calls `make test` and prints `signoff/pending`.

The project needs these tools, which are installed on the machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (the `libs.tech/combined` models), Python 3 with NumPy, and `signoff`, the sign-off command. `signoff run` judges every row of `signoff/lane.limits.toml` at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

## 4. Layout of the repository

The repository is organised as follows.

| path | contents |
|---|---|
| `spice/` | one leaf block a file, the cells that signoff lists |
| `spice/top/` | the levels above: tx_serializer, tx_driver, tx_bit, rx_clock, rx_data, rx_bit |
| `benches/` | ngspice decks, one a block, and the row benches driver, slicer and deskew |
| `benches/lib/` | bench-only models: the channel, the package and the bench drivers |
| `scripts/` | the budget, the eye and bit measurements, the lane bench and the netlist generators |
| `tests/` | unit tests of the measurements; `tests/cases/` holds the inputs the project writes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures and the plots |
