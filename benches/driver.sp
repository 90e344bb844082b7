mamori-link FIR driver row bench

* -----------------------------------------------------------------------------
* driver.sp    FIR driver into the line, levels, edges and tap skew
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/tx_driver.spice
.include $ROOT/benches/lib/channel.spice

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

vsupply   vdd       0        {vdd}

* -----------------------------------------------------------------------------
* Streams and tap codes
* -----------------------------------------------------------------------------

* Post codes 0 to 9 at pre 0, each a transition bit (main and postb high) then
* a steady bit (main high, postb low). Then the calibration preset, a falling
* edge at code 0, and single-stream steps for the tap skew: main against post
* at post 16, where both move the pad between zero and the mid level, and pre
* against post at pre 4, post 4.
vmain     main_src  0 pwl(0n 0 3n 0 3.05n {vdd} 47n {vdd} 47.05n 0 51n 0
+ 51.05n {vdd} 52.5n {vdd} 52.55n 0 57n 0 57.05n {vdd})
vpreb     preb_src  0 pwl(0n {vdd} 3n {vdd} 3.05n 0 47n 0 47.05n {vdd}
+ 49n {vdd} 49.05n 0 59n 0 59.05n {vdd} 60.5n {vdd} 60.55n 0)
vpostb    postb_src 0 pwl(0n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd}
+ 9.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd}
+ 17.05n 0 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd}
+ 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd} 33n {vdd}
+ 33.05n 0 35n 0 35.05n {vdd} 37n {vdd} 37.05n 0 39n 0 39.05n {vdd} 41n {vdd}
+ 41.05n 0 47n 0 47.05n {vdd} 49n {vdd} 49.05n 0 54n 0 54.05n {vdd}
+ 55.5n {vdd} 55.55n 0 62n 0 62.05n {vdd} 63.5n {vdd} 63.55n 0)

vpre0     pre0_src  0 pwl(0n 0)
vpre1     pre1_src  0 pwl(0n 0)
vpre2     pre2_src  0 pwl(0n 0 57n 0 57.05n {vdd})
vpost0    post0_src 0 pwl(0n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 15n 0
+ 15.05n {vdd} 19n {vdd} 19.05n 0 23n 0 23.05n {vdd} 27n {vdd} 27.05n 0 31n 0
+ 31.05n {vdd} 35n {vdd} 35.05n 0 39n 0 39.05n {vdd} 43n {vdd} 43.05n 0)
vpost1    post1_src 0 pwl(0n 0 11n 0 11.05n {vdd} 19n {vdd} 19.05n 0 27n 0
+ 27.05n {vdd} 35n {vdd} 35.05n 0)
vpost2    post2_src 0 pwl(0n 0 19n 0 19.05n {vdd} 35n {vdd} 35.05n 0 57n 0
+ 57.05n {vdd})
vpost3    post3_src 0 pwl(0n 0 35n 0 35.05n {vdd} 43n {vdd} 43.05n 0)
vpost4    post4_src 0 pwl(0n 0 43n 0 43.05n {vdd} 45n {vdd} 45.05n 0 49n 0
+ 49.05n {vdd} 57n {vdd} 57.05n 0)

* Source impedance of the final muxes and of the static code lines
rmain     main_src  main      200
rpreb     preb_src  preb      200
rpostb    postb_src postb     200
rpre0     pre0_src  pre0      1k
rpre1     pre1_src  pre1      1k
rpre2     pre2_src  pre2      1k
rpost0    post0_src post0     1k
rpost1    post1_src post1     1k
rpost2    post2_src post2     1k
rpost3    post3_src post3     1k
rpost4    post4_src post4     1k

* -----------------------------------------------------------------------------
* Driver and line
* -----------------------------------------------------------------------------

* vpadsense and vterm read the driver's output current and the termination
* current. The pad diodes' tiny series resistance leaves the pad node's own
* current balance inexact, so no figure is taken from the supply current.
xdrv      main preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4 drvpad
+         vdd 0 tx_driver
vpadsense drvpad    txpad    0

