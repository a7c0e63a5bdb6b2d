"""The limits that the colamp layout scripts hold before they write a cell, each moved just past the drawing."""

import re
import shutil
import subprocess

import pytest

from benchtools import ROOT
from intoc import ngspice

LAYOUT = ROOT / "blocks" / "colamp" / "layout"
GRID = 0.005


BUILT = ROOT / "build" / "mag"
LEAVES = ("colamp_bias", "colamp_ota", "colamp_switch", "colamp_caps")


def draw(folder, cell, changes=()):
    """Run a cell's script, with lines replaced, in a copy of the layout folder; the output and the .mag.

    The top cell reads the leaf cells that the build drew, so those are copied for it.
    """
    scripts = folder / "blocks" / "colamp" / "layout"
    scripts.mkdir(parents=True)
    for script in LAYOUT.glob("*.tcl"):
        shutil.copy(script, scripts)
    if cell == "colamp":
        missing = [leaf for leaf in LEAVES if not (BUILT / f"{leaf}.mag").is_file()]
        assert not missing, f"no built layout of {', '.join(missing)}; make layout first"
        (folder / "build" / "mag").mkdir(parents=True)
        for built in BUILT.glob("*.mag"):
            if built.stem != "colamp" and not built.stem.endswith("_x3"):
                shutil.copy(built, folder / "build" / "mag")
    path = scripts / f"{cell}.tcl"
    text = path.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{cell}.tcl has no single {old!r}"
        text = text.replace(old, new)
    path.write_text(text)

    rcfile = ngspice.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    mag = folder / "build" / "mag" / f"{cell}.mag"
    return output, mag


def drawn_width(output, cell):
    match = re.search(rf"^{cell}: ([\d.]+) x [\d.]+ um, 0 DRC errors$", output, re.M)
    assert match, output[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("cell", ["colamp_ota", "colamp_caps", "colamp_switch", "colamp"])
def test_width_limit(tmp_path, cell):
    output, mag = draw(tmp_path / "clean", cell)
    assert mag.is_file()
    width = drawn_width(output, cell)

    limit = "set max_width 15.0\n"
    output, mag = draw(tmp_path / "past", cell, [(limit, f"set max_width {width - GRID:.3f}\n")])
    assert f"cell is {width:.2f} um wide, over {width - GRID:.3f} um" in output
    assert not mag.exists()

    output, mag = draw(tmp_path / "inside", cell, [(limit, f"set max_width {width + GRID:.3f}\n")])
    assert drawn_width(output, cell) == width
    assert mag.is_file()


def test_bias_well_limit(tmp_path):
    limit = "set max_well [expr {$column_pitch - 1.27}]\n"
    output, mag = draw(tmp_path / "zero", "colamp_bias", [(limit, "set max_well 0\n")])
    assert not mag.exists()
    well = float(re.search(r"n-well is ([\d.]+) um wide, over 0 um", output).group(1))
    assert well < 15.0 - 1.27

    output, mag = draw(tmp_path / "past", "colamp_bias", [(limit, f"set max_well {well - GRID:.3f}\n")])
    assert f"n-well is {well:.2f} um wide" in output
    assert not mag.exists()

    output, mag = draw(tmp_path / "inside", "colamp_bias", [(limit, f"set max_well {well + GRID:.3f}\n")])
    assert "n-well is" not in output
    assert mag.is_file()


@pytest.mark.parametrize("mult, drawn", [(9, 8), (7, 8)])
def test_bias_fingers_follow_the_schematic(tmp_path, mult, drawn):
    row = "    MB2  nfet_01v8  4     4   1  8\n"
    output, mag = draw(tmp_path, "colamp_bias", [(row, row.replace("1  8", f"1  {mult}"))])
    assert f"MB2: schematic has {mult} fingers, layout draws {drawn}" in output
    assert not mag.exists()
