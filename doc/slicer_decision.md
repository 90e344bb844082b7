# Slicer decision time

The slicer is a PMOS-input StrongARM: a clocked PMOS tail, a PMOS input pair, low-Vt cross-coupled PMOS whose sources are the input pair's drains, low-Vt cross-coupled NMOS to ground, xp and xn reset to ground and dp and dn equalised while the clock is low (section 6). Once a slicer has decided, no path from vdd to ground is left. The plan budgets the slicer to decide a 10 mV input in 200 ps at ss (ss devices, 1.71 V, 125 C, res and cap high), and the drawn pair to carry a decision from the clock edge to its latch output within 400 ps for 50 mV either side of the trimmed threshold at every corner and at both ends of the temperature range, drawing at most 20 uA over the rest of the evaluation. The StrongARM meets the latency at tt, at ff and at ss, 125 C but not at ss, 1.71 V, -40 C (437.0 ps), decides 10 mV in 390 ps at ss, and is still settling in the last 200 ps of its evaluation, so these three stand open in `signoff/pending` under their rows. Sections 1 to 3 record release 3's pair and its attempts at the 10 mV budget, section 4 the three-high core that replaced it for a while, whose input pair kept sourcing current into the losing side after every decision, and section 5 the StrongARM with all four inner nodes grounded in reset.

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

This section records the three-high core, which section 5 replaces. Its one-stage latch and output buffers are kept.

### 4.1 Design

The decision of release 3's pair took about 620 ps from the clock edge to the latch output at ss, 1.71 V, -40 C (design review, finding 15). Two changes bring it within the 400 ps of the pair's own row.

The NOR latch is replaced by one symmetric stage. The output q is pulled up by a 3 um PMOS whose gate is the first inverter after xp (the active-low set), and pulled down by a 2.2 um NMOS whose gate is the second inverter after xn (the active-high clear). qb is the mirror image, and 0.42 um cross-coupled inverters keep the state. A rising output thus passes one inverter after the core and a falling output two, against two inverters and two NOR stages before. The widths of the latch drivers and of the second inverters make up the extra inverter (section 4.4).

The latch alone brought the latency at ss, 1.71 V, -40 C only to 603 ps (decision latency bench, extracted, commit baccad6), because the core itself took 370 ps to bring the winning node to half supply in a hand run of the same extracted netlist. In the core of release 3 the cross-coupled PMOS stood in series under the input pair, so every path from vdd to ground held four devices, and at 1.71 V and -40 C the cross-coupled pairs were barely on at the common-mode step. The input pair now drains straight onto xp and xn, and the cross-coupled PMOS hang from the tail beside it, so no path holds more than three devices. The low-Vt NMOS pair is 4 um, which keeps the losing node near ground against its input device and holds the common-mode step below the first inverters' threshold. The nets dp and dn and their resets are gone.

The layout keeps its rows and mirror symmetry. The input quads' drains join xp and xn through met3 columns in the two channels between the quads and the core row, and the bridges over the core row land on columns 4.76 um either side of the axis, because the tail now reaches the channel below the core row. The pair takes 2042.2 um² (2124.4 before the redesign) and 365.1 fF of extracted wiring (368.5 before). Each cross-coupled node carries 14.1 fF, against 17.6 fF on xp and dp together before, the tail 27.4 fF and clkb 22.9 fF (extraction of `signoff run -j 2 signoff/slicer_pair.toml` on commit 12a77fb).

### 4.2 Decision latency

The pair's own row comes from the decision latency bench, which drives the extracted pair alone through inverters the size of the final slicer clock buffers, fed through 100 ohm with 50 ps edges, and loads it with the first-row flip-flops of both streams, the pattern divider on sclk and the replica's clock inverter on sclkb, as rx_data does since its retiming latch was taken out. The figures below were made while the even output still drove the retiming latch; the CI run of commit adfd67e, with the present loads, gives 185.7 to 328.0 ps (README, section 2.3). It first trims each slicer's Vref by seven bisection trials, then plays 50 mV either side of the trimmed threshold so that each latch output rises and falls. The latch's set delay runs from the winning cross-coupled node (xp) through half supply to the output through half supply, and its reset delay likewise from xn, so that both include the buffers on their path. The figures of `signoff run -j 2 signoff/slicer_pair.toml` on commit 12a77fb are given in this table (extracted).

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|
| clock edge to latch output, worst of rising and falling | 238.9 ps | 235.1 ps | 325.0 ps | 296.9 ps | 185.1 ps | 190.5 ps | at most 400 ps |
| rising output | 238.9 ps | 229.0 ps | 325.0 ps | 286.5 ps | 185.1 ps | 188.8 ps | |
| falling output | 232.5 ps | 235.1 ps | 311.7 ps | 296.9 ps | 179.4 ps | 190.5 ps | |
| latch set, reset, from the winning slicer node | 116.0 / 113.1 ps | 115.3 / 123.2 ps | 161.8 / 154.4 ps | 144.9 / 157.8 ps | 86.0 / 82.4 ps | 93.1 / 96.2 ps | |
| set and reset apart, difference over mean | 2.6% | 6.6% | 4.7% | 8.6% | 4.3% | 3.3% | 10% (plan) |
| slicer outputs left at the next edge | 0.2 mV | 0.7 mV | 1.9 mV | 6.6 mV | 0.1 mV | 0.4 mV | |
| peak of the losing slicer output | 7.8 mV | 20.7 mV | 5.6 mV | 13.3 mV | 11.8 mV | 73.4 mV | |
| threshold before trim, even and odd | -8.4 / -8.4 mV | -9.7 / -9.1 mV | -7.8 / -7.8 mV | -9.1 / -9.1 mV | -9.1 / -9.1 mV | -9.7 / -9.7 mV | |

