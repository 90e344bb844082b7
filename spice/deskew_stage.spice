* -----------------------------------------------------------------------------
* deskew_stage.spice    Inverter with four switched load capacitors
* -----------------------------------------------------------------------------

.subckt deskew_stage in out code0 code1 code2 code3 vdd vss

* -----------------------------------------------------------------------------
* Inverter
* -----------------------------------------------------------------------------

* p to n of 2.5 keeps the duty-cycle drift along the chain small at every corner
xp      out   in     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
xn      out   in     vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Switched loads
* -----------------------------------------------------------------------------

* Each unit is a PMOS gate on the output whose source, drain and well form a
* floating node that an NMOS switch grounds. With the well at vss the device
* stays in accumulation over the whole swing, so the capacitance is nearly
* linear and a unit delays the rising and falling output alike. An NMOS gate
* behind a series switch was tried first and slowed the rising edge about
* three times as much as the falling one. The well needs its own small n-well.
xswitch0 load0 code0 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch1 load1 code1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch2 load2 code2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xswitch3 load3 code3 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* 1 x 0.5 um of gate, about 11 ps a unit at tt
xcap0   load0 out    load0 load0 sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xcap1   load1 out    load1 load1 sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xcap2   load2 out    load2 load2 sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xcap3   load3 out    load3 load3 sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends deskew_stage
