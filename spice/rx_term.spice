* -----------------------------------------------------------------------------
* rx_term.spice    100 ohm receiver termination to ground
* -----------------------------------------------------------------------------

.subckt rx_term pad vss

* Built from 126 copies of the driver's leg resistor, so the driver to
* termination ratio tracks over corners. 126 rather than 128 absorbs the pull-up
* resistance of the driver's output inverter and centres the ratio on 4.0.
xterm       pad     vss     vss     sky130_fd_pr__res_high_po w=0.35 l=11.7 m=126

.ends rx_term
