"""The intoc command line on bad input, and one clean run."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from intoc import netlist, ngspice
from stagetools import ROOT, header

STAGES = Path("tests/cases/stages")
BAD = Path("tests/cases/bad")
STAGE = STAGES / "repeated_pole.spice"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def environment(tmp_path, **changes):
    """The caller's environment with temporary folders moved under tmp_path, where they can be seen."""
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    return dict(os.environ, TMPDIR=str(scratch), **changes)


def intoc(arguments, env, timeout=300):
    command = [sys.executable, "-m", "intoc", "analyse", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)


def tree(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*"))


def refused(tmp_path, *arguments, env=None, timeout=300):
    """Run a bad case with a plot asked for and return its one error line."""
    env = env or environment(tmp_path)
    before = tree(tmp_path)
    result = intoc([*arguments, "--plot", tmp_path / "stage.png"], env, timeout)

    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("intoc: error: "), result.stderr

    # no plot, no partial plot, no run folder left behind
    assert tree(tmp_path) == before
    return lines[0]


def strict_json(text):
    def refuse(constant):
        raise ValueError(f"{constant} is not JSON")
    return json.loads(text, parse_constant=refuse)


# bad decks

DECKS = [BAD / "one_node.spice", BAD / "unclosed_brace.spice", BAD / "unknown_element.spice",
         BAD / "narrow_nfet.spice", STAGES / "floating_no_capacitance.spice", STAGES / "no_dc_path.spice"]


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_bad_deck(tmp_path, deck):
    """Netlist errors carry file and line, and ngspice's errors its reason, in the expected message."""
    arguments, message = header(ROOT / deck)
    assert message in refused(tmp_path, deck, *arguments)


def test_missing_ngspice(tmp_path):
    programs = tmp_path / "bin"
    programs.mkdir()
    (programs / "python").symlink_to(sys.executable)
    line = refused(tmp_path, STAGE, "--input", "vin", "--output", "out",
                   env=environment(tmp_path, PATH=str(programs)))
    assert "ngspice" in line


# bad arguments

CASES = {
    "output": (["--input", "vin", "--output", "nowhere"], "nowhere"),
    "control": (["--input", "vin", "--output", "out", "--control", "nowhere"], "nowhere"),
    "input_resistor": (["--input", "r1", "--output", "out"], "r1"),
    "input_missing": (["--input", "vnowhere", "--output", "out"], "vnowhere"),
    "source_resistance_word": (["--input", "vin", "--output", "out", "--source-resistance", "abc"], "abc"),
    "load_word": (["--input", "vin", "--output", "out", "--load", "abc"], "abc"),
}


@pytest.mark.parametrize("arguments, culprit", [
    *[pytest.param(*case, id=name) for name, case in CASES.items()],
    pytest.param(["--input", "vin", "--output", "out", "--source-resistance", "10kk"], "10kk",
                 id="source_resistance_suffix"),
    pytest.param(["--input", "vin", "--output", "out", "--source-resistance=-1k"], "-1",
                 id="source_resistance_negative"),
    pytest.param(["--input", "vin", "--output", "out", "--load=-1n"], "-1n", id="load_negative"),
])
def test_bad_argument(tmp_path, arguments, culprit):
    assert culprit in refused(tmp_path, STAGE, *arguments)


def test_missing_netlist(tmp_path):
    assert "missing.spice" in refused(tmp_path, BAD / "missing.spice", "--input", "vin", "--output", "out")


@pytest.mark.parametrize("mid_band", ["0", "-1k"])
def test_bad_mid_band(tmp_path, mid_band):
    """A bad input is refused before any ngspice run, so a short timeout will do."""
    line = refused(tmp_path, STAGE, "--input", "vin", "--output", "out", f"--mid-band={mid_band}", timeout=15)
    assert "mid" in line


# clean runs

def test_plot_and_json(tmp_path):
    plot = tmp_path / "stage.png"
    arguments = [STAGE, "--input", "vin", "--output", "out", "--plot", plot, "--json"]
    result = intoc(arguments, environment(tmp_path))
    assert result.returncode == 0 and result.stderr == "", result.stderr

    assert plot.read_bytes().startswith(PNG_SIGNATURE)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["scratch", "stage.png"]
    assert not list((tmp_path / "scratch").glob("intoc-*"))

    report = json.loads(result.stdout)
    assert {"poles", "time_constant_sum", "bandwidth", "ngspice"} <= report.keys()
    assert len(report["poles"]) == 2
    assert report["time_constant_sum"] == pytest.approx(2e-6, rel=1e-6)
    assert report["bandwidth"] == pytest.approx(report["ngspice"]["bandwidth"], rel=1e-5)


def test_json_is_strict(tmp_path):
    """With a source resistance the default control node is the source node, which has no capacitance."""
    arguments = [STAGE, "--input", "vin", "--output", "out", "--source-resistance", "10k", "--json"]
    result = intoc(arguments, environment(tmp_path))
    assert result.returncode == 0, result.stderr
    strict_json(result.stdout)
    assert result.stderr == ""


# values that ngspice would misread

def test_value_typo(tmp_path):
    """2O0k with the letter O is 2 ohm to ngspice, so the parser names the card."""
    deck = BAD / "value_typo.spice"
    arguments, message = header(ROOT / deck)
    line = refused(tmp_path, deck, *arguments, timeout=15)
    assert message in line and "intoc-" not in line


VALUE_CARDS = {"r": "r1 in out {}\nc1 out 0 1n\n", "c": "r1 in out 1k\nc1 out 0 {}\n",
               "l": "r1 in out 1k\nc1 out 0 1n\nl1 out 0 {}\n"}


@pytest.mark.parametrize("kind, token, read, model", [
    ("r", "4k7", "4k", True), ("c", "1O0n", "1", True), ("l", "-1.5.3u", "-1.5", False),
    ("r", "2*rload", "2", False),
])
def test_garbled_number(kind, token, read, model):
    """A value that starts as a number is refused even where a .model has its name, because ngspice
    then reads the number and ignores the model."""
    text = "* garbled\n" + (f".model {token} {kind}\n" if model else "") + "vin in 0 dc 0\n"
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.parse_text(text + VALUE_CARDS[kind].format(token), ROOT / BAD)
    assert f"has the value {token.lower()}, which is not a number (ngspice would read {read})" in str(caught.value)


UNNAMED = "* bare name\nvin in 0 dc 0\nr1 in out rpoly l=10u w=1u\nc1 out 0 1n\n"
KIT = f".lib {ngspice.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"


def test_bare_name_without_a_definition():
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.parse_text(UNNAMED, ROOT / BAD)
    assert "<text>:3: r1 has the value rpoly, which is neither a number nor a .model or .param" in str(caught.value)


@pytest.mark.parametrize("definition", [".model rpoly r rsh=100", ".param rpoly=1k", KIT.strip()],
                         ids=["model", "param", "kit"])
def test_bare_name_with_a_definition(definition):
    """A kit can define the name in files that intoc does not read, so a kit deck is left to ngspice."""
    text = UNNAMED.replace("vin", f"{definition}\nvin", 1)
    assert netlist.parse_text(text, ROOT / BAD).element("r1").model == "rpoly"


def test_named_values(tmp_path):
    """A model and a bare parameter as values pass through intoc and ngspice, at 1k and 2k."""
    arguments, _ = header(ROOT / BAD / "named_values.spice")
    result = intoc([BAD / "named_values.spice", *arguments, "--json"], environment(tmp_path))
    assert result.returncode == 0, result.stderr
    report = strict_json(result.stdout)
    resistance = next(entry["resistance"] for entry in report["nodes"] if entry["node"] == "out")
    assert resistance == pytest.approx(1e3 * 2e3 / 3e3, rel=1e-9)


# the kit

def kit_root(tmp_path, spinit):
    """A PDK_ROOT under tmp_path that holds the stand-in kit library and, if asked, a spinit."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    shutil.copy(ROOT / BAD / "kit_root_library.spice", combined / "sky130.lib.spice")
    if spinit:
        (combined / "spinit").write_text("set ngbehavior=hsa\n")
    return tmp_path / "pdk"


def test_kit_library_missing(tmp_path):
    """A PDK_ROOT without the kit: the library card is named before ngspice runs."""
    (tmp_path / "pdk").mkdir()
    line = refused(tmp_path, BAD / "kit_root.spice", "--input", "vin", "--output", "out",
                   env=environment(tmp_path, PDK_ROOT=str(tmp_path / "pdk")), timeout=15)
    assert "kit_root.spice:3: .lib file $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice not found" in line


def test_kit_spinit_missing(tmp_path):
    """The library is there and its spinit is not: the spinit is named before ngspice runs."""
    root = kit_root(tmp_path, spinit=False)
    arguments, message = header(ROOT / BAD / "kit_root.spice")
    line = refused(tmp_path, BAD / "kit_root.spice", *arguments,
                   env=environment(tmp_path, PDK_ROOT=str(root)), timeout=15)
    spinit = root / "sky130A" / "libs.tech" / "combined" / "spinit"
    assert f"the kit's spinit {spinit} {message}" in line


def test_kit_library_outside_root(tmp_path):
    """The deck names the kit by a path that PDK_ROOT does not hold."""
    root = tmp_path / "pdk"
    root.mkdir()
    arguments, message = header(ROOT / BAD / "kit_outside_root.spice")
    line = refused(tmp_path, BAD / "kit_outside_root.spice", *arguments,
                   env=environment(tmp_path, PDK_ROOT=str(root)), timeout=15)
    assert message in line and str(root) in line


# the operating point

def test_no_convergence(tmp_path):
    """ngspice gives up after gmin and source stepping and the transient op, the same way each run."""
    deck = BAD / "no_convergence.spice"
    arguments, message = header(ROOT / deck)
    lines = [refused(tmp_path, deck, *arguments, timeout=60) for _ in range(2)]
    assert message in lines[0] and lines[1] == lines[0]


def test_run_folder_named_only_where_kept(tmp_path):
    deck = BAD / "no_convergence.spice"
    arguments, _ = header(ROOT / deck)
    scratch = refused(tmp_path, deck, *arguments, timeout=60)
    assert "intoc-" not in scratch and str(tmp_path) not in scratch

    kept = tmp_path / "kept"
    result = intoc([deck, *arguments, "--keep", kept], environment(tmp_path), timeout=60)
    assert result.returncode == 2
    assert f"ngspice in {kept / 'ngspice'}: " in result.stderr
    assert "Transient op failed" in (kept / "ngspice" / "ngspice.out").read_text()


# the user's home

def test_nothing_written_to_home(tmp_path):
    """ngspice keeps its command history in $HOME, and a run must leave the user's home alone."""
    home = tmp_path / "home"
    home.mkdir()
    result = intoc([STAGE, "--input", "vin", "--output", "out"], environment(tmp_path, HOME=str(home)))
    assert result.returncode == 0, result.stderr
    assert list(home.iterdir()) == []


# m= on an instance of the deck's own subcircuit

def test_multiplier_on_own_subcircuit(tmp_path):
    deck = BAD / "subcircuit_m2.spice"
    arguments, message = header(ROOT / deck)
    line = refused(tmp_path, deck, *arguments)
    assert message in line and "half" in line


def test_multiplier_from_a_parameter(tmp_path):
    deck = tmp_path / "subcircuit_mm.spice"
    text = (ROOT / BAD / "subcircuit_m2.spice").read_text()
    assert "half m=2\n" in text
    deck.write_text(text.replace("half m=2\n", "half m={mm}\n").replace("vdd vdd 0", ".param mm=2\nvdd vdd 0"))
    arguments, _ = header(deck)
    assert "subcircuit_mm.spice:13: m={mm} on xa" in refused(tmp_path, deck, *arguments)


@pytest.mark.parametrize("deck", ["m1", "two_halves"])
def test_multiplier_of_one_and_two_instances(tmp_path, deck):
    """m=1 on the same instance is accepted, and two instances analyse and match ngspice AC."""
    if deck == "m1":
        path = tmp_path / "subcircuit_m1.spice"
        path.write_text((ROOT / BAD / "subcircuit_m2.spice").read_text().replace("half m=2\n", "half m=1\n"))
    else:
        path = ROOT / "tests" / "cases" / "two_halves.spice"
    arguments, _ = header(path)
    result = intoc([path, *arguments, "--json"], environment(tmp_path))
    assert result.returncode == 0 and result.stderr == "", result.stderr
    assert strict_json(result.stdout)["agreement"]["verdict"] == "match"