xpadtx    txpad     vdd      0        pad_esd
xline     quiet1_tx txpad    quiet3_tx quiet1_rx rxpad quiet3_rx channel3
xpadrx    rxpad     vdd      0        pad_esd
xterm     rxpad     term_gnd rx_term
vterm     term_gnd  0        0

* Quiet neighbours, each held low by 32 leg resistors and terminated
xquiet1   quiet1_tx 0        0        sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
xquiet3   quiet3_tx 0        0        sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
xpadq1tx  quiet1_tx vdd      0        pad_esd
xpadq3tx  quiet3_tx vdd      0        pad_esd
xpadq1rx  quiet1_rx vdd      0        pad_esd
xpadq3rx  quiet3_rx vdd      0        pad_esd
xtermq1   quiet1_rx 0        rx_term
xtermq3   quiet3_rx 0        rx_term

.control
set num_threads=1
save v(vdd) v(main) v(preb) v(postb) v(txpad) v(rxpad) v(xdrv.xseg2.leg)
+ v(xdrv.xseg3.leg) v(xdrv.xseg6.leg) v(xdrv.xseg8.leg) i(vpadsense) i(vterm)
tran 2p 65n 0 5p

let vsup = v(vdd)[0]
let half = 0.5*vsup

* A failed measure keeps its sentinel, and no figure is printed then.
let vt0 = -1e9
let vs0 = -1e9
let vt1 = -1e9
let vs1 = -1e9
let vt2 = -1e9
let vs2 = -1e9
let vt3 = -1e9
let vs3 = -1e9
let vt4 = -1e9
let vs4 = -1e9
let vt5 = -1e9
let vs5 = -1e9
let vt6 = -1e9
let vs6 = -1e9
let vt7 = -1e9
let vs7 = -1e9
let vt8 = -1e9
let vs8 = -1e9
let vt9 = -1e9
let vs9 = -1e9
let vmid = -1e9
let vlow = -1e9
let vhigh = -1e9
let txlow = -1e9
let txhigh = -1e9
let delay_rise = -1e9
let delay_fall = -1e9
let ipad = -1e9
let iterm = -1e9
let rise_time = -1e9
let fall_time = -1e9
let txpad_rise = -1e9
let txpad_fall = -1e9
let slice_rise = -1e9
let slice_fall = -1e9
let pad_rise_before = -1e9
let pad_rise_after = -1e9
let pad_rise = -1e9
let main16_rise = -1e9
let main16_fall = -1e9
let post16_rise = -1e9
let post16_fall = -1e9
let pre4_rise = -1e9
let pre4_fall = -1e9
let post4_rise = -1e9
let post4_fall = -1e9

* -----------------------------------------------------------------------------
* Settled levels
* -----------------------------------------------------------------------------

meas tran vt0 avg v(rxpad) from=4.4n to=4.95n > /dev/null
meas tran vs0 avg v(rxpad) from=6.4n to=6.95n > /dev/null
meas tran vt1 avg v(rxpad) from=8.4n to=8.95n > /dev/null
meas tran vs1 avg v(rxpad) from=10.4n to=10.95n > /dev/null
meas tran vt2 avg v(rxpad) from=12.4n to=12.95n > /dev/null
meas tran vs2 avg v(rxpad) from=14.4n to=14.95n > /dev/null
meas tran vt3 avg v(rxpad) from=16.4n to=16.95n > /dev/null
meas tran vs3 avg v(rxpad) from=18.4n to=18.95n > /dev/null
meas tran vt4 avg v(rxpad) from=20.4n to=20.95n > /dev/null
meas tran vs4 avg v(rxpad) from=22.4n to=22.95n > /dev/null
meas tran vt5 avg v(rxpad) from=24.4n to=24.95n > /dev/null
meas tran vs5 avg v(rxpad) from=26.4n to=26.95n > /dev/null
meas tran vt6 avg v(rxpad) from=28.4n to=28.95n > /dev/null
meas tran vs6 avg v(rxpad) from=30.4n to=30.95n > /dev/null
meas tran vt7 avg v(rxpad) from=32.4n to=32.95n > /dev/null
meas tran vs7 avg v(rxpad) from=34.4n to=34.95n > /dev/null
meas tran vt8 avg v(rxpad) from=36.4n to=36.95n > /dev/null
meas tran vs8 avg v(rxpad) from=38.4n to=38.95n > /dev/null
meas tran vt9 avg v(rxpad) from=40.4n to=40.95n > /dev/null
meas tran vs9 avg v(rxpad) from=42.4n to=42.95n > /dev/null
meas tran vmid avg v(rxpad) from=44.4n to=44.95n > /dev/null
meas tran vlow avg v(rxpad) from=2.4n to=2.95n > /dev/null
meas tran vhigh avg v(rxpad) from=6.4n to=6.95n > /dev/null
meas tran txlow avg v(txpad) from=2.4n to=2.95n > /dev/null
meas tran txhigh avg v(txpad) from=6.4n to=6.95n > /dev/null
meas tran ipad avg i(vpadsense) from=6.4n to=6.95n > /dev/null
meas tran iterm avg i(vterm) from=6.4n to=6.95n > /dev/null

