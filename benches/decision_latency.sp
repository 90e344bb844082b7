decision latency: clock edge to latch output of the slicer pair at 50 mV
* -----------------------------------------------------------------------------
* decision_latency.sp    Clock edge to latch output of the slicer pair
* -----------------------------------------------------------------------------

.param mid  = {0.0944*vdd}
.param high = {mid+0.05}
.param low  = {mid-0.05}

.csparam supply    = {vdd}
.csparam mid_level = {mid}

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

vsupply vdd      0 {vdd}
vpair   vdd_pair 0 {vdd}    $ the pair alone, for its current after the decision

* -----------------------------------------------------------------------------
* Slicer clocks
* -----------------------------------------------------------------------------

* Each clock comes through 100 ohm with 50 ps edges into an inverter the size
* of its final buffer in rx_clock. sclk rises near 0.5 ns and every 1 ns after,
* sclkb half a period later.
vclock_even  clock_even_source 0 pulse({vdd} 0 0.45n 50p 50p 450p 1n)
vclock_odd   clock_odd_source  0 pulse({vdd} 0 0.95n 50p 50p 450p 1n)
rclock_even  clock_even_source clock_even_in 100
rclock_odd   clock_odd_source  clock_odd_in  100

xbuffer_even_p  sclk  clock_even_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xbuffer_even_n  sclk  clock_even_in 0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbuffer_odd_p   sclkb clock_odd_in  vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbuffer_odd_n   sclkb clock_odd_in  0   0   sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58

cw_sclk   sclk  0 6f    $ about 60 um of met2 to the slicer pair
cw_sclkb  sclkb 0 6f    $ about 60 um of met2 to the slicer pair

* -----------------------------------------------------------------------------
* Input and references
* -----------------------------------------------------------------------------

* The line holds the mid level through the trim trials, to 3 ns. Then each
* slicer sees 50 mV either side of it, with every level set 250 ps before
* the edge that samples it: even H L H L H L from 3.5 ns, odd L L H H L L
* from 4 ns.
vdata  data_source 0 pwl(0 {mid} 3.225n {mid} 3.275n {high} 3.725n {high} 3.775n {low}
+ 5.225n {low} 5.275n {high} 6.225n {high} 6.275n {low} 6.725n {low} 6.775n {high}
+ 7.725n {high} 7.775n {low})

* 50 ohm line in parallel with the 100 ohm termination, into the pad
rdata  data_source inp 33
xpad   inp vdd 0 pad_esd

* ladder tap and tap switch, with the 1 pF decap of the tap multiplexer
vvref_even  vref_even_source 0 {mid}
vvref_odd   vref_odd_source  0 {mid}
rvref_even  vref_even_source vrefeven 2k
rvref_odd   vref_odd_source  vrefodd  2k
cdecap_even vrefeven 0 1p
cdecap_odd  vrefodd  0 1p

* -----------------------------------------------------------------------------
* Slicer pair and its next stages, as in rx_data
* -----------------------------------------------------------------------------

xdut  inp vrefeven vrefodd sclk sclkb even odd vdd_pair 0 slicer_pair

* The first-row flip-flops are clocked here from the pattern divider on sclk,
* which loads sclk as in rx_data; their inputs load even and odd alike.
xpattern       sclk  0     c500 c500b     vdd 0 div2
xfirst_even_a  even  c500  first_even_a   vdd 0 dff
xfirst_even_b  even  c500b first_even_b   vdd 0 dff
xfirst_odd_a   odd   c500  first_odd_a    vdd 0 dff
xfirst_odd_b   odd   c500b first_odd_b    vdd 0 dff
xrclk_p        rclk_b sclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrclk_n        rclk_b sclkb 0   0   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

cw_even       even       0 4f    $ about 40 um of met2 to the first demux row
cw_odd        odd        0 4f    $ about 40 um of met2 to the first demux row
cw_c500       c500       0 6f    $ about 60 um of met2
cw_c500b      c500b      0 6f    $ about 60 um of met2

.control
set num_threads=1
option method=gear
save sclk sclkb even odd vpair#branch v(xdut.even_set) v(xdut.even_clear) v(xdut.odd_set) v(xdut.odd_clear)
+ v(xdut.xslicer_even_xp) v(xdut.xslicer_even_xn) v(xdut.xslicer_odd_xp) v(xdut.xslicer_odd_xn)
let half = supply/2

* -----------------------------------------------------------------------------
* Trim
* -----------------------------------------------------------------------------

