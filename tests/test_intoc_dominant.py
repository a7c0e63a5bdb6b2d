"""The dominant pole, the node it belongs to and the delay D, against hand values."""

import math

import pytest

from intoc import stage
from stagetools import STAGES, analysed

HAND = 1e-3


def mode_at(report, hertz):
    return min(report.modes, key=lambda mode: abs(math.log(mode.hertz / hertz)))


def participation(report, node):
    return next(entry["participation"] for entry in report.nodes if entry["node"] == node)


# which node

def test_weak_bias_path_is_a_doublet_and_out_dominates():
    """The 1 us bias node has the largest tau_i, but reaches out with a path 1e-3 of the main one.

    H = A (1 + e / (1 + s tb)) / (1 + s to), so the bias pole weighs e (1 + s to) / ((1 - to / tb) (1 + e + s tb))
    at the mid-band frequency, e / ((1 + e) (1 - to / tb)) at DC.
    """
    report = analysed("bias_weak.spice")
    bias = mode_at(report, 1 / (2 * math.pi * 1e-6))
    assert report.largest_node == "bias"
    assert report.dominant_node == "out"
    s = 2j * math.pi * report.mid_band
    weight = 1e-3 * (1 + s * 1e-7) / (0.9 * (1.001 + s * 1e-6))
    assert bias.weight == pytest.approx(weight, rel=HAND)
    assert report.doublets == [bias]


def test_strong_bias_path_dominates():
    report = analysed("bias_strong.spice")
    assert report.largest_node == "bias"
    assert report.dominant_node == "bias"
    assert report.dominant_mode is mode_at(report, 1 / (2 * math.pi * 1e-6))
    assert report.doublets == []


@pytest.mark.parametrize("ohms, node, share", [(10.0, "c", 0.715), (100e3, "b", 0.991)])
def test_essay_stage_names_collector_from_low_source_and_base_from_high(ohms, node, share):
    report = stage.analyse_stage(STAGES / "essay_stage.spice", "vs", "c", control="b", source_resistance=ohms)
    assert report.dominant_node == node
    assert participation(report, node) == pytest.approx(share, abs=1e-3)


def test_internal_drain_nodes_do_not_tie_with_out():
    """Two devices on out, each behind its 34 ohm drain resistance."""
    report = analysed("two_drains.spice")
    drains = [entry for entry in report.nodes if entry["node"].endswith("#drain")]
    assert len(drains) == 2
    assert report.dominant_node == "out"
    assert participation(report, "out") > 0.9
    assert all(entry["participation"] < 0.05 for entry in drains)


# the delay D

def test_delay_of_one_pole_and_one_zero():
    """(1 + s R2 C) / (1 + s (R1 + R2) C): D = R1 C, the pole's weight 1/2."""
    report = analysed("lead_lag.spice")
    assert report.delay == pytest.approx(1e3 * 1e-9, rel=HAND)
    assert report.modes[0].weight.real == pytest.approx(0.5, rel=HAND)


def test_repeated_pole_weighs_as_one_group():
    """1 / (1 + s tau)^2 with tau = 1 us: one group of weight 1 and term 2 us."""
    report = analysed("repeated_pole.spice")
    assert len(report.modes) == 1 and len(report.modes[0].poles) == 2
    assert report.modes[0].weight.real == pytest.approx(1.0, rel=HAND)
    assert report.modes[0].term == pytest.approx(2e-6, rel=HAND)


def test_complex_pair_with_a_real_pole():
    """H_pair(p_r) = 1/3 at the 20 ns pole, so the real pole carries 1/3 and 20/3 ns, and the pair
    2/3 and 70/3 ns of D = RC + 20 ns = 30 ns."""
    report = analysed("complex_pair_real_pole.spice")
    pair = mode_at(report, 1 / (2 * math.pi * math.sqrt(1e-6 * 1e-9)))
    real = mode_at(report, 1 / (2 * math.pi * 20e-9))
    assert pair.kind == "complex pair" and len(pair.poles) == 2
    assert report.delay == pytest.approx(30e-9, rel=HAND)
    assert real.weight.real == pytest.approx(1 / 3, rel=HAND)
    assert real.term == pytest.approx(20e-9 / 3, rel=HAND)
    assert pair.weight.real == pytest.approx(2 / 3, rel=HAND)
    assert pair.term == pytest.approx(70e-9 / 3, rel=HAND)


@pytest.mark.parametrize("case", ["bypassed_source.spice", "ac_coupled_gate.spice"])
def test_delay_from_mid_band_leaves_out_the_slow_poles(case):
    """Both stages have 10 kohm and 1 pF at the drain, and their slow poles below 100 kHz."""
    report = analysed(case)
    assert report.delay == pytest.approx(10e-9, rel=HAND)
    assert report.delay_estimate == pytest.approx(1 / (2 * math.pi * 10e-9), rel=HAND)
