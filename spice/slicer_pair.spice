* -----------------------------------------------------------------------------
* slicer_pair.spice    Even and odd slicers with their decision latches
* -----------------------------------------------------------------------------

* Every device is drawn as single-finger units with their own diffusion, so nf
* counts the units and ad, as, pd and ps hold 0.29 um of diffusion each side.

.subckt slicer_pair inp vrefeven vrefodd sclk sclkb even odd vdd vss

xslicer_even  inp vrefeven sclk  even_set even_clear even_set_b even_clear_b vdd vss slicer
xslicer_odd   inp vrefodd  sclkb odd_set  odd_clear  odd_set_b  odd_clear_b  vdd vss slicer

xlatch_even   even_set_b even_clear even_set even_clear_b even vdd vss sr_latch
xlatch_odd    odd_set_b  odd_clear  odd_set  odd_clear_b  odd  vdd vss sr_latch

.ends slicer_pair

* -----------------------------------------------------------------------------
* PMOS-input StrongARM comparator
* -----------------------------------------------------------------------------

.subckt slicer inp vref clk outp outn bp bn vdd vss

* clock
* Three units each way. The low-Vt NMOS pulls clkb down and starts the
* evaluation; the wide PMOS raises clkb against its wiring within the reset.
xckn  clkb clk  vss  vss sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 nf=3 ad=2.175  as=2.175  pd=16.74 ps=16.74
xckp  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=7.5  l=0.15 nf=3 ad=2.175  as=2.175  pd=16.74 ps=16.74

* tail, on while clk is high
* Six 5 um units: with the drawn wiring on dp and dn a wider tail still
* shortened the decision at ss, by a few ps a unit width step.
xtail tail clkb vdd  vdd sky130_fd_pr__pfet_01v8     w=30   l=0.15 nf=6 ad=8.7    as=8.7    pd=63.48 ps=63.48

* input pair, the inp side charges dn and so pulls outn up
* Kept at 4 um because its gate charge kicks vref on the 1 pF decap by about
* 0.9 mV per um of width. Each side is two 2 um units of a common-centroid quad.
xinp  dn   inp  tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=1.16   as=1.16   pd=9.16  ps=9.16
xinn  dp   vref tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=1.16   as=1.16   pd=9.16  ps=9.16

* regenerative pair
* Low-Vt NMOS lower the common-mode step of xp and xn to about 0.78 V at ss,
* which leaves each device of the stack about 0.3 V of overdrive there. Wide
* PMOS units add gm against the wiring of xp and xn without adding units.
xcpp  xp   xn   dp   vdd sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=1.45   as=1.45   pd=11.16 ps=11.16
xcpn  xn   xp   dn   vdd sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=1.45   as=1.45   pd=11.16 ps=11.16
xcnp  xp   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xcnn  xn   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

* reset to ground while clk is low
* xp and dp drain together through the cross-coupled PMOS, so both resets are
* wide. Narrower ones leave the outputs high at the next edge once the drawn
* wiring is on these nodes, and the slicer then remembers its last bit.
xrxp  xp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrxn  xn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrdp  dp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdn  dn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output buffers
* Inverters keep the common-mode step and the latch state off the core.
* Driving the latch from xp and xn directly gave the slicer hysteresis at ss,
* because the latch inputs load xp and xn differently in each state. The first
* inverter drives the latch's pull-up and the second its pull-down, so a rising
* output passes one stage and a falling output two. Both are skewed for the
* decision edge (strong low-Vt xb1, strong PMOS xb4), and the reset-direction
* devices xb2 and xb3 are 0.84 um so that bp and outp recover before the next
* edge. xb4 drives only one latch NMOS.
xb1p  bp   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb2p  bp   xp   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb3p  outp bp   vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb4p  outp bp   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xb1n  bn   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb2n  bn   xn   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb3n  outn bn   vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xb4n  outn bn   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

.ends slicer

* -----------------------------------------------------------------------------
* One-stage decision latch
* -----------------------------------------------------------------------------

.subckt sr_latch set_b clear set clear_b q vdd vss

* drivers
* q rises through its PMOS as soon as the first buffer falls, and falls
* through its NMOS from the second buffer of the other side. qb is the mirror
* image, so both sides of the slicer carry the same load.
xpq   q   set_b   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
xnq   q   clear   vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78
xpb   qb  clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
xnb   qb  set     vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78

* keepers, minimum width so that every driver overpowers them
xkpq  q   qb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknq  q   qb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkpb  qb  q       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknb  qb  q       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sr_latch
