"""The invariants of the analysis on every stage case in tests/cases/stages."""

import math

import numpy as np
import pytest

from intoc import stage
from stagetools import analysed, error_cases, stage_cases, STAGES, header, keywords

INVARIANT = 1e-3
AGAINST_NGSPICE = 1e-3
# the polynomial route loses digits on poles 1e5 apart (internal drain and source nodes)
ROOTS = 1e-3


@pytest.mark.parametrize("case", stage_cases())
def test_time_constant_sum_is_b1_and_reciprocal_pole_sum(case):
    report = analysed(case)
    assert report.time_constant_sum == pytest.approx(report.b1, rel=INVARIANT)
    assert report.time_constant_sum == pytest.approx(report.pole_sum, rel=INVARIANT)


@pytest.mark.parametrize("case", stage_cases())
def test_miller_multiplier_is_gain_from_control_node(case):
    report = analysed(case)
    if report.miller_gain is None:
        assert report.miller_note and report.miller_estimate is None
        return
    assert report.miller_gain == pytest.approx(report.reference["control_gain"], rel=INVARIANT)


@pytest.mark.parametrize("case", stage_cases("every_estimate_beside_ngspice"))
def test_every_estimate_beside_ngspice(case):
    report = analysed(case)
    solved = report.reference["bandwidth"]
    assert report.bandwidth == pytest.approx(solved, rel=AGAINST_NGSPICE)
    assert report.mid_band_gain == pytest.approx(report.reference["mid_band_gain"], rel=AGAINST_NGSPICE)

    table = stage.text(report)
    estimates = table[table.index("estimate "):].splitlines()[1:6]
    assert [line[:26].strip() for line in estimates] == [
        "Miller estimate", "time-constant sum", "delay", "dominant pole", "solved bandwidth"]
    for line in estimates:
        words = line.split()
        if words[-1] != "none":
            assert words[-2] == f"{stage.si(solved)}Hz", line


@pytest.mark.parametrize("case", stage_cases("determinant_roots"))
def test_determinant_roots_agree_with_eigenvalues(case):
    report = analysed(case)
    if report.roots is None:
        assert len(report.poles) > 8
        return
    poles = sorted((pole.value for pole in report.poles), key=abs)
    assert len(report.roots) == len(poles)
    for root, pole in zip(report.roots, poles):
        assert abs(root - pole) <= ROOTS * abs(pole)


@pytest.mark.parametrize("case", stage_cases())
def test_node_time_constants_are_their_parts_of_the_poles(case):
    """tau_i = sum over poles of tau_k pi_ik, on every row of the reduced network."""
    report = analysed(case)
    reduced = report.reduced
    tau = np.einsum("ij,ji->i", reduced.C, np.linalg.inv(reduced.G))
    parts = sum(mode.parts for mode in report.modes).real
    assert np.allclose(parts, tau, rtol=INVARIANT, atol=INVARIANT * abs(report.time_constant_sum))


# a pole or a zero at or below the mid-band frequency, where D is not the first moment
BELOW_MID_BAND = {"bypassed_source.spice": "pole at 175 Hz, zero at 16 Hz, mid-band 100 kHz",
                  "ac_coupled_gate.spice": "zero at DC, pole at 159 Hz, mid-band 100 kHz"}


@pytest.mark.parametrize("case", [case for case in stage_cases() if case not in BELOW_MID_BAND])
def test_delay_is_the_first_moment(case):
    """D = c'G^-1 C G^-1 b / c'G^-1 b where nothing lies near or below the mid-band frequency."""
    report = analysed(case)
    reduced = report.reduced
    direct = np.linalg.solve(reduced.G, reduced.b)
    moment = (reduced.c @ np.linalg.solve(reduced.G, reduced.C @ direct)) / (reduced.c @ direct)
    assert report.delay == pytest.approx(moment, rel=INVARIANT)


@pytest.mark.parametrize("case", sorted(BELOW_MID_BAND))
def test_cases_left_out_of_the_first_moment_have_a_pole_below_mid_band(case):
    report = analysed(case)
    assert any(mode.hertz < report.mid_band for mode in report.modes)


def test_one_farad_coupling_from_1_kohm_against_ngspice(tmp_path):
    """The open-loop OTA with 1 F in place of 1 TF, which intoc also shorts and ngspice AC can solve."""
    deck = tmp_path / "ota_1f.spice"
    text = (STAGES / "ota_open_loop.spice").read_text()
    assert "cbig src inm 1T\n" in text
    deck.write_text(text.replace("cbig src inm 1T\n", "cbig src inm 1\n"))
    report = stage.analyse_stage(deck, "vs", "out", source_resistance=1e3)
    assert report.shorted == ["cbig"]
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)


def test_miller_gain_differs_from_source_gain_from_1_kohm():
    """On the essay's stage from 1 kohm the control node sees rpi/(rpi + Rs) of the source."""
    report = analysed("essay_stage.spice")
    assert report.miller_gain > 1.2 * report.source_gain
    assert report.miller_gain == pytest.approx(report.source_gain * (2.585e3 + 1e3) / 2.585e3, rel=INVARIANT)


def test_complex_pair_and_repeated_pole_are_reported():
    complex_pair = analysed("complex_pair.spice").poles
    assert [pole.kind for pole in complex_pair] == ["complex pair", "complex pair"]
    assert complex_pair[0].hertz == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-6 * 1e-9)), rel=1e-6)

    repeated = analysed("repeated_pole.spice").poles
    assert [pole.kind for pole in repeated] == ["real, repeated", "real, repeated"]
    assert repeated[0].hertz == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=1e-6)


@pytest.mark.parametrize("case, floating", [("summing_node.spice", ["x"]),
                                             ("probe_floating.spice", ["x", "xf"])])
def test_summing_node_pole_against_hand_calculation(case, floating):
    """Charge conservation at x: p = (1/ro + beta gm) / (CL + Cf (1 - beta)); a 0 V probe
    between x and Cf joins its node to x and changes nothing."""
    report = analysed(case)
    cin, cp, cf, cl, gm, ro = 800e-15, 60e-15, 100e-15, 2e-12, 126e-6, 44e6
    beta = cf / (cin + cp + cf)
    pole = (1 / ro + beta * gm) / (cl + cf * (1 - beta))
    assert report.floating == floating and report.opened == ["lbig"]
    assert [abs(value.value) for value in report.poles] == [pytest.approx(pole, rel=1e-6)]
    # one pole, so the mid-band gain is the DC gain over sqrt(1 + (w_m / p)^2)
    low = cin / cf * beta * gm / (1 / ro + beta * gm)
    roll_off = math.sqrt(1 + (2 * math.pi * report.mid_band / pole) ** 2)
    assert report.mid_band_gain == pytest.approx(low / roll_off, rel=1e-6)


@pytest.mark.parametrize("case", error_cases())
def test_case_that_must_fail_names_its_node(case):
    arguments, message = header(STAGES / case)
    with pytest.raises(stage.ERRORS, match=message):
        stage.analyse_stage(STAGES / case, **keywords(arguments))
