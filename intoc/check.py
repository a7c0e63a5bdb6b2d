"""The reference: ngspice AC on the same deck, its -3 dB point found by narrowing a bracket."""

import math

from . import ngspice
from .analysis import HALF_POWER, impedance_across

# A 1 TF coupling capacitor swamps the conductances beside it in ngspice AC, so the reference sets
# each such capacitor to an impedance of ALTERED of what the network presents across it at mid-band.
# That impedance counts the DC-path inductors at their value: through them an open-loop amplifier
# feeds its output back to the node, which lowers the impedance there by its gain.
ALTERED = 1e-6

# intoc's network and ngspice must agree on the bandwidth and the mid-band gain to this
AGREEMENT = 5e-3

# Each AC run repeats the operating point (40 ms on colamp), so a run sweeps a grid, not a point.
DECADE_POINTS = 10
SWEEP_DECADES = 3
GRID_POINTS = 11


def frequency_text(vector, variable="frequency"):
    """Control lines that print a vector into $variable with nine significant digits.

    ngspice writes $&vector with six digits only, which is too coarse for a bracket of 1 ppm,
    so the mantissa goes out as six digits and then three single digits.
    """
    return [
        f"let exponent = floor(log10({vector}))",
        f"let mantissa = {vector} / 10^exponent",
        "if mantissa >= 10",
        "  let mantissa = mantissa / 10",
        "  let exponent = exponent + 1",
        "end",
        "if mantissa < 1",
        "  let mantissa = mantissa * 10",
        "  let exponent = exponent - 1",
        "end",
        "let upper = floor(mantissa * 1e5)",
        "let lower = floor((mantissa * 1e5 - upper) * 1000)",
        "let digit1 = floor(lower / 100)",
        "let digit2 = floor(lower / 10) - 10 * digit1",
        "let digit3 = lower - 10 * floor(lower / 10)",
        "let power = exponent - 8",
        "set mark = e",
        f'set {variable} = "$&upper$&digit1$&digit2$&digit3$mark$&power"',
    ]


def gain_at(output, control=None):
    """An AC run at $frequency; leaves |v(output)| as `gain` in the state plot.

    With a control node it also leaves -v(output)/v(control) as `control_gain`.
    """
    lines = ["ac lin 1 $frequency $frequency", "set acplot = $curplot", f"let gain = mag(v({output}))"]
    if control:
        lines.append(f"let control_gain = -real(v({output}) / v({control}))")
    lines += ["setplot $state", "let gain = {$acplot}.gain"]
    if control:
        lines.append("let control_gain = {$acplot}.control_gain")
    return lines + ["destroy $acplot"]


def sweep(kind, output):
    """An AC sweep from $start to $stop; leaves the gains and frequencies in the state plot, and in
    `found` the index of the first gain 3 dB below `reference`, or -1."""
    return [f"ac {kind} $start $stop", "set acplot = $curplot", f"let gain = mag(v({output}))",
            "let swept = real(frequency)", "setplot $state", "let gain = {$acplot}.gain",
            "let swept = {$acplot}.swept", "destroy $acplot",
            "let index = 0", "let found = -1",
            "while index < length(gain)",
            f"  if gain[index] < {HALF_POWER} * reference", "    let found = index", "    break", "  end",
            "  let index = index + 1", "end"]


def indented(lines):
    return ["  " + line for line in lines]


def commands(input_source, output, sources, mid_band, control=None, highest=1e15, tolerance=1e-6, limit=40,
             altered=None):
    lines = [f"alter @{source}[acmag] = 0" for source in sources if source != input_source]
    lines += [f"alter @{input_source}[acmag] = 1", "set numdgt = 12", "setplot new", "set state = $curplot"]
    lines += [f"alter @{name}[capacitance] = {value!r}" for name, value in sorted((altered or {}).items())]

    # mid-band reference
    lines += [f"let middle = {mid_band!r}", *frequency_text("middle"), *gain_at(output, control),
              "let reference = gain", "let low = 1", "let high = 1", "let crossed = 0"]
    if control:
        lines += ["print control_gain"]

    # bracket: sweeps of a few decades up from the mid-band frequency
    lines += ["let first = middle",
              f"while crossed < 1 and first < {highest!r}",
              *indented(frequency_text("first", "start")),
              f"  let last = first * {10 ** SWEEP_DECADES}",
              *indented(frequency_text("last", "stop")),
              *indented(sweep(f"dec {DECADE_POINTS}", output)),
              "  if found > 0", "    let low = swept[found - 1]", "    let high = swept[found]",
              "    let crossed = 1", "  else", "    let first = last", "  end", "end"]

    # narrow the bracket on a grid of points a run
    lines += ["let steps = 0",
              f"while crossed > 0 and high / low > {1 + tolerance!r} and steps < {limit}",
              *indented(frequency_text("low", "start")), *indented(frequency_text("high", "stop")),
              *indented(sweep(f"lin {GRID_POINTS}", output)),
              "  if found > 0", "    let low = swept[found - 1]", "    let high = swept[found]",
              "  else", "    let crossed = 0", "  end", "  let steps = steps + 1", "end",
              "let f3db = sqrt(low * high)",
              f"let converged = crossed * (high / low <= {1 + tolerance!r})",
              "print reference", "print f3db", "print converged"]
    return lines


def reference(deck, input_source, output, sources, mid_band, folder, control=None, altered=None):
    """ngspice's gain at the mid-band frequency, its -3 dB frequency above it and, with a
    control node, the gain from that node to the output."""
    with ngspice.Session(deck, folder) as session:
        return measure(session, input_source, output, sources, mid_band, control, altered)


def measure(session, input_source, output, sources, mid_band, control=None, altered=None):
    """The AC reference in a session whose deck is loaded (and may already hold an `op`);
    `altered` gives capacitors their AC values by name."""
    lines = commands(input_source, output, sources, mid_band, control, altered=altered)
    values = ngspice.figures(session.run(*lines))
    for name in ("reference", "f3db", "converged") + (("control_gain",) if control else ()):
        if name not in values:
            raise ngspice.NgspiceError(f"the AC reference printed no {name}")
    result = {"mid_band_gain": values["reference"],
              "bandwidth": values["f3db"] if values["converged"] == 1 else None}
    if control:
        result["control_gain"] = values["control_gain"]
    if altered:
        result["altered"] = dict(sorted(altered.items()))
    return result


def altered_capacitors(network, mid_band):
    """The AC value of each capacitor that intoc shorts: an impedance of ALTERED of the impedance across it."""
    omega = 2 * math.pi * mid_band
    return {element.name: 1 / (omega * ALTERED * abs(impedance_across(network, element, mid_band, inductors=True)))
            for element in network.large if element.kind == "capacitor"}


def agreement(bandwidth, gain, reference):
    """intoc's solved bandwidth and mid-band gain against ngspice's, each within AGREEMENT."""
    figures = {}
    verdict = "match"
    for name, ours in (("bandwidth", bandwidth), ("mid_band_gain", gain)):
        theirs = reference.get(name)
        if ours is None and theirs is None:
            figures[name] = {"intoc": None, "ngspice": None, "error": None}
            continue
        if ours is None or theirs is None or not theirs:
            error = None
            verdict = "mismatch"
        else:
            error = ours / theirs - 1
            if not abs(error) <= AGREEMENT:
                verdict = "mismatch"
        figures[name] = {"intoc": ours, "ngspice": theirs, "error": error}
    return {"verdict": verdict, "limit": AGREEMENT, **figures}
