deskew_jump: demux divider count through deskew code changes at ss
* -----------------------------------------------------------------------------
* deskew_jump.sp    Divider slips from a deskew code jump
* -----------------------------------------------------------------------------

.include $ROOT/spice/top/rx_clock.spice
.include $ROOT/spice/top/rx_capture.spice
.include $ROOT/spice/top/rx_data.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* Meant for the ss corner. Code 127 jumps to code 20 in one write, and 10 ns
* later steps to code 19. Of four jump phases 250 ps apart this one gave the
* shortest sclk pulse. The divider count needs no settled receiver.
.param jump   = 15.55n
.param step   = {jump+10n}
.param finish = {step+10n}
.param ramp   = 50p

.csparam t_jump = {jump}
.csparam t_step = {step}
.csparam t_end  = {finish}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The supply net is not called vdd, because ngspice replaces such a node by
* the parameter on the rx_clock instance line of more than 100 nodes.
vsupply   supply  0       {vdd}
vss       vss     0       0

* -----------------------------------------------------------------------------
* Forwarded clock
* -----------------------------------------------------------------------------

* resting at half swing for the operating point, then 1 GHz with 150 ps edges
vclock    source  vss     pwl(0 {vdd/2} 200p {vdd/2} 275p {vdd} 625p {vdd} 775p 0 1125p 0 1275p {vdd}) r=275p

* driver's 32 slices in parallel, then the line at +0.39 %/K
xdriver   source  line    vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line    pad     29      tc1=0.0039

xesd      pad     supply  vss     pad_esd
xterm     pad     vss     rx_term

* -----------------------------------------------------------------------------
* Deskew code
* -----------------------------------------------------------------------------

vt0       t0      vss     {vdd}
vt1       t1      vss     {vdd}
vt2       t2      vss     {vdd}
vt3       t3      vss     {vdd}
vt4       t4      vss     {vdd}
vt5       t5      vss     {vdd}
vt6       t6      vss     {vdd}
vt7       t7      vss     {vdd}
vt8       t8      vss     {vdd}
vt9       t9      vss     {vdd}
vt10      t10     vss     {vdd}
vt11      t11     vss     {vdd}
vt12      t12     vss     {vdd}
vt13      t13     vss     {vdd}
vt14      t14     vss     {vdd}
vt15      t15     vss     {vdd}
vt16      t16     vss     {vdd}
vt17      t17     vss     {vdd}
vt18      t18     vss     {vdd}
vt19      t19     vss     pwl(0 {vdd} {step} {vdd} {step+ramp} 0)
vt20      t20     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt21      t21     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt22      t22     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt23      t23     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt24      t24     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt25      t25     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt26      t26     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt27      t27     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt28      t28     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt29      t29     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt30      t30     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt31      t31     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt32      t32     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt33      t33     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt34      t34     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt35      t35     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt36      t36     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt37      t37     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt38      t38     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt39      t39     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt40      t40     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt41      t41     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt42      t42     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt43      t43     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt44      t44     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt45      t45     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt46      t46     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt47      t47     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt48      t48     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt49      t49     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt50      t50     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt51      t51     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt52      t52     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt53      t53     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt54      t54     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt55      t55     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt56      t56     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt57      t57     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt58      t58     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt59      t59     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt60      t60     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt61      t61     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt62      t62     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt63      t63     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt64      t64     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt65      t65     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt66      t66     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt67      t67     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt68      t68     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt69      t69     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt70      t70     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt71      t71     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt72      t72     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt73      t73     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt74      t74     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt75      t75     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt76      t76     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt77      t77     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt78      t78     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt79      t79     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt80      t80     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt81      t81     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt82      t82     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt83      t83     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt84      t84     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt85      t85     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt86      t86     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt87      t87     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt88      t88     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt89      t89     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt90      t90     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt91      t91     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt92      t92     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt93      t93     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt94      t94     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt95      t95     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt96      t96     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt97      t97     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt98      t98     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt99      t99     vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt100     t100    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt101     t101    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt102     t102    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt103     t103    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt104     t104    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt105     t105    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt106     t106    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt107     t107    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt108     t108    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt109     t109    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt110     t110    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt111     t111    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt112     t112    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt113     t113    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt114     t114    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt115     t115    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt116     t116    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt117     t117    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt118     t118    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt119     t119    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt120     t120    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt121     t121    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt122     t122    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt123     t123    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt124     t124    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt125     t125    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)
vt126     t126    vss     pwl(0 {vdd} {jump} {vdd} {jump+ramp} 0)

