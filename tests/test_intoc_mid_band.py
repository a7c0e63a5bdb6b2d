"""The mid-band frequency: where the response is flat, by default below the lowest pole that weighs,
and with every 1 F capacitor a short and every 1 H inductor open there."""

import math

import pytest

from intoc import analysis, check
from intoc.oppoint import Device
from test_intoc_analysis import biased, capacitor, resistor, source, stage

POLE = 1 / (2 * math.pi * 1e3 * 1e-9)


def rc():
    return stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-9))


def slope_at(share):
    """The frequency at which one pole's slope d ln|H| / d ln f is -share: x / (1 + x) with x = (f / fp)^2."""
    return POLE * math.sqrt(share / (1 - share))


@pytest.mark.parametrize("share, flat", [(analysis.FLATNESS * 0.99, True), (analysis.FLATNESS * 1.01, False)])
def test_flatness_limit(share, flat):
    frequency = slope_at(share)
    if flat:
        report = analysis.analyse(rc(), "out", mid_band=frequency)
        assert report.mid_band_slope == pytest.approx(-share, rel=1e-9)
        return
    with pytest.raises(analysis.AnalysisError) as error:
        analysis.analyse(rc(), "out", mid_band=frequency)
    assert "not flat at the mid-band frequency" in str(error.value)
    assert f"the pole at {POLE:.4g} Hz sets the slope" in str(error.value)
    assert f"a mid-band of {POLE / 100:.4g} Hz would serve" in str(error.value)


def test_default_is_a_hundredth_of_the_pole():
    report = analysis.analyse(rc(), "out")
    assert not report.mid_band_given
    assert report.mid_band == pytest.approx(POLE / analysis.MID_BAND_BELOW_POLE, rel=1e-9)


@pytest.mark.parametrize("weight, below", [(analysis.DC_WEIGHT * 1.01, "bias"), (analysis.DC_WEIGHT * 0.99, "out")])
def test_weight_at_dc_limit(weight, below):
    """The 1 us bias pole weighs e / ((1 + e) (1 - to / tb)) at DC; just above the limit the mid-band
    goes a hundred times below it, just below the limit a hundred times below out's 100 ns pole."""
    share = weight * 0.9
    report = biased(share / (1 - share), mid_band=None)
    pole = {"bias": 1 / (2 * math.pi * 1e-6), "out": 1 / (2 * math.pi * 1e-7)}[below]
    assert report.mid_band == pytest.approx(pole / analysis.MID_BAND_BELOW_POLE, rel=1e-6)


def bypassed_source():
    """10/11 at DC: the source pole at 175 Hz, its zero at 15.9 Hz and 10 kohm with 1 pF at the drain."""
    return stage(source(), Device("gm", "g", ["out", "s", "in", "s"], None, {"gain": 1e-3}),
                 resistor("rs", "s", "0", 10e3), capacitor("cs", "s", "0", 1e-6),
                 resistor("rl", "out", "0", 10e3), capacitor("cl", "out", "0", 1e-12))


def test_default_steps_below_a_zero_near_the_pole():
    """At 1.75 Hz the zero at 15.9 Hz still gives a slope of 0.012, so the mid-band moves a decade down."""
    pole = (1 + 1e-3 * 10e3) / (2 * math.pi * 10e3 * 1e-6)
    report = analysis.analyse(bypassed_source(), "out")
    assert abs(analysis.slope(report.reduced, pole / analysis.MID_BAND_BELOW_POLE)) > analysis.FLATNESS
    assert report.mid_band == pytest.approx(pole / analysis.MID_BAND_BELOW_POLE / 10, rel=1e-6)
    assert report.mid_band_gain == pytest.approx(10 / 11, rel=1e-4)


def lead(ratio):
    """R1 with C1 across it, then R2 to ground: a zero at 1 / (R1 C1) and a pole 1 / ratio above it."""
    return stage(source(), resistor("r1", "in", "out", 1e6), capacitor("c1", "in", "out", 1e-9),
                 resistor("r2", "out", "0", 1e6 * ratio / (1 - ratio)))


