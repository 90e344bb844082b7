demux timing: rx_data setup and hold slack on the receive clock path's own clocks
* -----------------------------------------------------------------------------
* demux_timing.sp    Setup and hold slack and word check of rx_data
* -----------------------------------------------------------------------------

* The clocks come from rx_clock at deskew code 0, driven at its pad as in the
* lane: receiver, spine, deskew chain and slicer clock split. The forwarded
* clock's jitter, the spine's resistance and the other bits' switching are
* not included, and the receiver's bias still drifts by a few ps when the
* figures are read, about 6 ns after the operating point.

* -----------------------------------------------------------------------------
* Timing and levels
* -----------------------------------------------------------------------------

* Bit n of the PRBS is centred on tdata + n*500 ps. The control block puts
* tdata on a rising edge of sclk, so even bits are centred on sclk's rise.
.param tdata     = 100n
.param amplitude = 10m
.param mid       = {0.0944*vdd}
.param high      = {mid+amplitude}
.param low       = {mid-amplitude}
.param vref_even_level = {mid}
.param vref_odd_level  = {mid}

* Gear integration, because trapezoidal steps collapse at the sources'
* breakpoints at ss
.option method=gear

.csparam supply    = {vdd}
.csparam mid_level = {mid}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The supply net is not called vdd. ngspice replaces a node that shares a
* parameter's name by the parameter on an instance line of more than 100
* nodes, which would leave rx_clock unpowered.
vsupply   supply  0       {vdd}
vss       vss     0       0

* -----------------------------------------------------------------------------
* Forwarded clock and receive clock path
* -----------------------------------------------------------------------------

* The source rests at half swing for the operating point and starts toggling
* at 200 ps with 150 ps edges and a 1 ns period, through the driver's 32
* slices and the line.
vclock    source  vss     pwl(0 {vdd/2} 200p {vdd/2} 275p {vdd} 625p {vdd} 775p 0 1125p 0 1275p {vdd}) r=275p
xdriver   source  line    vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line    pad     29      tc1=0.0039
xesd      pad     supply  vss     pad_esd
xterm     pad     vss     rx_term

* every code line low
xrxclk    pad
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ sclk sclkb supply vss rx_clock