The same run found no DRC violation in Magic's full rules or the kit's KLayout deck, matched 54 devices and 9 ports in LVS, caught the planted missing via by LVS, and ended in `SIGNOFF PASS`. It took 61 s of user CPU time (`/usr/bin/time`), against 9.4 CPU minutes for the configuration's former 30-sample slicer row.

Against the pair of commit afc4922, whose sign-off run gave 254.1, 257.4, 341.5, 327.3, 196.0 and 207.1 ps in the order of the table, the falling output is 17 to 30 ps earlier and the rising output 17 to 24 ps later. The worst latency is therefore 11 to 30 ps lower at every corner, and the rising and falling outputs lie within 14 ps of each other, against 28 to 62 ps before. A capture clock timed from a replica of this path sees both changes.

### 4.3 Offset and 10 mV decision

The lane configuration's slicer bench gave the figures in this table (extracted). The 30-sample run was made on the pair of commit fc8c025 and was not repeated, because the core and the first inverters, which alone load xp and xn, are the same in commit 12a77fb.

| figure | value | limit | run |
|---|---|---|---|
| offset after trim, worse slicer, worst of 30 mismatch samples, tt | 4.79 mV, trim codes 24 to 39 | at most 15 mV | `signoff sim signoff/lane.toml slicer --corner tt --out build/pair_slicer` |
| offset before and after trim, worse slicer, nominal devices, tt | 7.49 / 2.86 mV, trim code 31 | | `signoff sim signoff/lane.toml slicer --corner tt --samples 0`, commit 12a77fb |
| offset before and after trim, worse slicer, nominal devices, ss | 7.48 / 3.47 mV, trim code 31 | | `signoff sim signoff/lane.toml slicer --corner ss --samples 0`, commit 12a77fb |
| decision time for 10 mV, slower slicer, ss | 250 ps | 200 ps (plan) | same run |

The decision latency bench finds both slicer outputs within 6.6 mV of ground at every clock edge at every corner (section 4.2), so the slicer keeps no memory of its last bit.

### 4.4 Set and reset of the latch

The plan holds the latch's set and reset within 10% of each other. The sr_latch bench of the lane configuration times both from the winning cross-coupled node of the slicer through half supply to the latch output through half supply, on both edges of both latches of the extracted pair, with the line at the full eye. The mismatch is the difference of the worse set and the worse reset over their mean. The set passes the first inverter and the latch PMOS, and the reset the first and second inverters and the latch NMOS, so the reset carries one stage more and no choice of gates removes it: a PMOS needs a falling gate and an NMOS a rising one, and only the inverters lie between the core and the latch. The widths therefore make up that stage. The figures of `signoff sim signoff/lane.toml sr_latch --corner X --at temp=T` on commit 0881a82, whose pair is that of 12a77fb, are given in this table (extracted).

| corner | -40 C set / reset | -40 C apart | 125 C set / reset | 125 C apart |
|---|---|---|---|---|
| tt | 112.9 / 106.7 ps | 5.7% | 108.7 / 114.7 ps | 5.4% |
| ss | 155.6 / 143.4 ps | 8.1% | 135.9 / 145.1 ps | 6.6% |
| ff | 86.9 / 82.2 ps | 5.5% | 90.2 / 92.6 ps | 2.6% |

At tt and 25 C they are 109.4 and 108.8 ps (0.6%). The set, which ends in the latch PMOS, is the slower path at -40 C (by up to 8.1%), and the reset, which ends in the NMOS, at 125 C (by up to 6.6%). Timed the same way, the pair of commit afc4922 (latch PMOS 4 um, NMOS 1.2 um, second inverters 1.5 um PMOS and 1.2 um NMOS) left the set 28 to 43% ahead of the reset: 94.6 / 129.1 ps at tt and -40 C, 114.4 / 176.7 ps at ss and 125 C (same bench on commit 731336f).

