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
