# -----------------------------------------------------------------------------
# test_makefile_layout.py    Simulating make targets draw the slicer pair first
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

MAGIC_LINE      = re.compile(r"\bmagic\b.*\blayout/slicer_pair\.tcl\b")
SIMULATION_LINE = re.compile(r"\bsignoff (sim|run)\b|plot_layout\.py")
RULE_LINE       = re.compile(r"^([A-Za-z0-9_.%$()-]+):(?!=)")

# Each rule that simulates the drawn pair, with a target that reaches it
SIMULATING = {
    "signoff":              "signoff",
    "$(SIGNOFFS)":          "signoff-lane",
    "test":                 "test",
    "lane":                 "lane",
    "model":                "model",
    "logic":                "logic",
    "params":               "params",
    "corner-slicer.%":      "corner-slicer.ss",
    "corner-%":             "corner-vref_tapmux.ss",
    "crossed":              "crossed",
    "lane-crossed":         "lane-crossed",
    "lane-crossed-ss-cold": "lane-crossed-ss-cold",
    "lane-crossed-ff-hot":  "lane-crossed-ff-hot",
    "plots":                "plots",
}
AGGREGATES = ["corners", "corner-div2.tt", "corner-deskew_jump.ff"]


class MakeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Dry runs
# -----------------------------------------------------------------------------

def fresh_tree(base, makefile=ROOT / "Makefile"):
    """The files that the Makefile reads, with no build folder."""
    tree = base / "tree"
    (tree / "layout").mkdir(parents=True)
    shutil.copy(makefile, tree / "Makefile")
    shutil.copy(ROOT / "layout" / "slicer_pair.tcl", tree / "layout" / "slicer_pair.tcl")
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(tree), target],
                            capture_output=True, text=True, timeout=30)
    if result.returncode != 0:
        raise MakeError(f"make -n {target}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def draws_first(tree, target):
    """True when the Magic step comes before the first simulation."""
    for line in dry_run(tree, target):
        if MAGIC_LINE.search(line):
            return True
        if SIMULATION_LINE.search(line):
            return False
    return False


def targets_not_drawing(tree, targets):
    return [target for target in targets if not draws_first(tree, target)]


def simulating_rules(makefile):
    rules = set()
    rule = None
    for line in Path(makefile).read_text().splitlines():
        match = RULE_LINE.match(line)
        if match:
            rule = match.group(1)
        elif line.startswith("\t") and rule:
            if "$(SIGNOFF)" in line or "plot_layout" in line or "$(MAKE)" in line:
                rules.add(rule)
        elif not line.strip() or line.startswith("#"):
            rule = None
    return rules - {"layout"}


# -----------------------------------------------------------------------------
# Project Makefile
# -----------------------------------------------------------------------------

def test_every_simulating_rule_is_listed():
    assert simulating_rules(ROOT / "Makefile") == set(SIMULATING)


def test_simulating_targets_draw_the_pair_first(tmp_path):
    tree = fresh_tree(tmp_path)
    targets = list(SIMULATING.values()) + AGGREGATES
    assert targets_not_drawing(tree, targets) == []


def test_drawn_pair_is_not_drawn_again(tmp_path):
    tree = fresh_tree(tmp_path)
    gds = tree / "build" / "layout" / "slicer_pair.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("drawn")
    assert not any(MAGIC_LINE.search(line) for line in dry_run(tree, "lane"))
    assert any("signoff sim" in line for line in dry_run(tree, "lane"))


def test_layout_target_draws(tmp_path):
    tree = fresh_tree(tmp_path)
    assert any(MAGIC_LINE.search(line) for line in dry_run(tree, "layout"))


# -----------------------------------------------------------------------------
# A Makefile with one rule that lacks the prerequisite
# -----------------------------------------------------------------------------

def test_rule_without_the_prerequisite_is_found(tmp_path):
    tree = fresh_tree(tmp_path, CASES / "makefile_layout_missing.mk")
    assert targets_not_drawing(tree, ["drawn", "undrawn"]) == ["undrawn"]
    assert targets_not_drawing(tree, ["undrawn", "drawn"]) == ["undrawn"]


def test_unlisted_rule_is_found():
    assert simulating_rules(CASES / "makefile_layout_missing.mk") == {"drawn", "undrawn"}


def test_missing_target_fails(tmp_path):
    tree = fresh_tree(tmp_path, CASES / "makefile_layout_missing.mk")
    with pytest.raises(MakeError):
        draws_first(tree, "no_such_target")


def test_missing_layout_script_fails(tmp_path):
    tree = fresh_tree(tmp_path)
    (tree / "layout" / "slicer_pair.tcl").unlink()
    with pytest.raises(MakeError):
        draws_first(tree, "lane")
