"""Reading, flattening and deck writing of intoc.netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from intoc.netlist import NetlistError, parse, parse_text, si_value
from intoc.ngspice import pdk_root

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
PDK_ROOT = pdk_root()
KIT_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LISTING = re.compile(r"^\s*\d+ : (\S+)(.*)$")


def ngspice(deck, folder, kit=False):
    if kit:
        shutil.copy(KIT_LIBRARY.parent / "spinit", folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def listed_devices(output):
    """Device name and words of every `listing e` line, in ngspice's order."""
    devices = []
    for line in output.splitlines():
        match = LISTING.match(line)
        if match and match.group(1)[0] in "rclgevimx":
            devices.append((match.group(1), match.group(2).split()))
    return devices


def raises(text, *culprits):
    with pytest.raises(NetlistError) as caught:
        parse_text(text, CASES)
    message = str(caught.value)
    assert "\n" not in message
    for culprit in culprits:
        assert culprit in message
    return message


# reading

def test_continuation_and_comments():
    netlist = parse(CASES / "continuation.spice")
    assert netlist.title == "continuation lines and comments"
    assert [element.name for element in netlist.elements()] == ["r1", "c1", "v1"]
    assert netlist.element("R1").nodes == ["in", "mid"] and netlist.element("r1").value == "10k"
    assert netlist.element("v1").value == "1" and netlist.element("v1").params == {"ac": "1"}
    assert netlist.element("c1").source.endswith("continuation.spice:7")


def test_include_is_relative_to_its_own_file():
    netlist = parse(CASES / "include_top.spice")
    assert {element.name: element.nodes for element in netlist.elements()} == {
        "r1": ["top", "mid"], "r2": ["mid", "0"], "v1": ["top", "0"]}
    assert netlist.element("r2").source.endswith(os.path.join("parts", "load.spice") + ":1")


def test_user_library_section():
    netlist = parse(CASES / "userlib_top.spice")
    assert netlist.element("r1").value == "4k" and netlist.element("c1").value == "1p"
    assert netlist.kit_libraries == [] and ".lib" not in netlist.deck()


def test_params_in_order_with_expressions():
    netlist = parse_text("params\n.param a=1 b = {a*2}\n.param c='b + 1'\nr1 x 0 {c}\n", CASES)
    assert netlist.params == [("a", "1"), ("b", "{a*2}"), ("c", "'b + 1'")]
    assert netlist.element("r1").value == "{c}"


def test_si_value_suffixes():
    cases = {"100": 100, "10k": 1e4, "2.14f": 2.14e-15, "1meg": 1e6, "1MEG": 1e6, "3t": 3e12,
             "2g": 2e9, "1m": 1e-3, "1u": 1e-6, "5n": 5e-9, "2p": 2e-12, "1a": 1e-18,
             "1mil": 25.4e-6, "10pF": 1e-11, "-1.5e3k": -1.5e6, ".5": 0.5}
    for text, value in cases.items():
        assert si_value(text) == pytest.approx(value, rel=1e-12), text


@pytest.mark.parametrize("garbage", ["", "abc", "k1", "1.2.3", "{a}", "1k-2"])
def test_si_value_rejects_garbage(garbage):
    with pytest.raises(NetlistError):
        si_value(garbage)


# flattening

def test_two_level_names_match_ngspice(tmp_path):
    elements = parse(CASES / "two_level.spice").elements()
    devices = listed_devices(ngspice((CASES / "two_level.spice").read_text(), tmp_path))
    assert [element.name for element in elements] == [name for name, _ in devices]
    for element, (_, words) in zip(elements, devices):
        assert element.nodes == words[:len(element.nodes)], element.name


def test_flat_nodes():
    netlist = parse(CASES / "two_level.spice")
    assert {"x1.x2.n1", "x1.mid", "x3.mid", "vcc", "out"} <= netlist.nodes()
    assert "0" not in netlist.nodes() and "gnd" not in netlist.nodes()
    assert netlist.element("e.x1.x2.e1").nodes == ["x1.x2.n3", "0", "in", "x1.mid"]


