latch testbench, delays and capture window at 1 GHz

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vclkb  clkbs  0      pulse({vdd} 0 0.5n 50p 50p 450p 1n)
rclk   clks   clk    50
rclkb  clkbs  clkb   50

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* dopen moves while the latch is closed, dflow while it is open
vopen  os     0      pwl(0 0 2.2n 0 2.25n {vdd} 4.2n {vdd} 4.25n 0)
vflow  fs     0      pwl(0 0 2.75n 0 2.8n {vdd} 4.75n {vdd} 4.8n 0)
ropen  os     dopen  2k
rflow  fs     dflow  2k

* capture sweeps, D rising or falling ahead of the closing edge
vr0   rs0   0      pwl(0 0 2.750n 0 2.800n {vdd})
rr0   rs0   dr0   2k
vf0   fs0   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.750n {vdd} 2.800n 0)
rf0   fs0   df0   2k
vr1   rs1   0      pwl(0 0 2.800n 0 2.850n {vdd})
rr1   rs1   dr1   2k
vf1   fs1   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.800n {vdd} 2.850n 0)
rf1   fs1   df1   2k
vr2   rs2   0      pwl(0 0 2.840n 0 2.890n {vdd})
rr2   rs2   dr2   2k
vf2   fs2   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.840n {vdd} 2.890n 0)
rf2   fs2   df2   2k
vr3   rs3   0      pwl(0 0 2.870n 0 2.920n {vdd})
rr3   rs3   dr3   2k
vf3   fs3   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.870n {vdd} 2.920n 0)
rf3   fs3   df3   2k
vr4   rs4   0      pwl(0 0 2.890n 0 2.940n {vdd})
rr4   rs4   dr4   2k
vf4   fs4   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.890n {vdd} 2.940n 0)
rf4   fs4   df4   2k
vr5   rs5   0      pwl(0 0 2.900n 0 2.950n {vdd})
rr5   rs5   dr5   2k
vf5   fs5   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.900n {vdd} 2.950n 0)
rf5   fs5   df5   2k
vr6   rs6   0      pwl(0 0 2.910n 0 2.960n {vdd})
rr6   rs6   dr6   2k
vf6   fs6   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.910n {vdd} 2.960n 0)
rf6   fs6   df6   2k
vr7   rs7   0      pwl(0 0 2.920n 0 2.970n {vdd})
rr7   rs7   dr7   2k
vf7   fs7   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.920n {vdd} 2.970n 0)
rf7   fs7   df7   2k
vr8   rs8   0      pwl(0 0 2.930n 0 2.980n {vdd})
rr8   rs8   dr8   2k
vf8   fs8   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.930n {vdd} 2.980n 0)
rf8   fs8   df8   2k
vr9   rs9   0      pwl(0 0 2.940n 0 2.990n {vdd})
rr9   rs9   dr9   2k
vf9   fs9   0      pwl(0 0 2.2n 0 2.25n {vdd} 2.940n {vdd} 2.990n 0)
rf9   fs9   df9   2k
vr10  rs10  0      pwl(0 0 2.950n 0 3.000n {vdd})
rr10  rs10  dr10  2k
vf10  fs10  0      pwl(0 0 2.2n 0 2.25n {vdd} 2.950n {vdd} 3.000n 0)
rf10  fs10  df10  2k
vr11  rs11  0      pwl(0 0 2.960n 0 3.010n {vdd})
rr11  rs11  dr11  2k
vf11  fs11  0      pwl(0 0 2.2n 0 2.25n {vdd} 2.960n {vdd} 3.010n 0)
rf11  fs11  df11  2k
vr12  rs12  0      pwl(0 0 2.970n 0 3.020n {vdd})
rr12  rs12  dr12  2k
vf12  fs12  0      pwl(0 0 2.2n 0 2.25n {vdd} 2.970n {vdd} 3.020n 0)
rf12  fs12  df12  2k
vr13  rs13  0      pwl(0 0 3.000n 0 3.050n {vdd})
rr13  rs13  dr13  2k
vf13  fs13  0      pwl(0 0 2.2n 0 2.25n {vdd} 3.000n {vdd} 3.050n 0)
rf13  fs13  df13  2k

* -----------------------------------------------------------------------------
* Latches, each loaded by a final mux input
* -----------------------------------------------------------------------------
xopen  dopen  clk clkb qopen  vdd 0 latch
xflow  dflow  clk clkb qflow  vdd 0 latch
xmopen qopen  0   clkb clk yopen vdd 0 mux2_final
xmflow qflow  0   clkb clk yflow vdd 0 mux2_final
copen  yopen  0   84f
cflow  yflow  0   84f

