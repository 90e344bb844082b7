* -----------------------------------------------------------------------------
* mux2_final.spice    2:1 output mux at 1 GHz
* -----------------------------------------------------------------------------

.subckt mux2_final a b clk clkb y vdd vss


* -----------------------------------------------------------------------------
* Mux, A while clk is high
* -----------------------------------------------------------------------------
* Clock devices sit at the rails and data devices at the output. An internal
* node then either follows n or is cut off from it, so the edges do not depend
* on the bit history and match those of the tied clock lane mux.

* A branch
xp2     na     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ P/N of 2.6 balances rise and fall
xp1     n      a      na     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn1     n      a      nb     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2     nb     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* B branch
xp4     nc     clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp3     n      b      nc     vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn3     n      b      nd     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4     nd     clkb   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Output taper into the driver
* -----------------------------------------------------------------------------
* Three stages, so y follows the selected input.
xp5     y1     n      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on n
xn5     y1     n      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6     y2     y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ fanout of about 3 per stage
xn6     y2     y1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp7     y      y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 85 fF of driver input
xn7     y      y2     vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mux2_final