* -----------------------------------------------------------------------------
* Edges at code 0
* -----------------------------------------------------------------------------

let far20 = vlow + 0.2*(vhigh - vlow)
let far80 = vlow + 0.8*(vhigh - vlow)
let tx20 = txlow + 0.2*(txhigh - txlow)
let tx80 = txlow + 0.8*(txhigh - txlow)
let leg20 = 0.2*vsup
let leg80 = 0.8*vsup
meas tran rise_time trig v(rxpad) val=$&far20 rise=1 td=2.9n targ v(rxpad) val=$&far80 rise=1 td=2.9n > /dev/null
meas tran fall_time trig v(rxpad) val=$&far80 fall=1 td=46.9n targ v(rxpad) val=$&far20 fall=1 td=46.9n > /dev/null
meas tran txpad_rise trig v(txpad) val=$&tx20 rise=1 td=2.9n targ v(txpad) val=$&tx80 rise=1 td=2.9n > /dev/null
meas tran txpad_fall trig v(txpad) val=$&tx80 fall=1 td=46.9n targ v(txpad) val=$&tx20 fall=1 td=46.9n > /dev/null
meas tran slice_rise trig v(xdrv.xseg8.leg) val=$&leg20 rise=1 td=2.9n targ v(xdrv.xseg8.leg) val=$&leg80 rise=1 td=2.9n > /dev/null
meas tran slice_fall trig v(xdrv.xseg8.leg) val=$&leg80 fall=1 td=46.9n targ v(xdrv.xseg8.leg) val=$&leg20 fall=1 td=46.9n > /dev/null

* The clock lane goes through the same driver, so a data edge against a clock
* edge of the other direction is offset by the difference of these delays.
let txmid = 0.5*(txhigh + txlow)
meas tran delay_rise trig v(main) val=$&half rise=1 td=2.9n targ v(txpad) val=$&txmid rise=1 td=2.9n > /dev/null
meas tran delay_fall trig v(main) val=$&half fall=1 td=46.9n targ v(txpad) val=$&txmid fall=1 td=46.9n > /dev/null

* -----------------------------------------------------------------------------
* Tap skew
* -----------------------------------------------------------------------------

