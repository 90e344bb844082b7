* sr_latch.sp    set, reset and hold of the decision latch

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vss   vss 0 0

* slicer-like pulses: s at 1 ns, r at 3 ns, both low between
vs    sdrv 0 pwl(0 0 1n 0 1.05n {vdd} 1.4n {vdd} 1.45n 0)
vr    rdrv 0 pwl(0 0 3n 0 3.05n {vdd} 3.4n {vdd} 3.45n 0)
rs    sdrv s 500
rr    rdrv r 500

* -----------------------------------------------------------------------------
* Latch and its load
* -----------------------------------------------------------------------------

xdut  s r q vdd vss sr_latch
* next stage is a dff data input, estimated at 3 fF
cload q vss 3f

.ic v(xdut.qb)={vdd}

.control
set num_threads=1
tran 1p 6n 0 1p

* first sample past half supply, 1 ps grid
let half   = v(vdd)[0]/2
let never  = 1e3
let t_s    = vecmin(time + never*(v(s) lt half))
let t_set  = vecmin(time + never*(v(q) lt half))
let t_r    = vecmin(time + never*((v(r) lt half) + (time lt 2n)))
let t_clr  = vecmin(time + never*((v(q) gt half) + (time lt 2n)))
if t_set gt 1 or t_clr gt 1 or t_s gt 1 or t_r gt 1
  echo "ERROR: latch edge not found"
  quit 1
end

* state held with both inputs low
let q_held  = vecmin(v(q) + never*((time lt 2.2n) + (time gt 2.9n)))
let q_clear = vecmax(v(q) - never*((time lt 4.2n) + (time gt 6n)))
if q_held lt 0.9*v(vdd)[0] or q_clear gt 0.1*v(vdd)[0]
  echo "ERROR: latch lost its state"
  quit 1
end

let set_ps   = (t_set - t_s)*1e12
let reset_ps = (t_clr - t_r)*1e12
echo "set_ps = $&set_ps"
echo "reset_ps = $&reset_ps"
quit 0
.endc
.end
