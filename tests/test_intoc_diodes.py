"""Junction diodes: D cards with their own model and the kit's diode, against ngspice AC and by hand."""

import json
import math
import subprocess
import sys

import pytest

from intoc import network, oppoint
from stagetools import ROOT, STAGES, analysed, header

# ngspice's constants (const.h), at 27 C
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE
GMIN = 1e-12
HAND = 1e-6
# ngspice ends Newton's method once the node voltages move by less than 1e-3 of themselves, and
# the kit case leaves its forward junction at 9.953 uA of the 10 uA bias
BIAS = 1e-2


def analyse_json(name):
    arguments, _ = header(STAGES / name)
    command = [sys.executable, "-m", "intoc", "analyse", str(STAGES / name), *arguments, "--json"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    return json.loads(result.stdout)


def device(report, name):
    return next(entry for entry in report.devices if entry.name == name)


def reverse_capacitance(zero_bias, volts, potential, grading):
    return zero_bias / (1 + volts / potential) ** grading


def test_diode_card_against_ngspice_and_hand():
    """A forward diode of area 2, m=2 and 80 ohm series resistance, biased at 50 uA, with a
    reverse-biased junction of m=2 from out to -3 V."""
    figures = analyse_json("diode_load.spice")
    assert figures["agreement"]["verdict"] == "match"

    report = analysed("diode_load.spice")
    forward, junction = device(report, "df"), device(report, "dj")
    assert forward.values["id"] == pytest.approx(50e-6, rel=BIAS)
    saturation = 1e-14 * 2 * 2
    conductance = (forward.values["id"] + saturation) / (1.2 * THERMAL_VOLTAGE) + GMIN
    assert forward.values["gd"] == pytest.approx(conductance, rel=HAND)
    assert forward.values["cd"] == pytest.approx(5e-9 * conductance, rel=HAND)

    reverse = report.voltages["out"] - report.voltages["neg"]
    assert reverse == pytest.approx(3.65, abs=0.05)
    assert junction.values["cd"] == pytest.approx(reverse_capacitance(2 * 5e-12, reverse, 0.8, 0.5), rel=HAND)
    assert junction.values["gd"] == pytest.approx(GMIN, rel=1e-2)

    # the junction sits behind rs/(area m) = 20 ohm, which the DC gain carries
    assert {"df#anode", "out"} <= {node["node"] for node in figures["nodes"]}
    forward_path = 20.0 + 1 / forward.values["gd"]
    dc_gain = 1 / (1 / forward_path + junction.values["gd"])
    assert abs(figures["dc_gain"]) == pytest.approx(dc_gain, rel=HAND)


def test_kit_diode_against_ngspice_and_hand():
    """sky130_fd_pr__diode_pw2nd_05v5 forward at 10 uA (4 um2) and reversed from out to -1.2 V
    (400 um2, 80 um), its series resistance of 9.81e-10 ohm um2 over the area left out."""
    figures = analyse_json("kit_diode_load.spice")
    assert figures["agreement"]["verdict"] == "match"
    assert not any("#" in node["node"] for node in figures["nodes"])

    report = analysed("kit_diode_load.spice")
    forward = device(report, "d.xdf.dsky130_fd_pr__diode_pw2nd_05v5")
    junction = device(report, "d.xdj.dsky130_fd_pr__diode_pw2nd_05v5")
    assert forward.values["area"] == 4 and junction.values["area"] == 400

    # the kit's ndiode: n 1.2928, a knee current ik of 1300 A/um2, and a saturation current
    # below 1e-13 A at these areas
    current = forward.values["id"]
    assert current == pytest.approx(10e-6, rel=BIAS)
    knee = math.sqrt(current / (1300 * 4))
    conductance = current * (1 + knee / 2) / (1 + knee) / (1.2928 * THERMAL_VOLTAGE) + GMIN
    assert forward.values["gd"] == pytest.approx(conductance, rel=HAND)

    # at tt and 27 C: cj 1.35e-15 F/um2, mj 0.44, pb 0.729, cjsw 3.6001e-17 F/um, mjsw 0.0009, php 0.2
    reverse = report.voltages["out"] - report.voltages["neg"]
    capacitance = (reverse_capacitance(1.35e-15 * 400, reverse, 0.729, 0.44)
                   + reverse_capacitance(3.6001e-17 * 80, reverse, 0.2, 0.0009))
    assert junction.values["cd"] == pytest.approx(capacitance, rel=HAND)


# the series resistance

def diode(rs, area=1.0, m=1.0, temp=27.0, tnom=27.0, trs=0.0, trs2=0.0):
    values = {"gd": 1e-3, "cd": 1e-12, "id": 1e-5, "area": area, "m": m, "temp": temp,
              "rs": rs, "trs": trs, "trs2": trs2, "tnom": tnom}
    return oppoint.Device("d1", "d", ["a", "0"], values=values)


def test_series_resistance_scales_with_area_multiplier_and_temperature():
    assert network.diode_series_conductance(diode(80.0, area=2, m=2)) == pytest.approx(1 / 20.0)
    heated = diode(10.0, temp=50.0, tnom=20.0, trs=0.01, trs2=1e-4)
    assert network.diode_series_conductance(heated) == pytest.approx(1 / (10.0 * (1 + 0.3 + 0.09)))
    assert network.diode_series_conductance(diode(0.0)) == 0.0


@pytest.mark.parametrize("scale, kept", [(0.999, False), (1.001, True)])
def test_series_resistance_limit(scale, kept):
    limit = network.DIODE_SERIES_RESISTANCE
    conductance = network.diode_series_conductance(diode(scale * limit * 3, area=3))
    assert (conductance > 0) == kept


@pytest.mark.parametrize("rs, nodes", [(20.0, ["a", "d1#anode"]), (1e-11, ["a"])])
def test_series_resistance_puts_the_junction_behind_the_anode(rs, nodes):
    source = oppoint.Device("v1", "v", ["a", "0"], values={})
    point = oppoint.OperatingPoint([source, diode(rs)], {"a": 0.7})
    stage = network.build(point, "v1")
    assert stage.nodes == nodes
    junction = stage.index(nodes[-1])
    assert stage.G[junction, junction] == pytest.approx(1e-3 + (1 / rs if len(nodes) == 2 else 0.0))
    assert stage.C[junction, junction] == pytest.approx(1e-12)


class Canned:
    """A session that answers the listing and the op step with fixed text."""

    def __init__(self, printed):
        self.printed = printed

    def attempt(self, command):
        return "\tdiode probe\n\n     1 : diode probe\n     2 : v1 a 0 1\n     3 : d1 a 0 dmod\n     5 : .end\n", None

    def run(self, *commands):
        return self.printed


PRINTED = ("a = 7.0e-01\n@d1[gd] = 1.0e-03\n@d1[cd] = 1.0e-12\n@d1[id] = 1.0e-05\n@d1[area] = 1.0\n"
           "@d1[m] = 1.0\n@d1[temp] = 27.0\nintoc_model d1\n Diode models (Junction Diode model)\n"
           "      model                  dmod\n\n         rs                    10\n        trs                     0\n"
           "       trs2                     0\n       tnom                    27\n")


def test_model_values_read_from_showmod():
    point = oppoint.solve(Canned(PRINTED))
    assert {key: point.devices[1].values[key] for key in ("rs", "trs", "trs2", "tnom")} == {
        "rs": 10.0, "trs": 0.0, "trs2": 0.0, "tnom": 27.0}


@pytest.mark.parametrize("printed", [PRINTED.replace("         rs                    10\n", ""),
                                     PRINTED.replace("rs                    10", "rs                    ??"),
                                     PRINTED.replace("intoc_model d1\n", "")],
                         ids=["missing", "garbled", "unmarked"])
def test_model_values_missing_or_garbled(printed):
    with pytest.raises(oppoint.OperatingPointError, match="printed no model rs for d1"):
        oppoint.solve(Canned(printed))


# the listing's title

@pytest.mark.parametrize("listed, names", [
    ("\tdiode load\n\n     1 : diode load\n     3 : v1 a 0 1\n     4 : .end\n", ["v1"]),
    ("\t* diode load\n\n     1 : r2 a 0 1k\n     3 : v1 a 0 1\n     4 : .end\n", ["r2", "v1"]),
], ids=["title", "comment_title"])
def test_title_is_no_card(listed, names):
    assert [entry.name for entry in oppoint.read_listing(listed, None)] == names


def test_title_that_reads_like_a_diode(tmp_path):
    point = oppoint.operating_point("diode load\nv1 a 0 1\nr1 a 0 1k\n", tmp_path)
    assert [entry.name for entry in point.devices] == ["v1", "r1"]
