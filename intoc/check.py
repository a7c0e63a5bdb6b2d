"""The reference: ngspice AC on the same deck, its -3 dB point bisected inside one control block."""

from . import ngspice
from .analysis import HALF_POWER



def frequency_text(vector):
    """Control lines that print a vector into $frequency with nine significant digits.

    ngspice writes $&vector with six digits only, which is too coarse for a bisection to 1 ppm,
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
        'set frequency = "$&upper$&digit1$&digit2$&digit3$mark$&power"',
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


def commands(input_source, output, sources, mid_band, control=None, highest=1e15, tolerance=1e-6, limit=200):
    lines = [f"alter @{source}[acmag] = 0" for source in sources if source != input_source]
    lines += [f"alter @{input_source}[acmag] = 1", "set numdgt = 12", "setplot new", "set state = $curplot"]

    # mid-band reference
    lines += [f"let middle = {mid_band!r}", *frequency_text("middle"), *gain_at(output, control),
              "let reference = gain", "let low = middle", "let high = middle * 10", "let crossed = 0"]
    if control:
        lines += ["print control_gain"]

    # bracket by decades
    lines += [f"while high < {highest!r}", *["  " + line for line in frequency_text("high")],
              *["  " + line for line in gain_at(output)],
              f"  if gain < {HALF_POWER} * reference", "    let crossed = 1", "    break", "  end",
              "  let low = high", "  let high = high * 10", "end"]

    # bisect on log f
    lines += ["let steps = 0", f"while crossed > 0 and high / low > {1 + tolerance!r} and steps < {limit}",
              "  let middle = sqrt(low * high)", *["  " + line for line in frequency_text("middle")],
              *["  " + line for line in gain_at(output)],
              f"  if gain >= {HALF_POWER} * reference", "    let low = middle", "  else",
              "    let high = middle", "  end", "  let steps = steps + 1", "end",
              "let f3db = sqrt(low * high)", "let converged = crossed * (high / low <= "
              f"{1 + tolerance!r})", "print reference", "print f3db", "print converged"]
    return lines


def reference(deck, input_source, output, sources, mid_band, folder, control=None):
    """ngspice's gain at the mid-band frequency, its -3 dB frequency above it and, with a
    control node, the gain from that node to the output."""
    lines = commands(input_source, output, sources, mid_band, control)
    values = ngspice.figures(ngspice.run(deck + ngspice.control(*lines), folder))
    for name in ("reference", "f3db", "converged") + (("control_gain",) if control else ()):
        if name not in values:
            raise ngspice.NgspiceError(f"the AC reference printed no {name}")
    result = {"mid_band_gain": values["reference"],
              "bandwidth": values["f3db"] if values["converged"] == 1 else None}
    if control:
        result["control_gain"] = values["control_gain"]
    return result
