* slicer.sp    slicer offset before and after Vref trim

.param vin  = {0.0944*vdd}
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0
.param bit4 = 0
.param bit5 = 1

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vss   vss  0 0
vlad  vdd  vladder 0

* -----------------------------------------------------------------------------
* Ladder, selector, slicer and latch
* -----------------------------------------------------------------------------

xladder
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vladder vss vref_ladder

xtapmux
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ code0 code1 code2 code3 code4 code5 vref vdd vss vref_tapmux

xdut    inp vref clk outp outn vdd vss slicer
xlatch  outp outn q vdd vss sr_latch
* next stage is a dff data input, estimated at 3 fF
cq      q vss 3f

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* line at the mid level (vref code 16 of the nominal window), 100 ohm
* termination parallel to the 400 ohm driver
vline line 0 {vin}
rline line inp 80

* 1 GHz clock from a buffer of about 200 ohm
vclk  clkd 0 pulse(0 {vdd} 0.25n 50p 50p 450p 1n)
rclk  clkd clk 200

* static code from the logic
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vcode4 code4 0 {bit4*vdd}
vcode5 code5 0 {bit5*vdd}

.control
set num_threads=1

* The trapezoidal method stalls at the code edges.
option method=gear

* Every trial restarts from the operating point, so vref is settled, and the
* decision is read from the second clock edge, 450 ps after it.

op
let current = i(vlad)*1e6
let supply  = v(vdd)
set ladder_current = $&current
set supply = $&supply
destroy $curplot
let ladder_current_ua = $ladder_current
let supply = $supply
let mid    = 0.0944*supply

* -----------------------------------------------------------------------------
* Trim code
* -----------------------------------------------------------------------------

* Decisions on the mid level fall monotonically with the code, so a bisection
* over the three training windows (codes 0 to 63) finds the lowest code that
* gives zeros, which is where the sweep sees the ones turn to zeros.
let level = mid
let code  = 0
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 0
  echo "ERROR: zeros at code 0, no crossing in the ladder"
  quit 1
end
let code = 63
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 1
  echo "ERROR: ones at code 63, no crossing in the ladder"
  quit 1
end
let low  = 0
let high = 63
while high - low gt 1
  let code = floor((low + high)/2)
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alterparam vin = $&level
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam bit4 = $&bit4
  alterparam bit5 = $&bit5
  reset
  tran 5p 1.7n 0 10p
  let final = length(time) - 1
  let one = v(outp)[final] gt v(outn)[final]
  let tap_end = v(tap32)[final]
  set decision = $&one
  set tap32_now = $&tap_end
  destroy $curplot
  if $decision = 1
    let low = code
  else
    let high = code
  end
end
let trim_code = high

* -----------------------------------------------------------------------------
* Threshold at the nominal code
* -----------------------------------------------------------------------------

* The trim code already places the threshold within a step or two.
let code     = 32
let estimate = mid + (32 - trim_code)*supply/360
let below = estimate - 12m
let above = estimate + 12m
let level = below
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 1
  echo "ERROR: untrimmed threshold below the search range"
  quit 1
end
let level = above
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 0
  echo "ERROR: untrimmed threshold above the search range"
  quit 1
end
while above - below gt 0.1m
  let level = (below + above)/2
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alterparam vin = $&level
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam bit4 = $&bit4
  alterparam bit5 = $&bit5
  reset
  tran 5p 1.7n 0 10p
  let final = length(time) - 1
  let one = v(outp)[final] gt v(outn)[final]
  let tap_end = v(tap32)[final]
  set decision = $&one
  set tap32_now = $&tap_end
  destroy $curplot
  if $decision = 1
    let above = level
  else
    let below = level
  end
end
let untrimmed = (below + above)/2
let untrimmed = untrimmed - $tap32_now

* -----------------------------------------------------------------------------
* Threshold at the trim code
* -----------------------------------------------------------------------------

let code = trim_code
let below = mid - 3m
let above = mid + 8m
let level = below
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 1
  echo "ERROR: trimmed threshold below the search range"
  quit 1
end
let level = above
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
destroy $curplot
if $decision = 0
  echo "ERROR: trimmed threshold above the search range"
  quit 1
end
while above - below gt 0.1m
  let level = (below + above)/2
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alterparam vin = $&level
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam bit4 = $&bit4
  alterparam bit5 = $&bit5
  reset
  tran 5p 1.7n 0 10p
  let final = length(time) - 1
  let one = v(outp)[final] gt v(outn)[final]
  let tap_end = v(tap32)[final]
  set decision = $&one
  set tap32_now = $&tap_end
  destroy $curplot
  if $decision = 1
    let above = level
  else
    let below = level
  end
end
let trimmed = (below + above)/2
let trimmed = trimmed - mid

* -----------------------------------------------------------------------------
* Decision time, 10 mV either side of the threshold
* -----------------------------------------------------------------------------

let level = mid + trimmed + 10m
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
let half    = supply/2
let t_clock = vecmin(time + 1e3*((v(clk) lt half) + (time lt 1n)))
let t_outp  = vecmin(time + 1e3*((v(outp) lt half) + (time lt 1n)))
let t_outn  = vecmin(time + 1e3*((v(outn) lt half) + (time lt 1n)))
let t_decided = min(t_outp, t_outn) - t_clock
set decided = $&t_decided
destroy $curplot
if $decision = 0
  echo "ERROR: wrong decision 10 mV above the threshold"
  quit 1
end
let decision_high = $decided
let level = mid + trimmed - 10m
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit5 = floor(code/32)
alterparam vin = $&level
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
alterparam bit3 = $&bit3
alterparam bit4 = $&bit4
alterparam bit5 = $&bit5
reset
tran 5p 1.7n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
let tap_end = v(tap32)[final]
set decision = $&one
set tap32_now = $&tap_end
let half    = supply/2
let t_clock = vecmin(time + 1e3*((v(clk) lt half) + (time lt 1n)))
let t_outp  = vecmin(time + 1e3*((v(outp) lt half) + (time lt 1n)))
let t_outn  = vecmin(time + 1e3*((v(outn) lt half) + (time lt 1n)))
let t_decided = min(t_outp, t_outn) - t_clock
set decided = $&t_decided
destroy $curplot
if $decision = 1
  echo "ERROR: wrong decision 10 mV below the threshold"
  quit 1
end
let decision_low = $decided
let decision_ps_10mv = max(decision_high, decision_low)*1e12
if decision_ps_10mv le 0 or decision_ps_10mv gt 450
  echo "ERROR: decision time not found"
  quit 1
end

let offset_trimmed_mv   = abs(trimmed)*1e3
let offset_untrimmed_mv = abs(untrimmed)*1e3
echo "trim_code = $&trim_code"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "decision_ps_10mv = $&decision_ps_10mv"
echo "ladder_current_ua = $&ladder_current_ua"
quit 0
.endc
.end
