"""The stage cases under tests/cases/stages and one intoc analysis of each, shared by the tests."""

import shlex
from functools import lru_cache
from pathlib import Path

import pytest

from intoc import cli
from intoc.netlist import si_value

ROOT = Path(__file__).resolve().parents[1]
STAGES = ROOT / "tests" / "cases" / "stages"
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
    ("every_estimate_beside_ngspice", "ota_open_loop_1k.spice"):
        "ngspice AC loses the 1 kohm against the 1 TF admittance and bisects 76.35 kHz; "
        "intoc and ngspice with 1 F both give 77.36 kHz",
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
    return cli.analyse_stage(STAGES / name, **keywords(arguments))
