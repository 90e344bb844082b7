dff bench: clock-to-q, setup and hold at 1 GHz
* -----------------------------------------------------------------------------
* dff.sp    Clock-to-q, setup and hold of the dff at 1 GHz
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Stimulus parameters
* -----------------------------------------------------------------------------

* The measured clock edge starts at 2.5 ns and its mid-point is about 2.525 ns.
* d holds level0, moves to level1 with its mid-point at tfirst, and to level2
* with its mid-point at tsecond. Levels are fractions of vdd.
.param level0  = 0
.param level1  = 1
.param level2  = 1
.param tfirst  = 2.1n
.param tsecond = 10n
.param tedge   = 50p
.csparam supply = {vdd}

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* 1 GHz, 50 ps edges behind 100 ohm
vclock  clock_source 0 pulse(0 {vdd} 0.5n {tedge} {tedge} 0.45n 1n)
rclock  clock_source clk 100

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------

vdata   data_source 0 pwl(0 {level0*vdd}
+                           {tfirst-tedge/2}  {level0*vdd}
+                           {tfirst+tedge/2}  {level1*vdd}
+                           {tsecond-tedge/2} {level1*vdd}
+                           {tsecond+tedge/2} {level2*vdd})
rdata   data_source d 100

* -----------------------------------------------------------------------------
* Device and load
* -----------------------------------------------------------------------------

xdut    d   clk q     vdd 0 dff

* next demux stage, plus about 20 um of met1 between them
xnext   q   clk qnext vdd 0 dff
cw_q    q   0   2f

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Search settings
* -----------------------------------------------------------------------------

let half      = supply/2
let clockmid  = 2.525e-9
let tsample   = 3.4e-9
let tstop     = 3.6e-9
let degrade   = 1.1
let steps     = 11

* every vector lives in the const plot, because each run's plot is destroyed
let tclk   = 0
let tq     = 0
let td     = 0
let vcheck = 0
let vend   = 0
let tcheck = 0
let tlast  = 0
let offset = 0
let tdata  = 0
let tback  = 0
let target = 0
let early  = 0
let late   = 0
let step   = 0
let good   = 0
let pol    = 0
let tcq    = vector(2)
let setup  = vector(2)
let hold   = vector(2)

* -----------------------------------------------------------------------------
* Nominal clock-to-q, data settled 400 ps ahead
* -----------------------------------------------------------------------------

let pol = 0
while pol < 2
  let target = 1-pol
  alterparam level0  = $&pol
  alterparam level1  = $&target
  alterparam level2  = $&target
  alterparam tfirst  = 2.125n
  alterparam tsecond = 10n
  reset
  tran 1p $&tstop 0 2p

  let tclk = -1
  let tq   = -1
  meas tran tclk when v(clk)=$&half rise=3 > /dev/null
  meas tran tq   when v(q)=$&half cross=1 from=2.4n > /dev/null
  if tclk < 0 or tq < 0
    echo "ERROR: clock-to-q measure failed"
    quit 1
  end
  let tcq[pol] = tq - tclk
  destroy $curplot
  let pol = pol + 1
end

let tcq_worst = vecmax(tcq)
let first = tcq[0]
let second = tcq[1]
echo "clock-to-q: q rising $&first s, q falling $&second s"

* -----------------------------------------------------------------------------
* Setup search
* -----------------------------------------------------------------------------

* A run passes when q is past mid-swing by degrade times the nominal
* clock-to-q and still right at tsample. Only find-at measures are used in the
* loop because a failed when-measure would void the run.
let pol = 0
while pol < 2
  let target = 1-pol
  let early  = 400e-12
  let late   = -100e-12
  let step   = 0
  while step < steps
    let offset = (early+late)/2
    let tdata  = clockmid-offset
    alterparam level0  = $&pol
    alterparam level1  = $&target
    alterparam level2  = $&target
    alterparam tfirst  = $&tdata
    alterparam tsecond = 10n
    reset
    tran 1p $&tstop 0 2p

    let vcheck = -10
    let vend   = -10
    let tcheck = clockmid + degrade*tcq[pol]
    meas tran vcheck find v(q) at=$&tcheck  > /dev/null
    meas tran vend   find v(q) at=$&tsample > /dev/null
    if vcheck < -5 or vend < -5
      echo "ERROR: setup measure failed"
      quit 1
    end
    let good = (abs(vcheck - target*supply) lt half) and (abs(vend - target*supply) lt 0.1*supply)
    destroy $curplot
    if good
      let early = offset
    else
      let late = offset
    end
    let step = step + 1
  end

  * the passing boundary, measured at the pins
  let tdata = clockmid-early
  alterparam tfirst = $&tdata
  reset
  tran 1p $&tstop 0 2p
  let tclk = -1
  let td   = -1
  meas tran tclk when v(clk)=$&half rise=3 > /dev/null
  meas tran td   when v(d)=$&half cross=1 > /dev/null
  if tclk < 0 or td < 0
    echo "ERROR: setup boundary measure failed"
    quit 1
  end
  let setup[pol] = tclk - td
  destroy $curplot
  let pol = pol + 1
end

let first = setup[0]
let second = setup[1]
echo "setup: d rising $&first s, d falling $&second s"

* -----------------------------------------------------------------------------
* Hold search
* -----------------------------------------------------------------------------

* d settles 400 ps ahead of the edge and moves back after it. The later d
* moves, the safer the capture.
let pol = 0
while pol < 2
  let target = 1-pol
  let late   = 400e-12
  let early  = -300e-12
  let step   = 0
  while step < steps
    let offset = (early+late)/2
    let tdata  = clockmid-400e-12
    let tback  = clockmid+offset
    alterparam level0  = $&pol
    alterparam level1  = $&target
    alterparam level2  = $&pol
    alterparam tfirst  = $&tdata
    alterparam tsecond = $&tback
    reset
    tran 1p $&tstop 0 2p

    let vcheck = -10
    let vend   = -10
    let tcheck = clockmid + degrade*tcq[pol]
    let tlast  = clockmid + 0.9e-9
    meas tran vcheck find v(q) at=$&tcheck > /dev/null
    meas tran vend   find v(q) at=$&tlast  > /dev/null
    if vcheck < -5 or vend < -5
      echo "ERROR: hold measure failed"
      quit 1
    end
    let good = (abs(vcheck - target*supply) lt half) and (abs(vend - target*supply) lt 0.1*supply)
    destroy $curplot
    if good
      let late = offset
    else
      let early = offset
    end
    let step = step + 1
  end

  let tback = clockmid+late
  alterparam tsecond = $&tback
  reset
  tran 1p $&tstop 0 2p
  let tclk = -1
  let td   = -1
  meas tran tclk when v(clk)=$&half rise=3 > /dev/null
  meas tran td   when v(d)=$&half cross=2 > /dev/null
  if tclk < 0 or td < 0
    echo "ERROR: hold boundary measure failed"
    quit 1
  end
  let hold[pol] = td - tclk
  destroy $curplot
  let pol = pol + 1
end

let first = hold[0]
let second = hold[1]
echo "hold: d falling after a rise $&first s, d rising after a fall $&second s"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let clk_to_q_ps = 1e12*tcq_worst
let setup_ps    = 1e12*vecmax(setup)
let hold_ps     = 1e12*vecmax(hold)
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc

.end
