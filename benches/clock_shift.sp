mamori-link clock group: clock edge shift from the data lines beyond the shields
* -----------------------------------------------------------------------------
* clock_shift.sp    Forwarded clock edge shift from switching data
* -----------------------------------------------------------------------------

.include $ROOT/benches/lib/channel.spice

* -----------------------------------------------------------------------------
* Clock group
* -----------------------------------------------------------------------------

* Five-line channel: data, shield, clock, shield, data. Each driven line has
* 400 ohm of slice resistor (32 legs of 12.8 kohm) standing in for the driver,
* a pad at both ends and the receiver termination. Both data lines share one
* pattern. The shields are tied to ground at both ends, as in the lane.

.subckt clock_shift_group clk data far vdd

xrclk   clk     nclk    0       sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
xrdat1  data    ndat1   0       sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
xrdat5  data    ndat5   0       sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32

xpnclk  nclk    vdd     0       pad_esd
xpndat1 ndat1   vdd     0       pad_esd
xpndat5 ndat5   vdd     0       pad_esd

xline   ndat1 0 nclk 0 ndat5 fdat1 0 far 0 fdat5 channel5

xpfclk  far     vdd     0       pad_esd
xpfdat1 fdat1   vdd     0       pad_esd
xpfdat5 fdat5   vdd     0       pad_esd
xtclk   far     0       rx_term
xtdat1  fdat1   0       rx_term
xtdat5  fdat5   0       rx_term

.ends clock_shift_group

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

vvdd    vdd     0       {vdd}

* 1 GHz clock, rising edges start at 0.5 ns + k ns, 50 ps edges (0 to 100%)
vclk    clk     0       pulse(0 {vdd} 500p 50p 50p 450p 1n)

* Data edges fall on clock edges. Both data lines rise with the clock's
* rising edge at 2.5 ns and fall with its falling edge at 4.0 ns, then move
* against the clock: rise on its falling edge at 5.0 ns and fall on its
* rising edge at 6.5 ns.
vquiet  quiet   0       dc 0
vdata   data    0       pwl(0 0 2.5n 0 2.55n {vdd} 4.0n {vdd} 4.05n 0
+                           5.0n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0)

xquiet  clk quiet farq vdd clock_shift_group
xactive clk data  fara vdd clock_shift_group

.control
set num_threads=1

tran 1p 8n 0 2p

* -----------------------------------------------------------------------------
* Far-end crossings at the corner's mid level
* -----------------------------------------------------------------------------

* Fifteen clock edges reach the far end inside the run. meas output is sent
* to /dev/null so that only the figure is printed in name = value form.
let mid = 0.0944*v(vdd)[0]
let shift_max = 0
let edge = 1
while edge <= 15
  let tquiet  = -1
  let tactive = -1
  meas tran tquiet when v(farq)=$&mid cross=$&edge > /dev/null
  meas tran tactive when v(fara)=$&mid cross=$&edge > /dev/null
  if tquiet < 0 | tactive < 0
    echo "clock_shift: crossing $&edge not found"
    quit 1
  end
  let shift = abs(tactive - tquiet)
  if shift > shift_max
    let shift_max = shift
  end
  let edge = edge + 1
end

let clock_shift_ps = shift_max*1e12
echo "clock_shift_ps = $&clock_shift_ps"
.endc

.end
