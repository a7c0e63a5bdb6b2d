"""The intoc command line."""

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import analysis, check, gmid, lesson, netlist, network, ngspice, oppoint, paper, sizing

ERRORS = (netlist.NetlistError, oppoint.OperatingPointError, network.NetworkError,
          analysis.AnalysisError, ngspice.NgspiceError, OSError)


def analyse_stage(path, input_source, output, control=None, source_resistance=None, load=None,
                  mid_band=None, folder=None):
    """Analyse one stage of a netlist at its ngspice operating point, with the ngspice AC reference
    and the verdict of the two against each other."""
    deck_netlist = netlist.parse(path)
    input_source, output = input_source.lower(), output.lower()
    source = deck_netlist.element(input_source)
    if source.kind not in "vi" or "." in source.name:
        raise netlist.NetlistError(f"{input_source} is not a top-level voltage or current source of {path}")
    nodes = deck_netlist.nodes()
    if output not in nodes:
        raise netlist.NetlistError(f"output node {output} is not in {path}")
    if control is None:
        control = source.nodes[0] if source.nodes[0] not in netlist.GROUND else None
    elif control.lower() not in nodes:
        raise netlist.NetlistError(f"control node {control} is not in {path}")

    deck = deck_netlist.deck(
        series_resistance=(input_source, source_resistance) if source_resistance else None,
        load=(output, load) if load else None)

    with tempfile.TemporaryDirectory(prefix="intoc-") as scratch:
        folder = Path(folder) if folder else Path(scratch)
        with ngspice.Session(deck, folder / "ngspice") as session:
            point = oppoint.solve(session)
            stage = network.build(point, input_source)
            report = analysis.analyse(stage, output, control, mid_band)
            sources = [device.name for device in point.devices if device.kind in "vi"]
            reference_control = control if report.miller_gain is not None else None
            altered = check.altered_capacitors(stage, report.mid_band)
            report.reference = check.measure(session, input_source, output, sources, report.mid_band,
                                             reference_control, altered)
            report.agreement = check.agreement(report.bandwidth, report.mid_band_gain, report.reference)
    report.netlist = str(path)
    report.voltages = point.voltages
    report.currents = point.currents
    report.devices = point.devices
    report.input = input_source
    report.source_resistance = source_resistance
    report.load = load
    return report


