demux timing: rx_data capture margins with a 10 mV slicer input
* -----------------------------------------------------------------------------
* demux_timing.sp    Capture margins and word check of rx_data
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Timing and levels
* -----------------------------------------------------------------------------

* sclk rises at tclock + j*period (cycle j, plus the bench buffer delay).
* Bit 0 is centred on cycle 2, so even bit 2m lands on cycle m+2.
.param period = 1n
.param tedge  = 50p
.param tclock = 1n
.param tdata  = {tclock+2*period}
.param mid    = {0.0944*vdd}
.param high   = {mid+0.01}
.param low    = {mid-0.01}

* Gear integration, because trapezoidal steps collapse at the clock source's
* breakpoints at ss with a 1 ps step limit
.option method=gear

.csparam supply  = {vdd}
.csparam mid_level = {mid}
.csparam tfirst  = {tclock}
.csparam tperiod = {period}

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Slicer clocks
* -----------------------------------------------------------------------------

* Two sources in antiphase, each through 100 ohm into an inverter the size of
* a final clock buffer.
vclock_even  clock_even_source 0 pulse({vdd} 0 {tclock-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vclock_odd   clock_odd_source  0 pulse(0 {vdd} {tclock-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
rclock_even  clock_even_source clock_even_in 100
rclock_odd   clock_odd_source  clock_odd_in  100

xbuffer_even_p  sclk  clock_even_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_even_n  sclk  clock_even_in 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xbuffer_odd_p   sclkb clock_odd_in  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuffer_odd_n   sclkb clock_odd_in  0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

cw_sclk   sclk  0 10f    $ about 100 um of met2 from the final buffers
cw_sclkb  sclkb 0 10f    $ about 100 um of met2 from the final buffers

* -----------------------------------------------------------------------------
* Slicer input and references
* -----------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones), first 128 bits, 10 mV either side of
* the mid level with 50 ps edges
vdata  data_source 0 pwl(0 {low}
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
* Device
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/rx_data.spice

xdut inp vrefeven vrefodd sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd 0 rx_data

* -----------------------------------------------------------------------------
* Elastic FIFO inputs
* -----------------------------------------------------------------------------

* 3 fF for a logic flip-flop input on each net, plus about 50 um of met2
cload_q0     q0     0 3f
cload_q1     q1     0 3f
cload_q2     q2     0 3f
cload_q3     q3     0 3f
cload_q4     q4     0 3f
cload_q5     q5     0 3f
cload_q6     q6     0 3f
cload_q7     q7     0 3f
cload_clk250 clk250 0 3f
cw_q0        q0     0 5f
cw_q1        q1     0 5f
cw_q2        q2     0 5f
cw_q3        q3     0 5f
cw_q4        q4     0 5f
cw_q5        q5     0 5f
cw_q6        q6     0 5f
cw_q7        q7     0 5f
cw_clk250    clk250 0 5f

.control
set num_threads=1

* A 5 ps step limit, then linearize onto a 1 ps grid, gives the margins of a
* 1 ps limit within 1 ps at a fifth of the CPU time.
save v(xdut.even) v(xdut.odd) v(xdut.even_raw) v(xdut.c500) v(xdut.c500b)
+ v(sclk) v(sclkb) v(clk250) v(inp) v(vrefeven) v(vrefodd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* Each slicer's Vref is first trimmed so that its threshold sits on the mid
* level, as training does, because the drawn pair carries some 10 mV of
* offset, which would leave one side of a 10 mV input at the threshold. The
* line holds its low level, 10 mV under mid, until the first bit at 5.7 ns,
* so six trials to 3.5 ns bisect each Vref for the level at which that
* slicer's held decision turns, and the Vref is then raised by 10 mV.
let trim_low  = vector(2)
let trim_high = vector(2)
let trim_low[0]  = mid_level - 40m
let trim_low[1]  = mid_level - 40m
let trim_high[0] = mid_level + 40m
let trim_high[1] = mid_level + 40m
let trial = 0
while trial < 6
  let vref_even = (trim_low[0] + trim_high[0])/2
  let vref_odd  = (trim_low[1] + trim_high[1])/2
  alter vvref_even dc = $&vref_even
  alter vvref_odd  dc = $&vref_odd
  tran 1p 3.5n 0 5p
  let last = length(time) - 1
  if v(xdut.even_raw)[last] gt supply/2
    let trim_low[0] = vref_even
  else
    let trim_high[0] = vref_even
  end
  if v(xdut.odd)[last] gt supply/2
    let trim_low[1] = vref_odd
  else
    let trim_high[1] = vref_odd
  end
  destroy $curplot
  let trial = trial + 1
end
let vref_even = (trim_low[0] + trim_high[0])/2 + 10m
let vref_odd  = (trim_low[1] + trim_high[1])/2 + 10m
if abs(vref_even - mid_level) gt 38m or abs(vref_odd - mid_level) gt 38m
  echo "ERROR: a slicer threshold lies outside the trim range"
  quit 1
end
alter vvref_even dc = $&vref_even
alter vvref_odd  dc = $&vref_odd
let vref_even_offset_mv = (vref_even - mid_level)*1e3
let vref_odd_offset_mv  = (vref_odd - mid_level)*1e3

tran 1p 72.5n 0 5p
linearize

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

let half     = supply/2
let never    = 1
let first    = 1
let last     = 67
let maxword  = 66
let minmoves = 20

* -----------------------------------------------------------------------------
* Capture margins
* -----------------------------------------------------------------------------

* For each pair of consecutive capture edges, the data's single move between
* them sets the hold side of the first edge and the setup side of the second.
* Times are the first 1 ps sample past mid-supply at the pins of the dffs.
* even_raw is judged at the rising edge of sclk, where the retiming latch
* closes. It is open while sclk is low, so a decision that lands after the
* falling edge still passes.
let margin = vector(3)
let moves  = vector(3)
let setup_ps = 0
let hold_ps  = 0
let stream = 0
foreach node xdut.even xdut.odd xdut.even_raw
  if stream < 2
    let clocka = v(xdut.c500)
    let clockb = v(xdut.c500b)
    let offset = 0
  else
    let clocka = v(sclk)
    let clockb = v(sclk)
    let offset = -tperiod/4
  end
  let data  = v($node)
  let worst_setup = never
  let worst_hold  = never
  let count = 0
  let edge  = vector(2)

  let cycle = first
  while cycle <= last
    let side = 0
    while side < 2
      let start = tfirst + (cycle+side)*tperiod + offset
      let stop  = start + tperiod
      let rise_a = vecmin(time + never*((time lt start) + (time ge stop) + (clocka lt half)))
      let rise_b = vecmin(time + never*((time lt start) + (time ge stop) + (clockb lt half)))
      let edge[side] = (rise_a gt rise_b)*rise_a + (rise_a le rise_b)*rise_b
      let side = side + 1
    end
    let open  = edge[0]
    let close = edge[1]
    if open >= never or close >= never
      echo "ERROR: capture edge missing in cycle $&cycle"
      quit 1
    end

    let state = -10
    meas tran state find v($node) at=$&open > /dev/null
    if state < -5
      echo "ERROR: data level measure failed"
      quit 1
    end
    let level = state gt half
    let move  = vecmin(time + never*((time le open) + (time ge close) + ((data gt half) eq level)))
    if move < never
      let back = vecmin(time + never*((time le move) + (time ge close) + ((data gt half) ne level)))
      let setup = close - move
      let hold  = move - open
      if back < never
        echo "glitch on $node in cycle $&cycle"
        let setup = 0
      end
      if setup < worst_setup
        let worst_setup = setup
      end
      if hold < worst_hold
        let worst_hold = hold
      end
      let count = count + 1
    end
    let cycle = cycle + 1
  end

  if count < minmoves
    echo "ERROR: too few data moves on $node"
    quit 1
  end
  let margin[stream] = (worst_setup lt worst_hold)*worst_setup + (worst_setup ge worst_hold)*worst_hold
  let moves[stream]  = count
  let setup_ps = 1e12*worst_setup
  let hold_ps  = 1e12*worst_hold
  echo "$node: setup side $&setup_ps ps, hold side $&hold_ps ps, $&count moves"
  let stream = stream + 1
end

* -----------------------------------------------------------------------------
* Word check
* -----------------------------------------------------------------------------

* A word is launched on the rising edge of c250b and read on the next rising
* edge of clk250. The word read in cycle j holds pairs j-7 to j-4, q0 first.
let errors = 0
let bits   = 0
let words  = 0
let cycle  = 8
while cycle <= maxword + 4
  let start = tfirst + cycle*tperiod
  let stop  = start + tperiod
  let level = -10
  meas tran level find v(clk250) at=$&start > /dev/null
  if level < -5
    echo "ERROR: clk250 level measure failed"
    quit 1
  end
  let read = vecmin(time + never*((time lt start) + (time ge stop) + (v(clk250) lt half)))
  if level < half and read < never
    let index = 0
    foreach out q0 q1 q2 q3 q4 q5 q6 q7
      let pair   = cycle - 7 + floor(index/2)
      let sample = tfirst + pair*tperiod + (index % 2)*tperiod/2
      let input  = -10
      let ref    = -10
      let output = -10
      meas tran input  find v(inp)      at=$&sample > /dev/null
      if index % 2 eq 0
        meas tran ref  find v(vrefeven) at=$&sample > /dev/null
        let shift = vref_even_offset_mv*1m
      else
        meas tran ref  find v(vrefodd)  at=$&sample > /dev/null
        let shift = vref_odd_offset_mv*1m
      end
      meas tran output find v($out)     at=$&read   > /dev/null
      if input < -5 or ref < -5 or output < -5
        echo "ERROR: word measure failed"
        quit 1
      end
      * the slicer's threshold: its Vref less the trim that put it on mid
      let expect = input gt ref - shift
      if abs(output - expect*supply) > 0.2*supply
        let errors = errors + 1
      end
      let bits  = bits + 1
      let index = index + 1
    end
    let words = words + 1
  end
  let cycle = cycle + 1
end

if words < 12
  echo "ERROR: too few words read"
  quit 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let margin_even_ps   = 1e12*margin[0]
let margin_odd_ps    = 1e12*margin[1]
let margin_retime_ps = 1e12*margin[2]
echo "margin_even_ps = $&margin_even_ps"
echo "margin_odd_ps = $&margin_odd_ps"
echo "margin_retime_ps = $&margin_retime_ps"
echo "demux_errors = $&errors"
echo "demux_bits = $&bits"
echo "vref_trim_even_mv = $&vref_even_offset_mv"
echo "vref_trim_odd_mv = $&vref_odd_offset_mv"
.endc

.end
