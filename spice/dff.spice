* -----------------------------------------------------------------------------
* dff.spice    Static rising-edge flip-flop, C2MOS master-slave
* -----------------------------------------------------------------------------

.subckt dff d clk q vdd vss

* -----------------------------------------------------------------------------
* Local clock
* -----------------------------------------------------------------------------

* one inverter load on the clock pin keeps the divider fan-out light
xckbp  ckb  clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xckbn  ckb  clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xckp   ck   ckb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xckn   ck   ckb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* -----------------------------------------------------------------------------
* Master, transparent while clk is low
* -----------------------------------------------------------------------------

* input clocked inverter
xmip1  mia  d    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xmip2  m1   ck   mia  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xmin2  m1   ckb  mib  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmin1  mib  d    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* storage inverter
xmsp   m2   m1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xmsn   m2   m1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* keeper, on while clk is high
xmkp1  mka  m2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2  m1   ckb  mka  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2  m1   ck   mkb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn1  mkb  m2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Slave, transparent while clk is high
* -----------------------------------------------------------------------------

* input clocked inverter, q is driven from s1 to save a stage
xsip1  sia  m2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xsip2  s1   ckb  sia  vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xsin2  s1   ck   sib  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsin1  sib  m2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* storage inverter
xssp   s2   s1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xssn   s2   s1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, on while clk is low
xskp1  ska  s2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp2  s1   ck   ska  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskn2  s1   ckb  skb  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskn1  skb  s2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------

* sized for about 10 fF of fan-out and wire
xqp    q    s1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xqn    q    s1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.ends dff