def text(report):
    """The report as the table a designer reads."""
    reference = report.reference or {}
    solved = reference.get("bandwidth")
    lines = [f"intoc analyse {report.netlist}: input {report.input}, output {report.output}"
             + (f", control {report.control}" if report.control else "")
             + (f", source {_si(report.source_resistance)}ohm" if report.source_resistance else "")
             + (f", load {_si(report.load)}F" if report.load else ""), ""]

    width = max(len(entry["node"]) for entry in report.nodes) + 1
    lines.append(f"{'node':<{width}} {'R':>10} {'C':>10} {'tau':>10} {'share':>7} {'partic.':>8}")
    for entry in sorted(report.nodes, key=lambda entry: -entry["time_constant"]):
        if entry["resistance"] == 0:
            continue
        lines.append(f"{entry['node']:<{width}} {_si(entry['resistance']) + 'ohm':>10} "
                     f"{_si(entry['capacitance']) + 'F':>10} {_si(entry['time_constant']) + 's':>10} "
                     f"{entry['share']:>7.3f} {entry['participation']:>8.3f}")
    dominant = report.dominant_mode
    largest = _entry(report, report.largest_node)
    if dominant is not None:
        lines.append(f"dominant node: {report.dominant_node}, participation "
                     f"{_entry(report, report.dominant_node)['participation']:.3f} in the {_si(dominant.hertz)}Hz pole"
                     + (f", tied with {', '.join(report.tied)}" if report.tied else ""))
    else:
        lines.append(f"dominant node: {report.dominant_node}, no pole above {_si(report.mid_band)}Hz")
    lines.append(f"largest time constant: {report.largest_node}, {largest['share']:.3f} of T")
    if report.doublets:
        lines.append("doublets: " + ", ".join(f"{_si(mode.hertz)}Hz (weight {abs(mode.weight):.2g})"
                                               for mode in report.doublets))
    lines.append("")

    if report.miller_gain is not None:
        lines.append(f"Miller multiplier (gain from {report.control} to {report.output}): "
                     f"{report.miller_gain:.4g}"
                     + (f", ngspice {reference['control_gain']:.4g}" if "control_gain" in reference else ""))
    else:
        lines.append(f"Miller estimate: not defined, {report.miller_note}")
    lines.append(f"gain from {report.input} to {report.output}: {-report.source_gain:.4g} at DC, "
                 f"{report.mid_band_gain:.4g} in magnitude at {_si(report.mid_band)}Hz"
                 + (f", ngspice {reference['mid_band_gain']:.4g}" if reference else ""))
    lines.append(f"mid-band frequency {_si(report.mid_band)}Hz, "
                 + ("given" if report.mid_band_given else "default")
                 + f", d ln|H|/d ln f = {report.mid_band_slope:.2g} there")
    lines.append("")

    lines.append(f"{'estimate':<26} {'f':>10} {'ngspice AC':>11} {'ratio':>7}")
    estimates = [("Miller estimate", report.miller_estimate),
                 ("time-constant sum", report.time_constant_estimate),
                 ("delay", report.delay_estimate),
                 ("dominant pole", report.dominant_pole if dominant is not None else None),
                 ("solved bandwidth", report.bandwidth)]
    for name, value in estimates:
        if value is None:
            lines.append(f"{name:<26} {'none':>10}")
            continue
        ratio = f"{value / solved:>7.3f}" if solved else ""
        lines.append(f"{name:<26} {_si(value) + 'Hz':>10} {(_si(solved) + 'Hz') if solved else 'none':>11} {ratio}")
    lines.append("")

    lines.append(f"time-constant sum T {_si(report.time_constant_sum)}s, b1 {_si(report.b1)}s, "
                 f"-sum 1/p {_si(report.pole_sum)}s, delay D {_si(report.delay)}s")
    lines.append(f"{'pole':>10}  {'kind':<22} {'weight':>10} {'term of D':>10}")
    for mode in report.modes:
        marker = "" if mode.hertz > report.mid_band else "  below mid-band"
        lines.append(f"{_si(mode.hertz) + 'Hz':>10}  {mode.kind:<22} {_complex(mode.weight):>10} "
                     f"{_si(mode.term) + 's':>10}{marker}")
    if report.roots is not None:
        lines.append("roots of det(G + sC): " + ", ".join(f"{_si(abs(root) / (2 * math.pi))}Hz"
                                                         for root in report.roots))
    if report.floating:
        lines.append("floating nodes, reduced by charge conservation: " + ", ".join(report.floating))
    if report.opened:
        lines.append("DC-path inductors left open: " + ", ".join(report.opened))
    if report.shorted:
        altered = reference.get("altered", {})
        lines.append("coupling capacitors shorted: " + ", ".join(
            f"{name} ({_si(report.across[name])}ohm across it"
            + (f", {_si(altered[name])}F in ngspice AC)" if name in altered else ")") for name in report.shorted))
    if report.expansion:
        lines.append(f"pole expansion against H: at most {max(report.expansion.values()):.2g} of the gain, "
                     f"at {len(report.expansion)} frequencies up to {_si(max(report.expansion))}Hz")
    if report.agreement:
        lines.append(agreement_line(report.agreement))
    return "\n".join(lines) + "\n"


def agreement_line(agreement, subject="intoc's network"):
    parts = []
    for name, label in (("bandwidth", "bandwidth"), ("mid_band_gain", "mid-band gain")):
        error = agreement[name]["error"]
        parts.append(f"{label} " + ("none" if error is None else f"{100 * error:+.3g}%"))
    figures = ", ".join(parts) + f", limit {100 * agreement['limit']:g}%"
    if agreement["verdict"] == "match":
        return f"{subject} matches ngspice AC: {figures}"
    return f"{subject} does not match ngspice AC: {figures}"


def _entry(report, node):
    return next(entry for entry in report.nodes if entry["node"] == node)


def _complex(value):
    if abs(value.imag) <= 1e-3 * abs(value):
        return f"{value.real:.3g}"
    return f"{value.real:.3g}{value.imag:+.2g}j"


