"""The ngspice AC reference of intoc.check."""

import math

import pytest

from intoc import check, ngspice
from intoc.netlist import parse, si_value
from intoc.ngspice import NgspiceError
from stagetools import STAGES

LOW_PASS = """* RC low-pass, 1 kohm and 1 nF
vin in 0 dc 0
r1 in out 1k
c1 out 0 1n
"""

DIVIDER = """* resistive divider
vin in 0 dc 0
r1 in out 1k
r2 out 0 1k
"""


@pytest.mark.parametrize("mid_band", [1e3, 10.0])
def test_low_pass_bandwidth(tmp_path, mid_band):
    """|H|^2 = 1 / (1 + (f / fc)^2) falls to half its mid-band value at fc sqrt(1 + 2 (f_mid / fc)^2)."""
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    exact = corner * math.sqrt(1 + 2 * (mid_band / corner) ** 2)
    result = check.reference(LOW_PASS, "vin", "out", ["vin"], mid_band, tmp_path)
    assert result["bandwidth"] == pytest.approx(exact, rel=2e-6)


def test_frequency_text(tmp_path):
    """9.99999999e6 sits just below a power of ten, where a mantissa of 10 would break the text."""
    values = [1234.56789, 9.99999999e6, 1e6, 0.1234567891, 159154.943]
    lines = ["op"]
    for index, value in enumerate(values):
        lines += [f"let value = {value!r}", *check.frequency_text("value"),
                  f"echo frequency{index} $frequency"]
    output = ngspice.run("* frequency text\nv1 a 0 1\nr1 a 0 1k\n" + ngspice.control(*lines), tmp_path)

    printed = dict(line.split(None, 1) for line in output.splitlines() if line.startswith("frequency"))
    for index, value in enumerate(values):
        assert float(printed[f"frequency{index}"]) == pytest.approx(value, rel=1e-8)


def test_flat_stage_has_no_bandwidth(tmp_path):
    result = check.reference(DIVIDER, "vin", "out", ["vin"], 1e3, tmp_path)
    assert result["mid_band_gain"] == pytest.approx(0.5)
    assert result["bandwidth"] is None


def test_control_gain(tmp_path):
    """The gain from base to collector leaves out the divider of the source resistance and rpi."""
    stage = parse(STAGES / "essay_stage.spice")
    params = dict(stage.params)
    numerator, denominator = params["gm"].strip("{}").split("/")
    gm = si_value(numerator) / si_value(denominator)
    ro, rl = si_value(params["ro"]), si_value(stage.element("rl").value)
    expected = gm * ro * rl / (ro + rl)

    deck = stage.deck(series_resistance=("vs", 1000.0))
    result = check.reference(deck, "vs", "c", ["vcc", "vs"], 1e3, tmp_path, control="b")
    assert result["control_gain"] == pytest.approx(expected, rel=1e-3)

    # vs drives its node with 1 V, so the mid-band gain is the gain from that node
    assert abs(result["control_gain"] / result["mid_band_gain"] - 1) > 0.1


def test_missing_vector(tmp_path):
    with pytest.raises(NgspiceError, match="nowhere"):
        check.reference(LOW_PASS, "vin", "nowhere", ["vin"], 1e3, tmp_path)


@pytest.mark.parametrize("circuit, commands, culprit", [
    pytest.param("d1 a 0 nodiode\n", ["op", "print v(a)"], "line 4", id="unknown_model"),
    pytest.param("", ["op", "let gain = mag(v(nowhere))", "print v(a)"], "nowhere", id="control_error"),
])
def test_error_line(tmp_path, circuit, commands, culprit):
    """The control error leaves ngspice's exit status at 0, so only the printed line gives it away."""
    deck = "* error line\nv1 a 0 1\nr1 a 0 1k\n" + circuit + ngspice.control(*commands)
    with pytest.raises(NgspiceError, match=culprit):
        ngspice.run(deck, tmp_path)
