tx_serializer testbench, PRBS7 words into the 2 Gb/s tap streams

.include $ROOT/spice/top/tx_serializer.spice

* -----------------------------------------------------------------------------
* Supply, clock and reset
* -----------------------------------------------------------------------------
vsup   vdd   0    {vdd}
vclk   clks  0    pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
rclk   clks  clk  100
vrst   rsts  0    pwl(0 {vdd} 6.2n {vdd} 6.25n 0)
rrst   rsts  rst  2k

* -----------------------------------------------------------------------------
* Data words
* -----------------------------------------------------------------------------
* PRBS7 (x^7 + x^6 + 1, all-ones seed), bit 8w+i of the sequence on d(i) of
* word w. Word w is launched 0.6 ns after the clk250 falling edge near
* 9.1 + 4w ns, within the 2 ns the logic has before the capturing rising edge.
vd0  ds0 0 pwl(
+ 0 0  21.700n 0  21.750n {vdd}  25.700n {vdd}  25.750n 0  29.700n 0
+ 29.750n {vdd}  33.700n {vdd}  33.750n 0  45.700n 0  45.750n {vdd}  61.700n {vdd}
+ 61.750n 0  69.700n 0  69.750n {vdd}  73.700n {vdd}  73.750n 0)
rd0  ds0 d0 2k

vd1  ds1 0 pwl(
+ 0 0  21.700n 0  21.750n {vdd}  25.700n {vdd}  25.750n 0  29.700n 0
+ 29.750n {vdd}  37.700n {vdd}  37.750n 0  45.700n 0  45.750n {vdd}  57.700n {vdd}
+ 57.750n 0  61.700n 0  61.750n {vdd}  65.700n {vdd}  65.750n 0  69.700n 0
+ 69.750n {vdd}  73.700n {vdd}  73.750n 0)
rd1  ds1 d1 2k

vd2  ds2 0 pwl(
+ 0 0  17.700n 0  17.750n {vdd}  37.700n {vdd}  37.750n 0  41.700n 0
+ 41.750n {vdd}  45.700n {vdd}  45.750n 0  61.700n 0  61.750n {vdd}  73.700n {vdd}
+ 73.750n 0)
rd2  ds2 d2 2k

vd3  ds3 0 pwl(
+ 0 0  21.700n 0  21.750n {vdd}  25.700n {vdd}  25.750n 0  33.700n 0
+ 33.750n {vdd}  37.700n {vdd}  37.750n 0  45.700n 0  45.750n {vdd}  53.700n {vdd}
+ 53.750n 0  57.700n 0  57.750n {vdd}  65.700n {vdd}  65.750n 0  69.700n 0
+ 69.750n {vdd}  73.700n {vdd}  73.750n 0  77.700n 0  77.750n {vdd})
rd3  ds3 d3 2k

vd4  ds4 0 pwl(
+ 0 0  13.700n 0  13.750n {vdd}  21.700n {vdd}  21.750n 0  25.700n 0
+ 25.750n {vdd}  41.700n {vdd}  41.750n 0  45.700n 0  45.750n {vdd}  53.700n {vdd}
+ 53.750n 0  65.700n 0  65.750n {vdd}  73.700n {vdd}  73.750n 0  77.700n 0
+ 77.750n {vdd})
rd4  ds4 d4 2k

vd5  ds5 0 pwl(
+ 0 0  13.700n 0  13.750n {vdd}  17.700n {vdd}  17.750n 0  25.700n 0
+ 25.750n {vdd}  29.700n {vdd}  29.750n 0  33.700n 0  33.750n {vdd}  45.700n {vdd}
+ 45.750n 0  49.700n 0  49.750n {vdd}  61.700n {vdd}  61.750n 0  69.700n 0
+ 69.750n {vdd}  77.700n {vdd}  77.750n 0)
rd5  ds5 d5 2k

