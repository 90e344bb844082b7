# -----------------------------------------------------------------------------
# test_rtl_lint.py    Lint, compile and reset test of the slice logic
# -----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl"
TOPS = ("mamori_tx", "mamori_rx")

sys.path.insert(0, str(ROOT / "tb"))

import reset_test  # noqa: E402


def rtl_files():
    names = [line.strip() for line in (RTL / "files.f").read_text().splitlines() if line.strip()]
    return [str(RTL / name) for name in names]


def require(tool):
    assert shutil.which(tool) is not None, f"{tool} is not installed"


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def test_file_list_holds_every_source():
    listed = {pathlib.Path(path).name for path in rtl_files()}
    present = {path.name for path in RTL.glob("*.sv")}
    assert listed == present


def test_every_waiver_gives_its_reason():
    for path in RTL.glob("*.sv"):
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            if "lint_off" in line:
                reason = lines[index - 1].strip()
                assert reason.startswith("//") and len(reason.split()) >= 5, \
                    f"{path.name}:{index + 1} has no reason on the line above"


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("top", TOPS)
def test_verilator_lint_is_clean(top):
    require("verilator")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", f"-I{RTL}", "--top-module", top]
                            + rtl_files(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr


@pytest.mark.parametrize("top", TOPS)
def test_icarus_compiles_without_messages(top, tmp_path):
    require("iverilog")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / f"{top}.vvp"), "-s", top]
                            + rtl_files(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == ""


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def test_reset_count_is_read():
    text = "tx_unknowns = 2\nrx_unknowns = 5\nreset_unknowns = 7\nfinish\n"
    assert reset_test.parse_count(text) == 7


@pytest.mark.parametrize("text", [
    "",
    "tx_unknowns = 0\nrx_unknowns = 0\n",
    "reset_unknowns = x\n",
    "reset_unknowns = 1\nreset_unknowns = 1\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_count(text)


def test_missing_file_list_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.sources(tmp_path)


def test_rtl_leaves_no_unknown_output(tmp_path):
    require("iverilog")
    require("vvp")
    assert reset_test.run(tmp_path) == 0
