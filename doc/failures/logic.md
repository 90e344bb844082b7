# Slice logic: design failures

The failures below were met while the RTL was brought up on an ideal digital loop (bits passed between the halves with a per-bit delay and a random divider phase, no analog), in Verilator and Icarus.

## 1. FIFO read offset

The read side first assumed that the synchronised write pointer was one read cycle old, but it is two. The pair of entries that it read then overlapped the entry being written, and about 25% of the bits came out wrong. The read pair now starts three entries past the synchronised pointer, so every write lies at least 4 ns from the sampling edge.

## 2. Decision one cycle early

The sequencer judged the per-bit trainers one cycle before they had taken their last count, so every deskew sweep ended in 'no deskew window' and a restart. The finish strobe is now a decode of the trainers' decide state.

## 3. Package constant read as X in Icarus

Icarus 13 reads a wildcard-imported package constant inside a port expression as X. In Icarus alone the transmit pattern never left its reset word, while Verilator ran it correctly. The pattern code is now decoded into local signals before it reaches the port.

## 4. rx_valid glitch on leaving calibration hold

rx_valid pulsed for one word when the logic left calibration hold, before word alignment had run again. It is now gated with the realignment flag.

## 5. Vref choice on a noiseless slicer

The Vref sweep first took the centre of the codes whose ones count lay nearest half. With the model's noiseless slicers every code returns all ones or all zeros, so all 32 codes tied and the centre of the window was taken, one code below the pre-trim code: the nominal case left bit 0's even slicer 6.05 mV off the line, and the die-corner case 37.4 mV. The sweep now takes the centre of the nearest-half codes only when a partial count exists, and otherwise the first code below half ones, whose threshold lies above the line by at most one Vref step.

## 6. Errors charged across the slicers

The PRBS7 checker seeded one state from the interleaved FIFO word, so a dead even slicer corrupted the seed, and the odd slicer showed errors too (606 even and 560 odd where the odd slicer had none). Each slicer is now checked on its own half of the stream, which follows the same x^7 + x^6 + 1 recurrence because every second bit of an m-sequence is the same m-sequence.

## 7. A slicer stuck at zero counted no errors

With one state per slicer, a slicer that returns only zeros seeded the all-zero lock-up state, which predicts zeros forever, so it passed the window_edge case's injected error unseen. A zero state now counts every bit as wrong.

## 8. Logic bench build time

Verilator copies every task into each place that calls it, and the first testbench took 180 CPU s to compile. Each heavy step is now called from one place, and a check formats its message only when it fails, which brought the compile to about 45 s.

## 9. A checker blind to a dead slicer

The testbench's own per-slicer monitor, seeded from all zeros, never flagged an error, so a slicer stuck at zero passed. An all-zero monitor state now counts every bit as an error, as in the logic.

## Eye reference at the end of the range

After the parameter files were written anew from the block runs of the present netlists (`make params`), the logic bench failed 6 of its 130,838 checks, all in the second step of the skew case (50 ps on every bit): bits 1 to 6 trained at deskew code 66 where the scan's eye centre was 21.5. The trace of bit 1 showed the logic's sweep error-free from code 0 to 42, 47 to 85 and 91 to 127. The logic drops the runs that touch an end of the range, as it must, and took the centre of 47 to 85. The scan, at its own Vref codes, failed code 0 and so counted 1 to 42 as a whole eye of 42 codes, which left the 39-code eye outside its two-code tolerance. The fault was in the testbench's reference, not in the logic. The scan now takes the longest run among those that start after code 1 and end before code 126, and still accepts every run within two codes of it as a centre.

## 8. Deskew sweep kept a crossing at ff

With the drawn slicer pair the transistor lane at ff stopped because training ended without ready (cause 4, no Vref window). The drawn slicer samples about 14 ps later than the schematic did at ff (aperture 54.8 ps against 40.4 ps in the parameter files), and at ff the model's eye is 0.98 UI wide. The sweep of bit 0 then found errors at one code alone (code 90, the odd slicer's crossing), because the other crossing fell between two codes. Every error-free run touched an end of the range and was dropped, so the sweep kept the one inner run, the crossing itself, and the check at that code failed. Training with the release 2 parameter files, or at taps 0 and 0, happened to place a second crossing on a code. The sweep now keeps the longer error-free run at an end when no error-free run stays clear of both ends, centred on its part within the range, and keeps an inner run with errors only when there is neither. Training at ff then reaches ready at deskew code 64 with 0 failed checks (`python3 scripts/training.py tb/params/ff.txt FOLDER --taps 0 1`, model), and the logic bench still gives 0 failed checks in 130,838.

## 10. A crossing missed in the die-corner case

After the parameter files were written anew from the block runs of the StrongARM pair and the replica capture clock (`make params` on the merge of both), the logic bench failed 1 check in 129,678. In opposite_die_corners_ff_ss, where a transmitter at ff drives a receiver at ss and every bit's slicers carry 40 mV of offset in opposite directions, bit 0 ended in the failed state with cause 4. Its deskew sweep (trace of that case with bit 0 under test, model) counted errors at code 42 alone and none from code 43 to 127, so the crossing one UI later, near code 81, fell between two codes and was never seen. The sweep kept code 79, the centre of the run from 43 to the end of the range within it, which lies on that crossing, and the check step found errors there. With the parameter files before, the same case saw crossings at codes 1, 80 and 116 and passed, so it passed by where the crossings happened to fall. This is the sweep fault of design review finding 17. The repair is a reference state per slicer that marks every bit boundary whatever its width, and the rejection of an error-free run longer than one bit, which belongs to the training at every corner. Until then the row logic_failures stands open in `signoff/pending` with this case.

A planted fault must fail a check that passes without it, and logic_failures no longer passes. The Vref search fault (the search keeps the first good code) is therefore aimed at a row of its own on the same bench, logic_nominal_failures, which holds the nominal case to 0 failed checks. In a copy of commit 3f36812 with the fault's patch applied, `python3 scripts/logic_bench.py --only nominal` counted 32 failed checks in that case (every bit's residual threshold error near 81 mV against 5 mV), and 0 without it.