def test_kit_cell_is_kept_whole():
    netlist = parse_text(f"kit\n.lib {KIT_LIBRARY} tt\nxm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n",
                         CASES)
    element = netlist.element("xm1")
    assert (element.kind, element.model, element.nodes) == ("x", "sky130_fd_pr__nfet_01v8", ["d", "g", "0", "0"])
    assert element.params == {"w": "2", "l": "0.15"}
    assert netlist.kit_libraries == [(KIT_LIBRARY.resolve(), "tt")]
    assert f".lib {KIT_LIBRARY.resolve()} tt" in netlist.deck()


def test_kit_cell_inside_subcircuit_matches_ngspice(tmp_path):
    text = (f"kit cell in a subcircuit\n.lib {KIT_LIBRARY} tt\n.subckt pair d g\n"
            "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\nx1 d g pair\n"
            "vd d 0 1\nvg g 0 1\n")
    assert [element.name for element in parse_text(text, CASES).elements()] == ["x1.xm1", "vd", "vg"]
    output = ngspice(text + ".control\nset num_threads=1\nop\nlisting e\n.endc\n.end\n", tmp_path, kit=True)
    assert "m.x1.xm1.msky130_fd_pr__nfet_01v8" in [name for name, _ in listed_devices(output)]


# deck

def test_deck_series_resistance_and_load(tmp_path):
    netlist = parse_text("divider\nv1 in 0 dc 1\nr1 in 0 1k\n.op\n.control\nop\n.endc\n", CASES)
    deck = netlist.deck(series_resistance=("V1", 1e3), load=("in", 1e-12),
                        extra_cards=[".control", "set num_threads=1", "op",
                                     "print v(in) @c_intoc_load[capacitance]", ".endc", ".end"])
    assert "r_intoc_source intoc_source in 1000" in deck and "c_intoc_load in 0 1e-12" in deck
    assert deck.count(".control") == 1 and ".op" not in deck
    output = ngspice(deck, tmp_path)
    assert float(re.search(r"v\(in\) = (\S+)", output).group(1)) == pytest.approx(0.5)
    assert float(re.search(r"capacitance\] = (\S+)", output).group(1)) == pytest.approx(1e-12)


def test_deck_rejects_bad_edits():
    netlist = parse_text("divider\nv1 in 0 1\nr1 in 0 1k\n", CASES)
    with pytest.raises(NetlistError, match="r1"):
        netlist.deck(series_resistance=("r1", 1e3))
    with pytest.raises(NetlistError, match="nowhere"):
        netlist.deck(load=("nowhere", 1e-12))


# errors

def test_garbled_cards():
    raises("t\nr0 a b 1k\nr1 a\n", "<text>:3:", "r1")
    raises("t\nr1 a b {2*x\n", "<text>:2:", "r1", "{")
    raises("t\nc1 a b\n", "<text>:2:", "c1", "no value")


def test_unknown_element():
    message = raises("t\nr1 c 0 1k\nq1 c b e npn\n", "<text>:3:", "q1")
    assert "R, C, L, G, E, V, I, M and X" in message


def test_missing_include():
    raises("t\nr1 a 0 1k\n.include parts/nothere.spice\n", "<text>:3:", "parts/nothere.spice")
    raises("t\n.lib nokit.lib tt\n", "<text>:2:", "nokit.lib")


def test_undefined_subcircuit_without_kit():
    raises("t\nv1 a 0 1\nx1 a 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n", "<text>:3:", "sky130_fd_pr__nfet_01v8")


def test_wrong_node_count():
    raises("t\n.subckt pair a b\nr1 a b 1k\n.ends\nx1 n1 n2 n3 pair\n", "<text>:5:", "x1", "pair")


def test_unclosed_subcircuit():
    raises("t\n.subckt pair a b\nr1 a b 1k\n", "<text>:2:", "pair")
    raises("t\nr1 a b 1k\n.ends\n", "<text>:3:", ".ends")


def test_unknown_dot_card():
    raises("t\nr1 a 0 1k\n.step param r 1 2 1\n", "<text>:3:", ".step")


def test_poly_source():
    raises("t\nv1 c 0 1\ne1 a 0 poly(1) c 0 0 2\n", "<text>:3:", "e1", "POLY")
    raises("t\nv1 c 0 1\ng1 a 0 value={v(c)*2}\n", "<text>:3:", "g1", "VALUE")


# diodes

