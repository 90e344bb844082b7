deskew.sp    pad to slicer clock delay at every deskew code

.include $ROOT/spice/top/rx_clock.spice

.param code = 0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The supply net is not called vdd. ngspice replaces a node that shares a
* parameter's name by the parameter on an instance line of more than 100 nodes,
* which would leave rx_clock unpowered.
vsupply   supply  0       {vdd}
vss       vss     0       0

* -----------------------------------------------------------------------------
* Forwarded clock
* -----------------------------------------------------------------------------

* The source rests at half swing for the operating point, which then leaves the
* coupling capacitor near its running charge and skips the bias start-up.
* It starts toggling at 200 ps with 80 ps edges and a 1 ns period.
vclock    source  vss     pwl(0 {vdd/2} 200p {vdd/2} 240p {vdd} 660p {vdd} 740p 0 1160p 0 1240p {vdd}) r=240p

* driver's 32 slices in parallel, then the line at +0.39 %/K
xdriver   source  line    vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line    pad     29      tc1=0.0039

xesd      pad     supply  vss     pad_esd
xterm     pad     vss     rx_term

* -----------------------------------------------------------------------------
* Deskew code
* -----------------------------------------------------------------------------

vt0       t0      vss     {code > 0 ? vdd : 0}
vt1       t1      vss     {code > 1 ? vdd : 0}
vt2       t2      vss     {code > 2 ? vdd : 0}
vt3       t3      vss     {code > 3 ? vdd : 0}
vt4       t4      vss     {code > 4 ? vdd : 0}
vt5       t5      vss     {code > 5 ? vdd : 0}
vt6       t6      vss     {code > 6 ? vdd : 0}
vt7       t7      vss     {code > 7 ? vdd : 0}
vt8       t8      vss     {code > 8 ? vdd : 0}
vt9       t9      vss     {code > 9 ? vdd : 0}
vt10      t10     vss     {code > 10 ? vdd : 0}
vt11      t11     vss     {code > 11 ? vdd : 0}
vt12      t12     vss     {code > 12 ? vdd : 0}
vt13      t13     vss     {code > 13 ? vdd : 0}
vt14      t14     vss     {code > 14 ? vdd : 0}
vt15      t15     vss     {code > 15 ? vdd : 0}
vt16      t16     vss     {code > 16 ? vdd : 0}
vt17      t17     vss     {code > 17 ? vdd : 0}
vt18      t18     vss     {code > 18 ? vdd : 0}
vt19      t19     vss     {code > 19 ? vdd : 0}
vt20      t20     vss     {code > 20 ? vdd : 0}
vt21      t21     vss     {code > 21 ? vdd : 0}
vt22      t22     vss     {code > 22 ? vdd : 0}
vt23      t23     vss     {code > 23 ? vdd : 0}
vt24      t24     vss     {code > 24 ? vdd : 0}
vt25      t25     vss     {code > 25 ? vdd : 0}
vt26      t26     vss     {code > 26 ? vdd : 0}
vt27      t27     vss     {code > 27 ? vdd : 0}
vt28      t28     vss     {code > 28 ? vdd : 0}
vt29      t29     vss     {code > 29 ? vdd : 0}
vt30      t30     vss     {code > 30 ? vdd : 0}
vt31      t31     vss     {code > 31 ? vdd : 0}
vt32      t32     vss     {code > 32 ? vdd : 0}
vt33      t33     vss     {code > 33 ? vdd : 0}
vt34      t34     vss     {code > 34 ? vdd : 0}
vt35      t35     vss     {code > 35 ? vdd : 0}
vt36      t36     vss     {code > 36 ? vdd : 0}
vt37      t37     vss     {code > 37 ? vdd : 0}
vt38      t38     vss     {code > 38 ? vdd : 0}
vt39      t39     vss     {code > 39 ? vdd : 0}
vt40      t40     vss     {code > 40 ? vdd : 0}
vt41      t41     vss     {code > 41 ? vdd : 0}
vt42      t42     vss     {code > 42 ? vdd : 0}
vt43      t43     vss     {code > 43 ? vdd : 0}
vt44      t44     vss     {code > 44 ? vdd : 0}
vt45      t45     vss     {code > 45 ? vdd : 0}
vt46      t46     vss     {code > 46 ? vdd : 0}
vt47      t47     vss     {code > 47 ? vdd : 0}
vt48      t48     vss     {code > 48 ? vdd : 0}
vt49      t49     vss     {code > 49 ? vdd : 0}
vt50      t50     vss     {code > 50 ? vdd : 0}
vt51      t51     vss     {code > 51 ? vdd : 0}
vt52      t52     vss     {code > 52 ? vdd : 0}
vt53      t53     vss     {code > 53 ? vdd : 0}
vt54      t54     vss     {code > 54 ? vdd : 0}
vt55      t55     vss     {code > 55 ? vdd : 0}
vt56      t56     vss     {code > 56 ? vdd : 0}
vt57      t57     vss     {code > 57 ? vdd : 0}
vt58      t58     vss     {code > 58 ? vdd : 0}
vt59      t59     vss     {code > 59 ? vdd : 0}
vt60      t60     vss     {code > 60 ? vdd : 0}
vt61      t61     vss     {code > 61 ? vdd : 0}
vt62      t62     vss     {code > 62 ? vdd : 0}
vt63      t63     vss     {code > 63 ? vdd : 0}
vt64      t64     vss     {code > 64 ? vdd : 0}
vt65      t65     vss     {code > 65 ? vdd : 0}
vt66      t66     vss     {code > 66 ? vdd : 0}
vt67      t67     vss     {code > 67 ? vdd : 0}
vt68      t68     vss     {code > 68 ? vdd : 0}
vt69      t69     vss     {code > 69 ? vdd : 0}
vt70      t70     vss     {code > 70 ? vdd : 0}
vt71      t71     vss     {code > 71 ? vdd : 0}
vt72      t72     vss     {code > 72 ? vdd : 0}
vt73      t73     vss     {code > 73 ? vdd : 0}
vt74      t74     vss     {code > 74 ? vdd : 0}
vt75      t75     vss     {code > 75 ? vdd : 0}
vt76      t76     vss     {code > 76 ? vdd : 0}
vt77      t77     vss     {code > 77 ? vdd : 0}
vt78      t78     vss     {code > 78 ? vdd : 0}
vt79      t79     vss     {code > 79 ? vdd : 0}
vt80      t80     vss     {code > 80 ? vdd : 0}
vt81      t81     vss     {code > 81 ? vdd : 0}
vt82      t82     vss     {code > 82 ? vdd : 0}
vt83      t83     vss     {code > 83 ? vdd : 0}
vt84      t84     vss     {code > 84 ? vdd : 0}
vt85      t85     vss     {code > 85 ? vdd : 0}
vt86      t86     vss     {code > 86 ? vdd : 0}
vt87      t87     vss     {code > 87 ? vdd : 0}
vt88      t88     vss     {code > 88 ? vdd : 0}
vt89      t89     vss     {code > 89 ? vdd : 0}
vt90      t90     vss     {code > 90 ? vdd : 0}
vt91      t91     vss     {code > 91 ? vdd : 0}
vt92      t92     vss     {code > 92 ? vdd : 0}
vt93      t93     vss     {code > 93 ? vdd : 0}
vt94      t94     vss     {code > 94 ? vdd : 0}
vt95      t95     vss     {code > 95 ? vdd : 0}
vt96      t96     vss     {code > 96 ? vdd : 0}
vt97      t97     vss     {code > 97 ? vdd : 0}
vt98      t98     vss     {code > 98 ? vdd : 0}
vt99      t99     vss     {code > 99 ? vdd : 0}
vt100     t100    vss     {code > 100 ? vdd : 0}
vt101     t101    vss     {code > 101 ? vdd : 0}
vt102     t102    vss     {code > 102 ? vdd : 0}
vt103     t103    vss     {code > 103 ? vdd : 0}
vt104     t104    vss     {code > 104 ? vdd : 0}
vt105     t105    vss     {code > 105 ? vdd : 0}
vt106     t106    vss     {code > 106 ? vdd : 0}
vt107     t107    vss     {code > 107 ? vdd : 0}
vt108     t108    vss     {code > 108 ? vdd : 0}
vt109     t109    vss     {code > 109 ? vdd : 0}
vt110     t110    vss     {code > 110 ? vdd : 0}
vt111     t111    vss     {code > 111 ? vdd : 0}
vt112     t112    vss     {code > 112 ? vdd : 0}
vt113     t113    vss     {code > 113 ? vdd : 0}
vt114     t114    vss     {code > 114 ? vdd : 0}
vt115     t115    vss     {code > 115 ? vdd : 0}
vt116     t116    vss     {code > 116 ? vdd : 0}
vt117     t117    vss     {code > 117 ? vdd : 0}
vt118     t118    vss     {code > 118 ? vdd : 0}
vt119     t119    vss     {code > 119 ? vdd : 0}
vt120     t120    vss     {code > 120 ? vdd : 0}
vt121     t121    vss     {code > 121 ? vdd : 0}
vt122     t122    vss     {code > 122 ? vdd : 0}
vt123     t123    vss     {code > 123 ? vdd : 0}
vt124     t124    vss     {code > 124 ? vdd : 0}
vt125     t125    vss     {code > 125 ? vdd : 0}
vt126     t126    vss     {code > 126 ? vdd : 0}

