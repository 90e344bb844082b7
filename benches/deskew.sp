deskew: pad to slicer clock delay at every deskew code
* -----------------------------------------------------------------------------
* deskew.sp    Pad to slicer clock delay at every deskew code
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/rx_clock.spice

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

* Every line starts low. The sweep raises them one at a time by altering the
* sources while the transient is paused.
vt0       t0      vss     pwl(0 0 1n 0)
vt1       t1      vss     pwl(0 0 1n 0)
vt2       t2      vss     pwl(0 0 1n 0)
vt3       t3      vss     pwl(0 0 1n 0)
vt4       t4      vss     pwl(0 0 1n 0)
vt5       t5      vss     pwl(0 0 1n 0)
vt6       t6      vss     pwl(0 0 1n 0)
vt7       t7      vss     pwl(0 0 1n 0)
vt8       t8      vss     pwl(0 0 1n 0)
vt9       t9      vss     pwl(0 0 1n 0)
vt10      t10     vss     pwl(0 0 1n 0)
vt11      t11     vss     pwl(0 0 1n 0)
vt12      t12     vss     pwl(0 0 1n 0)
vt13      t13     vss     pwl(0 0 1n 0)
vt14      t14     vss     pwl(0 0 1n 0)
vt15      t15     vss     pwl(0 0 1n 0)
vt16      t16     vss     pwl(0 0 1n 0)
vt17      t17     vss     pwl(0 0 1n 0)
vt18      t18     vss     pwl(0 0 1n 0)
vt19      t19     vss     pwl(0 0 1n 0)
vt20      t20     vss     pwl(0 0 1n 0)
vt21      t21     vss     pwl(0 0 1n 0)
vt22      t22     vss     pwl(0 0 1n 0)
vt23      t23     vss     pwl(0 0 1n 0)
vt24      t24     vss     pwl(0 0 1n 0)
vt25      t25     vss     pwl(0 0 1n 0)
vt26      t26     vss     pwl(0 0 1n 0)
vt27      t27     vss     pwl(0 0 1n 0)
vt28      t28     vss     pwl(0 0 1n 0)
vt29      t29     vss     pwl(0 0 1n 0)
vt30      t30     vss     pwl(0 0 1n 0)
vt31      t31     vss     pwl(0 0 1n 0)
vt32      t32     vss     pwl(0 0 1n 0)
vt33      t33     vss     pwl(0 0 1n 0)
vt34      t34     vss     pwl(0 0 1n 0)
vt35      t35     vss     pwl(0 0 1n 0)
vt36      t36     vss     pwl(0 0 1n 0)
vt37      t37     vss     pwl(0 0 1n 0)
vt38      t38     vss     pwl(0 0 1n 0)
vt39      t39     vss     pwl(0 0 1n 0)
vt40      t40     vss     pwl(0 0 1n 0)
vt41      t41     vss     pwl(0 0 1n 0)
vt42      t42     vss     pwl(0 0 1n 0)
vt43      t43     vss     pwl(0 0 1n 0)
vt44      t44     vss     pwl(0 0 1n 0)
vt45      t45     vss     pwl(0 0 1n 0)
vt46      t46     vss     pwl(0 0 1n 0)
vt47      t47     vss     pwl(0 0 1n 0)
vt48      t48     vss     pwl(0 0 1n 0)
vt49      t49     vss     pwl(0 0 1n 0)
vt50      t50     vss     pwl(0 0 1n 0)
vt51      t51     vss     pwl(0 0 1n 0)
vt52      t52     vss     pwl(0 0 1n 0)
vt53      t53     vss     pwl(0 0 1n 0)
vt54      t54     vss     pwl(0 0 1n 0)
vt55      t55     vss     pwl(0 0 1n 0)
vt56      t56     vss     pwl(0 0 1n 0)
vt57      t57     vss     pwl(0 0 1n 0)
vt58      t58     vss     pwl(0 0 1n 0)
vt59      t59     vss     pwl(0 0 1n 0)
vt60      t60     vss     pwl(0 0 1n 0)
vt61      t61     vss     pwl(0 0 1n 0)
vt62      t62     vss     pwl(0 0 1n 0)
vt63      t63     vss     pwl(0 0 1n 0)
vt64      t64     vss     pwl(0 0 1n 0)
vt65      t65     vss     pwl(0 0 1n 0)
vt66      t66     vss     pwl(0 0 1n 0)
vt67      t67     vss     pwl(0 0 1n 0)
vt68      t68     vss     pwl(0 0 1n 0)
vt69      t69     vss     pwl(0 0 1n 0)
vt70      t70     vss     pwl(0 0 1n 0)
vt71      t71     vss     pwl(0 0 1n 0)
vt72      t72     vss     pwl(0 0 1n 0)
vt73      t73     vss     pwl(0 0 1n 0)
vt74      t74     vss     pwl(0 0 1n 0)
vt75      t75     vss     pwl(0 0 1n 0)
vt76      t76     vss     pwl(0 0 1n 0)
vt77      t77     vss     pwl(0 0 1n 0)
vt78      t78     vss     pwl(0 0 1n 0)
vt79      t79     vss     pwl(0 0 1n 0)
vt80      t80     vss     pwl(0 0 1n 0)
vt81      t81     vss     pwl(0 0 1n 0)
vt82      t82     vss     pwl(0 0 1n 0)
vt83      t83     vss     pwl(0 0 1n 0)
vt84      t84     vss     pwl(0 0 1n 0)
vt85      t85     vss     pwl(0 0 1n 0)
vt86      t86     vss     pwl(0 0 1n 0)
vt87      t87     vss     pwl(0 0 1n 0)
vt88      t88     vss     pwl(0 0 1n 0)
vt89      t89     vss     pwl(0 0 1n 0)
vt90      t90     vss     pwl(0 0 1n 0)
vt91      t91     vss     pwl(0 0 1n 0)
vt92      t92     vss     pwl(0 0 1n 0)
vt93      t93     vss     pwl(0 0 1n 0)
vt94      t94     vss     pwl(0 0 1n 0)
vt95      t95     vss     pwl(0 0 1n 0)
vt96      t96     vss     pwl(0 0 1n 0)
vt97      t97     vss     pwl(0 0 1n 0)
vt98      t98     vss     pwl(0 0 1n 0)
vt99      t99     vss     pwl(0 0 1n 0)
vt100     t100    vss     pwl(0 0 1n 0)
vt101     t101    vss     pwl(0 0 1n 0)
vt102     t102    vss     pwl(0 0 1n 0)
vt103     t103    vss     pwl(0 0 1n 0)
vt104     t104    vss     pwl(0 0 1n 0)
vt105     t105    vss     pwl(0 0 1n 0)
vt106     t106    vss     pwl(0 0 1n 0)
vt107     t107    vss     pwl(0 0 1n 0)
vt108     t108    vss     pwl(0 0 1n 0)
vt109     t109    vss     pwl(0 0 1n 0)
vt110     t110    vss     pwl(0 0 1n 0)
vt111     t111    vss     pwl(0 0 1n 0)
vt112     t112    vss     pwl(0 0 1n 0)
vt113     t113    vss     pwl(0 0 1n 0)
vt114     t114    vss     pwl(0 0 1n 0)
vt115     t115    vss     pwl(0 0 1n 0)
vt116     t116    vss     pwl(0 0 1n 0)
vt117     t117    vss     pwl(0 0 1n 0)
vt118     t118    vss     pwl(0 0 1n 0)
vt119     t119    vss     pwl(0 0 1n 0)
vt120     t120    vss     pwl(0 0 1n 0)
vt121     t121    vss     pwl(0 0 1n 0)
vt122     t122    vss     pwl(0 0 1n 0)
vt123     t123    vss     pwl(0 0 1n 0)
vt124     t124    vss     pwl(0 0 1n 0)
vt125     t125    vss     pwl(0 0 1n 0)
vt126     t126    vss     pwl(0 0 1n 0)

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