* -----------------------------------------------------------------------------
* Slicer input and references
* -----------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones), first 128 bits, the amplitude either
* side of the mid level with 50 ps edges. The line holds its low level until
* the sixth bit.
vdata  data_source vss pwl(0 {low}
+   {tdata+2725p}    {low}   {tdata+2775p}    {high}
+   {tdata+3225p}    {high}  {tdata+3275p}    {low} 
+   {tdata+5725p}    {low}   {tdata+5775p}    {high}
+   {tdata+6725p}    {high}  {tdata+6775p}    {low} 
+   {tdata+8725p}    {low}   {tdata+8775p}    {high}
+   {tdata+9225p}    {high}  {tdata+9275p}    {low} 
+   {tdata+9725p}    {low}   {tdata+9775p}    {high}
+   {tdata+10225p}   {high}  {tdata+10275p}   {low} 
+   {tdata+11725p}   {low}   {tdata+11775p}   {high}
+   {tdata+13725p}   {high}  {tdata+13775p}   {low} 
+   {tdata+14725p}   {low}   {tdata+14775p}   {high}
+   {tdata+15225p}   {high}  {tdata+15275p}   {low} 
+   {tdata+16725p}   {low}   {tdata+16775p}   {high}
+   {tdata+17225p}   {high}  {tdata+17275p}   {low} 
+   {tdata+17725p}   {low}   {tdata+17775p}   {high}
+   {tdata+18725p}   {high}  {tdata+18775p}   {low} 
+   {tdata+19725p}   {low}   {tdata+19775p}   {high}
+   {tdata+21225p}   {high}  {tdata+21275p}   {low} 
+   {tdata+21725p}   {low}   {tdata+21775p}   {high}
+   {tdata+22225p}   {high}  {tdata+22275p}   {low} 
+   {tdata+22725p}   {low}   {tdata+22775p}   {high}
+   {tdata+23225p}   {high}  {tdata+23275p}   {low} 
+   {tdata+24225p}   {low}   {tdata+24275p}   {high}
+   {tdata+26725p}   {high}  {tdata+26775p}   {low} 
+   {tdata+27225p}   {low}   {tdata+27275p}   {high}
+   {tdata+27725p}   {high}  {tdata+27775p}   {low} 
+   {tdata+29725p}   {low}   {tdata+29775p}   {high}
+   {tdata+31225p}   {high}  {tdata+31275p}   {low} 
+   {tdata+32725p}   {low}   {tdata+32775p}   {high}
+   {tdata+33225p}   {high}  {tdata+33275p}   {low} 
+   {tdata+34225p}   {low}   {tdata+34275p}   {high}
+   {tdata+34725p}   {high}  {tdata+34775p}   {low} 
+   {tdata+35725p}   {low}   {tdata+35775p}   {high}
+   {tdata+36725p}   {high}  {tdata+36775p}   {low} 
+   {tdata+37225p}   {low}   {tdata+37275p}   {high}
+   {tdata+38225p}   {high}  {tdata+38275p}   {low} 
+   {tdata+38725p}   {low}   {tdata+38775p}   {high}
+   {tdata+39225p}   {high}  {tdata+39275p}   {low} 
+   {tdata+39725p}   {low}   {tdata+39775p}   {high}
+   {tdata+40725p}   {high}  {tdata+40775p}   {low} 
+   {tdata+41225p}   {low}   {tdata+41275p}   {high}
+   {tdata+43225p}   {high}  {tdata+43275p}   {low} 
+   {tdata+43725p}   {low}   {tdata+43775p}   {high}
+   {tdata+44725p}   {high}  {tdata+44775p}   {low} 
+   {tdata+46225p}   {low}   {tdata+46275p}   {high}
+   {tdata+47225p}   {high}  {tdata+47275p}   {low} 
+   {tdata+47725p}   {low}   {tdata+47775p}   {high}
+   {tdata+48225p}   {high}  {tdata+48275p}   {low} 
+   {tdata+49225p}   {low}   {tdata+49275p}   {high}
+   {tdata+49725p}   {high}  {tdata+49775p}   {low} 
+   {tdata+50225p}   {low}   {tdata+50275p}   {high}
+   {tdata+51725p}   {high}  {tdata+51775p}   {low} 
+   {tdata+52225p}   {low}   {tdata+52275p}   {high}
+   {tdata+53725p}   {high}  {tdata+53775p}   {low} 
+   {tdata+54725p}   {low}   {tdata+54775p}   {high}
+   {tdata+55725p}   {high}  {tdata+55775p}   {low} 
+   {tdata+56725p}   {low}   {tdata+56775p}   {high}
+   {tdata+57225p}   {high}  {tdata+57275p}   {low} 
+   {tdata+57725p}   {low}   {tdata+57775p}   {high}
+   {tdata+58225p}   {high}  {tdata+58275p}   {low} 
+   {tdata+58725p}   {low}   {tdata+58775p}   {high}
+   {tdata+59225p}   {high}  {tdata+59275p}   {low} 
+   {tdata+59725p}   {low}   {tdata+59775p}   {high}
+   {tdata+63225p}   {high}  {tdata+63275p}   {low} 
+ )

* 50 ohm line in parallel with the 100 ohm termination, into the pad
rdata     data_source inp 33
xpad      inp supply vss pad_esd

* ladder tap and tap switch, with the 1 pF decap of the tap multiplexer
vvref_even  vref_even_source vss {vref_even_level}
vvref_odd   vref_odd_source  vss {vref_odd_level}
rvref_even  vref_even_source vrefeven 2k
rvref_odd   vref_odd_source  vrefodd  2k
cdecap_even vrefeven vss 1p
cdecap_odd  vrefodd  vss 1p

* -----------------------------------------------------------------------------
* Device
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/rx_clock.spice
.include $ROOT/spice/top/rx_data.spice

xdut inp vrefeven vrefodd sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7 clk250 supply vss rx_data

* -----------------------------------------------------------------------------
* Elastic FIFO inputs
* -----------------------------------------------------------------------------

