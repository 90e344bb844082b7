# Budget and lane measurement failures

## 1. Best phase chosen by rounding on a flat eye

With strong post taps on a slow channel, every bit weight other than the cursor has the same sign over much of the UI. The worst-case height then stays exactly constant from the point where the first post-cursor weight changes sign up to the end of the bit, and the first maximum that `numpy.argmax` returned was set by rounding in the interpolated step. On the RC test channel with post 9 the budget reported 242 ps while the closed-form sum peaked at 258 ps, with the same height at both. The budget now takes the middle of the run of phases whose height is within 1e-5 of the victim's step of the maximum, and the RC test with post 5 and post 9 checks it against the centre of the flat top summed by hand.

## 2. Error hidden one PRBS period away

The first bit comparison kept the shift with the lowest error fraction. When more than one period of PRBS7 was sent, the shift one period (127 bits) later matched as well with fewer bits compared, and a received error that fell outside that shorter overlap was not counted, so a stream with one error reported none. The comparison now takes, among the shifts under a quarter of errors, the one that compares the most bits, and a test with an error at bit 150 of a two-period stream covers it.
