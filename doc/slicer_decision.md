# Slicer decision time

The plan budgets the slicer to decide a 10 mV input in 200 ps at ss (ss devices, 1.71 V, 125 C, res and cap high), and the drawn pair to carry a decision from the clock edge to its latch output within 400 ps for 50 mV either side of the trimmed threshold at every corner and at both ends of the temperature range. Sections 1 to 3 record release 3's pair and its three attempts at the 10 mV budget, which ended at 390 ps. Section 4 describes the redesign that followed, which decides 10 mV in 260 ps at ss and carries a 50 mV decision to the latch output within 342 ps everywhere (extracted). The 10 mV budget stands open in `signoff/pending` as `budget_slicer_decision_ss`.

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

## 4. Redesign with a three-high core and a one-stage latch

### 4.1 Design

The decision of release 3's pair took about 620 ps from the clock edge to the latch output at ss, 1.71 V, -40 C (design review, finding 15). Two changes bring it within the 400 ps of the pair's own row.

The NOR latch is replaced by one symmetric stage. The output q is pulled up by a 4 um PMOS whose gate is the first inverter after xp (the active-low set), and pulled down by a 1.2 um NMOS whose gate is the second inverter after xn (the active-high clear). qb is the mirror image, and 0.42 um cross-coupled inverters keep the state. A rising output thus passes one inverter after the core and a falling output two, against two inverters and two NOR stages before.

The latch alone brought the latency at ss, 1.71 V, -40 C only to 603 ps (decision latency bench, extracted, commit baccad6), because the core itself took 370 ps to bring the winning node to half supply in a hand run of the same extracted netlist. In the core of release 3 the cross-coupled PMOS stood in series under the input pair, so every path from vdd to ground held four devices, and at 1.71 V and -40 C the cross-coupled pairs were barely on at the common-mode step. The input pair now drains straight onto xp and xn, and the cross-coupled PMOS hang from the tail beside it, so no path holds more than three devices. The low-Vt NMOS pair is 4 um, which keeps the losing node near ground against its input device and holds the common-mode step below the first inverters' threshold. The nets dp and dn and their resets are gone.

The layout keeps its rows and mirror symmetry. The input quads' drains join xp and xn through met3 columns in the two channels between the quads and the core row, and the bridges over the core row land on columns 4.76 um either side of the axis, because the tail now reaches the channel below the core row. The pair takes 2089.2 um² (2124.4 before) and 369.3 fF of extracted wiring (368.5 before). Each cross-coupled node carries 14.1 fF, against 17.6 fF on xp and dp together before, the tail 27.4 fF and clkb 23.0 fF.

### 4.2 Decision latency

The pair's own row comes from the decision latency bench, which drives the extracted pair alone through inverters the size of the final slicer clock buffers, fed through 100 ohm with 50 ps edges, and loads it with the retiming latch, the first-row flip-flops and the divider of rx_data. It first trims each slicer's Vref by seven bisection trials, then plays 50 mV either side of the trimmed threshold so that each latch output rises and falls. The latch's set delay runs from the active-low set through half supply to the output through half supply, and its reset delay from the active-high clear. The figures of `signoff run signoff/slicer_pair.toml` on commit afc4922, whose pair is that of fc8c025 with its comments brought up to date, are given in this table (extracted).

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|
| clock edge to latch output, worst of rising and falling | 254.1 ps | 257.4 ps | 341.5 ps | 327.3 ps | 196.0 ps | 207.1 ps | at most 400 ps |
| rising output | 220.7 ps | 210.6 ps | 301.0 ps | 265.7 ps | 168.4 ps | 170.4 ps | |
| latch set, reset | 62.4 / 51.6 ps | 53.6 / 58.6 ps | 82.0 / 67.7 ps | 64.9 / 75.3 ps | 50.6 / 40.6 ps | 46.2 / 46.5 ps | |
| set and reset apart | 20.9% | 9.3% | 21.1% | 16.0% | 24.6% | 0.7% | 10% (plan) |
| slicer outputs left at the next edge | 0.2 mV | 0.6 mV | 1.6 mV | 7.2 mV | 0.1 mV | 0.4 mV | |
| peak of the losing slicer output | 8.7 mV | 22.9 mV | 6.2 mV | 14.9 mV | 13.7 mV | 71.5 mV | |
| threshold before trim, even and odd | -8.4 / -8.4 mV | -9.7 / -9.1 mV | -7.8 / -7.8 mV | -9.1 / -9.1 mV | -9.1 / -9.1 mV | -9.7 / -9.7 mV | |

The same run found no DRC violation in Magic's full rules or the kit's KLayout deck, matched 54 devices and 9 ports in LVS, caught the planted missing via by LVS, and ended in `SIGNOFF PASS`. It took 64 s of user CPU time (`/usr/bin/time`), against 9.4 CPU minutes for the configuration's former 30-sample slicer row.

The latch's set and reset stay within 10% of each other at tt and 25 C (57.8 and 54.1 ps, 6.9%, with a latency of 253.1 ps, from `signoff sim signoff/slicer_pair.toml decision_latency --corner tt --at temp=25` on commit fc8c025) and at ff and 125 C, but not at the cold corners, where the PMOS set slows, or at ss and 125 C, where the NMOS reset slows. Keepers of 0.5 um length moved the reset and not the set in a schematic run with the extraction's wiring added as capacitors, so the spread comes from the drivers themselves. The falling output, which passes the extra inverter, sets the latency at every corner.

### 4.3 Offset and 10 mV decision

The lane configuration's slicer bench gave the figures in this table on the pair of commit fc8c025 (extracted).

| figure | value | limit | run |
|---|---|---|---|
| offset after trim, worse slicer, worst of 30 mismatch samples, tt | 4.79 mV, trim codes 24 to 39 | at most 15 mV | `signoff sim signoff/lane.toml slicer --corner tt --out build/pair_slicer` |
| offset before and after trim, worse slicer, nominal devices, ss | 7.29 / 3.46 mV, trim code 31 | | `signoff sim signoff/lane.toml slicer --corner ss --samples 0` |
| decision time for 10 mV, slower slicer, ss | 260 ps | 200 ps (plan) | same run |

The decision latency bench finds both slicer outputs within 7.2 mV of ground at every clock edge at every corner (section 4.2), so the slicer keeps no memory of its last bit.

