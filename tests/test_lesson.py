"""The stage of "Poles, zeros and the Miller effect" at the lesson's bias, and `intoc lesson`."""

import json
import math
import os
import subprocess
import sys

import pytest

from intoc import analysis, cli, lesson, netlist, ngspice, oppoint
from stagetools import ROOT, gate_capacitance

AGAINST_NGSPICE = 0.02
KIT = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
RSIG, RD, CF, CL = 100e3, 36e3, 20e-15, 50e-15

# the lesson's own reading of its stage ("Why a capacitor across a gain looks larger")
LESSON_CGS, LESSON_CGD = 1.91e-15, 0.49e-15
LESSON_CIN = 172.3e-15          # gate capacitance at full gain, measured at 100 kHz
LESSON_ESTIMATE = 8.45e6        # 1/(2 pi) over 17.2 ns at the gate plus 1.6 ns at the output


@pytest.fixture(scope="module")
def kept(tmp_path_factory):
    return tmp_path_factory.mktemp("lesson")


@pytest.fixture(scope="module")
def result(kept):
    return lesson.run(kept)


@pytest.fixture(scope="module")
def point(result, kept):
    """A second simulation: the operating point of the stage without its capacitor at the found VIN."""
    deck = netlist.parse(kept / "none.spice").deck()
    return oppoint.operating_point(deck, kept / "op")


@pytest.fixture(scope="module")
def gate(result, kept):
    """The gate capacitance at the found VIN with the drain held at v(out), stamped and from ngspice AC."""
    return gate_capacitance(result.bias.vin, result.bias.output, kept / "gate")


def transistor(point):
    return next(device for device in point.devices if device.kind == "m")


# the three cases

@pytest.mark.parametrize("name", [case.name for case in lesson.CASES])
def test_solved_bandwidth_against_ngspice(result, name):
    row = result.row(name)
    assert abs(row.intoc / row.ngspice - 1) <= AGAINST_NGSPICE, (
        f"capacitor {row.case.place}: intoc solves {row.intoc / 1e6:.4f} MHz, "
        f"ngspice AC gives {row.ngspice / 1e6:.4f} MHz")


def test_kept_decks_place_the_capacitor(result, kept):
    cards = {case.name: [line for line in (kept / f"{case.name}.spice").read_text().splitlines()
                         if line.startswith("cf ")] for case in lesson.CASES}
    assert cards == {"none": [], "ground": ["cf g 0 20f"], "drain": ["cf g out 20f"]}
    assert f"vin in 0 dc {result.bias.vin!r}" in (kept / "drain.spice").read_text()


def test_dominant_nodes(result):
    """Without the capacitor out (22.98 kohm, 50 fF, 1.15 ns) is slower than g (100 kohm and 6.0 fF,
    the gate-drain capacitance weighted by the gain, 0.60 ns). With 20 fF at the gate, to ground
    (2.6 ns) or across the gain, g is the slower node."""
    assert [result.row(case.name).report.dominant_node for case in lesson.CASES] == ["out", "g", "g"]


def test_time_constant_estimate_against_the_lesson(result, point):
    """The lesson adds 100 kohm times its measured 172.3 fF at the gate and RD||ro times 70 fF at the
    output, 18.8 ns or 8.45 MHz. intoc's sum holds every capacitance of the network."""
    device = transistor(point)
    load = 1 / (1 / RD + device.values["gds"])
    hand = 1 / (2 * math.pi * (RSIG * LESSON_CIN + load * (CF + CL)))
    assert hand == pytest.approx(LESSON_ESTIMATE, rel=2e-3)
    estimate = result.row("drain").report.time_constant_estimate
    assert estimate == pytest.approx(hand, rel=0.01), f"{estimate / 1e6:.4f} MHz against {hand / 1e6:.4f} MHz"


