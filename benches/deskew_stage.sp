deskew_stage.sp    delay of a deskew stage pair at every code

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply   supply  0       {vdd}
vss       vss     0       0

* -----------------------------------------------------------------------------
* Clock and shaping stage
* -----------------------------------------------------------------------------

* 1 GHz with 50 ps edges behind 1 kohm, squared by an unloaded stage so that the
* pair sees the edges of a chain stage
vclock    source  vss     pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rsource   source  drive   1k

xshape    drive   a       vss vss vss vss supply vss deskew_stage

* -----------------------------------------------------------------------------
* Stage pair and the next stage as load
* -----------------------------------------------------------------------------

* Consecutive codes alternate between the two stages, as in the chain.
vcode0    code0   vss     0
vcode1    code1   vss     0
vcode2    code2   vss     0
vcode3    code3   vss     0
vcode4    code4   vss     0
vcode5    code5   vss     0
vcode6    code6   vss     0
vcode7    code7   vss     0

xfirst    a       b       code0 code2 code4 code6 supply vss deskew_stage
xsecond   b       c       code1 code3 code5 code7 supply vss deskew_stage
xnext     c       d       vss   vss   vss   vss   supply vss deskew_stage

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------

.control
set num_threads=1
option noinit

let codes = 9
let rise  = vector(codes)
let fall  = vector(codes)

op
setplot const
let level = op1.supply
let half  = level / 2

let k = 0
while k < codes
  if k > 0
    let line = k - 1
    alter vcode$&line = $&level
  end
  tran 5p 3.5n

  let t_a_rise = -1
  let t_c_rise = -1
  let t_a_fall = -1
  let t_c_fall = -1
  meas tran t_a_rise when v(a)=$&half rise=1 td=2n > /dev/null
  meas tran t_c_rise when v(c)=$&half rise=1 td=$&t_a_rise > /dev/null
  meas tran t_a_fall when v(a)=$&half fall=1 td=2n > /dev/null
  meas tran t_c_fall when v(c)=$&half fall=1 td=$&t_a_fall > /dev/null
  if t_a_rise < 0 or t_c_rise < 0 or t_a_fall < 0 or t_c_fall < 0
    echo "ERROR: pair edge missing, code $&k"
    quit 1
  end

  let rise[k] = (t_c_rise - t_a_rise) * 1e12
  let fall[k] = (t_c_fall - t_a_fall) * 1e12
  if rise[k] > 500 or fall[k] > 500
    echo "ERROR: pair delay beyond half a period, code $&k"
    quit 1
  end
  let rise_now = rise[k]
  let fall_now = fall[k]
  echo "code $&k rise_ps $&rise_now fall_ps $&fall_now"

  destroy all
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* The rising and falling shares of a unit differ, and they cancel over each
* pair of codes, so the edge mismatch is read on even codes only.
let last     = codes - 1
let steps    = vector(last)
let pairs    = last / 2
let mismatch = vector(pairs)
let j = 0
while j < last
  let steps[j] = rise[j+1] - rise[j]
  let j = j + 1
end
let j = 0
while j < pairs
  let mismatch[j] = abs((rise[2*j+2] - rise[2*j]) - (fall[2*j+2] - fall[2*j]))
  let j = j + 1
end

let unit_shift = vector(last)
let j = 0
while j < last
  let unit_shift[j] = abs((rise[j+1] - fall[j+1]) - (rise[j] - fall[j]))
  let j = j + 1
end

let pair_delay_ps    = rise[0]
let pair_range_ps    = rise[last] - rise[0]
let pair_step_ps     = vecmax(steps)
let pair_min_step_ps = vecmin(steps)
let edge_mismatch_ps = vecmax(mismatch)
let unit_shift_ps    = vecmax(unit_shift)
let duty_shift_ps    = abs((rise[last] - fall[last]) - (rise[0] - fall[0]))

echo "pair_delay_ps = $&pair_delay_ps"
echo "pair_range_ps = $&pair_range_ps"
echo "pair_step_ps = $&pair_step_ps"
echo "pair_min_step_ps = $&pair_min_step_ps"
echo "edge_mismatch_ps = $&edge_mismatch_ps"
echo "unit_shift_ps = $&unit_shift_ps"
echo "duty_shift_ps = $&duty_shift_ps"
quit 0
.endc

.end
