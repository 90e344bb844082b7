mamori-link clock path: transmit clock lane to the slicer clocks
* -----------------------------------------------------------------------------
* clock_path.sp    Forwarded clock duty cycle from lane to slicer clocks
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/tx_driver.spice
.include $ROOT/spice/top/rx_clock.spice
.include $ROOT/benches/lib/channel.spice
.include $ROOT/benches/lib/bench_sources.spice
.include $ROOT/benches/lib/package.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The receive supply is not called vdd, because ngspice puts the parameter in
* place of such a node on the rx_clock line of more than 100 nodes.
vboard_tx  board_tx  0         {vdd}
vboard_b   vdd_b     0         {vdd}
xpkg_txp   board_tx  vdd_tx    package_supply
xpkg_txn   0         vss_tx    package_supply
vsupply    supply    0         {vdd}
vss        vss       0         0

* -----------------------------------------------------------------------------
* Transmit clock lane
* -----------------------------------------------------------------------------

* The clock mux is the transmitter's own, tied high and low, and two logic
* buffers give its selects a flip-flop's edges. The driver holds the
* calibration preset (post 16, clkline high) through the operating point, so
* the far pad rests at its mid level and the receiver's coupling capacitor
* starts near its running charge. Every slice goes to main 200 ps before the
* clock's first fall at 0.5 ns.
vclock_in  clock_in  0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd} 1.5n {vdd} 1.55n 0) r=0.55n
vclockb_in clockb_in 0 pwl(0 0 0.5n 0 0.55n {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd}) r=0.55n
xclockbuf  clock_in  select  vdd_b 0 bench_buffer
xclockbbuf clockb_in selectb vdd_b 0 bench_buffer
xclockmux  vdd_tx vss_tx select selectb clkline vdd_tx vss_tx mux2_final
vpreset    preset 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)

xclockdrv  clkline vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx preset
+ padc vdd_tx vss_tx tx_driver
xpadtc     padc vdd_tx vss_tx pad_esd

* -----------------------------------------------------------------------------
* Channel and far pad
* -----------------------------------------------------------------------------

* clock group, shields grounded at both ends
xclockch   0 padc 0 0 farc 0 channel3

xpadfc     farc supply vss pad_esd
xtermc     farc vss rx_term

* -----------------------------------------------------------------------------
* Receiver, spine and chain at code 64
* -----------------------------------------------------------------------------

xrx        farc
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply supply
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ sclk sclkb supply vss rx_clock

* sclk and sclkb loads as in rx_data: the slicer pair, the replica pattern
* divider on sclk and the replica clock inverter on sclkb. The slicers see a
* fixed 30 mV input. Both inputs come through a source resistance, because
* with ideal sources on the gates the pair's regeneration from its mid-level
* operating point stalled the first time steps.
vinp       inp_source  vss 0.20
rinp       inp_source  inp  80
vref       vref_source vss 0.17
rvref      vref_source vref 1k
xpair      inp vref vref sclk sclkb even odd supply vss slicer_pair
xpattern   sclk vss pattern patternb supply vss div2
xrclk_p    rclk_b sclkb supply supply sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrclk_n    rclk_b sclkb vss    vss    sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

.option klu method=trap

.control
set num_threads=1

save v(supply) v(farc) v(xrx.clk) v(sclk) v(sclkb)

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

let period   = 1n
let stop     = 30n
let cycles   = 3
tran 10p $&stop

* -----------------------------------------------------------------------------
* Levels
* -----------------------------------------------------------------------------

let half      = v(supply)[0] / 2
let read_from = stop - (cycles + 1) * period
let pad_max   = -1
let pad_min   = -1
meas tran pad_max max v(farc) from=$&read_from to=$&stop > /dev/null
meas tran pad_min min v(farc) from=$&read_from to=$&stop > /dev/null
if pad_max < 0.1 or pad_max - pad_min < 0.1
  echo "ERROR: no clock at the far pad"
  quit 1
end
let mid = (pad_max + pad_min) / 2

* -----------------------------------------------------------------------------
* Cycles
* -----------------------------------------------------------------------------

