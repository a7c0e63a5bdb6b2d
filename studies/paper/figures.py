"""Writes studies/paper/fig2_fig3.png, the essay's Figs. 2 and 3 from intoc's own sweep of the paper stage.

Generated file: run `make study-paper` (or this script with the venv's Python) to remake it.
"""

import math
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from intoc import paper  # noqa: E402

OUT = Path(__file__).with_name("fig2_fig3.png")
SOURCES = np.logspace(1, 5, 21)                          # 10 ohm to 100 kohm, five a decade

# the essay's own figures, drawn as open marks
ESSAY_OPTIMISM = {10: 3.41, 100: 1.24, 1e3: 1.03, 1e4: 1.01, 1e5: 1.01}
ESSAY_POLES = {10: (12.1e6, 1.11e9), 1e5: (110e3, 328e6)}
LOADS = (500, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3)          # Fig. 5's collector loads, printed only
ESSAY_FIG5 = {100: (1.12, 1.17, 1.21, 1.24, 1.25, 1.26, 1.26)}


def node_tau(report, node):
    return next(entry["time_constant"] for entry in report.nodes if entry["node"] == node)


def main(out=OUT):
    reports = paper.sweep(SOURCES)
    optimism = [report.miller_estimate / report.bandwidth for report in reports]
    poles = [sorted(abs(pole.value) / (2 * math.pi) for pole in report.poles) for report in reports]
    miller = [report.miller_estimate for report in reports]

    # source at which the base's and the collector's time constants are equal, on the sweep's log grid
    gap = [math.log(node_tau(report, paper.CONTROL) / node_tau(report, paper.OUTPUT)) for report in reports]
    k = next(i for i in range(len(gap) - 1) if gap[i] < 0 <= gap[i + 1])
    crossing = math.exp(np.interp(0, gap[k:k + 2], np.log(SOURCES[k:k + 2])))

    figure, (fig2, fig3) = pyplot.subplots(1, 2, figsize=(11, 4.2))
    fig2.semilogx(SOURCES, optimism, color="black", label="intoc: Miller estimate / solved bandwidth")
    fig2.plot(list(ESSAY_OPTIMISM), list(ESSAY_OPTIMISM.values()), "o", mfc="none", color="tab:red",
              label="essay, Fig. 2")
    fig2.axvline(crossing, color="grey", linestyle="--", linewidth=0.8,
                 label=f"base and collector time constants equal, {crossing:.0f} ohm")
    fig2.set_xlabel("source resistance (ohm)")
    fig2.set_ylabel("Miller optimism")
    fig2.set_title("Fig. 2: how optimistic the Miller estimate is")
    fig2.legend(fontsize=8)
    fig2.grid(True, which="both", linewidth=0.3)

    fig3.loglog(SOURCES, [pair[0] for pair in poles], color="black", label="intoc: lower pole")
    fig3.loglog(SOURCES, [pair[1] for pair in poles], color="tab:blue", label="intoc: upper pole")
    fig3.loglog(SOURCES, miller, ".", color="tab:orange", label="intoc: Miller estimate")
    for source, (low, high) in ESSAY_POLES.items():
        fig3.plot([source, source], [low, high], "s", mfc="none", color="tab:red",
                  label="essay, Fig. 3" if source == 10 else None)
    fig3.set_xlabel("source resistance (ohm)")
    fig3.set_ylabel("pole (Hz)")
    fig3.set_title("Fig. 3: the two poles against the source")
    fig3.legend(fontsize=8)
    fig3.grid(True, which="both", linewidth=0.3)

    figure.suptitle(f"{paper.STAGE.name}: intoc's sweep, {len(SOURCES)} sources")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}: crossing at {crossing:.1f} ohm, optimism {optimism[0]:.3f} at 10 ohm")
    fig5()


def fig5():
    """Fig. 5 as a table: the optimism against the collector load, from 100 ohm and 10 kohm."""
    text = paper.STAGE.read_text()
    assert "rl vcc c 5k\n" in text
    print("Fig. 5, Miller optimism against R_L:")
    print(f"{'R_L':>8} {'gain':>7} {'100 ohm':>8} {'essay':>6} {'10 kohm':>8}")
    with tempfile.TemporaryDirectory(prefix="paper-") as folder:
        for index, load in enumerate(LOADS):
            deck = Path(folder) / f"rl{load:g}.spice"
            deck.write_text(text.replace("rl vcc c 5k\n", f"rl vcc c {load:g}\n"))
            low, high = (paper.analyse(deck, source) for source in (100.0, 10e3))
            print(f"{load:>8g} {low.miller_gain:>7.1f} {low.miller_estimate / low.bandwidth:>8.3f} "
                  f"{ESSAY_FIG5[100][index]:>6} {high.miller_estimate / high.bandwidth:>8.3f}")


if __name__ == "__main__":
    sys.exit(main())
