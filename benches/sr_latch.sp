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
ceven even vss 9f    $ two dff inputs and about 40 um of met2, as the odd output
codd  odd  vss 9f    $ two dff inputs and about 40 um of met2

.control
set num_threads=1
save vdd sclk sclkb even odd v(xdut.even_set) v(xdut.even_clear) v(xdut.odd_set) v(xdut.odd_clear)
+ v(xdut.xslicer_even_xp) v(xdut.xslicer_even_xn) v(xdut.xslicer_odd_xp) v(xdut.xslicer_odd_xn)
tran 1p 4.95n 0 1p
let half = v(vdd)[0]/2

* -----------------------------------------------------------------------------
* Set and reset, from the slicer decision to the latch output
* -----------------------------------------------------------------------------

* Both run from the winning cross-coupled node of the slicer through half
* supply to the latch output through half supply, so each includes the
* buffers on its path. The node names are those of the extracted pair. The
* set is read on the second decision of each slicer and the reset on the
* third.
let even_set_from   = 2n - 100p
let even_reset_from = 3n - 100p
let odd_set_from    = 2.5n - 100p
let odd_reset_from  = 3.5n - 100p

let t_node  = -1
let t_out   = -1
meas tran t_node when v(xdut.xslicer_even_xp)=$&half rise=1 td=$&even_set_from > /dev/null
meas tran t_out  when v(even)=$&half rise=1 td=$&even_set_from > /dev/null
if t_node < 0 or t_out < 0 or t_out lt t_node or t_out gt 2.5n
  echo "ERROR: even latch set not timed"
  quit 1
end
let set_even_ps = (t_out - t_node)*1e12
let even_set_at = t_out

let t_node  = -1
let t_out   = -1
meas tran t_node when v(xdut.xslicer_even_xn)=$&half rise=1 td=$&even_reset_from > /dev/null
meas tran t_out  when v(even)=$&half fall=1 td=$&even_reset_from > /dev/null
if t_node < 0 or t_out < 0 or t_out lt t_node or t_out gt 3.5n
  echo "ERROR: even latch reset not timed"
  quit 1
end
let reset_even_ps = (t_out - t_node)*1e12
let even_clear_at = t_out

let t_node  = -1
let t_out   = -1
meas tran t_node when v(xdut.xslicer_odd_xp)=$&half rise=1 td=$&odd_set_from > /dev/null
meas tran t_out  when v(odd)=$&half rise=1 td=$&odd_set_from > /dev/null
if t_node < 0 or t_out < 0 or t_out lt t_node or t_out gt 3n
  echo "ERROR: odd latch set not timed"
  quit 1
end
let set_odd_ps = (t_out - t_node)*1e12
let odd_set_at = t_out

let t_node  = -1
let t_out   = -1
meas tran t_node when v(xdut.xslicer_odd_xn)=$&half rise=1 td=$&odd_reset_from > /dev/null
meas tran t_out  when v(odd)=$&half fall=1 td=$&odd_reset_from > /dev/null
if t_node < 0 or t_out < 0 or t_out lt t_node or t_out gt 4n
  echo "ERROR: odd latch reset not timed"
  quit 1
end
let reset_odd_ps = (t_out - t_node)*1e12
let odd_clear_at = t_out

* -----------------------------------------------------------------------------
* State held while the slicer resets
* -----------------------------------------------------------------------------

* Both slicer outputs fall while the slicer resets. At ss they are low only
* in the last 50 ps before its next clock edge, and the latch alone holds the
* decision there. Each state is judged from 200 ps after its edge to just
* before the next decision.
if even_set_at gt 2.79n or even_clear_at gt 3.79n or odd_set_at gt 3.29n or odd_clear_at gt 4.29n
  echo "ERROR: latch output too late to judge its hold"
  quit 1
end
let even_idle_set   = -1
let even_idle_clear = -1
let odd_idle_set    = -1
let odd_idle_clear  = -1
let even_held       = -1
let even_clear      = -1
let odd_held        = -1
let odd_clear       = -1
meas tran even_idle_set   max v(xdut.even_set)   from=2.95n to=2.99n > /dev/null
meas tran even_idle_clear max v(xdut.even_clear) from=2.95n to=2.99n > /dev/null
meas tran odd_idle_set    max v(xdut.odd_set)    from=3.45n to=3.49n > /dev/null
meas tran odd_idle_clear  max v(xdut.odd_clear)  from=3.45n to=3.49n > /dev/null
let from = even_set_at + 200p
meas tran even_held  min v(even) from=$&from to=2.99n > /dev/null
let from = even_clear_at + 200p
meas tran even_clear max v(even) from=$&from to=3.99n > /dev/null
let from = odd_set_at + 200p
meas tran odd_held   min v(odd)  from=$&from to=3.49n > /dev/null
let from = odd_clear_at + 200p
meas tran odd_clear  max v(odd)  from=$&from to=4.49n > /dev/null
if even_idle_set < -0.5 or even_idle_clear < -0.5 or odd_idle_set < -0.5 or odd_idle_clear < -0.5
  echo "ERROR: slicer outputs not measured while the slicer resets"
  quit 1
end
if even_held < -0.5 or even_clear < -0.5 or odd_held < -0.5 or odd_clear < -0.5
  echo "ERROR: held latch state not measured"
  quit 1
end
let idle_limit = 0.1*v(vdd)[0]
if even_idle_set + even_idle_clear gt idle_limit or odd_idle_set + odd_idle_clear gt idle_limit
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

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let set_ps   = max(set_even_ps, set_odd_ps)
let reset_ps = max(reset_even_ps, reset_odd_ps)
let set_reset_mismatch_pct = 200*abs(set_ps - reset_ps)/(set_ps + reset_ps)
echo "set_even_ps = $&set_even_ps"
echo "set_odd_ps = $&set_odd_ps"
echo "reset_even_ps = $&reset_even_ps"
echo "reset_odd_ps = $&reset_odd_ps"
echo "set_ps = $&set_ps"
echo "reset_ps = $&reset_ps"
echo "set_reset_mismatch_pct = $&set_reset_mismatch_pct"
quit 0
.endc
.end
