mamori-link FIR driver row bench

* -----------------------------------------------------------------------------
* driver.sp    FIR driver into the line, levels and edges
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/tx_driver.spice
.include $ROOT/benches/lib/channel.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vsupply   vdd       0        {vdd}
vdriver   vdd       vdd_drv  0

* -----------------------------------------------------------------------------
* Streams and tap codes
* -----------------------------------------------------------------------------

* Settled patterns for post codes 0 to 9, each a transition bit (main high,
* postb high) then a steady bit (main high, postb low). Then the calibration
* preset, a falling edge at code 0, and single-stream steps at pre 4, post 4
* for the tap alignment.
vmain     main_src  0 pwl(0n 0 3n 0 3.05n {vdd} 47n {vdd} 47.05n 0 49n 0
+ 49.05n {vdd} 51n {vdd} 51.05n 0 52.5n 0 52.55n {vdd})
vpreb     preb_src  0 pwl(0n {vdd} 3n {vdd} 3.05n 0 47n 0 47.05n {vdd}
+ 49n {vdd} 49.05n 0 57n 0 57.05n {vdd} 58.5n {vdd} 58.55n 0)
vpostb    postb_src 0 pwl(0n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd}
+ 9.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd}
+ 17.05n 0 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd}
+ 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd} 33n {vdd}
+ 33.05n 0 35n 0 35.05n {vdd} 37n {vdd} 37.05n 0 39n 0 39.05n {vdd} 41n {vdd}
+ 41.05n 0 47n 0 47.05n {vdd} 49n {vdd} 49.05n 0 54n 0 54.05n {vdd}
+ 55.5n {vdd} 55.55n 0)

vpre0     pre0_src  0 pwl(0n 0)
vpre1     pre1_src  0 pwl(0n 0)
vpre2     pre2_src  0 pwl(0n 0 49n 0 49.05n {vdd})
vpost0    post0_src 0 pwl(0n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 15n 0
+ 15.05n {vdd} 19n {vdd} 19.05n 0 23n 0 23.05n {vdd} 27n {vdd} 27.05n 0 31n 0
+ 31.05n {vdd} 35n {vdd} 35.05n 0 39n 0 39.05n {vdd} 43n {vdd} 43.05n 0)
vpost1    post1_src 0 pwl(0n 0 11n 0 11.05n {vdd} 19n {vdd} 19.05n 0 27n 0
+ 27.05n {vdd} 35n {vdd} 35.05n 0)
vpost2    post2_src 0 pwl(0n 0 19n 0 19.05n {vdd} 35n {vdd} 35.05n 0 49n 0
+ 49.05n {vdd})
vpost3    post3_src 0 pwl(0n 0 35n 0 35.05n {vdd} 43n {vdd} 43.05n 0)
vpost4    post4_src 0 pwl(0n 0 43n 0 43.05n {vdd} 45n {vdd} 45.05n 0)

rmain     main_src  main     200
rpreb     preb_src  preb     200
rpostb    postb_src postb    200
rpre0     pre0_src  pre0     1k
rpre1     pre1_src  pre1     1k
rpre2     pre2_src  pre2     1k
rpost0    post0_src post0    1k
rpost1    post1_src post1    1k
rpost2    post2_src post2    1k
rpost3    post3_src post3    1k
rpost4    post4_src post4    1k

* -----------------------------------------------------------------------------
* Driver and line
* -----------------------------------------------------------------------------

xdrv      main preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4 txpad
+         vdd_drv 0 tx_driver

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
tran 2p 60n 0 5p

* -----------------------------------------------------------------------------
* Settled levels
* -----------------------------------------------------------------------------

let vsup = v(vdd)[0]
let half = 0.5*vsup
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
let vtxhigh = -1e9
let idrv = -1e9
let iterm = -1e9
let mainf_before = -1e9
let mainf_after = -1e9
let mainf_delay = -1e9
let mainr_before = -1e9
let mainr_after = -1e9
let mainr_delay = -1e9
let postr_before = -1e9
let postr_after = -1e9
let postr_delay = -1e9
let postf_before = -1e9
let postf_after = -1e9
let postf_delay = -1e9
let prer_before = -1e9
let prer_after = -1e9
let prer_delay = -1e9
let pref_before = -1e9
let pref_after = -1e9
let pref_delay = -1e9
let rise_time = -1e9
let fall_time = -1e9
let slice_rise = -1e9
let slice_fall = -1e9
let txlow = -1e9
let txpad_rise = -1e9
let txpad_fall = -1e9

