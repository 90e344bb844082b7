* -----------------------------------------------------------------------------
* slicer.spice    PMOS-input StrongARM comparator
* -----------------------------------------------------------------------------

.subckt slicer inp vref clk outp outn vdd vss

* Local clock inverter
* Sized so that clkb falls within about 25 ps at ss; it sets the clk pin load.
xckn  clkb clk  vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xckp  clkb clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* Tail
xtail tail clkb vdd  vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16

* Input pair
* The inp device charges the outn side, so outp wins when inp is above vref.
xinp  dn   inp  tail vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16
xinn  dp   vref tail vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16

* Regenerative latch
xcpp  outp outn dp   vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
xcpn  outn outp dn   vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
xcnp  outp outn vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
xcnn  outn outp vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* Reset to ground while clk is low
* The input-pair drains are cleared too, so no charge carries over to the next decision.
xrop  outp clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xron  outn clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdp  dp   clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdn  dn   clkb vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends slicer
