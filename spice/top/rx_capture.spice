* -----------------------------------------------------------------------------
* rx_capture.spice    Replica-timed capture clocks of the first demux row
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Replica input level
* -----------------------------------------------------------------------------

.subckt replica_level level vdd vss

* One divider of 10 and 2 kohm sets the level for all 16 bits of the slice.
* Each bit holds a sixteenth of it here, 16 times its resistance, which is
* what a bit sees when every replica kicks the line at once, and its own
* decap beside the replica. The level stays a sixth of the supply at every
* corner, inside the data's common-mode range.
xlevel_up     vdd      level    vss sky130_fd_pr__res_high_po w=0.35 l=171.6  $ 160 kohm
xlevel_dn     level    vss      vss sky130_fd_pr__res_high_po w=0.35 l=33.7   $ 32 kohm
xlevel_cap    level    vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10           $ 200 fF against kickback

cw_level      level    vss 10f     $ about 100 um of met3 along the slice, a bit's share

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

* A second drawn pair, both slicers on sclkb's copy. Their Vrefs swing rail
* to rail with the pattern about the shared input's level, so no offset can
* turn a decision: a Vref at 0 V always wins and one at the supply always
* loses. rep_set_a sets when the pattern was low and rep_set_b when it was
* high, so each output sets every other cycle, in antiphase, through the
* same path as a decision.
xreplica      level pattern patternb rclk rclk rep_set_a rep_set_b vdd vss slicer_pair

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
xcap_a4_p     c500     cap_a3    vdd vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 nf=1 ad=1.45   as=1.45   pd=11.16 ps=11.16  $ two dff clocks, the divider and 60 um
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
