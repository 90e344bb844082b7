# Design failures of the receive front end and slicer

## 1. Slicer

### 1.1 Decision time at ss is over budget

The slicer takes 309 ps at ss to decide 10 mV (clk at half supply to the winning output at half supply), against a budget of 200 ps. It takes 242 ps at tt. The StrongARM core spends most of that time with both outputs near 0.74 V, where the regenerative NMOS pair has little overdrive, and the output buffers add about 60 ps at ss. Wider tails, larger clock inverters and other latch sizes moved the figure by 20 ps at most. This item is open.

A PMOS-input double-tail latch was also built with the same ports. It decided 10 mV in 185 ps at ss, but its offset under mismatch was far too large. A 20 mV threshold shift on one latch NMOS moved the input threshold by 45 to more than 100 mV, and one release switch moved it by about 2.2 times its own shift, because the first stage gives little gain with 1.5 V of gate drive on the input pair. Two of five mismatch seeds put the threshold outside the 10 to 325 mV span of the ladder, which the trim cannot recover. The StrongARM was kept, with offsets of 0 to 35 mV on the same seeds.

### 1.2 Hysteresis with the latch on the core

The first cut drove the sr_latch straight from the StrongARM nodes. At ss it repeated its previous decision for inputs of ±1 mV. The NOR inputs of the latch load the two core nodes differently in each latch state, and both core nodes rise together to about 0.8 V before they split, which is where that difference acts. Two inverters per side now sit between the core and the outputs. They are reset with the core on every cycle, so their load is the same for both sides, and no hysteresis is seen at ±0.3 mV at tt or ss.

### 1.3 Common-mode step near the logic threshold

With standard NMOS in the regenerative pair, the common-mode step of the core reached 0.78 to 0.83 V at ss, close to half of the 1.71 V supply. Low-Vt NMOS lower it to about 0.74 V at every corner, and the buffered outputs stay below 10 mV until the decision.

### 1.4 Kickback on vref

With a 6 um input pair, the rising tail coupled about 5.4 mV into vref through the 1 pF decap, against a limit of 5 mV. PMOS caps from each input to clkb cancelled part of it (3.8 mV) but cost 10 ps at ss, so they were removed. The input pair is now 4 um, and the kickback is 3.3 mV at tt.

### 1.5 Systematic offset from unequal source impedances

Without mismatch the slicer threshold sits 4 to 5 mV above vref. The kick at the rising edge recovers in picoseconds on inp (80 ohm) but stays on vref (about 5 kohm and 1 pF) while the slicer decides. The trim removes it, and the row bench measures the offset with the real ladder and selector for that reason.

## 2. Vref ladder and selector

### 2.1 Step resistor too small for narrow poly

A step of VDD/360 on a 28 kohm string is 78 ohm, less than the head resistance of a 0.35 um res_high_po (about 680 ohm). The string is built from 360 identical 10 x 1.1 um units instead, so head and body track and the tap ratios hold at every corner.

### 2.2 Slow settling of a full-span code change

With 2 um switches in the six-level tree, a change from code 0 to code 63 took 46 ns at tt to settle within 0.5 mV. With 4 um switches it took 37 ns at tt but 53 ns at ss, over the 48 ns allowed. The switches are now 8 um, and the same change settles in 33 ns at tt and 47 ns at ss. The tap resistance of the ladder (4.1 kohm at tt, 4.8 kohm at ss) now sets most of the time constant, so wider switches gain little more.

## 3. Benches

### 3.1 Transient stops at a code edge

The vref_tapmux transient stopped with a time step too small at the code edge near 125 ns under the default trapezoidal method. The vref_tapmux and slicer benches run with Gear integration.

### 3.2 Measure results read as figures

ngspice prints every `meas` result as a line of the form `name = value`, which the sign-off flow reads as a figure. The benches take crossings and levels with vector expressions instead (the earliest sample past a level in a time window) and print only the figures.

## Pad clamps in place of junction diodes

The kit's junction diodes in pad_esd carry a series resistance of under a nanoohm. In the whole-lane deck, Gear integration stopped 2.7 ps into the run with a time step of 6e-24 s on the transmit pad's diode, and the trapezoidal rule that still ran took three times as long. The diodes were replaced by gate-tied NMOS and PMOS clamps of 204 um in 20 fingers, whose drains give 182 fF at 0.17 V at tt (an AC run at 100 MHz, schematic), so the pad stays at 200 fF with its metal.

## 4. Vref selector settling hidden by its bench

The release 1 vref_tapmux bench compared vref against its tap while the tap itself was still sagging, and it carried one selector on the ladder where rx_bit has two. Measured against the tap's level at rest with the second selector on the ladder, the release 1 pair settled a full-span code change in 123 ns at ss against the 48 ns that six words allow. Its six-level tree of 8 µm switches put 2.4 pF on the ladder's taps for each selector, and every code change dumped the tree's internal charge onto taps of 4.8 kΩ, so wider switches made it slower. The selector is now a two-level one-hot tree of 8 by 8 NMOS switches (2 µm at the taps, 8 µm at the groups) with its own 3:8 decoders, which puts 0.38 pF on the taps, and the ladder is about 7 kΩ (209 µA at ss) instead of 28 kΩ. A full-span change now settles in 26.4 ns at ss and at most 23.2 ns at the crossed corners, with at most 3.97 mV of kickback.

## 5. Fixed levels in two benches

