"""The colamp offset bench: sense and scale against an offset planted at the OTA's input."""

import math

import pytest

from benchtools import errors, figures, run_ngspice

OTA_LINE = "xota vref x out vbn vcp vcn vdd vss colamp_ota\n"


def offset(deck, folder):
    folder.mkdir()
    output = run_ngspice(deck, folder).stdout
    assert not errors(output)
    values = figures(output)
    assert set(values) == {"vos_mv"}
    return values["vos_mv"]


def planted(deck, millivolts):
    """The deck with a source in series with the OTA's vref input."""
    assert deck.count(OTA_LINE) == 1
    return deck.replace(OTA_LINE, OTA_LINE.replace("xota vref", "xota vplanted")
                        + f"Vplanted vplanted vref {millivolts}m\n")


def test_offset_bench_at_tt(netlists, tmp_path):
    value = offset(netlists["offset"], tmp_path / "nominal")
    assert math.isfinite(value) and abs(value) < 1


@pytest.mark.parametrize("millivolts", [5, -5])
def test_planted_offset_reaches_the_figure(netlists, tmp_path, millivolts):
    nominal = offset(netlists["offset"], tmp_path / "nominal")
    shifted = offset(planted(netlists["offset"], millivolts), tmp_path / "planted")
    assert shifted - nominal == pytest.approx(millivolts, abs=0.05)
