"""One stage analysed at its ngspice operating point, and the report as a table, JSON and plot."""

import math
import os
import tempfile
from pathlib import Path

import numpy as np

from . import analysis, check, netlist, network, ngspice, oppoint


class StageError(ValueError):
    pass


ERRORS = (StageError, netlist.NetlistError, oppoint.OperatingPointError, network.NetworkError,
          analysis.AnalysisError, ngspice.NgspiceError, OSError)


def analyse_stage(path, input_source, output, control=None, source_resistance=None, load=None,
                  mid_band=None, folder=None, kept=None):
    """Analyse one stage of a netlist at its ngspice operating point, with the ngspice AC reference
    and the verdict of the two against each other. An error names the run folder only where it is
    kept, which a given folder is unless the caller says otherwise."""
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
        kept = bool(folder) if kept is None else kept
        folder = Path(folder) if folder else Path(scratch)
        with ngspice.Session(deck, folder / "ngspice", kept=kept) as session:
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
             + (f", source {si(report.source_resistance)}ohm" if report.source_resistance else "")
             + (f", load {si(report.load)}F" if report.load else ""), ""]
    lines += operating_point_text(report)

    width = max(len(entry["node"]) for entry in report.nodes) + 1
    lines.append(f"{'node':<{width}} {'R':>10} {'C':>10} {'tau':>10} {'share':>7} {'partic.':>8}")
    for entry in sorted(report.nodes, key=lambda entry: -entry["time_constant"]):
        if entry["resistance"] == 0:
            continue
        lines.append(f"{entry['node']:<{width}} {si(entry['resistance']) + 'ohm':>10} "
                     f"{si(entry['capacitance']) + 'F':>10} {si(entry['time_constant']) + 's':>10} "
                     f"{entry['share']:>7.3f} {entry['participation']:>8.3f}")
    dominant = report.dominant_mode
    largest = _entry(report, report.largest_node)
    if dominant is not None:
        lines.append(f"dominant node: {report.dominant_node}, participation "
                     f"{_entry(report, report.dominant_node)['participation']:.3f} in the {si(dominant.hertz)}Hz pole"
                     + (f", tied with {', '.join(report.tied)}" if report.tied else ""))
    else:
        lines.append(f"dominant node: {report.dominant_node}, no pole above {si(report.mid_band)}Hz")
    lines.append(f"largest time constant: {report.largest_node}, {largest['share']:.3f} of T")
    if report.doublets:
        lines.append("doublets: " + ", ".join(f"{si(mode.hertz)}Hz (weight {abs(mode.weight):.2g})"
                                               for mode in report.doublets))
    lines.append("")

    if report.miller_gain is not None:
        lines.append(f"Miller multiplier (gain from {report.control} to {report.output}): "
                     f"{report.miller_gain:.4g}"
                     + (f", ngspice {reference['control_gain']:.4g}" if "control_gain" in reference else ""))
    else:
        lines.append(f"Miller estimate: not defined, {report.miller_note}")
    lines.append(f"gain from {report.input} to {report.output}: {-report.source_gain:.4g} at DC, "
                 f"{report.mid_band_gain:.4g} in magnitude at {si(report.mid_band)}Hz"
                 + (f", ngspice {reference['mid_band_gain']:.4g}" if reference else ""))
    lines.append(f"mid-band frequency {si(report.mid_band)}Hz, "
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
        lines.append(f"{name:<26} {si(value) + 'Hz':>10} {(si(solved) + 'Hz') if solved else 'none':>11} {ratio}")
    lines.append("")

    lines.append(f"time-constant sum T {si(report.time_constant_sum)}s, b1 {si(report.b1)}s, "
                 f"-sum 1/p {si(report.pole_sum)}s, delay D {si(report.delay)}s")
    lines.append(f"{'pole':>10}  {'kind':<22} {'weight':>10} {'term of D':>10}")
    for mode in report.modes:
        marker = "" if mode.hertz > report.mid_band else "  below mid-band"
        lines.append(f"{si(mode.hertz) + 'Hz':>10}  {mode.kind:<22} {_complex(mode.weight):>10} "
                     f"{si(mode.term) + 's':>10}{marker}")
    if report.roots is not None:
        lines.append("roots of det(G + sC): " + ", ".join(f"{si(abs(root) / (2 * math.pi))}Hz"
                                                         for root in report.roots))
    if report.floating:
        lines.append("floating nodes, reduced by charge conservation: " + ", ".join(report.floating))
    if report.opened:
        lines.append("DC-path inductors left open: " + ", ".join(report.opened))
    if report.shorted:
        altered = reference.get("altered", {})
        lines.append("coupling capacitors shorted: " + ", ".join(
            f"{name} ({si(report.across[name])}ohm across it"
            + (f", {si(altered[name])}F in ngspice AC)" if name in altered else ")") for name in report.shorted))
    if report.expansion:
        lines.append(f"pole expansion against H: at most {max(report.expansion.values()):.2g} of the gain, "
                     f"at {len(report.expansion)} frequencies up to {si(max(report.expansion))}Hz")
    if report.agreement:
        lines.append(agreement_line(report.agreement))
    return "\n".join(lines) + "\n"


def mosfet_rows(report):
    """Each MOSFET's bias as ngspice's BSIM4 gives it, positive for either type in the forward mode."""
    rows = []
    for device in report.devices:
        if device.kind != "m":
            continue
        values = device.values
        rows.append({"device": instance_name(device), "id": values["id"], "gm": values["gm"],
                     "gds": values["gds"], "gm_id": values["gm"] / abs(values["id"]) if values["id"] else None,
                     "vgs": values["vgs"], "vds": values["vds"], "vdsat": values["vdsat"],
                     "vds_vdsat": abs(values["vds"]) - values["vdsat"]})
    return rows


def instance_name(device):
    """A MOSFET by the instance that the deck writes: xm1 for the kit's m.xm1.msky130_fd_pr__nfet_01v8."""
    path = device.name.partition(".")[2] or device.name
    parent, _, inner = path.rpartition(".")
    if parent and device.model and device.model.partition(":")[0] == parent:
        return parent
    return path


def operating_point_text(report):
    lines = ["operating point"]
    voltages = [f"{node} {voltage:.4f}" for node, voltage in report.voltages.items()]
    for start in range(0, len(voltages), 6):
        lines.append("  " + "   ".join(voltages[start:start + 6]))
    rows = mosfet_rows(report)
    if rows:
        width = max(len(row["device"]) for row in rows) + 1
        lines.append(f"{'MOSFET':<{width}} {'ID':>9} {'gm':>9} {'gds':>9} {'gm/ID':>6} {'VGS':>7} {'VDS':>7} "
                     f"{'VDS-VDSAT':>9}")
        for row in rows:
            gm_id = f"{row['gm_id']:>6.2f}" if row["gm_id"] is not None else f"{'none':>6}"
            lines.append(f"{row['device']:<{width}} {si(row['id']) + 'A':>9} {si(row['gm']) + 'S':>9} "
                         f"{si(row['gds']) + 'S':>9} {gm_id} {row['vgs']:>7.4f} {row['vds']:>7.4f} "
                         f"{row['vds_vdsat']:>9.4f}")
    return lines + [""]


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
        "voltages": report.voltages, "mosfets": mosfet_rows(report),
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
            bode.axvline(value, color=colour, linestyle="--", label=f"{name} {si(value)}Hz")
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
                         label=f"bandwidth {si(report.bandwidth)}Hz")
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


def plot_path(text):
    """Where the plot goes: .png is added where the name lacks it, and the folder must exist."""
    path = Path(text)
    if path.suffix.lower() != ".png":
        path = path.with_name(path.name + ".png")
    if not path.parent.is_dir():
        raise StageError(f"the plot {text} has no folder {path.parent}")
    return path


def write_plot(report, path):
    """The plot, written whole or not at all."""
    path = plot_path(path)
    partial = path.with_name(f".{path.name}.partial.png")
    try:
        plot(report, partial)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def si(value):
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