* sclk and sclkb loads as in rx_data: the slicer pair, the replica pattern
* divider on sclk and the replica clock inverter on sclkb. The slicers see a
* fixed 30 mV input, so they switch every cycle.
vinp      inp     vss     0.20
vref      vref    vss     0.17
xpair     inp     vref    vref    sclk    sclkb   even     odd supply vss slicer_pair
xpattern  sclk    vss     pattern patternb supply vss div2
xrclk_p   rclk_b  sclkb   supply  supply  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrclk_n   rclk_b  sclkb   vss     vss     sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

.control
set num_threads=1
option klu
option noinit

save v(supply) v(pad) v(sclk) v(sclkb)
+ v(xrxclk.chain1)  v(xrxclk.chain2)  v(xrxclk.chain3)  v(xrxclk.chain4)
+ v(xrxclk.chain5)  v(xrxclk.chain6)  v(xrxclk.chain7)  v(xrxclk.chain8)
+ v(xrxclk.chain9)  v(xrxclk.chain10) v(xrxclk.chain11) v(xrxclk.chain12)
+ v(xrxclk.chain13) v(xrxclk.chain14) v(xrxclk.chain15) v(xrxclk.chain16)
+ v(xrxclk.chain17) v(xrxclk.chain18) v(xrxclk.chain19) v(xrxclk.chain20)
+ v(xrxclk.chain21) v(xrxclk.chain22) v(xrxclk.chain23) v(xrxclk.chain24)
+ v(xrxclk.chain25) v(xrxclk.chain26) v(xrxclk.chain27) v(xrxclk.chain28)
+ v(xrxclk.chain29) v(xrxclk.chain30) v(xrxclk.chain31) v(xrxclk.chain32)

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