meas tran vt0 avg v(rxpad) from=4.4n to=4.95n
meas tran vs0 avg v(rxpad) from=6.4n to=6.95n
meas tran vt1 avg v(rxpad) from=8.4n to=8.95n
meas tran vs1 avg v(rxpad) from=10.4n to=10.95n
meas tran vt2 avg v(rxpad) from=12.4n to=12.95n
meas tran vs2 avg v(rxpad) from=14.4n to=14.95n
meas tran vt3 avg v(rxpad) from=16.4n to=16.95n
meas tran vs3 avg v(rxpad) from=18.4n to=18.95n
meas tran vt4 avg v(rxpad) from=20.4n to=20.95n
meas tran vs4 avg v(rxpad) from=22.4n to=22.95n
meas tran vt5 avg v(rxpad) from=24.4n to=24.95n
meas tran vs5 avg v(rxpad) from=26.4n to=26.95n
meas tran vt6 avg v(rxpad) from=28.4n to=28.95n
meas tran vs6 avg v(rxpad) from=30.4n to=30.95n
meas tran vt7 avg v(rxpad) from=32.4n to=32.95n
meas tran vs7 avg v(rxpad) from=34.4n to=34.95n
meas tran vt8 avg v(rxpad) from=36.4n to=36.95n
meas tran vs8 avg v(rxpad) from=38.4n to=38.95n
meas tran vt9 avg v(rxpad) from=40.4n to=40.95n
meas tran vs9 avg v(rxpad) from=42.4n to=42.95n
meas tran vmid avg v(rxpad) from=44.4n to=44.95n
meas tran vlow avg v(rxpad) from=2.4n to=2.95n
meas tran vhigh avg v(rxpad) from=6.4n to=6.95n
meas tran vtxhigh avg v(txpad) from=6.4n to=6.95n
meas tran idrv avg i(vdriver) from=6.4n to=6.95n
meas tran iterm avg i(vterm) from=6.4n to=6.95n

* -----------------------------------------------------------------------------
* Edges at code 0
* -----------------------------------------------------------------------------

let swing = vhigh - vlow
let far20 = vlow + 0.2*swing
let far80 = vlow + 0.8*swing
let leg20 = 0.2*vsup
let leg80 = 0.8*vsup
meas tran txlow avg v(txpad) from=2.4n to=2.95n
let tx20 = txlow + 0.2*(vtxhigh - txlow)
let tx80 = txlow + 0.8*(vtxhigh - txlow)
meas tran rise_time trig v(rxpad) val=$&far20 rise=1 td=2.9n targ v(rxpad) val=$&far80 rise=1 td=2.9n
meas tran fall_time trig v(rxpad) val=$&far80 fall=1 td=46.9n targ v(rxpad) val=$&far20 fall=1 td=46.9n
meas tran txpad_rise trig v(txpad) val=$&tx20 rise=1 td=2.9n targ v(txpad) val=$&tx80 rise=1 td=2.9n
meas tran txpad_fall trig v(txpad) val=$&tx80 fall=1 td=46.9n targ v(txpad) val=$&tx20 fall=1 td=46.9n
meas tran slice_rise trig v(xdrv.xslice31.leg) val=$&leg20 rise=1 td=2.9n targ v(xdrv.xslice31.leg) val=$&leg80 rise=1 td=2.9n
meas tran slice_fall trig v(xdrv.xslice31.leg) val=$&leg80 fall=1 td=46.9n targ v(xdrv.xslice31.leg) val=$&leg20 fall=1 td=46.9n

* -----------------------------------------------------------------------------
* Tap alignment at pre 4, post 4
* -----------------------------------------------------------------------------