* Seven trials bisect each Vref for the level at which that slicer's held
* decision of the mid level turns, to 0.6 mV. The even latch is read 950 ps
* after its edge at 1.5 ns and the odd latch 950 ps after its edge at 2 ns.
let trim_low  = vector(2)
let trim_high = vector(2)
let trim_low[0]  = mid_level - 40m
let trim_low[1]  = mid_level - 40m
let trim_high[0] = mid_level + 40m
let trim_high[1] = mid_level + 40m
let trial = 0
while trial < 7
  let vref_even = (trim_low[0] + trim_high[0])/2
  let vref_odd  = (trim_low[1] + trim_high[1])/2
  alter vvref_even dc = $&vref_even
  alter vvref_odd  dc = $&vref_odd
  tran 1p 3n 0 10p
  let held_even = -1
  let held_odd  = -1
  meas tran held_even find v(even) at=2.45n > /dev/null
  meas tran held_odd  find v(odd)  at=2.95n > /dev/null
  if held_even < -0.5 or held_odd < -0.5
    echo "ERROR: held decision not measured in trim trial $&trial"
    quit 1
  end
  if held_even gt half
    let trim_low[0] = vref_even
  else
    let trim_high[0] = vref_even
  end
  if held_odd gt half
    let trim_low[1] = vref_odd
  else
    let trim_high[1] = vref_odd
  end
  destroy $curplot
  let trial = trial + 1
end
let vref_even = (trim_low[0] + trim_high[0])/2
let vref_odd  = (trim_low[1] + trim_high[1])/2
if abs(vref_even - mid_level) gt 39m or abs(vref_odd - mid_level) gt 39m
  echo "ERROR: a slicer threshold lies outside the trim range"
  quit 1
end
alter vvref_even dc = $&vref_even
alter vvref_odd  dc = $&vref_odd

tran 1p 9.95n 0 5p

* -----------------------------------------------------------------------------
* Decisions
* -----------------------------------------------------------------------------

* Slot j of each slicer: its edge, the level it must hold 950 ps later, and
* whether its latch output moves there (1 rises, 2 falls, 0 stays).
let edge_even  = vector(6)*1n + 3.5n
let edge_odd   = vector(6)*1n + 4n
let want_even  = vector(6)
let want_odd   = vector(6)
let move_even  = vector(6)
let move_odd   = vector(6)
compose want_even values 1 0 1 0 1 0
compose want_odd  values 0 0 1 1 0 0
compose move_even values 0 2 1 2 1 2
compose move_odd  values 0 0 1 0 2 0

