deskew.sp    pad to slicer clock delay at every deskew code

.include $ROOT/spice/top/rx_clock.spice

* Code k is held from start + k*window to start + (k+1)*window, and code 0
* from time zero. Each step switches one unit, so the edges read for code k
* are the first pair that passes the newly switched stage after the switch.
.param start  = 40n
.param window = 2n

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
* It starts toggling at 200 ps with 150 ps edges, which the pad sees as about
* 160 ps, and a 1 ns period.
vclock    source  vss     pwl(0 {vdd/2} 200p {vdd/2} 275p {vdd} 625p {vdd} 775p 0 1125p 0 1275p {vdd}) r=275p

* driver's 32 slices in parallel, then the line at +0.39 %/K
xdriver   source  line    vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line    pad     29      tc1=0.0039

xesd      pad     supply  vss     pad_esd
xterm     pad     vss     rx_term

* -----------------------------------------------------------------------------
* Deskew code
* -----------------------------------------------------------------------------

vt0       t0      vss     pwl(0 0 {start + 1*window} 0 {start + 1*window + 50p} {vdd})
vt1       t1      vss     pwl(0 0 {start + 2*window} 0 {start + 2*window + 50p} {vdd})
vt2       t2      vss     pwl(0 0 {start + 3*window} 0 {start + 3*window + 50p} {vdd})
vt3       t3      vss     pwl(0 0 {start + 4*window} 0 {start + 4*window + 50p} {vdd})
vt4       t4      vss     pwl(0 0 {start + 5*window} 0 {start + 5*window + 50p} {vdd})
vt5       t5      vss     pwl(0 0 {start + 6*window} 0 {start + 6*window + 50p} {vdd})
vt6       t6      vss     pwl(0 0 {start + 7*window} 0 {start + 7*window + 50p} {vdd})
vt7       t7      vss     pwl(0 0 {start + 8*window} 0 {start + 8*window + 50p} {vdd})
vt8       t8      vss     pwl(0 0 {start + 9*window} 0 {start + 9*window + 50p} {vdd})
vt9       t9      vss     pwl(0 0 {start + 10*window} 0 {start + 10*window + 50p} {vdd})
vt10      t10     vss     pwl(0 0 {start + 11*window} 0 {start + 11*window + 50p} {vdd})
vt11      t11     vss     pwl(0 0 {start + 12*window} 0 {start + 12*window + 50p} {vdd})
vt12      t12     vss     pwl(0 0 {start + 13*window} 0 {start + 13*window + 50p} {vdd})
vt13      t13     vss     pwl(0 0 {start + 14*window} 0 {start + 14*window + 50p} {vdd})
vt14      t14     vss     pwl(0 0 {start + 15*window} 0 {start + 15*window + 50p} {vdd})
vt15      t15     vss     pwl(0 0 {start + 16*window} 0 {start + 16*window + 50p} {vdd})
vt16      t16     vss     pwl(0 0 {start + 17*window} 0 {start + 17*window + 50p} {vdd})
vt17      t17     vss     pwl(0 0 {start + 18*window} 0 {start + 18*window + 50p} {vdd})
vt18      t18     vss     pwl(0 0 {start + 19*window} 0 {start + 19*window + 50p} {vdd})
vt19      t19     vss     pwl(0 0 {start + 20*window} 0 {start + 20*window + 50p} {vdd})
vt20      t20     vss     pwl(0 0 {start + 21*window} 0 {start + 21*window + 50p} {vdd})
vt21      t21     vss     pwl(0 0 {start + 22*window} 0 {start + 22*window + 50p} {vdd})
vt22      t22     vss     pwl(0 0 {start + 23*window} 0 {start + 23*window + 50p} {vdd})
vt23      t23     vss     pwl(0 0 {start + 24*window} 0 {start + 24*window + 50p} {vdd})
vt24      t24     vss     pwl(0 0 {start + 25*window} 0 {start + 25*window + 50p} {vdd})
vt25      t25     vss     pwl(0 0 {start + 26*window} 0 {start + 26*window + 50p} {vdd})
vt26      t26     vss     pwl(0 0 {start + 27*window} 0 {start + 27*window + 50p} {vdd})
vt27      t27     vss     pwl(0 0 {start + 28*window} 0 {start + 28*window + 50p} {vdd})
vt28      t28     vss     pwl(0 0 {start + 29*window} 0 {start + 29*window + 50p} {vdd})
vt29      t29     vss     pwl(0 0 {start + 30*window} 0 {start + 30*window + 50p} {vdd})
vt30      t30     vss     pwl(0 0 {start + 31*window} 0 {start + 31*window + 50p} {vdd})
vt31      t31     vss     pwl(0 0 {start + 32*window} 0 {start + 32*window + 50p} {vdd})
vt32      t32     vss     pwl(0 0 {start + 33*window} 0 {start + 33*window + 50p} {vdd})
vt33      t33     vss     pwl(0 0 {start + 34*window} 0 {start + 34*window + 50p} {vdd})
vt34      t34     vss     pwl(0 0 {start + 35*window} 0 {start + 35*window + 50p} {vdd})
vt35      t35     vss     pwl(0 0 {start + 36*window} 0 {start + 36*window + 50p} {vdd})
vt36      t36     vss     pwl(0 0 {start + 37*window} 0 {start + 37*window + 50p} {vdd})
vt37      t37     vss     pwl(0 0 {start + 38*window} 0 {start + 38*window + 50p} {vdd})
vt38      t38     vss     pwl(0 0 {start + 39*window} 0 {start + 39*window + 50p} {vdd})
vt39      t39     vss     pwl(0 0 {start + 40*window} 0 {start + 40*window + 50p} {vdd})
vt40      t40     vss     pwl(0 0 {start + 41*window} 0 {start + 41*window + 50p} {vdd})
vt41      t41     vss     pwl(0 0 {start + 42*window} 0 {start + 42*window + 50p} {vdd})
vt42      t42     vss     pwl(0 0 {start + 43*window} 0 {start + 43*window + 50p} {vdd})
vt43      t43     vss     pwl(0 0 {start + 44*window} 0 {start + 44*window + 50p} {vdd})
vt44      t44     vss     pwl(0 0 {start + 45*window} 0 {start + 45*window + 50p} {vdd})
vt45      t45     vss     pwl(0 0 {start + 46*window} 0 {start + 46*window + 50p} {vdd})
vt46      t46     vss     pwl(0 0 {start + 47*window} 0 {start + 47*window + 50p} {vdd})
vt47      t47     vss     pwl(0 0 {start + 48*window} 0 {start + 48*window + 50p} {vdd})
vt48      t48     vss     pwl(0 0 {start + 49*window} 0 {start + 49*window + 50p} {vdd})
vt49      t49     vss     pwl(0 0 {start + 50*window} 0 {start + 50*window + 50p} {vdd})
vt50      t50     vss     pwl(0 0 {start + 51*window} 0 {start + 51*window + 50p} {vdd})
vt51      t51     vss     pwl(0 0 {start + 52*window} 0 {start + 52*window + 50p} {vdd})
vt52      t52     vss     pwl(0 0 {start + 53*window} 0 {start + 53*window + 50p} {vdd})
vt53      t53     vss     pwl(0 0 {start + 54*window} 0 {start + 54*window + 50p} {vdd})
vt54      t54     vss     pwl(0 0 {start + 55*window} 0 {start + 55*window + 50p} {vdd})
vt55      t55     vss     pwl(0 0 {start + 56*window} 0 {start + 56*window + 50p} {vdd})
vt56      t56     vss     pwl(0 0 {start + 57*window} 0 {start + 57*window + 50p} {vdd})
vt57      t57     vss     pwl(0 0 {start + 58*window} 0 {start + 58*window + 50p} {vdd})
vt58      t58     vss     pwl(0 0 {start + 59*window} 0 {start + 59*window + 50p} {vdd})
vt59      t59     vss     pwl(0 0 {start + 60*window} 0 {start + 60*window + 50p} {vdd})
vt60      t60     vss     pwl(0 0 {start + 61*window} 0 {start + 61*window + 50p} {vdd})
vt61      t61     vss     pwl(0 0 {start + 62*window} 0 {start + 62*window + 50p} {vdd})
vt62      t62     vss     pwl(0 0 {start + 63*window} 0 {start + 63*window + 50p} {vdd})
vt63      t63     vss     pwl(0 0 {start + 64*window} 0 {start + 64*window + 50p} {vdd})
vt64      t64     vss     pwl(0 0 {start + 65*window} 0 {start + 65*window + 50p} {vdd})
vt65      t65     vss     pwl(0 0 {start + 66*window} 0 {start + 66*window + 50p} {vdd})
vt66      t66     vss     pwl(0 0 {start + 67*window} 0 {start + 67*window + 50p} {vdd})
vt67      t67     vss     pwl(0 0 {start + 68*window} 0 {start + 68*window + 50p} {vdd})
vt68      t68     vss     pwl(0 0 {start + 69*window} 0 {start + 69*window + 50p} {vdd})
vt69      t69     vss     pwl(0 0 {start + 70*window} 0 {start + 70*window + 50p} {vdd})
vt70      t70     vss     pwl(0 0 {start + 71*window} 0 {start + 71*window + 50p} {vdd})
vt71      t71     vss     pwl(0 0 {start + 72*window} 0 {start + 72*window + 50p} {vdd})
vt72      t72     vss     pwl(0 0 {start + 73*window} 0 {start + 73*window + 50p} {vdd})
vt73      t73     vss     pwl(0 0 {start + 74*window} 0 {start + 74*window + 50p} {vdd})
vt74      t74     vss     pwl(0 0 {start + 75*window} 0 {start + 75*window + 50p} {vdd})
vt75      t75     vss     pwl(0 0 {start + 76*window} 0 {start + 76*window + 50p} {vdd})
vt76      t76     vss     pwl(0 0 {start + 77*window} 0 {start + 77*window + 50p} {vdd})
vt77      t77     vss     pwl(0 0 {start + 78*window} 0 {start + 78*window + 50p} {vdd})
vt78      t78     vss     pwl(0 0 {start + 79*window} 0 {start + 79*window + 50p} {vdd})
vt79      t79     vss     pwl(0 0 {start + 80*window} 0 {start + 80*window + 50p} {vdd})
vt80      t80     vss     pwl(0 0 {start + 81*window} 0 {start + 81*window + 50p} {vdd})
vt81      t81     vss     pwl(0 0 {start + 82*window} 0 {start + 82*window + 50p} {vdd})
vt82      t82     vss     pwl(0 0 {start + 83*window} 0 {start + 83*window + 50p} {vdd})
vt83      t83     vss     pwl(0 0 {start + 84*window} 0 {start + 84*window + 50p} {vdd})
vt84      t84     vss     pwl(0 0 {start + 85*window} 0 {start + 85*window + 50p} {vdd})
vt85      t85     vss     pwl(0 0 {start + 86*window} 0 {start + 86*window + 50p} {vdd})
vt86      t86     vss     pwl(0 0 {start + 87*window} 0 {start + 87*window + 50p} {vdd})
vt87      t87     vss     pwl(0 0 {start + 88*window} 0 {start + 88*window + 50p} {vdd})
vt88      t88     vss     pwl(0 0 {start + 89*window} 0 {start + 89*window + 50p} {vdd})
vt89      t89     vss     pwl(0 0 {start + 90*window} 0 {start + 90*window + 50p} {vdd})
vt90      t90     vss     pwl(0 0 {start + 91*window} 0 {start + 91*window + 50p} {vdd})
vt91      t91     vss     pwl(0 0 {start + 92*window} 0 {start + 92*window + 50p} {vdd})
vt92      t92     vss     pwl(0 0 {start + 93*window} 0 {start + 93*window + 50p} {vdd})
vt93      t93     vss     pwl(0 0 {start + 94*window} 0 {start + 94*window + 50p} {vdd})
vt94      t94     vss     pwl(0 0 {start + 95*window} 0 {start + 95*window + 50p} {vdd})
vt95      t95     vss     pwl(0 0 {start + 96*window} 0 {start + 96*window + 50p} {vdd})
vt96      t96     vss     pwl(0 0 {start + 97*window} 0 {start + 97*window + 50p} {vdd})
vt97      t97     vss     pwl(0 0 {start + 98*window} 0 {start + 98*window + 50p} {vdd})
vt98      t98     vss     pwl(0 0 {start + 99*window} 0 {start + 99*window + 50p} {vdd})
vt99      t99     vss     pwl(0 0 {start + 100*window} 0 {start + 100*window + 50p} {vdd})
vt100     t100    vss     pwl(0 0 {start + 101*window} 0 {start + 101*window + 50p} {vdd})
vt101     t101    vss     pwl(0 0 {start + 102*window} 0 {start + 102*window + 50p} {vdd})
vt102     t102    vss     pwl(0 0 {start + 103*window} 0 {start + 103*window + 50p} {vdd})
vt103     t103    vss     pwl(0 0 {start + 104*window} 0 {start + 104*window + 50p} {vdd})
vt104     t104    vss     pwl(0 0 {start + 105*window} 0 {start + 105*window + 50p} {vdd})
vt105     t105    vss     pwl(0 0 {start + 106*window} 0 {start + 106*window + 50p} {vdd})
vt106     t106    vss     pwl(0 0 {start + 107*window} 0 {start + 107*window + 50p} {vdd})
vt107     t107    vss     pwl(0 0 {start + 108*window} 0 {start + 108*window + 50p} {vdd})
vt108     t108    vss     pwl(0 0 {start + 109*window} 0 {start + 109*window + 50p} {vdd})
vt109     t109    vss     pwl(0 0 {start + 110*window} 0 {start + 110*window + 50p} {vdd})
vt110     t110    vss     pwl(0 0 {start + 111*window} 0 {start + 111*window + 50p} {vdd})
vt111     t111    vss     pwl(0 0 {start + 112*window} 0 {start + 112*window + 50p} {vdd})
vt112     t112    vss     pwl(0 0 {start + 113*window} 0 {start + 113*window + 50p} {vdd})
vt113     t113    vss     pwl(0 0 {start + 114*window} 0 {start + 114*window + 50p} {vdd})
vt114     t114    vss     pwl(0 0 {start + 115*window} 0 {start + 115*window + 50p} {vdd})
vt115     t115    vss     pwl(0 0 {start + 116*window} 0 {start + 116*window + 50p} {vdd})
vt116     t116    vss     pwl(0 0 {start + 117*window} 0 {start + 117*window + 50p} {vdd})
vt117     t117    vss     pwl(0 0 {start + 118*window} 0 {start + 118*window + 50p} {vdd})
vt118     t118    vss     pwl(0 0 {start + 119*window} 0 {start + 119*window + 50p} {vdd})
vt119     t119    vss     pwl(0 0 {start + 120*window} 0 {start + 120*window + 50p} {vdd})
vt120     t120    vss     pwl(0 0 {start + 121*window} 0 {start + 121*window + 50p} {vdd})
vt121     t121    vss     pwl(0 0 {start + 122*window} 0 {start + 122*window + 50p} {vdd})
vt122     t122    vss     pwl(0 0 {start + 123*window} 0 {start + 123*window + 50p} {vdd})
vt123     t123    vss     pwl(0 0 {start + 124*window} 0 {start + 124*window + 50p} {vdd})
vt124     t124    vss     pwl(0 0 {start + 125*window} 0 {start + 125*window + 50p} {vdd})
vt125     t125    vss     pwl(0 0 {start + 126*window} 0 {start + 126*window + 50p} {vdd})
vt126     t126    vss     pwl(0 0 {start + 127*window} 0 {start + 127*window + 50p} {vdd})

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
* sclk and the even retiming latch on both. The slicers see a fixed 30 mV
* input, so they switch every cycle.
vinp      inp     vss     0.20
vref      vref    vss     0.17
xeven     inp     vref    sclk    even_set even_clear supply vss slicer
xodd      inp     vref    sclkb   odd_set  odd_clear  supply vss slicer
xdivider  sclk    vss     c500    c500b    supply vss div2
xretime   vss     sclkb   sclk    retimed  supply vss latch

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------

