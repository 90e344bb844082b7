* pad_esd.sp    pad capacitance at the signal's bias

* -----------------------------------------------------------------------------
* Supplies and line
* -----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vss   vss  0 0

* line bias at the corner's mid level, 80 ohm source
vline line 0 dc {0.0944*vdd} ac 1
rline line pad 80

xdut  pad vdd vss pad_esd

.control
set num_threads=1
op
let bias = v(pad)
ac lin 1 1e9 1e9

* admittance seen at the pad
let ypad = -i(vline)/v(pad)
let pad_ff = imag(ypad)/(2*pi*1e9)*1e15
let bias_mv = op1.bias*1e3
if pad_ff lt 1 or pad_ff gt 1000
  echo "ERROR: pad capacitance out of range"
  quit 1
end
echo "pad_bias_mv = $&bias_mv"
echo "pad_cap_ff = $&pad_ff"
quit 0
.endc
.end
