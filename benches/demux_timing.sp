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

.option klu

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

* PRBS7 (x^7 + x^6 + 1, seed all ones), first 64 bits, the amplitude either
* side of the mid level with 50 ps edges. The line holds its low level until
* the sixth bit and its last level after the 64th.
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
.include $ROOT/spice/top/rx_capture.spice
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

* -----------------------------------------------------------------------------
* Spare first-row flip-flops
* -----------------------------------------------------------------------------

* Seven spare dffs on each capture clock find that row's setup and hold times
* on the very edges that capture the data, during the data runs. Each clock
* reaches them through a unity-gain copy, so the spares see its edges without
* loading it. A spare is loaded as a first-row output, and its data comes
* through 100 ohm with 50 ps edges. Spares 0 to 6 run on c500 and 7 to 13 on
* c500b. Spares 0 and 7 keep 450 ps from every edge for the nominal
* clock-to-q, and the others search.
ecopy_a    copy_a vss xdut.c500  vss 1
ecopy_b    copy_b vss xdut.c500b vss 1
vspare0   spare0_source vss pwl(0 0 1u 0)
rspare0   spare0_source spare0 100
xspare0   spare0 copy_a q_spare0 supply vss dff
cload_spare0  q_spare0 vss 7f
vspare1   spare1_source vss pwl(0 0 1u 0)
rspare1   spare1_source spare1 100
xspare1   spare1 copy_a q_spare1 supply vss dff
cload_spare1  q_spare1 vss 7f
vspare2   spare2_source vss pwl(0 0 1u 0)
rspare2   spare2_source spare2 100
xspare2   spare2 copy_a q_spare2 supply vss dff
cload_spare2  q_spare2 vss 7f
vspare3   spare3_source vss pwl(0 0 1u 0)
rspare3   spare3_source spare3 100
xspare3   spare3 copy_a q_spare3 supply vss dff
cload_spare3  q_spare3 vss 7f
vspare4   spare4_source vss pwl(0 0 1u 0)
rspare4   spare4_source spare4 100
xspare4   spare4 copy_a q_spare4 supply vss dff
cload_spare4  q_spare4 vss 7f
vspare5   spare5_source vss pwl(0 0 1u 0)
rspare5   spare5_source spare5 100
xspare5   spare5 copy_a q_spare5 supply vss dff
cload_spare5  q_spare5 vss 7f
vspare6   spare6_source vss pwl(0 0 1u 0)
rspare6   spare6_source spare6 100
xspare6   spare6 copy_a q_spare6 supply vss dff
cload_spare6  q_spare6 vss 7f
vspare7   spare7_source vss pwl(0 0 1u 0)
rspare7   spare7_source spare7 100
xspare7   spare7 copy_b q_spare7 supply vss dff
cload_spare7  q_spare7 vss 7f
vspare8   spare8_source vss pwl(0 0 1u 0)
rspare8   spare8_source spare8 100
xspare8   spare8 copy_b q_spare8 supply vss dff
cload_spare8  q_spare8 vss 7f
vspare9   spare9_source vss pwl(0 0 1u 0)
rspare9   spare9_source spare9 100
xspare9   spare9 copy_b q_spare9 supply vss dff
cload_spare9  q_spare9 vss 7f
vspare10  spare10_source vss pwl(0 0 1u 0)
rspare10  spare10_source spare10 100
xspare10  spare10 copy_b q_spare10 supply vss dff
cload_spare10 q_spare10 vss 7f
vspare11  spare11_source vss pwl(0 0 1u 0)
rspare11  spare11_source spare11 100
xspare11  spare11 copy_b q_spare11 supply vss dff
cload_spare11 q_spare11 vss 7f
vspare12  spare12_source vss pwl(0 0 1u 0)
rspare12  spare12_source spare12 100
xspare12  spare12 copy_b q_spare12 supply vss dff
cload_spare12 q_spare12 vss 7f
vspare13  spare13_source vss pwl(0 0 1u 0)
rspare13  spare13_source spare13 100
xspare13  spare13 copy_b q_spare13 supply vss dff
cload_spare13 q_spare13 vss 7f

* cload_spare is a dff input and about 40 um of met2

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

