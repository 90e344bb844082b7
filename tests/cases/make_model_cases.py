#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_model_cases.py    Writes the parameter and case files of the model tests
# -----------------------------------------------------------------------------

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# -----------------------------------------------------------------------------
# RC channel with closed-form responses
# -----------------------------------------------------------------------------

UI_PS          = 500.0
SWING_V        = 0.34
TAU_PS         = 150.0
LINE_DELAY_PS  = 100.0
STRONG         = (0.08, 60.0)      # peak as a fraction of the swing, peak time in ps
WEAK           = (-0.03, 120.0)
STEP_DT_PS     = 5.0
RECORD_PS      = 3000.0
CLOCK_FAR_PS   = 110.0
DELAY_FIXED_PS = 400.0
DELAY_STEP_PS  = 10.0
DUTY_ERROR_PS  = 8.0
APERTURE_PS    = 20.0
RESOLUTION_MV  = 1.0
OFFSET_MV      = (2.0, -3.0)
VDD_V          = 1.8


def rc_step(time_ps):
    """Victim's far end after a 0 -> 1 step of every slice on main."""
    late = time_ps - LINE_DELAY_PS
    return SWING_V * (1 - math.exp(-late / TAU_PS)) if late > 0 else 0.0


def bump(time_ps, coupling):
    """A neighbour's far-end crosstalk, peaking `peak` after the line delay."""
    fraction, peak = coupling
    late = time_ps - LINE_DELAY_PS
    if late <= 0:
        return 0.0
    shape = late / peak
    return fraction * SWING_V * shape * math.exp(1 - shape)


def delay_even(code):
    return DELAY_FIXED_PS + DELAY_STEP_PS * code


def delay_odd(code):
    return delay_even(code) + DUTY_ERROR_PS


def tap_v(index):
    return VDD_V * (2 + index) / 360


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def params_text(first, second, corner="rc", step_count=None, garble=None, drop_end=False):
    """Parameter file of the RC channel with neighbours `first` (a) and `second` (b)."""
    rows = int(round(RECORD_PS / STEP_DT_PS)) + 1
    lines = ["format mamori-model-params 1",
             f"corner {corner}",
             f"vdd_v {VDD_V}",
             "temp_c 25",
             f"ui_ps {UI_PS:g}",
             "r_source_ohm 400",
             "r_term_ohm 100",
             "r_line_ohm 29",
             f"step_dt_ps {STEP_DT_PS:g}",
             f"step_count {rows if step_count is None else step_count}"]
    for row in range(rows):
        time_ps = row * STEP_DT_PS
        lines.append(f"step {time_ps:g} {rc_step(time_ps):.9e} {bump(time_ps, first):.9e} "
                     f"{bump(time_ps, second):.9e}")
    lines.append(f"clock_far_ps {CLOCK_FAR_PS:g}")
    lines.append("delay_count 128")
    lines += [f"delay {code} {delay_even(code):g} {delay_odd(code):g}" for code in range(128)]
    lines.append(f"aperture_ps {APERTURE_PS:g}")
    lines.append(f"resolution_mv {RESOLUTION_MV:g}")
    lines.append("tap_count 64")
    lines += [f"tap {index} {tap_v(index):.6f}" for index in range(64)]
    lines.append(f"offset_mv {OFFSET_MV[0]:g} {OFFSET_MV[1]:g}")
    if not drop_end:
        lines.append("end")
    if garble is not None:
        number, text = garble
        lines[number - 1] = text
    return "\n".join(lines) + "\n"


FIRST_LINE = "# Written by tests/cases/make_model_cases.py; edit that script, not this file"


def write(name, text):
    (HERE / name).write_text(FIRST_LINE + "\n" + text)


def main():
    # The comment line above the format line shifts every line number by one
    rows = int(round(RECORD_PS / STEP_DT_PS)) + 1
    write("params_rc_strong_weak.txt", params_text(STRONG, WEAK))
    write("params_rc_weak_strong.txt", params_text(WEAK, STRONG))
    write("params_short.txt", params_text(STRONG, WEAK, step_count=rows + 3))
    write("params_garbled.txt", params_text(STRONG, WEAK, garble=(40, "step 145 0.1 x7 0.0")))
    write("params_no_end.txt", params_text(STRONG, WEAK, drop_end=True))
    tap_row = 10 + rows + 2 + 128 + 3 + 10 + 1
    write("params_taps_flat.txt", params_text(STRONG, WEAK, garble=(tap_row, f"tap 10 {tap_v(9):.6f}")))
    write("model_unknown_knob.txt", "seed 3\nlevel_scale 1.0\nclock_rate_ghz 1\n")
    write("model_skew.txt", "skew_ps 7 -250\noffset_mv 7 40 -40\nmid_shift_mv 5\nseed 9\n")
    write("model_coin.txt", "offset_mv 7 0 0\nseed 5\n")
    write("model_coin_seed.txt", "offset_mv 7 0 0\nseed 6\n")
    write("model_no_clock.txt", "clock_start_ns never\n")
    write("model_clock_window.txt", "clock_start_ns 100\nclock_stop_ns 500\ntx_ppm 10000\n")
    if len(sys.argv) > 1:
        pathlib.Path(sys.argv[1]).write_text(FIRST_LINE + "\n" + params_text(STRONG, WEAK, "dev"))


if __name__ == "__main__":
    main()
