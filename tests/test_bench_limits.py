"""The operating-point limit of blocks/colamp/bench/limits.spice, as the benches and predict.py read it."""

import re
from pathlib import Path

import pytest

from benchtools import ROOT, errors, figures, linear_deck, load_script, run_ngspice

LIMITS = ROOT / "blocks" / "colamp" / "bench" / "limits.spice"
PREDICT = ROOT / "blocks" / "colamp" / "bench" / "predict.py"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.MULTILINE)

# the bench, its linear case and the figure that its control block holds to the limit
LINEAR = {"op": ("op_linear.spice", "offset_mv"),
          "loop": ("tian_linear.spice", "op_amp_mv"),
          "noise": ("noise_linear.spice", "op_amp_mv")}


predict = load_script(PREDICT)


def limits_file(folder, text):
    path = folder / "limits.spice"
    path.write_text(text)
    return path


def with_limits(deck, path):
    """The bench deck with its include pointed at another limits file."""
    moved, count = re.subn(r"(?m)^\s*\.include\s+\S*/limits\.spice\s*$", f".include {path}", deck)
    assert count == 1, "the bench includes no limits.spice"
    return moved


@pytest.mark.parametrize("bench", sorted(LINEAR))
def test_each_bench_includes_the_one_limits_file(netlists, bench):
    deck = netlists[bench]
    included = [path for path in INCLUDE.findall(deck) if path.endswith("/limits.spice")]
    assert [Path(path).resolve() for path in included] == [LIMITS.resolve()]
    assert re.findall(r"let limit_mv = (\S+)", deck) == ["0", "offset_limit_mv"]


def test_predict_reads_the_same_limit():
    written = re.search(r"(?m)^\.csparam offset_limit_mv=(\S+)$", LIMITS.read_text()).group(1)
    assert predict.offset_limit_mv() == float(written)


@pytest.mark.parametrize("bench", sorted(LINEAR))
@pytest.mark.parametrize("vos_mv, void", [(29, False), (31, True), (-31, True)])
def test_a_moved_limit_moves_every_bench(netlists, tmp_path, bench, vos_mv, void):
    """At 30 mV in a copy of the file, each control block voids just past 30 mV, so none keeps its own."""
    path = limits_file(tmp_path, ".csparam offset_limit_mv=30\n")
    case, figure = LINEAR[bench]
    deck = linear_deck(case, with_limits(netlists[bench], path), {"vos": f"{vos_mv}m"})
    output = run_ngspice(deck, tmp_path).stdout
    assert figures(output)[figure] == pytest.approx(vos_mv, abs=0.1)
    assert bool(errors(output)) == void


@pytest.mark.parametrize("bench", sorted(LINEAR))
@pytest.mark.parametrize("text", [".param offset_limit_mv=50\n", ".csparam offset_limit_mv=0\n"])
def test_a_limits_file_without_a_limit_voids_the_run(netlists, tmp_path, bench, text):
    path = limits_file(tmp_path, text)
    case, _ = LINEAR[bench]
    output = run_ngspice(linear_deck(case, with_limits(netlists[bench], path)), tmp_path).stdout
    assert "error: no offset_limit_mv from limits.spice" in errors(output)


@pytest.mark.parametrize("offset_mv, void", [(29.9, False), (-29.9, False), (30.1, True), (-30.1, True)])
def test_predict_follows_a_moved_limit(tmp_path, offset_mv, void):
    path = limits_file(tmp_path, ".csparam offset_limit_mv=30\n")
    if void:
        with pytest.raises(predict.PredictError, match="beyond 30 mV"):
            predict.figures(1e6, 1e6, offset_mv, path)
    else:
        assert predict.figures(1e6, 1e6, offset_mv, path)["op_amp_mv"] == offset_mv


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("* nothing here\n", "exactly one .csparam offset_limit_mv, it has 0"),
    (".param offset_limit_mv=50\n", "it has 0"),
    (".csparam offset_limit_mv=50\n.csparam offset_limit_mv=40\n", "it has 2"),
    (".csparam offset_limit_mv=fifty\n", "not a number"),
    (".csparam offset_limit_mv={50}\n", "not a number"),
    (".csparam offset_limit_mv=0\n", "not a positive number"),
    (".csparam offset_limit_mv=-50\n", "not a positive number"),
    (".csparam offset_limit_mv=nan\n", "not a positive number"),
])
def test_predict_refuses_a_missing_or_garbled_limit(tmp_path, text, message):
    path = tmp_path / "limits.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(predict.PredictError, match=re.escape(message)):
        predict.figures(1e6, 1e6, 1.0, path)
