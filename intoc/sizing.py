"""A common-source stage sized from the gm/ID tables for its gain, bandwidth and noise, and re-analysed."""

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lookup, ngspice
from .lesson import OUTPUT_BIAS, find_bias
from .stage import analyse_stage, si

BOLTZMANN = 1.380649e-23

# the specification's corners: process, resistor and capacitor corner
CORNERS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
TEMPERATURES = (-40, 27, 85)


class SizingError(ValueError):
    pass


def corner_header(process, resistor="nom", capacitor="nom", temp=27, vdd=1.8):
    """Models of one corner from the kit's combined library, with its resistor and capacitor corner."""
    rescap = {"nom": "typical"}
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{resistor}.spice",
             f"continuous/parameters_cap_{capacitor}.spice"]
    parts += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    pair = f"res_{rescap.get(resistor, resistor)}__cap_{rescap.get(capacitor, capacitor)}"
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    library = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined"
    for part in parts:
        if not (library / part).is_file():
            raise SizingError(f"the kit has no {library / part}")
    lines += [f".include {library / part}" for part in parts]
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


# curves of one device at one length, drain voltage and temperature

class Curve:
    """Every table quantity along the gate voltage, looked up by current density."""

    QUANTITIES = ("gm_id", "gm_gds", "cgg_w", "cgd_w", "cdd_w", "ft", "sid_1k_w", "sid_1meg_w")

    def __init__(self, table, length, vds, temp):
        self.length, self.vds, self.temp = length, vds, temp
        voltages, densities = [], []
        for vgs in table.gate_voltages:
            try:
                densities.append(table.at_vgs("id_w", vgs, length, vds, temp))
            except lookup.GmidError:
                continue
            voltages.append(vgs)
        densities = np.array(densities)
        keep = densities > 0
        self.log_density = np.log(densities[keep])
        if np.any(np.diff(self.log_density) <= 0):
            raise SizingError(f"ID/W of {table.device} does not rise with VGS at L {length} um")
        self.voltages = np.array(voltages)[keep]
        self.values = {name: np.array([table.at_vgs(name, vgs, length, vds, temp) for vgs in self.voltages])
                       for name in self.QUANTITIES}

    def at(self, quantity, density):
        """A quantity at a current density in A/um, inside the table only."""
        density = np.asarray(density, dtype=float)
        low, high = math.exp(self.log_density[0]), math.exp(self.log_density[-1])
        if np.any(density < low) or np.any(density > high):
            raise SizingError(f"{si(float(np.min(density)))}A/um to {si(float(np.max(density)))}A/um is outside "
                              f"the table's {si(low)}A/um to {si(high)}A/um at L {self.length} um")
        values = self.voltages if quantity == "vgs" else self.values[quantity]
        return np.interp(np.log(density), self.log_density, values)


def noise_density(curve, density, width):
    """Drain current noise as thermal A^2/Hz and 1/f A^2 (the density times f), from the two table frequencies."""
    low = float(curve.at("sid_1k_w", density)) * width
    high = float(curve.at("sid_1meg_w", density)) * width
    flicker = max(low - high, 0.0) / (1 / 1e3 - 1 / 1e6)
    return max(high - flicker / 1e6, 0.0), flicker


def band_integral(thermal, flicker, band):
    """Integral of thermal + flicker/f over the band.

    Referred to the column line the OTA's noise does not roll off at the closed-loop pole, because the
    output noise and the signal gain fall together there, so the band is flat.
    """
    low, high = band
    return thermal * (high - low) + flicker * math.log(high / low)


# common-source stage

@dataclass
class StageSize:
    corner: str
    temp: float
    length: float
    width: float
    gm_id: float
    current: float
    load_resistance: float
    gate_voltage: float
    gain: float
    time_constant: float
    noise: float
    vdd: float
    source_resistance: float
    load: float
    output_voltage: float

    @property
    def bandwidth(self):
        return 1 / (2 * math.pi * self.time_constant)


SUPPLY = 1.8                      # the lesson's supply
WIDTHS = (0.42, 200.0)            # um, the narrowest nfet_01v8 and the widest we offer


