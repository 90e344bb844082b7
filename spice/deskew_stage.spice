* -----------------------------------------------------------------------------
* deskew_stage.spice    Inverter with sixteen thermometer-switched loads
* -----------------------------------------------------------------------------

.subckt deskew_stage in out
+ code0 code1 code2  code3  code4  code5  code6  code7
+ code8 code9 code10 code11 code12 code13 code14 code15
+ vdd vss

* -----------------------------------------------------------------------------
* Inverter
* -----------------------------------------------------------------------------

* p to n of 2 puts the rising and falling delays within a few ps of each other
xp      out  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn      out  in  vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Switched loads
* -----------------------------------------------------------------------------

xload0  out  code0   vss  deskew_stage_load
xload1  out  code1   vss  deskew_stage_load
xload2  out  code2   vss  deskew_stage_load
xload3  out  code3   vss  deskew_stage_load
xload4  out  code4   vss  deskew_stage_load
xload5  out  code5   vss  deskew_stage_load
xload6  out  code6   vss  deskew_stage_load
xload7  out  code7   vss  deskew_stage_load
xload8  out  code8   vss  deskew_stage_load
xload9  out  code9   vss  deskew_stage_load
xload10 out  code10  vss  deskew_stage_load
xload11 out  code11  vss  deskew_stage_load
xload12 out  code12  vss  deskew_stage_load
xload13 out  code13  vss  deskew_stage_load
xload14 out  code14  vss  deskew_stage_load
xload15 out  code15  vss  deskew_stage_load

.ends deskew_stage

* -----------------------------------------------------------------------------
* deskew_stage_load    NMOS switch and gate capacitor
* -----------------------------------------------------------------------------

* The switch passes only up to about vdd - vt, so the load acts harder on the
* rising edge than on the falling one. The chain pairs every loaded stage with
* a twin on the same code lines, which makes every step equal on both edges.
.subckt deskew_stage_load out code vss
xswitch out   code  load vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xcap    vss   load  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.5  nf=1 ad=0.174 as=0.174 pd=1.78  ps=1.78
.ends deskew_stage_load
