# -----------------------------------------------------------------------------
# test_slicer_bench.py    Exits and threads of the slicer pair bench
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "slicer.sp"


def control_lines(text):
    """Statements of the deck's control block, comments and blanks dropped."""
    inside = False
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower() == ".control":
            inside = True
        elif line.lower() == ".endc":
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ValueError("no control block")
    return lines


def unexited_errors(lines):
    """ERROR messages that are not followed at once by a failing quit."""
    return [line for line, after in zip(lines, lines[1:] + [""])
            if line.startswith('echo "ERROR') and after != "quit 1"]


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_error_without_quit_is_found():
    text = '.control\necho "ERROR: no crossing"\nlet a = 1\nquit 1\n.endc\n'
    assert unexited_errors(control_lines(text)) == ['echo "ERROR: no crossing"']


def test_error_as_last_statement_is_found():
    text = '.control\nlet a = 1\necho "ERROR: no decision"\n.endc\n'
    assert unexited_errors(control_lines(text)) == ['echo "ERROR: no decision"']


def test_error_with_quit_passes():
    text = '.control\necho "ERROR: no crossing"\n* comment\nquit 1\n.endc\n'
    assert unexited_errors(control_lines(text)) == []


def test_deck_without_control_block_fails():
    with pytest.raises(ValueError):
        control_lines("* deck\nr1 a b 1k\n.end\n")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return control_lines(BENCH.read_text())


def test_every_error_exits_non_zero(bench):
    assert any(line.startswith('echo "ERROR') for line in bench)
    assert unexited_errors(bench) == []


def test_one_thread(bench):
    assert bench[0] == "set num_threads=1"


def test_success_exit_is_last(bench):
    assert bench[-1] == "quit 0"
    assert bench.count("quit 0") == 1