* A 10 ps time step reads the steps within 1 ps of a 2.5 ps step at ff, at
* half the cost of 5 ps. The step holds for the whole transient, which is
* paused rather than restarted at each code, so the settle cannot take a
* coarser one. Code 0 is read after 28 ns, when the receiver bias drifts by
* less than 0.1 ps a cycle. It still moves code 0's delay by 0.35 to 0.7 ps
* over the next 17 ns, so a shorter settle would move the range.
let codes     = 128
let lines     = 127
let stages    = 32
let period    = 1n
let settle    = 28n
let ramp      = 50p
let quiet     = 150p
let guard     = 400p
let tolerance = 1p
let hold      = 8
let end_time  = 2u

* Device bypass takes about a quarter off the transient and moves no step by
* more than 0.6 ps. With gmin stepping it let the operating point at ff settle
* with the whole chain near mid supply, so the transient's operating point is
* found by source stepping and checked against one solved without bypass.
op
let op_chain = vector(stages)
let node = 1
while node <= stages
  let op_chain[node - 1] = v(xrxclk.chain$&node)
  let node = node + 1
end
setplot const
let level = op1.supply
let half  = level / 2
let op_pad   = op1.pad
let op_sclk  = op1.sclk
let op_sclkb = op1.sclkb
let op_chain = op1.op_chain
option bypass=1 gminsteps=0

* The transient is paused at every code change and never reaches end_time.
* ngspice reports the first pause as too many iterations without convergence,
* although the operating point has converged, and goes on from it as from any
* other pause.
stop when time > $&settle
tran 10p $&end_time 0 10p

* start of the transient against the operating point
let op_error = abs(v(pad)[0] - op_pad)
if abs(v(sclk)[0] - op_sclk) > op_error
  let op_error = abs(v(sclk)[0] - op_sclk)
end
if abs(v(sclkb)[0] - op_sclkb) > op_error
  let op_error = abs(v(sclkb)[0] - op_sclkb)
end
let node = 1
while node <= stages
  if abs(v(xrxclk.chain$&node)[0] - op_chain[node - 1]) > op_error
    let op_error = abs(v(xrxclk.chain$&node)[0] - op_chain[node - 1])
  end
  let node = node + 1
end
if op_error > 10m
  let op_error_mv = 1e3 * op_error
  echo "ERROR: transient starts $&op_error_mv mV away from the operating point"
  quit 1
end

let pad_max = -1
let pad_min = -1
let read_from = settle - 2n
meas tran pad_max max v(pad) from=$&read_from to=$&settle > /dev/null
meas tran pad_min min v(pad) from=$&read_from to=$&settle > /dev/null
if pad_max < 0.1 or pad_min < -0.1 or pad_max - pad_min < 0.1
  echo "ERROR: no clock at the pad"
  quit 1
end
let mid = (pad_max + pad_min) / 2

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------

* Code k raises line k-1, which loads chain node n = (k-1) mod 32 + 1. The code
* is read on one sclk edge and one sclkb edge, the first two edges that pass
* node n at least 400 ps after the switch. An edge that passes sooner runs fast
* at ss while the switch's floating node settles. An sclk edge rises at an even
* node and falls at an odd one. The next line goes up 150 ps after the second
* edge has passed the node it loads, which leaves the edge 350 ps after that
* switch unread, so a code lasts about 1.5 ns and the order of the two edges
* alternates from code to code.
let first_edge = vector(codes)
let first_sclk = vector(codes)
let edge_node  = vector(codes)
let state      = 0 * vector(lines)

* Code 0 is read on the last sclk edge at chain1 before the pause. When its
* sclkb edge has already passed chain1 too, line 0 cannot go up 150 ps after
* it, so code 0 moves on to the next cycle.
let t_edge = -1
meas tran t_edge when v(xrxclk.chain1)=$&half fall=LAST > /dev/null
if t_edge < 0
  echo "ERROR: no clock edge at the first stage"
  quit 1