* 3 fF for a logic flip-flop input on each net, plus about 50 um of met2
cload_q0     q0     vss 8f
cload_q1     q1     vss 8f
cload_q2     q2     vss 8f
cload_q3     q3     vss 8f
cload_q4     q4     vss 8f
cload_q5     q5     vss 8f
cload_q6     q6     vss 8f
cload_q7     q7     vss 8f
cload_clk250 clk250 vss 8f

* -----------------------------------------------------------------------------
* Spare first-row flip-flops
* -----------------------------------------------------------------------------

* One spare dff on each capture clock, loaded as a first-row output, finds
* that flop's setup and hold times on the very edges that capture the data.
* Each adds one dff clock input to its clock net. Its data comes through 100
* ohm with 50 ps edges and moves four times a trial: a rise to test setup at
* the first edge, a fall at the second, and a rise and a fall after the third
* and fourth to test hold.
vspare_a   spare_a_source vss pwl(0 0 1u 0)
vspare_b   spare_b_source vss pwl(0 0 1u 0)
rspare_a   spare_a_source spare_a 100
rspare_b   spare_b_source spare_b 100
xspare_a   spare_a xdut.c500  spare_a_q supply vss dff
xspare_b   spare_b xdut.c500b spare_b_q supply vss dff
xspare_a_load spare_a_q vss spare_a_next supply vss dff
xspare_b_load spare_b_q vss spare_b_next supply vss dff
cw_spare_a spare_a_q vss 4f
cw_spare_b spare_b_q vss 4f

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

let half     = supply/2
let never    = 1
let settle   = 6n
let edge     = 50p
let degrade  = 1.1
let trials   = 9
let bits     = 128
let window   = 800p

* every vector lives in the const plot, because each run's plot is destroyed
let t_sclk    = -1
let t_edge    = -1
let t_data    = 0
let t_stop    = 0
let t_probe   = 0
let v_probe   = 0
let v_late    = 0
let t_pin     = 0
let t_q       = 0
let pass      = 0
let trial     = 0
let tcq       = vector(4)
let capture   = vector(8)
let moves     = vector(8)
let pin       = vector(8)
let pass_side = vector(8)
let fail_side = vector(8)
let offset    = vector(8)
let figures   = vector(12)
let trim_low  = vector(2)
let trim_high = vector(2)
let trim_low[0]  = mid_level - 40m
let trim_low[1]  = mid_level - 40m
let trim_high[0] = mid_level + 40m
let trim_high[1] = mid_level + 40m

save v(sclk) v(inp) v(vrefeven) v(vrefodd) v(clk250)
+ v(xdut.even) v(xdut.odd) v(xdut.c500) v(xdut.c500b)
+ v(spare_a) v(spare_b) v(spare_a_q) v(spare_b_q)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* -----------------------------------------------------------------------------
* Capture edges
* -----------------------------------------------------------------------------

* The clocks settle from the operating point. The first four rising edges of
* each capture clock after settle place the spare data of every later trial,
* since each trial starts from the same operating point.
let t_stop = settle + 8.3n
tran 1p $&t_stop 0 5p
meas tran t_sclk when v(sclk)=$&half rise=1 td=$&settle > /dev/null
if t_sclk < 0
  echo "ERROR: no sclk edge after the operating point"
  quit 1
end
* spare a on c500 edges 1 to 4 (index 0 to 3), spare b on c500b (4 to 7)
let index = 0
while index < 8
  let rank = index % 4 + 1
  let t_edge = -1
  if index lt 4
    meas tran t_edge when v(xdut.c500)=$&half  rise=$&rank td=$&settle > /dev/null
  else
    meas tran t_edge when v(xdut.c500b)=$&half rise=$&rank td=$&settle > /dev/null
  end
  if t_edge < 0
    echo "ERROR: capture clock missing after the operating point"
    quit 1
  end
  let capture[index] = t_edge
  let index = index + 1
end
destroy all
let t_stop = vecmax(capture) + window + 100p

* -----------------------------------------------------------------------------
* Vref trim and spare flip-flop searches
* -----------------------------------------------------------------------------

