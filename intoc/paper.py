"""`intoc paper`: the common-emitter stage of "The node the bandwidth belongs to" against the essay's figures."""

from dataclasses import dataclass, field
from pathlib import Path

from . import analysis, netlist
from .stage import analyse_stage, si

STAGE = Path(__file__).with_name("paper_stage.spice")
INPUT, OUTPUT, CONTROL = "vs", "c", "b"
TOLERANCE = 0.01            # every figure within 1% of the essay's


@dataclass(frozen=True)
class Figure:
    name: str
    quantity: str           # a key of QUANTITIES
    source: float           # ohm in series with vs
    load: float | None      # F from the collector to ground
    essay: float


QUANTITIES = {
    "miller_gain": "gain from base to collector",
    "source_gain": "gain from source to collector",
    "miller_estimate": "Miller estimate",
    "bandwidth": "bandwidth",
    "optimism": "Miller optimism",
    "pole_ratio": "pole ratio",
    "time_constant_estimate": "time-constant estimate",
}
UNITS = {"miller_estimate": "Hz", "bandwidth": "Hz", "time_constant_estimate": "Hz"}

# the essay's figures ("Two netlists, and the gain the multiplier uses"; Figs. 1 to 4)
FIGURES = (
    Figure("gain_182", "miller_gain", 1e3, None, 182.0),
    Figure("source_gain_1kohm", "source_gain", 1e3, None, 144.7),
    Figure("miller_1kohm", "miller_estimate", 1e3, None, 523e3),
    Figure("bandwidth_1kohm", "bandwidth", 1e3, None, 504e3),
    Figure("optimism_10ohm", "optimism", 10.0, None, 3.41),
    Figure("optimism_100ohm", "optimism", 100.0, None, 1.24),
    Figure("pole_ratio_10ohm", "pole_ratio", 10.0, None, 92.0),
    Figure("pole_ratio_100kohm", "pole_ratio", 100e3, None, 2993.0),
    Figure("bandwidth_10ohm", "bandwidth", 10.0, None, 12.1e6),
    Figure("bandwidth_20pF", "bandwidth", 10.0, 20e-12, 1.49e6),
    Figure("estimate_20pF", "time_constant_estimate", 10.0, 20e-12, 1.49e6),
)

# the node that sets the bandwidth, as the essay reads it: the output from a low source, the input from a high one
NODES = ((10.0, None, OUTPUT), (100e3, None, CONTROL), (10.0, 20e-12, OUTPUT))


@dataclass
class Row:
    figure: Figure
    value: float
    ngspice: float | None

    @property
    def error(self):
        return self.value / self.figure.essay - 1

    @property
    def within(self):
        return within(self.value, self.figure.essay)


@dataclass
class NodeRow:
    source: float
    load: float | None
    essay: str
    node: str
    participation: float

    @property
    def within(self):
        return self.node == self.essay


@dataclass
class Result:
    deck: Path
    params: list
    rows: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    reports: dict = field(default_factory=dict)     # (source, load): intoc's report

    @property
    def misses(self):
        return [row for row in self.rows + self.nodes if not row.within]


def within(value, essay, tolerance=TOLERANCE):
    """True where value is within the tolerance of the essay's figure, relative to the essay's."""
    if not essay:
        raise analysis.AnalysisError("an essay figure of zero has no relative error")
    return abs(value / essay - 1) <= tolerance


def pole_ratio(poles):
    """Upper pole over lower pole of the essay's two-pole stage, in whichever order they come."""
    if len(poles) != 2 or any(pole.kind != "real" for pole in poles):
        kinds = ", ".join(f"{pole.kind} {pole.hertz:.4g} Hz" for pole in poles) or "none"
        raise analysis.AnalysisError(f"the essay's stage has two real poles, this one has: {kinds}")
    low, high = sorted(abs(pole.value) for pole in poles)
    if low == 0:
        raise analysis.AnalysisError("a pole at zero has no ratio")
    return high / low