* Each of the last cycles is read from a rising sclk edge: the sclkb rise after
* it, and the high time of the far pad, spine and sclk in the same cycle.
let interval = vector(cycles)
let pad_high = vector(cycles)
let spine_high = vector(cycles)
let sclk_high  = vector(cycles)
let sclkb_high = vector(cycles)
let cycle = 0
while cycle < cycles
  let from_time  = read_from + cycle * period
  let sclk_rise  = -1
  let sclk_fall  = -1
  let sclk_next  = -1
  let sclkb_rise = -1
  let sclkb_fall = -1
  let pad_rise   = -1
  let pad_fall   = -1
  let pad_next   = -1
  let clk_rise   = -1
  let clk_fall   = -1
  let clk_next   = -1
  meas tran sclk_rise  when v(sclk)=$&half rise=1 td=$&from_time > /dev/null
  meas tran sclk_fall  when v(sclk)=$&half fall=1 td=$&sclk_rise > /dev/null
  meas tran sclk_next  when v(sclk)=$&half rise=1 td=$&sclk_fall > /dev/null
  meas tran sclkb_rise when v(sclkb)=$&half rise=1 td=$&sclk_rise > /dev/null
  meas tran sclkb_fall when v(sclkb)=$&half fall=1 td=$&sclkb_rise > /dev/null
  meas tran pad_rise   when v(farc)=$&mid rise=1 td=$&from_time > /dev/null
  meas tran pad_fall   when v(farc)=$&mid fall=1 td=$&pad_rise > /dev/null
  meas tran pad_next   when v(farc)=$&mid rise=1 td=$&pad_fall > /dev/null
  meas tran clk_rise   when v(xrx.clk)=$&half rise=1 td=$&from_time > /dev/null
  meas tran clk_fall   when v(xrx.clk)=$&half fall=1 td=$&clk_rise > /dev/null
  meas tran clk_next   when v(xrx.clk)=$&half rise=1 td=$&clk_fall > /dev/null
  if sclk_rise < 0 or sclk_fall < 0 or sclk_next < 0 or sclkb_rise < 0 or sclkb_fall < 0
    echo "ERROR: slicer clock edge missing in cycle $&cycle"
    quit 1
  end
  if pad_rise < 0 or pad_fall < 0 or pad_next < 0 or clk_rise < 0 or clk_fall < 0 or clk_next < 0
    echo "ERROR: far pad or spine edge missing in cycle $&cycle"
    quit 1
  end
  if abs(sclk_next - sclk_rise - period) > 20p or abs(pad_next - pad_rise - period) > 20p
    echo "ERROR: the clock in cycle $&cycle is not at 1 GHz"
    quit 1
  end
  let interval[cycle]   = sclkb_rise - sclk_rise - period / 2
  let pad_high[cycle]   = pad_fall - pad_rise - period / 2
  let spine_high[cycle] = clk_fall - clk_rise - period / 2
  let sclk_high[cycle]  = sclk_fall - sclk_rise - period / 2
  let sclkb_high[cycle] = sclkb_fall - sclkb_rise - period / 2
  let cycle = cycle + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* The preset start leaves the receiver's bias within a picosecond of its
* running value by 27 ns at every corner, which the drift check confirms.
let last = cycles - 1
let drift_ps = 1e12 * (interval[last] - interval[0])
echo "interval drift over the last cycles: $&drift_ps ps"
if abs(drift_ps) > 1
  echo "ERROR: the slicer clocks have not settled"
  quit 1
end

let interval_error_signed_ps = 1e12 * interval[last]
let interval_error_ps        = abs(interval_error_signed_ps)
let pad_high_error_ps        = 1e12 * pad_high[last]
let spine_high_error_ps      = 1e12 * spine_high[last]
let sclk_high_error_ps       = 1e12 * sclk_high[last]
let sclkb_high_error_ps      = 1e12 * sclkb_high[last]
echo "interval_error_ps = $&interval_error_ps"
echo "interval_error_signed_ps = $&interval_error_signed_ps"
echo "pad_high_error_ps = $&pad_high_error_ps"
echo "spine_high_error_ps = $&spine_high_error_ps"
echo "sclk_high_error_ps = $&sclk_high_error_ps"
echo "sclkb_high_error_ps = $&sclkb_high_error_ps"
quit 0
.endc

.end
