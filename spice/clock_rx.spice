* -----------------------------------------------------------------------------
* clock_rx.spice    AC-coupled forwarded clock receiver and spine driver
* -----------------------------------------------------------------------------

.subckt clock_rx pad clk vdd vss

* -----------------------------------------------------------------------------
* Input coupling and self bias
* -----------------------------------------------------------------------------

* 512 fF keeps the loss to the first gate under 5 %
xcouple   pad   in    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* About 50 kohm. With the stage gain it gives a bias time constant near 10 ns,
* short against the 200 ns allowed for start-up and long against a half period.
xbias     in    amp   vss   sky130_fd_pr__res_high_po w=0.35 l=53

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------

* Both stages have the same p to n ratio, so the second switches at the bias
* point that the feedback sets for the first and the duty cycle is kept.
xamp_p    amp   in    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16  pd=8.58  ps=8.58
xamp_n    amp   in    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58  pd=4.58  ps=4.58

xgain_p   gain  amp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16  pd=8.58  ps=8.58
xgain_n   gain  amp   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58  pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Buffers
* -----------------------------------------------------------------------------

xbuf_p    buf   gain  vdd   vdd   sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 ad=1.74   as=1.74  pd=12.58 ps=12.58
xbuf_n    buf   gain  vss   vss   sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87  pd=6.58  ps=6.58

* Spine driver for about 130 fF of wire and 16 stage inputs. Its p to n ratio
* is trimmed on the settled clock, about 30 ns after start, for the slicer
* clocks' duty cycle over the corners.
xdrv_p    clk   buf   vdd   vdd   sky130_fd_pr__pfet_01v8 w=17.8 l=0.15 nf=2 ad=2.581  as=5.162 pd=18.38 ps=36.76
xdrv_n    clk   buf   vss   vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16   as=2.32  pd=8.58  ps=17.16

.ends clock_rx
