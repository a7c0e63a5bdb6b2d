"""across.py, the wiring capacitance between two nets of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks/colamp/layout/across.py"
CASES = ROOT / "tests/cases/across"


def across(netlist, *arguments):
    return subprocess.run([sys.executable, "-B", str(SCRIPT), str(netlist), *arguments],
                          capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("first, second", [("x", "fb"), ("fb", "x")])
def test_sum_in_either_order(first, second):
    result = across(CASES / "hand.spice", first, second)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{first}_{second}_ff = 0.660\n"


def test_just_past_the_limit_fails():
    result = across(CASES / "past.spice", "x", "fb", "--max", "1.0")
    assert result.returncode == 1
    assert result.stdout == "x_fb_ff = 1.001\n"
    assert "over 1.0 fF" in result.stderr


def test_just_under_the_limit_passes():
    result = across(CASES / "under.spice", "x", "fb", "--max", "1.0")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "x_fb_ff = 0.999\n"


def test_missing_file_fails(tmp_path):
    result = across(tmp_path / "colamp_caps.spice", "x", "fb")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_folder_fails(tmp_path):
    result = across(tmp_path, "x", "fb")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("case", ["no_value.spice", "bad_value.spice"])
def test_garbled_capacitor_fails(case):
    result = across(CASES / case, "x", "fb", "--max", "1.0")
    assert result.returncode == 2
    assert "line 4" in result.stderr
    assert result.stdout == ""


def test_unknown_net_fails():
    result = across(CASES / "hand.spice", "x", "out")
    assert result.returncode == 2
    assert "names no net out" in result.stderr
