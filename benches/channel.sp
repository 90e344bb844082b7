mamori-link channel: matched S21, pulse response and line figures
* -----------------------------------------------------------------------------
* channel.sp    Channel alone between matched 50 ohm ends
* -----------------------------------------------------------------------------

.include $ROOT/benches/lib/channel.spice

* -----------------------------------------------------------------------------
* Frequency copy
* -----------------------------------------------------------------------------

* 1 V of ac behind 50 ohm, so S21 = 2 v(af2)
vac     sa      0       dc 0 ac 1
rsa     sa      an2     50
ran1    an1     0       50
ran3    an3     0       50
raf1    af1     0       50
raf2    af2     0       50
raf3    af3     0       50
xac     an1 an2 an3 af1 af2 af3 channel3

* -----------------------------------------------------------------------------
* Pulse copy
* -----------------------------------------------------------------------------

* One UI of 500 ps between the 50% points, 50 ps edges (0 to 100%)
vpulse  sp      0       dc 0 pulse(0 1 100p 50p 50p 450p 20n)
rsp     sp      pn2     50
rpn1    pn1     0       50
rpn3    pn3     0       50
rpf1    pf1     0       50
rpf2    pf2     0       50
rpf3    pf3     0       50
xpulse  pn1 pn2 pn3 pf1 pf2 pf3 channel3

* -----------------------------------------------------------------------------
* Open and short copies for the line impedance
* -----------------------------------------------------------------------------

* rbias gives line 2 of the open copy a DC path, 1e4 times its impedance
iopen   0       on2     dc 0 ac 1
rbias   on2     0       1meg
ron1    on1     0       50
ron3    on3     0       50
rof1    of1     0       50
rof3    of3     0       50
xopen   on1 on2 on3 of1 of2 of3 channel3

ishort  0       sn2     dc 0 ac 1
rsn1    sn1     0       50
rsn3    sn3     0       50
rsf1    sf1     0       50
rsf3    sf3     0       50
vshort  sf2     0       dc 0
xshort  sn1 sn2 sn3 sf1 sf2 sf3 channel3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* -----------------------------------------------------------------------------
* Pulse on line 2
* -----------------------------------------------------------------------------

tran 1p 6n 0 1p
wrdata channel_tran.data v(sp) v(pf2)

* -----------------------------------------------------------------------------
* S21, crosstalk and line figures
* -----------------------------------------------------------------------------

* 10 MHz steps keep the phase unwrap and the inverse FFT clean
ac lin 10000 10meg 100g

let s21   = 2*v(af2)
let next  = 2*v(an1)
let fext  = 2*v(af1)
let phase = cph(v(af2))
let tof   = -phase/(2*pi*frequency)
let zline = mag(sqrt(v(on2)*v(sn2)))
wrdata channel_ac.data s21 next fext

* Figures are read by index to keep meas from printing extra name = value
* lines. Index 99 is 1 GHz, 999 is 10 GHz and 499 to 1499 span 5 to 15 GHz.
let f_1g  = frequency[99]
let f_10g = frequency[999]
let f_5g  = frequency[499]
let f_15g = frequency[1499]
if abs(f_1g - 1e9) > 1e3 | abs(f_10g - 1e10) > 1e3
  echo "channel: frequency grid moved"
  quit 1
end
if abs(f_5g - 5e9) > 1e3 | abs(f_15g - 1.5e10) > 1e3
  echo "channel: frequency grid moved"
  quit 1
end

let loss_db_1ghz = -db(s21[99])
let delay_ps     = tof[999]*1e12
let z0_ohm       = mean(zline[499,1499])
if loss_db_1ghz <= 0 | delay_ps <= 0 | z0_ohm <= 0
  echo "channel: figure out of range"
  quit 1
end

echo "loss_db_1ghz = $&loss_db_1ghz"
echo "delay_ps = $&delay_ps"
echo "z0_ohm = $&z0_ohm"
.endc

.end
