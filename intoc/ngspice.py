"""Batch ngspice runs: one thread a run, one folder a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "spinit"

# lines that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|\berror on line\b|no such (vector|variable|parameter)"
    r"|is not available|singular matrix|timestep too small|\bmeas\w*\b.*\bfailed\b"
    r"|out of interval|\bnan\b|simulation\(s\) aborted",
    re.IGNORECASE)
FIGURE = re.compile(r"^([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class NgspiceError(RuntimeError):
    pass


def run(deck, folder):
    """Run a deck in batch mode in its own folder and return what ngspice printed."""
    output, problem = attempt(deck, folder)
    if problem:
        raise NgspiceError(problem)
    return output


def attempt(deck, folder):
    """Run a deck; return what ngspice printed and the first sign of failure, or None."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if SPINIT.is_file():
        shutil.copy(SPINIT, folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)

    result = subprocess.run([executable, "-b", "deck.spice"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)

    for line in output.splitlines():
        if FAILURE.search(line):
            return output, f"ngspice in {folder}: {line.strip()}"
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        return output, f"ngspice exited with {result.returncode} in {folder}: {tail}"
    return output, None


def figures(output):
    """Every `name = value` line that ngspice printed, by name."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def control(*commands):
    """A control block that runs the given commands on one thread."""
    return "\n".join([".control", "set num_threads=1", *commands, ".endc", ".end", ""])
