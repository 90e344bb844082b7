vref_tapmux bench: Vref settling after a code change, slicer kickback
* -----------------------------------------------------------------------------
* vref_tapmux.sp    Vref settling after a code change, slicer kickback
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vss   vss  0 0

* -----------------------------------------------------------------------------
* Ladder, both selectors and the slicer pair
* -----------------------------------------------------------------------------

xladder
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vss vref_ladder

xdut
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ code0 code1 code2 code3 code4 code5 vref vdd vss vref_tapmux

* The other slicer's selector shares the ladder, as in rx_bit. It holds code
* 63, the tap that the full-span rise lands on, where it is disturbed most.
xsibling
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd vdd vdd vdd vdd vdd vrefsib vdd vss vref_tapmux

* The even slicer reads the selector under test and the odd one its sibling.
xpair   inp vref vrefsib clk clkb q qsib vdd vss slicer_pair

* next stages as in rx_data, estimated
cq      q    vss 9f    $ two dff inputs and about 40 um of met2, as the sibling output
cqsib   qsib vss 9f    $ two dff inputs and about 40 um of met2

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* code 0 to 63 at 5 ns, back to 0 at 65 ns, then 32 from 125 ns
vcodeA codeA 0 pwl(0 0 5n 0 5.05n {vdd} 65n {vdd} 65.05n 0)
vcodeB codeB 0 pwl(0 0 5n 0 5.05n {vdd} 65n {vdd} 65.05n 0 125n 0 125.05n {vdd})
rcode0 codeA code0 200
rcode1 codeA code1 200
rcode2 codeA code2 200
rcode3 codeA code3 200
rcode4 codeA code4 200
rcode5 codeB code5 200

* clocks held low until 180 ns, then 1 GHz in antiphase
vclk  clkd  0 pulse(0 {vdd} 180.25n 50p 50p 450p 1n)
vclkb clkbd 0 pulse(0 {vdd} 180.75n 50p 50p 450p 1n)
rclk  clkd  clk  200
rclkb clkbd clkb 200

* data at the line's impedance and swing, three bits high and three low
vdata data 0 pulse(0 {0.189*vdd} 180.45n 50p 50p 1.45n 3n)
rdata data inp 80

.control
set num_threads=1

* The trapezoidal method stalls at the code edges.
option method=gear
tran 10p 200n 0 50p

* -----------------------------------------------------------------------------
* Settling to a tenth of a step
* -----------------------------------------------------------------------------

* Targets are the tap levels at rest before the first code change. The taps
* themselves sag while the decap charges, so vref is never judged against the
* moving tap.
let never = 1e3
let band  = 0.5m
let rest  = (time gt 4n)*(time lt 5n)
let high  = mean(v(tap63)*rest)/mean(rest)
let low   = mean(v(tap0)*rest)/mean(rest)
let sib   = mean(v(vrefsib)*rest)/mean(rest)
let rise_error = abs(v(vref) - high)
let fall_error = abs(v(vref) - low)
let sib_error  = abs(v(vrefsib) - sib)
let rise_last  = vecmax(time*(rise_error gt band)*(time gt 5n)*(time lt 64n))
let fall_last  = vecmax(time*(fall_error gt band)*(time gt 65n)*(time lt 124n))
let sib_rise   = vecmax(time*(sib_error gt band)*(time gt 5n)*(time lt 64n))
let sib_fall   = vecmax(time*(sib_error gt band)*(time gt 65n)*(time lt 124n))
if rise_last lt 5n or fall_last lt 65n
  echo "ERROR: code change not seen on vref"
  quit 1
end
if rise_last gt 63n or fall_last gt 123n or sib_rise gt 63n or sib_fall gt 123n
  echo "ERROR: vref did not settle"
  quit 1
end
if sib_rise lt 5n
  echo "ERROR: shared ladder not disturbed, sibling selector not connected"
  quit 1
end
let settle_rise_ns    = (rise_last - 5n)*1e9
let settle_fall_ns    = (fall_last - 65n)*1e9
let sibling_settle_ns = max(sib_rise - 5n, sib_fall - 65n)*1e9

* -----------------------------------------------------------------------------
* Kickback while the slicer runs
* -----------------------------------------------------------------------------

let before  = (time gt 178n)*(time lt 180n)
let static  = mean(v(vref)*before)/mean(before)
let window  = (time gt 180n)
let kick    = (v(vref) - static)*window
let kick_mv = max(vecmax(kick), -vecmin(kick))*1e3
let decisions = vecmax(v(q)*window) - vecmin(v(q) + never*(1 - window))
if decisions lt 0.5*v(vdd)[0]
  echo "ERROR: slicer not deciding"
  quit 1
end

echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "sibling_settle_ns = $&sibling_settle_ns"
echo "kickback_mv = $&kick_mv"
quit 0
.endc
.end
