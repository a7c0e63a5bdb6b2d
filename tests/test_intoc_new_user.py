"""What a new user meets first: the plot's path, a wrong kit for a table lookup, a noise target
that the source alone misses. Each gives one error line and status 2, or the stated behaviour."""

import subprocess
import sys

import pytest

from stagetools import ROOT
from test_intoc_errors import PNG_SIGNATURE, STAGE, environment, intoc, tree


def command(arguments, env, timeout=300):
    return subprocess.run([sys.executable, "-m", "intoc", *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)


def one_error(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("intoc: error: "), result.stderr
    return lines[0]


# the plot's path

@pytest.mark.parametrize("given, written", [("noext", "noext.png"), ("stage.spice", "stage.spice.png"),
                                            ("bode.PNG", "bode.PNG")])
def test_plot_gets_png(tmp_path, given, written):
    deck = tmp_path / "stage.spice"
    deck.write_text((ROOT / STAGE).read_text())
    result = intoc([deck, "--input", "vin", "--output", "out", "--plot", tmp_path / given], environment(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / written).read_bytes().startswith(PNG_SIGNATURE)
    assert deck.read_text() == (ROOT / STAGE).read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted({"scratch", "stage.spice", written})


def test_plot_folder_checked_first(tmp_path):
    """Refused before any ngspice run, so a short timeout will do."""
    env = environment(tmp_path)
    before = tree(tmp_path)
    result = intoc([STAGE, "--input", "vin", "--output", "out", "--plot", tmp_path / "nodir" / "x.png"], env,
                   timeout=15)
    assert "nodir" in one_error(result)
    assert tree(tmp_path) == before


# a table looked up for a kit that is not there

def test_lookup_refuses_an_unknown_kit(tmp_path):
    result = command(["gmid", "--kit", "nokit", "--lookup", "nfet", "tt", "--length", "0.5", "--gm-id", "10"],
                     environment(tmp_path))
    assert "nokit" in one_error(result)


def test_lookup_of_the_kit_still_prints(tmp_path):
    result = command(["gmid", "--kit", "sky130A", "--lookup", "nfet", "tt", "--length", "0.5", "--gm-id", "10"],
                     environment(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sky130_fd_pr__nfet_01v8 at tt")


# the source's own noise

@pytest.mark.parametrize("target, refused_here", [("40.6n", True), ("40.8n", False)])
def test_source_noise_named(tmp_path, target, refused_here):
    """4kTR of 100 kohm at 27 C is 40.71 nV/rtHz: a target just below it is refused for the source alone,
    one just above it is not refused for that reason."""
    env = environment(tmp_path)
    before = tree(tmp_path)
    result = command(["size", "cs", "--source-resistance", "100k", "--load", "50f", "--gain", "5",
                      "--bandwidth", "1meg", "--noise", target], env)
    line = one_error(result) if refused_here else result.stderr
    assert ("source resistance of 100kohm alone gives 40.71nV/rtHz at 27 C" in line) == refused_here
    if refused_here:
        assert tree(tmp_path) == before