* Every run steps at most 10 ps by the trapezoidal rule, at about half the
* Newton iterations of 5 ps steps by Gear's rule. The slacks at ss move by
* about 1 ps against those, and by up to 5 ps at 20 ps steps.
let rail       = supply
let half       = supply/2
let never      = 1
let edge       = 50p
let degrade    = 1.1
let trials     = 5
let pairs      = 32
let first_pair = 3
let window     = 800p
let spares     = 14
let ranks      = 7
let probes     = 12
let slots      = 15

* every vector lives in the const plot, because each run's plot is destroyed
let t_sclk    = -1
let t_edge    = -1
let t_pin     = -1
let t_q       = -1
let v_probe   = -10
let v_late    = -10
let v_before  = -10
let t_data    = 0
let t_stop    = 0
let t_trim    = 9n
let tcq       = vector(4)
let second    = vector(2)
let capture   = vector(30)
let moves     = vector(12)
let wave      = vector(50)
let place     = vector(4)
let pin       = vector(8)
let pass_side = vector(8)
let fail_side = vector(8)
let planned   = vector(112)
let outcome   = vector(96)
let measured  = vector(96)
let setup_gap = vector(24)
let hold_gap  = vector(24)
let counts    = vector(6)
let errors    = vector(3)
let compared  = vector(3)
let trim_low  = vector(2)
let trim_high = vector(2)
let trim_low[0]  = mid_level - 40m
let trim_low[1]  = mid_level - 40m
let trim_high[0] = mid_level + 40m
let trim_high[1] = mid_level + 40m

* The list is given again after every reset, which drops it.
set kept = ( v(sclk) v(sclkb) v(inp) v(vrefeven) v(vrefodd) v(clk250)
+ v(xdut.even) v(xdut.odd) v(xdut.c500) v(xdut.c500b)
+ v(spare0) v(spare1) v(spare2) v(spare3) v(spare4) v(spare5) v(spare6)
+ v(spare7) v(spare8) v(spare9) v(spare10) v(spare11) v(spare12) v(spare13)
+ v(q_spare0) v(q_spare1) v(q_spare2) v(q_spare3) v(q_spare4) v(q_spare5) v(q_spare6)
+ v(q_spare7) v(q_spare8) v(q_spare9) v(q_spare10) v(q_spare11) v(q_spare12) v(q_spare13)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) )
save $kept

* -----------------------------------------------------------------------------
* Vref trim
* -----------------------------------------------------------------------------

* Each slicer's Vref is first trimmed so that its threshold sits on the mid
* level, as training does, because the drawn pair carries some 10 mV of
* offset. The line holds its low level, 10 mV under mid, through every trial,
* so each trial bisects each Vref for the level at which that slicer's held
* decision turns, and the Vref is then raised by 10 mV.
*
* The first trial runs 9 ns and finds the second rising edge of each capture
* clock, which places the spare flip-flops' data in the first data run. The
* others stop 900 ps after the third rise of the later slicer clock. Each
* trial starts from the same operating point, so its edges are those of the
* trial before.
let trial = 0
while trial < trials
  let vref_even = (trim_low[0] + trim_high[0])/2
  let vref_odd  = (trim_low[1] + trim_high[1])/2
  alter vvref_even dc = $&vref_even
  alter vvref_odd  dc = $&vref_odd
  let t_stop = t_trim

  tran 1p $&t_stop 0 10p

  * Each slicer's decision is read 800 ps after its clock's third rise,
  * after the slowest decision and before the next one can move the latch.
  let t_check  = -1
  let t_checkb = -1
  meas tran t_check  when v(sclk)=$&half  rise=3 > /dev/null
  meas tran t_checkb when v(sclkb)=$&half rise=3 > /dev/null
  if t_check < 0 or t_checkb < 0 or t_check gt t_stop - 850p or t_checkb gt t_stop - 850p
    echo "ERROR: too few slicer clock edges in a trial"
    quit 1
  end
  let t_read     = t_check + 800p
  let level_even = -10
  meas tran level_even find v(xdut.even) at=$&t_read > /dev/null
  let t_read     = t_checkb + 800p
  let level_odd  = -10
  meas tran level_odd  find v(xdut.odd)  at=$&t_read > /dev/null
  if level_even < -5 or level_odd < -5
    echo "ERROR: slicer decision measure failed in a trial"
    quit 1
  end
  if level_even gt half
    let trim_low[0] = vref_even
  else
    let trim_high[0] = vref_even
  end
  if level_odd gt half
    let trim_low[1] = vref_odd
  else
    let trim_high[1] = vref_odd
  end

  if trial = 0
    let t_edge = -1
    meas tran t_edge when v(xdut.c500)=$&half rise=2 > /dev/null
    let second[0] = t_edge
    let t_edge = -1
    meas tran t_edge when v(xdut.c500b)=$&half rise=2 > /dev/null
    let second[1] = t_edge
    if second[0] < 0 or second[1] < 0
      echo "ERROR: capture clock missing in the first trial"
      quit 1
    end
    meas tran t_sclk when v(sclk)=$&half rise=1 > /dev/null
    let t_trim = (t_check gt t_checkb)*t_check + (t_check le t_checkb)*t_checkb + 900p
  end

  destroy all
  let trial = trial + 1