* Each stream is timed from its input to the output node of a slice that it
* drives. The pad is not used because it still creeps on the slow tail of the
* line after the previous large step, by about 1 mV per 0.5 ns at ss when the
* pre step starts, which moves the crossing of a 4-slice step by several ps.
meas tran main16_rise trig v(main) val=$&half rise=1 td=50.9n targ v(xdrv.xseg8.leg) val=$&half rise=1 td=50.9n > /dev/null
meas tran main16_fall trig v(main) val=$&half fall=1 td=52.4n targ v(xdrv.xseg8.leg) val=$&half fall=1 td=52.4n > /dev/null
meas tran post16_rise trig v(postb) val=$&half rise=1 td=53.9n targ v(xdrv.xseg3.leg) val=$&half rise=1 td=53.9n > /dev/null
meas tran post16_fall trig v(postb) val=$&half fall=1 td=55.4n targ v(xdrv.xseg3.leg) val=$&half fall=1 td=55.4n > /dev/null
meas tran pre4_rise trig v(preb) val=$&half rise=1 td=58.9n targ v(xdrv.xseg6.leg) val=$&half rise=1 td=58.9n > /dev/null
meas tran pre4_fall trig v(preb) val=$&half fall=1 td=60.4n targ v(xdrv.xseg6.leg) val=$&half fall=1 td=60.4n > /dev/null
meas tran post4_rise trig v(postb) val=$&half rise=1 td=61.9n targ v(xdrv.xseg2.leg) val=$&half rise=1 td=61.9n > /dev/null
meas tran post4_fall trig v(postb) val=$&half fall=1 td=63.4n targ v(xdrv.xseg2.leg) val=$&half fall=1 td=63.4n > /dev/null

* -----------------------------------------------------------------------------
* Pad delay
* -----------------------------------------------------------------------------

* Main step at post 16. The pad is still settling by about 1 mV in the second
* window, which on this 220 mV step moves the crossing by about 1 ps.
meas tran pad_rise_before avg v(txpad) from=50.4n to=50.95n > /dev/null
meas tran pad_rise_after avg v(txpad) from=51.9n to=52.45n > /dev/null
let crossing = 0.5*(pad_rise_before + pad_rise_after)
meas tran pad_rise trig v(main) val=$&half rise=1 td=50.9n targ v(txpad) val=$&crossing rise=1 td=50.9n > /dev/null

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

let failed = 0
if vt0 < -1e8
  echo "driver bench: measure vt0 failed"
  let failed = failed + 1
end
if vs0 < -1e8
  echo "driver bench: measure vs0 failed"
  let failed = failed + 1
end
if vt1 < -1e8
  echo "driver bench: measure vt1 failed"
  let failed = failed + 1
end
if vs1 < -1e8
  echo "driver bench: measure vs1 failed"
  let failed = failed + 1
end
if vt2 < -1e8
  echo "driver bench: measure vt2 failed"
  let failed = failed + 1
end
if vs2 < -1e8
  echo "driver bench: measure vs2 failed"
  let failed = failed + 1
end
if vt3 < -1e8
  echo "driver bench: measure vt3 failed"
  let failed = failed + 1
end
if vs3 < -1e8
  echo "driver bench: measure vs3 failed"
  let failed = failed + 1
end
if vt4 < -1e8
  echo "driver bench: measure vt4 failed"
  let failed = failed + 1
end
if vs4 < -1e8
  echo "driver bench: measure vs4 failed"
  let failed = failed + 1
end
if vt5 < -1e8
  echo "driver bench: measure vt5 failed"
  let failed = failed + 1
end
if vs5 < -1e8
  echo "driver bench: measure vs5 failed"
  let failed = failed + 1
end
if vt6 < -1e8
  echo "driver bench: measure vt6 failed"
  let failed = failed + 1
end
if vs6 < -1e8
  echo "driver bench: measure vs6 failed"
  let failed = failed + 1
end
if vt7 < -1e8
  echo "driver bench: measure vt7 failed"
  let failed = failed + 1
end
if vs7 < -1e8
  echo "driver bench: measure vs7 failed"
  let failed = failed + 1
end
if vt8 < -1e8
  echo "driver bench: measure vt8 failed"
  let failed = failed + 1
end
if vs8 < -1e8
  echo "driver bench: measure vs8 failed"
  let failed = failed + 1
end
if vt9 < -1e8
  echo "driver bench: measure vt9 failed"
  let failed = failed + 1
end
if vs9 < -1e8
  echo "driver bench: measure vs9 failed"
  let failed = failed + 1
end
if vmid < -1e8
  echo "driver bench: measure vmid failed"
  let failed = failed + 1
end
if vlow < -1e8
  echo "driver bench: measure vlow failed"
  let failed = failed + 1
