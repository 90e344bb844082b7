# mamori-link real-number model

The model stands for everything between the 250 MHz gearboxes of all 16 bits and the forwarded clock: the transmit clock and its dividers, the serialisers and FIR drivers, the coupled interposer lines, the clock path with its deskew chains, the Vref ladders, the slicers and the demuxes. It is SystemVerilog written in the form of its equations, and its numbers come from a parameter file that the block runs of a corner write. The real RTL of both dies connects to it through `slice_model`, and the model eye top `model_eye` evaluates the same equations on given bit patterns.

The voltage at a slicer input is evaluated only at the sampling instants, never on a time grid, so a 16-bit run of 25 µs costs well under a CPU second. Noise and random jitter are not simulated (section 8).

## 1. Files

The model consists of the files in this table.

| file | contents |
|---|---|
| `model/model_pkg.sv` | parameter and case file readers, tap levels, channel sum, seeded coin |
| `model/slice_model.sv` | module `slice_model`, the 16-bit slice between the gearboxes |
| `tb/model_eye.sv` | top `model_eye`, the slicer-input waveform on given bits |
| `scripts/model_eye.py` | builds and runs `model_eye` and reads its output |

## 2. Ports of slice_model

The ports of `slice_model` are listed in this table. BITS is 16 in the slice. Bit `[i][k]` of an 8-bit word is q`k` or d`k` of bit i.

| port | direction | function |
|---|---|---|
| tx_clk250, tx_clk125 | out | transmit die's 1 GHz clock divided by 4 and 8, rising edges aligned |
| tx_d[BITS][8] | in | words from the transmit logic, captured on the rising edge of tx_clk250, d0 sent first |
| tx_pre[3], tx_post[5] | in | tap codes, captured with the word |
| fwd_clk250, fwd_clk125 | out | forwarded clock divided by 4 and 8 after the clock receiver, rising edges aligned |
| bit_clk[BITS] | out | word clock of each bit, its own deskewed clock divided by 4 |
| bit_q[BITS][8] | out | q0..q7 of each bit, q0 the earliest, changed on the falling edge of bit_clk |
| deskew_code[BITS][7] | in | deskew code of each bit, 0 to 127 |
| vref_even[BITS][6], vref_odd[BITS][6] | in | Vref tap code of each slicer, 0 to 63 |

The plusargs of `slice_model` are `+params=FILE` for both dies, or `+params_tx=FILE` and `+params_rx=FILE`, and `+case=FILE` (optional). `+model_trace=FILE` writes one line per decision (bit, slicer, instant in ps, input and threshold in volts, decision, and whether the coin decided) for debugging and for the tests.

## 3. Transmitter

The transmit clock has a half period of ui_ps/(1 + tx_ppm·10⁻⁶), starting at clock_start_ns and stopping at clock_stop_ns. Edge k is placed at clock_start + k half periods, so rounding never accumulates. The dividers (1 GHz to 500, 250 and 125 MHz) toggle on rising edges and all start low, so the first rising edge of the 1 GHz clock is also the first rising edge of tx_clk250 and tx_clk125.

On each rising edge of tx_clk250 the model captures tx_d, tx_pre and tx_post. A captured word starts to leave on the next rising edge of tx_clk250, 4 ns later, so the pipeline latency is one word. Bit positions d0, d2, d4 and d6 leave on rising edges of the 1 GHz clock and d1, d3, d5 and d7 on falling edges. Until the first captured word leaves, every line sends zeros at pre 0 and post 0, which is 0 V.

The level of bit n on a line, as a fraction of the all-main step, is

    L(n) = (main·b(n) + pre·(1 − b(n+1)) + post·(1 − b(n−1))) / 32,   main = 32 − pre − post

where b(n+1) may come from the next captured word. The calibration preset (pre 0, post 16, data held at one) gives L = 1/2, the mid level.

## 4. Channel

The victim's slicer input at time t is

    v(t) = g · Σ over lines j, levels k of  L_j(k) · (s_j(t − t(k)) − s_j(t − t(k+1)))  +  mid_shift

