* -----------------------------------------------------------------------------
* tap_decoder.spice    Binary tap codes to segment selects
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

* Minimum size, the codes are static. Every kit device carries m=1 so that
* ngspice passes a gate instance's m down into it.

.subckt tap_decoder_inv a y vdd vss
xp       y     a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xn       y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends tap_decoder_inv

.subckt tap_decoder_nor2 a b y vdd vss
xpa      mid   a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xpb      y     b     mid   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xna      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xnb      y     b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends tap_decoder_nor2

.subckt tap_decoder_tiehi y vdd vss
xp       y     vss   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends tap_decoder_tiehi

.subckt tap_decoder_tielo y vdd vss
xn       y     vdd   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends tap_decoder_tielo

* -----------------------------------------------------------------------------
* Decoder
* -----------------------------------------------------------------------------

* Segment k drives a group of slices that share one select triple. Each gate
* carries m equal to its segment's slice count, so every slice sees the select
* drive of a single minimum gate, as in the one-select-per-slice decoder.
*
*   segment  slices  taps          selected while
*   0        1       main, post    post0 or post4
*   1        2       main, post    post1 or post4
*   2        4       main, post    post2 or post4
*   3        8       main, post    post3 or post4
*   4        1       main, post    post4
*   5        1       main, pre     pre0 or pre2
*   6        2       main, pre     pre1 or pre2
*   7        1       main, pre     pre2
*   8        12      main

.subckt tap_decoder pre0 pre1 pre2 post0 post1 post2 post3 post4
+ selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6 selmain7
+ selmain8 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6
+ selpost7 selpost8 vdd vss

* Post segments. Post codes 0 to 15 select in binary, and post4 selects all
* 16 slices, so codes above 16 saturate at 16.
xmain0   post0 post4 selmain0  vdd vss tap_decoder_nor2   m=1
xmain1   post1 post4 selmain1  vdd vss tap_decoder_nor2   m=2
xmain2   post2 post4 selmain2  vdd vss tap_decoder_nor2   m=4
xmain3   post3 post4 selmain3  vdd vss tap_decoder_nor2   m=8
xmain4   post4       selmain4  vdd vss tap_decoder_inv    m=1
xpost0   selmain0    selpost0  vdd vss tap_decoder_inv    m=1
xpost1   selmain1    selpost1  vdd vss tap_decoder_inv    m=2
xpost2   selmain2    selpost2  vdd vss tap_decoder_inv    m=4
xpost3   selmain3    selpost3  vdd vss tap_decoder_inv    m=8
xpost4   selmain4    selpost4  vdd vss tap_decoder_inv    m=1
xpre0                selpre0   vdd vss tap_decoder_tielo  m=1
xpre1                selpre1   vdd vss tap_decoder_tielo  m=2
xpre2                selpre2   vdd vss tap_decoder_tielo  m=4
xpre3                selpre3   vdd vss tap_decoder_tielo  m=8
xpre4                selpre4   vdd vss tap_decoder_tielo  m=1

* Pre segments, codes above 4 saturate at 4
xmain5   pre0  pre2  selmain5  vdd vss tap_decoder_nor2   m=1
xmain6   pre1  pre2  selmain6  vdd vss tap_decoder_nor2   m=2
xmain7   pre2        selmain7  vdd vss tap_decoder_inv    m=1
xpre5    selmain5    selpre5   vdd vss tap_decoder_inv    m=1
xpre6    selmain6    selpre6   vdd vss tap_decoder_inv    m=2
xpre7    selmain7    selpre7   vdd vss tap_decoder_inv    m=1
xpost5               selpost5  vdd vss tap_decoder_tielo  m=1
xpost6               selpost6  vdd vss tap_decoder_tielo  m=2
xpost7               selpost7  vdd vss tap_decoder_tielo  m=1

* Main-only segment
xmain8               selmain8  vdd vss tap_decoder_tiehi  m=12
xpre8                selpre8   vdd vss tap_decoder_tielo  m=12
xpost8               selpost8  vdd vss tap_decoder_tielo  m=12

.ends tap_decoder
