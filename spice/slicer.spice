* -----------------------------------------------------------------------------
* slicer.spice    PMOS-input StrongARM comparator
* -----------------------------------------------------------------------------

.subckt slicer inp vref clk outp outn vdd vss

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------

xckn  clkb clk  vss  vss sky130_fd_pr__nfet_01v8     w=6    l=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
xckp  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------

* tail, on while clk is high
xtail tail clkb vdd  vdd sky130_fd_pr__pfet_01v8     w=24   l=0.15 nf=2 ad=3.48   as=6.96   pd=24.58 ps=49.16

* input pair, the inp side charges dn and so pulls outn up
* Kept at 4 um because its gate charge kicks vref on the 1 pF decap by about
* 0.9 mV per um of width.
xinp  dn   inp  tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16
xinn  dp   vref tail vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16

* regenerative pair
* Low-Vt NMOS lower the common-mode step of xp and xn to about 0.74 V, which
* keeps it clear of the output buffer threshold at every corner.
xcpp  xp   xn   dp   vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xcpn  xn   xp   dn   vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xcnp  xp   xn   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xcnn  xn   xp   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

* reset to ground while clk is low
xrxp  xp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrxn  xn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdp  dp   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdn  dn   clkb vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------

* Two inverters per side keep the common-mode step and the latch state off
* the core. Driving the sr_latch directly gave the slicer hysteresis at ss,
* because the latch inputs load xp and xn differently in each state.
xb1p  bp   xp   vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78  ps=1.78
xb2p  bp   xp   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98
xb3p  outp bp   vss  vss sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
xb4p  outp bp   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78
xb1n  bn   xn   vss  vss sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78  ps=1.78
xb2n  bn   xn   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98
xb3n  outn bn   vss  vss sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18
xb4n  outn bn   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.6  l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78

.ends slicer
