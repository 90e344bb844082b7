mux2_final testbench, edge timing against the tied clock lane mux

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vclkb  clkbs  0      pulse({vdd} 0 0.5n 50p 50p 450p 1n)
rclk   clks   clk    50
rclkb  clkbs  clkb   50

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* Bit 2k goes out on a while clk is high in cycle k, bit 2k+1 on b while clk
* is low. Each input moves 150 ps after its mux stops selecting it, as the
* tap latches do.
va     as     0      pwl(
+ 0 0  1.150n 0  1.200n {vdd}  2.150n {vdd}  2.200n 0  4.150n 0
+ 4.200n {vdd}  5.150n {vdd}  5.200n 0  6.150n 0  6.200n {vdd}  7.150n {vdd}
+ 7.200n 0  8.150n 0  8.200n {vdd}  9.150n {vdd}  9.200n 0  11.150n 0
+ 11.200n {vdd}  12.150n {vdd}  12.200n 0  13.150n 0  13.200n {vdd}  15.150n {vdd}
+ 15.200n 0)
vb     bs     0      pwl(
+ 0 {vdd}  1.650n {vdd}  1.700n 0  2.650n 0  2.700n {vdd}  5.650n {vdd}
+ 5.700n 0  8.650n 0  8.700n {vdd}  10.650n {vdd}  10.700n 0  11.650n 0
+ 11.700n {vdd}  14.650n {vdd}  14.700n 0  15.650n 0  15.700n {vdd})
ra     as     a      2k
rb     bs     b      2k

* -----------------------------------------------------------------------------
* Data mux and clock lane mux
* -----------------------------------------------------------------------------
xdata  a   b   clk clkb ydata vdd 0 mux2_final
xlane  vdd 0   clk clkb ylane vdd 0 mux2_final

* Next stage of each stream: the two stream buffers at the head of tx_driver,
* 10/4 um and 40/16 um, the second with its 80 fF of wire along the slice row
.subckt stream_buffer in vdd vss
xp1   mid  in   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xn1   mid  in   vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp2   out  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2   out  mid  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw    out  vss  80f
.ends stream_buffer

xbufdata  ydata  vdd 0 stream_buffer
xbuflane  ylane  vdd 0 stream_buffer
cw_data   ydata  0   3f    $ about 30 um of met2 to the driver
cw_lane   ylane  0   3f    $ about 30 um of met2 to the driver

.control
set num_threads=1
tran 2p 16.6n

compose bits values 0 1 1 0 0 1 0 1 1 1 0 0 1 0 0 0 1 1 0 1 0 0 1 1 0 1 1 1 1 0 0 1
meas tran vsup avg v(vdd) from=0.1n to=0.4n > /dev/null
let vth = vsup / 2

let failed = 0
let edges = 0
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let skew = 0

* ---------------------------------------------------------------------------
* Boundaries 2 to 31, one per clock edge
* ---------------------------------------------------------------------------
let n = 2
while n lt 32
  * clock edge that starts bit n
  let tedge = -1
  let tfrom = 0.3e-9 + n * 0.5e-9
  if n % 2 eq 0
    meas tran tedge when v(clk)=$&vth rise=1 td=$&tfrom > /dev/null
  else
    meas tran tedge when v(clk)=$&vth fall=1 td=$&tfrom > /dev/null
  end
  if tedge lt 0
    let failed = 1
    break
  end

  * clock lane edge
  let tlane = -1
  meas tran tlane when v(ylane)=$&vth cross=1 td=$&tedge > /dev/null
  if tlane lt 0 or tlane gt tedge + 0.45e-9
    let failed = 1
    break
  end

  * data edge where the bit changes, none where it does not
  let v0 = -10
  let v1 = -10
  let tto = tedge + 0.45e-9
  meas tran v0 find v(ydata) at=$&tedge > /dev/null
  meas tran v1 find v(ydata) at=$&tto > /dev/null
  if v0 lt -5 or v1 lt -5
    let failed = 1
    break
  end
  if (v1 gt vth) ne bits[n]
    let failed = 1
    break
  end
  if bits[n] ne bits[n - 1]
    let tdata = -1
    meas tran tdata when v(ydata)=$&vth cross=1 td=$&tedge > /dev/null
    if tdata lt 0 or tdata gt tto
      let failed = 1
      break
    end
    let delay = tdata - tedge
    if bits[n] eq 1
      let rise_min = min(rise_min, delay)
      let rise_max = max(rise_max, delay)
    else
      let fall_min = min(fall_min, delay)
      let fall_max = max(fall_max, delay)
    end
    let skew = max(skew, abs(tdata - tlane))
    let edges = edges + 1
  end
  let n = n + 1
end

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
if failed gt 0 or edges lt 10 or rise_max eq 0 or fall_max eq 0
  echo "mux2_final: a measurement failed, no figures"
  quit 1
end
let delay_rise_ps = rise_max * 1e12
let delay_fall_ps = fall_max * 1e12
let delay_spread_ps = (max(rise_max, fall_max) - min(rise_min, fall_min)) * 1e12
let lane_skew_ps = skew * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "lane_skew_ps = $&lane_skew_ps"
quit 0
.endc

.end