The attempts are given in this table. Each is a set of widths applied to both the schematic and the layout script, redrawn and extracted, and run by the sr_latch bench at tt, ss and ff at -40 and 125 C; those kept as candidates also ran the decision latency bench at the same six points. The runs are `signoff sim signoff/lane.toml sr_latch --corner X --at temp=T` and `signoff sim signoff/slicer_pair.toml decision_latency --corner X --at temp=T` on commit 731336f with the widths shown (not committed). Widths are given as latch PMOS, latch NMOS, second inverter PMOS and NMOS, in um.

| No. | What was tried | Widths | Set and reset apart, range over the six points | Worst latency, outputs left at the edge at ss 125 C |
|---|---|---|---|---|
| 0 | pair of commit afc4922 | 4, 1.2, 1.5, 1.2 | 27.9 to 42.8% | 341.5 ps, 7.2 mV |
| 1 | slow the set with a narrower latch PMOS | 2.5, 1.2, 1.5, 1.2 | 2.7 to 20.3% (ss 125 C) | not run |
| 2 | speed the reset with a wider latch NMOS and second inverter PMOS | 4, 2, 2.5, 1.2 | 6.8 to 21.7% (ff 125 C) | not run |
| 2 | same, wider still | 4, 3, 3.5, 1.2 | 0.7 to 7.0% | 311.6 ps, 269.9 mV |
| 2 | same, with a wider second inverter NMOS | 4, 3, 3.5, 2.2 | 1.0 to 8.9% | 315.9 ps, 21.9 mV |
| 3 | both | 3, 2, 2.5, 1.2 | 3.3 to 7.8% | not run |
| 3 | both, with a narrower latch PMOS | 2, 2, 2.5, 1.2 | 11.0 to 25.6%, set now slower (ss -40 C) | not run |
| 3 | both | 3, 1.6, 2.5, 1.2 | 1.0 to 12.6% (ss 125 C) | not run |
| 3 | both | 3, 2.5, 3, 1.2 | 0.2 to 13.7% (ss -40 C) | not run |
| 3 | both | 3.5, 2.5, 3, 1.2 | 2.1 to 7.1% | 315.3 ps, 83.8 mV |
| 3 | both | 3.5, 2.5, 3, 1.8 | 0.9 to 8.5% | 318.2 ps, 11.9 mV |
| 3 | both | 3, 2, 2.5, 1.6 | 4.1 to 8.5% | 324.4 ps, 6.1 mV |
| 3 | both, kept | 3, 2.2, 2.5, 1.6 | 2.6 to 8.1% | 325.0 ps, 6.6 mV |

A wider latch NMOS loads the second inverter, whose 1.2 um NMOS must pull outp and outn back down while the slicer resets. With latch NMOS of 2.5 and 3 um, and second inverter PMOS of 3 and 3.5 um, it left 84 and 270 mV on them at the next edge at ss and 125 C, so the second inverters' NMOS went to 1.6 um. Two candidates leave the outputs no higher at the next edge than the pair of commit afc4922, and the one kept has the smaller spread over temperature (8.1% against 8.5%).

## 5. StrongARM core restored

This section records the StrongARM with dp, dn, xp and xn grounded in reset, which section 6 replaces. Its clock inverter, tail, cross-coupled pairs, second inverters and latch are kept.

### 5.1 Design

In the three-high core of section 4 the input pair drained straight onto xp and xn. After a decision the losing side's input PMOS, whose gate sits near 0.17 V, kept sourcing current into its cross-coupled NMOS for the rest of the evaluation, and with no gain ahead of the regenerative pair its mismatch referred to the input almost whole. The input pair now drains onto dp and dn, and the cross-coupled PMOS stand between those nodes and xp and xn. Once xp has won, the PMOS that feeds xn has its gate at vdd and the NMOS under xp has its gate at ground. While the clock is low, NMOS switches hold dp, dn, xp and xn at ground and the tail is off.

The core's devices are given in this table. The buffers and the decision latch are those of section 4.

