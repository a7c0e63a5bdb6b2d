"""Participation against a second solve: the dominant pole's sensitivity to a node's capacitance to ground."""

import math

import numpy as np
import pytest

from intoc import analysis
from intoc.oppoint import Device
from stagetools import analysed
from test_intoc_analysis import capacitor, resistor, stage

AGREEMENT = 0.02


def time_constants(G, C):
    found = analysis.spectrum(G, C)
    return -1.0 / (found.shift - 1.0 / found.values), found.right


def sensitivity(reduced, row, pole, step):
    """(C_i / tau) d tau / d C_i of the pole nearest `pole`, by a central difference of `step` in C_ii.

    The pole is followed into each changed network by its right eigenvector, not by its value,
    because close poles trade places when one node's capacitance moves.
    """
    taus, vectors = time_constants(reduced.G, reduced.C)
    k = int(np.argmin(np.abs(-1.0 / taus - pole)))
    reference = vectors[:, k] / np.linalg.norm(vectors[:, k])
    moved = []
    for sign in (1, -1):
        C = reduced.C.copy()
        C[row, row] *= 1 + sign * step
        changed, vectors = time_constants(reduced.G, C)
        overlap = np.abs(vectors.conj().T @ reference) / np.linalg.norm(vectors, axis=0)
        moved.append(changed[int(np.argmax(overlap))])
    return float(((moved[0] - moved[1]) / (2 * step * taus[k])).real)


def relative_gap(report):
    dominant = report.dominant_mode.poles[0]
    others = [pole.value for pole in report.poles if pole.value not in report.dominant_mode.poles]
    return min(abs(value - dominant) for value in others) / abs(dominant)


def grounded_only(reduced, row):
    """Whether a node's capacitance is all to ground: nothing off the diagonal in its row and column."""
    off = np.delete(np.abs(reduced.C[row]) + np.abs(reduced.C[:, row]), row)
    return not off.any() and reduced.C[row, row] > 0


def test_folded_cascode_output_against_a_second_solve():
    """The 2 pF load is the only capacitor on out, so out's participation is the relative sensitivity
    of the 1.42 kHz pole to that capacitance."""
    report = analysed("folded_cascode.spice")
    reduced = report.reduced
    row = reduced.rows.index("out")
    assert grounded_only(reduced, row)

    step = 1e-3 * min(relative_gap(report), 1.0)
    measured = sensitivity(reduced, row, report.dominant_mode.poles[0], step)
    participation = next(entry["participation"] for entry in report.nodes if entry["node"] == "out")
    assert measured == pytest.approx(participation, rel=AGREEMENT)


def equal_nodes():
    """a and b, each 1 kohm and 1 nF to ground, joined by 1 Mohm: poles 0.2% apart; driven at a, read at b."""
    return stage(Device("vin", "v", ["in", "0"]), Device("g1", "g", ["0", "a", "in", "0"], None, {"gain": 1e-3}),
                 resistor("ra", "a", "0", 1e3), capacitor("ca", "a", "0", 1e-9),
                 resistor("rb", "out", "0", 1e3), capacitor("cb", "out", "0", 1e-9),
                 resistor("rc", "a", "out", 1e6))


def test_two_equal_nodes_share_the_pole():
    report = analysis.analyse(equal_nodes(), "out")
    gap = relative_gap(report)
    assert gap == pytest.approx(2e-3, rel=1e-3)
    assert report.dominant_mode.hertz == pytest.approx(1 / (2 * math.pi * 1e-6), rel=1e-9)
    shares = {entry["node"]: entry["participation"] for entry in report.nodes if entry["node"] != "in"}
    assert shares == {"a": pytest.approx(0.5, abs=1e-6), "out": pytest.approx(0.5, abs=1e-6)}

    # a step well below the gap reads the participation
    pole = report.dominant_mode.poles[0]
    for node in ("a", "out"):
        row = report.reduced.rows.index(node)
        assert sensitivity(report.reduced, row, pole, 1e-3 * gap) == pytest.approx(0.5, rel=AGREEMENT)


def test_a_step_past_the_gap_parts_the_poles():
    """1% on a's capacitance, five times the gap: the poles part, one taking 0.909 of it and the other 0.090."""
    reduced = analysis.analyse(equal_nodes(), "out").reduced
    before = np.sort(time_constants(reduced.G, reduced.C)[0].real)
    C = reduced.C.copy()
    C[reduced.rows.index("a"), reduced.rows.index("a")] *= 1.01
    after = np.sort(time_constants(reduced.G, C)[0].real)
    assert list((after - before) / (0.01 * before)) == [pytest.approx(0.090, abs=1e-3), pytest.approx(0.909, abs=1e-3)]
