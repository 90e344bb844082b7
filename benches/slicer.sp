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
* The first edge comes at 50 ps, because the deck only idles at its
* operating point before it.
vclk  clkd 0 pulse(0 {vdd} 0.05n 50p 50p 450p 1n)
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

* Each reset dropped gear, so the trials have always run trapezoidal.
* KLU factors the matrix faster, and the initial solution stays out of the log.
option method=trap klu noinit

* Every trial restarts from the operating point, so vref is settled, and the
* decision is read from the second clock edge, 450 ps after it.
* Trials alter the sources in place, because a reset re-expands the deck.

* taps, and regeneration times on mid by code
let taps       = vector(64)
let mid_rise   = vector(64)
let mid_tau    = vector(64)
let mid_ones   = vector(64)
op
let current = i(vlad)*1e6
let supply  = v(vdd)
set ladder_current = $&current
set supply = $&supply
let index = 0
while index lt 64
  let taps[index] = v(tap$&index)
  let index = index + 1
end
destroy $curplot
let ladder_current_ua = $ladder_current
let supply = $supply
let mid    = 0.0944*supply

* nodes the trials read
save outp outn clk tap32 xdut.xp xdut.xn

* -----------------------------------------------------------------------------
* Trim code
* -----------------------------------------------------------------------------