vd6  ds6 0 pwl(
+ 0 0  9.700n 0  9.750n {vdd}  13.700n {vdd}  13.750n 0  21.700n 0
+ 21.750n {vdd}  25.700n {vdd}  25.750n 0  29.700n 0  29.750n {vdd}  33.700n {vdd}
+ 33.750n 0  37.700n 0  37.750n {vdd}  41.700n {vdd}  41.750n 0  45.700n 0
+ 45.750n {vdd}  73.700n {vdd}  73.750n 0)
rd6  ds6 d6 2k

vd7  ds7 0 pwl(
+ 0 0  33.700n 0  33.750n {vdd}  37.700n {vdd}  37.750n 0  57.700n 0
+ 57.750n {vdd}  65.700n {vdd}  65.750n 0)
rd7  ds7 d7 2k


* -----------------------------------------------------------------------------
* Block and loads
* -----------------------------------------------------------------------------
xdut   d0 d1 d2 d3 d4 d5 d6 d7 clk rst main preb postb clkline clk250 clk125
+      vdd 0 tx_serializer

* Next stage of each stream: the two stream buffers at the head of tx_driver,
* 10/4 um and 40/16 um, the second with its 80 fF of wire along the slice row
.subckt stream_buffer in vdd vss
xp1   mid  in   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xn1   mid  in   vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp2   out  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2   out  mid  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw    out  vss  80f
.ends stream_buffer

xbufmain   main     vdd 0 stream_buffer
xbufpreb   preb     vdd 0 stream_buffer
xbufpostb  postb    vdd 0 stream_buffer
xbufclk    clkline  vdd 0 stream_buffer
cw_main    main     0   3f    $ about 30 um of met2 to the driver
cw_preb    preb     0   3f    $ about 30 um of met2 to the driver
cw_postb   postb    0   3f    $ about 30 um of met2 to the driver
cw_clk     clkline  0   3f    $ about 30 um of met2 to the driver

* logic clock tree inputs, estimate
c250     clk250   0  20f
c125     clk125   0  20f

.control
set num_threads=1
tran 2p 82n

* ---------------------------------------------------------------------------
* Setup
* ---------------------------------------------------------------------------
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vth = vsup / 2
let first_launch = 9.7e-9 + 25e-12
let half = 150e-12

let errors = 0
let bits = 0
let worst_skew = 0
let worst_hold = 1
let worst_setup = 1
let lat_min = 1
let lat_max = 0
let failed = 0
let ui_min = 1
let ui_max = 0

