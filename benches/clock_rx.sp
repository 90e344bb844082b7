clock_rx.sp    forwarded clock receiver start-up, duty cycle and delay

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The receiver has its own source so that its power can be read apart from the
* spine load.
vsupply   supply    0       {vdd}
vreceiver rx_supply 0       {vdd}
vss       vss       0       0

* -----------------------------------------------------------------------------
* Forwarded clock
* -----------------------------------------------------------------------------

* The line rests low for 20 ns and then carries 1 GHz with 80 ps edges.
vclock    source    vss     pwl(0 0 20n 0 20.08n {vdd} 20.5n {vdd} 20.58n 0 21n 0) r=20n

* driver's 32 slices in parallel, then the line at +0.39 %/K
xdriver   source    line    vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line      pad     29      tc1=0.0039

xesd      pad       supply  vss     pad_esd
xterm     pad       vss     rx_term

* -----------------------------------------------------------------------------
* Receiver and spine
* -----------------------------------------------------------------------------

xdut      pad       clk     rx_supply vss clock_rx

cw_spine  clk       vss     128f    $ about 800 um of met3 past 16 bits

* first deskew stage of each of the 16 bits, codes at zero
xload1    clk load1   vss vss vss vss supply vss deskew_stage
xload2    clk load2   vss vss vss vss supply vss deskew_stage
xload3    clk load3   vss vss vss vss supply vss deskew_stage
xload4    clk load4   vss vss vss vss supply vss deskew_stage
xload5    clk load5   vss vss vss vss supply vss deskew_stage
xload6    clk load6   vss vss vss vss supply vss deskew_stage
xload7    clk load7   vss vss vss vss supply vss deskew_stage
xload8    clk load8   vss vss vss vss supply vss deskew_stage
xload9    clk load9   vss vss vss vss supply vss deskew_stage
xload10   clk load10  vss vss vss vss supply vss deskew_stage
xload11   clk load11  vss vss vss vss supply vss deskew_stage
xload12   clk load12  vss vss vss vss supply vss deskew_stage
xload13   clk load13  vss vss vss vss supply vss deskew_stage
xload14   clk load14  vss vss vss vss supply vss deskew_stage
xload15   clk load15  vss vss vss vss supply vss deskew_stage
xload16   clk load16  vss vss vss vss supply vss deskew_stage

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
set num_threads=1
option klu

let clock_start = 20e-9
let check_time  = 220e-9
let run_end     = 260e-9
tran 20p 261n

* The bias is read at the end of the run, 40 ns past the check, so that a bias
* still drifting at the check is not taken as its own settled value.
let half       = v(supply)[0] / 2
let bias_start = run_end - 1n
let check_from = check_time - 1n
let bias_in    = -1
let bias_pad   = -1
let pad_max    = -1
let pad_min    = -1
meas tran bias_in  avg v(xdut.in) from=$&bias_start to=$&run_end > /dev/null
meas tran bias_pad avg v(pad)     from=$&bias_start to=$&run_end > /dev/null
meas tran pad_max  max v(pad)     from=$&check_from to=$&check_time > /dev/null
meas tran pad_min  min v(pad)     from=$&check_from to=$&check_time > /dev/null
if bias_in < 0 or bias_pad < 0 or pad_max < 0.1 or pad_min < -0.5
  echo "ERROR: receiver bias or pad swing not measured"
  quit 1
end
let mid = (pad_max + pad_min) / 2

* delay and duty cycle at 200 ns
let t_pad  = -1
let t_rise = -1
let t_fall = -1
let t_next = -1
meas tran t_pad  when v(pad)=$&mid  rise=1 td=$&check_time > /dev/null
meas tran t_rise when v(clk)=$&half rise=1 td=$&t_pad > /dev/null
meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise > /dev/null
meas tran t_next when v(clk)=$&half rise=1 td=$&t_fall > /dev/null
if t_pad < 0 or t_rise < 0 or t_fall < 0 or t_next < 0
  echo "ERROR: clock edges missing after 200 ns"
  quit 1
end
let period = t_next - t_rise
if abs(period - 1n) > 20p
  echo "ERROR: clk period off by more than 20 ps"
  quit 1
end

* Settling: the last cycle whose mean input bias is more than 5 mV from the
* settled value, counted up to the end of the run. 5 mV at the input is about
* 1 ps of duty-cycle error.
let cycles   = floor((run_end - clock_start) / 1n + 0.5) - 1
let last_off = -1
let cycle    = 0
while cycle < cycles
  let from_time = clock_start + cycle * 1n
  let to_time   = from_time + 1n
  let cycle_in  = -1
  meas tran cycle_in avg v(xdut.in) from=$&from_time to=$&to_time > /dev/null
  if cycle_in < 0
    echo "ERROR: input bias not measured in cycle $&cycle"
    quit 1
  end
  if abs(cycle_in - bias_in) > 5m
    let last_off = cycle
  end
  let cycle = cycle + 1
end

* receiver power, the spine driver included
let supply_current = 1
let power_end = check_time + 10n
meas tran supply_current avg i(vreceiver) from=$&check_time to=$&power_end > /dev/null
if supply_current >= 0
  echo "ERROR: receiver supply current not measured or of the wrong sign"
  quit 1
end

let delay_ps      = (t_rise - t_pad) * 1e12
let duty_error_ps = abs((t_fall - t_rise) - period / 2) * 1e12
let settle_ns     = last_off + 1
let bias_mv       = bias_in * 1e3
let coupling_mv   = (bias_in - bias_pad) * 1e3
let power_uw      = -supply_current * v(supply)[0] * 1e6

echo "delay_ps = $&delay_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "settle_ns = $&settle_ns"
echo "bias_mv = $&bias_mv"
echo "coupling_mv = $&coupling_mv"
echo "power_uw = $&power_uw"
quit 0
.endc

.end
