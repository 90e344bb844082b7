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
* Four low-Vt units pull clkb down and start the evaluation, and three PMOS
* units raise it against its wiring within the reset.
xckn  clkb clk  vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=4 ad=2.9    as=2.9    pd=22.32 ps=22.32
xckp  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=7.5  l=0.15 nf=3 ad=2.175  as=2.175  pd=16.74 ps=16.74

* tail, on while clk is high
xtail tail clkb vdd  vdd sky130_fd_pr__pfet_01v8     w=30   l=0.15 nf=6 ad=8.7    as=8.7    pd=63.48 ps=63.48

* input pair, the inp side charges dn and so pulls xn and outn up
* Each side is two 2.4 um units of a common-centroid quad. It sets how fast
* dp and dn reach the cross-coupled PMOS's threshold, but its gate charge
* kicks vref on the 1 pF decap, and so does the slicer clock's wiring. With
* vref's column 3.3 um from the clock's, 4.5 um kicked 5.05 mV at ff.
xinp  dn   inp  tail vdd sky130_fd_pr__pfet_01v8     w=4.8  l=0.15 nf=2 ad=1.392  as=1.392  pd=10.76 ps=10.76
xinn  dp   vref tail vdd sky130_fd_pr__pfet_01v8     w=4.8  l=0.15 nf=2 ad=1.392  as=1.392  pd=10.76 ps=10.76

* regenerative pair, stacked on the input pair's drains
* Once decided, the loser's PMOS has its gate at vdd and the winner's NMOS its
* gate at ground, so no path from vdd to ground is left. The PMOS are low-Vt
* at 0.35 um, the kit's shortest for that flavour, because their sources
* start from the equalised level of dp and dn, about 0.8 V at ss, -40 C.
* Standard PMOS made the decision 25 ps later at ss, 1.71 V, -40 C. The 2 um
* low-Vt NMOS keep the losing output's peak under the first inverters'
* threshold at ff, 125 C, where 1 um let both switch.
xcpp  xp   xn   dp   vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=2 ad=1.74   as=1.74   pd=13.16 ps=13.16
xcpn  xn   xp   dn   vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=2 ad=1.74   as=1.74   pd=13.16 ps=13.16
xcnp  xp   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xcnn  xn   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* resets while clk is low
* xp and xn go to ground. dp and dn are only equalised, so they keep the
* tail's charge and start the evaluation near the cross-coupled PMOS's
* threshold, which took 30 to 35 ps off the decision at ss against grounding
* them. That charge drains through the cross-coupled PMOS into xp and xn at
* every reset, so their resets are 2.75 um to clear it before the next edge.
* At 2.5 um the drawn pair left 14.5 mV on the outputs at ss, 125 C. The
* equaliser is a PMOS on clk because it stands in the input quad's row, where
* it replaces a dummy of the same size.
xrxp  xp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2.75 l=0.15 nf=1 ad=0.7975 as=0.7975 pd=6.08  ps=6.08
xrxn  xn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=2.75 l=0.15 nf=1 ad=0.7975 as=0.7975 pd=6.08  ps=6.08
xeq   dn   clk  dp   vdd sky130_fd_pr__pfet_01v8     w=2.4  l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38

* output buffers
* Inverters keep the common-mode step and the latch state off the core.
* Driving the latch from xp and xn directly gave the slicer hysteresis at ss,
* because the latch inputs load xp and xn differently in each state. The first
* inverter drives the latch's pull-up and the second its pull-down, so a rising
* output passes one stage and a falling output two. The wide PMOS of the second
* inverter (xb4, 2.5 um) makes up most of that stage. xb1 is a strong low-Vt
* NMOS for the decision edge, held to 2.5 um with a 1.8 um PMOS (xb2) so that
* the losing side's common-mode step stays under the first inverter's
* threshold at ff, 125 C, where 3 um let the losing output rise 213 mV.
* xb3 is 1.6 um so that outp falls against the latch NMOS before the next edge
* at ss, 125 C.
xb1p  bp   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xb2p  bp   xp   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.8  l=0.15 nf=1 ad=0.522  as=0.522  pd=4.18  ps=4.18
xb3p  outp bp   vss  vss sky130_fd_pr__nfet_01v8     w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78
xb4p  outp bp   vdd  vdd sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xb1n  bn   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xb2n  bn   xn   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.8  l=0.15 nf=1 ad=0.522  as=0.522  pd=4.18  ps=4.18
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
