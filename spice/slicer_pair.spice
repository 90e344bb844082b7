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
* Six 5 um units feed the input pair and the cross-coupled PMOS together.
xtail tail clkb vdd  vdd sky130_fd_pr__pfet_01v8     w=30   l=0.15 nf=6 ad=8.7    as=8.7    pd=63.48 ps=63.48

* input pair, the inp side charges xn and so pulls outn up
* Kept at 4 um because its gate charge kicks vref on the 1 pF decap by about
* 0.9 mV per um of width. Each side is two 2 um units of a common-centroid quad.
xinp  xn   inp  tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=1.16   as=1.16   pd=9.16  ps=9.16
xinn  xp   vref tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=1.16   as=1.16   pd=9.16  ps=9.16

* regenerative pair
* The input pair drains straight onto xp and xn, and the cross-coupled PMOS
* hang from the tail beside it, so no path has more than three devices. With
* the PMOS in series under the input pair, both pairs were barely on at the
* common-mode step at ss, 1.71 V, -40 C, and the drawn pair took 603 ps from
* the clock edge to its latch output there. The low-Vt NMOS are 4 um: they
* hold the loser low against its input device and keep the common-mode step
* under the first inverters' threshold at ff, 125 C.
xcpp  xp   xn   tail vdd sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=1.45   as=1.45   pd=11.16 ps=11.16
xcpn  xn   xp   tail vdd sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=1.45   as=1.45   pd=11.16 ps=11.16
xcnp  xp   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xcnn  xn   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58

* reset to ground while clk is low
* Wide enough to clear xp and xn through their drawn wiring before the next
* edge, so that the slicer never remembers its last bit.
xrxp  xp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xrxn  xn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* output buffers
* Inverters keep the common-mode step and the latch state off the core.
* Driving the latch from xp and xn directly gave the slicer hysteresis at ss,
* because the latch inputs load xp and xn differently in each state. The first
* inverter drives the latch's pull-up and the second its pull-down, so a rising
* output passes one stage and a falling output two. The wide PMOS of the second
* inverter (xb4, 2.5 um) makes up most of that stage. xb1 is a strong low-Vt
* NMOS for the decision edge, and xb2 is 1.5 um so that the common-mode step
* stays under the first inverter's threshold and bp recovers against its load
* before the next edge. xb3 is 1.6 um so that outp falls
* against the latch NMOS before the next edge at ss, 125 C.
xb1p  bp   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb2p  bp   xp   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xb3p  outp bp   vss  vss sky130_fd_pr__nfet_01v8     w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78
xb4p  outp bp   vdd  vdd sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xb1n  bn   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xb2n  bn   xn   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xb3n  outn bn   vss  vss sky130_fd_pr__nfet_01v8     w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78
xb4n  outn bn   vdd  vdd sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58

.ends slicer

* -----------------------------------------------------------------------------
* One-stage decision latch
* -----------------------------------------------------------------------------

.subckt sr_latch set_b clear set clear_b q vdd vss

* drivers
* q rises through its PMOS as soon as the first buffer falls, and falls
* through its NMOS from the second buffer of the other side. qb is the mirror
* image, so both sides of the slicer carry the same load. The set path has one
* inverter less, so its PMOS is held to 3 um and the NMOS is 2.2 um. Set and
* reset then lie within 9% of each other from -40 to 125 C at every corner,
* where a 4 um PMOS and a 1.2 um NMOS left them up to 43% apart.
xpq   q   set_b   vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
xnq   q   clear   vss vss sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98 ps=4.98
xpb   qb  clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
xnb   qb  set     vss vss sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98 ps=4.98

* keepers, minimum width so that every driver overpowers them
xkpq  q   qb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknq  q   qb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkpb  qb  q       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknb  qb  q       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sr_latch
