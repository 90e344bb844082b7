div2 testbench, 1 GHz input with reset and the tree loads

* -----------------------------------------------------------------------------
* Supply, clock and reset
* -----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk   clks   clk    100
vrst   rsts   0      pwl(0 {vdd} 4.2n {vdd} 4.25n 0 21.2n 0 21.25n {vdd})
rrst   rsts   rst    2k

* -----------------------------------------------------------------------------
* Divider and its loads
* -----------------------------------------------------------------------------
xdiv   clk rst q qb vdd 0 div2

* next divider and the 4:2 stage clock pins, as in the tree
xnext  q   rst q2 q2b vdd 0 div2
xmux1  0   0   qb  q  y1  vdd 0 mux2
xmux2  0   0   qb  q  y2  vdd 0 mux2
cw_q   q   0   5f    $ about 50 um of met2
cw_qb  qb  0   5f    $ about 50 um of met2

.control
set num_threads=1
tran 2p 23n

meas tran vsup avg v(vdd) from=0.1n to=0.4n > /dev/null
let vth = vsup / 2
let failed = 0

* ---------------------------------------------------------------------------
* Reset holds q low while the clock runs
* ---------------------------------------------------------------------------
let q_reset = 10
meas tran q_reset max v(q) from=1.6n to=4.2n > /dev/null
if q_reset gt 9
  let failed = 1
end

* The second assertion at 21.2 ns finds the next divider with q2 high. Its own
* clock is then held low, so only an asynchronous reset brings q2 down.
let q2_before = -10
let q2_reset = 10
meas tran q2_before find v(q2) at=21.2n > /dev/null
meas tran q2_reset max v(q2) from=21.8n to=23n > /dev/null
if q2_before lt vth or q2_reset gt 9
  let failed = 1
end

* ---------------------------------------------------------------------------
* Clock to output over six output periods
* ---------------------------------------------------------------------------
let ck_q_max = 0
let skew_max = 0
let high_sum = 0
let low_sum = 0
let k = 0
while k lt 6
  let tfrom = 7.3e-9 + k * 2e-9
  let tck1 = -1
  let tck2 = -1
  let tq1 = -1
  let tq2 = -1
  let tqb1 = -1
  let tqb2 = -1
  meas tran tck1 when v(clk)=$&vth rise=1 td=$&tfrom > /dev/null
  meas tran tq1 when v(q)=$&vth cross=1 td=$&tck1 > /dev/null
  meas tran tqb1 when v(qb)=$&vth cross=1 td=$&tck1 > /dev/null
  meas tran tck2 when v(clk)=$&vth rise=1 td=$&tq1 > /dev/null
  meas tran tq2 when v(q)=$&vth cross=1 td=$&tck2 > /dev/null
  meas tran tqb2 when v(qb)=$&vth cross=1 td=$&tck2 > /dev/null
  if tck1 lt 0 or tq1 lt 0 or tqb1 lt 0 or tck2 lt 0 or tq2 lt 0 or tqb2 lt 0
    let failed = 1
    break
  end

  * one output edge per input rising edge
  if tq1 gt tck1 + 0.9e-9 or tq2 gt tck2 + 0.9e-9
    let failed = 1
    break
  end
  let ck_q_max = max(ck_q_max, max(tq1 - tck1, tq2 - tck2))
  let skew_max = max(skew_max, max(abs(tqb1 - tq1), abs(tqb2 - tq2)))
  let tq3 = -1
  meas tran tq3 when v(q)=$&vth cross=1 td=$&tq2 > /dev/null
  if tq3 lt 0
    let failed = 1
    break
  end
  let qv = -10
  let tmid = (tq1 + tq2) / 2
  meas tran qv find v(q) at=$&tmid > /dev/null
  if qv gt vth
    let high_sum = high_sum + tq2 - tq1
    let low_sum = low_sum + tq3 - tq2
  else
    let low_sum = low_sum + tq2 - tq1
    let high_sum = high_sum + tq3 - tq2
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
if failed gt 0 or ck_q_max eq 0
  echo "div2: a measurement failed, no figures"
  quit 1
end
let clk_to_q_ps = ck_q_max * 1e12
let q_qb_skew_ps = skew_max * 1e12
let duty_error_ps = (high_sum - low_sum) / 12 * 1e12
let q_in_reset_v = q_reset
let next_q_in_reset_v = q2_reset
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "q_qb_skew_ps = $&q_qb_skew_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "q_in_reset_v = $&q_in_reset_v"
echo "next_q_in_reset_v = $&next_q_in_reset_v"
quit 0
.endc

.end
