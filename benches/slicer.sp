slicer bench: slicer pair offset before and after Vref trim
* -----------------------------------------------------------------------------
* slicer.sp    Slicer pair offset before and after Vref trim
* -----------------------------------------------------------------------------

.param vin = {0.0944*vdd}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vss   vss  0 0
vlad  vdd  vladder 0

* -----------------------------------------------------------------------------
* Ladder, both selectors and the slicer pair
* -----------------------------------------------------------------------------

xladder
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vladder vss vref_ladder

xtapmux_even
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ codeeven0 codeeven1 codeeven2 codeeven3 codeeven4 codeeven5 vrefeven vdd vss vref_tapmux

xtapmux_odd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ codeodd0 codeodd1 codeodd2 codeodd3 codeodd4 codeodd5 vrefodd vdd vss vref_tapmux

xdut  inp vrefeven vrefodd sclk sclkb even odd vdd vss slicer_pair

* next stages as in rx_data, estimated
ceven even vss 9f    $ two dff inputs and about 40 um of met2, as the odd output
codd  odd  vss 9f    $ two dff inputs and about 40 um of met2

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* Line at 80 ohm, the 100 ohm termination parallel to the 400 ohm driver. The
* control block sets each slicer's own level for the half period that ends
* 450 ps after its clock edge, where its decision is read, so one trial serves
* both searches.
vline line 0 pwl(0 {vin} 0.5n {vin} 0.52n {vin} 1n {vin} 1.02n {vin} 1.5n {vin} 1.52n {vin})
rline line inp 80

* 1 GHz clocks in antiphase from buffers of about 200 ohm
* The first edge comes at 50 ps, because the deck only idles at its
* operating point before it.
vclk   sclkd  0 pulse(0 {vdd} 0.05n 50p 50p 450p 1n)
vclkb  sclkbd 0 pulse(0 {vdd} 0.55n 50p 50p 450p 1n)
rclk   sclkd  sclk  200
rclkb  sclkbd sclkb 200

* static codes from the logic, 32 to start
vcodeeven0 codeeven0 0 0
vcodeeven1 codeeven1 0 0
vcodeeven2 codeeven2 0 0
vcodeeven3 codeeven3 0 0
vcodeeven4 codeeven4 0 0
vcodeeven5 codeeven5 0 {vdd}
vcodeodd0  codeodd0  0 0
vcodeodd1  codeodd1  0 0
vcodeodd2  codeodd2  0 0
vcodeodd3  codeodd3  0 0
vcodeodd4  codeodd4  0 0
vcodeodd5  codeodd5  0 {vdd}

* the kit's mismatch switch, 1 on a mismatch sample
vsample    sample    0 {MC_MM_SWITCH}

.control
set num_threads=1

* Each reset dropped gear, so the trials have always run trapezoidal.
* KLU factors the matrix faster, and the initial solution stays out of the log.
option method=trap klu noinit

* Every trial restarts from the operating point, so vref is settled. Each
* slicer's decision is read from its second clock edge, 450 ps after it:
* 1.5 ns for the even slicer and 2 ns for the odd one. The odd slicer's times
* are kept 500 ps earlier, so both sides share the limits below.
* Trials alter the sources in place, because a reset re-expands the deck.

* -----------------------------------------------------------------------------
* Ladder
* -----------------------------------------------------------------------------

let taps = vector(64)
op
let current = i(vlad)*1e6
let supply  = v(vdd)
let sample  = v(sample)
set ladder_current = $&current
set supply = $&supply
set mismatch = $&sample
let index = 0
while index lt 64
  let taps[index] = v(tap$&index)
  let index = index + 1
end
destroy $curplot
let ladder_current_ua = $ladder_current
let supply = $supply
let mismatch_sample = $mismatch

* A mismatch sample runs at a 20 ps step limit, which moved its trimmed
* thresholds by up to 0.6 mV against 10 ps over the 30 samples at tt and
* takes a third off each trial.
* The nominal run keeps 10 ps, because its decision times move by 12 to 20 ps
* at 20 ps.
set step_limit = 10p
if mismatch_sample
  set step_limit = 20p
end
let mid    = 0.0944*supply
let half   = supply/2

