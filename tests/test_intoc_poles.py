"""Poles grouped before they are named or weighed, and the pole expansion as the check of the eigenvectors."""

import copy
import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from intoc import analysis
from polekinds import FAST_RATIOS, KINDS, complex_pair, fast_nodes, sections, kinds_of
from stagetools import ROOT
from test_intoc_analysis import capacitor, resistor, source, stage, two_sections

TAU = 1e-6


def rc():
    return stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-9))


# equal sections behind unity buffers

@pytest.mark.parametrize("count", [2, 3, 4])
def test_equal_sections_weigh_as_one_group(count):
    """1 / (1 + s tau)^n: one group of weight 1 and term n tau, -3 dB at fp sqrt(2^(1/n) - 1)."""
    report = analysis.analyse(sections(count), "out")
    assert len(report.modes) == 1
    group = report.modes[0]
    assert len(group.poles) == count and group.kind == "real, repeated"
    assert group.hertz == pytest.approx(1 / (2 * math.pi * TAU), rel=1e-6)
    assert group.weight.real == pytest.approx(1.0, rel=1e-3) and abs(group.weight.imag) < 1e-6
    assert group.term == pytest.approx(count * TAU, rel=1e-3)
    assert report.bandwidth == pytest.approx(math.sqrt(2 ** (1 / count) - 1) / (2 * math.pi * TAU), rel=1e-3)
    assert max(report.expansion.values()) <= analysis.EXPANSION


# the expansion check

def decomposition_of(network, output="out"):
    reduced = analysis.reduce(network, output)
    found = analysis.spectrum(reduced.G, reduced.C)
    return reduced, analysis.decompose(reduced, found)


@pytest.mark.parametrize("scale, holds", [(1 + 0.9e-6, True), (1 - 0.9e-6, True),
                                          (1 + 1.1e-6, False), (1 - 1.1e-6, False),
                                          (1 + 2e-6, False), (1 - 2e-6, False)])
def test_expansion_limit(scale, holds):
    """The RC's one pole carries all of H, so a residue scaled by 1 + e misses H by e."""
    reduced, decomposition = decomposition_of(rc())
    altered = copy.deepcopy(decomposition)
    altered.parts[0].right = altered.parts[0].right * scale
    frequency = 1e3
    gain = abs(analysis.response(reduced, frequency))
    assert analysis.expansion_error(reduced, altered, frequency, gain) == pytest.approx(abs(scale - 1), rel=1e-6)
    if holds:
        analysis.check_expansion(reduced, altered, [frequency], gain)
    else:
        with pytest.raises(analysis.AnalysisError, match="misses H at 1000 Hz"):
            analysis.check_expansion(reduced, altered, [frequency], gain)


@pytest.mark.parametrize("first, second", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_swapped_left_vectors_fail_the_expansion(first, second):
    """Each pole paired with the other's left vector, in either order of the two sections."""
    reduced, decomposition = decomposition_of(two_sections(first, second))
    analysis.check_expansion(reduced, decomposition, [1e3, 1e5, 1e6], 1.0)
    garbled = copy.deepcopy(decomposition)
    one, other = garbled.parts[0], garbled.parts[1]
    one.left, other.left = other.left, one.left
    with pytest.raises(analysis.AnalysisError, match="misses H"):
        analysis.check_expansion(reduced, garbled, [1e3, 1e5, 1e6], 1.0)


def test_expansion_holds_on_a_complex_pair():
    reduced, decomposition = decomposition_of(complex_pair())
    errors = analysis.check_expansion(reduced, decomposition, [1e3, 1e6, 5.03e6, 1e8], 1.0)
    assert max(errors.values()) < 1e-12


def test_cluster_cut_by_a_wide_group_weighs_whole():
    """The growth alone takes three of the four equal fast nodes into the wide group and leaves one,
    which stopped decompose on a Schur count of 24 against 23. Merged, the 24 poles weigh as one
    group that carries all of H, 1 / (1 + s 100 ps)."""
    network = fast_nodes()
    reduced = analysis.reduce(network, "out")
    found = analysis.spectrum(reduced.G, reduced.C)
    equal = {k for k, value in enumerate(found.values) if abs(value / 1e-10 - 1) < 1e-9}
    assert len(equal) == 4
    assert any(0 < len(equal & set(group)) < 4 for group in analysis.grown_groups(found.values, found.norm))

    decomposition = analysis.decompose(reduced, found)
    assert [len(part.group) for part in decomposition.parts] == [1, len(FAST_RATIOS)]
    errors = analysis.check_expansion(reduced, decomposition, [1e3, 1e8, 1.6e9, 1e10, 1e12], 1.0)
    assert max(errors.values()) <= analysis.EXPANSION

    report = analysis.analyse(network, "out")
    group = report.modes[1]
    assert group.kind == "real, repeated" and len(group.poles) == len(FAST_RATIOS)
    assert group.weight.real == pytest.approx(1.0, rel=1e-9) and abs(group.weight.imag) < 1e-9
    pole = 1 / (2 * math.pi * 1e-10)
    assert report.bandwidth == pytest.approx(pole * math.sqrt(1 + 2 * (report.mid_band / pole) ** 2), rel=2e-6)
    assert max(report.expansion.values()) <= analysis.EXPANSION


# kinds that no BLAS kernel may change

def test_kinds_of_the_cases():
    assert kinds_of() == KINDS


def perturbed(network, generator, size=4):
    """G and C with each entry moved by a few eps, as another BLAS kernel's rounding would."""
    def move(matrix):
        return matrix * (1 + size * analysis.EPS * generator.standard_normal(matrix.shape))
    return dataclasses.replace(network, G=move(network.G), C=move(network.C))


@pytest.mark.parametrize("name", sorted(KINDS["networks"]))
def test_kinds_survive_rounding(name):
    network = {"sections_2": lambda: sections(2), "sections_3": lambda: sections(3),
               "sections_4": lambda: sections(4), "complex_pair": complex_pair, "fast_nodes": fast_nodes}[name]()
    generator = np.random.default_rng(20261225)
    for draw in range(20):
        report = analysis.analyse(perturbed(network, generator), "out")
        assert [pole.kind for pole in report.poles] == KINDS["networks"][name], f"draw {draw}"


def test_rounding_splits_four_sections_past_the_complex_limit():
    """The draws of test_kinds_survive_rounding split the four-fold pole by about 1e-5, with imaginary
    parts above the complex limit, as the 8e-6 measured on an AVX-512 host (the architecture document's section Definitions); grouped, they stay one real group."""
    generator = np.random.default_rng(20261225)
    spread, imaginary = [], []
    for draw in range(20):
        values = np.array([pole.value for pole in analysis.analyse(perturbed(sections(4), generator), "out").poles])
        spread.append(np.ptp(values.real) / abs(values.mean()))
        imaginary.append(np.abs(values.imag).max() / abs(values.mean()))
    assert max(spread) > 1e-6 and max(imaginary) > analysis.COMPLEX


@pytest.mark.parametrize("kernel", ["Nehalem", None])
def test_kinds_under_two_blas_kernels(tmp_path, kernel):
    """Nehalem is an SSE kernel that every x86-64 host runs; None is the host's own choice."""
    environment = dict(os.environ, TMPDIR=str(tmp_path), OPENBLAS_VERBOSE="2")
    environment.pop("OPENBLAS_CORETYPE", None)
    if kernel:
        environment["OPENBLAS_CORETYPE"] = kernel
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "polekinds.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    if kernel:
        assert f"Core: {kernel}" in result.stderr
    assert json.loads(result.stdout) == KINDS
