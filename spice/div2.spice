* -----------------------------------------------------------------------------
* div2.spice    TSPC divide-by-two with reset
* -----------------------------------------------------------------------------

.subckt div2 clk rst q qb vdd vss


* -----------------------------------------------------------------------------
* TSPC stages
* -----------------------------------------------------------------------------
* input stage, transparent while clk is low
xp1     n1a    s3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three-high stack, half a period to settle
xp2     n1b    clk    n1a    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp3     n1     rst    n1b    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ opens the pull-up during reset
xn1     n1     s3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharged stage
xp4     n2     clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharges within half a period
xn2     n2     n1     n2a    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3     n2a    clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
xp5     s3     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives only the output buffers
xn4     s3     clk    s3a    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5     s3a    n2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset
* s3 is pulled low at once, because the dividers after the first see no clock
* edge while it is held in reset. n1 is held low so that n2 stays precharged
* and the output stage never fights the reset device.
xn6     n1     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn11    s3     rst    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
xp6     t1     s3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeps the dynamic node lightly loaded
xn7     t1     s3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7     q      t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ next divider and one mux stage
xn8     q      t1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp8     t2     t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn9     t2     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp9     qb     t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn10    qb     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends div2