let worst_rise = 0
let worst_fall = 0
let worst_set  = 0
let worst_reset = 0
let worst_glitch = 0
let worst_left   = 0
let worst_current = -1
let moves = 0
let side = 0
while side < 2
  if side eq 0
    let edges = edge_even
    let wants = want_even
    let steps = move_even
  else
    let edges = edge_odd
    let wants = want_odd
    let steps = move_odd
  end
  let slot = 0
  while slot < 6
    let at_edge = edges[slot]
    let start = at_edge - 200p
    let check = edges[slot] + 950p
    let level = -1
    if side eq 0
      meas tran level find v(even) at=$&check > /dev/null
    else
      meas tran level find v(odd) at=$&check > /dev/null
    end
    if level < -0.5
      echo "ERROR: latch output not measured"
      quit 1
    end
    if (level gt half) ne wants[slot]
      echo "ERROR: wrong decision of slicer $&side in slot $&slot"
      quit 1
    end

    * Both slicer outputs must be back low at the edge, and the losing one
    * must stay low through the decision. Slot 0 follows a decision on the
    * threshold itself, which may take longer than a period.
    if slot gt 0
      let left   = -1
      let other  = -1
      let glitch = -1
      if side eq 0
        meas tran left  find v(xdut.even_set)   at=$&at_edge > /dev/null
        meas tran other find v(xdut.even_clear) at=$&at_edge > /dev/null
        if wants[slot]
          meas tran glitch max v(xdut.even_clear) from=$&at_edge to=$&check > /dev/null
        else
          meas tran glitch max v(xdut.even_set)   from=$&at_edge to=$&check > /dev/null
        end
      else
        meas tran left  find v(xdut.odd_set)   at=$&at_edge > /dev/null
        meas tran other find v(xdut.odd_clear) at=$&at_edge > /dev/null
        if wants[slot]
          meas tran glitch max v(xdut.odd_clear) from=$&at_edge to=$&check > /dev/null
        else
          meas tran glitch max v(xdut.odd_set)   from=$&at_edge to=$&check > /dev/null
        end
      end
      if left < -0.5 or other < -0.5 or glitch < -0.5
        echo "ERROR: slicer outputs not measured"
        quit 1
      end
      let worst_left   = max(worst_left, max(left, other))
      let worst_glitch = max(worst_glitch, glitch)
    end

    * Current after the decision: the pair's mean supply current over the
    * last 200 ps of this slicer's evaluation. The window ends where either
    * clock starts to move (its own falls through 90% of the supply, the
    * other rises through 10%), so the other slicer is still in reset and its
    * clock inverter does not switch. Once the decision and the latch have
    * settled, what is left is the core's own current and leakage.
    let end_own   = -1
    let end_other = -1
    let low_edge  = 0.1*supply
    let high_edge = 0.9*supply
    if side eq 0
      meas tran end_own   when v(sclk)=$&high_edge fall=1 td=$&at_edge > /dev/null
      meas tran end_other when v(sclkb)=$&low_edge rise=1 td=$&at_edge > /dev/null
    else
      meas tran end_own   when v(sclkb)=$&high_edge fall=1 td=$&at_edge > /dev/null
      meas tran end_other when v(sclk)=$&low_edge rise=1 td=$&at_edge > /dev/null
    end
    if end_own < 0 or end_other < 0
      echo "ERROR: end of the evaluation of slicer $&side in slot $&slot not found"
      quit 1
    end
    let window_end   = min(end_own, end_other)
    let window_start = window_end - 200p
    if window_start lt at_edge + 200p
      echo "ERROR: evaluation of slicer $&side in slot $&slot shorter than 400 ps"
      quit 1
    end
    let charge = 1
    meas tran charge integ vpair#branch from=$&window_start to=$&window_end > /dev/null
    if charge gt 0.5
      echo "ERROR: supply current of slicer $&side in slot $&slot not measured"
      quit 1
    end
    let worst_current = max(worst_current, -charge/200p)

    * The latch and its buffers are timed from the winning cross-coupled
    * node, named as in the extracted pair, so set and reset compare alike.
    if steps[slot] ne 0
      let t_clock = -1
      let t_out   = -1
      let t_drive = -1
      if side eq 0
        meas tran t_clock when v(sclk)=$&half rise=1 td=$&start > /dev/null
      else
        meas tran t_clock when v(sclkb)=$&half rise=1 td=$&start > /dev/null
      end
      if t_clock < 0
        echo "ERROR: clock edge not found"
        quit 1
      end
      if side eq 0 and steps[slot] eq 1
        meas tran t_out   when v(even)=$&half rise=1 td=$&t_clock > /dev/null
        meas tran t_drive when v(xdut.xslicer_even_xp)=$&half rise=1 td=$&t_clock > /dev/null
      end
      if side eq 0 and steps[slot] eq 2
        meas tran t_out   when v(even)=$&half fall=1 td=$&t_clock > /dev/null
        meas tran t_drive when v(xdut.xslicer_even_xn)=$&half rise=1 td=$&t_clock > /dev/null
      end
      if side eq 1 and steps[slot] eq 1
        meas tran t_out   when v(odd)=$&half rise=1 td=$&t_clock > /dev/null
        meas tran t_drive when v(xdut.xslicer_odd_xp)=$&half rise=1 td=$&t_clock > /dev/null
      end
      if side eq 1 and steps[slot] eq 2
        meas tran t_out   when v(odd)=$&half fall=1 td=$&t_clock > /dev/null
        meas tran t_drive when v(xdut.xslicer_odd_xn)=$&half rise=1 td=$&t_clock > /dev/null
      end
      if t_out < 0 or t_drive < 0 or t_out gt check or t_drive gt t_out
        echo "ERROR: decision of slicer $&side in slot $&slot not timed"
        quit 1
      end
      let latency = t_out - t_clock
      let latch   = t_out - t_drive
      if steps[slot] eq 1
        let worst_rise = max(worst_rise, latency)
        let worst_set  = max(worst_set, latch)
      else
        let worst_fall  = max(worst_fall, latency)
        let worst_reset = max(worst_reset, latch)
      end
      let moves = moves + 1
    end
    let slot = slot + 1
  end
  let side = side + 1
end
if moves ne 7
  echo "ERROR: $&moves output moves timed, 7 expected"
  quit 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let latency_ps      = max(worst_rise, worst_fall)*1e12
let latency_rise_ps = worst_rise*1e12
let latency_fall_ps = worst_fall*1e12
let latch_set_ps    = worst_set*1e12
let latch_reset_ps  = worst_reset*1e12
let latch_set_reset_mismatch_pct = 200*abs(worst_set - worst_reset)/(worst_set + worst_reset)
let left_at_edge_mv = worst_left*1e3
let loser_peak_mv   = worst_glitch*1e3
let after_decision_ua = worst_current*1e6
let offset_even_mv = (vref_even - mid_level)*1e3
let offset_odd_mv  = (vref_odd - mid_level)*1e3
echo "offset_even_mv = $&offset_even_mv"
echo "offset_odd_mv = $&offset_odd_mv"
echo "left_at_edge_mv = $&left_at_edge_mv"
echo "loser_peak_mv = $&loser_peak_mv"
echo "after_decision_ua = $&after_decision_ua"
echo "latency_rise_ps = $&latency_rise_ps"
echo "latency_fall_ps = $&latency_fall_ps"
echo "latch_set_ps = $&latch_set_ps"
echo "latch_reset_ps = $&latch_reset_ps"
echo "latch_set_reset_mismatch_pct = $&latch_set_reset_mismatch_pct"
echo "latency_ps = $&latency_ps"
quit 0
.endc
.end
