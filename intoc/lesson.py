"""`intoc lesson`: the common-source stage of "Poles, zeros and the Miller effect" beside the lesson's figures."""

import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import analysis, netlist, ngspice
from .stage import analyse_stage

STAGE = Path(__file__).with_name("lesson_stage.spice")
INPUT, OUTPUT, CONTROL = "vin", "out", "g"
CAPACITOR = "cf"
DEVICE = "m.xm1.msky130_fd_pr__nfet_01v8"
OUTPUT_BIAS = 0.9
BIAS_LIMIT = 1e-3           # v(out) at the found VIN, in volts from OUTPUT_BIAS
SWEEP_STEP = 1e-3
FINE_SPAN = 2e-3            # either side of the first crossing
FINE_STEP = 10e-6


@dataclass(frozen=True)
class Case:
    name: str
    place: str              # where the 20 fF goes
    lesson: float           # the lesson's -3 dB frequency


# "Why a capacitor across a gain looks larger" (VIN), "The dominant pole sets the unity-gain
# frequency" (gm, a0, 8.51 and 51.2 MHz) and "Try it" (ro, 98.9 MHz)
LESSON_BIAS = {"vin": 0.7815, "gm": 322.8e-6, "ro": 62.64e3, "gain": 7.315}
CASES = (Case("none", "absent", 98.9e6),
         Case("ground", "gate to ground", 51.2e6),
         Case("drain", "gate to drain", 8.51e6))


@dataclass
class Bias:
    vin: float
    output: float           # v(out) at vin
    gm: float
    gds: float
    version: str

    @property
    def ro(self):
        return 1 / self.gds


@dataclass
class Row:
    case: Case
    report: analysis.Report

    @property
    def ngspice(self):
        return self.report.reference["bandwidth"]

    @property
    def intoc(self):
        return self.report.bandwidth

    @property
    def participation(self):
        return next(entry["participation"] for entry in self.report.nodes
                    if entry["node"] == self.report.dominant_node)


@dataclass
class Result:
    deck: Path
    bias: Bias
    rows: list = field(default_factory=list)

    def row(self, name):
        return next(row for row in self.rows if row.case.name == name)

    @property
    def gain(self):
        """The gain from g to out without the capacitor: ngspice AC at the mid-band frequency, and intoc's."""
        report = self.row("none").report
        return report.reference["control_gain"], report.miller_gain


def error(value, lesson):
    """value against the lesson's figure, relative to the lesson's."""
    if not lesson:
        raise analysis.AnalysisError("a lesson figure of zero has no relative error")
    return value / lesson - 1


def case_deck(text, case, vin=None):
    """The embedded deck with the capacitor placed for one case and, given one, vin's DC value."""
    lines = text.splitlines()

    def card(name):
        found = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == name]
        if len(found) != 1:
            raise netlist.NetlistError(f"the lesson's deck needs exactly one {name} card, it has {len(found)}")
        return found[0]

    source = card(INPUT)
    if vin is not None:
        lines[source] = " ".join(lines[source].split()[:3] + ["dc", repr(float(vin))])
    capacitor = card(CAPACITOR)
    words = lines[capacitor].split()
    if case == "ground":
        lines[capacitor] = " ".join(words[:2] + ["0"] + words[3:])
    elif case == "none":
        del lines[capacitor]
    elif case != "drain":
        raise KeyError(case)
    return "\n".join(lines).replace("$PDK_ROOT", str(ngspice.pdk_root())) + "\n"


def bias_commands(supply):
    """A DC sweep of vin to the first crossing of OUTPUT_BIAS at the output, a fine sweep around it,
    and the `op` there."""
    return [
        "version -s",
        f"dc {INPUT} 0 {supply!r} {SWEEP_STEP!r}",
        f"meas dc coarse when v({OUTPUT})={OUTPUT_BIAS!r}",
        f"let low = coarse - {FINE_SPAN!r}",
        f"let high = coarse + {FINE_SPAN!r}",
        f"dc {INPUT} $&low $&high {FINE_STEP!r}",
        f"meas dc vbias when v({OUTPUT})={OUTPUT_BIAS!r}",
        f"alter {INPUT} dc = vbias",
        "op",
        "set numdgt = 12",
        f"print v({OUTPUT}) @{DEVICE}[gm] @{DEVICE}[gds]",
    ]


def read_bias(output):
    """The bias from the run's output; a missing figure or a v(out) off its target raises."""
    values = ngspice.figures(output)
    wanted = ("vbias", f"v({OUTPUT})", f"@{DEVICE}[gm]", f"@{DEVICE}[gds]")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ngspice.NgspiceError(f"the bias run printed no {', '.join(missing)}")
    version = re.search(r"\bngspice-(\S+)", output)
    if not version:
        raise ngspice.NgspiceError("the bias run printed no ngspice version")
    bias = Bias(values["vbias"], values[f"v({OUTPUT})"], values[f"@{DEVICE}[gm]"],
                values[f"@{DEVICE}[gds]"], version.group(1))
    settled(bias.output)
    return bias


def settled(output):
    if not abs(output - OUTPUT_BIAS) <= BIAS_LIMIT:
        raise analysis.AnalysisError(f"v({OUTPUT}) is {output:.6g} V at the found bias, "
                                     f"more than {1e3 * BIAS_LIMIT:g} mV from {OUTPUT_BIAS:g} V")


