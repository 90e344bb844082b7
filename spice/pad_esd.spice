* -----------------------------------------------------------------------------
* pad_esd.spice    Receive pad with ESD diodes to both rails
* -----------------------------------------------------------------------------

.subckt pad_esd pad vdd vss

* ESD diodes, two 25 x 2 um stripes each
xdn   vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=108
xdp   pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=108

* Pad metal
* About 30 um square of met5 with its bump landing, estimated. It brings the
* pad to 200 fF at 0.17 V and tt together with the diodes (182 fF there).
cw_pad pad vss 17.5f

.ends pad_esd