end

let vref_even_trimmed = (trim_low[0] + trim_high[0])/2 + 10m
let vref_odd_trimmed  = (trim_low[1] + trim_high[1])/2 + 10m
if abs(vref_even_trimmed - mid_level) gt 38m or abs(vref_odd_trimmed - mid_level) gt 38m
  echo "ERROR: a slicer threshold lies outside the trim range"
  quit 1
end
let vref_trim_even_mv = (vref_even_trimmed - mid_level)*1e3
let vref_trim_odd_mv  = (vref_odd_trimmed - mid_level)*1e3

* -----------------------------------------------------------------------------
* Data runs
* -----------------------------------------------------------------------------

* Even bits are centred on rising edges of sclk. Each run plays the PRBS at
* one amplitude, 10, 50 and 150 mV (the lane's own eye, where the data
* decides fastest and hold is shortest), and ends 36 ns after its first bit. The word check then
* compares 56 bits at ss, one pair fewer than in a run of 43 ns, and a later
* phase of clk250 can leave it three pairs fewer, 50 bits, against the
* row's 48.
let t_data = t_sclk
let t_stop = t_data + 36n
alterparam tdata = $&t_data

* -----------------------------------------------------------------------------
* Spare flip-flop searches
* -----------------------------------------------------------------------------

* The spares are clocked through the first two data runs, on fifteen edges of each
* capture clock from the first that follows both the first trial's second
* rising edge and 2 ns of data. Every spare tests on the even edges, in turn
* rising data setup (test 0, edges 0 and 8), rising data hold (test 2, edges
* 2 and 10), falling data setup (test 1, edges 4 and 12) and falling data
* hold (test 3, edges 6 and 14). Each odd edge captures a level held 1 ns or
* more either side of it, so every test starts from q at the level opposite
* to the one that it must capture, and a test that starts elsewhere stops the
* bench. A hold test's data takes its first level halfway between its edge
* and the one before.
*
* Six spares a clock make two probes of each test a run, twelve offsets that
* split the interval in thirteen. The first run searches setup offsets from
* -50 to 350 ps and hold offsets from -150 to 250 ps, and the second the
* interval between the first run's latest failing and earliest passing probe
* above it, so each search ends within 2.4 ps.
let slot = 0
while slot < 8
  let pass_side[slot] = 350p
  let fail_side[slot] = -50p
  if slot % 4 gt 1
    let pass_side[slot] = 250p
    let fail_side[slot] = -150p
  end
  let slot = slot + 1
end

* edges of the first run, predicted from the first trial
let clock = 0
while clock < 2
  let t_edge = second[clock]
  while t_edge lt t_data + 2n
    let t_edge = t_edge + 2n
  end
  let at = 0
  while at < slots
    let capture[clock*slots + at] = t_edge + at*2n
    let at = at + 1
  end
  let clock = clock + 1
end
if vecmax(capture) + window + 100p gt t_stop
  echo "ERROR: the spare tests run past the end of the data runs"
  quit 1
end

* edge of each test within a round of eight
let place[0] = 0
let place[1] = 4
let place[2] = 2
let place[3] = 6

let index = 0
while index < 24
  let setup_gap[index] = never
  let hold_gap[index]  = never
  let index = index + 1
end

