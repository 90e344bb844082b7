* -----------------------------------------------------------------------------
* tap_decoder.spice    Binary tap codes to one-hot slice selects
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

* Minimum size throughout, the codes are static

.subckt tap_decoder_inv a y vdd vss
xp       y     a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn       y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_inv

.subckt tap_decoder_nand2 a b y vdd vss
xpa      y     a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb      y     b     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna      y     a     mid   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb      mid   b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_nand2

.subckt tap_decoder_nor2 a b y vdd vss
xpa      mid   a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb      y     b     mid   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb      y     b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_nor2

.subckt tap_decoder_nor3 a b c y vdd vss
xpa      mid1  a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb      mid2  b     mid1  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc      y     c     mid2  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb      y     b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc      y     c     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_nor3

* y = !(a | (b & c))
.subckt tap_decoder_aoi21 a b c y vdd vss
xpa      mid   a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb      y     b     mid   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc      y     c     mid   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb      y     b     stack vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc      stack c     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_aoi21

* y = !(a | b | (c & d))
.subckt tap_decoder_aoi211 a b c d y vdd vss
xpa      mid1  a     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb      mid2  b     mid1  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc      y     c     mid2  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd      y     d     mid2  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb      y     b     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc      y     c     stack vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd      stack d     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_aoi211

.subckt tap_decoder_tiehi y vdd vss
xp       y     vss   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tap_decoder_tiehi

.subckt tap_decoder_tielo y vdd vss
xn       y     vdd   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tap_decoder_tielo

* -----------------------------------------------------------------------------
* Decoder
* -----------------------------------------------------------------------------

.subckt tap_decoder pre0 pre1 pre2 post0 post1 post2 post3 post4 selmain0
+ selmain1 selmain2 selmain3 selmain4 selmain5 selmain6 selmain7 selmain8
+ selmain9 selmain10 selmain11 selmain12 selmain13 selmain14 selmain15
+ selmain16 selmain17 selmain18 selmain19 selmain20 selmain21 selmain22
+ selmain23 selmain24 selmain25 selmain26 selmain27 selmain28 selmain29
+ selmain30 selmain31 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6
+ selpre7 selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31 vdd vss

* Post code compares, in groups of four slices
xge1n       post2 post3 ge1n vdd vss tap_decoder_nor2
xge1        ge1n ge1 vdd vss tap_decoder_inv
xge3n       post2 post3 ge3n vdd vss tap_decoder_nand2
xge3        ge3n ge3 vdd vss tap_decoder_inv
xgt0n       post0 post1 gt0n vdd vss tap_decoder_nor2
xgt0        gt0n gt0 vdd vss tap_decoder_inv
xgt2n       post0 post1 gt2n vdd vss tap_decoder_nand2
xgt2        gt2n gt2 vdd vss tap_decoder_inv

* Post slices 0 to 15. Slice i takes post while the code exceeds i, so codes
* above 16 saturate at 16.
xmain0      post4 ge1 gt0 selmain0 vdd vss tap_decoder_nor3
xmain1      post4 ge1 post1 selmain1 vdd vss tap_decoder_nor3
xmain2      post4 ge1 gt2 selmain2 vdd vss tap_decoder_nor3
xmain3      post4 ge1 selmain3 vdd vss tap_decoder_nor2
xmain4      post4 post3 ge1 gt0 selmain4 vdd vss tap_decoder_aoi211
xmain5      post4 post3 ge1 post1 selmain5 vdd vss tap_decoder_aoi211
xmain6      post4 post3 ge1 gt2 selmain6 vdd vss tap_decoder_aoi211
xmain7      post4 post3 selmain7 vdd vss tap_decoder_nor2
xmain8      post4 ge3 post3 gt0 selmain8 vdd vss tap_decoder_aoi211
xmain9      post4 ge3 post3 post1 selmain9 vdd vss tap_decoder_aoi211
xmain10     post4 ge3 post3 gt2 selmain10 vdd vss tap_decoder_aoi211
xmain11     post4 ge3 selmain11 vdd vss tap_decoder_nor2
xmain12     post4 ge3 gt0 selmain12 vdd vss tap_decoder_aoi21
xmain13     post4 ge3 post1 selmain13 vdd vss tap_decoder_aoi21
xmain14     post4 ge3 gt2 selmain14 vdd vss tap_decoder_aoi21
xmain15     post4 selmain15 vdd vss tap_decoder_inv
xpost0      selmain0 selpost0 vdd vss tap_decoder_inv
xpost1      selmain1 selpost1 vdd vss tap_decoder_inv
xpost2      selmain2 selpost2 vdd vss tap_decoder_inv
xpost3      selmain3 selpost3 vdd vss tap_decoder_inv
xpost4      selmain4 selpost4 vdd vss tap_decoder_inv
xpost5      selmain5 selpost5 vdd vss tap_decoder_inv
xpost6      selmain6 selpost6 vdd vss tap_decoder_inv
xpost7      selmain7 selpost7 vdd vss tap_decoder_inv
xpost8      selmain8 selpost8 vdd vss tap_decoder_inv
xpost9      selmain9 selpost9 vdd vss tap_decoder_inv
xpost10     selmain10 selpost10 vdd vss tap_decoder_inv
xpost11     selmain11 selpost11 vdd vss tap_decoder_inv
xpost12     selmain12 selpost12 vdd vss tap_decoder_inv
xpost13     selmain13 selpost13 vdd vss tap_decoder_inv
xpost14     selmain14 selpost14 vdd vss tap_decoder_inv
xpost15     selmain15 selpost15 vdd vss tap_decoder_inv
xpre0       selpre0 vdd vss tap_decoder_tielo
xpre1       selpre1 vdd vss tap_decoder_tielo
xpre2       selpre2 vdd vss tap_decoder_tielo
xpre3       selpre3 vdd vss tap_decoder_tielo
xpre4       selpre4 vdd vss tap_decoder_tielo
xpre5       selpre5 vdd vss tap_decoder_tielo
xpre6       selpre6 vdd vss tap_decoder_tielo
xpre7       selpre7 vdd vss tap_decoder_tielo
xpre8       selpre8 vdd vss tap_decoder_tielo
xpre9       selpre9 vdd vss tap_decoder_tielo
xpre10      selpre10 vdd vss tap_decoder_tielo
xpre11      selpre11 vdd vss tap_decoder_tielo
xpre12      selpre12 vdd vss tap_decoder_tielo
xpre13      selpre13 vdd vss tap_decoder_tielo
xpre14      selpre14 vdd vss tap_decoder_tielo
xpre15      selpre15 vdd vss tap_decoder_tielo