* -----------------------------------------------------------------------------
* Clock path and demux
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

* The whole receive data path is placed, so both dividers carry their
* flip-flops. The slicers see a fixed 30 mV input.
vinp      inp     vss     0.20
vref      vref    vss     0.17
xdata     inp vref vref sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7 clk250 supply vss rx_data

* 3 fF for a logic flip-flop input on each net, plus about 50 um of met2
cq0       q0      vss     8f
cq1       q1      vss     8f
cq2       q2      vss     8f
cq3       q3      vss     8f
cq4       q4      vss     8f
cq5       q5      vss     8f
cq6       q6      vss     8f
cq7       q7      vss     8f
cclk250   clk250  vss     8f

.control
set num_threads=1
option klu
option noinit

save v(supply) v(pad) v(sclk) v(xrxclk.clk) v(xdata.c500) v(clk250)
+ v(xrxclk.chain4)  v(xrxclk.chain8)  v(xrxclk.chain12) v(xrxclk.chain16)
+ v(xrxclk.chain20) v(xrxclk.chain24) v(xrxclk.chain28) v(xrxclk.chain32)

op
setplot const
let level = op1.supply
let half  = level / 2
tran 10p $&t_end 0 10p

let pad_max = -1
let pad_min = -1
let read_from = t_jump - 4n
meas tran pad_max max v(pad) from=$&read_from to=$&t_jump > /dev/null
meas tran pad_min min v(pad) from=$&read_from to=$&t_jump > /dev/null
if pad_max < 0.1 or pad_min < -0.1 or pad_max - pad_min < 0.1
  echo "ERROR: no clock at the pad"
  quit 1
end
let mid = (pad_max + pad_min) / 2

* -----------------------------------------------------------------------------
* Settled delays
* -----------------------------------------------------------------------------

* One pad edge is followed to sclk at code 127, 20 and 19, each launched
* well clear of the changes. Nodes four stages apart keep each segment shorter
* than half a period.
let trace_from = vector(3)
let trace_from[0] = t_jump - 6n
let trace_from[1] = t_step - 5n
let trace_from[2] = t_step + 3n
let pad_edge  = vector(3)
let sclk_edge = vector(3)
let point = 0
while point < 3
  let read_from = trace_from[point]
  let t_pad = -1
  meas tran t_pad when v(pad)=$&mid rise=1 td=$&read_from > /dev/null
  let t_last = -1
  meas tran t_last when v(xrxclk.clk)=$&half cross=1 td=$&t_pad > /dev/null
  if t_pad < 0 or t_last < 0
    echo "ERROR: no spine edge after the pad edge at $&read_from s"
    quit 1
  end
  let node = 4
  while node <= 32
    let t_node = -1
    meas tran t_node when v(xrxclk.chain$&node)=$&half cross=1 td=$&t_last > /dev/null
    if t_node < 0
      echo "ERROR: edge lost at chain node $&node"
      quit 1
    end
    let t_last = t_node
    let node = node + 4
  end
  let t_sclk = -1
  meas tran t_sclk when v(sclk)=$&half rise=1 td=$&t_last > /dev/null
  if t_sclk < 0
    echo "ERROR: no sclk edge at the end of the chain"
    quit 1
  end
  let pad_edge[point]  = t_pad
  let sclk_edge[point] = t_sclk
  let point = point + 1
end

let delay_127_ps = 1e12 * (sclk_edge[0] - pad_edge[0])
let delay_20_ps  = 1e12 * (sclk_edge[1] - pad_edge[1])
let delay_19_ps  = 1e12 * (sclk_edge[2] - pad_edge[2])
if sclk_edge[0] > t_jump or sclk_edge[1] > t_step
  echo "ERROR: a traced edge meets a code change"
  quit 1
