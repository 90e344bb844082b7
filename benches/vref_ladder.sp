* vref_ladder.sp    Vref tap voltages, step, current and tap resistance

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vss   vss  0 0
vsup  vdd  vlad 0

* -----------------------------------------------------------------------------
* Ladder and its loads
* -----------------------------------------------------------------------------

xdut
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vlad vss vref_ladder

* even and odd selectors on static codes
xmuxe
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ clo clo clo clo chi clo vrefe vdd vss vref_tapmux
xmuxo
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ clo clo clo clo chi clo vrefo vdd vss vref_tapmux
vclo  clo  0 0
vchi  chi  0 {vdd}

* test currents, one at a time
itap0   vss tap0   dc 0
itap1   vss tap1   dc 0
itap2   vss tap2   dc 0
itap3   vss tap3   dc 0
itap4   vss tap4   dc 0
itap5   vss tap5   dc 0
itap6   vss tap6   dc 0
itap7   vss tap7   dc 0
itap8   vss tap8   dc 0
itap9   vss tap9   dc 0
itap10  vss tap10  dc 0
itap11  vss tap11  dc 0
itap12  vss tap12  dc 0
itap13  vss tap13  dc 0
itap14  vss tap14  dc 0
itap15  vss tap15  dc 0
itap16  vss tap16  dc 0
itap17  vss tap17  dc 0
itap18  vss tap18  dc 0
itap19  vss tap19  dc 0
itap20  vss tap20  dc 0
itap21  vss tap21  dc 0
itap22  vss tap22  dc 0
itap23  vss tap23  dc 0
itap24  vss tap24  dc 0
itap25  vss tap25  dc 0
itap26  vss tap26  dc 0
itap27  vss tap27  dc 0
itap28  vss tap28  dc 0
itap29  vss tap29  dc 0
itap30  vss tap30  dc 0
itap31  vss tap31  dc 0
itap32  vss tap32  dc 0
itap33  vss tap33  dc 0
itap34  vss tap34  dc 0
itap35  vss tap35  dc 0
itap36  vss tap36  dc 0
itap37  vss tap37  dc 0
itap38  vss tap38  dc 0
itap39  vss tap39  dc 0
itap40  vss tap40  dc 0
itap41  vss tap41  dc 0
itap42  vss tap42  dc 0
itap43  vss tap43  dc 0
itap44  vss tap44  dc 0
itap45  vss tap45  dc 0
itap46  vss tap46  dc 0
itap47  vss tap47  dc 0
itap48  vss tap48  dc 0
itap49  vss tap49  dc 0
itap50  vss tap50  dc 0
itap51  vss tap51  dc 0
itap52  vss tap52  dc 0
itap53  vss tap53  dc 0
itap54  vss tap54  dc 0
itap55  vss tap55  dc 0
itap56  vss tap56  dc 0
itap57  vss tap57  dc 0
itap58  vss tap58  dc 0
itap59  vss tap59  dc 0
itap60  vss tap60  dc 0
itap61  vss tap61  dc 0
itap62  vss tap62  dc 0
itap63  vss tap63  dc 0

.control
set num_threads=1
op

* -----------------------------------------------------------------------------
* Levels and step
* -----------------------------------------------------------------------------

let supply   = v(vdd)
let current  = i(vsup)
let step     = (v(tap63) - v(tap0))/63
let ideal    = supply/360
if step lt 0.5*ideal or step gt 2*ideal or current le 0
  echo "ERROR: ladder levels out of range"
  quit 1
end

let worst = 0
let low   = v(tap0)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let high  = v(tap$k)
  let error = abs((high - low)/step - 1)
  if error gt worst
    let worst = error
  end
  let low = high
end

let tap0_mv           = v(tap0)*1e3
let tap32_mv          = v(tap32)*1e3
let tap63_mv          = v(tap63)*1e3
let mid_error_mv      = (v(tap32) - 0.0944*supply)*1e3
let step_mv           = step*1e3
let step_error_pct    = worst*100
let ladder_current_ua = current*1e6

* -----------------------------------------------------------------------------
* Tap resistance, 1 uA into each tap
* -----------------------------------------------------------------------------

let tap_res_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter itap$k dc = 1u
  op
  let resistance = (v(tap$k) - op1.v(tap$k))/1u
  set resistance = "$&resistance"
  alter itap$k dc = 0
  destroy $curplot
  setplot op1
  let resistance = $resistance
  if resistance le 0
    echo "ERROR: tap $k resistance not found"
    quit 1
  end
  if resistance gt tap_res_max
    let tap_res_max = resistance
  end
end
let tap_res_max_kohm = tap_res_max*1e-3

echo "tap0_mv = $&tap0_mv"
echo "tap32_mv = $&tap32_mv"
echo "tap63_mv = $&tap63_mv"
echo "mid_error_mv = $&mid_error_mv"
echo "step_mv = $&step_mv"
echo "step_error_pct = $&step_error_pct"
echo "ladder_current_ua = $&ladder_current_ua"
echo "tap_res_max_kohm = $&tap_res_max_kohm"
quit 0
.endc
.end