end
if t_edge + period / 2 + quiet < settle + 50p
  let t_stop = t_edge + period + 100p
  delete all
  stop when time > $&t_stop
  resume
  meas tran t_edge when v(xrxclk.chain1)=$&half fall=LAST > /dev/null
  if t_edge < t_stop - period
    echo "ERROR: no clock edge at the first stage after the settle"
    quit 1
  end
end
let first_edge[0] = t_edge
let first_sclk[0] = 1
let edge_node[0]  = 1

let k = 1
while k < codes
  let line = k - 1
  let node = line - floor(line / stages) * stages + 1
  let odd  = node - 2 * floor(node / 2)
  let last_edge   = first_edge[k-1] + period / 2
  let second_sclk = 1 - first_sclk[k-1]
  let rising      = odd ne second_sclk

  * quiet time after the second edge of code k-1
  let t_quiet = -1
  if rising = 1
    meas tran t_quiet when v(xrxclk.chain$&node)=$&half rise=LAST > /dev/null
  else
    meas tran t_quiet when v(xrxclk.chain$&node)=$&half fall=LAST > /dev/null
  end
  if t_quiet < 0
    echo "ERROR: no second edge at chain node $&node, code $&k"
    quit 1
  end
  let t_on  = t_quiet + ceil((last_edge - 100p - t_quiet) / period) * period + quiet
  let t_top = t_on + ramp
  if t_on < time[length(time) - 1] + 20p
    echo "ERROR: switching time of code $&k already passed"
    quit 1
  end

  * switch
  set source = "@vt$&line"
  alter {$source}[pwl] = [ 0 0 $&t_on 0 $&t_top $&level ]
  let state[line] = 1

  * delete all drops the save list too, which the running transient has
  * already taken
  let t_stop = t_on + 1.2n
  delete all
  stop when time > $&t_stop
  resume

  * first edge of code k, normally the second after the switch
  let t_skip = -1
  if rising = 1
    meas tran t_skip when v(xrxclk.chain$&node)=$&half fall=1 td=$&t_on > /dev/null
  else
    meas tran t_skip when v(xrxclk.chain$&node)=$&half rise=1 td=$&t_on > /dev/null
  end
  if t_skip < 0
    echo "ERROR: no edge at chain node $&node after the switch, code $&k"
    quit 1
  end
  if t_skip >= t_on + guard
    let first_edge[k] = t_skip
    let rising = 1 - rising
  else
    let t_edge = -1
    if rising = 1
      meas tran t_edge when v(xrxclk.chain$&node)=$&half rise=1 td=$&t_skip > /dev/null
    else
      meas tran t_edge when v(xrxclk.chain$&node)=$&half fall=1 td=$&t_skip > /dev/null
    end
    if t_edge < t_on + guard
      echo "ERROR: no edge at chain node $&node within 1.2 ns of the switch, code $&k"
      quit 1
    end
    let first_edge[k] = t_edge
  end
  let first_sclk[k] = rising ne odd
  let edge_node[k]  = node
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Divider alternation
* -----------------------------------------------------------------------------

* The divider on sclk loads alternate rising edges differently, so successive
* sclk delays of a settled code differ by 0.7 to 1 ps. That alternation is
* measured on four cycles of code 0 and taken out of every delay.
let t_stop = first_edge[0] + 5n
if time[length(time) - 1] < t_stop
  delete all
  stop when time > $&t_stop
  resume
end

* code 0 followed from chain1 to sclk, and back to its pad edge
let t_last = first_edge[0]
let node   = 4
while node <= stages
  let t_node = -1
  meas tran t_node when v(xrxclk.chain$&node)=$&half cross=1 td=$&t_last > /dev/null
  if t_node < 0
    echo "ERROR: edge lost at chain node $&node, code 0"
    quit 1
  end
  let t_last = t_node
  let node = node + 4
end
let t_sclk = -1
let t_pad  = -1
meas tran t_sclk when v(sclk)=$&half rise=1 td=$&t_last > /dev/null
let read_from = first_edge[0] - period
meas tran t_pad when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
if t_sclk < 0 or t_pad < 0 or t_pad > first_edge[0]
  echo "ERROR: code 0 not traced from the pad"
  quit 1
end
let pad_reference = t_pad
let code0_delay   = t_sclk - t_pad

