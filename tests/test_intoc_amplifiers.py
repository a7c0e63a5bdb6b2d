"""intoc on three SKY130 amplifiers of the project's own, each of over 50 nodes, against ngspice AC."""

import pytest

from intoc import analysis, stage
from stagetools import STAGES, analysed

AGAINST_NGSPICE = 1e-4

# the node that the compensation or the load makes slow, and its participation in the dominant pole
DOMINANT = {
    "miller_two_stage.spice": ("cz", 0.990),
    "nested_miller.spice": ("o1", 0.991),
    "folded_cascode.spice": ("out", 0.998),
}
SLOW_COMPENSATION = ".param ccomp=1050p"


@pytest.mark.parametrize("case", sorted(DOMINANT))
def test_amplifier_against_ngspice(case):
    report = analysed(case)
    assert report.reduced.node_count >= 50
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)
    assert report.agreement["verdict"] == "match"
    node, participation = DOMINANT[case]
    assert report.dominant_node == node
    share = next(entry["participation"] for entry in report.nodes if entry["node"] == node)
    assert share == pytest.approx(participation, abs=0.005)


@pytest.fixture(scope="module")
def slow_nested_miller(tmp_path_factory):
    """The nested-Miller amplifier with 30 times its outer compensation, which puts its pole near 0.32 Hz."""
    text = (STAGES / "nested_miller.spice").read_text()
    assert text.count(".param ccomp=35p\n") == 1
    deck = tmp_path_factory.mktemp("slow") / "nested_miller_slow.spice"
    deck.write_text(text.replace(".param ccomp=35p\n", SLOW_COMPENSATION + "\n"))
    return deck


def test_pole_below_one_hertz_by_default(slow_nested_miller):
    report = stage.analyse_stage(slow_nested_miller, "vs", "out")
    assert report.dominant_pole < 1.0
    assert report.mid_band == pytest.approx(report.dominant_pole / analysis.MID_BAND_BELOW_POLE, rel=1e-3)
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)
    assert report.bandwidth == pytest.approx(report.dominant_pole, rel=1e-3)


def test_old_mid_band_on_the_slope_names_the_pole(slow_nested_miller):
    """At 1 kHz the response falls at 20 dB a decade, where the old default read 1.414 kHz."""
    with pytest.raises(analysis.AnalysisError, match=r"not flat at the mid-band frequency 1000 Hz .* "
                                                     r"the pole at 0\.323\d Hz sets the slope"):
        stage.analyse_stage(slow_nested_miller, "vs", "out", mid_band=1e3)