* The two selectors' static decoders carry most of the load. Device bypass
* skips them and takes about a quarter off each trial, and it moves the
* thresholds at tt by less than 0.05 mV. Bypass has let the ladder's
* operating point settle with every tap near 0 V at ff, so the taps above come
* from an operating point without it, and every trial checks tap32 against
* them.
option bypass=1

* nodes the trials read
save sclk sclkb tap32 v(xdut.even_set) v(xdut.even_clear) v(xdut.odd_set) v(xdut.odd_clear)
+ v(xdut.xslicer_even.xp) v(xdut.xslicer_even.xn) v(xdut.xslicer_odd.xp) v(xdut.xslicer_odd.xn)

* -----------------------------------------------------------------------------
* State of both searches, even first
* -----------------------------------------------------------------------------

* Stages: 0 trim code, 1 trimmed threshold, 2 threshold at code 32, 3 and 4
* decision 10 mV above and below, 5 done. Regeneration times on mid are kept
* by code, the odd slicer's 64 after the even slicer's.
let mid_rise = vector(128)
let mid_tau  = vector(128)
let mid_ones = vector(128)

let side_stage        = vector(2)*0
let side_code         = vector(2)*0 + min(mean(taps le mid)*64, 63)
let side_level        = vector(2)*0 + mid
let side_ones         = vector(2)*0 - 1
let side_zeros        = vector(2)*0 + 64
let side_ones_before  = vector(2)*0 - 1
let side_zeros_before = vector(2)*0 + 64
let side_stride       = vector(2)*0 + 1
let side_jumps        = vector(2)*0
let side_trim_code    = vector(2)*0
let side_low_level    = vector(2)*0
let side_low2_level   = vector(2)*0
let side_high_level   = vector(2)*0
let side_high2_level  = vector(2)*0
let side_low_rise     = vector(2)*0
let side_low2_rise    = vector(2)*0
let side_high_rise    = vector(2)*0
let side_high2_rise   = vector(2)*0
let side_low_tau      = vector(2)*0
let side_low2_tau     = vector(2)*0
let side_high_tau     = vector(2)*0
let side_high2_tau    = vector(2)*0
let side_below        = vector(2)*0
let side_above        = vector(2)*0
let side_below_tried  = vector(2)*0
let side_above_tried  = vector(2)*0
let side_below_limit  = vector(2)*0
let side_above_limit  = vector(2)*0
let side_scale_known  = vector(2)*0
let side_estimate     = vector(2)*0
let side_guided       = vector(2)*0
let side_threshold    = vector(2)*0
let side_trimmed      = vector(2)*0
let side_untrimmed    = vector(2)*0
let side_step_scale   = vector(2)*0
let side_decided_high = vector(2)*0
let side_decided_low  = vector(2)*0

* results of the last trial
let trial_one       = vector(2)*0
let trial_rise_low  = vector(2)*0
let trial_rise_high = vector(2)*0
let trial_decided   = vector(2)*0
let trial_tap32     = vector(2)*0