let run = 0
foreach amplitude_mv 10 50 150
  let amplitude = $amplitude_mv*1m
  let vref_even = vref_even_trimmed
  let vref_odd  = vref_odd_trimmed
  alterparam amplitude = $&amplitude
  alterparam vref_even_level = $&vref_even
  alterparam vref_odd_level  = $&vref_odd
  reset
  save $kept

  * The spares search in the first two runs only. A third search would probe
  * within the 2.4 ps that the second leaves, where the time step's rounding
  * can fail a probe above a pass and stop the bench.
  if run lt 2
    * data moves of every spare, each test at its own offset
    let spare = 0
    while spare < spares
      let clock = floor(spare/ranks)
      let rank  = spare % ranks
      let round = 0
      while round < 2
        let test = 0
        while test < 4
          let slot  = clock*4 + test
          let probe = round*(ranks - 1) + rank
          let at    = clock*slots + round*8 + place[test]
          let shift = 450p
          if rank gt 0
            let shift = fail_side[slot] + probe*(pass_side[slot] - fail_side[slot])/(probes + 1)
          end
          let move = round*4 + test
          if test lt 2
            let planned[spare*8 + move] = capture[at] - shift
          else
            let planned[spare*8 + move] = capture[at] + shift
          end
          if test = 0
            let moves[round*6] = planned[spare*8 + move]
          end
          if test = 2
            let moves[round*6 + 1] = (capture[at - 1] + capture[at])/2
            let moves[round*6 + 2] = planned[spare*8 + move]
          end
          if test = 1
            let moves[round*6 + 3] = planned[spare*8 + move]
          end
          if test = 3
            let moves[round*6 + 4] = (capture[at - 1] + capture[at])/2
            let moves[round*6 + 5] = planned[spare*8 + move]
          end
          let test = test + 1
        end
        let round = round + 1
      end

      * every move toggles the level, which starts low
      let wave[0] = 0
      let wave[1] = 0
      let move = 0
      while move < 12
        let before = move % 2
        let wave[2 + move*4] = moves[move] - edge/2
        let wave[3 + move*4] = before*rail
        let wave[4 + move*4] = moves[move] + edge/2
        let wave[5 + move*4] = (1 - before)*rail
        let move = move + 1
      end
      set source = "@vspare$&spare"
      alter {$source}[pwl] = [ $&wave ]
      let spare = spare + 1
    end
  end

  tran 1p $&t_stop 0 10p
  linearize

  * ---------------------------------------------------------------------------
  * Data timing
  * ---------------------------------------------------------------------------

  * Every rising edge of c500 and c500b from 2 ns after the data starts, each
  * found after the one before, and the two clocks must alternate 1 ns apart.
  * For each pair of consecutive edges, the data's first move after the
  * earlier one gives that edge's hold gap, and its last move before the
  * later one gives that edge's setup gap, kept by stream, clock and
  * direction. Moves are the first 1 ps sample past mid-supply at the pins.
  let t_from = t_data + 2n
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(xdut.c500)=$&half  rise=1 td=$&t_from > /dev/null
  meas tran t_b when v(xdut.c500b)=$&half rise=1 td=$&t_from > /dev/null
  if t_a < 0 or t_b < 0
    echo "ERROR: no capture edge in the data run"
    quit 1
  end
  let edges  = vector(48)
  let clocks = vector(48)
  let count  = 0
  let t_edge = (t_a lt t_b)*t_a + (t_a ge t_b)*t_b
  let on_b   = t_b lt t_a
  while t_edge < t_stop - 1.5n
    let edges[count]  = t_edge
    let clocks[count] = on_b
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

  let stream = 0
  foreach node xdut.even xdut.odd
    let data  = v($node) gt half
    let moved = 0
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
        let moved = moved + 1
        * gap index: run, stream, clock, direction (rising 0, falling 1)
        let slot = run*8 + stream*4 + clocks[interval]*2 + level_open
        if first_move - open lt hold_gap[slot]
          let hold_gap[slot] = first_move - open
        end
        let slot = run*8 + stream*4 + clocks[interval + 1]*2 + 1 - level_close
        if close - last_stay - 1p lt setup_gap[slot]
          let setup_gap[slot] = close - last_stay - 1p
        end
      end
      let interval = interval + 1
    end
    let counts[run*2 + stream] = moved
    let stream = stream + 1
  end

  * ---------------------------------------------------------------------------
  * Spare flip-flop tests
  * ---------------------------------------------------------------------------

  if run lt 2
    * every edge of the spares' clocks, near its predicted time
    let at = 0
    while at < 2*slots
      let t_from = capture[at] - 100p
      let t_edge = -1
      if at lt slots
        meas tran t_edge when v(xdut.c500)=$&half  rise=1 td=$&t_from > /dev/null
      else
        meas tran t_edge when v(xdut.c500b)=$&half rise=1 td=$&t_from > /dev/null
      end
      if t_edge < 0 or abs(t_edge - capture[at]) gt 50p
        echo "ERROR: spare clock edge $&at is not where it was predicted"
        quit 1
      end
      let capture[at] = t_edge
      let at = at + 1
    end

    * judge every spare test as the dff bench judges a capture: q past
    * mid-swing by degrade times its nominal clock-to-q and still right 800 ps
    * after the edge; a setup rise (0) and a hold fall (3) capture a high
    let spare = 0
    while spare < spares
      let clock = floor(spare/ranks)
      let rank  = spare % ranks
      let round = 0
      while round < 2
        let test = 0
        while test < 4
          let at      = clock*slots + round*8 + place[test]
          let target  = (test eq 0) or (test eq 3)
          let side    = clock*2 + 1 - target
          let t_edge  = capture[at]
          let t_probe = t_edge + degrade*tcq[side]
          let t_late  = t_edge + window
          if rank = 0
            let t_probe = t_late
          end
          let t_from   = planned[spare*8 + round*4 + test] - edge
          let t_pin    = -1
          let v_before = -10
          let v_probe  = -10
          let v_late   = -10
          meas tran t_pin    when v(spare$&spare)=$&half cross=1 td=$&t_from > /dev/null
          meas tran v_before find v(q_spare$&spare) at=$&t_edge  > /dev/null
          meas tran v_probe  find v(q_spare$&spare) at=$&t_probe > /dev/null
          meas tran v_late   find v(q_spare$&spare) at=$&t_late  > /dev/null
          if t_pin < 0 or v_before < -5 or v_probe < -5 or v_late < -5
            echo "ERROR: spare flop measure failed in the $amplitude_mv mV run"
            quit 1
          end
          if abs(v_before - (1 - target)*rail) gt 0.1*rail
            echo "ERROR: spare flop $&spare starts test $&test of round $&round from the wrong state"
            quit 1
          end
          let pass = (abs(v_probe - target*rail) lt half) and (abs(v_late - target*rail) lt 0.1*rail)
          if rank = 0
            if pass = 0
              echo "ERROR: spare flop $&spare fails 450 ps from its edge"
              quit 1
            end
            * nominal clock-to-q of each clock, rising and falling q
            if round = 0 and test lt 2
              let t_q = -1
              if test = 0
                meas tran t_q when v(q_spare$&spare)=$&half rise=1 td=$&t_edge > /dev/null
              else
                meas tran t_q when v(q_spare$&spare)=$&half fall=1 td=$&t_edge > /dev/null
              end
              if t_q < 0
                echo "ERROR: nominal clock-to-q measure failed"
                quit 1
              end
              let tcq[side] = t_q - t_edge
            end
          else
            let result = (clock*4 + test)*probes + round*(ranks - 1) + rank - 1
            let outcome[result]  = pass
            let measured[result] = (test lt 2)*(t_edge - t_pin) + (test ge 2)*(t_pin - t_edge)
          end
          let test = test + 1
        end
        let round = round + 1
      end
      let spare = spare + 1
    end

    * Each search keeps the earliest passing probe above its latest failing
    * one, so a pass below a failure counts for nothing. A failure above an
    * earlier run's pass with no pass above it stops the bench.
    let slot = 0
    while slot < 8
      let latest_fail = fail_side[slot]
      let probe = 0
      while probe < probes
        let result = slot*probes + probe
        if outcome[result] = 0 and measured[result] gt latest_fail
          let latest_fail = measured[result]
        end
        let probe = probe + 1
      end
      let earliest_pass = never
      let probe = 0
      while probe < probes
        let result = slot*probes + probe
        if outcome[result] and measured[result] gt latest_fail and measured[result] lt earliest_pass
          let earliest_pass = measured[result]
        end
        let probe = probe + 1
      end
      if earliest_pass lt never
        let pass_side[slot] = earliest_pass
        let pin[slot] = earliest_pass
      else
        if pin[slot] ne 0 and latest_fail ge pass_side[slot]
          echo "ERROR: spare flop search $&slot failed above its passing offset"
          quit 1
        end
      end
      let fail_side[slot] = latest_fail
      let slot = slot + 1
    end
  end

  * ---------------------------------------------------------------------------
  * Word check
  * ---------------------------------------------------------------------------

  * A word is launched on the rising edge of c250b and read on the next rising
  * edge of clk250. It holds four consecutive pairs, q0 first, at a latency
  * that the dividers' start phase sets, so latencies of 2 to 9 pairs are
  * tried and the one with fewest errors is kept, as word alignment does.
  * Pairs 0 to 2 are left out: they hold the line's idle level and are
  * captured while the capture clocks start up.
  let reads = vector(12)
  let words = 0
  let t_from = t_data + 6n
  let t_read = -1
  meas tran t_read when v(clk250)=$&half rise=1 td=$&t_from > /dev/null
  if t_read < 0
    echo "ERROR: no clk250 edge"
    quit 1
  end
  while t_read < t_stop - 200p and words < 12
    let reads[words] = t_read
    let words = words + 1
    let t_read = t_read + 4n
  end
  let errors_at = vector(8)
  let bits_at   = vector(8)
  let latency = 2
  while latency < 10
    let wrong = 0
    let bits = 0
    let word = 0
    while word < words
      let t_read = reads[word]
      let pair0 = floor((t_read - t_data)/1n) - latency - 3
      let index = 0
      foreach out q0 q1 q2 q3 q4 q5 q6 q7
        let pair   = pair0 + floor(index/2)
        let sample = t_data + pair*1n + (index % 2)*500p
        if pair ge first_pair and pair lt pairs
          let input  = -10
          let ref    = -10
          let output = -10
          meas tran input  find v(inp)      at=$&sample > /dev/null
          if index % 2 eq 0
            meas tran ref  find v(vrefeven) at=$&sample > /dev/null
            let shift = vref_even_trimmed - mid_level
          else
            meas tran ref  find v(vrefodd)  at=$&sample > /dev/null
            let shift = vref_odd_trimmed - mid_level
          end
          meas tran output find v($out)     at=$&t_read > /dev/null
          if input < -5 or ref < -5 or output < -5
            echo "ERROR: word measure failed"
            quit 1
          end
          * the slicer's threshold: its Vref less the trim that put it on mid
          let expect = input gt ref - shift
          if abs(output - expect*supply) > 0.2*supply
            let wrong = wrong + 1
          end
          let bits = bits + 1
        end
        let index = index + 1
      end
      let word = word + 1
    end
    let errors_at[latency - 2] = wrong
    let bits_at[latency - 2]   = bits
    let latency = latency + 1
  end
  let best = 0
  let latency = 1
  while latency < 8
    if errors_at[latency] lt errors_at[best]
      let best = latency
    end
    let latency = latency + 1
  end
  let errors[run]   = errors_at[best]
  let compared[run] = bits_at[best]
  echo "errors at latencies of 2 to 9 pairs, $amplitude_mv mV: $&errors_at"
  destroy all
  let run = run + 1