| device | flavour | width, length (um) | units | reason |
|---|---|---|---|---|
| clock inverter NMOS | low-Vt | 10, 0.15 | 4 | pulls clkb down and starts the evaluation |
| clock inverter PMOS | standard | 7.5, 0.15 | 3 | raises clkb against its wiring within the reset |
| tail | standard | 30, 0.15 | 6 | |
| input pair, each side | standard | 4.5, 0.15 | 2 | sets how fast dp and dn rise; held by its kickback on vref |
| cross-coupled PMOS, each | low-Vt | 6, 0.35 | 2 | the kit's shortest low-Vt PMOS; standard PMOS cost 40 ps at ss, 1.71 V, -40 C |
| cross-coupled NMOS, each | low-Vt | 2, 0.15 | 1 | at 1 um the losing side's inverters switched at ff, 125 C |
| xp and xn resets | standard | 2, 0.15 | 1 | clear the tail's charge before the next edge |
| dp and dn resets | standard | 1, 0.15 | 1 | as above |

The sizes were chosen on the schematic with the earlier extraction's wiring added as capacitors (9 fF on each of xp and xn, 9.5 fF on dp and dn, 27 fF on the tail, 23 fF on clkb), in the decision latency bench of an exploration configuration (`build/hp_design/design.toml`, not committed). The drawn pair then put 9.2 and 9.1 fF on xp and xn, 9.6 fF on each of dp and dn, 19.9 fF on the tail and 25.1 fF on clkb.

The kickback of the input pair on vref was judged on the drawn pair by the block budgets' vref_tapmux bench (`signoff sim signoff/blocks.toml vref_tapmux --corner X`, commit fac21af) and is given in this table.

| input pair, each side | tt | ss | ff | limit |
|---|---|---|---|---|
| 5 um (commit 09d827e) | 4.95 mV | 4.85 mV | 5.24 mV | 5 mV (plan) |
| 4.5 um | 4.55 mV | 4.45 mV | 4.79 mV | |

In the StrongARM both dp and dn swing from ground to near vdd in every evaluation, so the same input pair kicks more than in section 4's core, which gave at most 3.97 mV.

### 5.2 Layout

The layout keeps the rows, the mirror symmetry and the common-centroid quads of section 4, now of 2.25 um units. Row four holds both cross-coupled pairs and all four resets, the cross-coupled PMOS are low-Vt units of 0.35 um whose diffusion contacts stand 0.32 um from the gate's centre, and row six takes a fourth clock NMOS. dp and dn leave the quads on met3 columns 0.68 um either side of the axis, dn on the left where its cross-coupled PMOS stand and dp on the right, and reach the channel below row four. xp and xn still change sides on their met4 bridges. The pair takes 2287.9 um² (2042.2 before) and 387.5 fF of extracted wiring (365.1 before). `signoff run -j 2 signoff/slicer_pair.toml` on commit fac21af found no DRC violation in Magic's full rules or the kit's KLayout deck, matched 67 devices and 9 ports in LVS, and caught the planted missing via on dn by LVS. The plot is `doc/img/slicer_pair_layout.png`.

### 5.3 Figures of the pair's rows

The pair's configuration gave the figures in this table (extracted, `signoff run -j 2 signoff/slicer_pair.toml`, commit fac21af). The current is the pair's mean supply current over the last 200 ps of a slicer's evaluation, up to where either clock starts to move, worst of every slot and both slicers.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|
| clock edge to latch output | 336.3 ps | 339.0 ps | 474.4 ps | 435.9 ps | 254.4 ps | 271.7 ps | at most 400 ps |
| current after the decision | 613.6 uA | 731.8 uA | 520.3 uA | 814.6 uA | 202.6 uA | 447.3 uA | at most 20 uA |
| peak of the losing slicer output | 5.8 mV | 14.7 mV | 4.6 mV | 9.6 mV | 9.2 mV | 67.3 mV | at most 150 mV |
| slicer outputs left at the next edge | 0.2 mV | 0.6 mV | 1.8 mV | 6.3 mV | 0.1 mV | 0.4 mV | at most 10 mV |

The latch's set and reset from the winning cross-coupled node lie within 8.5% of each other at these six points, and the sr_latch bench at tt gives 117.6 and 117.1 ps (0.5%, `signoff sim signoff/lane.toml sr_latch --corner tt`, commit fac21af). Run the same way on commit 8851ecc, the three-high core of section 4 read 659.5 uA at tt and -40 C and 757.4 uA at tt and 125 C on the current figure.

### 5.4 Current after the decision

The core no longer draws current once it has decided. In a hand run of the schematic at tt with sclk held high for 3 ns and the odd slicer in reset (exploration deck, not committed), the pair drew 0.017 uA between 2.7 and 2.9 ns after the edge, against 496 uA for the core of section 4. Over the bench's window, 270 to 470 ps after the edge, it still drew 66 uA there with no wiring, because the winning node approaches vdd through the tail, an input device and a cross-coupled PMOS in series. On the drawn pair the decision and the latch output themselves reach into the window, since the latency is 254 to 474 ps, so the row reads 203 to 815 uA. Meeting 20 uA needs the whole decision, latch included, to settle within about 250 ps of the edge at every corner.