* -----------------------------------------------------------------------------
* Clock path and its load
* -----------------------------------------------------------------------------

xrxclk    pad
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sclk sclkb supply vss rx_clock

* sclk and sclkb loads as in rx_data: a slicer on each, the first divider on
* sclk and the even retiming flip-flop on sclkb. The slicers see a fixed 30 mV
* input, so they switch every cycle.
vinp      inp     vss     0.20
vref      vref    vss     0.17
xeven     inp     vref    sclk    even_set even_clear supply vss slicer
xodd      inp     vref    sclkb   odd_set  odd_clear  supply vss slicer
xdivider  sclk    vss     c500    c500b    supply vss div2
xretime   vss     sclkb   retimed supply   vss     dff

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------

.control
set num_threads=1
option klu
option noinit

* The code is raised one thermometer line at a time with alter, which keeps the
* parsed circuit and saves a reset per code.
let codes     = 128
let delay     = vector(codes)
let duty      = vector(codes)
let skew      = vector(codes)
let edge_time = 1.1e-9
let stop_time = 5e-9

op
setplot const
let level = op1.supply
let bias  = op1.xrxclk.xreceiver.in
echo "receiver input bias at the operating point $&bias V"
let line = 0
while line < codes - 1
  alter vt$&line = 0
  let line = line + 1