def find_bias(path, folder, kept=True):
    """vin for v(out) = OUTPUT_BIAS, from one ngspice run of the deck at path."""
    deck = netlist.parse(path)
    supply = netlist.si_value(deck.element("vdd").value)
    return read_bias(ngspice.run(deck.deck() + ngspice.control(*bias_commands(supply)), folder, kept=kept))


def run(folder=None):
    """The bias, then one intoc analysis of each case at that bias."""
    deck = Path(STAGE)
    text = deck.read_text()
    kept = folder is not None
    with tempfile.TemporaryDirectory(prefix="intoc-lesson-") as scratch:
        folder = Path(folder) if folder else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)

        path = folder / "bias.spice"
        path.write_text(case_deck(text, "none"))
        result = Result(deck, find_bias(path, folder / "bias", kept))

        for case in CASES:
            path = folder / f"{case.name}.spice"
            path.write_text(case_deck(text, case.name, result.bias.vin))
            report = analyse_stage(path, INPUT, OUTPUT, CONTROL, folder=folder / case.name, kept=kept)
            if report.bandwidth is None or report.reference["bandwidth"] is None:
                raise analysis.AnalysisError(f"no -3 dB point with the capacitor {case.place}")
            if report.miller_gain is None:
                raise analysis.AnalysisError(f"no gain from {CONTROL} to {OUTPUT}: {report.miller_note}")
            result.rows.append(Row(case, report))
    return result


def text(result):
    bias = result.bias
    ngspice_gain, intoc_gain = result.gain
    version = f"ngspice {bias.version}"
    lines = ['intoc lesson: the common-source stage of "Poles, zeros and the Miller effect"',
             f"stage {result.deck}: nfet 2/0.15, RD 36 kohm, 100 kohm source, 50 fF load", "",
             f"{f'bias for v(out) = {OUTPUT_BIAS:g} V':<28} {'lesson':>8} {version:>11} {'difference':>11}",
             f"{'VIN (V)':<28} {LESSON_BIAS['vin']:>8.4f} {bias.vin:>11.7f} "
             f"{1e3 * (bias.vin - LESSON_BIAS['vin']):>+8.4f} mV",
             f"{'v(out) at VIN (V)':<28} {OUTPUT_BIAS:>8.4f} {bias.output:>11.7f} "
             f"{1e3 * (bias.output - OUTPUT_BIAS):>+8.4f} mV"]
    for label, lesson, ours, scale in (("gm (uS)", LESSON_BIAS["gm"], bias.gm, 1e-6),
                                       ("ro (kohm)", LESSON_BIAS["ro"], bias.ro, 1e3),
                                       ("gain g to out, ngspice AC", LESSON_BIAS["gain"], ngspice_gain, 1),
                                       ("gain g to out, intoc", LESSON_BIAS["gain"], intoc_gain, 1)):
        lines.append(f"{label:<28} {lesson / scale:>8.4g} {ours / scale:>11.6g} "
                     f"{100 * error(ours, lesson):>+8.3f} %")
    lines.append("")

    lines.append(f"{'20 fF capacitor':<16} {'lesson':>7} {version:>11} {'error':>8} {'intoc':>9} {'error':>8} "
                 f"{'Miller':>9} {'T est.':>9}  dominant node")
    lines.append(f"{'':<16} {'MHz':>7} {'MHz':>11} {'':>8} {'MHz':>9} {'':>8} {'MHz':>9} {'MHz':>9}")
    for row in result.rows:
        report = row.report
        lines.append(f"{row.case.place:<16} {row.case.lesson / 1e6:>7.3g} {row.ngspice / 1e6:>11.4f} "
                     f"{100 * error(row.ngspice, row.case.lesson):>+7.2f}% {row.intoc / 1e6:>9.4f} "
                     f"{100 * error(row.intoc, row.case.lesson):>+7.2f}% {report.miller_estimate / 1e6:>9.4g} "
                     f"{report.time_constant_estimate / 1e6:>9.4g}  "
                     f"{report.dominant_node} ({row.participation:.3f})")
    lines += ["", "intoc: the solved -3 dB frequency, Miller: the Miller estimate at g, T est.: 1/(2 pi T), "
              "dominant node: its participation in the dominant pole"]
    return "\n".join(lines) + "\n"


def as_dict(result):
    bias = result.bias
    ngspice_gain, intoc_gain = result.gain
    return {
        "deck": str(result.deck), "ngspice_version": bias.version,
        "bias": {"target": OUTPUT_BIAS, "output": bias.output,
                 "lesson": dict(LESSON_BIAS),
                 "ngspice": {"vin": bias.vin, "gm": bias.gm, "ro": bias.ro, "gain": ngspice_gain},
                 "intoc": {"gain": intoc_gain}},
        "cases": [{"case": row.case.name, "capacitor": row.case.place, "lesson": row.case.lesson,
                   "ngspice": row.ngspice, "intoc": row.intoc,
                   "ngspice_error": error(row.ngspice, row.case.lesson),
                   "intoc_error": error(row.intoc, row.case.lesson),
                   "miller_estimate": row.report.miller_estimate,
                   "time_constant_estimate": row.report.time_constant_estimate,
                   "delay_estimate": row.report.delay_estimate,
                   "dominant_node": row.report.dominant_node, "participation": row.participation,
                   "miller_gain": row.report.miller_gain}
                  for row in result.rows],
    }
