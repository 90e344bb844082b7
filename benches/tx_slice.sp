mamori-link FIR driver half-slice bench

* -----------------------------------------------------------------------------
* tx_slice.sp    Half-slice resistance, delay and tap skew
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply and stream
* -----------------------------------------------------------------------------

vsupply   vdd       0        {vdd}
vstream   stream_src 0       pwl(0n 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0)
rstream   stream_src stream  200

* -----------------------------------------------------------------------------
* Slices under test on the pad
* -----------------------------------------------------------------------------

* One slice for each tap input, all fed by the same stream. The main slice has
* its own supply and ground so that its currents can be read.
vsense_up   vdd     vdd_main 0
vsense_down vss_main 0       0
xmain     stream 0 0 vdd 0 0 pad vdd_main vss_main tx_slice
xpre      0 stream 0 0 vdd 0 pad vdd 0 tx_slice
xpost     0 0 stream 0 0 vdd pad vdd 0 tx_slice

* The other 29 slices of the driver, held high, keep the pad near its high
* level so that the pull-down is measured at a real operating point.

xrest0    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest1    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest2    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest3    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest4    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest5    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest6    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest7    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest8    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest9    vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest10   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest11   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest12   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest13   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest14   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest15   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest16   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest17   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest18   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest19   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest20   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest21   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest22   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest23   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest24   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest25   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest26   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest27   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice
xrest28   vdd 0 0 vdd 0 0 pad vdd 0 tx_slice

xpad      pad       vdd      0        pad_esd
xterm     pad       0        rx_term

.control
set num_threads=1
tran 2p 8n
let vsup = v(vdd)[0]
let half = 0.5*vsup

let main_rise = -1
meas tran main_rise trig v(stream) val=$&half rise=1 td=1.9n targ v(xmain.leg) val=$&half rise=1 td=1.9n > /dev/null
let main_fall = -1
meas tran main_fall trig v(stream) val=$&half fall=1 td=4.9n targ v(xmain.leg) val=$&half fall=1 td=4.9n > /dev/null
let pre_rise = -1
meas tran pre_rise trig v(stream) val=$&half rise=1 td=1.9n targ v(xpre.leg) val=$&half rise=1 td=1.9n > /dev/null
let pre_fall = -1
meas tran pre_fall trig v(stream) val=$&half fall=1 td=4.9n targ v(xpre.leg) val=$&half fall=1 td=4.9n > /dev/null
let post_rise = -1
meas tran post_rise trig v(stream) val=$&half rise=1 td=1.9n targ v(xpost.leg) val=$&half rise=1 td=1.9n > /dev/null
let post_fall = -1
meas tran post_fall trig v(stream) val=$&half fall=1 td=4.9n targ v(xpost.leg) val=$&half fall=1 td=4.9n > /dev/null
let current_up = -1
meas tran current_up avg i(vsense_up) from=4.4n to=4.95n > /dev/null
let leg_up = -1
meas tran leg_up avg v(xmain.leg) from=4.4n to=4.95n > /dev/null
let pad_up = -1
meas tran pad_up avg v(pad) from=4.4n to=4.95n > /dev/null
let current_down = -1
meas tran current_down avg i(vsense_down) from=7.4n to=7.95n > /dev/null
let leg_down = -1
meas tran leg_down avg v(xmain.leg) from=7.4n to=7.95n > /dev/null
let pad_down = -1
meas tran pad_down avg v(pad) from=7.4n to=7.95n > /dev/null

* A failed measure keeps its sentinel, and no figure is printed then.
let failed = 0
let failed = failed + (main_rise le 0)
let failed = failed + (main_fall le 0)
let failed = failed + (pre_rise le 0)
let failed = failed + (pre_fall le 0)
let failed = failed + (post_rise le 0)
let failed = failed + (post_fall le 0)
let failed = failed + (current_up le 0)
let failed = failed + (leg_up le 0)
let failed = failed + (pad_up le 0)
let failed = failed + (current_down le 0)
let failed = failed + (leg_down le 0)
let failed = failed + (pad_down le 0)
if failed > 0
  echo "tx_slice bench: $&failed measures failed"
  quit 1
end

let slice_resistance_ohm = (vsup - pad_up)/current_up
let inverter_pullup_ohm = (vsup - leg_up)/current_up
let inverter_pulldown_ohm = leg_down/current_down
let inverter_share_pct = 100*inverter_pullup_ohm/slice_resistance_ohm
if inverter_pulldown_ohm > inverter_pullup_ohm
  let inverter_share_pct = 100*inverter_pulldown_ohm/slice_resistance_ohm
end

let rise_max = main_rise
let rise_min = main_rise
let fall_max = main_fall
let fall_min = main_fall

if pre_rise > rise_max
  let rise_max = pre_rise
end
if pre_rise < rise_min
  let rise_min = pre_rise
end
if pre_fall > fall_max
  let fall_max = pre_fall
end
if pre_fall < fall_min
  let fall_min = pre_fall
end
if post_rise > rise_max
  let rise_max = post_rise
end
if post_rise < rise_min
  let rise_min = post_rise
end
if post_fall > fall_max
  let fall_max = post_fall
end
if post_fall < fall_min
  let fall_min = post_fall
end
let slice_skew_ps = 1e12*(rise_max - rise_min)
if fall_max - fall_min > rise_max - rise_min
  let slice_skew_ps = 1e12*(fall_max - fall_min)
end
let slice_delay_rise_ps = 1e12*main_rise
let slice_delay_fall_ps = 1e12*main_fall

* The clock lane uses the same slice, so a data edge against a clock edge of
* the other direction is offset by this difference at the pad.
let slice_edge_difference_ps = abs(slice_delay_fall_ps - slice_delay_rise_ps)

echo "slice_resistance_ohm = $&slice_resistance_ohm"
echo "inverter_pullup_ohm = $&inverter_pullup_ohm"
echo "inverter_pulldown_ohm = $&inverter_pulldown_ohm"
echo "inverter_share_pct = $&inverter_share_pct"
echo "slice_delay_rise_ps = $&slice_delay_rise_ps"
echo "slice_delay_fall_ps = $&slice_delay_fall_ps"
echo "slice_skew_ps = $&slice_skew_ps"
echo "slice_edge_difference_ps = $&slice_edge_difference_ps"
quit 0
.endc

.end