end
if vhigh < -1e8
  echo "driver bench: measure vhigh failed"
  let failed = failed + 1
end
if txlow < -1e8
  echo "driver bench: measure txlow failed"
  let failed = failed + 1
end
if txhigh < -1e8
  echo "driver bench: measure txhigh failed"
  let failed = failed + 1
end
if ipad < -1e8
  echo "driver bench: measure ipad failed"
  let failed = failed + 1
end
if iterm < -1e8
  echo "driver bench: measure iterm failed"
  let failed = failed + 1
end
if rise_time < -1e8
  echo "driver bench: measure rise_time failed"
  let failed = failed + 1
end
if fall_time < -1e8
  echo "driver bench: measure fall_time failed"
  let failed = failed + 1
end
if txpad_rise < -1e8
  echo "driver bench: measure txpad_rise failed"
  let failed = failed + 1
end
if txpad_fall < -1e8
  echo "driver bench: measure txpad_fall failed"
  let failed = failed + 1
end
if slice_rise < -1e8
  echo "driver bench: measure slice_rise failed"
  let failed = failed + 1
end
if slice_fall < -1e8
  echo "driver bench: measure slice_fall failed"
  let failed = failed + 1
end
if pad_rise_before < -1e8
  echo "driver bench: measure pad_rise_before failed"
  let failed = failed + 1
end
if pad_rise_after < -1e8
  echo "driver bench: measure pad_rise_after failed"
  let failed = failed + 1
end
if pad_rise < -1e8
  echo "driver bench: measure pad_rise failed"
  let failed = failed + 1
end
if main16_rise < -1e8
  echo "driver bench: measure main16_rise failed"
  let failed = failed + 1
end
if main16_fall < -1e8
  echo "driver bench: measure main16_fall failed"
  let failed = failed + 1
end
if post16_rise < -1e8
  echo "driver bench: measure post16_rise failed"
  let failed = failed + 1
end
if post16_fall < -1e8
  echo "driver bench: measure post16_fall failed"
  let failed = failed + 1
end
if pre4_rise < -1e8
  echo "driver bench: measure pre4_rise failed"
  let failed = failed + 1
end
if pre4_fall < -1e8
  echo "driver bench: measure pre4_fall failed"
  let failed = failed + 1
end
if post4_rise < -1e8
  echo "driver bench: measure post4_rise failed"
  let failed = failed + 1
end
if post4_fall < -1e8
  echo "driver bench: measure post4_fall failed"
  let failed = failed + 1
end
if delay_rise < -1e8
  echo "driver bench: measure delay_rise failed"
  let failed = failed + 1
end
if delay_fall < -1e8
  echo "driver bench: measure delay_fall failed"
  let failed = failed + 1
end
if failed > 0
  quit 1
end

* -----------------------------------------------------------------------------
* De-emphasis over post codes 0 to 9
* -----------------------------------------------------------------------------

let amp_transition = vt0 - vmid
let amp_steady = vs0 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 0"
  quit 1
end
let de0 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt1 - vmid
let amp_steady = vs1 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 1"
  quit 1
end
let de1 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt2 - vmid
let amp_steady = vs2 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 2"
  quit 1
end
let de2 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt3 - vmid
let amp_steady = vs3 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 3"
  quit 1
end
let de3 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt4 - vmid
let amp_steady = vs4 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 4"
  quit 1
end
let de4 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt5 - vmid
let amp_steady = vs5 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 5"
  quit 1
end
let de5 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt6 - vmid
let amp_steady = vs6 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 6"
  quit 1
end
let de6 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt7 - vmid
let amp_steady = vs7 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 7"
  quit 1
end
let de7 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt8 - vmid
let amp_steady = vs8 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 8"
  quit 1
end
let de8 = 20*log10(amp_transition/amp_steady)

let amp_transition = vt9 - vmid
let amp_steady = vs9 - vmid
if amp_steady <= 0 | amp_transition <= 0
  echo "driver bench: level on the wrong side of the mid level at post code 9"
  quit 1
