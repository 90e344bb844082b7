# -----------------------------------------------------------------------------
# test_logic_bench.py    Results, levels and figures of the logic bench
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench   # noqa: E402
import training      # noqa: E402
from training import TrainingError  # noqa: E402

BITS = 16


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def results_text(**changes):
    """A results file with known values; keyword arguments replace or drop lines."""
    lines = {"case": "case nominal", "ready": "ready 1", "failed": "failed 0",
             "training_us": "training_us 21.5960", "restarts": "restarts 2",
             "status": "status 4103"}
    for bit in range(BITS):
        lines[f"bit{bit}"] = f"bit {bit} deskew {40 + bit} vref_even {30 + bit % 3} vref_odd 31"
    lines["figure_a"] = "figure prbs_errors 0"
    lines["figure_b"] = "figure residual_worst_mv 2.75"
    lines["checks"] = "checks 1178"
    lines["failures"] = "failures 3"
    lines["end"] = "end"
    for key, value in changes.items():
        if value is None:
            del lines[key]
        else:
            lines[key] = value
    return "\n".join(lines.values()) + "\n"


def write(path, text):
    path.write_text(text)
    return path


def params_text(victim_v=0.34, aggressor_v=0.0, taps=None, end="end", offset="offset_mv 0 0"):
    """A parameter file with an exponential step that settles well inside its record."""
    lines = ["format mamori-model-params 1", "corner test", "vdd_v 1.8", "temp_c 25",
             "ui_ps 500", "r_source_ohm 400", "r_term_ohm 100", "r_line_ohm 0",
             "step_dt_ps 10", "step_count 400"]
    for row in range(400):
        time_ps = 10 * row
        rise = 0.0 if time_ps < 100 else 1.0 - 2.718281828 ** (-(time_ps - 100) / 40.0)
        lines.append(f"step {time_ps} {victim_v * rise:.9f} {aggressor_v * rise:.9f} "
                     f"{aggressor_v * rise:.9f}")
    lines.append("clock_far_ps 100")
    lines.append("delay_count 128")
    lines += [f"delay {code} {300 + 10 * code} {305 + 10 * code}" for code in range(128)]
    lines += ["aperture_ps 20", "resolution_mv 1", "tap_count 64"]
    taps = taps or [1.8 * (2 + tap) / 360 for tap in range(64)]
    lines += [f"tap {tap} {volts:.6f}" for tap, volts in enumerate(taps)]
    lines += [offset, end]
    return "\n".join(line for line in lines if line) + "\n"


# -----------------------------------------------------------------------------
# Results file
# -----------------------------------------------------------------------------

def test_results_file_with_known_values(tmp_path):
    results = training.read_results(write(tmp_path / "r.txt", results_text()))
    assert results["case"] == "nominal"
    assert results["ready"] is True and results["failed"] is False
    assert results["training_us"] == pytest.approx(21.596)
    assert (results["restarts"], results["status"]) == (2, 4103)
    assert (results["checks"], results["failures"]) == (1178, 3)
    assert results["codes"][0] == {"deskew": 40, "vref_even": 30, "vref_odd": 31}
    assert results["codes"][15] == {"deskew": 55, "vref_even": 30, "vref_odd": 31}
    assert results["figures"] == {"prbs_errors": 0.0, "residual_worst_mv": 2.75}


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(TrainingError, match="missing"):
        training.read_results(tmp_path / "absent.txt")


@pytest.mark.parametrize("changes, message", [
    ({"end": None}, "no 'end'"),
    ({"checks": None}, "checks missing"),
    ({"bit9": None}, "bit 9 missing"),
    ({"case": None}, "case missing"),
    ({"restarts": "restarts 2 3"}, "once, with one value"),
    ({"failures": "failures three"}, "not a number"),
    ({"training_us": "training_us nan"}, "not finite"),
    ({"ready": "ready 2"}, "ready must be 0 or 1"),
    ({"bit3": "bit 3 deskew 40 vref_odd 31 vref_even 30"}, "deskew K vref_even"),
    ({"bit3": "bit 3 deskew 40.5 vref_even 30 vref_odd 31"}, "whole number"),
    ({"bit3": "bit 2 deskew 40 vref_even 30 vref_odd 31"}, "repeated"),
    ({"figure_b": "figure prbs_errors 4"}, "each name once"),
    ({"figure_b": "something else"}, "not understood"),
    ({"end": "end\nchecks 5"}, "after 'end'"),
])
def test_garbled_results_file_fails(tmp_path, changes, message):
    with pytest.raises(TrainingError, match=message):
        training.read_results(write(tmp_path / "r.txt", results_text(**changes)))


def test_repeated_scalar_fails(tmp_path):
    text = results_text().replace("checks 1178\n", "checks 1178\nchecks 1178\n")
    with pytest.raises(TrainingError, match="once"):
        training.read_results(write(tmp_path / "r.txt", text))


