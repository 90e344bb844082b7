* -----------------------------------------------------------------------------
* pad_esd.spice    Pad with gate-tied MOS clamps to both rails
* -----------------------------------------------------------------------------

.subckt pad_esd pad vdd vss

* ESD clamps
* Gate-tied NMOS and PMOS clamps, 20 fingers of 10.2 um each. Their drains
* give 182 fF at 0.17 V and tt. The kit's junction diodes were used first,
* but their series resistance of under a nanoohm stalls Gear integration in
* the lane decks.
xclampn  pad vss vss vss sky130_fd_pr__nfet_01v8 w=204 l=0.18 nf=20 ad=29.58 as=29.58 pd=209.8 ps=209.8
xclampp  pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=204 l=0.18 nf=20 ad=29.58 as=29.58 pd=209.8 ps=209.8

* Pad metal
* About 30 um square of met5 with its bump landing, estimated. It brings the
* pad to 200 fF at 0.17 V and tt together with the clamps.
cw_pad   pad vss 17.5f

.ends pad_esd
