#!/usr/bin/env python3
"""intoc's bandwidth of colamp in the amplify phase against ngspice AC on the same netlist."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from intoc import colamp_sizing

BENCH = Path("build/bench/predict.spice")
LIMITS = Path(__file__).with_name("limits.spice")
INPUT, OUTPUT, CONTROL, REFERENCE = "vpix", "out", "xdut.x", "vref"


class PredictError(Exception):
    pass


def deck_text(bench_path, header_path, cells_path):
    try:
        bench = Path(bench_path).read_text()
        cells = Path(cells_path).read_text()
        Path(header_path).read_text()
    except OSError as error:
        raise PredictError(f"cannot read {error.filename}: {error.strerror}")
    try:
        return colamp_sizing.replace_cells(bench, header_path, cells_path, cells)
    except colamp_sizing.SizingError as error:
        raise PredictError(str(error)) from None


def offset_limit_mv(path=LIMITS):
    """The operating-point limit from the file that the other benches include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"cannot read {path}: {error.strerror}")
    found = re.findall(r"(?im)^\s*\.csparam\s+offset_limit_mv\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise PredictError(f"{path} needs exactly one .csparam offset_limit_mv, it has {len(found)}")
    try:
        limit = float(found[0])
    except ValueError:
        raise PredictError(f"{path} gives offset_limit_mv as {found[0]!r}, not a number of mV") from None
    if not math.isfinite(limit) or limit <= 0:
        raise PredictError(f"{path} gives offset_limit_mv as {found[0]}, not a positive number of mV")
    return limit


def figures(predicted, measured, offset_mv, limits=LIMITS):
    """The printed figures; the error is absolute, its sign goes out under its own name."""
    if offset_mv is None or not math.isfinite(offset_mv):
        raise PredictError("no operating point of out against vref")
    limit_mv = offset_limit_mv(limits)
    if abs(offset_mv) > limit_mv:
        raise PredictError(f"out - vref is {offset_mv:.2f} mV at the operating point, beyond {limit_mv:g} mV")
    if not predicted or not measured or predicted <= 0 or measured <= 0:
        raise PredictError(f"no bandwidth to compare: intoc {predicted}, ngspice AC {measured}")
    signed = 100 * (predicted / measured - 1)
    return {"op_amp_mv": offset_mv, "bw_intoc_hz": predicted, "bw_ngspice_hz": measured,
            "bw_error_pct": abs(signed), "bw_signed_error_pct": signed}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    bench = sys.argv[1] if len(sys.argv) > 1 else BENCH
    try:
        deck = folder / "predict.spice"
        deck.write_text(deck_text(bench, header, cells))
        report = analysed(deck, folder / "intoc")
        voltages = report.get("voltages", {})
        offset_mv = None
        if OUTPUT in voltages and REFERENCE in voltages:
            offset_mv = 1e3 * (voltages[OUTPUT] - voltages[REFERENCE])
        values = figures(report.get("bandwidth"), (report.get("ngspice") or {}).get("bandwidth"), offset_mv)
    except (PredictError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"mid_band_hz = {report['mid_band']:.6g}")
    print(f"dominant node: {report['dominant_node']}")
    print(f"intoc against ngspice: {report['agreement']['verdict']}")
    for name, key in (("delay_estimate_hz", "delay_estimate"),
                      ("time_constant_estimate_hz", "time_constant_estimate"),
                      ("dominant_pole_hz", "dominant_pole")):
        if report.get(key):
            print(f"{name} = {report[key]:.6g}")
    return 0


def analysed(deck, keep):
    """intoc's JSON report; exit status 1 says that intoc's network and ngspice disagree beyond 0.5%,
    and the figures still stand, because the specification's 10% row judges them."""
    command = [sys.executable, "-m", "intoc", "analyse", str(deck), "--input", INPUT, "--output", OUTPUT,
               "--control", CONTROL, "--json", "--keep", str(keep)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise PredictError(result.stderr.strip() or f"intoc analyse exited with {result.returncode}")
    try:
        return json.loads(result.stdout)
    except json.JSONDecodeError:
        raise PredictError(f"intoc analyse printed no JSON report: {result.stdout[:200]!r}") from None


if __name__ == "__main__":
    sys.exit(main())
