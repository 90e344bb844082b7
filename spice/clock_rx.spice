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

* Trim legs beside the second stage, each the size of the stage. A higher trim
* voltage strengthens the pull-down and weakens the pull-up, which lowers the
* stage's switching point on the slow edges of amp and shortens the high time
* of clk, by about 160 ps from 0.4 to 1.2 V at ss, 1.71 V and -40 C. The
* main devices always conduct, so no trim voltage can stop the clock.
xtrim_pd  gain  amp   trimp vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16  pd=8.58  ps=8.58
xtrim_pc  trimp trim  vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16  pd=8.58  ps=8.58
xtrim_nd  gain  amp   trimn vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58  pd=4.58  ps=4.58
xtrim_nc  trimn trim  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58  pd=4.58  ps=4.58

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

* -----------------------------------------------------------------------------
* Duty-cycle loop
* -----------------------------------------------------------------------------

* Half the spine's mean against a quarter of the supply. Both sit near 0.45 V,
* which leaves the PMOS pair and its tail headroom at ss, 1.71 V and -40 C.
* Two halves of about 20 kohm and 100 fF average over 1 ns, with about 0.2 V
* of ripple that the pair and the hold capacitor average out.
xsense_a  clk   sense vss   sky130_fd_pr__res_high_po w=0.35 l=21
xsense_b  sense vss   vss   sky130_fd_pr__res_high_po w=0.35 l=21
xsense_c  sense vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* four equal resistors of about 20 kohm, held by 100 fF
xquarter_a vdd   ref_a vss  sky130_fd_pr__res_high_po w=0.35 l=21
xquarter_b ref_a ref_b vss  sky130_fd_pr__res_high_po w=0.35 l=21
xquarter_c ref_b quarter vss sky130_fd_pr__res_high_po w=0.35 l=21
xquarter_d quarter vss vss  sky130_fd_pr__res_high_po w=0.35 l=21
xquarter_e quarter vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The pair's inputs both sit near a quarter of the supply, so a resistor
* serves as its tail. About 15 kohm gives about 30 uA at ss, 1.71 V and -40 C,
* enough to slew the trim voltage by 0.1 V a nanosecond.
xtail_r   vdd   tail  vss   sky130_fd_pr__res_high_po w=0.35 l=16

* Low-threshold PMOS pair, 32 um a side for its transconductance. Its 1 um
* length and the mirror's 2 um hold the offset to a few millivolts while the
* trim voltage moves between 0.5 and 1 V.
xpair_s   left  sense tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpair_h   trim  quarter tail vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmirror_l left  left  vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_r trim  left  vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The amplifier's output is the trim voltage. About 300 fF makes it the
* loop's dominant pole, below the 1 ns of the mean, and the loop settles
* within about 35 ns of start at ss, 1.71 V and -40 C.
xhold     trim  vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends clock_rx
