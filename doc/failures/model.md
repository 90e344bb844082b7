# Real-number model: design failures

The failures below were met while the model was brought up in Verilator 5.046.

## 1. Arrays of queues inside a class

Arrays of queues or dynamic arrays held in a class and indexed by a loop variable kept the wrong data in Verilator: pushes landed in another element's queue, and `new[]` gave arrays of size 0. The model now keeps every history in flat, fixed-size arrays.

## 2. Speed of the first version

The first version took 0.17 CPU s a simulated microsecond for 16 bits, most of it in reference counting on class handles and in the queue-backed arrays. The channel is now one class that holds fixed arrays, and the line voltage is taken as the sum of level changes times the step response, which equals the sum of levels times the pulse response. A 25 us run of 16 bits now takes under 1 CPU s.

## 3. Static loop variable

A loop variable with an initialiser inside an `always` block is static, so its initialiser ran once, at the first pass. It is now declared `automatic`.

## 4. Word clock edge at time zero

A bit's word clock gave a rising edge at time zero whenever its divider started high, and the logic took a word that was never sent. Every word clock now starts low, and the divider phase is applied to the first edge.

## 5. Stop on the first assertion

Verilator stops a run at the first `$error` by default, so a case with an expected assertion never reached its checks. Every run passes `+verilator+error+limit+1000000`, and the testbench reads the model's own failure count.

## 6. Model bench stopped by a dead clock lane

With the slice resistor planted as `res_xhigh_po`, the clock lane's far pad swings too little at ss for the receiver, so the clock block run found no edge at the spine and the model bench exited in error before it printed the eye (CI run of commit 6e4a802). A bench that stops on a broken driver judges nothing. The block runs are now split into the driver and channel runs and the clock path and slicer runs. When the clock lane delivers no clock, the model bench writes a data-path parameter file (`format mamori-model-data 1`, the header and step responses only), prints the model's eye of the driver and channel alone, and leaves out the training time, codes and error rate, whose rows then fail. The slice model refuses such a file. With the fault planted, `signoff sim signoff/lane.toml model` printed an eye height of 13.8 mV at ss (data path alone) and 28.0 mV at tt (trained, clock working), both from the model.

## 7. Aperture run too short for the drawn slicer

Once the block runs simulated the extracted slicer pair, the lane bench stopped at ss in its aperture run: every one of the 121 steps, the latest 100 ps after the buffered clock, still read as a one. The drawn slicer samples later than the schematic did, about 95 ps after its buffered clock at ss (`aperture_ps` in the run's parameter file), so the sweep never passed its sampling instant. The steps now run from 60 ps before the source edge to 420 ps after it, 161 of them.

## 8. Cost of the block runs

The model and lane benches each make the block runs at every corner, and in the CI run of commit d025c55 a set took 246 to 306 CPU s, six times over. The runs were cut where nothing is measured, and each result of the script of commit e1d6643 (`signoff sim scripts/params.toml params --corner C`, and at ss with `--at temp=-40 --at vdd=1.71`) was compared with the CI run's and with the unchanged script at ss, 1.71 V, -40 °C. The changes are given in this table, with the time points of each run at tt and the largest difference over tt, ss, ff and that crossing (block runs on the schematic, with the extracted pair).

| run | change | time points at tt, before / after | largest difference |
|---|---|---|---|
| clock lane | stop at 26 ns instead of 36 ns | 4952 / 3590 | 0.59 ps (receiver, even, ss) |
| aperture | 91 steps from 60 to 330 ps after the source edge instead of 161 from -60 to 420 ps | 36485 / 20795 | 0.001 ps |
| ramp | 22 cycles from 7.5 mV below the tap and a 1 ns lead, on the same 1.25 mV grid, instead of 32 from 20 mV below and 2 ns | 3792 / 2572 | threshold 0.0000 mV, resolution 5.7 % (ss) |
| step | steps 5.5 ns apart from 1 ns instead of 6 ns from 1.5 ns, same 4.8 ns record | 5090 / 4690 | 0.022 % of the swing |
| chain | 1 ns after the last window instead of 3 ns | 19966 / 19742 | 0.064 ps (sclkb, ff) |

Two coarser time steps failed, in runs by hand with signoff's ngspice settings. The trapezoidal rule at up to 20 ps moved the chain's delays by 15 to 19 ps over its first 30 ns at tt, and at up to 10 ps it moved the step deck's victim response by 1.6 % of the swing, so both runs keep 10 ps and 5 ps.

The chain's window stays at 1.3 ns. Each edge of the 1 GHz clock is clean at one code only and each code needs a rising and a falling edge, so no window can average less than a period. A uniform window must also hold both edges at any phase. Predicted from the CI run's waveforms, 1.25 ns leaves codes at ss without a clean edge once 10 ps is added to the guard, where 1.3 ns holds with 20 ps. Finally, the table keeps the last clean edge of each code, and another window keeps other edges. Alternate rising edges of one code differ by up to 0.9 ps, in step with the pattern divider that sclk clocks, which is more than the 0.5 ps allowed.

The same comparison showed that the guard after a code switch is too short. At ss the first clean edge after a switch was up to 15 ps faster than the next one of the same code, and the difference fell with a time constant of about 50 ps of the edge's delay after the switch, as the switch grounds its load's floating node. A fifth of the kept edges pass their switched stage less than 400 ps after the switch. The CI run's chain deck at ss was run by hand with 1.65 ns windows and read with only the edges 400 ps or more after their switch. Against it, the CI run's table has code 111's sclk delay 13.8 ps short (its kept edge passed 159 ps after the switch) and the sclkb delays of codes 92 and 118 8.4 ps short, and every other code lies within 4.1 ps. The table's rise from code 111 to 112 at ss (24.7 ps) comes from that edge. The fix needs a window of about 1.65 ns, a quarter more chain time, and is not made here.

The model bench's block runs (`signoff sim signoff/lane.toml model --corner C`, commit e1d6643) took 240.0, 206.9 and 235.5 CPU s at tt, ss and ff, against 306.1, 281.0 and 245.6 s in the CI run, and the chain alone took 146.4, 130.8 and 149.2 s of them. The unchanged script at tt, run beside the new one at the same load, took 262.5 s. The same chain deck took 97.1 and 146.4 CPU s in two runs under the machine's load, so the time points are the firmer figure. By the time points, a set now costs about 15 % less. The chain is three fifths of it, so the block runs cannot reach half their cost without a new chain measurement.