def as_dict(report):
    def number(value):
        if isinstance(value, complex):
            return {"real": value.real, "imag": value.imag}
        return None if value is None else float(value)

    return {
        "netlist": report.netlist, "input": report.input, "output": report.output,
        "control": report.control, "source_resistance": report.source_resistance, "load": report.load,
        "nodes": [{key: (number(value) if key != "node" else value) for key, value in entry.items()}
                  for entry in report.nodes],
        "dominant_node": report.dominant_node, "tied": report.tied,
        "largest_node": report.largest_node,
        "terms": [{key: (number(value) if key not in ("element", "kind") else value)
                   for key, value in term.items()} for term in report.terms],
        "time_constant_sum": report.time_constant_sum, "b1": report.b1, "pole_sum": report.pole_sum,
        "poles": [{"value": number(pole.value), "hertz": pole.hertz, "kind": pole.kind} for pole in report.poles],
        "modes": [{"poles": [number(value) for value in mode.poles], "hertz": mode.hertz, "kind": mode.kind,
                   "weight": number(mode.weight), "term": mode.term, "time_constant": mode.time_constant}
                  for mode in report.modes],
        "dominant_mode": None if report.dominant_mode is None else report.modes.index(report.dominant_mode),
        "doublets": [report.modes.index(mode) for mode in report.doublets],
        "delay": report.delay, "delay_estimate": number(report.delay_estimate),
        "roots": None if report.roots is None else [number(root) for root in report.roots],
        "miller_gain": number(report.miller_gain), "miller_note": report.miller_note,
        "source_gain": report.source_gain,
        "miller_capacitance": number(report.miller_capacitance),
        "input_resistance": number(report.input_resistance),
        "miller_estimate": number(report.miller_estimate),
        "time_constant_estimate": report.time_constant_estimate,
        "dominant_pole": report.dominant_pole,
        "mid_band": report.mid_band, "mid_band_given": report.mid_band_given,
        "mid_band_slope": report.mid_band_slope, "mid_band_gain": report.mid_band_gain,
        "dc_gain": report.dc_gain, "bandwidth": number(report.bandwidth),
        "floating": report.floating, "opened": report.opened, "shorted": report.shorted,
        "across": report.across,
        "expansion": [{"frequency": frequency, "error": error} for frequency, error in report.expansion.items()],
        "ngspice": report.reference, "agreement": report.agreement,
        "voltages": report.voltages,
    }