def test_diode_cards():
    netlist = parse_text("t\nv1 a 0 1\nd1 a 0 dmod\nd2 a b dmod 2 off\nd3 b 0 dmod area=3 m=2\n.model dmod d\n", CASES)
    assert [(element.kind, element.nodes, element.model) for element in netlist.elements()[1:]] == [
        ("d", ["a", "0"], "dmod"), ("d", ["a", "b"], "dmod"), ("d", ["b", "0"], "dmod")]
    assert netlist.element("d2").params == {"area": "2"}
    assert netlist.element("d3").params == {"area": "3", "m": "2"}


def test_garbled_diode_cards():
    raises("t\nd1 a 0\n", "<text>:2:", "d1", "model")
    raises("t\nd1 a 0 1k\n", "<text>:2:", "d1", "model")
    raises("t\nd1 a 0 dmod 2 area=3\n", "<text>:2:", "d1", "area")
    raises("t\nd1 a 0 dmod 2 3\n", "<text>:2:", "d1", "3")


# m= on subcircuit instances

HALF = "t\n.param mm=2 one=1\n.subckt half g d vdd vss\nrd vdd d 36k\ncl d vss 50f\n.ends\nvdd vdd 0 1.8\n"


@pytest.mark.parametrize("multiplier", ["2", "1.000001", "{mm}", "'mm'", "{one+1}", "0.5"])
def test_multiplier_on_own_subcircuit_is_refused(multiplier):
    message = raises(HALF + f"xa g out vdd 0 half m={multiplier}\n", "<text>:8:", f"m={multiplier} on xa", "half")
    assert "kit" in message


@pytest.mark.parametrize("multiplier", ["1", "1.0", "{one}", "{mm/2}", "'mm - one'", "{sqrt(mm*2)/2}"])
def test_multiplier_of_one_is_accepted(multiplier):
    netlist = parse_text(HALF + f"xa g out vdd 0 half m={multiplier}\n", CASES)
    assert [element.name for element in netlist.elements()] == ["vdd", "r.xa.rd", "c.xa.cl"]


@pytest.mark.parametrize("multiplier, reason", [("{nothere}", "nothere"), ("{foo(2)}", "foo"),
                                                ("{1/0}", "zero"), ("{mm*}", "ends early"),
                                                ("{(0-2)^0.5}", "not real")])
def test_multiplier_that_cannot_be_evaluated_is_refused(multiplier, reason):
    raises(HALF + f"xa g out vdd 0 half m={multiplier}\n", "<text>:8:", "xa", "cannot be evaluated", reason)


def test_multiplier_from_enclosing_subcircuit():
    outer = ".subckt outer d vss n=1\nxi d vss d vss half m={n}\n.ends\n"
    raises(HALF + outer + "xo vdd 0 outer n=2\n", "<text>:9:", "m={n} on xo.xi")
    names = [element.name for element in parse_text(HALF + outer + "xo vdd 0 outer\n", CASES).elements()]
    assert names == ["vdd", "r.xo.xi.rd", "c.xo.xi.cl"]


def test_multiplier_on_kit_device_is_accepted():
    """xschem writes mult= and m= on every kit device, and ngspice applies them to the device."""
    netlist = parse_text(f"kit\n.lib {KIT_LIBRARY} tt\n.subckt tail d g\n"
                         "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=15 m=15\n.ends\n"
                         "x1 d g tail\nxm2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2\n", CASES)
    assert netlist.element("x1.xm1").params == {"w": "2", "l": "0.15", "mult": "15", "m": "15"}
    assert netlist.element("xm2").params["m"] == "2"


def test_diode_in_subcircuit_matches_ngspice(tmp_path):
    text = ("* diode in a subcircuit\n.subckt clamp a\nd1 a 0 dmod area=2\nr1 a 0 1k\n.ends\n"
            "v1 in 0 1\nr2 in out 1k\nx1 out clamp\n.model dmod d is=1e-14\n")
    elements = parse_text(text, CASES).elements()
    output = ngspice(text + ".control\nset num_threads=1\nop\nlisting e\n.endc\n.end\n", tmp_path)
    listed = [(match.group(1), match.group(2).split()) for match in map(LISTING.match, output.splitlines())
              if match and match.group(1)[0] in "rvd"]
    assert [(element.name, element.nodes) for element in elements] == [(name, words[:2]) for name, words in listed]
