* -----------------------------------------------------------------------------
* rx_capture.spice    Replica-timed capture clocks of the first demux row
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Replica input level
* -----------------------------------------------------------------------------

.subckt replica_level level vdd vss

* Ratios of one resistor type set the level, so it tracks the supply and the
* resistor corner. About 1 kohm with 50 fF settles within the 400 ps between a
* pattern edge and the replica's edge at ss, -40 C, and keeps its kickback
* like that of each Vref.
xlevel_up     vdd      level    vss sky130_fd_pr__res_high_po w=0.35 l=11.2   $ 10.6 kohm, mid level 0.094 vdd
xlevel_dn     level    vss      vss sky130_fd_pr__res_high_po w=2    l=5.5    $ 1.1 kohm
xlevel_cap    level    vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5             $ 50 fF against kickback

.ends replica_level

* -----------------------------------------------------------------------------
* Capture clocks
* -----------------------------------------------------------------------------

.subckt rx_capture sclk sclkb level c500 c500b clk250 c250b vdd vss

* tie cell
xtie_high     tie_high tie_low  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie_low      tie_low  tie_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Replica pattern
* -----------------------------------------------------------------------------

* The logic has no demux reset in this release, so rst is held low and every
* divider starts in any phase. Word alignment absorbs the phase.
xpattern      sclk tie_low pattern patternb vdd vss div2

cw_pattern    pattern  vss 4f      $ about 40 um of met2 to the replica
cw_patternb   patternb vss 4f      $ about 40 um of met2 to the replica

* Each replica Vref steps between mid-50 mV and mid+50 mV (at 1.8 V) as its
* pattern bit changes, about the replica input's level.
xrep_even_fb  pattern  rep_even vss sky130_fd_pr__res_high_po w=0.35 l=19.3   $ 18 kohm, a step of 0.056 vdd
xrep_even_up  vdd      rep_even vss sky130_fd_pr__res_high_po w=0.35 l=16.1   $ 15 kohm, low level 0.067 vdd
xrep_even_dn  rep_even vss      vss sky130_fd_pr__res_high_po w=2    l=5.7    $ 1.14 kohm
xrep_even_cap rep_even vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5             $ as the input's

xrep_odd_fb   patternb rep_odd  vss sky130_fd_pr__res_high_po w=0.35 l=19.3   $ as the even side
xrep_odd_up   vdd      rep_odd  vss sky130_fd_pr__res_high_po w=0.35 l=16.1
xrep_odd_dn   rep_odd  vss      vss sky130_fd_pr__res_high_po w=2    l=5.7
xrep_odd_cap  rep_odd  vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5             $ as the input's

* -----------------------------------------------------------------------------
* Replica clock
* -----------------------------------------------------------------------------

* The first inverter loads sclkb about as the pattern divider loads sclk. The
* second drives both replica slicers' clock inverters, as sclkb drives one.
xrclk_in_p    rclk_b   sclkb    vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrclk_in_n    rclk_b   sclkb    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xrclk_p       rclk     rclk_b   vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xrclk_n       rclk     rclk_b   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58

cw_rclk       rclk     vss 6f      $ about 60 um of met2 to both replica slicers

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------

* A second drawn pair, both slicers on sclkb's copy. rep_set_a sets when the
* pattern was low and rep_set_b when it was high, so each output sets every
* other cycle, in antiphase, through the same path as a decision.
xreplica      level rep_even rep_odd rclk rclk rep_set_a rep_set_b vdd vss slicer_pair

cw_rep_a      rep_set_a vss 4f     $ about 40 um of met2, as even and odd
cw_rep_b      rep_set_b vss 4f     $ about 40 um of met2, as even and odd

* -----------------------------------------------------------------------------
* Capture clock buffers
* -----------------------------------------------------------------------------

* The first inverter of each side loads its latch as the two first-row dffs
* load even and odd.
xcap_a1_p     cap_a1   rep_set_a vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xcap_a1_n     cap_a1   rep_set_a vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xcap_a2_p     cap_a2   cap_a1    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ a dff clock input's size, part of the fixed delay
xcap_a2_n     cap_a2   cap_a1    vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xcap_a3_p     cap_a3   cap_a2    vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  $ tapers to the output stage
xcap_a3_n     cap_a3   cap_a2    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xcap_a4_p     c500     cap_a3    vdd vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=11.16 ps=11.16  $ four dff clocks, the divider and 60 um
xcap_a4_n     c500     cap_a3    vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58

xcap_b1_p     cap_b1   rep_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xcap_b1_n     cap_b1   rep_set_b vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18  ps=3.18
xcap_b2_p     cap_b2   cap_b1    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ as the c500 side
xcap_b2_n     cap_b2   cap_b1    vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xcap_b3_p     cap_b3   cap_b2    vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  $ as the c500 side
xcap_b3_n     cap_b3   cap_b2    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xcap_b4_p     c500b    cap_b3    vdd vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=11.16 ps=11.16  $ four dff clocks and 60 um
xcap_b4_n     c500b    cap_b3    vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58

cw_c500       c500     vss 6f      $ about 60 um of met2
cw_c500b      c500b    vss 6f      $ about 60 um of met2

* clocked from c500 so that clk250 moves in the middle of the first row's output bits
xdiv250       c500 tie_low clk250 c250b vdd vss div2

cw_clk250     clk250   vss 8f      $ about 80 um of met2 along both rows
cw_c250b      c250b    vss 8f      $ about 80 um of met2 along both rows

.ends rx_capture