* The four cycles end with the traced one, because code 1 reaches the next.
let sclk_cycle  = vector(4)
let sclkb_cycle = vector(4)
let cycle = 0
while cycle < 4
  let read_from  = pad_reference + (cycle - 3.5) * period
  let pad_rise   = -1
  let pad_fall   = -1
  let sclk_rise  = -1
  let sclkb_rise = -1
  meas tran pad_rise when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
  meas tran pad_fall when v(pad)=$&mid fall=1 td=$&pad_rise > /dev/null
  let read_from = pad_rise + code0_delay - 300p
  meas tran sclk_rise when v(sclk)=$&half rise=1 td=$&read_from > /dev/null
  let read_from = pad_fall + code0_delay - 300p
  meas tran sclkb_rise when v(sclkb)=$&half rise=1 td=$&read_from > /dev/null
  if pad_rise < 0 or pad_fall < 0 or sclk_rise < 0 or sclkb_rise < 0
    echo "ERROR: edge missing in cycle $&cycle of code 0"
    quit 1
  end
  let sclk_cycle[cycle]  = sclk_rise - pad_rise
  let sclkb_cycle[cycle] = sclkb_rise - pad_fall
  let cycle = cycle + 1
end

* A delay of cycle j, counted from the traced cycle, is D + c j + a (-1)^j,
* and the third difference of cycles -3 to 0 gives -8 a.
let sclk_alternation  = -(sclk_cycle[0] - 3 * sclk_cycle[1] + 3 * sclk_cycle[2] - sclk_cycle[3]) / 8
let sclkb_alternation = -(sclkb_cycle[0] - 3 * sclkb_cycle[1] + 3 * sclkb_cycle[2] - sclkb_cycle[3]) / 8
let sclk_alternation_ps  = 2e12 * sclk_alternation
let sclkb_alternation_ps = 2e12 * sclkb_alternation
echo "successive cycles of code 0 alternate by $&sclk_alternation_ps ps at sclk and $&sclkb_alternation_ps ps at sclkb"

* -----------------------------------------------------------------------------
* Reading
* -----------------------------------------------------------------------------

* In the sweep a code's delays are its two edges' delays with the alternation
* taken out. Its high times and interval pair the two edges through the pad's
* own edges, which stand for the clock's missing half cycle when the sclkb
* edge comes first. The code is settled when the edge it left unread agrees
* with the later edge of the same clock within the tolerance. A code that
* fails is set again after the sweep and held for up to eight cycles, where
* two whole cycles must agree, and one that never agrees fails the bench.
let sclk_delay  = vector(codes)
let sclkb_delay = vector(codes)
let duty        = vector(codes)
let skew        = vector(codes)
let interval    = vector(codes)
let settled     = 0 * vector(codes)
let revisits    = 0

