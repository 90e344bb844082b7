* -----------------------------------------------------------------------------
* sr_latch.spice    NOR set-reset latch holding a slicer decision
* -----------------------------------------------------------------------------

.subckt sr_latch s r q vdd vss

* q side, NOR(r, qb)
* Series PMOS at 2 um give about the pull-up of the 0.84 um NMOS, so set and
* reset both finish within a few gate delays.
xnq1  q   r   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnq2  q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpq1  mq  r   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xpq2  q   qb  mq  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* qb side, NOR(s, q)
xnb1  qb  s   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb2  qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb1  mb  s   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xpb2  qb  q   mb  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends sr_latch
