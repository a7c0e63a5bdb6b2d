"""The stage cases under tests/cases/stages and one intoc analysis of each, shared by the tests."""

import math
import shlex
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from intoc import network, ngspice, oppoint, stage
from intoc.netlist import si_value

ROOT = Path(__file__).resolve().parents[1]
STAGES = ROOT / "tests" / "cases" / "stages"
KIT = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OPTIONS = {"--input": "input_source", "--output": "output", "--control": "control",
           "--source-resistance": "source_resistance", "--load": "load", "--mid-band": "mid_band"}
NUMBERS = {"source_resistance", "load", "mid_band"}


def header(path):
    """The intoc arguments of a case and, for a case that must fail, the message it must give."""
    for line in Path(path).read_text().splitlines()[:4]:
        if line.startswith("* intoc: "):
            return shlex.split(line[len("* intoc: "):]), None
        if line.startswith("* intoc-error: "):
            arguments, message = line[len("* intoc-error: "):].split(": ", 1)
            return shlex.split(arguments), message
    raise AssertionError(f"{path} has no '* intoc:' or '* intoc-error:' line")


def keywords(arguments):
    assert len(arguments) % 2 == 0, f"unpaired intoc arguments {arguments}"
    result = {}
    for option, value in zip(arguments[::2], arguments[1::2]):
        name = OPTIONS[option]
        result[name] = si_value(value) if name in NUMBERS else value
    return result


# Cases that fail a test and stay in as listed misses; doc/intoc.md gives the figures.
MISSES = {
    ("determinant_roots", "two_drains.spice"):
        "the polynomial from traces of powers loses the THz roots of poles 1e5 apart",
}


def stage_cases(test=None):
    """The stage cases, each listed miss of the given test marked as an expected failure."""
    names = sorted(path.name for path in STAGES.glob("*.spice") if header(path)[1] is None)
    if test is None:
        return names
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[test, name]))
            if (test, name) in MISSES else name for name in names]


def error_cases():
    return sorted(path.name for path in STAGES.glob("*.spice") if header(path)[1] is not None)


@lru_cache(maxsize=None)
def analysed(name):
    """intoc's report on a stage case, with its ngspice AC reference; one run a session."""
    arguments, _ = header(STAGES / name)
    return stage.analyse_stage(STAGES / name, **keywords(arguments))


def gate_capacitance(gate_voltage, drain_voltage, folder):
    """Gate driven, drain held by a source: the gate capacitance from intoc's network and from ngspice AC."""
    deck = (f"* gate capacitance\n.lib {KIT} tt\nvg g 0 dc {gate_voltage!r} ac 1\nvd d 0 {drain_voltage!r}\n"
            "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
    frequency = 1e6
    output = ngspice.run(deck + ngspice.control(
        f"ac lin 3 {frequency} {3 * frequency}", "let cin = -imag(i(vg)) / (2 * pi * frequency)",
        f"meas ac gate_capacitance find cin at={frequency}"), folder / "ac")
    measured = ngspice.figures(output)["gate_capacitance"]

    stage = network.build(oppoint.operating_point(deck, folder / "op"), "vg")
    omega = 2 * math.pi * frequency
    solution = np.linalg.solve(stage.G + 1j * omega * stage.C, stage.b)
    stamped = -solution[len(stage.nodes) + stage.branches.index("vg")].imag / omega
    return stamped, measured