### 5.5 Decision time at ss

At ss, 1.71 V, -40 C the core is slow for the reason given in section 4.1 for the four-high core: at the common-mode step both cross-coupled pairs are barely on. In the exploration configuration with the estimated wiring, clkb fell 32 ps after the clock edge, dp reached 0.5 V at 90 ps, xn reached 0.2 V at 164 ps, and xp and xn took from 196 to 297 ps to part from 0.1 to 0.3 V. The attempts are given in this table (schematic with the estimated wiring, exploration configuration, latency at ss, 1.71 V, -40 C).

| No. | What was tried | Latency |
|---|---|---|
| 1 | first sizing: 4 um input pair, three clock NMOS units, 2 um cross-coupled NMOS, 14 fF on xp and xn and 10 fF on dp and dn | 527.7 ps |
| 2 | the earlier extraction's 9 fF on xp and xn and 9.5 fF on dp and dn | 487.2 ps |
| 3 | as 2, with cross-coupled PMOS of standard Vt, 3 um and 0.15 um | 527.3 ps |
| 4 | as 2, with a 5 um input pair and a fourth clock NMOS unit | 449.9 ps |
| 5 | as 4, with a 6 um input pair | 430.2 ps, kickback 4.3 mV at ss on the schematic |
| 6 | as 4, with each cross-coupled PMOS's bulk on its own source and 4 fF of well on dp and dn | 445.8 ps |
| 7 | as 4, with the first inverters' low-Vt NMOS at 3 um | 437.9 ps, losing output 214.6 mV at ff, 125 C |
| 8 | as 7, with a 2 um first inverter PMOS, wider second inverters (2.2 and 3.5 um) and latch drivers (4 and 3 um) | 433.5 ps, latch set and reset 10.8% apart at ss, 125 C |
| 9 | as 4, with a 0.42 or 1 um PMOS from vdd to each output, gated by its first inverter | 452.8 and 456.7 ps, current after the decision higher |

The drawn pair, with the 4.5 um input pair that the kickback allows, takes 474.4 ps. The row of 400 ps and the plan's 10 mV decision at ss stay open.

### 5.6 Offset and 10 mV decision

The lane configuration's slicer bench gave the figures in this table (extracted, commit fac21af).

| figure | value | limit | run |
|---|---|---|---|
| offset after trim, worse slicer, worst of 30 mismatch samples, tt | 5.07 mV, trim codes 28 to 41 | at most 15 mV | `signoff sim -j 3 signoff/lane.toml slicer --corner tt`, 262 CPU seconds |
| offset before and after trim, worse slicer, nominal devices, tt | 9.74 / 1.88 mV, trim code 34 | | same run |
| decision time for 10 mV, slower slicer, tt | 319.1 ps | | same run |
| offset before and after trim, worse slicer, nominal devices, ss | 9.89 / 1.34 mV, trim code 34 | | `signoff sim signoff/lane.toml slicer --corner ss --samples 0`, 20 CPU seconds |
| decision time for 10 mV, slower slicer, ss | 415 ps | 200 ps (plan) | same run |

The trim codes of the 30 samples spread with a sigma of 2.1 codes (even) and 3.3 codes (odd) about code 34, well inside the ladder's 64 codes. The 10 mV decision at ss is now a row of the lane configuration (`slicer_decision_10mv`, ss only), which costs one nominal run of the slicer bench, about 20 CPU seconds. At the crossings, the slicer bench gave 415 ps at ss with res and cap low, 289.1 ps at ff, 1.71 V, 125 C and 242.4 ps at ff with res and cap high; at ss, 1.71 V, -40 C it stopped with a wrong decision 10 mV below its threshold, because decisions near the threshold there outlast the 450 ps that it reads (`signoff sim -j 2 corners/crossed.toml slicer --samples 0`, commit fac21af).

The model bench's block runs measure the StrongARM's threshold 9.9 to 10.5 mV below its tap at tt, where the three-high core's lay 6 to 7 mV above it, so the slow ramp through the tap now starts 25 mV below it and runs 32 cycles. With that, `signoff sim signoff/lane.toml model --corner tt` on commit fac21af measured an aperture of 98.0 ps (75.6 ps in the parameter files of `tb/params`), trained the 16 bits in 21.46 us at deskew code 64 and Vref codes 35 and 35, and gave a model eye of 296.2 mV and 0.930 UI.

## 6. Equalised StrongARM

### 6.1 Design