end

let k = 0
while k < codes
  if k > 0
    let line = k - 1
    alter vt$&line = $&level
  end
  tran 10p $&stop_time

  let half    = level / 2
  let pad_max = -1
  let pad_min = -1
  meas tran pad_max max v(pad) from=0.2e-9 to=1.2e-9
  meas tran pad_min min v(pad) from=0.2e-9 to=1.2e-9
  if pad_max < 0.1 or pad_min < -0.1
    echo "ERROR: no clock at the pad, code $&k"
    quit 1
  end
  let mid = (pad_max + pad_min) / 2

  let t_pad = -1
  meas tran t_pad when v(pad)=$&mid rise=1 td=$&edge_time
  if t_pad < 0
    echo "ERROR: no pad crossing, code $&k"
    quit 1
  end

  * every second chain node, so that no segment is longer than a period
  let t_last = t_pad
  foreach node xrxclk.clk xrxclk.chain2 xrxclk.chain4 xrxclk.chain6 xrxclk.chain8 xrxclk.chain10 xrxclk.chain12 xrxclk.chain14 xrxclk.chain16 sclk
    let t_node = -1
    meas tran t_node when v($node)=$&half rise=1 td=$&t_last
    if t_node < 0
      echo "ERROR: no edge on $node, code $&k"
      quit 1
    end
    let t_last = t_node
  end
  let t_rise = t_last

  let t_fall  = -1
  let t_bfall = -1
  let t_brise = -1
  let early_rise = t_rise - 200p
  meas tran t_fall  when v(sclk)=$&half  fall=1 td=$&t_rise
  meas tran t_bfall when v(sclkb)=$&half fall=1 td=$&early_rise
  if t_fall < 0 or t_bfall < 0
    echo "ERROR: sclk or sclkb edge missing, code $&k"
    quit 1
  end
  let early_fall = t_fall - 200p
  meas tran t_brise when v(sclkb)=$&half rise=1 td=$&early_fall
  if t_brise < 0
    echo "ERROR: sclkb rising edge missing, code $&k"
    quit 1
  end
  let high = t_fall - t_rise
  if high < 300p or high > 700p
    echo "ERROR: sclk high for $&high s, code $&k"
    quit 1
  end

  * the bench clock period is exactly 1 ns
  let delay[k]  = (t_rise - t_pad) * 1e12
  let duty[k]   = abs(high - 500p) * 1e12
  let skew_rise = abs(t_bfall - t_rise) * 1e12
  let skew_fall = abs(t_brise - t_fall) * 1e12
  let skew[k]   = skew_rise
  if skew_fall > skew_rise
    let skew[k] = skew_fall
  end
  let delay_now = delay[k]
  let duty_now  = duty[k]
  let skew_now  = skew[k]
  echo "code $&k delay_ps $&delay_now duty_ps $&duty_now skew_ps $&skew_now"

  * next code lands at most one step later
  let stop_time = t_rise + 0.9e-9
  destroy all
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let last  = codes - 1
let steps = vector(last)
let j = 0
while j < last
  let steps[j] = delay[j+1] - delay[j]
  let j = j + 1
end

let range_ps       = delay[last] - delay[0]
let step_ps        = vecmax(steps)
let min_step_ps    = vecmin(steps)
let duty_error_ps  = vecmax(duty)
let skew_ps        = vecmax(skew)
let delay_code0_ps = delay[0]

echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "min_step_ps = $&min_step_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "skew_ps = $&skew_ps"
echo "delay_code0_ps = $&delay_code0_ps"
quit 0
.endc

.end
