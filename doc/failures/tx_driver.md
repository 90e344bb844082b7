# FIR driver design failures

## 1. Decoder outputs stuck low

The first driver bench showed every slice select at 0 V, so no slice was selected and the pad did not move. The decoder itself was correct. ngspice reads a node named `vdd` that stands beyond the hundredth node of an instance line as the parameter `vdd`, and the decoder's instance line carries 106 nodes with the supply as node 105. The decoder was therefore powered from a node named after the value of the parameter. The supply pin of tx_driver is named `vpwr` inside its own file, and the decoder bench names its supply net `supply`. The pin order of both subcircuits is unchanged. Any other deck that instantiates tap_decoder directly must avoid a supply net named `vdd` on that line.

The segmented decoder (section 7) has 37 pins, so the supply is named `vdd` again in tx_driver and in the decoder bench.

## 2. Unequal slice rise and fall delays

The first slice (tri-state devices 4/2 um, output inverter 16/4 um) had a rising delay of 102 ps and a falling delay of 170 ps at tt, which would have shown up as duty-cycle error at the pad. The two-high PMOS stack of the tri-state was too weak for the gate load of the output inverter, whose switching threshold sat high because of its 4:1 ratio. The tri-state devices were widened to 6.5/2.2 um and the output NMOS to 6 um, which leaves 120 ps and 132 ps at tt and 169 ps and 167 ps at ss.

## 3. Slow stream buffers and tap skew

With 5/2 um and 20/8 um glue inverters in front of the slices, the buffer alone took 175 to 190 ps and the main stream arrived at the pad 16 ps later than pre and post. The main buffer drives the same gate area as the others, but more of its slices have their select device on, so it carries more Miller load. Doubling the buffers to 10/4 um and 40/16 um brought the buffer delay to about 130 ps and the skew at the slice outputs to about 3 ps.

## 4. Pad current balance with the pad diodes

With pad_esd placed directly on the driver's pad node, the operating point showed 98 uA more leaving the driver than entering the line, although both pad diodes report picoamperes. The kit's diode models carry a series resistance of well under a nanoohm, and the current balance at a node holding such a diode is then only as good as the rounding of the node voltages. A 0 V source between the driver and the pad node removes the error at the driver side. The driver bench reads the driver's output current through such a source and the termination current in the termination's own ground return, and takes no figure from the supply current. The driver's output current and the termination current then agree to 0.2% at tt and 0.3% at ss, and the pad levels carry an error of the same order.

## 5. Termination ratio

A termination of 128 leg resistors in parallel gives exactly 4.0 against the 32 leg resistors alone, but the slice also contains the output inverter's pull-up of about 1.6% of the slice. The termination therefore uses 126 copies of the leg resistor, which puts the ratio at 4.00 at tt with the same tracking over corners.

## 6. Tap skew read at the pad

The driver bench compares the pad crossings of single-stream steps and reads 5.7 ps at tt and 9.5 ps at ss, against a few picoseconds wanted. Main against post agrees within 3 ps at both corners. The rest is pre against post, and it appears to come from the crossing level rather than from the slices. The pad still moves by about 2 mV in the 2 ns after a code change, and on a 4-slice step of about 50 mV that error moves the crossing by several picoseconds. A measurement at the slice outputs, which swing rail to rail and share one load, avoids this and gave about 3 ps at tt in a separate run with a lumped line. It has not yet replaced the pad reading in the bench.

The slices were not the cause. The bench now times each stream from its input to the output node of a slice on that stream, and reads 1.97 ps at tt, 2.04 ps at ss and 1.81 ps at ff. On the same ss run the old pad reading gives 7.9 ps, with pre 8 ps ahead of post on the rising step while their slice outputs agree within 1.2 ps. The creep that moves the crossing is not caused by the code change. It is the slow tail of the lossy line after the large main step at 57 ns, which arrives together with the code change, and the pad still rises by about 1 mV per 0.5 ns at ss when the pre step starts 2 ns later. A rising baseline pulls the pre crossing early, and the post step 5 ns later is barely affected. Moving the pad windows later only reduces the reading to 5 ps. The main step at post 16 (about 220 mV) sees the same tail but moves by only about 1 ps, so the bench still takes pad_delay_ps from that step at the pad.

## 7. Segment multiplier lost inside the kit devices

The driver was segmented to cut its size: every group of half-slices that always shares its selects became one tx_slice instance with `m` set to the group size (segments of 1, 2, 4, 8 and 1 slices for post, 1, 2 and 1 for pre, and 12 for main only), and each decoder gate carries the `m` of the segment it drives. The first run at tt gave a driver resistance of 444 ohm, a ratio of 4.44 and a swing of 312 mV. ngspice passes an instance multiplier down into a kit device, which is itself a subcircuit, only when that kit subcircuit is called with `m` somewhere in the deck. The bench called res_high_po with `m` (in rx_term) but never the MOSFETs, so each segment had m leg resistors behind a single output inverter. A small deck showed the same for an inverter alone: with `m=4` it drove a 25 ohm load exactly as one inverter did, until any line in the deck called the PMOS subcircuit with `m`. Every kit device in tx_slice and tap_decoder now carries `m=1`, which makes the cells independent of what else is in the deck. A tx_slice with `m=4` then matches four separate slices to within a nanovolt over a full transition, and the driver is back at 399.9 ohm and a ratio of 4.00 at tt. At ff the segmented driver matches the 32-instance driver on the driver bench to 0.0001 dB on both de-emphasis rows, exactly on the ratio and the swing, and within 0.8 ps on every edge and delay, and the bench runs in 66 s instead of 7 min 51 s.

The same trap applies to every cell that is instantiated with `m`. Once tx_slice is in a deck, the MOSFET subcircuits are called with `m` and every multiplier in that deck takes effect, so a cell instantiated with `m` whose own devices carry no `m=1` behaves differently in its block bench and in the lane. For example, a deskew_stage driving another with `m=15` switches in 32 ps without such a line and in 141 ps with it at tt.

## 8. Duty cycle of the forwarded clock at the far pad

The clock lane is the data's final mux tied high and low, driving the data driver with every slice on main. Each of its rising pad edges starts in the two series NMOS of the mux's first stage and passes the two series NMOS of the slices' tri-state stage, and each falling edge passes the two PMOS stacks instead, whatever the ties, because the driver does not invert. The pad's high time therefore follows the strength of the PMOS against the NMOS. The clock path bench (`signoff sim signoff/blocks.toml clock_path`, schematic) gives the far pad's high time less half a period in this table, from `signoff run signoff/blocks.toml --only spec` on commit b48b9c9, whose transmit netlists are those of the release.

| tt | ss | ff | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|---|---|
| +1.4 ps | -36.5 ps | +6.8 ps | +49.1 ps | -18.5 ps |

Neither tie-off of the mux changes which stacks set each edge. A repair on the transmit side needs an odd number of extra inversions ahead of half of the clock lane's slices, so that each pad edge takes one PMOS and one NMOS stack, or the balancing of the final mux and the half-slice together that section 4.1 of mamori-link crossed corners describes. The receive clock path has to carry the error meanwhile (RX clock path design failures, section 15).