* ---------------------------------------------------------------------------
* Words 1 to 16
* ---------------------------------------------------------------------------
let w = 1
while w le 16
  * launch edge and launch window
  let tlaunch = first_launch + w * 4e-9
  let tfall = -1
  let trise = -1
  let tfrom = tlaunch - 1.5e-9
  meas tran tfall when v(clk250)=$&vth fall=1 td=$&tfrom > /dev/null
  meas tran trise when v(clk250)=$&vth rise=1 td=$&tfall > /dev/null
  if tfall lt 0 or trise lt 0
    let failed = 1
    break
  end
  let hold = tlaunch - tfall
  let setup = trise - tlaunch
  if hold lt worst_hold
    let worst_hold = hold
  end
  if setup lt worst_setup
    let worst_setup = setup
  end

  * first bit of the word at the clock lane
  let tstart = -1
  let tfrom = tfall + 3.8e-9
  meas tran tstart when v(clkline)=$&vth rise=1 td=$&tfrom > /dev/null
  if tstart lt 0 or tstart gt tfall + 4.8e-9
    let failed = 1
    break
  end
  let latency = tstart - tfall
  if latency lt lat_min
    let lat_min = latency
  end
  if latency gt lat_max
    let lat_max = latency
  end

  * eight bits between clkline crossings
  let j = 0
  let tb = tstart
  while j lt 8
    let tnext = -1
    let tfrom = tb + 100e-12
    meas tran tnext when v(clkline)=$&vth cross=1 td=$&tfrom > /dev/null
    if tnext lt 0
      let failed = 1
      break
    end

    let ui_min = min(ui_min, tnext - tb)
    let ui_max = max(ui_max, tnext - tb)

    * samples in the middle of the bit
    let n = 8 * w + j
    let tmid = (tb + tnext) / 2
    let vm = -10
    let vp = -10
    let vq = -10
    meas tran vm find v(main) at=$&tmid > /dev/null
    meas tran vp find v(preb) at=$&tmid > /dev/null
    meas tran vq find v(postb) at=$&tmid > /dev/null
    if vm lt -5 or vp lt -5 or vq lt -5
      let failed = 1
      break
    end
    let bm = vm gt vth
    let bp = vp gt vth
    let bq = vq gt vth
    if bm ne sent[n]
      let errors = errors + 1
    end
    if bp ne 1 - sent[n + 1]
      let errors = errors + 1
    end
    if bq ne 1 - sent[n - 1]
      let errors = errors + 1
    end
    let bits = bits + 1

    * edge spread at the boundary that starts this bit
    let tmin = tb
    let tmax = tb
    let tfrom = tb - half
    let tto = tb + half
    let v0 = -10
    let v1 = -10
    meas tran v0 find v(main) at=$&tfrom > /dev/null
    meas tran v1 find v(main) at=$&tto > /dev/null
    if v0 lt -5 or v1 lt -5
      let failed = 1
    end
    if (v0 gt vth) ne (v1 gt vth)
      let te = -1
      meas tran te when v(main)=$&vth cross=1 td=$&tfrom > /dev/null
      if te lt 0
        let failed = 1
      end
      let tmin = min(tmin, te)
      let tmax = max(tmax, te)
    end
    let v0 = -10
    let v1 = -10
    meas tran v0 find v(preb) at=$&tfrom > /dev/null
    meas tran v1 find v(preb) at=$&tto > /dev/null
    if v0 lt -5 or v1 lt -5
      let failed = 1
    end
    if (v0 gt vth) ne (v1 gt vth)
      let te = -1
      meas tran te when v(preb)=$&vth cross=1 td=$&tfrom > /dev/null
      if te lt 0
        let failed = 1
      end
      let tmin = min(tmin, te)
      let tmax = max(tmax, te)
    end
    let v0 = -10
    let v1 = -10
    meas tran v0 find v(postb) at=$&tfrom > /dev/null
    meas tran v1 find v(postb) at=$&tto > /dev/null
    if v0 lt -5 or v1 lt -5
      let failed = 1
    end
    if (v0 gt vth) ne (v1 gt vth)
      let te = -1
      meas tran te when v(postb)=$&vth cross=1 td=$&tfrom > /dev/null
      if te lt 0
        let failed = 1
      end
      let tmin = min(tmin, te)
      let tmax = max(tmax, te)
    end
    if tmax - tmin gt worst_skew
      let worst_skew = tmax - tmin
    end

    let tb = tnext
    let j = j + 1
  end
  if failed gt 0
    break
  end
  let w = w + 1
end

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
if failed gt 0 or bits lt 100
  echo "serializer: a measurement failed, no figures"
  quit 1
end
let latency_ps = lat_min * 1e12
let latency_spread_ps = (lat_max - lat_min) * 1e12
let skew_ps = worst_skew * 1e12
let launch_hold_ps = worst_hold * 1e12
let launch_setup_ps = worst_setup * 1e12
let ui_min_ps = ui_min * 1e12
let ui_max_ps = ui_max * 1e12
echo "serial_bits = $&bits"
echo "serial_errors = $&errors"
echo "latency_ps = $&latency_ps"
echo "latency_spread_ps = $&latency_spread_ps"
echo "edge_skew_ps = $&skew_ps"
echo "ui_min_ps = $&ui_min_ps"
echo "ui_max_ps = $&ui_max_ps"
echo "launch_hold_ps = $&launch_hold_ps"
echo "launch_setup_ps = $&launch_setup_ps"
quit 0
.endc

.end
