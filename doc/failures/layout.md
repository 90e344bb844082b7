# Layout design failures

The failures below were met while the slicer pair was drawn in Magic by `layout/slicer_pair.tcl`, checked with `signoff run signoff/slicer_pair.toml --only drc,lvs,pex` and simulated as extracted. Where a figure comes from a hand run of the extracted netlist in a small deck (the pair's even slicer at ss, its input 10 mV either side of its own threshold, clocks through 200 ohm), it is named so; the others come from the slicer bench on the extracted pair.

## 1. Empty top cell

The first script saved the half cell under a path, and Magic's `getcell` then looked for a file of that name in the working folder, found none and placed nothing. The GDS held only the port labels. The script now works inside `build/layout` and saves every cell by its own name.

## 2. Port pieces under the minimum area

The port labels sat on 0.34 by 0.34 um squares of met3 in the top cell, under the 0.24 um² minimum area of met3.6. Each label now sits on a piece of its own wire 0.8 um long.

## 3. Via2 enclosure on the tracks

The met2 tracks were 0.26 um wide and the 0.28 um via2 squares stood proud of them by 0.01 um on each side, which Magic flagged 816 times as via2.4a. The tracks are now 0.28 um wide.

## 4. Threshold moved by 100 mV by unequal wiring

The first drawing that passed DRC and LVS placed each function in one long row, with the met3 columns grouped at the centre. In a hand run at ss the even slicer's threshold lay between 80 and 150 mV below its schematic's, and it took 600 ps to decide 10 mV. Extraction gave dp 8.1 fF and dn 11.9 fF of wiring. The input pair runs with a large overdrive, because its gates sit near ground, so the side that charges faster during integration wins, and a few fF of imbalance on dp or dn moves the threshold by tens of mV. The core rows are now mirror-symmetric about the slicer's axis, the columns of each pair of nets stand at mirrored places, and a pair whose nets stay on their own sides shares one track. Extraction then gave dp 9.61 fF and dn 9.68 fF, and the hand run put the threshold within 3 mV of the schematic's.

## 5. Gate jogs against falling risers

Once the gate wires jogged half a pitch away from the axis, the jog at the gate pad came within 0.125 um of a diffusion riser that ended just above it, 16 errors of met1.2 in Magic and 4 of m1.2 in the kit's KLayout deck. Every riser now stops 0.3 um short of the row below instead of 0.2 um.

## 6. clkb shorted to dp and dn

The column table first set the columns of clkb, dp and dn 0.34 um apart, and the 0.34 um wide met3 columns touched. LVS found one net with the gates and drains of clkb, dp and dn. The columns now stand at a pitch of 0.68 um.

## 7. Well gap between the halves

The wells of the two mirrored halves stopped 0.35 um short of the input line each, which left a 0.7 um gap that failed the well spacing rule. Each half's well now reaches the inner edge, so the two merge.

## 8. The missing-via fault not seen by LVS

The planted fault, which leaves out one via, first passed LVS. Magic reads a cell from disk before it draws one anew, and the fault's copy of the build held the cells of the earlier run, so the script painted over a cell that still had the via. The script now deletes `build/layout` before it draws, and the fault is caught (30 PMOS in the layout against 28 in the schematic, with one tail net split).

## 9. Slicer too slow once drawn

The slicer had been sized on the schematic alone, which carries no wiring inside the pair, to decide 10 mV in 231 ps at ss (slicer bench, schematic). Drawn and extracted, it failed the slicer bench at tt with a decision time that was not found: after each decision the outputs were still high at the next clock edge. Extraction put 26 fF on clkb, 10 fF on each of dp and dn and 8 fF on each of xp and xn. clkb rose late, and the winning side's xp could only fall as fast as its dp was drained through the 0.42 um reset, because the cross-coupled PMOS joins the two. In hand runs at ss the wiring on xp and xn alone cost about 90 ps of decision time and that on dp and dn about 40 ps.

The slicer was then resized with the extraction's wiring added to the schematic as capacitance to ground: the clock PMOS is three 2.5 um units, the xp and xn resets 2 um and the dp and dn resets 1 um, the first inverter's low-Vt NMOS 2 um, the reset-side devices of both inverters 0.84 um, the second inverter's PMOS 3 um, the tail six 5 um units and the cross-coupled PMOS two 2.5 um units a side. The extracted pair then resets fully and decides 10 mV in 320 ps at tt, 390 ps at ss and 244 ps at ff (slicer bench, extracted, `signoff sim signoff/lane.toml slicer --samples 0`). At ss with 1.71 V and -40 C it still decides too late for the bench to read, which stands open with the crossed corners.

## 10. Ten millivolts of offset from the wiring

The drawn pair's nominal threshold sits about 10 mV above its schematic's (offset before trim 10.3 mV at tt on the extracted pair against 4.3 mV on the schematic, slicer bench with `--samples 0`). Removing the extracted capacitors from the netlist brings the threshold back to the schematic's in a hand run, so the wiring causes it, and in hand runs it changed by 17 mV when only the order of the xp and xn tracks below row four was swapped. xp and xn then crossed the slicer's axis on separate tracks below the row. They now change sides on met4 bridges over the row, so that each pair shares one track on either side and both nodes carry 8.4 fF, but the threshold moved by less than 2 mV: the remaining differences, a tenth of a fF between tail and dp or dn and between each node and the supplies, still set it. The offset is removed by the Vref trim like any other, and the trim range of the selector's window covers it.

## 11. Wiring of the cross-coupled and latch nodes at ss, -40 C

With its one-stage latch the pair decided in 345 ps at ss, 1.71 V, -40 C as a schematic and in 603 ps once drawn (decision latency bench, commit baccad6). Added one group at a time to the schematic as capacitors, the extraction's wiring cost 92 ps on xp and xn, 88 ps on the buffer and latch nodes, 13 ps on clkb and almost nothing on the tail, dp and dn. The layout could not take that much off these nodes, so the core was redesigned to regenerate through three devices instead of four (`doc/failures/rx_data.md`, section 13), and the drawn pair then gave 351 ps. Merging dp into xp put 14.1 fF on each cross-coupled node, and the tail now reaches the channel below the core row, so the bridges of xp and xn land on columns 4.76 um either side of the axis, clear of the tail's columns.


## 12. Missing-via fault aimed at a net that moved

Once the StrongARM was drawn, the planted fault passed LVS: it still left out the via of the xn track in the channel below the upper input quad, where the input pair's drain is now dn and no xn terminal remains (`signoff run -j 3 signoff/slicer_pair.toml`, commit 452fbe3, "no item of lvs went from pass to fail"). The patch now leaves out the via of the dn track there, so the inp unit of the upper quad has a floating drain, and LVS fails as it should (commit 8829a88).

## 13. Equaliser's clock track beside vref

The dp and dn equaliser is a PMOS on the slicer clock in the input quad's lower row, whose gate needs a clock track in the channel above that row, where vref's track also runs. With the track at the top of the channel the extraction coupled 1.14 fF from sclk to vrefeven (0.43 fF before), and the kickback on vref rose from 4.79 to 5.73 mV at ff against the plan's 5 mV (extracted, `signoff sim signoff/blocks.toml vref_tapmux --corner ff`, commit d46ab97). At the bottom of the channel the coupling fell to 0.64 fF and the kickback to 5.05 mV (working copy, not committed). With the input quad's units at 2.1 um instead of 2.25 um it gave 4.79 mV at ff (commit d3a0081). Most of the remaining coupling lay between the clock's met3 column and vref's on the outer edge, 3.3 um apart. vref's column now stands 9 um from the clock's, which cuts the coupling to 0.31 fF, and with 2.4 um units the kickback is 4.81 mV at ff (commit 77838d2).