def test_response_not_flat_within_six_decades():
    """The pole lies eight decades above its zero, so no mid-band six decades below it is flat."""
    with pytest.raises(analysis.AnalysisError, match="not flat down to .* six decades below"):
        analysis.analyse(lead(1e-8), "out")


@pytest.mark.parametrize("scale, zero", [(0.99, True), (1.01, False)])
def test_zero_gain_at_dc_limit(scale, zero):
    """H(0) = ratio against parts of about 1 and 1 - ratio, so the DC gain is zero below 2e-9."""
    ratio = analysis.ZERO_GAIN * 2 * scale / (1 + analysis.ZERO_GAIN)
    message = "no gain at DC" if zero else "not flat down to"
    with pytest.raises(analysis.AnalysisError, match=message):
        analysis.analyse(lead(ratio), "out")


def test_ac_coupled_stage_needs_a_mid_band():
    coupled = stage(source(), capacitor("c1", "in", "out", 1e-9), resistor("r1", "out", "0", 1e3))
    with pytest.raises(analysis.AnalysisError, match=r"no gain at DC, so the mid-band frequency must be given"):
        analysis.analyse(coupled, "out")
    assert analysis.analyse(coupled, "out", mid_band=1e8).mid_band_gain == pytest.approx(1.0, rel=1e-4)


# large elements at the mid-band frequency

def coupled_through(farads):
    """A 1 ohm load behind a large coupling capacitor, read by a VCCS into 1 kohm and 1 pF."""
    return stage(source(), capacitor("cbig", "in", "a", farads), resistor("ra", "a", "0", 1.0),
                 Device("g1", "g", ["out", "0", "a", "0"], None, {"gain": 1e-3}),
                 resistor("rl", "out", "0", 1e3), capacitor("cl", "out", "0", 1e-12))


@pytest.mark.parametrize("scale, short", [(1.01, True), (0.99, False)])
def test_short_ratio_limit(scale, short):
    """1 ohm across cbig, so at 1 kHz it is a short from 1 / (2 pi 1k 1e-4 1) = 1.59 F."""
    farads = scale / (2 * math.pi * 1e3 * analysis.SHORT_RATIO * 1.0)
    if short:
        report = analysis.analyse(coupled_through(farads), "out", mid_band=1e3)
        assert report.across["cbig"] == pytest.approx(1.0, rel=1e-9)
        return
    with pytest.raises(analysis.AnalysisError, match="capacitor cbig .* no short .* too small for the stage's lowest pole"):
        analysis.analyse(coupled_through(farads), "out", mid_band=1e3)


def held_by(henry):
    """1 kohm and 1 pF on out, with a large inductor from out to ground."""
    return stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                 Device("lbig", "l", ["out", "0"], None, {"inductance": henry}))


@pytest.mark.parametrize("scale, open_", [(1.01, True), (0.99, False)])
def test_open_ratio_limit(scale, open_):
    """About 1 kohm across lbig at 1 kHz, so it is open from 1e4 times that over 2 pi 1k, 1.59 kH."""
    across = abs(1 / (1 / 1e3 + 2j * math.pi * 1e3 * 1e-12))
    henry = scale * analysis.OPEN_RATIO * across / (2 * math.pi * 1e3)
    if open_:
        report = analysis.analyse(held_by(henry), "out", mid_band=1e3)
        assert report.across["lbig"] == pytest.approx(across, rel=1e-9)
        return
    with pytest.raises(analysis.AnalysisError, match="inductor lbig .* not open .* too small for the stage's lowest pole"):
        analysis.analyse(held_by(henry), "out", mid_band=1e3)


def test_altered_capacitance_for_the_reference():
    """The AC reference gives cbig 1e-6 of the 1 ohm across it at 1 kHz: 1 / (2 pi 1k 1e-6) = 159.2 F."""
    network = coupled_through(10.0)
    report = analysis.analyse(network, "out", mid_band=1e3)
    altered = check.altered_capacitors(network, report.mid_band)
    assert altered == {"cbig": pytest.approx(1 / (2 * math.pi * 1e3 * check.ALTERED), rel=1e-9)}
