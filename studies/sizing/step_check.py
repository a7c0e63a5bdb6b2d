#!/usr/bin/env python3
"""The step bench on the drawn colamp and on intoc's suggestion, at the corners that bound settling and supply."""

import argparse
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from intoc import colamp_sizing, ngspice, sizing

ROOT = Path(__file__).resolve().parents[2]
STEP = ROOT / "build" / "bench" / "step.spice"
OP = ROOT / "build" / "bench" / "op.spice"
CELLS = ROOT / "build" / "netlist" / "colamp.spice"
POINTS = (("ss", -40), ("tt", 27), ("ff", 85))


def deck(bench, cells_path, cells, corner, temp):
    """The bench with the corner's models in place of its .lib line and the cells in place of its copies."""
    header = sizing.corner_header(*sizing.CORNERS[corner], temp=temp)
    text, count = re.subn(r"(?m)^\.lib \S+ tt$", lambda match: header.rstrip(), bench)
    if count != 1:
        raise SystemExit("the bench has no single `.lib ... tt` line")
    defined = {name.lower() for name in colamp_sizing.SUBCIRCUIT.findall(cells)}
    text = colamp_sizing.SUBCIRCUIT.sub(lambda match: "" if match.group(1).lower() in defined else match.group(0), text)
    return text.replace("\n.end\n", f'\n.include "{cells_path}"\n.end\n')


def run(name, bench, cells_path, cells, corner, temp, folder):
    output = ngspice.run(deck(bench, cells_path, cells, corner, temp), folder / f"{name}_{corner}_{temp}")
    return name, corner, temp, ngspice.figures(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", type=float, required=True, help="input device W of the suggestion, um")
    parser.add_argument("--length", type=float, default=0.5)
    parser.add_argument("--units", type=int, required=True, help="tail units of the suggestion")
    parser.add_argument("--low-tail", type=int, help="tail units standing for the tail at -3 sigma")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    drawn = CELLS.read_text()
    designs = {"drawn": drawn, "suggested": colamp_sizing.colamp_cells(drawn, arguments.width, arguments.length, arguments.units)}
    if arguments.low_tail:
        designs["suggested_low_tail"] = colamp_sizing.colamp_cells(drawn, arguments.width, arguments.length, arguments.low_tail)

    with tempfile.TemporaryDirectory(prefix="step-check-") as scratch:
        folder = Path(scratch)
        jobs = []
        for name, cells in designs.items():
            cells_path = folder / f"{name}.spice"
            cells_path.write_text(cells)
            for bench_name, bench in (("step", STEP), ("op", OP)):
                points = POINTS if name != "suggested_low_tail" else (("ss", -40),)
                if bench_name == "op" and name == "suggested_low_tail":
                    continue
                jobs += [(f"{name}.{bench_name}", bench.read_text(), cells_path, cells, corner, temp, folder)
                         for corner, temp in points]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
        shutil.rmtree(folder, ignore_errors=True)

    print(f"{'design':<28} {'corner':<6} {'temp':>5} {'figures'}")
    for name, corner, temp, values in results:
        shown = {key: values[key] for key in ("settle_us", "gain", "idd_ua") if key in values}
        print(f"{name:<28} {corner:<6} {temp:>5} " + "  ".join(f"{key} = {value:.4g}" for key, value in shown.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