* Each slicer's Vref is first trimmed so that its threshold sits on the mid
* level, as training does, because the drawn pair carries some 10 mV of
* offset. The line holds its low level through every trial, so each trial
* bisects each Vref for the level at which that slicer's held decision turns,
* and the Vref is then raised by the input's amplitude.
*
* In the same trials the spare flops bisect the data's offset from its edge:
* before the edge for setup (index 0, 1, 4, 5: rising, falling data), after
* it for hold (2, 3, 6, 7: rising, falling). The first trial moves the data
* 450 ps from every edge for the nominal clock-to-q.
let index = 0
while index < 8
  let pass_side[index] = 350p
  let fail_side[index] = -50p
  if index % 4 gt 1
    let pass_side[index] = 250p
    let fail_side[index] = -150p
  end
  let index = index + 1
end

let trial = 0
while trial < trials
  let vref_even = (trim_low[0] + trim_high[0])/2
  let vref_odd  = (trim_low[1] + trim_high[1])/2
  alter vvref_even dc = $&vref_even
  alter vvref_odd  dc = $&vref_odd

  let index = 0
  while index < 8
    if trial = 0
      let offset[index] = 450p
    else
      let offset[index] = (pass_side[index] + fail_side[index])/2
    end
    if index % 4 lt 2
      let moves[index] = capture[index] - offset[index]
    else
      let moves[index] = capture[index] + offset[index]
    end
    let index = index + 1
  end
  let a1 = moves[0] - edge/2
  let a2 = moves[0] + edge/2
  let a3 = moves[1] - edge/2
  let a4 = moves[1] + edge/2
  let a5 = moves[2] - edge/2
  let a6 = moves[2] + edge/2
  let a7 = moves[3] - edge/2
  let a8 = moves[3] + edge/2
  let b1 = moves[4] - edge/2
  let b2 = moves[4] + edge/2
  let b3 = moves[5] - edge/2
  let b4 = moves[5] + edge/2
  let b5 = moves[6] - edge/2
  let b6 = moves[6] + edge/2
  let b7 = moves[7] - edge/2
  let b8 = moves[7] + edge/2
  alter @vspare_a[pwl] = [ 0 0 $&a1 0 $&a2 $&supply $&a3 $&supply $&a4 0 $&a5 0 $&a6 $&supply $&a7 $&supply $&a8 0 ]
  alter @vspare_b[pwl] = [ 0 0 $&b1 0 $&b2 $&supply $&b3 $&supply $&b4 0 $&b5 0 $&b6 $&supply $&b7 $&supply $&b8 0 ]

  tran 1p $&t_stop 0 5p

  * trim
  let last = length(time) - 1
  if v(xdut.even)[last] gt half
    let trim_low[0] = vref_even
  else
    let trim_high[0] = vref_even
  end
  if v(xdut.odd)[last] gt half
    let trim_low[1] = vref_odd
  else
    let trim_high[1] = vref_odd
  end

  * Each spare's capture is judged as the dff bench judges it: q past
  * mid-swing by degrade times its nominal clock-to-q and still right 800 ps
  * after the edge. A setup rise (0) and a hold fall (3) capture a high.
  let index = 0
  while index < 8
    let rank = index % 4 + 1
    let target = (index % 4 eq 0) or (index % 4 eq 3)
    let side = (index ge 4)*2 + 1 - target
    let t_edge  = -1
    let t_pin   = -1
    let v_probe = -10
    let v_late  = -10
    if index lt 4
      meas tran t_edge when v(xdut.c500)=$&half  rise=$&rank td=$&settle > /dev/null
    else
      meas tran t_edge when v(xdut.c500b)=$&half rise=$&rank td=$&settle > /dev/null
    end
    if t_edge < 0
      echo "ERROR: capture edge $&index missing in trial $&trial"
      quit 1
    end
    if abs(t_edge - capture[index]) gt 2p
      echo "ERROR: capture edge $&index of trial $&trial moved from its place"
      quit 1
    end
    let t_probe = t_edge + degrade*tcq[side]
    let t_late  = t_edge + window
    if trial = 0
      let t_probe = t_late
    end
    if index lt 4
      meas tran t_pin   when v(spare_a)=$&half cross=$&rank > /dev/null
      meas tran v_probe find v(spare_a_q) at=$&t_probe > /dev/null
      meas tran v_late  find v(spare_a_q) at=$&t_late  > /dev/null
    else
      meas tran t_pin   when v(spare_b)=$&half cross=$&rank > /dev/null
      meas tran v_probe find v(spare_b_q) at=$&t_probe > /dev/null
      meas tran v_late  find v(spare_b_q) at=$&t_late  > /dev/null
    end
    if t_pin < 0 or v_probe < -5 or v_late < -5
      echo "ERROR: spare flop measure failed in trial $&trial"
      quit 1
    end
    let pass = (abs(v_probe - target*supply) lt half) and (abs(v_late - target*supply) lt 0.1*supply)

    if trial = 0
      if pass = 0
        echo "ERROR: spare flop $&index fails 450 ps from its edge"
        quit 1
      end
      * nominal clock-to-q from the two setup captures of each spare
      if index % 4 lt 2
        let t_q = -1
        if index = 0
          meas tran t_q when v(spare_a_q)=$&half rise=1 td=$&t_edge > /dev/null
        end
        if index = 1
          meas tran t_q when v(spare_a_q)=$&half fall=1 td=$&t_edge > /dev/null
        end
        if index = 4
          meas tran t_q when v(spare_b_q)=$&half rise=1 td=$&t_edge > /dev/null
        end
        if index = 5
          meas tran t_q when v(spare_b_q)=$&half fall=1 td=$&t_edge > /dev/null
        end
        if t_q < 0
          echo "ERROR: nominal clock-to-q measure failed"
          quit 1
        end
        let tcq[side] = t_q - t_edge
      end
    else
      * offsets are kept as measured at the pin
      if index % 4 lt 2
        let at_pin = t_edge - t_pin
      else
        let at_pin = t_pin - t_edge
      end
      if pass
        let pass_side[index] = offset[index]
        let pin[index] = at_pin
      else
        let fail_side[index] = offset[index]
      end
    end
    let index = index + 1
  end

  destroy all
  let trial = trial + 1