where t(k) is the launch of level k (the next launch ends it, and a level with no successor is held), s_j is the victim's own step response for line j = i and the coupled step responses for neighbour a (j = i − 1) and neighbour b (j = i + 1). Bit 0 has only neighbour b and bit 15 only neighbour a. The step responses are taken from their value at T = 0, read between the rows by linear interpolation, and held at their last value after the record.

The sum covers the levels still driven within the span before the instant. The span is ceil(settle/UI) + 2 UI, where settle is the last time on a 1 ps grid at which any response lies outside 0.5% of the victim's settled step, as in the budget script. Levels that ended earlier contribute less than the settling band. On the budget's own worst-case patterns the model gives the budget's worst-case levels at its best phase.

The gain g is level_scale times the cross-die ratio

    g_die = (Rt_rx / (Rs_tx + Rl_tx + Rt_rx)) / (Rt_tx / (Rs_tx + Rl_tx + Rt_tx))

with Rs, Rl and Rt the r_source_ohm, r_line_ohm and r_term_ohm of each file. It is 1 when both dies use the same file.

## 5. Clock path and decisions

The forwarded clock leaves on the data's edges. Its pad rises clock_far_ps after each rising edge of the 1 GHz clock and falls clock_far_ps after each falling edge. The slicer clocks of bit i are

    sclk  rising = pad rising  + E(code) + skew_i      (even slicer)
    sclkb rising = pad falling + O(code) + skew_i      (odd slicer)

and each slicer samples aperture_ps after its clock edge. The code is the bit's deskew_code at the transmit edge, so a code change moves the instants of the bits that follow it. The even slicer samples the bits that left on rising edges (d0, d2, d4, d6) only while its instant lies in their UI, and moving the instant by one UI swaps the two slicers' bits.

The threshold of a slicer is tap(vref code) + offset, with the code read at the transmit edge. The decision is 1 when the input is above the threshold. An input within resolution_mv of the threshold decides by a coin drawn from a hash of the case seed, the bit, the slicer and the count of that slicer's samples, which gives the same result in any simulator and in any order of evaluation.

Each bit's word clock is its sclk through two /2 stages whose starting states are drawn from the seed, so its word boundary lies at an even bit offset of its own (0, 2, 4 or 6). A rising edge of bit_clk closes the word that started at the previous one, with q0 from the even slicer. At the next falling edge of bit_clk the model evaluates the eight decisions of the closed word and changes bit_q, so bit_q is steady at every rising edge. The word clocks start low whatever the dividers' phase. fwd_clk250 and fwd_clk125 follow the pad's rising edges by E(0) through their own dividers and do not depend on any code.

No clock (missing or stopped) means no edges on tx_clk250, tx_clk125, fwd_clk250, fwd_clk125 and bit_clk, and no decisions. Edges already on their way when the clock stops still arrive.

## 6. Parameter files

The parameter file is the one written by the block runs (format `mamori-model-params 1`). The reader stops with `$fatal` and a message of the form `FILE:LINE: ...` for a missing file (line 0), a missing or unexpected keyword, a short count, a value that is not a finite number, a row out of order and a missing `end`. With two files, each value is taken from the die that it describes, as listed in this table.

| value | taken from |
|---|---|
| step responses, step_dt_ps, clock_far_ps | params_tx |
| r_source_ohm, r_line_ohm | params_tx |
| r_term_ohm | both, for the cross-die ratio |
| delay table, aperture_ps, resolution_mv, taps, offset_mv | params_rx |
| ui_ps | both, which must agree |

## 7. Case knobs

The case file holds the knobs in this table, one a line in any order, with `#` comments. A later line overrides an earlier one. An unknown knob, a wrong number of values, a value that is not a number or a bit outside 0 to 15 stops the model with the file and line.

| knob | values | default |
|---|---|---|
| seed | N, whole and not negative | 1 |
| skew_ps | BIT VALUE, within ±5000 ps | 0 for every bit |
| offset_mv | BIT EVEN ODD | offset_mv of params_rx for every slicer |
| level_scale | S, positive | 1 |
| mid_shift_mv | V | 0 |
| clock_start_ns | T, or `never` for no clock | 0 |
| clock_stop_ns | T, after the start | runs on |
| tx_ppm | P, within ±10000 | 0 |

