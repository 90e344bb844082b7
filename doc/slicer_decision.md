# Slicer decision time

The plan budgets the slicer to decide a 10 mV input in 200 ps at ss (ss devices, 1.71 V, 125 C, res and cap high). The drawn and extracted pair decides it in 390 ps there, which is the best figure reached. The budget stands open in `signoff/pending` as `budget_slicer_decision_ss`. This note records the three attempts made in this release, each with its figure and the run that gave it.

## 1. Where the time goes

A decision passes through four steps: the local clock inverter pulls clkb down, the tail and input pair charge dp and dn until the cross-coupled PMOS conduct, xp and xn regenerate from a common-mode step of about 0.78 V, and two inverters carry the result to the latch. At ss the regeneration time constant is about 29 ps in every sizing tried, because the three-device PMOS stack and the low-Vt NMOS share 1.71 V and leave each device about 0.3 V of overdrive at the common-mode step. A 10 mV input must grow to about 0.3 V, some 3.4 time constants, before the buffers switch.

Once drawn, the wiring inside the pair adds to the nodes that set this time. Extraction puts about 8.4 fF on each of xp and xn, 9.2 fF on each of dp and dn, 24 fF on clkb and 4 fF on each buffer node. In hand runs of the extracted netlist at ss, each fF on both xp and xn cost about 12 ps.

## 2. Attempts

The attempts are given in this table. The decision time is the slicer bench's `decision_ps_10mv` at ss unless noted.

| No. | What was tried | Figure at ss | Run |
|---|---|---|---|
| 1 | Sizing search on the schematic without wiring, some 160 runs of sizings at one corner each in the release 2 slicer bench: cross pairs, tail, resets, clock inverter, buffers and device flavours | 231 ps (schematic), from 309 ps; 212 ps only with resets too weak to clear xp and xn before the next edge, rejected | exploration configuration `build/run_speed/speed.toml`, not committed, `-D variant=best --corner ss --samples 0` |
| 2 | Layout: six arrangements of rows, tracks and columns, from one row a function to the present mirror-symmetric rows with both cross pairs in one row and bridged cross-coupled nodes | wiring on xp from 13.8 fF to 8.4 fF and on dp from 12.6 fF to 9.2 fF (extraction); the attempt-1 sizing then failed the bench at tt because its outputs were still high at the next edge | `signoff run signoff/slicer_pair.toml --only drc,lvs,pex` on each arrangement, hand runs of the extracted netlist |
| 3 | Sizing search with the extraction's wiring added to the schematic, with every reset, glitch and memory check of attempt 1 | 385 ps with the estimated wiring (schematic); 390 ps extracted, and 320 ps at tt and 244 ps at ff | exploration configuration `build/run_wire/wire.toml`, not committed; extracted: `signoff sim signoff/lane.toml slicer --corner ss --samples 0` |

With the wiring in place most faster sizings fail the reset instead: the outputs are still high when the next clock edge arrives. At ss with 1.71 V and -40 C the extracted slicer does not decide 10 mV within the 450 ps that the bench allows.

## 3. Effect on the lane

The lane carries data whose eye at the slicer input is 246 mV high at ss, so a sampled level lies well over 10 mV from the threshold and decides much faster than the budget's case. The even decision is held by a latch that is open while sclk is low, so a late decision still reaches the demux in time. The lane rows at ss are judged on the extracted pair in the CI run.