.control
set num_threads=1
option klu
option noinit

save v(supply) v(pad) v(sclk) v(sclkb) v(xrxclk.clk)
+ v(xrxclk.chain1)  v(xrxclk.chain2)  v(xrxclk.chain3)  v(xrxclk.chain4)
+ v(xrxclk.chain5)  v(xrxclk.chain6)  v(xrxclk.chain7)  v(xrxclk.chain8)
+ v(xrxclk.chain9)  v(xrxclk.chain10) v(xrxclk.chain11) v(xrxclk.chain12)
+ v(xrxclk.chain13) v(xrxclk.chain14) v(xrxclk.chain15) v(xrxclk.chain16)
+ v(xrxclk.chain17) v(xrxclk.chain18) v(xrxclk.chain19) v(xrxclk.chain20)
+ v(xrxclk.chain21) v(xrxclk.chain22) v(xrxclk.chain23) v(xrxclk.chain24)
+ v(xrxclk.chain25) v(xrxclk.chain26) v(xrxclk.chain27) v(xrxclk.chain28)
+ v(xrxclk.chain29) v(xrxclk.chain30) v(xrxclk.chain31) v(xrxclk.chain32)

let codes  = 128
let stages = 32
let start  = 40e-9
let window = 2e-9
let period = 1e-9
let settle = 200p
let stop_time = start + codes * window + 4e-9

