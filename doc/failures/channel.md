# Channel model and clock group failures

## 1. Pulse check failed on a truncated S21

The first pulse check swept S21 to 20 GHz and set it to zero above. The inverse FFT then rang at both pulse edges, and the pulse error came out at 2.96% of the peak, mostly at the edges. The sweep now runs to 100 GHz in the same 10 MHz steps, which is above the 91 GHz cutoff of a 0.5 mm section, and the error fell to 0.38% at tt. The tolerance is 1%.

## 2. Open-ended copy had no DC path

The impedance is taken from an open-ended and a short-ended copy of the line. The open copy, driven only by an AC current source, left line 2 floating at DC, and the operating point failed with a singular matrix before the transient. A 1 Mohm resistor from the driven end to ground gives it a DC path and changes the open-circuit impedance by well under 0.1% between 5 and 15 GHz.

## 3. Resistor temperature referred to 27 C

An R element with tc1 alone is referred to the simulator's default tnom of 27 C, so the line was 0.8% high at 25 C and the loss target was set against the wrong resistance. The series resistors now use a model with tnom = 25.

## 4. Measure results printed as figures

Every `meas` in a control block prints its result as `name = value`, which would be read as an extra figure. The channel deck reads its figures by index on the fixed frequency grid and checks the grid first, and the clock shift deck sends its `meas` output to /dev/null and tests each result against a preset impossible value.

## 5. Line resistance above the plan's estimate

2.5 dB of matched loss at 1 GHz needs 32 ohm of DC resistance at 25 C (44.5 ohm at 125 C), against the 29 and 40 ohm estimated in the architecture. The estimate used the low-loss attenuation R/(2 Z0), which overstates the loss when R is close to the line's reactance, as it is here at 1 GHz (R/(2 pi f L) is about 1.5). The model keeps the loss target, which moves the tt swing from 0.340 to 0.338 V.

## 6. Delay 1% short of 70 ps

The delay measured at 10 GHz is 69.4 ps. With mutual capacitance and inductance both at 15% and only between neighbours, the product of the inductance and capacitance matrices is not exactly diagonal. Two of the three modes run 2.3% faster than a single line, and line 2 excites only those two. This is left as it is, because the specified 15% values are kept. An exactly homogeneous set would need a 2.3% mutual inductance between lines 1 and 3 and slightly unequal self inductances.