end

* -----------------------------------------------------------------------------
* Edge counts
* -----------------------------------------------------------------------------

* A window runs from 700 ps after one traced sclk edge to 700 ps after the
* next, so it holds every edge launched from the pad between the two traced
* ones. sclk must rise once per pad cycle in it, c500 must change once per sclk
* edge and clk250 once per rising c500 edge, or the word boundary has moved.
let window = vector(3)
let point = 0
while point < 3
  let window[point] = sclk_edge[point] + 700p
  foreach signal xdata.c500 clk250
    let t_near = -1
    let read_from = window[point] - 100p
    meas tran t_near when v($signal)=$&half cross=1 td=$&read_from > /dev/null
    if t_near > 0 and t_near < window[point] + 100p
      echo "ERROR: $signal changes at a window edge"
      quit 1
    end
  end
  let point = point + 1
end

let change = 0
while change < 2
  let start = window[change]
  let finish = window[change + 1]
  let pad_cycles = floor((pad_edge[change + 1] - pad_edge[change]) / 1n + 0.5)

  let shortest = 1
  let crossings = vector(3)
  let index = 0
  foreach signal sclk xdata.c500 clk250
    let count  = 0
    let t_prev = start
    let t_next = -1
    meas tran t_next when v($signal)=$&half cross=1 td=$&t_prev > /dev/null
    while t_next > 0 and t_next <= finish
      if index = 0 and count > 0 and t_next - t_prev < shortest
        let shortest = t_next - t_prev
      end
      let count  = count + 1
      let t_prev = t_next
      let read_from = t_next + 1p
      let t_next = -1
      meas tran t_next when v($signal)=$&half cross=1 td=$&read_from > /dev/null
    end
    let crossings[index] = count
    let index = index + 1
  end

  * c500 rises on every other change, starting with the first if it is low
  let c500_level = -1
  meas tran c500_level find v(xdata.c500) at=$&start > /dev/null
  if c500_level < -0.5
    echo "ERROR: c500 level not read"
    quit 1
  end
  if crossings[0] - 2 * floor(crossings[0] / 2) = 1
    echo "ERROR: sclk crosses an odd number of times in a window"
    quit 1
  end
  let sclk_edges   = crossings[0] / 2
  let c500_edges   = crossings[1]
  let clk250_edges = crossings[2]
  let c500_rises   = floor((c500_edges + (c500_level lt half)) / 2)
  let slipped = (sclk_edges ne pad_cycles) or (c500_edges ne pad_cycles) or (clk250_edges ne c500_rises)
  let half_period_ps = 1e12 * shortest

  if change = 0
    let jump_pad_cycles    = pad_cycles
    let jump_sclk_edges    = sclk_edges
    let jump_c500_edges    = c500_edges
    let jump_clk250_edges  = clk250_edges
    let jump_slipped       = slipped
    let jump_half_period_ps = half_period_ps
  else
    let step_pad_cycles    = pad_cycles
    let step_sclk_edges    = sclk_edges
    let step_c500_edges    = c500_edges
    let step_clk250_edges  = clk250_edges
    let step_slipped       = slipped
    let step_half_period_ps = half_period_ps
  end
  let change = change + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

echo "delay_127_ps = $&delay_127_ps"
echo "delay_20_ps = $&delay_20_ps"
echo "delay_19_ps = $&delay_19_ps"
echo "jump_half_period_ps = $&jump_half_period_ps"
echo "jump_pad_cycles = $&jump_pad_cycles"
echo "jump_sclk_edges = $&jump_sclk_edges"
echo "jump_c500_edges = $&jump_c500_edges"
echo "jump_clk250_edges = $&jump_clk250_edges"
echo "jump_slipped = $&jump_slipped"
echo "step_half_period_ps = $&step_half_period_ps"
echo "step_pad_cycles = $&step_pad_cycles"
echo "step_sclk_edges = $&step_sclk_edges"
echo "step_c500_edges = $&step_c500_edges"
echo "step_clk250_edges = $&step_clk250_edges"
echo "step_slipped = $&step_slipped"
quit 0
.endc

.end