def value(quantity, report):
    """intoc's figure, and the same figure from ngspice AC where ngspice measures it."""
    reference = report.reference or {}
    if report.bandwidth is None:
        raise analysis.AnalysisError(f"no -3 dB point from {report.source_resistance:g} ohm")
    if quantity in ("miller_gain", "miller_estimate", "optimism") and report.miller_estimate is None:
        raise analysis.AnalysisError(f"no Miller estimate: {report.miller_note}")
    if quantity == "miller_gain":
        return report.miller_gain, reference.get("control_gain")
    if quantity == "source_gain":
        return report.source_gain, reference.get("mid_band_gain")
    if quantity == "miller_estimate":
        return report.miller_estimate, None
    if quantity == "bandwidth":
        return report.bandwidth, reference.get("bandwidth")
    if quantity == "optimism":
        solved = reference.get("bandwidth")
        return report.miller_estimate / report.bandwidth, report.miller_estimate / solved if solved else None
    if quantity == "pole_ratio":
        return pole_ratio(report.poles), None
    if quantity == "time_constant_estimate":
        return report.time_constant_estimate, None
    raise KeyError(quantity)


def analyse(deck=STAGE, source=1e3, load=None, folder=None):
    return analyse_stage(deck, INPUT, OUTPUT, CONTROL, source, load, folder=folder)


def run(deck=STAGE, folder=None):
    """Every figure of FIGURES and NODES, one intoc analysis for each source and load."""
    deck = Path(deck)
    result = Result(deck, netlist.parse(deck).params)
    reports = result.reports

    def report_at(source, load):
        if (source, load) not in reports:
            keep = None
            if folder is not None:
                keep = Path(folder) / (f"rs{source:g}" + (f"_cl{load:g}" if load else ""))
            reports[source, load] = analyse(deck, source, load, keep)
        return reports[source, load]

    for figure in FIGURES:
        intoc_value, ngspice_value = value(figure.quantity, report_at(figure.source, figure.load))
        result.rows.append(Row(figure, intoc_value, ngspice_value))
    for source, load, essay in NODES:
        report = report_at(source, load)
        entry = next(entry for entry in report.nodes if entry["node"] == report.dominant_node)
        result.nodes.append(NodeRow(source, load, essay, report.dominant_node, entry["participation"]))
    return result


def sweep(resistances, load=None, deck=STAGE):
    """intoc's report at each source resistance, for the essay's figures against the source."""
    return [analyse(deck, resistance, load) for resistance in resistances]


def text(result):
    def column(number, unit=""):
        if number is None:
            return "-"
        return si(number) + unit if unit else f"{number:.5g}"

    params = " ".join(f"{name}={value}" for name, value in result.params)
    lines = ['intoc paper: the common-emitter stage of "The node the bandwidth belongs to"',
             f"stage {result.deck} ({params})", "",
             f"{'figure':<30} {'source':>8} {'load':>6} {'essay':>9} {'intoc':>9} {'ngspice':>9} {'error':>8}"]
    for row in result.rows:
        figure = row.figure
        unit = UNITS.get(figure.quantity, "")
        lines.append(f"{QUANTITIES[figure.quantity]:<30} {si(figure.source) + 'ohm':>8} "
                     f"{column(figure.load, 'F'):>6} {column(figure.essay, unit):>9} {column(row.value, unit):>9} "
                     f"{column(row.ngspice, unit):>9} {100 * row.error:>+7.2f}%"
                     + ("" if row.within else "  MISS"))
    for row in result.nodes:
        lines.append(f"{'node that sets the bandwidth':<30} {si(row.source) + 'ohm':>8} {column(row.load, 'F'):>6} "
                     f"{row.essay:>9} {row.node:>9} {'':>9} {'':>8}  participation {row.participation:.3f}"
                     + ("" if row.within else "  MISS"))
    lines.append("")
    misses = result.misses
    if misses:
        lines.append(f"{len(misses)} of {len(result.rows) + len(result.nodes)} figures miss the essay "
                     f"by more than {100 * TOLERANCE:g}%")
    else:
        lines.append(f"all {len(result.rows)} figures within {100 * TOLERANCE:g}% of the essay, "
                     f"and the node of all {len(result.nodes)} cases as the essay reads it")
    return "\n".join(lines) + "\n"


def as_dict(result):
    def number(value):
        return None if value is None else float(value)

    return {
        "deck": str(result.deck), "params": dict(result.params), "tolerance": TOLERANCE,
        "figures": [{"name": row.figure.name, "quantity": row.figure.quantity, "source": row.figure.source,
                     "load": row.figure.load, "essay": row.figure.essay, "intoc": number(row.value),
                     "ngspice": number(row.ngspice), "error": number(row.error), "within": bool(row.within)}
                    for row in result.rows],
        "nodes": [{"source": row.source, "load": row.load, "essay": row.essay, "intoc": row.node,
                   "participation": number(row.participation), "within": row.within} for row in result.nodes],
    }