op
setplot const
let level = op1.supply
let half  = level / 2
tran 5p $&stop_time 0 5p

* pad levels after the first cycles
let pad_max = -1
let pad_min = -1
meas tran pad_max max v(pad) from=1.2e-9 to=3.2e-9
meas tran pad_min min v(pad) from=1.2e-9 to=3.2e-9
if pad_max < 0.1 or pad_min < -0.1 or pad_max - pad_min < 0.1
  echo "ERROR: no clock at the pad"
  quit 1
end
let mid = (pad_max + pad_min) / 2

* -----------------------------------------------------------------------------
* Edges of every code
* -----------------------------------------------------------------------------

* Code 0 is traced from a pad edge 36 ns in, once the receiver has settled. For code k the first edge is the
* first crossing of the newly loaded stage's output after the switch has
* settled, and it is followed node by node to sclk. Nodes four stages apart
* keep each segment shorter than half a period.
let delay = vector(codes)
let duty  = vector(codes)
let skew  = vector(codes)
let k = 0
while k < codes
  let window_end = start + (k + 1) * window
  if k = 0
    let trace_from = start - 3.9e-9
    let t_trace = -1
    meas tran t_trace when v(pad)=$&mid rise=1 td=$&trace_from
    if t_trace < 0
      echo "ERROR: no pad crossing at code 0"
      quit 1
    end
    let t_first = -1
    meas tran t_first when v(xrxclk.clk)=$&half cross=1 td=$&t_trace
    let node = 4
  else
    let loaded = k - 1 - floor((k - 1) / stages) * stages + 1
    let read_from = start + k * window + settle
    let t_first = -1
    meas tran t_first when v(xrxclk.chain$&loaded)=$&half cross=1 td=$&read_from
    let node = 4 * floor(loaded / 4) + 4
  end
  if t_first < 0
    echo "ERROR: no first edge, code $&k"
    quit 1
  end

  let t_last = t_first
  while node <= stages
    let t_node = -1
    meas tran t_node when v(xrxclk.chain$&node)=$&half cross=1 td=$&t_last
    if t_node < 0
      echo "ERROR: edge lost at chain node $&node, code $&k"
      quit 1
    end
    let t_last = t_node
    let node = node + 4
  end

  * First and second sclk crossings, and sclkb beside each. A search starts
  * 100 ps past the last crossing on the same node, since a search from the
  * crossing itself can return it again.
  let t_one = -1
  let t_two = -1
  let t_bone = -1
  let t_btwo = -1
  meas tran t_one when v(sclk)=$&half cross=1 td=$&t_last
  let read_from = t_one + 100p
  meas tran t_two when v(sclk)=$&half cross=1 td=$&read_from
  let read_from = t_one - 250p
  meas tran t_bone when v(sclkb)=$&half cross=1 td=$&read_from
  let read_from = t_bone + 100p
  meas tran t_btwo when v(sclkb)=$&half cross=1 td=$&read_from
  if t_one < 0 or t_two < 0 or t_bone < 0 or t_btwo < 0
    echo "ERROR: slicer clock edge missing, code $&k"
    quit 1
  end
  * the second edge must also pass the next stage to be loaded in time
  if k > 0
    let next_loaded = k - floor(k / stages) * stages + 1
    if next_loaded > loaded
      let t_next = -1
      meas tran t_next when v(xrxclk.chain$&next_loaded)=$&half cross=2 td=$&t_first
      if t_next < 0 or t_next > window_end - 50p
        echo "ERROR: second edge of code $&k meets the next switch"
        quit 1
      end
    end
  end

  let level_one = -1
  let t_probe   = t_one + 30p
  meas tran level_one find v(sclk) at=$&t_probe
  let t_rise = t_one
  if level_one < half
    let t_rise = t_two
  end

  * the pad period is exactly 1 ns, so the delay is read modulo 1 ns and
  * unwrapped against the code below
  let t_pad = -1
  let read_from = t_rise - period
  meas tran t_pad when v(pad)=$&mid rise=1 td=$&read_from
  if t_pad < 0
    echo "ERROR: no pad edge before sclk, code $&k"
    quit 1
  end
  let phase = t_rise - t_pad
  if k = 0
    let guess = t_rise - t_trace
  else
    let guess = delay[k-1] * 1e-12
  end
  let cycles = floor((guess - phase) / period + 0.5)
  let delay_now = phase + cycles * period

  let duty_now = abs(t_two - t_one - 500p)
  if abs(t_btwo - t_bone - 500p) > duty_now
    let duty_now = abs(t_btwo - t_bone - 500p)
  end
  let skew_now = abs(t_bone - t_one)
  if abs(t_btwo - t_two) > skew_now
    let skew_now = abs(t_btwo - t_two)
  end
  if duty_now > 200p
    echo "ERROR: slicer clock pulse of code $&k off by $&duty_now s"
    quit 1
  end

  let delay[k] = delay_now * 1e12
  let duty[k]  = duty_now * 1e12
  let skew[k]  = skew_now * 1e12
  let delay_ps = delay[k]
  let duty_ps  = duty[k]
  let skew_ps  = skew[k]
  echo "code $&k delay $&delay_ps duty $&duty_ps skew $&skew_ps"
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
