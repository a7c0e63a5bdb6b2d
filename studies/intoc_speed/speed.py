"""Time intoc analyse against one ngspice AC sweep of the same deck, in paired runs."""

import argparse
import json
import math
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from intoc import netlist, ngspice

POINTS_PER_DECADE = 50


def timed(command, **options):
    start = time.perf_counter()
    result = subprocess.run(command, capture_output=True, text=True, **options)
    elapsed = time.perf_counter() - start
    if result.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed:\n{result.stdout}{result.stderr}")
    return elapsed, result.stdout


def sweep_deck(path, input_source, low, high):
    """The deck with only the input source at AC 1, swept over whole decades."""
    parsed = netlist.parse(path)
    sources = [element.name for element in parsed.elements() if element.kind in "vi"]
    commands = [f"alter @{source}[acmag] = 0" for source in sources if source != input_source]
    commands += [f"alter @{input_source}[acmag] = 1",
                 f"ac dec {POINTS_PER_DECADE} {low:g} {high:g}", "print mag(v(out))[0]"]
    return parsed.deck() + ngspice.control(*commands)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--input", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--control")
    parser.add_argument("--runs", type=int, default=5)
    arguments = parser.parse_args()

    analyse = [sys.executable, "-m", "intoc", "analyse", arguments.netlist, "--input", arguments.input,
               "--output", arguments.output, "--json"]
    if arguments.control:
        analyse += ["--control", arguments.control]

    # the bisection's range: mid-band up to the decade above the -3 dB point
    _, printed = timed(analyse)
    report = json.loads(printed)
    low = report["mid_band"]
    high = low * 10 ** math.ceil(math.log10(report["ngspice"]["bandwidth"] / low))

    ratios = []
    with tempfile.TemporaryDirectory(prefix="intoc-speed-") as scratch:
        folder = Path(scratch)
        deck = sweep_deck(arguments.netlist, arguments.input.lower(), low, high)
        ngspice.prepare(deck, folder)
        for run in range(arguments.runs):
            analysis, _ = timed(analyse)
            sweep, _ = timed(["ngspice", "-b", "deck.spice"], cwd=folder)
            ratios.append(analysis / sweep)
            print(f"run {run + 1}: intoc analyse {analysis:.2f} s, ngspice AC {sweep:.2f} s, "
                  f"ratio {ratios[-1]:.2f}")
    print(f"AC sweep {low:g} to {high:g} Hz, {POINTS_PER_DECADE} points a decade")
    print(f"median ratio {statistics.median(ratios):.2f}")


if __name__ == "__main__":
    main()