end

* every search must have passed once, or its time is not measured
let index = 0
while index < 8
  if pin[index] = 0
    echo "ERROR: spare flop search $&index never passed"
    quit 1
  end
  let index = index + 1
end
let setup_c500_rise  = pin[0]
let setup_c500_fall  = pin[1]
let hold_c500_rise   = pin[2]
let hold_c500_fall   = pin[3]
let setup_c500b_rise = pin[4]
let setup_c500b_fall = pin[5]
let hold_c500b_rise  = pin[6]
let hold_c500b_fall  = pin[7]
let times_ps = 1e12*pin
echo "first-row dff setup, hold (ps), rising and falling data, c500 then c500b: $&times_ps"

let vref_even_trimmed = (trim_low[0] + trim_high[0])/2
let vref_odd_trimmed  = (trim_low[1] + trim_high[1])/2
if abs(vref_even_trimmed - mid_level) gt 38m or abs(vref_odd_trimmed - mid_level) gt 38m
  echo "ERROR: a slicer threshold lies outside the trim range"
  quit 1
end
let vref_trim_even_mv = (vref_even_trimmed - mid_level)*1e3
let vref_trim_odd_mv  = (vref_odd_trimmed - mid_level)*1e3

* -----------------------------------------------------------------------------
* Data runs
* -----------------------------------------------------------------------------

* Even bits are centred on a rising edge of sclk after settle, and the run
* ends once the last pair has reached the outputs.
let t_data = t_sclk
let t_stop = t_data + 70n
alterparam tdata = $&t_data

