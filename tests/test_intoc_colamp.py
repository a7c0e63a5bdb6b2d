"""intoc on the column amplifier in the amplify phase, from the noise bench."""

import pytest

from benchtools import BENCH_DECKS
from intoc import stage

HAND_TIME_CONSTANT = 159e-9   # CL,eff/(beta Gm) at tt, from the design note


@pytest.fixture(scope="module")
def amplify(netlists):
    return stage.analyse_stage(BENCH_DECKS / "noise.spice", "vpix", "out", control="xdut.x")


def test_summing_node_reduced_not_shorted(amplify):
    """The 1 TH inductor gives the operating point only; x floats with the switch's drain node."""
    assert amplify.opened == ["lbig"]
    assert "xdut.x" in amplify.floating
    assert amplify.miller_gain is None and "floating" in amplify.miller_note


def test_output_node_against_hand_time_constant(amplify):
    output = next(entry for entry in amplify.nodes if entry["node"] == "out")
    assert output["time_constant"] == pytest.approx(HAND_TIME_CONSTANT, rel=0.10)


def test_bandwidth_against_ngspice(amplify):
    assert amplify.bandwidth == pytest.approx(amplify.reference["bandwidth"], rel=1e-3)
    assert amplify.time_constant_sum == pytest.approx(amplify.b1, rel=1e-3)
    assert amplify.time_constant_sum == pytest.approx(amplify.pole_sum, rel=1e-3)


def test_bandwidth_belongs_to_out(amplify):
    """The bias nodes hold the largest tau_i, but their poles are doublets and out owns the bandwidth."""
    out = next(entry for entry in amplify.nodes if entry["node"] == "out")
    assert amplify.dominant_node == "out" and out["participation"] > 0.85
    assert amplify.largest_node == "xdut.vbn"
    assert amplify.dominant_mode.weight.real == pytest.approx(1.28, abs=0.05)
    slow = [mode for mode in amplify.doublets if mode.hertz < amplify.dominant_mode.hertz]
    assert slow and all(abs(mode.weight) < 1e-3 for mode in slow)


def test_delay_estimate_nearer_than_the_time_constant_sum(amplify):
    solved = amplify.reference["bandwidth"]
    assert abs(amplify.delay_estimate / solved - 1) < 0.2
    assert amplify.time_constant_estimate / solved < 0.25