meas tran mainf_before avg v(txpad) from=50.4n to=50.95n
meas tran mainf_after avg v(txpad) from=51.9n to=52.45n
let mainf_level = 0.5*(mainf_before + mainf_after)
meas tran mainf_delay trig v(main) val=$&half fall=1 td=50.9n targ v(txpad) val=$&mainf_level fall=1 td=50.9n
meas tran mainr_before avg v(txpad) from=51.9n to=52.45n
meas tran mainr_after avg v(txpad) from=53.4n to=53.95n
let mainr_level = 0.5*(mainr_before + mainr_after)
meas tran mainr_delay trig v(main) val=$&half rise=1 td=52.4n targ v(txpad) val=$&mainr_level rise=1 td=52.4n
meas tran postr_before avg v(txpad) from=53.4n to=53.95n
meas tran postr_after avg v(txpad) from=54.9n to=55.45n
let postr_level = 0.5*(postr_before + postr_after)
meas tran postr_delay trig v(postb) val=$&half rise=1 td=53.9n targ v(txpad) val=$&postr_level rise=1 td=53.9n
meas tran postf_before avg v(txpad) from=54.9n to=55.45n
meas tran postf_after avg v(txpad) from=56.4n to=56.95n
let postf_level = 0.5*(postf_before + postf_after)
meas tran postf_delay trig v(postb) val=$&half fall=1 td=55.4n targ v(txpad) val=$&postf_level fall=1 td=55.4n
meas tran prer_before avg v(txpad) from=56.4n to=56.95n
meas tran prer_after avg v(txpad) from=57.9n to=58.45n
let prer_level = 0.5*(prer_before + prer_after)
meas tran prer_delay trig v(preb) val=$&half rise=1 td=56.9n targ v(txpad) val=$&prer_level rise=1 td=56.9n
meas tran pref_before avg v(txpad) from=57.9n to=58.45n
meas tran pref_after avg v(txpad) from=59.4n to=59.95n
let pref_level = 0.5*(pref_before + pref_after)
meas tran pref_delay trig v(preb) val=$&half fall=1 td=58.4n targ v(txpad) val=$&pref_level fall=1 td=58.4n

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* A failed measure keeps the sentinel, and no figure is printed then.
let failed = 0
foreach name vt0 vs0 vt1 vs1 vt2 vs2 vt3 vs3 vt4 vs4 vt5 vs5 vt6 vs6 vt7 vs7 vt8 vs8 vt9 vs9 vmid vlow vhigh vtxhigh idrv iterm mainf_before mainf_after mainf_delay mainr_before mainr_after mainr_delay postr_before postr_after postr_delay postf_before postf_after postf_delay prer_before prer_after prer_delay pref_before pref_after pref_delay rise_time fall_time slice_rise slice_fall txpad_rise txpad_fall txlow
  if $&$name < -1e8
    echo "driver bench: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* -----------------------------------------------------------------------------
* De-emphasis over post codes 0 to 9
* -----------------------------------------------------------------------------

let amp_transition0 = vt0 - vmid
let amp_steady0 = vs0 - vmid
if amp_steady0 <= 0 | amp_transition0 <= amp_steady0
  echo "driver bench: levels out of order at post code 0"
  quit 1
end
let de0 = 20*ln(amp_transition0/amp_steady0)/ln(10)
let amp_transition1 = vt1 - vmid
let amp_steady1 = vs1 - vmid
if amp_steady1 <= 0 | amp_transition1 <= amp_steady1
  echo "driver bench: levels out of order at post code 1"
  quit 1
end
let de1 = 20*ln(amp_transition1/amp_steady1)/ln(10)
let amp_transition2 = vt2 - vmid
let amp_steady2 = vs2 - vmid
if amp_steady2 <= 0 | amp_transition2 <= amp_steady2
  echo "driver bench: levels out of order at post code 2"
  quit 1
end
let de2 = 20*ln(amp_transition2/amp_steady2)/ln(10)
let amp_transition3 = vt3 - vmid
let amp_steady3 = vs3 - vmid
if amp_steady3 <= 0 | amp_transition3 <= amp_steady3
  echo "driver bench: levels out of order at post code 3"
  quit 1