# -----------------------------------------------------------------------------
# Parameter file and levels
# -----------------------------------------------------------------------------

def test_mid_level_is_half_the_settled_step(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    assert training.mid_levels_mv(params, params) == pytest.approx([170.0] * BITS, abs=1e-3)


def test_mid_level_adds_both_neighbours_inside_and_one_at_the_edges(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text(aggressor_v=0.01)))
    levels = training.mid_levels_mv(params, params)
    assert levels[0] == pytest.approx(175.0, abs=1e-3)
    assert levels[7] == pytest.approx(180.0, abs=1e-3)
    assert levels[15] == pytest.approx(175.0, abs=1e-3)


def test_mid_level_scale_shift_and_cross_die_ratio(tmp_path):
    params_tx = training.read_params(write(tmp_path / "tx.txt", params_text()))
    params_rx = dict(params_tx, r_term_ohm=150.0)
    assert training.mid_levels_mv(params_tx, params_tx, level_scale=2.0)[3] \
        == pytest.approx(340.0, abs=1e-3)
    assert training.mid_levels_mv(params_tx, params_tx, mid_shift_mv=-7.5)[3] \
        == pytest.approx(162.5, abs=1e-3)
    # (150/550) / (100/500) of the transmitter's own level, not its inverse
    assert training.mid_levels_mv(params_tx, params_rx)[3] \
        == pytest.approx(170.0 * (150 / 550) / (100 / 500), abs=1e-3)