## 8. Noise and jitter

The model simulates no noise and no random jitter. The error-rate estimate takes 1 mV rms of noise at the slicer input and 2 ps rms of random jitter on the sampling instant, and applies them to the margin of the model's eye at the trained codes.

## 9. Assertions

Every failed check is reported with `$error` and adds one to `slice_model.assertion_failures`, which a testbench reads by hierarchical reference. The final block prints `slice_model: N assertion failures`. Verilator stops at the first `$error` unless the run is given `+verilator+error+limit+N`, so a run that is to count them must set a large N. The checks are listed in this table.

| group | check | when |
|---|---|---|
| levels | every scalar of each parameter file within its range (vdd_v 1 to 2.5, temp_c −60 to 160, ui_ps 100 to 5000, resistances, step_dt_ps up to ui_ps/4, clock_far_ps 0 to 20000, aperture_ps within ±ui_ps, resolution_mv 0 to 50, offsets within ±200 mV) | time 0 |
| levels | Vref taps rise with the tap and lie within the supply | time 0 |
| levels | delays E and O grow with the code and are not negative | time 0 |
| levels | victim step settles positive, every column starts within the settling band of 0, and the record holds 2 UI of settled response | time 0 |
| levels | ui_ps agrees in both files | time 0 |
| codes | tap code legal (pre 0 to 4 with post 0 to 9, or pre 0 with post 16) | every capture |
| codes | deskew code moves by at most one step, and at most once within 8 UI | every change after time 0 |
| sequence | no tx data captured before the clock runs | every capture |
| sequence | no decision without a running clock, no slicer clock before its transmit edge or out of order | every decision |
| sequence | the kept history covers the span of every instant | every decision |

## 10. Model eye

`tb/model_eye.sv` reads `+params=FILE`, `+bits=FILE` (victim, aggressor a, aggressor b as three lines of 0 and 1, bit 0 first), `+pre=N`, `+post=N`, `+deskew=K` and `+out=FILE`. Bit n leaves at n·ui_ps, and every line has sent zeros at the same taps before bit 0 and after its last bit. For N bits it writes the victim's slicer input on a 1 ps grid over the N·ui_ps that follow the launch of bit 0, and the sampling instants of the even slicer (even bits) and the odd slicer (odd bits) at code K with no skew. It stops with `$fatal` on any problem in the parameter file, including the checks of the levels.

`scripts/model_eye.py` wraps it. `eye_waveform(params_file, folder, victim, aggressor_a, aggressor_b, pre, post, deskew_code)` builds the top in `folder/obj`, runs it and returns `time`, `voltage`, `samples_even` and `samples_odd` in seconds and volts. `compile_eye(folder)` and `run_eye(binary, ...)` let several runs share one build. A failed build or run, or an output that is missing, cut short or garbled, raises `ModelError`. Bad bits or codes raise `ValueError`.

## 11. Simulators and cost

The model runs in Verilator 5 (`verilator --binary --timing`, one thread) and uses `timescale 1ps/1fs`. Icarus 13 cannot elaborate it, because it has no unpacked structs, no output arguments of functions and no indexed array members of classes. With `--output-split 0` the generated code is compiled as one file, which saves about a third of the build. The costs in this table were measured on this machine with the model alone (the test top of the tests, no RTL), a tt step record of 4.8 ns from the step deck of the block runs (span 5 UI) and a synthetic delay table.

| run | build options | CPU time |
|---|---|---|
| build of slice_model and the test top | `-CFLAGS -O1 --output-split 0` | 20 s |
| 16 bits for 25 µs | same | 0.4 to 0.6 s |
| `eye_waveform` on 250 bits: build, run, read | all `-O0`, `--output-split 0` | 9 s, 0.4 s, 0.3 s |
| `tests/test_model.py`, two builds included | all `-O0`, `--output-split 0` | 31 s |

The tests check the model eye and the inputs and decisions of `slice_model` against the closed form of an RC channel with unequal neighbours in both orders, the model eye against the budget's worst-case levels, the sampling instants, the calibration level, the word order, the coin, the case and clock knobs, the counting of a deskew jump and of flat taps, and the stops on bad files.