def test_miller_estimate_by_hand(result, gate):
    """1/(2 pi Rsig (Cgate + CF (1 + A))), Cgate measured with the drain held.

    intoc's multiplier bridges only CF. The transistor's own gate-drain capacitance (0.49 fF) sits on
    its internal drain node, 34 ohm inside out, so it is not multiplied. The lesson's Cin of 172.3 fF
    multiplies it, and its 1/(2 pi Rsig Cin) of 9.237 MHz lies 2.1% below intoc's Miller estimate.
    """
    report = result.row("drain").report
    stamped, _ = gate
    hand = 1 / (2 * math.pi * RSIG * (stamped + CF * (1 + report.miller_gain)))
    assert report.miller_estimate == pytest.approx(hand, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: intoc multiplies only the capacitance from g to out, and the "
                   "kit's gate-drain capacitance sits behind the 34 ohm drain resistor (9.433 against 9.237 MHz)")
def test_miller_estimate_against_the_lesson(result):
    """The lesson's Miller estimate multiplies the transistor's own Cgd too: 1/(2 pi 100k 172.3f) = 9.237 MHz."""
    report = result.row("drain").report
    lesson = 1 / (2 * math.pi * RSIG * LESSON_CIN)
    assert report.miller_estimate == pytest.approx(lesson, rel=0.01)


def test_lesson_grid_gives_its_own_digits(result, tmp_path):
    """The lesson's run swept 50 points a decade and read where |v(out)| falls to 1/sqrt(2) of its
    10 kHz value. The same on ngspice 45 at the found VIN gives its 8.505044 and 51.19281 MHz
    ("The dominant pole sets the unity-gain frequency") and 98.86 MHz, so the 0.01% between them and
    the bisected figures of `intoc lesson` is the grid's interpolation."""
    stage = ("r{0} in g{0} 100k\nrd{0} vdd o{0} 36k\nxm{0} o{0} g{0} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
             "cl{0} o{0} 0 50f\n")
    deck = (f"* three copies of the lesson's stage\n.lib {KIT} tt\nvdd vdd 0 1.8\n"
            f"vin in 0 dc {result.bias.vin!r} ac 1\n" + "".join(stage.format(name) for name in "abc")
            + "cfb gb ob 20f\ncfc gc 0 20f\n")
    commands = ["ac dec 50 10k 10G"]
    for name in "abc":
        commands += [f"let m{name} = mag(v(o{name}))", f"meas ac a0{name} find m{name} at=10k",
                     f"let h{name} = a0{name} / sqrt(2)", f"meas ac f3{name} when m{name}=h{name}"]
    figures = ngspice.figures(ngspice.run(deck + ngspice.control(*commands), tmp_path))
    assert figures["f3b"] == pytest.approx(8.505044e6, rel=1e-5)
    assert figures["f3c"] == pytest.approx(5.119281e7, rel=1e-5)
    assert figures["f3a"] == pytest.approx(98.86e6, rel=1e-4)
    assert result.row("drain").ngspice == pytest.approx(figures["f3b"], rel=5e-4)


# bias and gain

def test_output_at_the_found_bias(result, point):
    """A second `op` at the found VIN puts out within 1 mV of 0.9 V."""
    assert point.voltages["g"] == pytest.approx(result.bias.vin, abs=1e-9)
    assert abs(point.voltages["out"] - 0.9) <= 1e-3, f"v(out) {point.voltages['out']:.6f} V"
    assert point.voltages["out"] == pytest.approx(result.bias.output, abs=1e-6)


def test_found_bias_against_the_lesson(result):
    """The lesson found 0.7815 V on ngspice 42, and ngspice 45 gives 0.7815163 V with the same kit,
    the value that the lesson prints in its section "Try it". The two can differ because a change in
    ngspice's BSIM4 code or its defaults moves the operating point of the same model, so we hold 20 mV.
    That still catches a sweep measured on the wrong node (v(g) = 0.9 V is 118 mV away)."""
    assert abs(result.bias.vin - lesson.LESSON_BIAS["vin"]) <= 20e-3, f"VIN {result.bias.vin:.7f} V"
    assert result.bias.gm == pytest.approx(lesson.LESSON_BIAS["gm"], rel=0.02)
    assert result.bias.ro == pytest.approx(lesson.LESSON_BIAS["ro"], rel=0.02)