end
let de3 = 20*ln(amp_transition3/amp_steady3)/ln(10)
let amp_transition4 = vt4 - vmid
let amp_steady4 = vs4 - vmid
if amp_steady4 <= 0 | amp_transition4 <= amp_steady4
  echo "driver bench: levels out of order at post code 4"
  quit 1
end
let de4 = 20*ln(amp_transition4/amp_steady4)/ln(10)
let amp_transition5 = vt5 - vmid
let amp_steady5 = vs5 - vmid
if amp_steady5 <= 0 | amp_transition5 <= amp_steady5
  echo "driver bench: levels out of order at post code 5"
  quit 1
end
let de5 = 20*ln(amp_transition5/amp_steady5)/ln(10)
let amp_transition6 = vt6 - vmid
let amp_steady6 = vs6 - vmid
if amp_steady6 <= 0 | amp_transition6 <= amp_steady6
  echo "driver bench: levels out of order at post code 6"
  quit 1
end
let de6 = 20*ln(amp_transition6/amp_steady6)/ln(10)
let amp_transition7 = vt7 - vmid
let amp_steady7 = vs7 - vmid
if amp_steady7 <= 0 | amp_transition7 <= amp_steady7
  echo "driver bench: levels out of order at post code 7"
  quit 1
end
let de7 = 20*ln(amp_transition7/amp_steady7)/ln(10)
let amp_transition8 = vt8 - vmid
let amp_steady8 = vs8 - vmid
if amp_steady8 <= 0 | amp_transition8 <= amp_steady8
  echo "driver bench: levels out of order at post code 8"
  quit 1
end
let de8 = 20*ln(amp_transition8/amp_steady8)/ln(10)
let amp_transition9 = vt9 - vmid
let amp_steady9 = vs9 - vmid
if amp_steady9 <= 0 | amp_transition9 <= amp_steady9
  echo "driver bench: levels out of order at post code 9"
  quit 1
end
let de9 = 20*ln(amp_transition9/amp_steady9)/ln(10)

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
let span = de9 - de0

* -----------------------------------------------------------------------------
* Tap skew, same pad edge from each stream
* -----------------------------------------------------------------------------

let rising_max = mainr_delay
let rising_min = mainr_delay
if postr_delay > rising_max
  let rising_max = postr_delay
end
if postr_delay < rising_min
  let rising_min = postr_delay
end
if prer_delay > rising_max
  let rising_max = prer_delay
end
if prer_delay < rising_min
  let rising_min = prer_delay
end
let falling_max = mainf_delay
let falling_min = mainf_delay
if postf_delay > falling_max
  let falling_max = postf_delay
end
if postf_delay < falling_min
  let falling_min = postf_delay
end
if pref_delay > falling_max
  let falling_max = pref_delay
end
if pref_delay < falling_min
  let falling_min = pref_delay
end
let skew = rising_max - rising_min
if falling_max - falling_min > skew
  let skew = falling_max - falling_min
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let driver_resistance_ohm = (vsup - vtxhigh)/idrv
let termination_ohm = vhigh/iterm
let source_to_termination_ratio = driver_resistance_ohm/termination_ohm
let swing_mv = 1000*swing
let high_level_mv = 1000*vhigh
let low_level_mv = 1000*vlow
let mid_level_mv = 1000*vmid
let deemphasis_span_db = span
let deemphasis_step_db = step
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
let txpad_rise_ps = 1e12*txpad_rise
let txpad_fall_ps = 1e12*txpad_fall
let slice_rise_ps = 1e12*slice_rise
let slice_fall_ps = 1e12*slice_fall
let tap_skew_ps = 1e12*skew

echo "post code 0: $&de0 dB"
echo "post code 1: $&de1 dB"
echo "post code 2: $&de2 dB"
echo "post code 3: $&de3 dB"
echo "post code 4: $&de4 dB"
echo "post code 5: $&de5 dB"
echo "post code 6: $&de6 dB"
echo "post code 7: $&de7 dB"
echo "post code 8: $&de8 dB"
echo "post code 9: $&de9 dB"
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
quit 0
.endc

.end
