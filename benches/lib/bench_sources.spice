* -----------------------------------------------------------------------------
* bench_sources.spice    Bench drivers around the lane's IP
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Logic-like buffer
* -----------------------------------------------------------------------------

* Two inverters give a source a CMOS gate's output impedance and edge, so a
* PWL behind it looks like a flip-flop or mux output of the same size.
.subckt bench_buffer in out vdd vss
xp1   mid  in   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xn1   mid  in   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xp2   out  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xn2   out  mid  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends bench_buffer

* -----------------------------------------------------------------------------
* Neighbour driver
* -----------------------------------------------------------------------------

* The neighbours' transmitters are bench drivers: a PWL source at the slice
* inverters' open-circuit level, with their edges and taps, behind the
* driver's own 32 leg resistors in parallel (400 ohm), into a TX pad.
.subckt bench_aggressor source pad vdd vss
xlegs  source pad vss sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
xpad   pad    vdd vss pad_esd
.ends bench_aggressor
