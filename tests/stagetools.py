"""The stage cases under tests/cases/stages and one intoc analysis of each, shared by the tests."""

import shlex
from functools import lru_cache
from pathlib import Path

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


def stage_cases():
    return sorted(path.name for path in STAGES.glob("*.spice") if header(path)[1] is None)


def error_cases():
    return sorted(path.name for path in STAGES.glob("*.spice") if header(path)[1] is not None)


@lru_cache(maxsize=None)
def analysed(name):
    """intoc's report on a stage case, with its ngspice AC reference; one run a session."""
    arguments, _ = header(STAGES / name)
    return cli.analyse_stage(STAGES / name, **keywords(arguments))
