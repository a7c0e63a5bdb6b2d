"""The colamp bench decks, the test cases edited under them, and ngspice runs, for the bench tests."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

from intoc import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH_DECKS = ROOT / "build" / "bench"


def load_script(path):
    """A bench's Python script as a module, with no bytecode left under blocks/."""
    sys.dont_write_bytecode = True
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_decks(benches):
    """The bench decks that `make benches` writes, as text."""
    decks = {}
    for bench in benches:
        path = BENCH_DECKS / f"{bench}.spice"
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make benches"
        deck = path.read_text()
        assert ".control" in deck and "xdut " in deck, f"{bench}.sch netlisted without its bench"

        # xschem names a net netN where a pin meets no label, such as after a symbol is redrawn
        top = deck[:deck.index("**** begin user architecture code")]
        assert not re.search(r"\bnet\d+\b", top), f"{bench}.sch has an unconnected pin"
        decks[bench] = deck
    return decks


def edit_case(case, params=None, changes=()):
    """A deck from tests/cases with some .param values and lines replaced, each exactly once."""
    text = (CASES / case).read_text()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, f"{case} has no single .param {name}"
    for old, new in changes:
        assert text.count(old) == 1, f"{case} has no single {old.strip()!r}"
        text = text.replace(old, new)
    return text


def linear_deck(case, bench_deck, params=None, changes=()):
    """A deck from tests/cases under the control block of a bench, with the limits that block reads."""
    return f"{edit_case(case, params, changes)}\n{limits(bench_deck)}{control(bench_deck)}\n.end\n"


def limits(deck):
    """The bench's include of blocks/colamp/bench/limits.spice, as the netlister wrote it."""
    found = [line.strip() for line in deck.splitlines()
             if re.fullmatch(r"\s*\.include\s+\S*/limits\.spice\s*", line)]
    return "".join(f"{line}\n" for line in found)


def control(deck):
    lines = deck.splitlines()
    return "\n".join(lines[lines.index(".control"):lines.index(".endc") + 1])


def run_ngspice(deck, folder, check=True):
    shutil.copy(ngspice.spinit(), folder / ".spiceinit")
    (folder / "bench.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def figures(output):
    """The figures that a bench's control block echoes."""
    return ngspice.figures(output, echoed=True)


def errors(output):
    """The bench's own error lines, which void a run."""
    return [line for line in output.splitlines() if line.startswith("error:")]
