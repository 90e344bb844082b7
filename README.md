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

RESULTS_TABLE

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
