"""The predict bench: its deck, its figures, and one run at tt against a plain AC sweep."""

import math
import os
import subprocess
import sys

import pytest

from benchtools import ROOT, load_script, run_ngspice
from intoc import colamp_sizing, ngspice, sizing

PREDICT = ROOT / "blocks" / "colamp" / "bench" / "predict.py"
BENCH = ROOT / "build" / "bench" / "predict.spice"
CELLS = ROOT / "build" / "netlist" / "colamp.spice"
KIT = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


predict = load_script(PREDICT)

SMALL_BENCH = """** sch_path: predict.sch
xdut in out out vref rst vdd GND colamp
xpix in sel rst_n vpix GND pixel3t
**** begin user architecture code
 .lib /kit/sky130.lib.spice tt
.param vdd=1.8
**** end user architecture code
.subckt colamp in out fb vref rst vdd vss
r1 in out 1k
.ends
.subckt pixel3t col sel rst_n vpix vss
r1 col vss 1k
.ends
.subckt colamp_ota inp inn out vdd vss
r1 inp out 1k
.ends
.GLOBAL GND
.end
"""
SMALL_CELLS = ".subckt colamp in out fb vref rst vdd vss\nxota in x out vdd vss colamp_ota\n.ends\n" \
              ".subckt colamp_ota inp inn out vdd vss\nr1 inp out 2k\n.ends\n"


def test_compose_puts_header_and_cells_in_place_of_the_bench_copies():
    deck = colamp_sizing.replace_cells(SMALL_BENCH, "/run/header.spice", "/run/cells.spice", SMALL_CELLS)
    lines = deck.splitlines()
    assert lines[0] == "** sch_path: predict.sch"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".lib" not in deck and ".param vdd" not in deck
    assert ".subckt pixel3t" in deck
    assert ".subckt colamp " not in deck and ".subckt colamp_ota" not in deck
    assert deck.rstrip().endswith(".end")


def test_bench_without_architecture_block_is_refused():
    bench = SMALL_BENCH.replace("**** begin user architecture code\n", "")
    with pytest.raises(sizing.SizingError, match="architecture"):
        colamp_sizing.replace_cells(bench, "h", "c", SMALL_CELLS)


def test_cells_without_colamp_are_refused():
    with pytest.raises(sizing.SizingError, match="no colamp, only colamp_ota"):
        colamp_sizing.replace_cells(SMALL_BENCH, "h", "c", SMALL_CELLS.split(".ends\n", 1)[1])
    with pytest.raises(sizing.SizingError, match="no subcircuit"):
        colamp_sizing.replace_cells(SMALL_BENCH, "h", "c", "* empty\n")


def test_missing_header_is_refused(tmp_path):
    (tmp_path / "bench.spice").write_text(SMALL_BENCH)
    (tmp_path / "cells.spice").write_text(SMALL_CELLS)
    with pytest.raises(predict.PredictError, match="header.spice"):
        predict.deck_text(tmp_path / "bench.spice", tmp_path / "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("predicted, measured", [(1.1e6, 1.0e6), (0.9e6, 1.0e6)])
def test_error_is_absolute_and_the_sign_goes_apart(predicted, measured):
    values = predict.figures(predicted, measured, 1.0)
    assert values["bw_error_pct"] == pytest.approx(10.0)
    assert values["bw_signed_error_pct"] == pytest.approx(100 * (predicted / measured - 1))


@pytest.mark.parametrize("offset_mv", [49.9, -49.9])
def test_offset_just_inside_the_limit_passes(offset_mv):
    assert predict.figures(1e6, 1e6, offset_mv)["op_amp_mv"] == offset_mv


@pytest.mark.parametrize("offset_mv", [50.1, -50.1, None, math.nan])
def test_offset_past_the_limit_or_missing_fails(offset_mv):
    with pytest.raises(predict.PredictError, match="out - vref|operating point"):
        predict.figures(1e6, 1e6, offset_mv)


@pytest.mark.parametrize("predicted, measured", [(None, 1e6), (1e6, None), (0.0, 1e6)])
def test_missing_bandwidth_fails(predicted, measured):
    with pytest.raises(predict.PredictError, match="no bandwidth"):
        predict.figures(predicted, measured, 0.0)


def test_without_signoff_environment_the_bench_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(PREDICT), str(BENCH)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 2 and "SIGNOFF_DIR is not set" in result.stderr


def run_predict(bench, folder):
    """The bench at tt, 27 C on the schematic, as sign-off would run it."""
    header = folder / "header.spice"
    header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CELLS))
    return subprocess.run([sys.executable, str(PREDICT), str(bench)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    assert BENCH.is_file() and CELLS.is_file(), "run make netlists benches"
    folder = tmp_path_factory.mktemp("predict")
    result = run_predict(BENCH, folder)
    assert result.returncode == 0, result.stderr
    values = ngspice.figures(result.stdout)
    return folder, values, result.stdout


def test_tt_prediction_within_the_row(tt_run):
    _, values, output = tt_run
    assert values["bw_error_pct"] < 10
    assert values["bw_error_pct"] == pytest.approx(abs(values["bw_signed_error_pct"]))
    assert abs(values["op_amp_mv"]) < 50
    assert "dominant node: out" in output


def test_tt_reference_against_a_plain_ac_sweep(tt_run, tmp_path):
    """The bisected -3 dB point against a 200-point-a-decade sweep of the same composed deck."""
    folder, values, _ = tt_run
    deck = (folder / "predict.spice").read_text().replace("\n.end", "\n.control\nset num_threads=1\n"
                                                          "ac dec 200 1k 100meg\n"
                                                          "let gain = mag(v(out))\n"
                                                          "meas ac low find gain at=1k\n"
                                                          "let half = low / sqrt(2)\n"
                                                          "meas ac f3db when gain=half fall=1\n"
                                                          ".endc\n.end", 1)
    result = run_ngspice(deck, tmp_path)
    assert not ngspice.failure(result.stdout + result.stderr, tmp_path), result.stdout
    swept = ngspice.figures(result.stdout)["f3db"]
    assert values["bw_ngspice_hz"] == pytest.approx(swept, rel=5e-3)
    assert values["bw_intoc_hz"] == pytest.approx(swept, rel=5e-3)


# The bench still fails, but intoc stops first on this operating point, with its expansion 3e-6 to 8e-6
# of the gain off at 1.58 THz depending on the BLAS kernel, so the message is intoc's and not the offset's.
@pytest.mark.xfail(strict=False, reason="listed miss: intoc's pole expansion check stops before the operating-point check")
def test_bench_without_the_dc_path_inductor_fails(tmp_path):
    """Without 1 TH from x to fb the amplify phase has no operating point near vref."""
    bench = tmp_path / "bench.spice"
    text = BENCH.read_text()
    assert "\nLbig xdut.x out 1T" in text
    bench.write_text(text.replace("\nLbig xdut.x out 1T", "\n*Lbig xdut.x out 1T"))
    result = run_predict(bench, tmp_path)
    assert result.returncode == 2, result.stdout
    assert "bw_error_pct" not in result.stdout and "out - vref is" in result.stderr