def test_expectation_codes_follow_the_sign_of_the_offset(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    text = training.expectation(params, params, ["offset_mv 4 40 -40", "offset_mv 5 -12.5 3"])
    rows = {int(fields[1]): fields for fields in (line.split() for line in text.splitlines())
            if fields and fields[0] == "bit"}
    # taps are 5 mV apart from 10 mV: threshold = tap + offset meets 170 mV
    assert rows[4][2:] == ["170.000000", "40.000000", "-40.000000", "24", "40"]
    assert rows[5][5:] == ["35", "31"]
    assert rows[0][5:] == ["32", "32"]
    assert text.count("\ntap ") == 64 and text.count("\ndelay ") == 128
    assert text.endswith("end\n")


@pytest.mark.parametrize("change, message", [
    ({"end": ""}, "file ends where 'end'"),
    ({"offset": "offset_mv 0"}, "takes 2 values"),
    ({"offset": "offset_mv 0 nan"}, "not finite"),
    ({"taps": [0.01] * 64}, "do not rise"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    with pytest.raises(TrainingError, match=message):
        training.read_params(write(tmp_path / "p.txt", params_text(**change)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(TrainingError, match="cannot read"):
        training.read_params(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def outcome(figures, checks=100, failures=0, ready=True):
    return {"figures": figures, "checks": checks, "failures": failures, "ready": ready}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_case_of_several_runs_keeps_the_worst(order):
    runs = [logic_bench.Run("skew_0", "skew"), logic_bench.Run("skew_1", "skew")]
    values = [outcome({"centre_error_worst": 0.5, "prbs_bits": 1600, "deskew": 41, "centre": 41.5},
                      checks=10, failures=0),
              outcome({"centre_error_worst": 1.5, "prbs_bits": 800, "deskew": 80, "centre": 82.0},
                      checks=12, failures=3, ready=False)]
    outcomes = {runs[index].name: values[index] for index in order}
    totals, figures = logic_bench.summarise({"skew": runs}, outcomes)
    figures = dict(figures)
    assert totals["checks"] == 22 and totals["failures"] == 3
    assert figures["skew_centre_error_worst"] == 1.5
    assert figures["skew_prbs_bits"] == 800
    assert figures["skew_ready_runs"] == 1
    assert figures["skew_1_deskew"] == 80 and figures["skew_1_centre"] == 82.0
    assert "skew_deskew" not in figures


def test_no_window_flag_needs_the_case_to_flag_it():
    runs = {"no_vref_window": [logic_bench.Run("no_vref_window", "no_vref_window")]}
    totals, _ = logic_bench.summarise(runs, {"no_vref_window": outcome({"flagged": 1.0})})
    assert totals["no_window_flagged"] == 1
    totals, _ = logic_bench.summarise(runs, {"no_vref_window": outcome({"flagged": 0.0})})
    assert totals["no_window_flagged"] == 0
    totals, _ = logic_bench.summarise(runs, {"no_vref_window": outcome({})})
    assert totals["no_window_flagged"] == 0


def test_reset_test_count_is_parsed_once():
    assert logic_bench.parse_reset_test("compiling\nreset_unknowns = 3\n") == 3
    with pytest.raises(TrainingError):
        logic_bench.parse_reset_test("compiling\n")
    with pytest.raises(TrainingError):
        logic_bench.parse_reset_test("reset_unknowns = 0\nreset_unknowns = 0\n")
    with pytest.raises(TrainingError):
        logic_bench.parse_reset_test("reset_unknowns = many\n")


def test_cases_cover_the_review(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    table = logic_bench.cases({"tt": params, "ss": params, "ff": params})
    assert list(table) == [
        "nominal", "skew_across_ui", "framing_reset_apart", "offsets_40mv", "window_edge",
        "opposite_offsets_mid_levels", "opposite_die_corners", "tx_late_5us", "tx_late_50us",
        "no_forwarded_clock", "clock_lost_mid_sweep", "ppm_100", "deskew_write_in_hold",
        "no_vref_window"]

    skews = sorted({float(run.knobs[1].split()[2]) for run in table["skew_across_ui"]})
    assert len(skews) >= 5 and skews[-1] - skews[0] >= 400

    shifts = [float(run.knobs[1].split()[1]) for run in table["opposite_offsets_mid_levels"]]
    assert len(shifts) == 16
    assert all(later - earlier == pytest.approx(5.0, abs=1e-3)
               for earlier, later in zip(shifts, shifts[1:]))

    # the no-window slicer's threshold at tap 0 sits 10 mV above the mid level
    knob = table["no_vref_window"][0].knobs[1].split()
    assert knob[:2] == ["offset_mv", "5"] and knob[3] == "0"
    assert 10.0 + float(knob[2]) == pytest.approx(170.0 + 10.0, abs=1e-3)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def fake_simulator(tmp_path, body):
    """A stand-in for the compiled testbench: a shell script with the results path in $results."""
    script = tmp_path / "fake_tb"
    script.write_text("#!/bin/sh\nfor argument in \"$@\"; do\n"
                      "  case \"$argument\" in +results=*) results=\"${argument#+results=}\";; esac\n"
                      f"done\n{body}\n")
    script.chmod(0o755)
    return script


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(training.shutil, "which", lambda name: None)
    with pytest.raises(TrainingError, match="not on the path"):
        training.build(tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "exited with 3"),
    ("exit 0", "results file is missing"),
    ("printf 'case nominal\\nready 1\\n' > \"$results\"", "no 'end'"),
])
def test_failed_or_silent_simulation_fails(tmp_path, body, message):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    with pytest.raises(TrainingError, match=message):
        training.run_case(fake_simulator(tmp_path, body), tmp_path / "run", "one", "nominal",
                          params, params)


def test_results_of_another_case_fail(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    source = write(tmp_path / "other.txt", results_text(case="case ppm_100"))
    with pytest.raises(TrainingError, match="nominal expected"):
        training.run_case(fake_simulator(tmp_path, f"cp {source} \"$results\""),
                          tmp_path / "run", "one", "nominal", params, params)


def test_run_passes_files_and_returns_results(tmp_path):
    params = training.read_params(write(tmp_path / "p.txt", params_text()))
    source = write(tmp_path / "known.txt", results_text())
    results = training.run_case(fake_simulator(tmp_path, f"cp {source} \"$results\"\necho \"$@\""),
                                tmp_path / "run", "one", "nominal", params, params,
                                ["offset_mv 3 40 -40"], {"prbs_words": 300})
    assert results["checks"] == 1178
    arguments = results["log"].read_text().split()
    assert "+case_name=nominal" in arguments and "+prbs_words=300" in arguments
    assert (tmp_path / "run" / "one.case").read_text() == "offset_mv 3 40 -40\n"
    assert "bit 3 170.000000 40.000000 -40.000000 24 40" in \
        (tmp_path / "run" / "one.expect").read_text()


@pytest.mark.parametrize("arguments, message", [
    ({"bit_under_test": 16}, "not one of the 16 bits"),
    ({"taps": (5, 1)}, "not a legal preset"),
    ({"taps": (0, 16)}, "not a legal preset"),
])
def test_train_refuses_a_wrong_bit_or_taps(tmp_path, arguments, message):
    with pytest.raises(TrainingError, match=message):
        training.train(tmp_path / "p.txt", tmp_path / "run", **arguments)


def test_training_reads_a_whole_parameter_file_only(tmp_path):
    whole = Path(__file__).resolve().parent.parent / "tb" / "params" / "tt.txt"
    params = training.read_params(whole)
    assert len(params["delay_even_ps"]) == 128 and len(params["tap_v"]) == 64
    assert params["delay_even_ps"][0] < params["delay_even_ps"][127]

    lines = whole.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(line.replace("aperture_ps ", "aperture_ps x") if
                                 line.startswith("aperture_ps") else line for line in lines) + "\n")
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("aperture_ps"))
    with pytest.raises(TrainingError, match=rf"garbled\.txt:{number}:"):
        training.read_params(garbled)

    last_step = max(index for index, line in enumerate(lines) if line.startswith("step "))
    data = tmp_path / "data.txt"
    data.write_text("\n".join(line.replace("mamori-model-params", "mamori-model-data")
                              for line in lines[:last_step + 1]) + "\nend\n")
    with pytest.raises(TrainingError, match="no clock path"):
        training.read_params(data)
