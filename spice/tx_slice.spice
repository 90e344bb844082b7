* -----------------------------------------------------------------------------
* tx_slice.spice    FIR driver half-slice with static tap select
* -----------------------------------------------------------------------------

.subckt tx_slice main preb postb selmain selpre selpost pad vdd vss

* Every kit device carries m=1. tx_driver instantiates this cell with m, and
* ngspice passes that m into a kit device only if the device's own subcircuit
* is called with m somewhere in the deck.

* -----------------------------------------------------------------------------
* Select complements
* -----------------------------------------------------------------------------

* Minimum size, the selects are static
xselmain_p  selmainb selmain  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xselmain_n  selmainb selmain  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xselpre_p   selpreb  selpre   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xselpre_n   selpreb  selpre   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xselpost_p  selpostb selpost  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
xselpost_n  selpostb selpost  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* -----------------------------------------------------------------------------
* Tap select
* -----------------------------------------------------------------------------

* Three identical tri-state inverters share the node drive. The data device
* sits at the rail and the select device at drive in all three, so main, preb
* and postb see the same stack and the same delay. 6.5/2.2 um sets the rising
* and falling delays of the slice equal to within about 12 ps at tt.
xmain_pd    mainp    main     vdd   vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xmain_ps    drive    selmainb mainp vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xmain_ns    drive    selmain  mainn vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1
xmain_nd    mainn    main     vss   vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1

xpre_pd     prep     preb     vdd   vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xpre_ps     drive    selpreb  prep  vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xpre_ns     drive    selpre   pren  vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1
xpre_nd     pren     preb     vss   vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1

xpost_pd    postp    postb    vdd   vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xpost_ps    drive    selpostb postp vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=1
xpost_ns    drive    selpost  postn vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1
xpost_nd    postn    postb    vss   vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1

* -----------------------------------------------------------------------------
* Output inverter and leg resistor
* -----------------------------------------------------------------------------

* About 210 ohm up and 100 ohm down at tt, 240 ohm up at ss, so the inverter
* stays under 3% of the slice at every corner
xout_p      leg      drive    vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
xout_n      leg      drive    vss   vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1

* 12.59 kohm with its heads, 12.8 kohm with the inverter's pull-up at tt. The
* termination uses the same width and length.
xleg        leg      pad      vss       sky130_fd_pr__res_high_po w=0.35 l=11.7 m=1

.ends tx_slice