The core of section 5 is kept with the changes given in this table. While the clock is low, dp and dn are now joined by one PMOS on clk instead of being grounded. They keep the tail's charge from the evaluation before and, after the half-period reset, sit near the cross-coupled PMOS's threshold (about 0.8 V at ss, 1.71 V, -40 C in the schematic), so xp and xn start to rise as soon as the tail conducts. That charge drains through the cross-coupled PMOS into xp and xn during the reset, which needs wider xp and xn resets.

| device | section 5 | now | reason |
|---|---|---|---|
| dp and dn resets to ground | 1 um NMOS each | removed | |
| dp to dn equaliser | none | 2.4 um PMOS, gate on clk | takes a dummy's place in the input quad |
| xp and xn resets | 2 um | 2.75 um | at 2.5 um the drawn pair left 14.5 mV on the slicer outputs at ss, 125 C |
| input pair, each side | two 2.25 um units | two 2.4 um units | held by the kickback on vref (section 6.3) |
| first inverter NMOS, low-Vt | 2 um | 2.5 um | |
| first inverter PMOS | 1.5 um | 1.8 um | holds the threshold above the losing side's common-mode step at ff, 125 C |

The level of dp and dn in reset is set by the tail's charge and by leakage, not by a switch. In steady clocking it is the same every cycle, but the first evaluation after a long stop of the clock starts from other levels. From the operating point at tt, where dp and dn sit at 0.20 and 0.22 V and the tail at 0.50 V, the losing side's xp rose to 0.69 V before it fell back (schematic, hand run), and in the model bench's slow ramp that first evaluation fired both outputs of the even slicer. A decision after a clock stop is therefore not to be trusted. The lane's training starts long after the forwarded clock, so no decision that matters is affected, and the model bench's ramp now runs its clocks for two cycles before it reads any decision.

### 6.2 Attempts

The sizings tried are given in this table, with the decision latency at ss, 1.71 V, -40 C (schematic with the estimated wiring of section 5.1 and a 4.5 um input pair unless noted, decision latency bench through an exploration configuration, `build/lx/design.toml`, not committed, on commit 99a09b0). Rows 3 to 11 change row 2, and rows 13 to 17 change row 12 unless noted.