end
let de9 = 20*log10(amp_transition/amp_steady)

let step = 0
let change = abs(de1 - de0)
if change > step
  let step = change
end
let change = abs(de2 - de1)
if change > step
  let step = change
end
let change = abs(de3 - de2)
if change > step
  let step = change
end
let change = abs(de4 - de3)
if change > step
  let step = change
end
let change = abs(de5 - de4)
if change > step
  let step = change
end
let change = abs(de6 - de5)
if change > step
  let step = change
end
let change = abs(de7 - de6)
if change > step
  let step = change
end
let change = abs(de8 - de7)
if change > step
  let step = change
end
let change = abs(de9 - de8)
if change > step
  let step = change
end

* -----------------------------------------------------------------------------
* Tap skew between streams
* -----------------------------------------------------------------------------

* main against post at post 16, pre against post at pre 4, post 4, and main
* against pre through the post path that both were compared with
let skew = 0
let main_post = main16_rise - post16_rise
let pre_post = pre4_rise - post4_rise
if abs(main_post) > skew
  let skew = abs(main_post)
end
if abs(pre_post) > skew
  let skew = abs(pre_post)
end
if abs(main_post - pre_post) > skew
  let skew = abs(main_post - pre_post)
end
let main_post = main16_fall - post16_fall
let pre_post = pre4_fall - post4_fall
if abs(main_post) > skew
  let skew = abs(main_post)
end
if abs(pre_post) > skew
  let skew = abs(pre_post)
end
if abs(main_post - pre_post) > skew
  let skew = abs(main_post - pre_post)
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let driver_resistance_ohm = (vsup - txhigh)/ipad
let termination_ohm = vhigh/iterm
let source_to_termination_ratio = driver_resistance_ohm/termination_ohm
let swing_mv = 1000*(vhigh - vlow)
let high_level_mv = 1000*vhigh
let low_level_mv = 1000*vlow
let mid_level_mv = 1000*vmid
let deemphasis_span_db = de9 - de0
let deemphasis_step_db = step
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
let txpad_rise_ps = 1e12*txpad_rise
let txpad_fall_ps = 1e12*txpad_fall
let slice_rise_ps = 1e12*slice_rise
let slice_fall_ps = 1e12*slice_fall
let tap_skew_ps = 1e12*skew
let pad_delay_ps = 1e12*pad_rise
let edge_delay_difference_ps = 1e12*abs(delay_fall - delay_rise)

echo "de-emphasis at post code 0: $&de0 dB"
echo "de-emphasis at post code 1: $&de1 dB"
echo "de-emphasis at post code 2: $&de2 dB"
echo "de-emphasis at post code 3: $&de3 dB"
echo "de-emphasis at post code 4: $&de4 dB"
echo "de-emphasis at post code 5: $&de5 dB"
echo "de-emphasis at post code 6: $&de6 dB"
echo "de-emphasis at post code 7: $&de7 dB"
echo "de-emphasis at post code 8: $&de8 dB"
echo "de-emphasis at post code 9: $&de9 dB"
echo "deemphasis_span_db = $&deemphasis_span_db"
echo "deemphasis_step_db = $&deemphasis_step_db"
echo "source_to_termination_ratio = $&source_to_termination_ratio"
echo "driver_resistance_ohm = $&driver_resistance_ohm"
echo "termination_ohm = $&termination_ohm"
echo "swing_mv = $&swing_mv"
echo "high_level_mv = $&high_level_mv"
echo "low_level_mv = $&low_level_mv"
echo "mid_level_mv = $&mid_level_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "txpad_rise_ps = $&txpad_rise_ps"
echo "txpad_fall_ps = $&txpad_fall_ps"
echo "slice_rise_ps = $&slice_rise_ps"
echo "slice_fall_ps = $&slice_fall_ps"
echo "tap_skew_ps = $&tap_skew_ps"
echo "pad_delay_ps = $&pad_delay_ps"
echo "edge_delay_difference_ps = $&edge_delay_difference_ps"
quit 0
.endc

.end