* Pre slices 16 to 19, codes above 4 saturate at 4
xmain16     pre0 pre1 pre2 selmain16 vdd vss tap_decoder_nor3
xmain17     pre1 pre2 selmain17 vdd vss tap_decoder_nor2
xmain18     pre2 pre1 pre0 selmain18 vdd vss tap_decoder_aoi21
xmain19     pre2 selmain19 vdd vss tap_decoder_inv
xpre16      selmain16 selpre16 vdd vss tap_decoder_inv
xpre17      selmain17 selpre17 vdd vss tap_decoder_inv
xpre18      selmain18 selpre18 vdd vss tap_decoder_inv
xpre19      selmain19 selpre19 vdd vss tap_decoder_inv
xpost16     selpost16 vdd vss tap_decoder_tielo
xpost17     selpost17 vdd vss tap_decoder_tielo
xpost18     selpost18 vdd vss tap_decoder_tielo
xpost19     selpost19 vdd vss tap_decoder_tielo

* Main-only slices 20 to 31
xmain20     selmain20 vdd vss tap_decoder_tiehi
xmain21     selmain21 vdd vss tap_decoder_tiehi
xmain22     selmain22 vdd vss tap_decoder_tiehi
xmain23     selmain23 vdd vss tap_decoder_tiehi
xmain24     selmain24 vdd vss tap_decoder_tiehi
xmain25     selmain25 vdd vss tap_decoder_tiehi
xmain26     selmain26 vdd vss tap_decoder_tiehi
xmain27     selmain27 vdd vss tap_decoder_tiehi
xmain28     selmain28 vdd vss tap_decoder_tiehi
xmain29     selmain29 vdd vss tap_decoder_tiehi
xmain30     selmain30 vdd vss tap_decoder_tiehi
xmain31     selmain31 vdd vss tap_decoder_tiehi
xpre20      selpre20 vdd vss tap_decoder_tielo
xpre21      selpre21 vdd vss tap_decoder_tielo
xpre22      selpre22 vdd vss tap_decoder_tielo
xpre23      selpre23 vdd vss tap_decoder_tielo
xpre24      selpre24 vdd vss tap_decoder_tielo
xpre25      selpre25 vdd vss tap_decoder_tielo
xpre26      selpre26 vdd vss tap_decoder_tielo
xpre27      selpre27 vdd vss tap_decoder_tielo
xpre28      selpre28 vdd vss tap_decoder_tielo
xpre29      selpre29 vdd vss tap_decoder_tielo
xpre30      selpre30 vdd vss tap_decoder_tielo
xpre31      selpre31 vdd vss tap_decoder_tielo
xpost20     selpost20 vdd vss tap_decoder_tielo
xpost21     selpost21 vdd vss tap_decoder_tielo
xpost22     selpost22 vdd vss tap_decoder_tielo
xpost23     selpost23 vdd vss tap_decoder_tielo
xpost24     selpost24 vdd vss tap_decoder_tielo
xpost25     selpost25 vdd vss tap_decoder_tielo
xpost26     selpost26 vdd vss tap_decoder_tielo
xpost27     selpost27 vdd vss tap_decoder_tielo
xpost28     selpost28 vdd vss tap_decoder_tielo
xpost29     selpost29 vdd vss tap_decoder_tielo
xpost30     selpost30 vdd vss tap_decoder_tielo
xpost31     selpost31 vdd vss tap_decoder_tielo

.ends tap_decoder
