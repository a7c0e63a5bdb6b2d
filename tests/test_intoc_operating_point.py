"""The operating point at the head of intoc's report, against ngspice's own print of the same deck."""

import re
import shutil
import subprocess

import pytest

from intoc import netlist, ngspice, stage
from intoc.oppoint import Device
from stagetools import STAGES
from test_intoc_errors import environment, intoc, strict_json

CASE = STAGES / "folded_cascode.spice"
DEVICE, INSTANCE = "m.xi1.msky130_fd_pr__nfet_01v8", "xi1"
QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vdsat")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    result = intoc([CASE, "--input", "vs", "--output", "out", "--json"], environment(folder))
    assert result.returncode == 0, result.stderr
    return strict_json(result.stdout)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """ngspice alone on the same deck: one op and a print of the input device."""
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(ngspice.spinit(), folder / ".spiceinit")
    deck = netlist.parse(CASE).deck() + ngspice.control(
        "op", "set numdgt=12", "print " + " ".join(f"@{DEVICE}[{name}]" for name in QUANTITIES),
        "print all")
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment(folder, HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    return ngspice.figures(result.stdout)


def test_one_row_against_ngspice(report, printed):
    row = next(row for row in report["mosfets"] if row["device"] == INSTANCE)
    for name in QUANTITIES:
        assert row[name] == pytest.approx(printed[f"@{DEVICE}[{name}]"], rel=1e-9), name
    assert row["gm_id"] == pytest.approx(printed[f"@{DEVICE}[gm]"] / printed[f"@{DEVICE}[id]"], rel=1e-9)
    assert row["vds_vdsat"] == pytest.approx(printed[f"@{DEVICE}[vds]"] - printed[f"@{DEVICE}[vdsat]"], rel=1e-9)


def test_every_node_voltage_against_ngspice(report, printed):
    voltages = {name: value for name, value in printed.items() if not name.startswith("@") and "#" not in name}
    assert set(report["voltages"]) == set(voltages)
    for node, value in voltages.items():
        assert report["voltages"][node] == pytest.approx(value, rel=1e-9, abs=1e-12), node


def test_every_mosfet_has_a_row(report):
    devices = [line.split()[0] for line in CASE.read_text().splitlines() if re.match(r"x\w+ .*sky130_fd_pr__[np]fet", line)]
    assert [row["device"] for row in report["mosfets"]] == devices


def test_the_text_report_starts_with_the_operating_point(tmp_path):
    result = intoc([CASE, "--input", "vs", "--output", "out"], environment(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "operating point"
    header = next(line for line in lines if line.startswith("MOSFET"))
    assert header.split() == ["MOSFET", "ID", "gm", "gds", "gm/ID", "VGS", "VDS", "VDS-VDSAT"]
    assert any(line.split()[0] == INSTANCE for line in lines[3:lines.index("", 3)])


@pytest.mark.parametrize("name, model, shown", [
    ("m.xm1.msky130_fd_pr__nfet_01v8", "xm1:nshort_model", "xm1"),
    ("m.xdut.xota.xm1a.msky130_fd_pr__nfet_01v8", "xdut.xota.xm1a:nshort_model", "xdut.xota.xm1a"),
    ("m1", "nmos", "m1"),
    ("m.xa.m1", "nmos", "xa.m1"),
])
def test_instance_names(name, model, shown):
    assert stage.instance_name(Device(name, "m", ["d", "g", "s", "b"], model)) == shown


@pytest.mark.parametrize("vds, vdsat, headroom", [(0.5, 0.1, 0.4), (0.1, 0.5, -0.4), (-0.5, 0.1, 0.4)])
def test_headroom_in_either_mode(vds, vdsat, headroom):
    values = dict(id=1e-6, gm=1e-5, gds=1e-7, vgs=0.6, vds=vds, vdsat=vdsat)
    report = type("Report", (), {"devices": [Device("m1", "m", ["d", "g", "s", "b"], "nmos", values)]})
    assert stage.mosfet_rows(report)[0]["vds_vdsat"] == pytest.approx(headroom)