| No. | What was tried | Latency | Other figures |
|---|---|---|---|
| 1 | sizing of section 5, dp and dn grounded | 463.3 ps | |
| 2 | dp and dn joined by a 1 um NMOS on clkb instead | 427.6 ps | 44.5 mV left on the slicer outputs at ss, 125 C |
| 3 | PMOS equaliser on clk, 1 um or 2.25 um | 424.5 or 428.4 ps | |
| 4 | 6 um input pair | 400.4 ps | kickback 4.39 mV at ff against 3.20 mV at 4.5 um (schematic), about 6.5 mV drawn |
| 5 | 40 um tail | 421.6 ps | 26.3 mV left at ss, 125 C with the PMOS equaliser |
| 6 | six clock NMOS units | 421.4 ps | half as much again gate load on sclk |
| 7 | low-Vt cross-coupled PMOS of 4 or 8 um | 426.4 (5 um input pair) or 427.3 ps | |
| 8 | standard cross-coupled PMOS of 0.15 um, 6, 8 or 10 um | 454.1, 451.7 or 462.2 ps | |
| 9 | cross-coupled NMOS of 3 um | 436.4 ps | |
| 10 | each cross-coupled PMOS with its bulk on its own source | 407.4 ps | needs a well for each cross pair in row four, not drawn |
| 11 | 5 fF instead of 9 fF of wiring on xp and xn | 400.7 ps | 6.7 ps for each fF on both nodes |
| 12 | xp and xn resets of 2.5 um | 432.3 ps | 3.7 mV left at ss, 125 C |
| 13 | first inverter NMOS of 3 or 4 um | 419.7 or 413.0 ps | losing output 212.9 or 523.6 mV at ff, 125 C |
| 14 | the first inverters' PMOS replaced by cross-coupled PMOS of 1.5 um between bp and bn, with a 1 um PMOS on clk to raise each (row 2's resets) | 423.0 ps | losing output 79.7 mV at ff, 125 C, and 243.7 mV with a 3 um first NMOS |
| 15 | as 13 with 3 um, plus 1 um cross-coupled PMOS between bp and bn | 424.4 ps | 11.6 mV left at ss, 125 C |
| 16 | one inversion to the latch on both edges: q pulled down through an NMOS on xn into bn, second inverters at 0.42 um (row 2's resets) | 451.4 to 489.4 ps | set and reset up to 49.1% apart, up to 518 mV left at ss, 125 C |
| 17 | latch PMOS of 4 um and NMOS of 3 um (row 2's resets) | 422.9 ps | set and reset 16.8% apart at ss, 125 C with a 3 um first NMOS |
| 18 | PMOS equaliser of 2.25 um, 3 um resets, first inverter of 2.5 and 1.8 um | 429.3 ps | 398.6 ps at ss, 125 C, 1.6 mV left there, losing output 37.3 mV at ff, 125 C |
| 19 | as 18 with a low-Vt second inverter PMOS of 2.5 or 3.5 um | 433.3 or 434.9 ps | |
| 20 | as 18 with 2.5 um resets (425.8 ps) and cross-coupled NMOS of 1.5 or 2.5 um | 421.4 or 429.3 ps | 1.5 um: losing output 100.0 mV at ff, 125 C |

Row 18 was drawn, and the input pair and the xp and xn resets were then set on the drawn pair (sections 6.3 and 6.4). Rows 4, 10 and 11 are the only changes worth 20 ps or more, and each is held by something outside the sizing: the kickback, a well for each cross pair, and wiring that the rows of section 5.2 already keep short. The regeneration from the common-mode step still sets the time: at ss, 1.71 V, -40 C xp and xn rise together to about 0.5 V by 180 ps after the edge, the losing node peaks at 0.6 V at 280 ps, xp crosses half supply at 276 ps and the latch output follows about 150 ps later (row 18, probed on the schematic).

### 6.3 Layout and kickback

The equaliser stands in the left dummy's slot of the input quad's lower row, so the quad keeps its surroundings, and the dp and dn resets have left row four. Its clock reaches it on a track of its own in the channel above that row. Most of the slicer clock's coupling to vref, however, lies between the clock's met3 column and vref's on the outer edge: with vref's column fixed, moving the clock's column from 3.3 um to 6 um away from it took the coupling from 0.64 to 0.46 fF, and 1.35 um away it was 1.06 fF (extraction only, working copy). vref's column now stands 4.5 um outside the outermost unit, 9 um from the clock's, which took the input pair back to 2.4 um units. The arrangements tried are given in this table (extracted, `signoff sim signoff/blocks.toml vref_tapmux --corner ff`, coupling from the extraction of `signoff run -j 4 signoff/slicer_pair.toml`; arrangements without a commit were run on a working copy and not kept).

| Arrangement | Coupling of sclk to vref | Kickback at ff | Commit |
|---|---|---|---|
| section 5, 4.5 um input pair, dp and dn grounded | 0.43 fF | 4.79 mV | fac21af |
| 4.5 um, clock track at the top of the channel | 1.14 fF | 5.73 mV | d46ab97 |
| 4.5 um, clock track at the bottom of the channel | 0.64 fF | 5.05 mV | |
| 4.5 um, equaliser in the quad's upper row beside an inp unit | 0.59 fF | 5.37 mV | |
| 4.5 um, 1 um NMOS equaliser on clkb in row four, dn and dp on separate tracks below it | 0.43 fF | 4.66 mV | |
| 4.2 um, clock track at the bottom of the channel | 0.64 fF | 4.79 mV | d3a0081 |
| 4.8 um, as above with the clock's and vref's columns 9 um apart | 0.31 fF | 4.81 mV | 77838d2 |

The NMOS equaliser in row four kept the clock away from vref but took 447.3 ps at ss, -40 C and 413.9 ps at ss, 125 C, let the losing output rise 109.6 mV at ff, 125 C and put the latch's set and reset 10.4% apart at ff, -40 C, so the PMOS equaliser was kept. On commit 77838d2 the kickback is 4.58, 4.50 and 4.81 mV at tt, ss and ff (`signoff sim signoff/blocks.toml vref_tapmux --corner X`).

The pair takes 2478.1 um² (2287.9 before) and 397.2 fF of extracted wiring. Extraction puts 9.3 and 9.2 fF on xp and xn, 8.6 and 9.1 fF on dp and dn, 20.4 fF on the tail, 24.5 fF on clkb and 10.2 fF on each slicer clock (9.1 fF before, for the equaliser's track). `signoff run -j 4 signoff/slicer_pair.toml` on commit 77838d2 found no DRC violation in Magic's full rules or the kit's KLayout deck, matched 65 devices and 9 ports in LVS, and caught the planted missing via on dn by LVS. The plot is `doc/img/slicer_pair_layout.png`.

### 6.4 Figures of the pair's rows

The pair's configuration gave the figures in this table (extracted, `signoff run -j 4 signoff/slicer_pair.toml`, commit 77838d2). The latch balance is judged by the block budgets' decision_latch_balance row on the same bench.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|
| clock edge to latch output | 311.5 ps | 309.9 ps | 437.0 ps | 398.8 ps | 234.7 ps | 246.5 ps | at most 400 ps |
| current after the decision | 604.1 uA | 725.9 uA | 648.7 uA | 878.2 uA | 176.0 uA | 384.9 uA | at most 20 uA |
| peak of the losing slicer output | 6.3 mV | 15.5 mV | 4.5 mV | 10.2 mV | 11.1 mV | 65.5 mV | at most 150 mV |
| slicer outputs left at the next edge | 0.3 mV | 0.7 mV | 1.4 mV | 5.9 mV | 0.3 mV | 0.6 mV | at most 10 mV |
| latch set and reset apart | 4.4% | 4.1% | 2.5% | 7.4% | 9.7% | 3.9% | at most 10% |

The latency improved by 37.4 ps at ss, -40 C and 37.1 ps at ss, 125 C against section 5.3, and the row stands open at ss, 1.71 V, -40 C alone. The latch's set is the slower edge at ff, -40 C (71 against 65 ps) and its reset at ss, 125 C (157 against 146 ps), so no change of the latch's ratio widens both margins. On commit d3a0081, with 2.1 um input units, 3 um resets and the columns 3.3 um apart, the same run gave 451.8 and 409.2 ps at ss and left at most 3.3 mV.

### 6.5 Current after the decision

The row reads the pair's mean current over the last 200 ps of a slicer's evaluation, so it needs the decision, the latch and the winning node's approach to vdd all settled within about 250 ps of the edge at every corner. Three attempts are given in this table.

| No. | What was tried | Current | Run |
|---|---|---|---|
| 1 | the faster core of section 6.1 | 176.0 uA at ff, -40 C, where the latch output settles 235 ps after the edge, to 878.2 uA at ss, 125 C | extracted, `signoff run -j 4 signoff/slicer_pair.toml`, commit 77838d2 |
| 2 | row 14 of section 6.2, a regenerative first stage that switches on the difference of xp and xn | 581.5 uA at ss, -40 C and 357.8 uA at ff, 125 C, against 583.8 and 399.5 uA without it | schematic with estimated wiring, exploration configuration of section 6.2 |
| 3 | row 16 of section 6.2, one inversion to the latch on both edges | 419.7 to 477.1 uA at ss, -40 C, with the decision 24 to 62 ps later | same |

Even at ff, -40 C, where the decision is over by 235 ps, the pair draws 176 uA in the window, because the winning node approaches vdd through the tail, an input device and a cross-coupled PMOS in series and still charges its load there. The row stays open.

### 6.6 Offset and 10 mV decision

The lane configuration's slicer bench gave the figures in this table (extracted, commit 77838d2).

| figure | value | limit | run |
|---|---|---|---|
| offset after trim, worse slicer, worst of 30 mismatch samples, tt | 5.94 mV, trim codes 29 to 39 | at most 15 mV | `signoff sim -j 3 signoff/lane.toml slicer --corner tt` |
| offset before and after trim, worse slicer, nominal devices, tt | 16.47 / 2.12 mV, trim code 35 | | same run |
| decision time for 10 mV, slower slicer, tt | 288.4 ps | | same run |
| offset before and after trim, worse slicer, nominal devices, ss | 10.29 / 1.16 mV, trim code 34 | | `signoff sim signoff/lane.toml slicer --corner ss --samples 0` |
| decision time for 10 mV, slower slicer, ss | 390 ps | 200 ps (plan) | same run |

The trim codes of the 30 samples spread with a sigma of 2.3 codes (even) and 2.2 codes (odd). The nominal threshold lies 5 to 7 mV further below its tap than in section 5, because the equaliser's wiring is not mirrored, and the trim takes it up. At the crossings the slicer bench gave 390 ps at ss with res and cap low, 269.2 ps at ff, 1.71 V, 125 C and 222.9 ps at ff with res and cap high, with nominal offsets before trim of up to 22.4 mV; at ss, 1.71 V, -40 C it stopped with "decision time not found", because a 10 mV decision there outlasts the 450 ps that it reads (`signoff sim -j 2 corners/crossed.toml slicer --samples 0`, commit 77838d2).

The model bench's slow ramp through the tap now starts 35 mV below it and runs 40 cycles, so that a threshold 22 mV below the tap still lies ten cycles in, and its clocks run two cycles before it reads a decision (section 6.1). With that, `signoff sim signoff/lane.toml model --corner tt` on commit 77838d2 measured offsets of -15.47 and -16.10 mV and an aperture of 91.3 ps, trained the 16 bits in 21.46 us at deskew code 65 and Vref codes 36 and 36, and gave a model eye of 296.0 mV and 0.930 UI. With the pair of commit d3a0081, `signoff sim signoff/lane.toml model --corner ff` on commit 3a98763 measured offsets of -19.24 and -19.87 mV and trained in 21.52 us.
