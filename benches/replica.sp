replica: missed capture clock edges with an offset either way at the replica's input
* -----------------------------------------------------------------------------
* replica.sp    Capture clock edges under a replica input offset
* -----------------------------------------------------------------------------

.param offset = 50m

.option klu

.csparam supply       = {vdd}
.csparam offset_level = {offset}

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Slicer clocks
* -----------------------------------------------------------------------------

* Each clock comes through 100 ohm with 50 ps edges into an inverter the size
* of its final buffer in rx_clock. sclk rises near 0.5 ns and every 1 ns after,
* sclkb half a period later.
vclock_even  clock_even_source 0 pulse({vdd} 0 0.45n 50p 50p 450p 1n)
vclock_odd   clock_odd_source  0 pulse({vdd} 0 0.95n 50p 50p 450p 1n)
rclock_even  clock_even_source clock_even_in 100
rclock_odd   clock_odd_source  clock_odd_in  100

xbuffer_even_p  sclk  clock_even_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xbuffer_even_n  sclk  clock_even_in 0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xbuffer_odd_p   sclkb clock_odd_in  vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbuffer_odd_n   sclkb clock_odd_in  0   0   sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58

cw_sclk   sclk  0 6f    $ about 60 um of met2 to the slicer pair
cw_sclkb  sclkb 0 6f    $ about 60 um of met2 to the slicer pair

* -----------------------------------------------------------------------------
* Data pair's clock inputs
* -----------------------------------------------------------------------------

* Each slicer of the data pair takes its clock on one inverter, four low-Vt
* NMOS units of 2.5 um against three PMOS of 2.5 um, as in slicer_pair, with
* the pair's own 10.2 fF of extracted clock wiring. The rest of the data pair
* sits behind those inverters and does not load sclk or sclkb, so they stand
* in for it and keep 30 samples within 5 CPU minutes a corner.
xdata_clk_n   data_clkb  sclk  0   0   sky130_fd_pr__nfet_01v8_lvt w=10  l=0.15 nf=4 ad=2.9   as=2.9   pd=22.32 ps=22.32
xdata_clk_p   data_clkb  sclk  vdd vdd sky130_fd_pr__pfet_01v8     w=7.5 l=0.15 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74
xdata_clkb_n  data_clkbb sclkb 0   0   sky130_fd_pr__nfet_01v8_lvt w=10  l=0.15 nf=4 ad=2.9   as=2.9   pd=22.32 ps=22.32
xdata_clkb_p  data_clkbb sclkb vdd vdd sky130_fd_pr__pfet_01v8     w=7.5 l=0.15 nf=3 ad=2.175 as=2.175 pd=16.74 ps=16.74

cw_data_sclk   sclk       0 10f   $ the data pair's extracted sclk wiring
cw_data_sclkb  sclkb      0 10f   $ the data pair's extracted sclkb wiring
cw_data_clkb   data_clkb  0 25f   $ each slicer's clkb wiring and its tail and reset gates
cw_data_clkbb  data_clkbb 0 25f

* -----------------------------------------------------------------------------
* Replica path
* -----------------------------------------------------------------------------

* The offset stands in series between the level and the replica's input.
.include $ROOT/spice/top/rx_capture.spice

xlevel    level vdd 0 replica_level
voffset   replica_input level pwl(0 {offset} 19.6n {offset} 19.65n {-offset})
xcapture  sclk sclkb replica_input c500 c500b clk250 c250b vdd 0 rx_capture

* -----------------------------------------------------------------------------
* Demux clock loads, as in rx_data
* -----------------------------------------------------------------------------

* first row: two flip-flops on c500, four on c500b, the first four's data held low
xfirst_even_a  0            c500  first_even_a vdd 0 dff
xfirst_odd_a   0            c500  first_odd_a  vdd 0 dff
xfirst_even_b  0            c500b first_even_b vdd 0 dff
xfirst_odd_b   0            c500b first_odd_b  vdd 0 dff
xfirst_even_r  first_even_a c500b first_even_r vdd 0 dff
xfirst_odd_r   first_odd_a  c500b first_odd_r  vdd 0 dff

* The second row's clock inputs stand as their gate capacitance, about 3 fF
* a flip-flop, because they load only the 250 MHz divider's outputs, which
* take no part in the edge count. Twelve flip-flops there cost 13 CPU s a
* sample.
cload_clk250  clk250 0 22f    $ four flip-flops and the elastic FIFO's write clock
cload_c250b   c250b  0 24f    $ eight flip-flops

