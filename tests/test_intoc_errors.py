"""The intoc command line on bad input, and one clean run."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from stagetools import ROOT, header

STAGES = Path("tests/cases/stages")
BAD = Path("tests/cases/bad")
STAGE = STAGES / "repeated_pole.spice"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def environment(tmp_path, **changes):
    """The caller's environment with temporary folders moved under tmp_path, where they can be seen."""
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    return dict(os.environ, TMPDIR=str(scratch), **changes)


def intoc(arguments, env, timeout=300):
    command = [sys.executable, "-m", "intoc", "analyse", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)


def tree(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*"))


def refused(tmp_path, *arguments, env=None, timeout=300):
    """Run a bad case with a plot asked for and return its one error line."""
    env = env or environment(tmp_path)
    before = tree(tmp_path)
    result = intoc([*arguments, "--plot", tmp_path / "stage.png"], env, timeout)

    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("intoc: error: "), result.stderr

    # no plot, no partial plot, no run folder left behind
    assert tree(tmp_path) == before
    return lines[0]


def strict_json(text):
    def refuse(constant):
        raise ValueError(f"{constant} is not JSON")
    return json.loads(text, parse_constant=refuse)


# bad decks

DECKS = [BAD / "one_node.spice", BAD / "unclosed_brace.spice", BAD / "unknown_element.spice",
         BAD / "narrow_nfet.spice", STAGES / "floating_no_capacitance.spice", STAGES / "no_dc_path.spice"]


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_bad_deck(tmp_path, deck):
    """Netlist errors carry file and line, and ngspice's errors its reason, in the expected message."""
    arguments, message = header(ROOT / deck)
    assert message in refused(tmp_path, deck, *arguments)


def test_missing_ngspice(tmp_path):
    programs = tmp_path / "bin"
    programs.mkdir()
    (programs / "python").symlink_to(sys.executable)
    line = refused(tmp_path, STAGE, "--input", "vin", "--output", "out",
                   env=environment(tmp_path, PATH=str(programs)))
    assert "ngspice" in line


# bad arguments

CASES = {
    "output": (["--input", "vin", "--output", "nowhere"], "nowhere"),
    "control": (["--input", "vin", "--output", "out", "--control", "nowhere"], "nowhere"),
    "input_resistor": (["--input", "r1", "--output", "out"], "r1"),
    "input_missing": (["--input", "vnowhere", "--output", "out"], "vnowhere"),
    "source_resistance_word": (["--input", "vin", "--output", "out", "--source-resistance", "abc"], "abc"),
    "load_word": (["--input", "vin", "--output", "out", "--load", "abc"], "abc"),
}


@pytest.mark.parametrize("arguments, culprit", [
    *[pytest.param(*case, id=name) for name, case in CASES.items()],
    pytest.param(["--input", "vin", "--output", "out", "--source-resistance", "10kk"], "10kk",
                 id="source_resistance_suffix"),
    pytest.param(["--input", "vin", "--output", "out", "--source-resistance=-1k"], "-1",
                 id="source_resistance_negative"),
    pytest.param(["--input", "vin", "--output", "out", "--load=-1n"], "-1n", id="load_negative"),
])
def test_bad_argument(tmp_path, arguments, culprit):
    assert culprit in refused(tmp_path, STAGE, *arguments)


def test_missing_netlist(tmp_path):
    assert "missing.spice" in refused(tmp_path, BAD / "missing.spice", "--input", "vin", "--output", "out")


@pytest.mark.parametrize("mid_band", ["0", "-1k"])
def test_bad_mid_band(tmp_path, mid_band):
    """A bad input is refused before any ngspice run, so a short timeout will do."""
    line = refused(tmp_path, STAGE, "--input", "vin", "--output", "out", f"--mid-band={mid_band}", timeout=15)
    assert "mid" in line


# clean runs

def test_plot_and_json(tmp_path):
    plot = tmp_path / "stage.png"
    arguments = [STAGE, "--input", "vin", "--output", "out", "--plot", plot, "--json"]
    result = intoc(arguments, environment(tmp_path))
    assert result.returncode == 0 and result.stderr == "", result.stderr

    assert plot.read_bytes().startswith(PNG_SIGNATURE)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["scratch", "stage.png"]
    assert not list((tmp_path / "scratch").glob("intoc-*"))

    report = json.loads(result.stdout)
    assert {"poles", "time_constant_sum", "bandwidth", "ngspice"} <= report.keys()
    assert len(report["poles"]) == 2
    assert report["time_constant_sum"] == pytest.approx(2e-6, rel=1e-6)
    assert report["bandwidth"] == pytest.approx(report["ngspice"]["bandwidth"], rel=1e-5)


def test_json_is_strict(tmp_path):
    """With a source resistance the default control node is the source node, which has no capacitance."""
    arguments = [STAGE, "--input", "vin", "--output", "out", "--source-resistance", "10k", "--json"]
    result = intoc(arguments, environment(tmp_path))
    assert result.returncode == 0, result.stderr
    strict_json(result.stdout)
    assert result.stderr == ""