let trials  = 0
let running = 1
while running

  let running = 0
  let side = 0
  while side lt 2
    if side eq 0
      set side_name = even
    else
      set side_name = odd
    end
    let base = 64*side

    * -------------------------------------------------------------------------
    * Load this side
    * -------------------------------------------------------------------------

    let stage        = side_stage[side]
    let code         = side_code[side]
    let level        = side_level[side]
    let ones         = side_ones[side]
    let zeros        = side_zeros[side]
    let ones_before  = side_ones_before[side]
    let zeros_before = side_zeros_before[side]
    let stride       = side_stride[side]
    let jumps        = side_jumps[side]
    let trim_code    = side_trim_code[side]
    let low_level    = side_low_level[side]
    let low2_level   = side_low2_level[side]
    let high_level   = side_high_level[side]
    let high2_level  = side_high2_level[side]
    let low_rise     = side_low_rise[side]
    let low2_rise    = side_low2_rise[side]
    let high_rise    = side_high_rise[side]
    let high2_rise   = side_high2_rise[side]
    let low_tau      = side_low_tau[side]
    let low2_tau     = side_low2_tau[side]
    let high_tau     = side_high_tau[side]
    let high2_tau    = side_high2_tau[side]
    let below        = side_below[side]
    let above        = side_above[side]
    let below_tried  = side_below_tried[side]
    let above_tried  = side_above_tried[side]
    let below_limit  = side_below_limit[side]
    let above_limit  = side_above_limit[side]
    let scale_known  = side_scale_known[side]
    let estimate     = side_estimate[side]
    let guided       = side_guided[side]
    let threshold    = side_threshold[side]
    let trimmed      = side_trimmed[side]
    let untrimmed    = side_untrimmed[side]
    let step_scale   = side_step_scale[side]
    let decided_high = side_decided_high[side]
    let decided_low  = side_decided_low[side]
    if stage eq 1
      set search = trimmed
    else
      set search = untrimmed
    end

    * -------------------------------------------------------------------------
    * Last trial's result
    * -------------------------------------------------------------------------

    if trials gt 0 and stage lt 5
      let decision  = trial_one[side]
      let rise_low  = trial_rise_low[side]
      let rise_high = trial_rise_high[side]
      let tap32_now = trial_tap32[side]
      let rise = rise_high - 1.3n
      let tau  = (rise_high - rise_low)/ln(3)
      if rise_low le 1.1n or rise_high le rise_low or rise_high gt 1.5n
        let rise = 1
      end

      * trim code
      * Decisions on the mid level fall monotonically with the code, so the
      * trim code is the lowest code that gives zeros, which is where the
      * sweep sees the ones turn to zeros. The search starts at the first tap
      * above mid and jumps by the regeneration times of two trials, with
      * doubling strides or bisection where it cannot.
      if stage eq 0
        let mid_rise[base + code] = rise
        let mid_tau[base + code]  = tau
        let mid_ones[base + code] = decision
        if decision eq 1
          if code eq 63
            echo "ERROR: $side_name slicer gives ones at code 63, no crossing in the ladder"
            quit 1
          end
          let ones_before = ones
          let ones = code
        else
          if code eq 0
            echo "ERROR: $side_name slicer gives zeros at code 0, no crossing in the ladder"
            quit 1
          end
          let zeros_before = zeros
          let zeros = code
        end

        if zeros - ones gt 1
          if zeros gt 63
            let code   = min(ones + 2*stride, 63)
            let stride = 2*stride
            if ones_before ge 0
              if mid_rise[base + ones] lt 0.5 and mid_rise[base + ones_before] lt 0.5
                let tau   = (mid_tau[base + ones] + mid_tau[base + ones_before])/2
                let ratio = exp((mid_rise[base + ones] - mid_rise[base + ones_before])/tau)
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
                if mid_rise[base + zeros] lt 0.5 and mid_rise[base + zeros_before] lt 0.5
                  let tau   = (mid_tau[base + zeros] + mid_tau[base + zeros_before])/2
                  let ratio = exp((mid_rise[base + zeros] - mid_rise[base + zeros_before])/tau)
                  let span  = taps[zeros_before] - taps[zeros]
                  if ratio gt 1.02
                    let ahead = (span/(ratio - 1))/(span/(zeros_before - zeros))
                    let code  = max(zeros - min(max(floor(ahead), 1), 16), 0)
                  end
                end
              end
            else
              let code = floor((ones + zeros)/2)
              if jumps lt 2 and mid_rise[base + ones] lt 0.5 and mid_rise[base + zeros] lt 0.5
                let tau      = (mid_tau[base + ones] + mid_tau[base + zeros])/2
                let ratio    = exp((mid_rise[base + zeros] - mid_rise[base + ones])/tau)
                let crossing = ones + (zeros - ones)*ratio/(1 + ratio)
                let code     = max(ones + 1, min(zeros - 1, floor(crossing) + 1))
                let jumps    = jumps + 1
              end
            end
          end
        else
          let trim_code = zeros
          let stage = 1

          * The trim code's threshold search starts between mid and the code
          * below, read as one tap step higher.
          let code        = trim_code
          let low2_level  = 0
          let high_level  = 0
          let high2_level = 0
          let low2_rise   = 1
          let high_rise   = 1
          let high2_rise  = 1
          let low2_tau    = 20p
          let high_tau    = 20p
          let high2_tau   = 20p
          let below       = mid
          let below_tried = 1
          let low_level   = mid
          let low_rise    = mid_rise[base + trim_code]
          let low_tau     = mid_tau[base + trim_code]
          let above       = min(mid + taps[trim_code] - taps[trim_code - 1] + 1m, mid + 8m)
          let above_tried = 0
          let below_limit = mid
          let above_limit = mid + 8m
          let scale_known = 0
          let estimate    = mid
          let guided      = 0
          if low_rise lt 0.5 and mid_rise[base + trim_code - 1] lt 0.5
            let soft  = taps[trim_code] - taps[trim_code - 1]
            let tau   = (low_tau + mid_tau[base + trim_code - 1])/2
            let ratio = exp((mid_rise[base + trim_code - 1] - low_rise)/tau)
            let estimate = mid + soft*ratio/(1 + ratio)
          end
        end

      * thresholds at the trim code and at code 32
      * Both searches end on a bracket of at most 0.1 mV between a zero and a
      * one. The input step behind a decision shrinks by e for every tau of
      * delay, so the regeneration times of earlier trials place the next
      * level. Bisection takes over after three guided trials or where times
      * are missing.
      else
        if stage lt 3
          if decision eq 1
            if level le below
              if level le below_limit
                echo "ERROR: $side_name slicer, $search threshold below the search range"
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
                echo "ERROR: $side_name slicer, $search threshold above the search range"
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

          * trim threshold, and the scale from delay to input step
          if not searching and stage eq 1
            let threshold  = (below + above)/2
            let trimmed    = threshold - mid
            let step_mid   = threshold - mid
            let step_above = mid + taps[trim_code] - taps[trim_code - 1] - threshold
            let scale_known = 1
            if step_mid gt step_above and mid_rise[base + trim_code] lt 0.5
              let step_scale = step_mid*exp(mid_rise[base + trim_code]/mid_tau[base + trim_code])
            else
              if mid_rise[base + trim_code - 1] lt 0.5
                let step_scale = step_above*exp(mid_rise[base + trim_code - 1]/mid_tau[base + trim_code - 1])
              else
                let scale_known = 0
              end
            end

            * A mismatch sample ends here, with the row's figure. The offset
            * before trim and the decision times come from the nominal run.
            * Code 32 starts from the trim threshold moved by the taps, and
            * takes the trim search's trial at mid on code 32.
            if mismatch_sample
              let stage = 5
            else
            if trim_code eq 32
              let untrimmed = threshold - tap32_now
              let stage = 3
            else
              let stage       = 2
              let code        = 32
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
              let estimate    = threshold + taps[32] - taps[trim_code]
              let below       = estimate - 12m
              let above       = estimate + 12m
              let below_tried = 0
              let above_tried = 0
              let below_limit = below
              let above_limit = above
              let guided      = 0
              if mid_rise[base + 32] lt 0.5 and abs(mid - estimate) lt 12m
                let reach = step_scale*exp(-mid_rise[base + 32]/mid_tau[base + 32])
                if mid_ones[base + 32]
                  let above       = mid
                  let above_tried = 1
                  let high_level  = mid
                  let high_rise   = mid_rise[base + 32]
                  let high_tau    = mid_tau[base + 32]
                  if reach lt 8m
                    let estimate = mid - reach
                  end
                else
                  let below       = mid
                  let below_tried = 1
                  let low_level   = mid
                  let low_rise    = mid_rise[base + 32]
                  let low_tau     = mid_tau[base + 32]
                  if reach lt 8m
                    let estimate = mid + reach
                  end
                end
              end
            end
            end
          else
            if not searching
              let untrimmed = (below + above)/2 - tap32_now
              let stage = 3
            end
          end

        * decision times, 10 mV either side of the threshold
        else
          if stage eq 3
            if decision eq 0
              echo "ERROR: $side_name slicer, wrong decision 10 mV above the threshold"
              quit 1
            end
            let decided_high = trial_decided[side]
            let stage = 4
          else
            if decision eq 1
              echo "ERROR: $side_name slicer, wrong decision 10 mV below the threshold"
              quit 1
            end
            let decided_low = trial_decided[side]
            let stage = 5
          end
        end
      end
    end

    * -------------------------------------------------------------------------
    * Next trial's code and level
    * -------------------------------------------------------------------------

    if stage eq 0
      let level = mid
    end
    if stage eq 1 or stage eq 2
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
      if guided ge 3 or not guessed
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
    end
    if stage eq 3
      let code  = trim_code
      let level = mid + trimmed + 10m
    end
    if stage eq 4
      let level = mid + trimmed - 10m
    end
    if stage lt 5
      let running = 1
    end

    * -------------------------------------------------------------------------
    * Store this side
    * -------------------------------------------------------------------------

    let side_stage[side]        = stage
    let side_code[side]         = code
    let side_level[side]        = level
    let side_ones[side]         = ones
    let side_zeros[side]        = zeros
    let side_ones_before[side]  = ones_before
    let side_zeros_before[side] = zeros_before
    let side_stride[side]       = stride
    let side_jumps[side]        = jumps
    let side_trim_code[side]    = trim_code
    let side_low_level[side]    = low_level
    let side_low2_level[side]   = low2_level
    let side_high_level[side]   = high_level
    let side_high2_level[side]  = high2_level
    let side_low_rise[side]     = low_rise
    let side_low2_rise[side]    = low2_rise
    let side_high_rise[side]    = high_rise
    let side_high2_rise[side]   = high2_rise
    let side_low_tau[side]      = low_tau
    let side_low2_tau[side]     = low2_tau
    let side_high_tau[side]     = high_tau
    let side_high2_tau[side]    = high2_tau
    let side_below[side]        = below
    let side_above[side]        = above
    let side_below_tried[side]  = below_tried
    let side_above_tried[side]  = above_tried
    let side_below_limit[side]  = below_limit
    let side_above_limit[side]  = above_limit
    let side_scale_known[side]  = scale_known
    let side_estimate[side]     = estimate
    let side_guided[side]       = guided
    let side_threshold[side]    = threshold
    let side_trimmed[side]      = trimmed
    let side_untrimmed[side]    = untrimmed
    let side_step_scale[side]   = step_scale
    let side_decided_high[side] = decided_high
    let side_decided_low[side]  = decided_low
    let side = side + 1
  end

  * ---------------------------------------------------------------------------
  * Trial
  * ---------------------------------------------------------------------------

  if running
    let bit = 0
    while bit lt 6
      let drive = supply*(floor(side_code[0]/2^bit) - 2*floor(side_code[0]/2^(bit + 1)))
      alter vcodeeven$&bit dc = $&drive
      let drive = supply*(floor(side_code[1]/2^bit) - 2*floor(side_code[1]/2^(bit + 1)))
      alter vcodeodd$&bit dc = $&drive
      let bit = bit + 1
    end
    let level_even = side_level[0]
    let level_odd  = side_level[1]
    alter @vline[pwl] = [ 0 $&level_even 0.5e-9 $&level_even 0.52e-9 $&level_odd 1e-9 $&level_odd 1.02e-9 $&level_even 1.5e-9 $&level_even 1.52e-9 $&level_odd ]
    tran 5p 2n 0 $step_limit
    let trials = trials + 1
    let final  = length(time) - 1

    * even slicer, read at 1.5 ns where the input moves on to the odd level
    let t_read  = vecmin(time + 1e3*(time lt 1.4999n))
    let at_read = time eq t_read
    let one     = vecmax((v(xdut.even_set) gt v(xdut.even_clear))*at_read)
    let tap_end = vecmax(v(tap32)*at_read)
    let swing   = abs(v(xdut.xslicer_even.xp) - v(xdut.xslicer_even.xn))*(time ge 1.1n)*(time le t_read)
    let late    = vecmin(time + 1e3*(swing lt 0.1))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_low   = early + (0.1 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    let late    = vecmin(time + 1e3*(swing lt 0.3))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_high  = early + (0.3 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    let t_clock = vecmin(time + 1e3*((v(sclk) lt half) + (time lt 1n)))
    let t_set   = vecmin(time + 1e3*((v(xdut.even_set) lt half) + (time lt 1n) + (time gt t_read)))
    let t_clear = vecmin(time + 1e3*((v(xdut.even_clear) lt half) + (time lt 1n) + (time gt t_read)))
    let t_decided = min(t_set, t_clear) - t_clock
    set even_one = $&one
    set even_tap = $&tap_end
    set even_low = $&t_low
    set even_high = $&t_high
    set even_decided = $&t_decided

    * odd slicer, read at the end
    let one     = v(xdut.odd_set)[final] gt v(xdut.odd_clear)[final]
    let tap_end = v(tap32)[final]
    let swing   = abs(v(xdut.xslicer_odd.xp) - v(xdut.xslicer_odd.xn))*(time ge 1.6n)
    let late    = vecmin(time + 1e3*(swing lt 0.1))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_low   = early + (0.1 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    let late    = vecmin(time + 1e3*(swing lt 0.3))
    let early   = vecmax(time - 1e3*(time ge late))
    let t_high  = early + (0.3 - vecmax(swing*(time eq early)))*(late - early)/max(vecmax(swing*(time eq late)) - vecmax(swing*(time eq early)), 1u)
    let t_clock = vecmin(time + 1e3*((v(sclkb) lt half) + (time lt 1.5n)))
    let t_set   = vecmin(time + 1e3*((v(xdut.odd_set) lt half) + (time lt 1.5n)))
    let t_clear = vecmin(time + 1e3*((v(xdut.odd_clear) lt half) + (time lt 1.5n)))
    let t_decided = min(t_set, t_clear) - t_clock
    let t_low   = t_low - 0.5n
    let t_high  = t_high - 0.5n
    set odd_one = $&one
    set odd_tap = $&tap_end
    set odd_low = $&t_low
    set odd_high = $&t_high
    set odd_decided = $&t_decided
    destroy $curplot

    let trial_one[0]       = $even_one
    let trial_one[1]       = $odd_one
    let trial_tap32[0]     = $even_tap
    let trial_tap32[1]     = $odd_tap
    let trial_rise_low[0]  = $even_low
    let trial_rise_low[1]  = $odd_low
    let trial_rise_high[0] = $even_high
    let trial_rise_high[1] = $odd_high
    let trial_decided[0]   = $even_decided
    let trial_decided[1]   = $odd_decided
    if abs(trial_tap32[0] - taps[32]) gt 5m or abs(trial_tap32[1] - taps[32]) gt 5m
      echo "ERROR: ladder tap32 left its operating point in trial $&trials"
      quit 1
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let decided = vector(2)*0
let side = 0
while side lt 2
  let decided[side] = max(side_decided_high[side], side_decided_low[side])*1e12
  if not mismatch_sample and (decided[side] le 0 or decided[side] gt 450)
    echo "ERROR: decision time not found"
    quit 1
  end
  let side = side + 1
end

let trim_code_even          = side_trim_code[0]
let trim_code_odd           = side_trim_code[1]
let offset_trimmed_even_mv  = abs(side_trimmed[0])*1e3
let offset_trimmed_odd_mv   = abs(side_trimmed[1])*1e3
let offset_untrimmed_even_mv = abs(side_untrimmed[0])*1e3
let offset_untrimmed_odd_mv = abs(side_untrimmed[1])*1e3
let offset_trimmed_mv       = max(offset_trimmed_even_mv, offset_trimmed_odd_mv)
let offset_untrimmed_mv     = max(offset_untrimmed_even_mv, offset_untrimmed_odd_mv)
let decision_even_ps_10mv   = decided[0]
let decision_odd_ps_10mv    = decided[1]
let decision_ps_10mv        = max(decided[0], decided[1])
echo "trials = $&trials"
echo "trim_code_even = $&trim_code_even"
echo "trim_code_odd = $&trim_code_odd"
echo "offset_trimmed_even_mv = $&offset_trimmed_even_mv"
echo "offset_trimmed_odd_mv = $&offset_trimmed_odd_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "ladder_current_ua = $&ladder_current_ua"
if not mismatch_sample
  echo "offset_untrimmed_even_mv = $&offset_untrimmed_even_mv"
  echo "offset_untrimmed_odd_mv = $&offset_untrimmed_odd_mv"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "decision_even_ps_10mv = $&decision_even_ps_10mv"
  echo "decision_odd_ps_10mv = $&decision_odd_ps_10mv"
  echo "decision_ps_10mv = $&decision_ps_10mv"
end
quit 0
.endc
.end