let pass = 1
while pass <= 2
  let k = 0
  while k < codes
    if pass = 1 or settled[k] = 0

      * both edges of the code in the sweep
      if pass = 1
        if k = 0
          let guess = code0_delay
        else
          if first_sclk[k] = 1
            let guess = sclk_delay[k-1]
          else
            let guess = sclkb_delay[k-1]
          end
        end
        let t_stop = first_edge[k] + period + guess
        if time[length(time) - 1] < t_stop
          delete all
          stop when time > $&t_stop
          resume
        end

        let node   = edge_node[k]
        let t_last = first_edge[k]
        let next   = 4 * floor(node / 4) + 4
        while next <= stages
          let t_node = -1
          meas tran t_node when v(xrxclk.chain$&next)=$&half cross=1 td=$&t_last > /dev/null
          if t_node < 0
            echo "ERROR: edge lost at chain node $&next, code $&k"
            quit 1
          end
          let t_last = t_node
          let next = next + 4
        end

        let t_first   = -1
        let first_pad = -1
        if first_sclk[k] = 1
          meas tran t_first when v(sclk)=$&half rise=1 td=$&t_last > /dev/null
          let read_from = t_first - guess - 500p
          meas tran first_pad when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
        else
          meas tran t_first when v(sclkb)=$&half rise=1 td=$&t_last > /dev/null
          let read_from = t_first - guess - 500p
          meas tran first_pad when v(pad)=$&mid fall=1 td=$&read_from > /dev/null
        end
        if t_first < 0 or first_pad < 0
          echo "ERROR: no first edge for code $&k"
          quit 1
        end
        if abs(t_first - first_pad - guess) > 200p
          echo "ERROR: first edge of code $&k is not a 1 GHz clock edge"
          quit 1
        end

        * second edge, the edge left unread and their pad edges
        let pad_rise       = -1
        let pad_fall       = -1
        let pad_rise_after = -1
        let pad_fall_after = -1
        let sclk_rise      = -1
        let sclkb_rise     = -1
        let sclk_cross     = -1
        let sclkb_cross    = -1
        let early_pad      = -1
        let early_edge     = -1
        if first_sclk[k] = 1
          let pad_rise  = first_pad
          let sclk_rise = t_first
          meas tran sclkb_rise when v(sclkb)=$&half rise=1 td=$&sclk_rise > /dev/null
          meas tran pad_fall   when v(pad)=$&mid fall=1 td=$&pad_rise > /dev/null
          let read_from = sclkb_rise - period - 250p
          meas tran early_edge when v(sclkb)=$&half rise=1 td=$&read_from > /dev/null
          let read_from = pad_fall - period - 250p
          meas tran early_pad  when v(pad)=$&mid fall=1 td=$&read_from > /dev/null
        else
          let pad_fall   = first_pad
          let sclkb_rise = t_first
          meas tran sclk_rise when v(sclk)=$&half rise=1 td=$&sclkb_rise > /dev/null
          meas tran pad_rise  when v(pad)=$&mid rise=1 td=$&pad_fall > /dev/null
          let read_from = sclk_rise - period - 250p
          meas tran early_edge when v(sclk)=$&half rise=1 td=$&read_from > /dev/null
          let read_from = pad_rise - period - 250p
          meas tran early_pad  when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
        end
        meas tran pad_fall_after when v(pad)=$&mid fall=1 td=$&pad_rise > /dev/null
        meas tran pad_rise_after when v(pad)=$&mid rise=1 td=$&pad_fall > /dev/null
        let read_from = sclk_rise - 250p
        meas tran sclkb_cross when v(sclkb)=$&half fall=1 td=$&read_from > /dev/null
        let read_from = sclkb_rise - 250p
        meas tran sclk_cross  when v(sclk)=$&half fall=1 td=$&read_from > /dev/null
        if pad_rise < 0 or pad_fall < 0 or pad_rise_after < 0 or pad_fall_after < 0 or early_pad < 0
          echo "ERROR: pad edge missing, code $&k"
          quit 1
        end
        if sclk_rise < 0 or sclk_cross < 0 or sclkb_rise < 0 or sclkb_cross < 0 or early_edge < 0
          echo "ERROR: slicer clock edge missing, code $&k"
          quit 1
        end

        let sclk_high  = pad_fall_after - pad_fall + sclk_cross - sclk_rise
        let sclkb_high = pad_rise_after - pad_rise + sclkb_cross - sclkb_rise
        if abs(sclk_high - 500p) > 200p or abs(sclkb_high - 500p) > 200p
          echo "ERROR: slicer clock of code $&k is not a 1 GHz clock"
          quit 1
        end

        * agreement with the edge left unread, one cycle before the second
        let cycle       = floor((pad_rise - pad_reference) / period + 0.5)
        let sclk_sign   = 1 - 2 * (cycle - 2 * floor(cycle / 2))
        let cycle       = floor((pad_fall - pad_reference) / period)
        let sclkb_sign  = 1 - 2 * (cycle - 2 * floor(cycle / 2))
        if first_sclk[k] = 1
          let cycle      = floor((early_pad - pad_reference) / period)
          let early_sign = 1 - 2 * (cycle - 2 * floor(cycle / 2))
          let mismatch   = abs(early_edge - early_pad - (sclkb_rise - pad_fall) - 2 * early_sign * sclkb_alternation)
        else
          let cycle      = floor((early_pad - pad_reference) / period + 0.5)
          let early_sign = 1 - 2 * (cycle - 2 * floor(cycle / 2))
          let mismatch   = abs(early_edge - early_pad - (sclk_rise - pad_rise) - 2 * early_sign * sclk_alternation)
        end

        let sclk_delay[k]  = sclk_rise - pad_rise - sclk_sign * sclk_alternation
        let sclkb_delay[k] = sclkb_rise - pad_fall - sclkb_sign * sclkb_alternation
        let duty[k]     = abs(sclk_high - 500p)
        let skew[k]     = abs(sclkb_cross - sclk_rise)
        let interval[k] = sclkb_delay[k] - sclk_delay[k] + pad_fall_after - pad_rise - period / 2
        if abs(sclkb_high - 500p) > duty[k]
          let duty[k] = abs(sclkb_high - 500p)
        end
        if abs(sclk_cross - sclkb_rise) > skew[k]
          let skew[k] = abs(sclk_cross - sclkb_rise)
        end
        if mismatch <= tolerance
          let settled[k] = 1
        else
          let mismatch_ps = 1e12 * mismatch
          echo "code $&k not settled in the sweep: its unread edge differs by $&mismatch_ps ps"
        end

      * code set again and held
      * A line switched off here leaves its unit's floating node near 0 V
      * rather than at its operating-point level. Code 5 held that way read
      * 5.3 ps more sclk delay at tt than in the sweep, so a held reading is
      * not comparable with the sweep's.
      else
        let revisits = revisits + 1
        let t_on  = time[length(time) - 1] + 100p
        let t_top = t_on + ramp
        let line  = 0
        while line < lines
          let wanted = line lt k
          if wanted ne state[line]
            let level_from = state[line] * level
            let level_to   = wanted * level
            set source = "@vt$&line"
            alter {$source}[pwl] = [ 0 $&level_from $&t_on $&level_from $&t_top $&level_to ]
            let state[line] = wanted
          end
          let line = line + 1
        end
        let guess     = sclk_delay[k]
        let first_pad = pad_reference + ceil((t_top + guard - pad_reference) / period) * period
        let pairs     = hold - 1

        * pairs of cycles until two agree, each run only as far as it needs
        let pair = 0
        while pair < pairs
          let t_stop = first_pad + (pair + 2) * period + guess
          if time[length(time) - 1] < t_stop
            delete all
            stop when time > $&t_stop
            resume
          end
          let read_from       = first_pad + pair * period - 200p
          let pad_rise        = -1
          let pad_rise_next   = -1
          let pad_fall        = -1
          let pad_fall_next   = -1
          let sclk_rise       = -1
          let sclk_rise_next  = -1
          let sclk_fall       = -1
          let sclk_cross      = -1
          let sclkb_rise      = -1
          let sclkb_rise_next = -1
          let sclkb_fall      = -1
          let sclkb_cross     = -1
          meas tran pad_rise      when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
          let read_from = pad_rise + 500p
          meas tran pad_rise_next when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
          meas tran pad_fall      when v(pad)=$&mid fall=1 td=$&pad_rise > /dev/null
          meas tran pad_fall_next when v(pad)=$&mid fall=1 td=$&pad_rise_next > /dev/null
          let read_from = pad_rise + guess - 300p
          meas tran sclk_rise      when v(sclk)=$&half rise=1 td=$&read_from > /dev/null
          let read_from = sclk_rise + 500p
          meas tran sclk_rise_next when v(sclk)=$&half rise=1 td=$&read_from > /dev/null
          meas tran sclk_fall      when v(sclk)=$&half fall=1 td=$&sclk_rise > /dev/null
          meas tran sclkb_rise     when v(sclkb)=$&half rise=1 td=$&sclk_rise > /dev/null
          let read_from = sclkb_rise + 500p
          meas tran sclkb_rise_next when v(sclkb)=$&half rise=1 td=$&read_from > /dev/null
          meas tran sclkb_fall      when v(sclkb)=$&half fall=1 td=$&sclkb_rise > /dev/null
          let read_from = sclk_rise - 250p
          meas tran sclkb_cross when v(sclkb)=$&half fall=1 td=$&read_from > /dev/null
          let read_from = sclkb_rise - 250p
          meas tran sclk_cross  when v(sclk)=$&half fall=1 td=$&read_from > /dev/null
          if pad_rise < 0 or pad_rise_next < 0 or pad_fall < 0 or pad_fall_next < 0
            echo "ERROR: pad edge missing, code $&k"
            quit 1
          end
          if sclk_rise < 0 or sclk_rise_next < 0 or sclk_fall < 0 or sclk_cross < 0
            echo "ERROR: sclk edge missing, code $&k"
            quit 1
          end
          if sclkb_rise < 0 or sclkb_rise_next < 0 or sclkb_fall < 0 or sclkb_cross < 0
            echo "ERROR: sclkb edge missing, code $&k"
            quit 1
          end

          let sclk_first   = sclk_rise - pad_rise
          let sclk_second  = sclk_rise_next - pad_rise_next
          let sclkb_first  = sclkb_rise - pad_fall
          let sclkb_second = sclkb_rise_next - pad_fall_next
          let sclk_high    = sclk_fall - sclk_rise
          let sclkb_high   = sclkb_fall - sclkb_rise
          if abs(sclk_high - 500p) > 200p or abs(sclkb_high - 500p) > 200p or abs(sclk_first - guess) > 200p
            echo "ERROR: slicer clock of code $&k is not a 1 GHz clock"
            quit 1
          end

          * agreement
          let cycle = floor((pad_rise - pad_reference) / period + 0.5)
          let sign  = 1 - 2 * (cycle - 2 * floor(cycle / 2))
          let sclk_mismatch  = abs(sclk_first - sclk_second - 2 * sign * sclk_alternation)
          let sclkb_mismatch = abs(sclkb_first - sclkb_second - 2 * sign * sclkb_alternation)
          if sclk_mismatch <= tolerance and sclkb_mismatch <= tolerance
            let sclk_delay[k]  = (sclk_first + sclk_second) / 2
            let sclkb_delay[k] = (sclkb_first + sclkb_second) / 2
            let duty[k] = abs(sclk_high - 500p)
            let skew[k] = abs(sclkb_cross - sclk_rise)
            let interval[k] = (sclkb_rise + sclkb_rise_next - sclk_rise - sclk_rise_next) / 2 - period / 2
            if abs(sclkb_high - 500p) > duty[k]
              let duty[k] = abs(sclkb_high - 500p)
            end
            if abs(sclk_cross - sclkb_rise) > skew[k]
              let skew[k] = abs(sclk_cross - sclkb_rise)
            end
            let settled[k] = 1
            let pair = pairs
          else
            let sclk_mismatch_ps  = 1e12 * sclk_mismatch
            let sclkb_mismatch_ps = 1e12 * sclkb_mismatch
            echo "code $&k not settled when held: cycles differ by $&sclk_mismatch_ps ps at sclk and $&sclkb_mismatch_ps ps at sclkb"
            let pair = pair + 1
          end
        end
        if settled[k] = 0
          echo "ERROR: code $&k did not settle within $&hold cycles"
          quit 1
        end
      end

      * The alternation moves the interval of successive cycles both ways, and
      * the worse cycle is kept.
      if settled[k] = 1
        if interval[k] < 0
          let interval[k] = interval[k] - abs(sclkb_alternation - sclk_alternation)
        else
          let interval[k] = interval[k] + abs(sclkb_alternation - sclk_alternation)
        end
        let sclk_ps  = 1e12 * sclk_delay[k]
        let sclkb_ps = 1e12 * sclkb_delay[k]
        let duty_ps  = 1e12 * duty[k]
        let skew_ps  = 1e12 * skew[k]
        let interval_ps = 1e12 * interval[k]
        echo "code $&k sclk $&sclk_ps sclkb $&sclkb_ps duty $&duty_ps skew $&skew_ps interval $&interval_ps"
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let last        = codes - 1
let sclk_steps  = vector(last)
let sclkb_steps = vector(last)
let j = 0
while j < last
  let sclk_steps[j]  = sclk_delay[j+1] - sclk_delay[j]
  let sclkb_steps[j] = sclkb_delay[j+1] - sclkb_delay[j]
  let j = j + 1
