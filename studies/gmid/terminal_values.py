"""Generates the intoc manual's figures on the series resistors (section "How a table is built").

Run from the repository root: build/venv/bin/python studies/gmid/terminal_values.py
"""

import sys
from pathlib import Path

import numpy as np

from intoc import gmid

FOLDER = Path("build/studies/gmid")
RUNS = (("nfet", "tt"), ("pfet", "ff"))


def swept(device, corner):
    """The table's arrays and ngspice's raw values of one sweep."""
    kept = {}
    columns = gmid.columns

    # the raw values never leave gmid.sweep, so we catch them on their way into the columns
    def keep(raw, noise, series):
        kept["raw"] = raw
        return columns(raw, noise, series)

    gmid.columns = keep
    try:
        arrays = gmid.sweep("sky130A", device, corner, FOLDER / f"{device}_{corner}")
    finally:
        gmid.columns = columns
    return arrays, kept["raw"]


def spread(ours, theirs):
    """Largest relative difference of ours against theirs with its grid index, and the median of its size,
    over the points where theirs is above zero."""
    relative = np.where(theirs > 0, ours / np.where(theirs > 0, theirs, 1) - 1, 0.0)
    index = np.unravel_index(np.argmax(np.abs(relative)), relative.shape)
    return relative[index], index, np.median(np.abs(relative[theirs > 0]))


def main():
    for device, corner in RUNS:
        arrays, raw = swept(device, corner)
        current = np.abs(raw["id"])
        width = gmid.WIDTH
        gm = arrays["gm_id"] * current
        cgg = arrays["cgg_w"] * width
        cdd = arrays["cdd_w"] * width
        plain_cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
        plain_cdd = raw["cdd"] + raw["cgdo"] + raw["capbd"]
        print(f"{device} at {corner}, {current.size} points")
        for label, ours, theirs in (("gm at the terminals against ngspice's gm", gm, raw["gm"]),
                                    ("C_gg against cgg + cgso + cgdo + cgbo", cgg, plain_cgg),
                                    ("C_dd against cdd + cgdo + capbd", cdd, plain_cdd)):
            largest, (length, temperature, drain, gate), median = spread(ours, theirs)
            print(f"  {label:<42} largest {100 * largest:+7.2f} % (L {gmid.LENGTHS[length]:g} um, "
                  f"{gmid.TEMPERATURES[temperature]:g} C, VDS {gmid.DRAIN_VOLTAGES[drain]:g} V, "
                  f"VGS {gmid.gate_voltages()[gate]:g} V), median {100 * median:.3f} %")

        short = list(gmid.LENGTHS).index(min(gmid.LENGTHS))
        least = np.min(arrays["cgd_w"][short]) * width
        print(f"  least C_gd at L = {min(gmid.LENGTHS):g} um, W = {width:g} um: {1e15 * least:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
