* -----------------------------------------------------------------------------
* tx_driver.spice    32-slice FIR driver with tap decoder
* -----------------------------------------------------------------------------

.subckt tx_driver main preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4
+ pad vpwr vss

* The supply pin is named vpwr in this file. ngspice reads a node named vdd
* beyond the hundredth pin of an instance line, as on the decoder below, as the
* bench parameter vdd.

* -----------------------------------------------------------------------------
* Stream buffers
* -----------------------------------------------------------------------------

* Each stream fans out to 32 tri-state inputs, about 0.5 pF with the wire, so
* two glue inverters per stream keep the final mux's load near 25 fF. The three
* chains are identical to hold the tap alignment.

xmain_1p    main_n    main      vpwr vpwr sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmain_1n    main_n    main      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_2p    main_buf  main_n    vpwr vpwr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmain_2n    main_buf  main_n    vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xpreb_1p    preb_n    preb      vpwr vpwr sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpreb_1n    preb_n    preb      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreb_2p    preb_buf  preb_n    vpwr vpwr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpreb_2n    preb_buf  preb_n    vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xpostb_1p   postb_n   postb     vpwr vpwr sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpostb_1n   postb_n   postb     vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpostb_2p   postb_buf postb_n   vpwr vpwr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpostb_2n   postb_buf postb_n   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* About 650 um of met2 along the slice row, each
cw_main     main_buf  vss  80f
cw_preb     preb_buf  vss  80f
cw_postb    postb_buf vss  80f

* -----------------------------------------------------------------------------
* Tap decoder
* -----------------------------------------------------------------------------

xdecoder pre0 pre1 pre2 post0 post1 post2 post3 post4 selmain0 selmain1
+ selmain2 selmain3 selmain4 selmain5 selmain6 selmain7 selmain8 selmain9
+ selmain10 selmain11 selmain12 selmain13 selmain14 selmain15 selmain16
+ selmain17 selmain18 selmain19 selmain20 selmain21 selmain22 selmain23
+ selmain24 selmain25 selmain26 selmain27 selmain28 selmain29 selmain30
+ selmain31 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31 vpwr vss tap_decoder

* -----------------------------------------------------------------------------
* Slices
* -----------------------------------------------------------------------------

* Slices 0 to 15 can take post, 16 to 19 can take pre, 20 to 31 are main only.

xslice0   main_buf preb_buf postb_buf selmain0  selpre0  selpost0  pad vpwr vss tx_slice
xslice1   main_buf preb_buf postb_buf selmain1  selpre1  selpost1  pad vpwr vss tx_slice
xslice2   main_buf preb_buf postb_buf selmain2  selpre2  selpost2  pad vpwr vss tx_slice
xslice3   main_buf preb_buf postb_buf selmain3  selpre3  selpost3  pad vpwr vss tx_slice
xslice4   main_buf preb_buf postb_buf selmain4  selpre4  selpost4  pad vpwr vss tx_slice
xslice5   main_buf preb_buf postb_buf selmain5  selpre5  selpost5  pad vpwr vss tx_slice
xslice6   main_buf preb_buf postb_buf selmain6  selpre6  selpost6  pad vpwr vss tx_slice
xslice7   main_buf preb_buf postb_buf selmain7  selpre7  selpost7  pad vpwr vss tx_slice
xslice8   main_buf preb_buf postb_buf selmain8  selpre8  selpost8  pad vpwr vss tx_slice
xslice9   main_buf preb_buf postb_buf selmain9  selpre9  selpost9  pad vpwr vss tx_slice
xslice10  main_buf preb_buf postb_buf selmain10 selpre10 selpost10 pad vpwr vss tx_slice
xslice11  main_buf preb_buf postb_buf selmain11 selpre11 selpost11 pad vpwr vss tx_slice
xslice12  main_buf preb_buf postb_buf selmain12 selpre12 selpost12 pad vpwr vss tx_slice
xslice13  main_buf preb_buf postb_buf selmain13 selpre13 selpost13 pad vpwr vss tx_slice
xslice14  main_buf preb_buf postb_buf selmain14 selpre14 selpost14 pad vpwr vss tx_slice
xslice15  main_buf preb_buf postb_buf selmain15 selpre15 selpost15 pad vpwr vss tx_slice
xslice16  main_buf preb_buf postb_buf selmain16 selpre16 selpost16 pad vpwr vss tx_slice
xslice17  main_buf preb_buf postb_buf selmain17 selpre17 selpost17 pad vpwr vss tx_slice
xslice18  main_buf preb_buf postb_buf selmain18 selpre18 selpost18 pad vpwr vss tx_slice
xslice19  main_buf preb_buf postb_buf selmain19 selpre19 selpost19 pad vpwr vss tx_slice
xslice20  main_buf preb_buf postb_buf selmain20 selpre20 selpost20 pad vpwr vss tx_slice
xslice21  main_buf preb_buf postb_buf selmain21 selpre21 selpost21 pad vpwr vss tx_slice
xslice22  main_buf preb_buf postb_buf selmain22 selpre22 selpost22 pad vpwr vss tx_slice
xslice23  main_buf preb_buf postb_buf selmain23 selpre23 selpost23 pad vpwr vss tx_slice
xslice24  main_buf preb_buf postb_buf selmain24 selpre24 selpost24 pad vpwr vss tx_slice
xslice25  main_buf preb_buf postb_buf selmain25 selpre25 selpost25 pad vpwr vss tx_slice
xslice26  main_buf preb_buf postb_buf selmain26 selpre26 selpost26 pad vpwr vss tx_slice
xslice27  main_buf preb_buf postb_buf selmain27 selpre27 selpost27 pad vpwr vss tx_slice
xslice28  main_buf preb_buf postb_buf selmain28 selpre28 selpost28 pad vpwr vss tx_slice
xslice29  main_buf preb_buf postb_buf selmain29 selpre29 selpost29 pad vpwr vss tx_slice
xslice30  main_buf preb_buf postb_buf selmain30 selpre30 selpost30 pad vpwr vss tx_slice
xslice31  main_buf preb_buf postb_buf selmain31 selpre31 selpost31 pad vpwr vss tx_slice

.ends tx_driver