.control
set num_threads=1
save sclkb replica_input level c500 c500b clk250
let half = supply/2

* -----------------------------------------------------------------------------
* Edge count
* -----------------------------------------------------------------------------

* The offset raises the replica's input for the first half of the run and
* lowers it for the second, switching between two replica edges. Both
* capture clocks are sampled 100 ps after each fall of sclkb's source starts,
* before that edge's decision can reach them, so each sample holds the
* decisions of the cycle before. Each half checks 16 cycles, from the third
* and the twentieth fall. A cycle counts as missed unless both clocks sit
* within a tenth of the supply of the rail opposite to the one at the sample
* before. The capture clock that rose in a cycle is timed from that cycle's
* rise of sclkb.
let cycles    = 16
let starts    = vector(2)
let starts[0] = 3.05n
let starts[1] = 20.05n
let stop      = starts[1] + cycles*1n + 100p
let missed    = 0
let checked   = 0
let level_a   = vector(17)
let level_b   = vector(17)
let latest    = 0
let earliest  = 1

tran 1p $&stop 0 20p

let half_run = 0
while half_run < 2
  let sample = 0
  while sample le cycles
    let t_sample = starts[half_run] + sample*1n
    let held_a = -10
    let held_b = -10
    meas tran held_a find v(c500)  at=$&t_sample > /dev/null
    meas tran held_b find v(c500b) at=$&t_sample > /dev/null
    if held_a < -5 or held_b < -5
      echo "ERROR: capture clock not measured at $&t_sample s"
      quit 1
    end
    let level_a[sample] = (held_a gt 0.9*supply) - (held_a lt 0.1*supply)
    let level_b[sample] = (held_b gt 0.9*supply) - (held_b lt 0.1*supply)
    if sample gt 0
      let toggled_a = (level_a[sample]*level_a[sample - 1]) eq -1
      let toggled_b = (level_b[sample]*level_b[sample - 1]) eq -1
      if toggled_a eq 0 or toggled_b eq 0
        let missed = missed + 1
      else
        * capture edge of this cycle, from the rise of sclkb
        let t_from  = starts[half_run] + (sample - 1)*1n - 300p
        let t_clock = -1
        let t_rise  = -1
        meas tran t_clock when v(sclkb)=$&half rise=1 td=$&t_from > /dev/null
        if level_a[sample] eq 1
          meas tran t_rise when v(c500)=$&half  rise=1 td=$&t_clock > /dev/null
        else
          meas tran t_rise when v(c500b)=$&half rise=1 td=$&t_clock > /dev/null
        end
        if t_clock < 0 or t_rise < 0 or t_rise gt t_sample
          echo "ERROR: capture edge of the cycle before $&t_sample s not timed"
          quit 1
        end
        let latest   = max(latest, t_rise - t_clock)
        let earliest = min(earliest, t_rise - t_clock)
      end
      let checked = checked + 1
    end
    let sample = sample + 1
  end
  let shift_mv = offset_level*(1 - 2*half_run)*1e3
  echo "capture clocks sampled with $&shift_mv mV at the replica input (1 high, -1 low, 0 between):"
  echo "c500  $&level_a"
  echo "c500b $&level_b"
  let half_run = half_run + 1
end

* the shared level as the replica's clock edges kick it, for the record
let t_begin    = starts[0]
let level_low  = -10
let level_high = -10
meas tran level_low  min v(level) from=$&t_begin to=$&stop > /dev/null
meas tran level_high max v(level) from=$&t_begin to=$&stop > /dev/null
if level_low < -5 or level_high < -5
  echo "ERROR: shared level not measured"
  quit 1
end
let level_low_mv  = level_low*1e3
let level_high_mv = level_high*1e3
echo "shared level from $&level_low_mv to $&level_high_mv mV"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

echo "missed_edges = $&missed"
echo "cycles_checked = $&checked"

* The capture edges' spread shows the mismatch that the count cannot. With
* every cycle missed there is no edge to time.
if missed lt checked
  let capture_delay_max_ps = latest*1e12
  let capture_delay_min_ps = earliest*1e12
  echo "capture_delay_max_ps = $&capture_delay_max_ps"
  echo "capture_delay_min_ps = $&capture_delay_min_ps"
end
quit 0
.endc
.end
