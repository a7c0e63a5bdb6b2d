"""intoc on the column amplifier in the amplify phase, from the noise bench."""

import pytest

from benchtools import BENCH_DECKS
from intoc import cli

HAND_TIME_CONSTANT = 159e-9   # CL,eff/(beta Gm) at tt, from the design note


@pytest.fixture(scope="module")
def amplify(netlists):
    return cli.analyse_stage(BENCH_DECKS / "noise.spice", "vpix", "out", control="xdut.x")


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
