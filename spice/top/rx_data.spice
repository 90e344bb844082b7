* -----------------------------------------------------------------------------
* rx_data.spice    Slicer pair, decision-tracking capture clock and 2:8 demux
* -----------------------------------------------------------------------------

.subckt rx_data inp vrefeven vrefodd sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7
+ clk250 vdd vss

* -----------------------------------------------------------------------------
* Slicers and decision latches
* -----------------------------------------------------------------------------

xpair         inp vrefeven vrefodd sclk sclkb even odd vdd vss slicer_pair

* No retiming latch: the first row's edge comes after both decisions of a
* cycle have landed, so it captures even and odd directly.
cw_even       even     vss 4f      $ about 40 um of met2 to the first demux row
cw_odd        odd      vss 4f      $ about 40 um of met2 to the first demux row

* -----------------------------------------------------------------------------
* Capture clocks
* -----------------------------------------------------------------------------

* c500 and c500b come from the replica of rx_capture.spice, which that file's
* users include beside this one.
xlevel        level vdd vss replica_level
xcapture      sclk sclkb level c500 c500b clk250 c250b vdd vss rx_capture

* -----------------------------------------------------------------------------
* First row, 1 Gb/s to 500 Mb/s
* -----------------------------------------------------------------------------

* pair n on c500, pair n+1 on c500b, pair n retimed onto c500b
xfirst_even_a  even         c500  first_even_a vdd vss dff
xfirst_odd_a   odd          c500  first_odd_a  vdd vss dff
xfirst_even_b  even         c500b first_even_b vdd vss dff
xfirst_odd_b   odd          c500b first_odd_b  vdd vss dff
xfirst_even_r  first_even_a c500b first_even_r vdd vss dff
xfirst_odd_r   first_odd_a  c500b first_odd_r  vdd vss dff

cw_first_even_r first_even_r vss 4f  $ about 40 um of met2 to the second row
cw_first_odd_r  first_odd_r  vss 4f  $ about 40 um of met2 to the second row
cw_first_even_b first_even_b vss 4f  $ about 40 um of met2 to the second row
cw_first_odd_b  first_odd_b  vss 4f  $ about 40 um of met2 to the second row

* -----------------------------------------------------------------------------
* Second row, 500 Mb/s to 250 Mb/s
* -----------------------------------------------------------------------------

* group m on clk250, retimed onto c250b beside group m+1
xsecond_0      first_even_r c250b q4         vdd vss dff
xsecond_1      first_odd_r  c250b q5         vdd vss dff
xsecond_2      first_even_b c250b q6         vdd vss dff
xsecond_3      first_odd_b  c250b q7         vdd vss dff

xsecond_a0     first_even_r clk250 second_a0 vdd vss dff
xsecond_a1     first_odd_r  clk250 second_a1 vdd vss dff
xsecond_a2     first_even_b clk250 second_a2 vdd vss dff
xsecond_a3     first_odd_b  clk250 second_a3 vdd vss dff

xsecond_r0     second_a0    c250b q0         vdd vss dff
xsecond_r1     second_a1    c250b q1         vdd vss dff
xsecond_r2     second_a2    c250b q2         vdd vss dff
xsecond_r3     second_a3    c250b q3         vdd vss dff

.ends rx_data
