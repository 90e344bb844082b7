* -----------------------------------------------------------------------------
* rx_data.spice    Slicer pair, even retiming and 2:8 demux
* -----------------------------------------------------------------------------

.subckt rx_data inp vrefeven vrefodd sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7
+ clk250 vdd vss

* -----------------------------------------------------------------------------
* Slicers and decision latches
* -----------------------------------------------------------------------------

xpair         inp vrefeven vrefodd sclk sclkb even_raw odd vdd vss slicer_pair

* even decision held from the falling edge of sclk
* A latch open while sclk is low, not a flip-flop on its falling edge, because
* a 10 mV decision at ss reaches even_raw only 50 ps before that edge. The
* latch passes it whenever it lands and holds it through the demux's edge.
xretime       even_raw sclkb sclk even vdd vss latch

cw_even_raw   even_raw vss 2f      $ about 20 um of met1
cw_even       even     vss 4f      $ about 40 um of met2 to the first demux row
cw_odd        odd      vss 4f      $ about 40 um of met2 to the first demux row

* -----------------------------------------------------------------------------
* Dividers
* -----------------------------------------------------------------------------

* The logic has no demux reset in this release, so rst is held low by a tie
* pair and the dividers start in any phase. Word alignment absorbs the phase.
xtie_high     tie_high tie_low  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie_low      tie_low  tie_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdiv500       sclk tie_low c500 c500b   vdd vss div2

* clocked from c500 so that clk250 moves in the middle of the first row's output bits
xdiv250       c500 tie_low clk250 c250b vdd vss div2

cw_c500       c500   vss 6f        $ about 60 um of met2
cw_c500b      c500b  vss 6f        $ about 60 um of met2
cw_clk250     clk250 vss 8f        $ about 80 um of met2 along both rows
cw_c250b      c250b  vss 8f        $ about 80 um of met2 along both rows

* -----------------------------------------------------------------------------
* First row, 1 Gb/s to 500 Mb/s
* -----------------------------------------------------------------------------

* pair n on c500, pair n+1 on c500b, pair n retimed onto c500b
xfirst_even_a  even        c500  first_even_a  vdd vss dff
xfirst_odd_a   odd         c500  first_odd_a   vdd vss dff
xfirst_even_b  even        c500b first_even_b  vdd vss dff
xfirst_odd_b   odd         c500b first_odd_b   vdd vss dff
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