end

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

let index = 0
while index < 8
  if pin[index] = 0
    echo "ERROR: spare flop search $&index never passed"
    quit 1
  end
  let index = index + 1
end
if compared[0] < 48 or compared[1] < 48 or compared[2] < 48
  echo "ERROR: too few bits compared"
  quit 1
end
let times_ps = 1e12*pin
let setup_gap_ps = 1e12*setup_gap
let hold_gap_ps  = 1e12*hold_gap
echo "first-row dff setup and hold (ps) for rising and falling data, c500 then c500b: $&times_ps"
echo "setup gaps (ps) by amplitude, stream, clock and direction: $&setup_gap_ps"
echo "hold gaps (ps) by amplitude, stream, clock and direction: $&hold_gap_ps"

* -----------------------------------------------------------------------------
* Slack
* -----------------------------------------------------------------------------

* Slack is each gap less the spare flop's own time for its clock and
* direction. A stream and direction that never moved has no gap and leaves
* its slack at 1 s, so the move counts above must hold first.
let slack = vector(12)
let index = 0
while index < 12
  let slack[index] = never
  let index = index + 1
end
let slot = 0
while slot < 24
  let run    = floor(slot/8)
  let stream = floor((slot % 8)/4)
  let clock  = floor((slot % 4)/2)
  let pol    = slot % 2
  let figure = run*4 + stream*2
  if setup_gap[slot] lt never
    let value = setup_gap[slot] - pin[clock*4 + pol]
    if value lt slack[figure]
      let slack[figure] = value
    end
  end
  if hold_gap[slot] lt never
    let value = hold_gap[slot] - pin[clock*4 + 2 + pol]
    if value lt slack[figure + 1]
      let slack[figure + 1] = value
    end
  end
  let slot = slot + 1
