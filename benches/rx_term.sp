mamori-link receiver termination bench

* -----------------------------------------------------------------------------
* rx_term.sp    Termination resistance at the line's levels
* -----------------------------------------------------------------------------

* A 400 ohm source from the supply stands in for the driver at its high level.
vsupply   vdd       0        {vdd}
rsource   vdd       pad      400

xpad      pad       vdd      0        pad_esd
xterm     pad       term_gnd rx_term
vterm     term_gnd  0        0

.control
set num_threads=1
op
let termination_ohm = v(pad)/i(vterm)
if i(vterm) <= 0
  echo "rx_term bench: no current in the termination"
  quit 1
end
let pad_level_mv = 1000*v(pad)
echo "termination_ohm = $&termination_ohm"
echo "pad_level_mv = $&pad_level_mv"
quit 0
.endc

.end