def test_gain_against_hand_calculation(result, point):
    """gm (RD || ro) from the operating point: 7.380 against 7.315, 0.9% high, because the kit puts
    rsh nrs (34 ohm) in the source. With it and rsh nrd in the drain, the degenerated stage's gain
    gm ro RD / (ro + RD + rd + rs + (gm + gmbs) ro rs) lands within 0.05%."""
    ngspice_gain, intoc_gain = result.gain
    values = transistor(point).values
    gm, gmbs, ro = values["gm"], values["gmbs"], 1 / values["gds"]
    simple = gm * RD * ro / (RD + ro)
    rs, rd = values["rsh"] * values["nrs"], values["rsh"] * values["nrd"]
    degenerated = gm * ro * RD / (ro + RD + rd + rs + (gm + gmbs) * ro * rs)
    for gain in (intoc_gain, ngspice_gain):
        assert gain == pytest.approx(simple, rel=0.01)
        assert gain == pytest.approx(degenerated, rel=5e-4)
    assert intoc_gain == pytest.approx(ngspice_gain, rel=1e-4)


# gate capacitance

def test_gate_capacitance_at_the_lesson_bias(gate):
    """Gate at the found VIN, drain at 0.9 V: 2.401 fF from intoc's network and from ngspice AC, which
    is the lesson's Cgs + Cgd (1.91 + 0.49 fF). The 2.14 fF quoted in review does not hold here
    either (2.358 fF at 0.75 V, see doc/intoc.md)."""
    stamped, measured = gate
    assert stamped == pytest.approx(measured, rel=2e-3)
    assert stamped == pytest.approx(LESSON_CGS + LESSON_CGD, rel=0.01)
    assert abs(stamped / 2.14e-15 - 1) > 0.05


# the command line

def test_lesson_command(result, capsys):
    assert cli.main(["lesson"]) == 0
    printed = capsys.readouterr().out
    rows = [line.replace("gate to ", "gate_to_").split() for line in printed.splitlines()
            if line.startswith(("absent ", "gate to ground ", "gate to drain "))]
    assert [row[:2] for row in rows] == [["absent", "98.9"], ["gate_to_ground", "51.2"], ["gate_to_drain", "8.51"]]
    for row, case in zip(rows, lesson.CASES):
        assert float(row[2]) == pytest.approx(result.row(case.name).ngspice / 1e6, abs=1e-4)
        assert float(row[4]) == pytest.approx(result.row(case.name).intoc / 1e6, abs=1e-4)
    bias = {line[:28].strip(): line[28:].split() for line in printed.splitlines()[3:10]}
    assert bias["VIN (V)"][:2] == ["0.7815", f"{result.bias.vin:.7f}"]
    assert [bias[name][0] for name in ("gm (uS)", "ro (kohm)", "gain g to out, ngspice AC")] == [
        "322.8", "62.64", "7.315"]


