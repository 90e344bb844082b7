* -----------------------------------------------------------------------------
* tx_driver.spice    Segmented 32-slice FIR driver with tap decoder
* -----------------------------------------------------------------------------

.subckt tx_driver main preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4
+ pad vdd vss

* -----------------------------------------------------------------------------
* Stream buffers
* -----------------------------------------------------------------------------

* Each stream fans out to 32 tri-state inputs, about 0.5 pF with the wire, so
* two glue inverters per stream keep the final mux's load near 25 fF. The three
* chains are identical to hold the tap alignment.

xmain_1p    main_n    main      vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmain_1n    main_n    main      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_2p    main_buf  main_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmain_2n    main_buf  main_n    vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xpreb_1p    preb_n    preb      vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpreb_1n    preb_n    preb      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreb_2p    preb_buf  preb_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpreb_2n    preb_buf  preb_n    vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

xpostb_1p   postb_n   postb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpostb_1n   postb_n   postb     vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpostb_2p   postb_buf postb_n   vdd  vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpostb_2n   postb_buf postb_n   vss  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* About 650 um of met2 along the slice row, each
cw_main     main_buf  vss  80f
cw_preb     preb_buf  vss  80f
cw_postb    postb_buf vss  80f

* -----------------------------------------------------------------------------
* Tap decoder
* -----------------------------------------------------------------------------

xdecoder pre0 pre1 pre2 post0 post1 post2 post3 post4
+ selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6 selmain7
+ selmain8 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6
+ selpost7 selpost8 vdd vss tap_decoder

* -----------------------------------------------------------------------------
* Slice segments
* -----------------------------------------------------------------------------

* Each segment is one tx_slice instance with m set to its slice count. In
* silicon a segment is that many half-slices placed side by side on shared
* select lines, and the netlist is electrically the same because the slices
* of a segment always see the same inputs.

* Post-capable, 16 slices
xseg0  main_buf preb_buf postb_buf selmain0 selpre0 selpost0 pad vdd vss tx_slice m=1
xseg1  main_buf preb_buf postb_buf selmain1 selpre1 selpost1 pad vdd vss tx_slice m=2
xseg2  main_buf preb_buf postb_buf selmain2 selpre2 selpost2 pad vdd vss tx_slice m=4
xseg3  main_buf preb_buf postb_buf selmain3 selpre3 selpost3 pad vdd vss tx_slice m=8
xseg4  main_buf preb_buf postb_buf selmain4 selpre4 selpost4 pad vdd vss tx_slice m=1

* Pre-capable, 4 slices
xseg5  main_buf preb_buf postb_buf selmain5 selpre5 selpost5 pad vdd vss tx_slice m=1
xseg6  main_buf preb_buf postb_buf selmain6 selpre6 selpost6 pad vdd vss tx_slice m=2
xseg7  main_buf preb_buf postb_buf selmain7 selpre7 selpost7 pad vdd vss tx_slice m=1

* Main only, 12 slices
xseg8  main_buf preb_buf postb_buf selmain8 selpre8 selpost8 pad vdd vss tx_slice m=12

.ends tx_driver
