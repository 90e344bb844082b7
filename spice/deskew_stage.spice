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

xp      out  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn      out  in  vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Switched loads
* -----------------------------------------------------------------------------

xload0  out  code0   vdd  vss  deskew_stage_load
xload1  out  code1   vdd  vss  deskew_stage_load
xload2  out  code2   vdd  vss  deskew_stage_load
xload3  out  code3   vdd  vss  deskew_stage_load
xload4  out  code4   vdd  vss  deskew_stage_load
xload5  out  code5   vdd  vss  deskew_stage_load
xload6  out  code6   vdd  vss  deskew_stage_load
xload7  out  code7   vdd  vss  deskew_stage_load
xload8  out  code8   vdd  vss  deskew_stage_load
xload9  out  code9   vdd  vss  deskew_stage_load
xload10 out  code10  vdd  vss  deskew_stage_load
xload11 out  code11  vdd  vss  deskew_stage_load
xload12 out  code12  vdd  vss  deskew_stage_load
xload13 out  code13  vdd  vss  deskew_stage_load
xload14 out  code14  vdd  vss  deskew_stage_load
xload15 out  code15  vdd  vss  deskew_stage_load

.ends deskew_stage

* -----------------------------------------------------------------------------
* deskew_stage_load    Transmission gate and symmetric gate capacitor
* -----------------------------------------------------------------------------

* A full transmission gate and a capacitor of one NMOS and one PMOS gate load
* the rising and the falling output alike. An NMOS switch alone passes only up
* to about vdd - vt, and the difference between the two edges added up along
* the chain until the clock pulse closed.
.subckt deskew_stage_load out code vdd vss
xinv_p  codeb code  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n  codeb code  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpass_n out   code  load vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
xpass_p out   codeb load vdd  sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 nf=1 ad=0.174  as=0.174  pd=1.78 ps=1.78

xcap_n  vss   load  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_p  vdd   load  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deskew_stage_load
