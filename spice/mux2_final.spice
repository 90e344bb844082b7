* -----------------------------------------------------------------------------
* mux2_final.spice    2:1 output mux at 1 GHz
* -----------------------------------------------------------------------------

.subckt mux2_final a b clk clkb y vdd vss


* -----------------------------------------------------------------------------
* Mux, A while clk is high
* -----------------------------------------------------------------------------
* A branch
xp1     na     a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2     n      clkb   na     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2     n      clk    nb     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1     nb     a      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* B branch
xp3     nc     b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4     n      clk    nc     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4     n      clkb   nd     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3     nd     b      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Output taper into the driver
* -----------------------------------------------------------------------------
* Three stages, so y follows the selected input. Each output of the four
* muxes sees the same driver load to keep their edges aligned.
xp5     y1     n      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5     y1     n      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6     y2     y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn6     y2     y1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp7     y      y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 85 fF of driver input
xn7     y      y2     vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mux2_final