end
let slack_ps = 1e12*slack

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let setup_slack_even_10mv_ps = slack_ps[0]
let hold_slack_even_10mv_ps  = slack_ps[1]
let setup_slack_odd_10mv_ps  = slack_ps[2]
let hold_slack_odd_10mv_ps   = slack_ps[3]
let setup_slack_even_50mv_ps = slack_ps[4]
let hold_slack_even_50mv_ps  = slack_ps[5]
let setup_slack_odd_50mv_ps  = slack_ps[6]
let hold_slack_odd_50mv_ps   = slack_ps[7]
let setup_slack_even_150mv_ps = slack_ps[8]
let hold_slack_even_150mv_ps  = slack_ps[9]
let setup_slack_odd_150mv_ps  = slack_ps[10]
let hold_slack_odd_150mv_ps   = slack_ps[11]
let demux_errors_10mv = errors[0]
let demux_bits_10mv   = compared[0]
let demux_errors_50mv = errors[1]
let demux_bits_50mv   = compared[1]
let demux_errors_150mv = errors[2]
let demux_bits_150mv   = compared[2]
let moves_even = counts[0]
let moves_odd  = counts[1]

* A run whose streams barely moved has no slack to show, so its slack
* figures are left out and their rows fail.
if moves_even ge 10 and moves_odd ge 10
  echo "setup_slack_even_10mv_ps = $&setup_slack_even_10mv_ps"
  echo "hold_slack_even_10mv_ps = $&hold_slack_even_10mv_ps"
  echo "setup_slack_odd_10mv_ps = $&setup_slack_odd_10mv_ps"
  echo "hold_slack_odd_10mv_ps = $&hold_slack_odd_10mv_ps"