xr0    dr0   clk clkb qr0   vdd 0 latch
xmr0   qr0   0   clkb clk yr0   vdd 0 mux2_final
cr0    yr0   0   84f
xr1    dr1   clk clkb qr1   vdd 0 latch
xmr1   qr1   0   clkb clk yr1   vdd 0 mux2_final
cr1    yr1   0   84f
xr2    dr2   clk clkb qr2   vdd 0 latch
xmr2   qr2   0   clkb clk yr2   vdd 0 mux2_final
cr2    yr2   0   84f
xr3    dr3   clk clkb qr3   vdd 0 latch
xmr3   qr3   0   clkb clk yr3   vdd 0 mux2_final
cr3    yr3   0   84f
xr4    dr4   clk clkb qr4   vdd 0 latch
xmr4   qr4   0   clkb clk yr4   vdd 0 mux2_final
cr4    yr4   0   84f
xr5    dr5   clk clkb qr5   vdd 0 latch
xmr5   qr5   0   clkb clk yr5   vdd 0 mux2_final
cr5    yr5   0   84f
xr6    dr6   clk clkb qr6   vdd 0 latch
xmr6   qr6   0   clkb clk yr6   vdd 0 mux2_final
cr6    yr6   0   84f
xr7    dr7   clk clkb qr7   vdd 0 latch
xmr7   qr7   0   clkb clk yr7   vdd 0 mux2_final
cr7    yr7   0   84f
xr8    dr8   clk clkb qr8   vdd 0 latch
xmr8   qr8   0   clkb clk yr8   vdd 0 mux2_final
cr8    yr8   0   84f
xr9    dr9   clk clkb qr9   vdd 0 latch
xmr9   qr9   0   clkb clk yr9   vdd 0 mux2_final
cr9    yr9   0   84f
xr10   dr10  clk clkb qr10  vdd 0 latch
xmr10  qr10  0   clkb clk yr10  vdd 0 mux2_final
cr10   yr10  0   84f
xr11   dr11  clk clkb qr11  vdd 0 latch
xmr11  qr11  0   clkb clk yr11  vdd 0 mux2_final
cr11   yr11  0   84f
xr12   dr12  clk clkb qr12  vdd 0 latch
xmr12  qr12  0   clkb clk yr12  vdd 0 mux2_final
cr12   yr12  0   84f
xr13   dr13  clk clkb qr13  vdd 0 latch
xmr13  qr13  0   clkb clk yr13  vdd 0 mux2_final
cr13   yr13  0   84f
xf0    df0   clk clkb qf0   vdd 0 latch
xmf0   qf0   0   clkb clk yf0   vdd 0 mux2_final
cf0    yf0   0   84f
xf1    df1   clk clkb qf1   vdd 0 latch
xmf1   qf1   0   clkb clk yf1   vdd 0 mux2_final
cf1    yf1   0   84f
xf2    df2   clk clkb qf2   vdd 0 latch
xmf2   qf2   0   clkb clk yf2   vdd 0 mux2_final
cf2    yf2   0   84f
xf3    df3   clk clkb qf3   vdd 0 latch
xmf3   qf3   0   clkb clk yf3   vdd 0 mux2_final
cf3    yf3   0   84f
xf4    df4   clk clkb qf4   vdd 0 latch
xmf4   qf4   0   clkb clk yf4   vdd 0 mux2_final
cf4    yf4   0   84f
xf5    df5   clk clkb qf5   vdd 0 latch
xmf5   qf5   0   clkb clk yf5   vdd 0 mux2_final
cf5    yf5   0   84f
xf6    df6   clk clkb qf6   vdd 0 latch
xmf6   qf6   0   clkb clk yf6   vdd 0 mux2_final
cf6    yf6   0   84f
xf7    df7   clk clkb qf7   vdd 0 latch
xmf7   qf7   0   clkb clk yf7   vdd 0 mux2_final
cf7    yf7   0   84f
xf8    df8   clk clkb qf8   vdd 0 latch
xmf8   qf8   0   clkb clk yf8   vdd 0 mux2_final
cf8    yf8   0   84f
xf9    df9   clk clkb qf9   vdd 0 latch
xmf9   qf9   0   clkb clk yf9   vdd 0 mux2_final
cf9    yf9   0   84f
xf10   df10  clk clkb qf10  vdd 0 latch
xmf10  qf10  0   clkb clk yf10  vdd 0 mux2_final
cf10   yf10  0   84f
xf11   df11  clk clkb qf11  vdd 0 latch
xmf11  qf11  0   clkb clk yf11  vdd 0 mux2_final
cf11   yf11  0   84f
xf12   df12  clk clkb qf12  vdd 0 latch
xmf12  qf12  0   clkb clk yf12  vdd 0 mux2_final
cf12   yf12  0   84f
xf13   df13  clk clkb qf13  vdd 0 latch
xmf13  qf13  0   clkb clk yf13  vdd 0 mux2_final
cf13   yf13  0   84f

