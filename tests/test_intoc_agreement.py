"""intoc's network against ngspice AC as a check: a verdict, and exit status 1 on a mismatch."""

import pytest

from intoc import check
from stagetools import analysed, stage_cases
from test_intoc_errors import BAD, environment, intoc, strict_json


@pytest.mark.parametrize("name", ["bandwidth", "mid_band_gain"])
@pytest.mark.parametrize("error, verdict", [(0.99, "match"), (-0.99, "match"), (1.01, "mismatch"), (-1.01, "mismatch")])
def test_agreement_limit(name, error, verdict):
    """lead_lag.spice with a copy of its reference scaled to put one figure just inside or past 0.5%."""
    report = analysed("lead_lag.spice")
    reference = dict(report.reference)
    ours = {"bandwidth": report.bandwidth, "mid_band_gain": report.mid_band_gain}[name]
    reference[name] = ours / (1 + error * check.AGREEMENT)
    result = check.agreement(report.bandwidth, report.mid_band_gain, reference)
    assert result["verdict"] == verdict
    assert result[name]["error"] == pytest.approx(error * check.AGREEMENT, rel=1e-9)


@pytest.mark.parametrize("ours, theirs, verdict", [(None, None, "match"), (1e6, None, "mismatch"),
                                                   (None, 1e6, "mismatch")])
def test_bandwidth_found_on_one_side_only(ours, theirs, verdict):
    result = check.agreement(ours, 2.0, {"bandwidth": theirs, "mid_band_gain": 2.0})
    assert result["verdict"] == verdict


@pytest.mark.parametrize("case", stage_cases())
def test_every_case_matches(case):
    assert analysed(case).agreement["verdict"] == "match"


def test_off_nfet_exits_one_with_both_figures(tmp_path):
    """1 A into an nfet that is off: ngspice's operating point lies outside the model, and the
    network stamped from it does not solve as ngspice does."""
    result = intoc([BAD / "off_nfet.spice", "--input", "vin", "--output", "out", "--json"], environment(tmp_path))
    assert result.returncode == 1, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("intoc: the network does not match ngspice AC"), result.stderr

    report = strict_json(result.stdout)
    agreement = report["agreement"]
    assert agreement["verdict"] == "mismatch"
    assert agreement["bandwidth"]["intoc"] == report["bandwidth"]
    assert agreement["bandwidth"]["ngspice"] == report["ngspice"]["bandwidth"]
    assert abs(agreement["bandwidth"]["error"]) > check.AGREEMENT
    assert report["voltages"]["out"] > 100


def test_off_nfet_text_says_so(tmp_path):
    result = intoc([BAD / "off_nfet.spice", "--input", "vin", "--output", "out"], environment(tmp_path))
    assert result.returncode == 1
    assert "intoc's network does not match ngspice AC: bandwidth" in result.stdout
