* -----------------------------------------------------------------------------
* tx_driver.spice    32-slice FIR driver with tap decoder
* -----------------------------------------------------------------------------

.subckt tx_driver main preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4
+ pad vdd vss

* -----------------------------------------------------------------------------
* Stream buffers
* -----------------------------------------------------------------------------

* Each stream fans out to 32 tri-state inputs, about 0.5 pF with the wire, so
* two glue inverters per stream keep the final mux's load near 25 fF. The three
* chains are identical to hold the tap alignment.

xmain_1p    main_n    main      vdd  vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmain_1n    main_n    main      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain_2p    main_buf  main_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmain_2n    main_buf  main_n    vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpreb_1p    preb_n    preb      vdd  vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpreb_1n    preb_n    preb      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreb_2p    preb_buf  preb_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpreb_2n    preb_buf  preb_n    vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xpostb_1p   postb_n   postb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpostb_1n   postb_n   postb     vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpostb_2p   postb_buf postb_n   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpostb_2n   postb_buf postb_n   vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
+ selpost30 selpost31 vdd vss tap_decoder

* -----------------------------------------------------------------------------
* Slices
* -----------------------------------------------------------------------------

* Slices 0 to 15 can take post, 16 to 19 can take pre, 20 to 31 are main only.

xslice0   main_buf preb_buf postb_buf selmain0  selpre0  selpost0  pad vdd vss tx_slice
xslice1   main_buf preb_buf postb_buf selmain1  selpre1  selpost1  pad vdd vss tx_slice
xslice2   main_buf preb_buf postb_buf selmain2  selpre2  selpost2  pad vdd vss tx_slice
xslice3   main_buf preb_buf postb_buf selmain3  selpre3  selpost3  pad vdd vss tx_slice
xslice4   main_buf preb_buf postb_buf selmain4  selpre4  selpost4  pad vdd vss tx_slice
xslice5   main_buf preb_buf postb_buf selmain5  selpre5  selpost5  pad vdd vss tx_slice
xslice6   main_buf preb_buf postb_buf selmain6  selpre6  selpost6  pad vdd vss tx_slice
xslice7   main_buf preb_buf postb_buf selmain7  selpre7  selpost7  pad vdd vss tx_slice
xslice8   main_buf preb_buf postb_buf selmain8  selpre8  selpost8  pad vdd vss tx_slice
xslice9   main_buf preb_buf postb_buf selmain9  selpre9  selpost9  pad vdd vss tx_slice
xslice10  main_buf preb_buf postb_buf selmain10 selpre10 selpost10 pad vdd vss tx_slice
xslice11  main_buf preb_buf postb_buf selmain11 selpre11 selpost11 pad vdd vss tx_slice
xslice12  main_buf preb_buf postb_buf selmain12 selpre12 selpost12 pad vdd vss tx_slice
xslice13  main_buf preb_buf postb_buf selmain13 selpre13 selpost13 pad vdd vss tx_slice
xslice14  main_buf preb_buf postb_buf selmain14 selpre14 selpost14 pad vdd vss tx_slice
xslice15  main_buf preb_buf postb_buf selmain15 selpre15 selpost15 pad vdd vss tx_slice
xslice16  main_buf preb_buf postb_buf selmain16 selpre16 selpost16 pad vdd vss tx_slice
xslice17  main_buf preb_buf postb_buf selmain17 selpre17 selpost17 pad vdd vss tx_slice
xslice18  main_buf preb_buf postb_buf selmain18 selpre18 selpost18 pad vdd vss tx_slice
xslice19  main_buf preb_buf postb_buf selmain19 selpre19 selpost19 pad vdd vss tx_slice
xslice20  main_buf preb_buf postb_buf selmain20 selpre20 selpost20 pad vdd vss tx_slice
xslice21  main_buf preb_buf postb_buf selmain21 selpre21 selpost21 pad vdd vss tx_slice
xslice22  main_buf preb_buf postb_buf selmain22 selpre22 selpost22 pad vdd vss tx_slice
xslice23  main_buf preb_buf postb_buf selmain23 selpre23 selpost23 pad vdd vss tx_slice
xslice24  main_buf preb_buf postb_buf selmain24 selpre24 selpost24 pad vdd vss tx_slice
xslice25  main_buf preb_buf postb_buf selmain25 selpre25 selpost25 pad vdd vss tx_slice
xslice26  main_buf preb_buf postb_buf selmain26 selpre26 selpost26 pad vdd vss tx_slice
xslice27  main_buf preb_buf postb_buf selmain27 selpre27 selpost27 pad vdd vss tx_slice
xslice28  main_buf preb_buf postb_buf selmain28 selpre28 selpost28 pad vdd vss tx_slice
xslice29  main_buf preb_buf postb_buf selmain29 selpre29 selpost29 pad vdd vss tx_slice
xslice30  main_buf preb_buf postb_buf selmain30 selpre30 selpost30 pad vdd vss tx_slice
xslice31  main_buf preb_buf postb_buf selmain31 selpre31 selpost31 pad vdd vss tx_slice

.ends tx_driver