* Decisions on the mid level fall monotonically with the code, so the trim
* code is the lowest code that gives zeros, which is where the sweep sees the
* ones turn to zeros.
* The search starts at the first tap above mid and jumps by the regeneration
* times of two trials, with doubling strides or bisection where it cannot.
let level  = mid
let ones   = -1
let zeros  = 64
let ones_before  = -1
let zeros_before = 64
let stride = 1
let jumps  = 0
let code   = min(mean(taps le mid)*64, 63)
while zeros - ones gt 1
  let bit = 0
  while bit lt 6
    let drive = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vcode$&bit dc = $&drive
    let bit = bit + 1
  end
  alter vline dc = $&level
  tran 5p 1.5n 0 10p
  let final  = length(time) - 1
  let one    = v(outp)[final] gt v(outn)[final]

  * swing of the second decision passing 0.1 V and 0.3 V
  let swing  = abs(v(xdut.xp) - v(xdut.xn))*(time ge 1.1n)
  let late   = vecmin(time + 1e3*(swing lt 0.1))
  let early  = vecmax(time - 1e3*(time ge late))
  let t_low  = early + (0.1 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
  let late   = vecmin(time + 1e3*(swing lt 0.3))
  let early  = vecmax(time - 1e3*(time ge late))
  let t_high = early + (0.3 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
  set decision = $&one
  set rise_low = $&t_low
  set rise_high = $&t_high
  destroy $curplot
  let mid_rise[code] = $rise_high - 1.3n
  let mid_tau[code]  = ($rise_high - $rise_low)/ln(3)
  let mid_ones[code] = $decision
  if $rise_low le 1.1n or $rise_high le $rise_low or $rise_high gt 1.5n
    let mid_rise[code] = 1
  end
  if $decision = 1
    if code eq 63
      echo "ERROR: ones at code 63, no crossing in the ladder"
      quit 1
    end
    let ones_before = ones
    let ones = code
  else
    if code eq 0
      echo "ERROR: zeros at code 0, no crossing in the ladder"
      quit 1
    end
    let zeros_before = zeros
    let zeros = code
  end

  * next code
  if zeros gt 63
    let code   = min(ones + 2*stride, 63)
    let stride = 2*stride
    if ones_before ge 0
      if mid_rise[ones] lt 0.5 and mid_rise[ones_before] lt 0.5
        let tau   = (mid_tau[ones] + mid_tau[ones_before])/2
        let ratio = exp((mid_rise[ones] - mid_rise[ones_before])/tau)
        let span  = taps[ones] - taps[ones_before]
        if ratio gt 1.02
          let ahead = (span/(ratio - 1))/(span/(ones - ones_before))
          let code  = min(ones + min(floor(ahead) + 1, 16), 63)
        end
      end
    end
  else
    if ones lt 0
      let code   = max(zeros - stride, 0)
      let stride = 2*stride
      if zeros_before le 63
        if mid_rise[zeros] lt 0.5 and mid_rise[zeros_before] lt 0.5
          let tau   = (mid_tau[zeros] + mid_tau[zeros_before])/2
          let ratio = exp((mid_rise[zeros] - mid_rise[zeros_before])/tau)
          let span  = taps[zeros_before] - taps[zeros]
          if ratio gt 1.02
            let ahead = (span/(ratio - 1))/(span/(zeros_before - zeros))
            let code  = max(zeros - min(max(floor(ahead), 1), 16), 0)
          end
        end
      end
    else
      let code = floor((ones + zeros)/2)
      if jumps lt 2 and mid_rise[ones] lt 0.5 and mid_rise[zeros] lt 0.5
        let tau      = (mid_tau[ones] + mid_tau[zeros])/2
        let ratio    = exp((mid_rise[zeros] - mid_rise[ones])/tau)
        let crossing = ones + (zeros - ones)*ratio/(1 + ratio)
        let code     = max(ones + 1, min(zeros - 1, floor(crossing) + 1))
        let jumps    = jumps + 1
      end
    end
  end
end
let trim_code = zeros

* -----------------------------------------------------------------------------
* Thresholds at the trim code and at the nominal code
* -----------------------------------------------------------------------------

* Both searches end on a bracket of at most 0.1 mV between a zero and a one.
* The input step behind a decision shrinks by e for every tau of delay, so
* the regeneration times of earlier trials place the next level. Bisection
* takes over after five guided trials or where times are missing.
* The trim code's search starts between mid and the code below, read as one
* tap step higher. Code 32 starts from the trim threshold moved by the taps.
let pass = 0
while pass lt 2
  let low_level   = 0
  let low2_level  = 0
  let high_level  = 0
  let high2_level = 0
  let low_rise    = 1
  let low2_rise   = 1
  let high_rise   = 1
  let high2_rise  = 1
  let low_tau     = 20p
  let low2_tau    = 20p
  let high_tau    = 20p
  let high2_tau   = 20p
  if pass eq 0
    set search = trimmed
    let code        = trim_code
    let below       = mid
    let below_tried = 1
    let low_level   = mid
    let low_rise    = mid_rise[trim_code]
    let low_tau     = mid_tau[trim_code]
    let above       = min(mid + taps[trim_code] - taps[trim_code - 1] + 1m, mid + 8m)
    let above_tried = 0
    let below_limit = mid
    let above_limit = mid + 8m
    let scale_known = 0
    let estimate    = mid
    if low_rise lt 0.5 and mid_rise[trim_code - 1] lt 0.5
      let soft  = taps[trim_code] - taps[trim_code - 1]
      let tau   = (low_tau + mid_tau[trim_code - 1])/2
      let ratio = exp((mid_rise[trim_code - 1] - low_rise)/tau)
      let estimate = mid + soft*ratio/(1 + ratio)
    end
  else
    set search = untrimmed
    let code        = 32
    let estimate    = threshold + taps[32] - taps[trim_code]
    let below       = estimate - 12m
    let above       = estimate + 12m
    let below_tried = 0
    let above_tried = 0
    let below_limit = below
    let above_limit = above

    * the trim search's trial at mid on code 32
    if mid_rise[32] lt 0.5 and abs(mid - estimate) lt 12m
      let reach = step_scale*exp(-mid_rise[32]/mid_tau[32])
      if mid_ones[32]
        let above       = mid
        let above_tried = 1
        let high_level  = mid
        let high_rise   = mid_rise[32]
        let high_tau    = mid_tau[32]
        if reach lt 8m
          let estimate = mid - reach
        end
      else
        let below       = mid
        let below_tried = 1
        let low_level   = mid
        let low_rise    = mid_rise[32]
        let low_tau     = mid_tau[32]
        if reach lt 8m
          let estimate = mid + reach
        end
      end
    end
  end
  let guided    = 0
  let searching = 1
  if pass eq 1 and trim_code eq 32
    let searching = 0
  end
  while searching

    * next level
    let has_low   = low_rise lt 0.5
    let has_high  = high_rise lt 0.5
    let guessed   = guided eq 0
    if not guessed and has_low and has_high
      let tau      = (low_tau + high_tau)/2
      let ratio    = exp((high_rise - low_rise)/tau)
      let estimate = low_level + (high_level - low_level)*ratio/(1 + ratio)
      let guessed  = 1
    end
    if not guessed and has_low and low2_rise lt 0.5
      let tau   = (low_tau + low2_tau)/2
      let ratio = exp((low_rise - low2_rise)/tau)
      if ratio gt 1.01
        let estimate = low_level + (low_level - low2_level)/(ratio - 1)
        let guessed  = 1
      end
    end
    if not guessed and has_high and high2_rise lt 0.5
      let tau   = (high_tau + high2_tau)/2
      let ratio = exp((high_rise - high2_rise)/tau)
      if ratio gt 1.01
        let estimate = high_level - (high2_level - high_level)/(ratio - 1)
        let guessed  = 1
      end
    end
    if not guessed and scale_known and has_low
      let estimate = low_level + step_scale*exp(-low_rise/low_tau)
      let guessed  = 1
    end
    if not guessed and scale_known and has_high
      let estimate = high_level - step_scale*exp(-high_rise/high_tau)
      let guessed  = 1
    end
    let estimate = max(below + 0.005m, min(above - 0.005m, estimate))
    if estimate - below gt above - estimate
      let level = max(estimate - 0.045m, min(estimate + 0.02m, above - 0.095m))
    else
      let level = min(estimate + 0.045m, max(estimate - 0.02m, below + 0.095m))
    end
    if guided ge 5 or not guessed
      let level = (below + above)/2
    end
    if above - below le 0.1m
      if below_tried
        let level = above
      else
        let level = below
      end
    end
    let guided = guided + 1

    * trial
    let bit = 0
    while bit lt 6
      let drive = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
      alter vcode$&bit dc = $&drive
      let bit = bit + 1
    end
    alter vline dc = $&level
    tran 5p 1.5n 0 10p
    let final   = length(time) - 1
    let one     = v(outp)[final] gt v(outn)[final]
    let tap_end = v(tap32)[final]

    * swing of the second decision passing 0.1 V and 0.3 V
    let swing   = abs(v(xdut.xp) - v(xdut.xn))*(time ge 1.1n)
    let late    = vecmin(time + 1e3*(swing lt 0.1))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_low   = early + (0.1 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    let late    = vecmin(time + 1e3*(swing lt 0.3))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_high  = early + (0.3 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    set decision = $&one
    set tap32_now = $&tap_end
    set rise_low = $&t_low
    set rise_high = $&t_high
    destroy $curplot
    let rise = $rise_high - 1.3n
    let tau  = ($rise_high - $rise_low)/ln(3)
    if $rise_low le 1.1n or $rise_high le $rise_low or $rise_high gt 1.5n
      let rise = 1
    end

    * bracket and guide points
    if $decision = 1
      if level le below
        if level le below_limit
          echo "ERROR: $search threshold below the search range"
          quit 1
        end
        let below       = max(level - 2m, below_limit)
        let below_tried = 0
        let low_rise    = 1
        let low2_rise   = 1
      end
      let above       = level
      let above_tried = 1
      let high2_level = high_level
      let high2_rise  = high_rise
      let high2_tau   = high_tau
      let high_level  = level
      let high_rise   = rise
      let high_tau    = tau
    else
      if level ge above
        if level ge above_limit
          echo "ERROR: $search threshold above the search range"
          quit 1
        end
        let above       = min(level + 2m, above_limit)
        let above_tried = 0
        let high_rise   = 1
        let high2_rise  = 1
      end
      let below       = level
      let below_tried = 1
      let low2_level  = low_level
      let low2_rise   = low_rise
      let low2_tau    = low_tau
      let low_level   = level
      let low_rise    = rise
      let low_tau     = tau
    end
    let searching = above - below gt 0.1m or not below_tried or not above_tried
  end

  * trim threshold, and the scale from delay to input step
  if pass eq 0
    let threshold  = (below + above)/2
    let trimmed    = threshold - mid
    let step_mid   = threshold - mid
    let step_above = mid + taps[trim_code] - taps[trim_code - 1] - threshold
    let scale_known = 1
    if step_mid gt step_above and mid_rise[trim_code] lt 0.5
      let step_scale = step_mid*exp(mid_rise[trim_code]/mid_tau[trim_code])
    else
      if mid_rise[trim_code - 1] lt 0.5
        let step_scale = step_above*exp(mid_rise[trim_code - 1]/mid_tau[trim_code - 1])
      else
        let scale_known = 0
      end
    end
  else
    if trim_code eq 32
      let untrimmed = threshold - $tap32_now
    else
      let untrimmed = (below + above)/2 - $tap32_now
    end
  end
  let pass = pass + 1
end

* -----------------------------------------------------------------------------
* Decision time, 10 mV either side of the threshold
* -----------------------------------------------------------------------------

let code = trim_code
let bit  = 0
while bit lt 6
  let drive = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
  alter vcode$&bit dc = $&drive
  let bit = bit + 1
end

let level = mid + trimmed + 10m
alter vline dc = $&level
tran 5p 1.5n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
set decision = $&one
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
alter vline dc = $&level
tran 5p 1.5n 0 10p
let final = length(time) - 1
let one = v(outp)[final] gt v(outn)[final]
set decision = $&one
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
