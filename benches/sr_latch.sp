sr_latch bench: set, reset and hold of the decision latches in the slicer pair
* -----------------------------------------------------------------------------
* sr_latch.sp    Set, reset and hold of the pair's decision latches
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vss   vss 0 0

* ladder tap through the tap switch, with the 1 pF decap of each selector
vvref       vref_source 0 {0.0944*vdd}
rvref_even  vref_source vrefeven 2k
rvref_odd   vref_source vrefodd  2k
cdecap_even vrefeven 0 1p
cdecap_odd  vrefodd  0 1p

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* 1 GHz clocks in antiphase from buffers of about 200 ohm
vclk   sclkd  0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vclkb  sclkbd 0 pulse(0 {vdd} 1.475n 50p 50p 450p 1n)
rclk   sclkd  sclk  200
rclkb  sclkbd sclkb 200

* Line at the full eye, 80 ohm. It moves midway between decisions, so each
* slicer decides 0, 1, 0, 1 from its first edge (even at 1, 2, 3 and 4 ns,
* odd 500 ps later), and each latch is reset, set, reset and set.
vline line 0 pwl(0 0 1.725n 0 1.775n {0.189*vdd} 2.725n {0.189*vdd} 2.775n 0
+ 3.725n 0 3.775n {0.189*vdd})
rline line inp 80

* -----------------------------------------------------------------------------
* Slicer pair and its loads
* -----------------------------------------------------------------------------

xdut  inp vrefeven vrefodd sclk sclkb even odd vdd vss slicer_pair

* next stages as in rx_data, estimated
ceven even vss 6f    $ retiming latch input and about 20 um of met1
codd  odd  vss 9f    $ two dff inputs and about 40 um of met2

.control
set num_threads=1
save vdd sclk sclkb even odd v(xdut.even_set) v(xdut.even_clear) v(xdut.odd_set) v(xdut.odd_clear)
tran 1p 4.95n 0 1p

* -----------------------------------------------------------------------------
* Set and reset, from the slicer output to the latch output
* -----------------------------------------------------------------------------

* First sample past half supply on a 1 ps grid, inside each decision's
* half period. The set is read on the second decision and the reset on the
* third.
let half  = v(vdd)[0]/2
let never = 1e3

let t_s      = vecmin(time + never*((v(xdut.even_set) lt half) + (time lt 2n) + (time gt 2.5n)))
let t_set    = vecmin(time + never*((v(even) lt half) + (time lt 2n) + (time gt 2.5n)))
let t_r      = vecmin(time + never*((v(xdut.even_clear) lt half) + (time lt 3n) + (time gt 3.5n)))
let t_clr    = vecmin(time + never*((v(even) gt half) + (time lt 3n) + (time gt 3.5n)))
let t_clock  = vecmin(time + never*((v(sclk) lt half) + (time lt 1.9n)))
let set_even_ps   = (t_set - t_s)*1e12
let reset_even_ps = (t_clr - t_r)*1e12
let clock_to_set_even_ps = (t_set - t_clock)*1e12
let even_set_at   = t_set
let even_clear_at = t_clr
if t_s gt 1 or t_set gt 1 or t_r gt 1 or t_clr gt 1 or t_clock gt 1
  echo "ERROR: even latch edge not found"
  quit 1
end

let t_s      = vecmin(time + never*((v(xdut.odd_set) lt half) + (time lt 2.5n) + (time gt 3n)))
let t_set    = vecmin(time + never*((v(odd) lt half) + (time lt 2.5n) + (time gt 3n)))
let t_r      = vecmin(time + never*((v(xdut.odd_clear) lt half) + (time lt 3.5n) + (time gt 4n)))
let t_clr    = vecmin(time + never*((v(odd) gt half) + (time lt 3.5n) + (time gt 4n)))
let t_clock  = vecmin(time + never*((v(sclkb) lt half) + (time lt 2.4n)))
let set_odd_ps   = (t_set - t_s)*1e12
let reset_odd_ps = (t_clr - t_r)*1e12
let clock_to_set_odd_ps = (t_set - t_clock)*1e12
let odd_set_at   = t_set
let odd_clear_at = t_clr
if t_s gt 1 or t_set gt 1 or t_r gt 1 or t_clr gt 1 or t_clock gt 1
  echo "ERROR: odd latch edge not found"
  quit 1
end

* -----------------------------------------------------------------------------
* State held while the slicer resets
* -----------------------------------------------------------------------------

* Both slicer outputs fall while the slicer resets. At ss they are low only
* in the last 50 ps before its next clock edge, and the latch alone holds the
* decision there. Each state is
* judged from 200 ps after its edge to just before the next decision.
let even_idle = vecmax((v(xdut.even_set) + v(xdut.even_clear))*(time gt 2.95n)*(time lt 2.99n))
let odd_idle  = vecmax((v(xdut.odd_set) + v(xdut.odd_clear))*(time gt 3.45n)*(time lt 3.49n))
let even_held  = vecmin(v(even) + never*((time lt even_set_at + 200p) + (time gt 2.99n)))
let even_clear = vecmax(v(even) - never*((time lt even_clear_at + 200p) + (time gt 3.99n)))
let odd_held   = vecmin(v(odd) + never*((time lt odd_set_at + 200p) + (time gt 3.49n)))
let odd_clear  = vecmax(v(odd) - never*((time lt odd_clear_at + 200p) + (time gt 4.49n)))
if even_set_at gt 2.79n or even_clear_at gt 3.79n or odd_set_at gt 3.29n or odd_clear_at gt 4.29n
  echo "ERROR: latch output too late to judge its hold"
  quit 1
end
if even_idle gt 0.1*v(vdd)[0] or odd_idle gt 0.1*v(vdd)[0]
  echo "ERROR: slicer outputs not low while the slicer resets"
  quit 1
end
if even_held lt 0.9*v(vdd)[0] or even_clear gt 0.1*v(vdd)[0]
  echo "ERROR: even latch lost its state"
  quit 1
end
if odd_held lt 0.9*v(vdd)[0] or odd_clear gt 0.1*v(vdd)[0]
  echo "ERROR: odd latch lost its state"
  quit 1
end

let set_ps   = max(set_even_ps, set_odd_ps)
let reset_ps = max(reset_even_ps, reset_odd_ps)
echo "set_even_ps = $&set_even_ps"
echo "set_odd_ps = $&set_odd_ps"
echo "reset_even_ps = $&reset_even_ps"
echo "reset_odd_ps = $&reset_odd_ps"
echo "clock_to_set_even_ps = $&clock_to_set_even_ps"
echo "clock_to_set_odd_ps = $&clock_to_set_odd_ps"
echo "set_ps = $&set_ps"
echo "reset_ps = $&reset_ps"
quit 0
.endc
.end