The pad_esd and clock_shift benches set their signal level at a fixed 0.17 V, which fits tt alone. Both now take 0.0944·vdd, the mid level at every corner.

## 6. StrongARM resets too weak for the tail's charge

With the regenerative pair stacked on the input pair's drains, one sizing of the restored StrongARM tried 1 um resets on xp and xn and 0.5 um on dp and dn to take load off those nodes. At every reset the tail's charge drains through the input pair into dp and, through the winning cross-coupled PMOS, into xp, so at ss and 125 C the resets left 0.27 V on xp and 1 V on dp at the next clock edge, and the decision latency bench read 1662 mV on the slicer outputs there (schematic with estimated wiring, `signoff sim build/hp_design/design.toml latency --corner ss --at temp=125 --schematic`, exploration configuration not committed, on commit 8851ecc). The xp and xn resets are 2 um and the dp and dn resets 1 um, and the drawn pair leaves at most 6.3 mV (extracted, `signoff run -j 2 signoff/slicer_pair.toml`, commit fac21af).

## 7. Losing side switched with narrow cross-coupled NMOS

With 1 um low-Vt cross-coupled NMOS, which shortened the decision at ss by about 10 ps, the common-mode step at ff and 125 C rose past the first inverters' threshold and the losing slicer output peaked at 1659 mV (same exploration configuration and commit). At 2 um the losing output peaks at 67.3 mV there (extracted, commit fac21af).

## 8. Kickback of the StrongARM's input pair

In the StrongARM both of the input pair's drains swing from ground to near vdd in every evaluation, where in the three-high core they stayed near ground on the losing side. Drawn at 5 um a side, the input pair kicked vref by 5.24 mV at ff against the plan's 5 mV (extracted, `signoff sim signoff/blocks.toml vref_tapmux --corner ff`, commit 09d827e). It is now 4.5 um a side, which gives 4.55, 4.45 and 4.79 mV at tt, ss and ff (commit fac21af) and costs about 15 ps of decision latency at ss.

## 9. StrongARM decision at ss

The restored StrongARM takes 474.4 ps from the clock edge to its latch output at ss, 1.71 V, -40 C against the pair's 400 ps row, and 415 ps to decide 10 mV at ss against the plan's 200 ps (extracted, commit fac21af). At 1.71 V both cross-coupled pairs are barely on at the common-mode step, where the low-Vt NMOS need about 0.55 V and the low-Vt PMOS, whose sources sit on dp and dn below the tail and the input pair, need most of the rest. The attempts are recorded in `doc/slicer_decision.md`, section 5.5. Both rows stand open in `signoff/pending`.

## 10. Current after the decision read while the decision still settles

The pair's row on its current over the last 200 ps of a slicer's evaluation reads 202.6 to 814.6 uA (extracted, `signoff run -j 2 signoff/slicer_pair.toml`, commit fac21af). The StrongARM itself draws 0.017 uA once settled, against 496 uA for the three-high core (hand run of the schematic at tt with the clock held high), but its latch output crosses half supply 254 to 474 ps after the edge and the winning node approaches vdd through three devices in series, so both still move in the window. The row stands open in `signoff/pending`.

## 11. Threshold outside the model bench's ramp

The model bench's block run measures each slicer's offset and resolution from a slow ramp that ran from 7.5 mV below the tap nearest the mid level to 20 mV above it, because the three-high core's threshold lay 6 to 7 mV above its tap. The StrongARM's threshold lies about 10 mV below it, so every decision of the ramp was a one and the bench stopped with "ramp: the decisions turn 0 times" (`signoff sim signoff/lane.toml model --corner tt`, commit cbb1e42). The ramp now runs from 25 mV below the tap to 15 mV above it in 32 cycles, and the same run measures offsets of -10.48 and -9.85 mV (commit fac21af).

## 12. Equalised dp and dn left charge on the slicer outputs

Once dp and dn were joined in reset instead of grounded, the tail's charge from each evaluation drained through the cross-coupled PMOS into xp and xn, and only their resets took it to ground. With 2 um resets the schematic with estimated wiring left 44.5 mV on the slicer outputs at the next edge at ss, 125 C (decision latency bench, exploration configuration `build/lx/design.toml`, not committed, on commit 99a09b0). At 2.5 um the schematic left 2.7 mV but the drawn pair 14.5 mV there against the row's 10 mV (extracted, `signoff run -j 4 signoff/slicer_pair.toml`, commit d46ab97). At 3 um the drawn pair left at most 3.3 mV (commit d3a0081) but, with the wider input units of the final layout, took 401.3 ps at ss, 125 C (working copy, not committed). The resets are now 2.75 um, which leaves 5.9 mV and takes 398.8 ps there (commit 77838d2).

## 13. First evaluation after the operating point fired both outputs

With dp and dn only equalised, their level in reset follows the tail's charge and leakage. The model bench's slow ramp starts its clocks from the operating point, where dp and dn sat at 0.20 and 0.22 V and the tail at 0.50 V at tt, and in the first evaluation both outputs of the even slicer rose (1.42 and 1.0 V), so its latch read one 25 mV below the tap and the bench stopped with "ramp: the decisions turn 2 times" (`signoff sim signoff/lane.toml model --corner tt`, commit d3a0081). Every later evaluation decided as expected. The ramp's clocks now start two cycles before it reads a decision, and a decision after a stop of the clock is not to be trusted (`doc/slicer_decision.md`, section 6.1).
