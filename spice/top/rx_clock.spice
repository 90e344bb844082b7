* -----------------------------------------------------------------------------
* rx_clock.spice    Clock receiver, spine, deskew chain and slicer clocks
* -----------------------------------------------------------------------------

.subckt rx_clock pad
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126
+ sclk sclkb vdd vss

* -----------------------------------------------------------------------------
* Receiver and spine
* -----------------------------------------------------------------------------

xreceiver     pad  clk  vdd  vss  clock_rx

* The spine's resistance (about 40 ohm in all) is left out. It adds under 3 ps
* at the far end, where this bit is placed.
cw_spine      clk  vss  128f      $ about 800 um of met3 past 16 bits

* The other 15 bits' first stages load the spine with their inverter inputs.
* They are drawn here as one inverter of 15 single-finger devices, each sized
* as the deskew_stage inverter. A deskew_stage instance with m=15 is not used
* because ngspice ignores m on it with this kit: it gave the same delay as one
* stage, 26 ps less than 15 separate instances.
xneighbours_p neighbours clk       vdd       vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.15 nf=15 ad=10.875 as=10.875 pd=83.7 ps=83.7
xneighbours_n neighbours clk       vss       vss sky130_fd_pr__nfet_01v8 w=15   l=0.15 nf=15 ad=4.35   as=4.35   pd=38.7 ps=38.7

* -----------------------------------------------------------------------------
* Tie cell
* -----------------------------------------------------------------------------

xtie_high     tie_high tie_low  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie_low      tie_low  tie_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Deskew chain
* -----------------------------------------------------------------------------

* Code line ti loads stage i mod 32, so consecutive codes fall on alternate
* stages and every stage carries at most one unit more than any other. The
* rising and falling shares of a unit cancel over each pair of codes. The last
* stage has no t127 and ties its fourth unit low.
xstage0      clk      chain1   t0       t32      t64      t96      vdd vss deskew_stage
xstage1      chain1   chain2   t1       t33      t65      t97      vdd vss deskew_stage
xstage2      chain2   chain3   t2       t34      t66      t98      vdd vss deskew_stage
xstage3      chain3   chain4   t3       t35      t67      t99      vdd vss deskew_stage
xstage4      chain4   chain5   t4       t36      t68      t100     vdd vss deskew_stage
xstage5      chain5   chain6   t5       t37      t69      t101     vdd vss deskew_stage
xstage6      chain6   chain7   t6       t38      t70      t102     vdd vss deskew_stage
xstage7      chain7   chain8   t7       t39      t71      t103     vdd vss deskew_stage
xstage8      chain8   chain9   t8       t40      t72      t104     vdd vss deskew_stage
xstage9      chain9   chain10  t9       t41      t73      t105     vdd vss deskew_stage
xstage10     chain10  chain11  t10      t42      t74      t106     vdd vss deskew_stage
xstage11     chain11  chain12  t11      t43      t75      t107     vdd vss deskew_stage
xstage12     chain12  chain13  t12      t44      t76      t108     vdd vss deskew_stage
xstage13     chain13  chain14  t13      t45      t77      t109     vdd vss deskew_stage
xstage14     chain14  chain15  t14      t46      t78      t110     vdd vss deskew_stage
xstage15     chain15  chain16  t15      t47      t79      t111     vdd vss deskew_stage
xstage16     chain16  chain17  t16      t48      t80      t112     vdd vss deskew_stage
xstage17     chain17  chain18  t17      t49      t81      t113     vdd vss deskew_stage
xstage18     chain18  chain19  t18      t50      t82      t114     vdd vss deskew_stage
xstage19     chain19  chain20  t19      t51      t83      t115     vdd vss deskew_stage
xstage20     chain20  chain21  t20      t52      t84      t116     vdd vss deskew_stage
xstage21     chain21  chain22  t21      t53      t85      t117     vdd vss deskew_stage
xstage22     chain22  chain23  t22      t54      t86      t118     vdd vss deskew_stage
xstage23     chain23  chain24  t23      t55      t87      t119     vdd vss deskew_stage
xstage24     chain24  chain25  t24      t56      t88      t120     vdd vss deskew_stage
xstage25     chain25  chain26  t25      t57      t89      t121     vdd vss deskew_stage
xstage26     chain26  chain27  t26      t58      t90      t122     vdd vss deskew_stage
xstage27     chain27  chain28  t27      t59      t91      t123     vdd vss deskew_stage
xstage28     chain28  chain29  t28      t60      t92      t124     vdd vss deskew_stage
xstage29     chain29  chain30  t29      t61      t93      t125     vdd vss deskew_stage
xstage30     chain30  chain31  t30      t62      t94      t126     vdd vss deskew_stage
xstage31     chain31  chain32  t31      t63      t95      tie_low  vdd vss deskew_stage

* -----------------------------------------------------------------------------
* Slicer clocks
* -----------------------------------------------------------------------------

* The squaring inverter drives the pass gate and the split inverter with fast
* edges. At 2.6/1 its slow edges moved the duty cycle by +12 ps at ss and by
* -8 ps at ff.
xsquare_p     square    chain32   vdd       vdd sky130_fd_pr__pfet_01v8 w=5.2  l=0.15 nf=1 ad=1.508  as=1.508  pd=10.98 ps=10.98
xsquare_n     square    chain32   vss       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* sclk is taken through a pass gate and sclkb through an inverter of the same delay
xpass_p       sclk_pre  tie_low   square    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xpass_n       sclk_pre  tie_high  square    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsplit_p      sclkb_pre square    vdd       vdd sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 nf=1 ad=0.638  as=0.638  pd=4.98 ps=4.98
xsplit_n      sclkb_pre square    vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* sclk drives one slicer and the replica's pattern divider, sclkb one slicer
* and the replica's clock inverter (2.52/1.26), each about 25 fF with wire.
* The p widths differ because the pass gate and the inverter distort the duty
* cycle differently. sclkb's pair is trimmed for its replica load on the
* interval from sclk's rise to sclkb's rise at the worst code: at 4/2 it
* ran 21.4 ps late at tt; at 5/2.5 it is within 15.0 ps at tt, 10.2 at ss,
* 12.5 at ff and 17.8 and 13.4 ps at the two crossings of supply and
* temperature (deskew bench, schematic, doc/failures/rx_clock.md 19).
xsclk_p       sclk      sclk_pre  vdd       vdd sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58 ps=11.58
xsclk_n       sclk      sclk_pre  vss       vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsclkb_p      sclkb     sclkb_pre vdd       vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xsclkb_n      sclkb     sclkb_pre vss       vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58 ps=5.58

* weak cross-coupled pair that pulls the two crossings together
xalign_ap     sclkb     sclk      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalign_an     sclkb     sclk      vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xalign_bp     sclk      sclkb     vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalign_bn     sclk      sclkb     vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_sclk       sclk      vss       6f        $ about 60 um of met2 to the slicer pair
cw_sclkb      sclkb     vss       6f        $ about 60 um of met2 to the slicer pair

.ends rx_clock