let run = 0
foreach amplitude_mv 10 50
  let amplitude = $amplitude_mv*1m
  let vref_even = vref_even_trimmed + amplitude
  let vref_odd  = vref_odd_trimmed + amplitude
  alterparam amplitude = $&amplitude
  alterparam vref_even_level = $&vref_even
  alterparam vref_odd_level  = $&vref_odd
  reset
  tran 1p $&t_stop 0 5p
  linearize

  * ---------------------------------------------------------------------------
  * Capture edges
  * ---------------------------------------------------------------------------

  * Every rising edge of c500 and c500b from 2 ns after the data starts, each
  * found after the one before. The two clocks must alternate 1 ns apart.
  let edges = vector(80)
  let clock = vector(80)
  let t_from = t_data + 2n
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(xdut.c500)=$&half  rise=1 td=$&t_from > /dev/null
  meas tran t_b when v(xdut.c500b)=$&half rise=1 td=$&t_from > /dev/null
  if t_a < 0 or t_b < 0
    echo "ERROR: no capture edge in the data run"
    quit 1
  end
  let count  = 0
  let t_edge = (t_a lt t_b)*t_a + (t_a ge t_b)*t_b
  let on_b   = t_b lt t_a
  while t_edge < t_stop - 2n
    let edges[count] = t_edge
    let clock[count] = on_b
    let count = count + 1
    let t_from = t_edge + 200p
    let t_next = -1
    if on_b
      meas tran t_next when v(xdut.c500)=$&half  rise=1 td=$&t_from > /dev/null
    else
      meas tran t_next when v(xdut.c500b)=$&half rise=1 td=$&t_from > /dev/null
    end
    if t_next < 0 or abs(t_next - t_edge - 1n) gt 100p
      echo "ERROR: capture clocks do not alternate 1 ns apart"
      quit 1
    end
    let t_edge = t_next
    let on_b   = 1 - on_b
  end
  if count < 60
    echo "ERROR: too few capture edges"
    quit 1
  end

  * ---------------------------------------------------------------------------
  * Slack
  * ---------------------------------------------------------------------------

  * For each pair of consecutive capture edges, the data's first move after
  * the earlier one sets that edge's hold slack and its last move before the
  * later one sets that edge's setup slack, each less the spare flop's time
  * for that clock and direction. Moves are the first 1 ps sample past
  * mid-supply at the pins.
  let worst_setup = vector(2)
  let worst_hold  = vector(2)
  let worst_setup[0] = never
  let worst_setup[1] = never
  let worst_hold[0]  = never
  let worst_hold[1]  = never
  let stream = 0
  foreach node xdut.even xdut.odd
    let data = v($node) gt half
    let changes = 0
    let interval = 0
    while interval < count - 1
      let open  = edges[interval]
      let close = edges[interval + 1]
      let level_open  = -10
      let level_close = -10
      meas tran level_open  find v($node) at=$&open  > /dev/null
      meas tran level_close find v($node) at=$&close > /dev/null
      if level_open < -5 or level_close < -5
        echo "ERROR: data level measure failed"
        quit 1
      end
      let level_open  = level_open gt half
      let level_close = level_close gt half
      let outside = (time le open) + (time ge close)
      let first_move = vecmin(time + never*(outside + (data eq level_open)))
      let last_stay  = vecmax(time - never*(outside + (data eq level_close)))
      if first_move < never
        let changes = changes + 1
        let at_b = clock[interval]
        let hold_time = (1 - at_b)*(level_open*hold_c500_fall + (1 - level_open)*hold_c500_rise)
        let hold_time = hold_time + at_b*(level_open*hold_c500b_fall + (1 - level_open)*hold_c500b_rise)
        let slack = first_move - open - hold_time
        if slack < worst_hold[stream]
          let worst_hold[stream] = slack
        end
        let at_b = clock[interval + 1]
        let setup_time = (1 - at_b)*(level_close*setup_c500_rise + (1 - level_close)*setup_c500_fall)
        let setup_time = setup_time + at_b*(level_close*setup_c500b_rise + (1 - level_close)*setup_c500b_fall)
        let slack = close - (last_stay + 1p) - setup_time
        if slack < worst_setup[stream]
          let worst_setup[stream] = slack
        end
      end
      let interval = interval + 1
    end
    if changes < 20
      echo "ERROR: too few data moves on $node"
      quit 1
    end
    let stream = stream + 1
  end

  * ---------------------------------------------------------------------------
  * Word check
  * ---------------------------------------------------------------------------

  * A word is launched on the rising edge of c250b and read on the next rising
  * edge of clk250. It holds four consecutive pairs, q0 first, at a latency
  * that the dividers' start phase sets, so latencies of 4 to 9 pairs are
  * tried and the one with fewest errors is kept, as word alignment does.
  let reads = vector(20)
  let words = 0
  let t_from = t_data + 8n
  let t_read = -1
  meas tran t_read when v(clk250)=$&half rise=1 td=$&t_from > /dev/null
  if t_read < 0
    echo "ERROR: no clk250 edge"
    quit 1
  end
  while t_read < t_stop - 1n
    let reads[words] = t_read
    let words = words + 1
    let t_read = t_read + 4n
  end
  let errors_at = vector(6)
  let bits_at   = vector(6)
  let latency = 4
  while latency < 10
    let errors = 0
    let compared = 0
    let word = 0
    while word < words
      let t_read = reads[word]
      let pair0 = floor((t_read - t_data)/1n) - latency - 3
      let index = 0
      foreach out q0 q1 q2 q3 q4 q5 q6 q7
        let pair   = pair0 + floor(index/2)
        let sample = t_data + pair*1n + (index % 2)*500p
        if pair ge 0 and pair lt bits/2
          let input  = -10
          let ref    = -10
          let output = -10
          meas tran input  find v(inp)      at=$&sample > /dev/null
          if index % 2 eq 0
            meas tran ref  find v(vrefeven) at=$&sample > /dev/null
          else
            meas tran ref  find v(vrefodd)  at=$&sample > /dev/null
          end
          meas tran output find v($out)     at=$&t_read > /dev/null
          if input < -5 or ref < -5 or output < -5
            echo "ERROR: word measure failed"
            quit 1
          end
          * the slicer's threshold: its Vref less the amplitude added to the trim
          let expect = input gt ref - amplitude
          if abs(output - expect*supply) > 0.2*supply
            let errors = errors + 1
          end
          let compared = compared + 1
        end
        let index = index + 1
      end
      let word = word + 1
    end
    let errors_at[latency - 4] = errors
    let bits_at[latency - 4]   = compared
    let latency = latency + 1
  end
  let best = 0
  let latency = 1
  while latency < 6
    if errors_at[latency] lt errors_at[best]
      let best = latency
    end
    let latency = latency + 1
  end
  if bits_at[best] < 112
    echo "ERROR: too few bits compared"
    quit 1
  end

  let figures[run*6]     = 1e12*worst_setup[0]
  let figures[run*6 + 1] = 1e12*worst_hold[0]
  let figures[run*6 + 2] = 1e12*worst_setup[1]
  let figures[run*6 + 3] = 1e12*worst_hold[1]
  let figures[run*6 + 4] = errors_at[best]
  let figures[run*6 + 5] = bits_at[best]
  echo "errors at latencies 4 to 9 pairs, $amplitude_mv mV: $&errors_at"
  destroy all
  let run = run + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let setup_slack_even_10mv_ps = figures[0]