else
  echo "no slack at 10 mV: the even and odd streams moved $&moves_even and $&moves_odd times"
end
echo "demux_errors_10mv = $&demux_errors_10mv"
echo "demux_bits_10mv = $&demux_bits_10mv"
let moves_even = counts[2]
let moves_odd  = counts[3]
if moves_even ge 10 and moves_odd ge 10
  echo "setup_slack_even_50mv_ps = $&setup_slack_even_50mv_ps"
  echo "hold_slack_even_50mv_ps = $&hold_slack_even_50mv_ps"
  echo "setup_slack_odd_50mv_ps = $&setup_slack_odd_50mv_ps"
  echo "hold_slack_odd_50mv_ps = $&hold_slack_odd_50mv_ps"
else
  echo "no slack at 50 mV: the even and odd streams moved $&moves_even and $&moves_odd times"
end
echo "demux_errors_50mv = $&demux_errors_50mv"
echo "demux_bits_50mv = $&demux_bits_50mv"
let moves_even = counts[4]
let moves_odd  = counts[5]
if moves_even ge 10 and moves_odd ge 10
  echo "setup_slack_even_150mv_ps = $&setup_slack_even_150mv_ps"
  echo "hold_slack_even_150mv_ps = $&hold_slack_even_150mv_ps"
  echo "setup_slack_odd_150mv_ps = $&setup_slack_odd_150mv_ps"
  echo "hold_slack_odd_150mv_ps = $&hold_slack_odd_150mv_ps"
else
  echo "no slack at 150 mV: the even and odd streams moved $&moves_even and $&moves_odd times"
end
echo "demux_errors_150mv = $&demux_errors_150mv"
echo "demux_bits_150mv = $&demux_bits_150mv"
echo "vref_trim_even_mv = $&vref_trim_even_mv"
echo "vref_trim_odd_mv = $&vref_trim_odd_mv"
.endc

.end