.control
set num_threads=1
tran 1p 5n

meas tran vsup avg v(vdd) from=0.1n to=0.4n > /dev/null
let vth = vsup / 2
let failed = 0

* ---------------------------------------------------------------------------
* Clock to Q and D to Q
* ---------------------------------------------------------------------------
let open_rise = -1
let open_fall = -1
let q_rise = -1
let q_fall = -1
let d_rise = -1
let d_fall = -1
let f_rise = -1
let f_fall = -1
meas tran open_rise when v(clk)=$&vth rise=1 td=2.3n > /dev/null
meas tran open_fall when v(clk)=$&vth rise=1 td=4.3n > /dev/null
meas tran q_rise when v(qopen)=$&vth rise=1 td=2.3n > /dev/null
meas tran q_fall when v(qopen)=$&vth fall=1 td=4.3n > /dev/null
meas tran d_rise when v(dflow)=$&vth rise=1 td=2.6n > /dev/null
meas tran d_fall when v(dflow)=$&vth fall=1 td=4.6n > /dev/null
meas tran f_rise when v(qflow)=$&vth rise=1 td=2.6n > /dev/null
meas tran f_fall when v(qflow)=$&vth fall=1 td=4.6n > /dev/null
if open_rise lt 0 or open_fall lt 0 or q_rise lt 0 or q_fall lt 0
  let failed = 1
end
if d_rise lt 0 or d_fall lt 0 or f_rise lt 0 or f_fall lt 0
  let failed = 1
end
let ck_q = max(q_rise - open_rise, q_fall - open_fall)
let ck_q_min = min(q_rise - open_rise, q_fall - open_fall)
let d_q = max(f_rise - d_rise, f_fall - d_fall)
if ck_q_min lt 0 or ck_q gt 0.4e-9 or d_q lt 0 or d_q gt 0.4e-9
  let failed = 1
end

* ---------------------------------------------------------------------------
* Capture window around the closing edge
* ---------------------------------------------------------------------------
* For each direction, the window edge is the smallest lead that is captured
* with every larger lead captured too. The widest lead must be captured and
* the narrowest must not, or the sweep does not bracket the edge.
let tclose = -1
meas tran tclose when v(clk)=$&vth fall=1 td=2.7n > /dev/null
if tclose lt 0
  let failed = 1
end

let lead_r = 1
let all_r = 1
let tdx = -1
let vqx = -10
meas tran tdx when v(dr0)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr0) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr1)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr1) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr2)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr2) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr3)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr3) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr4)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr4) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr5)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr5) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr6)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr6) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr7)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr7) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr8)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr8) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr9)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr9) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr10)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr10) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr11)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr11) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr12)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr12) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(dr13)=$&vth rise=1 td=2.5n > /dev/null
meas tran vqx find v(qr13) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx gt vth
  if all_r eq 1
    let lead_r = tclose - tdx
  end
else
  let all_r = 0
end
if lead_r eq 1 or all_r eq 1
  let failed = 1
end

let lead_f = 1
let all_f = 1
let tdx = -1
let vqx = -10
meas tran tdx when v(df0)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf0) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df1)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf1) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df2)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf2) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df3)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf3) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df4)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf4) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df5)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf5) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df6)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf6) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df7)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf7) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df8)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf8) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df9)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf9) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df10)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf10) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df11)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf11) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df12)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf12) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
let tdx = -1
let vqx = -10
meas tran tdx when v(df13)=$&vth fall=1 td=2.5n > /dev/null
meas tran vqx find v(qf13) at=3.4n > /dev/null
if tdx lt 0 or vqx lt -5
  let failed = 1
end
if vqx lt vth
  if all_f eq 1
    let lead_f = tclose - tdx
  end
else
  let all_f = 0
end
if lead_f eq 1 or all_f eq 1
  let failed = 1
end


* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------
if failed gt 0
  echo "latch: a measurement failed, no figures"
  quit 1
end
let clk_to_q_ps = ck_q * 1e12
let d_to_q_ps = d_q * 1e12
let setup_ps = max(lead_r, lead_f) * 1e12
let hold_ps = -min(lead_r, lead_f) * 1e12
let select_margin_ps = (0.5e-9 - ck_q) * 1e12
let hold_margin_ps = (ck_q_min + min(lead_r, lead_f)) * 1e12
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "d_to_q_ps = $&d_to_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "select_margin_ps = $&select_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
quit 0
.endc

.end