end

let range_ps       = 1e12 * (sclk_delay[last] - sclk_delay[0])
let step_sclk_ps   = 1e12 * vecmax(sclk_steps)
let step_sclkb_ps  = 1e12 * vecmax(sclkb_steps)
let step_ps        = step_sclk_ps
let min_step_ps    = 1e12 * vecmin(sclk_steps)
let duty_error_ps  = 1e12 * vecmax(duty)
let skew_ps        = 1e12 * vecmax(skew)
let delay_code0_ps = 1e12 * sclk_delay[0]

* The odd slicer samples on sclkb's rise and shares the even slicer's code,
* so the interval from sclk's rise to sclkb's rise is judged beside each
* clock's high time. The worst code's sign is kept in its own figure.
let interval_error_signed_ps = 1e12 * vecmax(interval)
if abs(1e12 * vecmin(interval)) > interval_error_signed_ps
  let interval_error_signed_ps = 1e12 * vecmin(interval)
end
let interval_error_ps = abs(interval_error_signed_ps)
if step_sclkb_ps > step_ps
  let step_ps = step_sclkb_ps
end
if 1e12 * vecmin(sclkb_steps) < min_step_ps
  let min_step_ps = 1e12 * vecmin(sclkb_steps)
end

echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "step_sclk_ps = $&step_sclk_ps"
echo "step_sclkb_ps = $&step_sclkb_ps"
echo "min_step_ps = $&min_step_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "skew_ps = $&skew_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "interval_error_ps = $&interval_error_ps"
echo "interval_error_signed_ps = $&interval_error_signed_ps"
echo "revisited_codes = $&revisits"
quit 0
.endc

.end