def size_common_source(table, source_resistance, load, gain, bandwidth, noise=None, temp=27):
    """The least current NMOS stage with a resistor load that meets the gain and the time-constant bandwidth.

    The output sits at vdd/2, so the resistor carries vdd/2 and the gain is
    (gm/ID)·V_R / (1 + (gm/ID)·V_R/(gm/gds)). The time-constant sum is
    Rs·(Cgs + Cgd·(1 + A)) + (A/gm)·(CL + Cdd + Cgd·(1 + 1/A)), each capacitance in proportion to W.
    """
    vdd, output_voltage = SUPPLY, OUTPUT_BIAS
    drop = vdd - output_voltage
    source_noise = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * source_resistance)
    if noise is not None and source_noise > noise:
        raise SizingError(f"the source resistance of {si(source_resistance)}ohm alone gives "
                          f"{si(source_noise)}V/rtHz at {temp:g} C, above the {si(noise)}V/rtHz asked")
    target = 1 / (2 * math.pi * bandwidth)
    best = None
    for length in table.lengths:
        least, greatest = table.range(length, output_voltage, temp)
        for gm_id in np.linspace(least, greatest, 200)[1:-1]:
            gm_gds = table.lookup("gm_gds", gm_id, length, output_voltage, temp)
            stage_gain = gm_id * drop / (1 + gm_id * drop / gm_gds)
            if stage_gain < gain:
                continue
            density = table.lookup("id_w", gm_id, length, output_voltage, temp)
            cgg = table.lookup("cgg_w", gm_id, length, output_voltage, temp)
            cgd = table.lookup("cgd_w", gm_id, length, output_voltage, temp)
            cdd = table.lookup("cdd_w", gm_id, length, output_voltage, temp)
            transconductance_w = gm_id * density
            input_w = source_resistance * ((cgg - cgd) + cgd * (1 + stage_gain))
            output_fixed = stage_gain * load / transconductance_w
            output_w = stage_gain * (cdd + cgd * (1 + 1 / stage_gain)) / transconductance_w
            width = _least_width(input_w, output_fixed, output_w, target)
            if width is None or not WIDTHS[0] <= width <= WIDTHS[1]:
                continue
            current = density * width
            transconductance = gm_id * current
            resistance = drop / current
            sid = table.lookup("sid_1meg_w", gm_id, length, output_voltage, temp) * width
            temperature = temp + 273.15
            spot = math.sqrt(sid / transconductance ** 2
                             + 4 * BOLTZMANN * temperature / resistance / transconductance ** 2
                             + 4 * BOLTZMANN * temperature * source_resistance)
            if noise is not None and spot > noise:
                continue
            candidate = StageSize(
                corner=table.corner, temp=temp, length=length, width=width, gm_id=gm_id, current=current,
                load_resistance=resistance, gate_voltage=table.lookup("vgs", gm_id, length, output_voltage, temp),
                gain=stage_gain, time_constant=input_w * width + output_fixed / width + output_w,
                noise=spot, vdd=vdd, source_resistance=source_resistance, load=load,
                output_voltage=output_voltage)
            if best is None or candidate.current < best.current:
                best = candidate
    if best is None:
        raise SizingError(f"no length and gm/ID of {table.device} at {table.corner}, {temp} C gives a gain of "
                          f"{gain:g} and {si(bandwidth)}Hz from {si(source_resistance)}ohm into {si(load)}F")
    return best


def _least_width(a, b, c, target):
    """The least W with a·W + b/W + c <= target, or None."""
    room = target - c
    if room <= 0:
        return None
    if a == 0:
        return b / room
    discriminant = room ** 2 - 4 * a * b
    if discriminant < 0:
        return None
    return (room - math.sqrt(discriminant)) / (2 * a)


def common_source_deck(size, gate_voltage=None, process=None):
    """The sized stage as a deck at its corner and temperature, its gate at the table's VGS or at gate_voltage."""
    process = process or size.corner
    return "\n".join([
        f"* common-source stage sized by intoc: nfet {size.width:.3g}/{size.length:g}, RD {si(size.load_resistance)}",
        corner_header(process, temp=size.temp, vdd=size.vdd).rstrip(),
        f"vdd vdd 0 {size.vdd:g}",
        f"vin in 0 dc {(gate_voltage or size.gate_voltage):.7f}",
        f"rsig in g {size.source_resistance:.6g}" if size.source_resistance else "rsig in g 1e-3",
        f"rd vdd out {size.load_resistance:.6g}",
        f"xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w={size.width:.3f} l={size.length:g}",
        f"cl out 0 {size.load:.6g}",
        ".end", ""])


def stage_text(size, report):
    reference = report.reference or {}
    gain_op = None
    for device in report.devices:
        if device.name.startswith("m.xm1."):
            gain_op = device.values["gm"] / device.values["id"]
    return "\n".join([
        f"intoc size cs: {size.corner}, {size.temp:g} C, from {si(size.source_resistance)}ohm into {si(size.load)}F",
        "",
        f"{'device':<16} nfet_01v8 W/L {size.width:.3g}/{size.length:g} um",
        f"{'gm/ID':<16} {size.gm_id:.2f} from the table, {gain_op:.2f} at the operating point" if gain_op else
        f"{'gm/ID':<16} {size.gm_id:.2f}",
        f"{'drain current':<16} {si(size.current)}A",
        f"{'load resistor':<16} {si(size.load_resistance)}ohm",
        f"{'gate bias':<16} {report.gate_voltage:.4f} V for out at {report.voltages.get('out', float('nan')):.3f} V "
        f"(the table's VGS {size.gate_voltage:.4f} V)",
        "",
        f"{'figure':<26} {'tables':>12} {'intoc':>10} {'ngspice AC':>11}",
        f"{'gain':<26} {size.gain:>12.3f} {abs(report.source_gain):>10.3f} {reference.get('mid_band_gain', float('nan')):>11.3f}",
        f"{'time-constant estimate':<26} {si(size.bandwidth) + 'Hz':>12} {si(report.time_constant_estimate) + 'Hz':>10}",
        f"{'bandwidth':<26} {'':>12} {si(report.bandwidth) + 'Hz':>10} {si(reference.get('bandwidth')) + 'Hz':>11}",
        f"{'noise at 1 MHz':<26} {si(size.noise) + 'V/rtHz':>12}",
        f"dominant node: {report.dominant_node}",
    ]) + "\n"


def analyse_common_source(size, folder=None):
    """The sized stage biased as the lesson's is, with v(out) at its target, then analysed by intoc.

    In weak inversion a few mV of VGS move the current by tens of %, and the table's VGS belongs to a
    10 um device at VSB = 0, so the gate is found by a DC sweep instead.
    """
    with tempfile.TemporaryDirectory(prefix="intoc-size-") as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "stage.spice"
        deck.write_text(common_source_deck(size))
        bias = find_bias(deck, work / "bias", kept=folder is not None)
        deck.write_text(common_source_deck(size, bias.vin))
        report = analyse_stage(deck, "vin", "out", control="g", mid_band=1e3, folder=work / "intoc",
                               kept=folder is not None)
    report.gate_voltage = bias.vin
    return report