let hold_slack_even_10mv_ps  = figures[1]
let setup_slack_odd_10mv_ps  = figures[2]
let hold_slack_odd_10mv_ps   = figures[3]
let demux_errors_10mv        = figures[4]
let demux_bits_10mv          = figures[5]
let setup_slack_even_50mv_ps = figures[6]
let hold_slack_even_50mv_ps  = figures[7]
let setup_slack_odd_50mv_ps  = figures[8]
let hold_slack_odd_50mv_ps   = figures[9]
let demux_errors_50mv        = figures[10]
let demux_bits_50mv          = figures[11]
echo "setup_slack_even_10mv_ps = $&setup_slack_even_10mv_ps"
echo "hold_slack_even_10mv_ps = $&hold_slack_even_10mv_ps"
echo "setup_slack_odd_10mv_ps = $&setup_slack_odd_10mv_ps"
echo "hold_slack_odd_10mv_ps = $&hold_slack_odd_10mv_ps"
echo "demux_errors_10mv = $&demux_errors_10mv"
echo "demux_bits_10mv = $&demux_bits_10mv"
echo "setup_slack_even_50mv_ps = $&setup_slack_even_50mv_ps"
echo "hold_slack_even_50mv_ps = $&hold_slack_even_50mv_ps"
echo "setup_slack_odd_50mv_ps = $&setup_slack_odd_50mv_ps"
echo "hold_slack_odd_50mv_ps = $&hold_slack_odd_50mv_ps"
echo "demux_errors_50mv = $&demux_errors_50mv"
echo "demux_bits_50mv = $&demux_bits_50mv"
echo "vref_trim_even_mv = $&vref_trim_even_mv"
echo "vref_trim_odd_mv = $&vref_trim_odd_mv"
.endc

.end
