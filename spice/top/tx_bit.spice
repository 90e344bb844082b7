* -----------------------------------------------------------------------------
* tx_bit.spice    One transmit bit with its forwarded clock
* -----------------------------------------------------------------------------

.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 clk rst pre0 pre1 pre2
+ post0 post1 post2 post3 post4 datapad clockpad clk250 clk125 vdd vss

* -----------------------------------------------------------------------------
* Serialiser and tap streams
* -----------------------------------------------------------------------------

xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk rst main preb postb clkline
+ clk250 clk125 vdd vss tx_serializer

* -----------------------------------------------------------------------------
* Data and clock drivers
* -----------------------------------------------------------------------------

* The clock lane is the data driver with every slice on main. Its unused
* preb and postb inputs are tied low, so clkline sees one driver input, the
* same load as main.
xdatadriver  main    preb postb pre0 pre1 pre2 post0 post1 post2 post3 post4
+ datapad vdd vss tx_driver
xclockdriver clkline vss  vss   vss  vss  vss  vss   vss   vss   vss   vss
+ clockpad vdd vss tx_driver

xdatapad     datapad  vdd vss pad_esd
xclockpad    clockpad vdd vss pad_esd

* -----------------------------------------------------------------------------
* Supply decap
* -----------------------------------------------------------------------------

* 20 pF of MIM under the slice row holds the supply through the package's
* 100 pH while 64 slices switch together.
xdecap       vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends tx_bit