def test_lesson_command_json(result, monkeypatch, capsys):
    monkeypatch.setattr(lesson, "run", lambda folder=None: result)
    assert cli.main(["lesson", "--json"]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert [case["lesson"] for case in printed["cases"]] == [98.9e6, 51.2e6, 8.51e6]
    assert [case["intoc"] for case in printed["cases"]] == [row.intoc for row in result.rows]
    assert printed["bias"]["ngspice"]["vin"] == result.bias.vin


def test_lesson_command_without_the_kit(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    finished = subprocess.run([sys.executable, "-m", "intoc", "lesson"], cwd=ROOT, capture_output=True,
                              text=True, env=dict(os.environ, PDK_ROOT=str(empty)), timeout=300)
    assert finished.returncode == 2, finished.stdout + finished.stderr
    assert finished.stdout == ""
    assert finished.stderr.startswith("intoc: error: ") and "sky130.lib.spice not found" in finished.stderr


@pytest.mark.parametrize("change, message", [
    (("w=2 l=0.15", "w=0.25 l=0.15"), "could not find a valid modelname"),
    (("vdd vdd 0 1.8", "vdd vdd 0 0.8"), "meas dc coarse when v(out)=0.9 failed"),
    (("cf g out 20f\n", ""), "exactly one cf card"),
])
def test_lesson_command_on_a_deck_it_cannot_run(change, message, tmp_path, monkeypatch, capsys):
    deck = tmp_path / "stage.spice"
    text = lesson.STAGE.read_text()
    assert change[0] in text
    deck.write_text(text.replace(*change))
    monkeypatch.setattr(lesson, "STAGE", deck)
    assert cli.main(["lesson"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("intoc: error: ") and message in printed.err


# the bias reader and the deck

@pytest.mark.parametrize("offset, accepted", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True),
                                              (-1.01e-3, False)])
def test_bias_limit_either_side(offset, accepted):
    if accepted:
        lesson.settled(0.9 + offset)
    else:
        with pytest.raises(analysis.AnalysisError, match="more than 1 mV"):
            lesson.settled(0.9 + offset)


BIAS_OUTPUT = ("** ngspice-45\ncoarse = 7.815161e-01\nvbias = 7.815163e-01\nv(out) = 8.999997812181e-01\n"
               f"@{lesson.DEVICE}[gm] = 3.228319902284e-04\n@{lesson.DEVICE}[gds] = 1.596396229636e-05\n")


def test_read_bias():
    bias = lesson.read_bias(BIAS_OUTPUT)
    assert (bias.vin, bias.version) == (0.7815163, "45")
    assert bias.ro == pytest.approx(62641.09, rel=1e-6)


@pytest.mark.parametrize("cut, message", [("vbias = 7.815163e-01\n", "printed no vbias"),
                                          ("v(out) = 8.999997812181e-01\n", r"printed no v\(out\)"),
                                          ("** ngspice-45\n", "no ngspice version")])
def test_read_bias_refuses_a_cut_output(cut, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        lesson.read_bias(BIAS_OUTPUT.replace(cut, ""))


def test_read_bias_refuses_a_garbled_figure():
    with pytest.raises(ngspice.NgspiceError, match="printed no vbias"):
        lesson.read_bias(BIAS_OUTPUT.replace("vbias = 7.815163e-01", "vbias = 7.81x5163e-01"))


def test_read_bias_refuses_an_output_off_target():
    with pytest.raises(analysis.AnalysisError, match="v\\(out\\) is 0.95"):
        lesson.read_bias(BIAS_OUTPUT.replace("v(out) = 8.999997812181e-01", "v(out) = 9.5e-01"))


def test_case_deck_refuses_two_capacitors():
    text = lesson.STAGE.read_text().replace("cf g out 20f\n", "cf g out 20f\ncf g 0 20f\n")
    with pytest.raises(netlist.NetlistError, match="exactly one cf card, it has 2"):
        lesson.case_deck(text, "drain")


def test_case_deck_puts_the_kit_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert f".lib {tmp_path}/nokit/sky130A/libs.tech/combined/sky130.lib.spice tt" in lesson.case_deck(
        lesson.STAGE.read_text(), "none")


@pytest.mark.parametrize("value, figure, sign", [(8.6e6, 8.51e6, 1), (8.4e6, 8.51e6, -1)])
def test_error_in_either_order(value, figure, sign):
    assert math.copysign(1, lesson.error(value, figure)) == sign
    assert abs(lesson.error(value, figure)) == pytest.approx(abs(value - figure) / figure)


def test_error_refuses_a_lesson_figure_of_zero():
    with pytest.raises(analysis.AnalysisError):
        lesson.error(1.0, 0.0)
