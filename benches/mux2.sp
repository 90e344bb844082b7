mux2 testbench, 4:2 stage at 500 MHz

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
vclkb  clkbs  0      pulse({vdd} 0 0.5n 50p 50p 950p 2n)
rclk   clks   clk    50
rclkb  clkbs  clkb   50

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* Both inputs move 0.3 ns after the falling clock edge, as the 8:4 outputs do
* in the tree. A shows while clk is high and B, held from the falling edge,
* while it is low.
va     as     0      pwl(
+ 0 {vdd}  1.825n {vdd}  1.875n 0  3.825n 0  3.875n {vdd}  5.825n {vdd}
+ 5.875n 0  11.825n 0  11.875n {vdd}  15.825n {vdd}  15.875n 0  17.825n 0
+ 17.875n {vdd})
vb     bs     0      pwl(
+ 0 0  1.825n 0  1.875n {vdd}  7.825n {vdd}  7.875n 0  9.825n 0
+ 9.875n {vdd}  11.825n {vdd}  11.875n 0  13.825n 0  13.875n {vdd}  15.825n {vdd}
+ 15.875n 0)
ra     as     a      2k
rb     bs     b      2k

* -----------------------------------------------------------------------------
* Mux and its next stage
* -----------------------------------------------------------------------------
xmux   a   b   clk clkb y  vdd 0 mux2

* a tap latch and the glue inverter, as on the even and odd lines
xnext  y   clk clkb  q     vdd 0 latch
cglue  y   0   2.5f  $ glue inverter gate, 0.42/0.84 um
cw_y   y   0   3f    $ about 30 um of met1

.control
set num_threads=1
tran 2p 20.6n

compose bits values 1 0 0 1 1 1 0 1 0 0 0 1 1 0 1 1 0 0 1 0
meas tran vsup avg v(vdd) from=0.1n to=0.4n > /dev/null
let vth = vsup / 2
let failed = 0
let errors = 0
let delay_a = 0
let delay_b = 0
let checked = 0

* ---------------------------------------------------------------------------
* Half periods 1 to 19
* ---------------------------------------------------------------------------
let n = 1
while n lt 20
  let tedge = -1
  let tfrom = 0.3e-9 + n * 1e-9
  if n % 2 eq 0
    meas tran tedge when v(clk)=$&vth rise=1 td=$&tfrom > /dev/null
  else
    meas tran tedge when v(clk)=$&vth fall=1 td=$&tfrom > /dev/null
  end
  let vy = -10
  let tsample = tedge + 0.7e-9
  meas tran vy find v(y) at=$&tsample > /dev/null
  if tedge lt 0 or vy lt -5
    let failed = 1
    break
  end
  if (vy gt vth) ne bits[n]
    let errors = errors + 1
  end
  let checked = checked + 1

  if bits[n] ne bits[n - 1]
    let ty = -1
    meas tran ty when v(y)=$&vth cross=1 td=$&tedge > /dev/null
    if ty lt 0 or ty gt tedge + 0.9e-9
      let failed = 1
      break
    end
    if n % 2 eq 0
      let delay_a = max(delay_a, ty - tedge)
    else
      let delay_b = max(delay_b, ty - tedge)
    end
  end
  let n = n + 1
end

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
if failed gt 0 or delay_a eq 0 or delay_b eq 0
  echo "mux2: a measurement failed, no figures"
  quit 1
end
let delay_a_ps = delay_a * 1e12
let delay_b_ps = delay_b * 1e12
let settle_margin_ps = (1e-9 - max(delay_a, delay_b)) * 1e12
echo "bits_checked = $&checked"
echo "errors = $&errors"
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "settle_margin_ps = $&settle_margin_ps"
quit 0
.endc

.end