def plot(report, path):
    """Bode plot with both estimates marked, and the pole map."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (bode, pole_map) = pyplot.subplots(1, 2, figsize=(11, 4.2))
    top = max(report.bandwidth or report.mid_band * 1e3, report.dominant_pole) * 100
    frequencies = np.logspace(math.log10(report.mid_band), math.log10(top), 400)
    magnitude = [20 * math.log10(abs(analysis.response(report.reduced, f)) / report.mid_band_gain)
                 for f in frequencies]
    bode.semilogx(frequencies, magnitude, color="black", label="intoc network")
    marks = [("Miller estimate", report.miller_estimate, "tab:red"),
             ("time-constant sum", report.time_constant_estimate, "tab:blue"),
             ("delay", report.delay_estimate, "tab:purple"),
             ("ngspice AC -3 dB", (report.reference or {}).get("bandwidth"), "tab:green")]
    for name, value, colour in marks:
        if value:
            bode.axvline(value, color=colour, linestyle="--", label=f"{name} {_si(value)}Hz")
    bode.axhline(-3, color="grey", linewidth=0.5)
    bode.set_xlabel("frequency (Hz)")
    bode.set_ylabel("gain against mid-band (dB)")
    bode.set_ylim(min(magnitude) - 3, max(magnitude) + 3)
    bode.legend(fontsize=8)
    bode.grid(True, which="both", linewidth=0.3)

    for pole in report.poles:
        colour = "tab:red" if pole.value.real > 0 else "black"
        pole_map.plot(max(abs(pole.value.real), 1e-3) / (2 * math.pi), pole.value.imag / (2 * math.pi),
                      "x", color=colour, markersize=8)
    if report.bandwidth:
        pole_map.axvline(report.bandwidth, color="tab:green", linestyle="--", linewidth=0.8,
                         label=f"bandwidth {_si(report.bandwidth)}Hz")
        pole_map.legend(fontsize=8)
    pole_map.set_xscale("log")
    pole_map.set_yscale("symlog", linthresh=1.0)
    reals = [max(abs(pole.value.real), 1e-3) / (2 * math.pi) for pole in report.poles] or [1.0]
    imaginary = max([abs(pole.value.imag) / (2 * math.pi) for pole in report.poles] + [1.0])
    pole_map.set_xlim(min(reals) / 3, max(reals + [report.bandwidth or 0]) * 3)
    pole_map.set_ylim(-imaginary * 10, imaginary * 10)
    pole_map.set_xlabel("|real part| (Hz), right half-plane in red")
    pole_map.set_ylabel("imaginary part (Hz)")
    pole_map.set_title("poles")
    pole_map.grid(True, which="both", linewidth=0.3)

    figure.suptitle(f"{Path(report.netlist).name}: {report.input} to {report.output}")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="intoc", description="Which node of a stage owns its bandwidth.")
    commands = parser.add_subparsers(dest="command", required=True)
    analyse = commands.add_parser("analyse", help="node time constants, Miller estimate, poles and bandwidth")
    analyse.add_argument("netlist")
    analyse.add_argument("--input", required=True, help="the input voltage or current source")
    analyse.add_argument("--output", required=True, help="the output node")
    analyse.add_argument("--control", help="the control node (gate or base); default: the input source's node")
    analyse.add_argument("--source-resistance", help="resistance put in series with the input source")
    analyse.add_argument("--load", help="capacitance added from the output node to ground")
    analyse.add_argument("--mid-band", help="mid-band frequency of the -3 dB search; by default a hundredth "
                                            "of the lowest pole that weighs at DC, or lower until flat")
    analyse.add_argument("--json", action="store_true", help="print the figures as JSON")
    analyse.add_argument("--plot", help="write a PNG Bode plot and pole map")
    analyse.add_argument("--keep", help="keep the ngspice run folders here")
    essay = commands.add_parser("paper", help='the stage of "The node the bandwidth belongs to" against its figures')
    essay.add_argument("--deck", default=str(paper.STAGE), help="the stage (default: the embedded essay stage)")
    essay.add_argument("--json", action="store_true", help="print the figures as JSON")
    essay.add_argument("--keep", help="keep the ngspice run folders here")
    gmid.add_arguments(commands.add_parser("gmid", help="build the gm/ID tables, or look a point up in them"))
    lesson.add_arguments(commands.add_parser(
        "lesson", help='the stage of "Poles, zeros and the Miller effect" beside its figures'))
    sizing.add_arguments(commands.add_parser("size", help="a sizing from the gm/ID tables, re-analysed"))
    arguments = parser.parse_args(argv)
    if arguments.command == "paper":
        return paper_command(arguments)
    if arguments.command == "gmid":
        return gmid.command(arguments)
    if arguments.command == "lesson":
        return lesson.command(arguments)
    if arguments.command == "size":
        return sizing.command(arguments)

    try:
        report = analyse_stage(
            arguments.netlist, arguments.input, arguments.output, arguments.control,
            quantity(arguments.source_resistance, "--source-resistance", "ohm"),
            quantity(arguments.load, "--load", "f"),
            quantity(arguments.mid_band, "--mid-band", "hz"), arguments.keep)
        if arguments.plot:
            _write_atomic(arguments.plot, lambda path: plot(report, path))
    except ERRORS as error:
        print(f"intoc: error: {error}", file=sys.stderr)
        return 2

    if arguments.json:
        print(json.dumps(as_dict(report), indent=1))
    else:
        sys.stdout.write(text(report))
    if report.agreement["verdict"] != "match":
        print(f"intoc: {agreement_line(report.agreement, 'the network')}", file=sys.stderr)
        return 1
    return 0


def paper_command(arguments):
    """0 when every figure is within the tolerance of the essay's, 1 on a miss, 2 on an error."""
    try:
        result = paper.run(arguments.deck, arguments.keep)
    except ERRORS as error:
        print(f"intoc: error: {error}", file=sys.stderr)
        return 2
    if arguments.json:
        print(json.dumps(paper.as_dict(result), indent=1))
    else:
        sys.stdout.write(paper.text(result))
    return 1 if result.misses else 0


def quantity(text, option, unit):
    """A positive number with a scale suffix and, optionally, its unit (10k, 2p, 1meg, 10kohm)."""
    if text is None:
        return None
    match = netlist.NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(3) not in ("", unit):
        raise netlist.NetlistError(f"{option} {text} is not a number in {unit}")
    value = netlist.si_value(match.group(1) + (match.group(2) or ""))
    if value <= 0:
        raise netlist.NetlistError(f"{option} {text} must be above zero")
    return value


def _write_atomic(path, writer):
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial{path.suffix}")
    try:
        writer(partial)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def _si(value):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    prefixes = [(1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]
    for scale, prefix in prefixes:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g}{prefix}"
    return f"{value:.3g}"

