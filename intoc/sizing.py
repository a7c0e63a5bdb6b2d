"""`intoc size`: device sizes and currents from the gm/ID tables, re-analysed on the sized netlist.

A common-source stage is sized from its gain, bandwidth and noise targets alone. The column amplifier
is sized around its drawn bias: the tail is a count of reference units and the input devices' width is
chosen, so the reference's current at each corner comes from an analysis of the drawn netlist.
"""

import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gmid, ngspice

BOLTZMANN = 1.380649e-23
KIT_LIBRARY = ngspice.PDK_ROOT / "sky130A" / "libs.tech" / "combined"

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
    for part in parts:
        if not (KIT_LIBRARY / part).is_file():
            raise SizingError(f"the kit has no {KIT_LIBRARY / part}")
    lines += [f".include {KIT_LIBRARY / part}" for part in parts]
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
            except gmid.GmidError:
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
            raise SizingError(f"{_si(float(np.min(density)))}A/um to {_si(float(np.max(density)))}A/um is outside "
                              f"the table's {_si(low)}A/um to {_si(high)}A/um at L {self.length} um")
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


SUPPLY, OUTPUT_BIAS = 1.8, 0.9    # the lesson's supply and output bias
WIDTHS = (0.42, 200.0)            # um, the narrowest nfet_01v8 and the widest we offer


def size_common_source(table, source_resistance, load, gain, bandwidth, noise=None, temp=27):
    """The least current NMOS stage with a resistor load that meets the gain and the time-constant bandwidth.

    The output sits at vdd/2, so the resistor carries vdd/2 and the gain is
    (gm/ID)·V_R / (1 + (gm/ID)·V_R/(gm/gds)). The time-constant sum is
    Rs·(Cgs + Cgd·(1 + A)) + (A/gm)·(CL + Cdd + Cgd·(1 + 1/A)), each capacitance in proportion to W.
    """
    vdd, output_voltage = SUPPLY, OUTPUT_BIAS
    drop = vdd - output_voltage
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
                          f"{gain:g} and {_si(bandwidth)}Hz from {_si(source_resistance)}ohm into {_si(load)}F")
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
        f"* common-source stage sized by intoc: nfet {size.width:.3g}/{size.length:g}, RD {_si(size.load_resistance)}",
        corner_header(process, temp=size.temp, vdd=size.vdd).rstrip(),
        f"vdd vdd 0 {size.vdd:g}",
        f"vin in 0 dc {(gate_voltage or size.gate_voltage):.7f}",
        f"rsig in g {size.source_resistance:.6g}" if size.source_resistance else "rsig in g 1e-3",
        f"rd vdd out {size.load_resistance:.6g}",
        f"xm1 out g 0 0 sky130_fd_pr__nfet_01v8 w={size.width:.3f} l={size.length:g}",
        f"cl out 0 {size.load:.6g}",
        ".end", ""])


# column amplifier

@dataclass
class ColampTargets:
    gain: float = 8.0
    step: float = 1.0              # V at the output
    load: float = 2e-12
    settle: float = 2e-6
    accuracy: float = 1e-3
    pixel: float = 0.1e-6          # pixel and column line, from the settling budget
    noise: float = 250e-6
    supply: float = 20e-6
    band: tuple = (1e3, 10e6)
    margin: float = 0.15           # settling kept this far inside its target
    tail_sigma: float = 0.039      # tail sigma at ss, -40 C from the design note's Monte Carlo
    wiring: float = 0.1e-12        # wiring and drains on out


@dataclass
class DrawnPoint:
    """What the drawn netlist's operating point gives at one corner and temperature."""
    corner: str
    temp: float
    unit_current: float            # tail current over its units
    unit_capacitance: float
    drawn_ratio: int               # recycling ratio of the drawn netlist
    mirror_ratio: float            # recycling mirror output over its diode, over drawn_ratio
    load_current: float            # the load mirror's current over the tail's
    ota_current: float             # OTA current over the tail's
    bias_current: float
    supply: float
    input_vds: float
    load_vds: float
    bandwidth: float | None = None
    reference: float | None = None
    dominant_node: str = ""
    tail: float = 0.0
    input_gm_id: float = 0.0


@dataclass
class Choice:
    units: int
    width: float
    length: float
    ratio: int
    figures: list = field(default_factory=list)   # one dict a point

    @property
    def supply(self):
        return max(point["supply"] for point in self.figures)

    @property
    def settle(self):
        return max(point["settle_low_tail"] for point in self.figures)

    @property
    def noise(self):
        return max(point["noise"] for point in self.figures)


INPUT_DEVICES = ("xm1a", "xm1b", "xm2a", "xm2b")
DIODES, OUTPUTS = ("xm3b", "xm4b"), ("xm3a", "xm4a")


def read_point(report, corner, temp, units, ratio):
    """A DrawnPoint from an intoc analysis of the colamp bench."""
    devices = {}
    for device in report.devices:
        match = re.match(r"m\.xdut\.xota\.(\w+)\.", device.name)
        if match:
            devices[match.group(1)] = device.values
        if device.name.startswith("c.xdut.xcaps.xc2."):
            devices["cf"] = device.values
    missing = [name for name in (*INPUT_DEVICES, *DIODES, *OUTPUTS, "xm7", "cf") if name not in devices]
    if missing:
        raise SizingError(f"the analysis has no {', '.join(missing)} in xdut")
    if "vdd" not in report.currents:
        raise SizingError("the analysis has no current of vdd")
    tail = sum(devices[name]["id"] for name in INPUT_DEVICES)
    ota = sum(abs(devices[name]["id"]) for name in DIODES + OUTPUTS)
    supply = -report.currents["vdd"]
    mirror = (sum(abs(devices[name]["id"]) for name in OUTPUTS) / sum(abs(devices[name]["id"]) for name in DIODES))
    return DrawnPoint(
        corner=corner, temp=temp, unit_current=tail / units, unit_capacitance=devices["cf"]["capacitance"],
        drawn_ratio=ratio, mirror_ratio=mirror / ratio, load_current=devices["xm7"]["id"] / tail, ota_current=ota / tail,
        bias_current=supply - ota, supply=supply,
        input_vds=min(devices[name]["vds"] for name in INPUT_DEVICES), load_vds=devices["xm7"]["vds"],
        bandwidth=report.bandwidth, reference=(report.reference or {}).get("bandwidth"),
        dominant_node=report.dominant_node, tail=tail,
        input_gm_id=devices["xm2b"]["gm"] / devices["xm2b"]["id"])


def colamp_figures(point, curve, load_curve, units, width, ratio, targets, load_width=4.0):
    """Settling, noise and supply of one sizing at one point, from the tables and the drawn bias."""
    tail = units * point.unit_current
    recycled = ratio * point.mirror_ratio
    figures = {}
    for name, current in (("", tail), ("_low_tail", tail * (1 - 3 * targets.tail_sigma))):
        density = current / 4 / width
        gm_id = float(curve.at("gm_id", density))
        gm = gm_id * current / 4
        transconductance = gm * (1 + recycled)
        feedback = point.unit_capacitance
        sampling = targets.gain * feedback
        parasitic = 2 * float(curve.at("cgg_w", density)) * width
        beta = feedback / (sampling + feedback + parasitic)
        effective_load = targets.load + feedback * (1 - beta) + targets.wiring
        time_constant = effective_load / (beta * transconductance)
        slew = recycled * current / 2
        linear_start = slew / (beta * transconductance)
        error = targets.accuracy * targets.step
        slewing = max(targets.step - linear_start, 0.0) * effective_load / slew
        linear = time_constant * math.log(min(targets.step, linear_start) / error)
        figures[f"settle{name}"] = slewing + linear + targets.pixel
        if name:
            continue
        figures.update(tail=tail, gm_id=gm_id, gm=gm, transconductance=transconductance, beta=beta,
                       effective_load=effective_load, time_constant=time_constant, slew=slew,
                       slewing=slewing, linear=linear, parasitic=parasitic)

        # input quad and load mirror, referred to the column line
        thermal, flicker = noise_density(curve, density, width)
        load_density = point.load_current * current / load_width
        load_thermal, load_flicker = noise_density(load_curve, load_density, load_width)
        scale = 2 * (1 + recycled ** 2)
        ota_thermal = (scale * thermal + 2 * load_thermal) / transconductance ** 2
        ota_flicker = (scale * flicker + 2 * load_flicker) / transconductance ** 2
        to_column = (sampling + feedback + parasitic) / sampling
        variance = band_integral(ota_thermal, ota_flicker, targets.band) * to_column ** 2
        figures["noise"] = math.sqrt(float(variance))
        drawn = 1 + point.drawn_ratio * point.mirror_ratio
        figures["supply"] = point.bias_current + point.ota_current * tail * (1 + recycled) / drawn
    return figures


def choose_colamp(points, curves, load_curves, targets, length, ratio=3, units_range=(4, 40),
                  widths=tuple(np.arange(2.0, 40.5, 1.0)), load_width=4.0):
    """The least supply sizing whose settling (tail at -3 sigma), noise and supply meet targets everywhere.

    The supply follows the tail alone, so among equal tails the width that settles fastest is taken.
    """
    best, nearest = None, None
    for units in range(units_range[0], units_range[1] + 1):
        for width in widths:
            try:
                figures = [colamp_figures(point, curves[key], load_curves[key], units, float(width), ratio,
                                          targets, load_width) for key, point in points.items()]
            except SizingError:
                continue
            choice = Choice(units, float(width), length, ratio, figures)
            meets = (choice.settle <= targets.settle * (1 - targets.margin) and choice.noise <= targets.noise
                     and choice.supply <= targets.supply)
            if meets and (best is None or (round(choice.supply, 12), choice.settle) < (round(best.supply, 12), best.settle)):
                best = choice
            if nearest is None or choice.settle < nearest.settle:
                nearest = choice
    if best is None:
        detail = (f"; the fastest, {nearest.units} units and W {nearest.width:g} um, settles in "
                  f"{_si(nearest.settle)}s at {_si(nearest.supply)}A" if nearest else "")
        raise SizingError("no tail and input width meets settling, noise and supply at every corner" + detail)
    return best


def colamp_cells(cells, width, length, units, fingers=None):
    """The drawn colamp netlist with the input devices and the tail count replaced."""
    fingers = fingers or max(1, math.ceil(width / 5))
    count = 0

    def inputs(match):
        nonlocal count
        count += 1
        card = re.sub(r"\bL=\S+", f"L={length:g}", match.group(0))
        card = re.sub(r"\bW=\S+", f"W={width:g}", card)
        return re.sub(r"\bnf=\S+", f"nf={fingers}", card)

    text = re.sub(r"(?im)^XM[12][ab] .*$", inputs, cells)
    if count != 4:
        raise SizingError(f"the colamp netlist has {count} input devices, not XM1a, XM1b, XM2a and XM2b")
    tail = _card(text, "XM0")
    if not tail or not re.search(r"\bmult=\d+ m=\d+", tail.group(0)):
        raise SizingError("the colamp netlist has no tail XM0 with mult= and m=")
    card = re.sub(r"\bmult=\d+ m=\d+", f"mult={units} m={units}", tail.group(0))
    return text[:tail.start()] + card + text[tail.end():]


def _card(text, name):
    """A card with its continuation lines."""
    return re.search(rf"(?im)^{name} .*(?:\n\+.*)*", text)


def tail_units(cells):
    tail = _card(cells, "XM0")
    match = re.search(r"\bm=(\d+)", tail.group(0)) if tail else None
    if not match:
        raise SizingError("the colamp netlist has no tail XM0 with m=")
    return int(match.group(1))


def analyse_points(bench, cells_text, folder, jobs=None, corners=CORNERS, temperatures=TEMPERATURES):
    """intoc on the colamp bench at every corner and temperature, in parallel."""
    from .cli import analyse_stage

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells_text)
    bench_text = Path(bench).read_text()

    def one(key):
        corner, temp = key
        run = folder / f"{corner}_{temp}"
        run.mkdir(exist_ok=True)
        header = run / "header.spice"
        header.write_text(corner_header(*corners[corner], temp=temp))
        deck = run / "bench.spice"
        deck.write_text(replace_cells(bench_text, header, cells_path, cells_text))
        return analyse_stage(deck, "vpix", "out", control="xdut.x", mid_band=1e3, folder=run / "intoc")

    keys = [(corner, temp) for corner in corners for temp in temperatures]
    with ThreadPoolExecutor(max_workers=jobs or 2) as pool:
        return dict(zip(keys, pool.map(one, keys)))


ARCHITECTURE = re.compile(r"(?ms)^\*\*\*\* begin user architecture code$.*?^\*\*\*\* end user architecture code$\n?")
SUBCIRCUIT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?")


def replace_cells(bench, header_path, cells_path, cells):
    """A bench deck with a corner's header and the cells in place of its own models and cell copies."""
    if not ARCHITECTURE.search(bench):
        raise SizingError("the bench deck has no user architecture block to replace")
    defined = {name.lower() for name in SUBCIRCUIT.findall(cells)}
    if "colamp" not in defined:
        raise SizingError("the cells netlist has no colamp"
                          + (f", only {', '.join(sorted(defined))}" if defined else " and no subcircuit"))

    body = ARCHITECTURE.sub("", bench)
    body = SUBCIRCUIT.sub(lambda match: "" if match.group(1).lower() in defined else match.group(0), body)
    title, _, rest = body.partition("\n")
    return "\n".join([title, f'.include "{header_path}"', f'.include "{cells_path}"', rest])


def reanalysed(point, figures, targets):
    """Settling from the sized netlist's own analysis: its tail slews, its bandwidth settles."""
    if not point.bandwidth:
        raise SizingError(f"the sized netlist has no bandwidth at {point.corner}, {point.temp} C")
    time_constant = 1 / (2 * math.pi * point.bandwidth)
    slew = point.mirror_ratio * point.drawn_ratio * point.tail / 2
    linear_start = slew * time_constant / figures["effective_load"]
    error = targets.accuracy * targets.step
    slewing = max(targets.step - linear_start, 0.0) * figures["effective_load"] / slew
    linear = time_constant * math.log(min(targets.step, linear_start) / error)
    return {"time_constant": time_constant, "settle": slewing + linear + targets.pixel}


@dataclass
class ColampSizing:
    targets: ColampTargets
    drawn_units: int
    drawn_width: float
    drawn_length: float
    drawn_ratio: int
    unit_side: float
    choice: Choice
    drawn: dict            # (corner, temp): DrawnPoint of the drawn netlist
    drawn_figures: list    # the table model of the drawn sizing, one dict a point
    sized: dict            # (corner, temp): DrawnPoint of the sized netlist
    checks: list           # re-analysed settling, one dict a point


def _device_size(cells, name):
    """W and L of a card, with its continuation lines."""
    match = _card(cells, name)
    width = re.search(r"(?i)\bW=([\d.]+)", match.group(0)) if match else None
    length = re.search(r"(?i)\bL=([\d.]+)", match.group(0)) if match else None
    if not (width and length):
        raise SizingError(f"the colamp netlist has no {name} with W= and L=")
    return float(width.group(1)), float(length.group(1))


def size_colamp(cells_path, bench_path, targets=None, length=0.5, ratio=None, jobs=None, folder=None,
                tables=None):
    """Size the input devices and the tail of colamp, then analyse the sized netlist at every corner."""
    targets = targets or ColampTargets()
    try:
        cells = Path(cells_path).read_text()
        Path(bench_path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {error.filename}: {error.strerror}")
    units = tail_units(cells)
    width, drawn_length = _device_size(cells, "XM2a")
    diode, _ = _device_size(cells, "XM3b")
    output, _ = _device_size(cells, "XM3a")
    drawn_ratio = round(output / diode)
    ratio = ratio or drawn_ratio
    side, _ = _device_size(cells, "XC2")
    load_width, load_length = _device_size(cells, "XM7")

    with tempfile.TemporaryDirectory(prefix="intoc-size-") as scratch:
        work = Path(folder) if folder else Path(scratch)
        reports = analyse_points(bench_path, cells, work / "drawn", jobs)
        drawn = {key: read_point(report, *key, units, drawn_ratio) for key, report in reports.items()}

        curves, load_curves = {}, {}
        for (corner, temp), point in drawn.items():
            table = gmid.load("nfet", corner, tables)
            curves[corner, temp] = Curve(table, length, _within(point.input_vds, table.drain_voltages), temp)
            load_curves[corner, temp] = Curve(table, load_length, _within(point.load_vds, table.drain_voltages), temp)
        drawn_curves = curves
        if drawn_length != length:
            drawn_curves = {}
            for (corner, temp), point in drawn.items():
                table = gmid.load("nfet", corner, tables)
                drawn_curves[corner, temp] = Curve(table, drawn_length,
                                                   _within(point.input_vds, table.drain_voltages), temp)
        drawn_figures = [colamp_figures(point, drawn_curves[key], load_curves[key], units, width, drawn_ratio,
                                        targets, load_width) for key, point in drawn.items()]
        choice = choose_colamp(drawn, curves, load_curves, targets, length, ratio, load_width=load_width)

        sized_cells = colamp_cells(cells, choice.width, length, choice.units)
        reports = analyse_points(bench_path, sized_cells, work / "sized", jobs)
        sized = {key: read_point(report, *key, choice.units, ratio) for key, report in reports.items()}
    checks = [reanalysed(sized[key], figures, targets) for key, figures in zip(drawn, choice.figures)]
    return ColampSizing(targets, units, width, drawn_length, drawn_ratio, side, choice, drawn, drawn_figures,
                        sized, checks)


def _within(value, grid):
    return min(max(value, min(grid)), max(grid))


def colamp_text(sizing):
    choice, targets = sizing.choice, sizing.targets
    tt = sizing.sized.get(("tt", 27))
    fingers = max(1, math.ceil(choice.width / 5))
    lines = [f"intoc size colamp: gain {targets.gain:g}, {targets.step:g} V into {_si(targets.load)}F to "
             f"{targets.accuracy * 100:g}% within {_si(targets.settle)}s ({targets.margin * 100:g}% kept), "
             f"noise {_si(targets.noise)}V, supply {_si(targets.supply)}A", "",
             f"{'item':<22} {'suggested':>24} {'drawn':>24}",
             f"{'input devices W/L':<22} {f'{choice.width:g}/{choice.length:g} um, nf {fingers}':>24} "
             f"{f'{sizing.drawn_width:g}/{sizing.drawn_length:g} um':>24}",
             f"{'tail units':<22} {choice.units:>24} {sizing.drawn_units:>24}"]
    if tt:
        lines.append(f"{'tail current at tt':<22} {_si(tt.tail) + 'A':>24} "
                     f"{_si(sizing.drawn['tt', 27].tail) + 'A':>24}")
    lines += [f"{'recycling ratio':<22} {choice.ratio:>24} {sizing.drawn_ratio:>24}",
              f"{'capacitor unit':<22} {f'{sizing.unit_side:g} x {sizing.unit_side:g} um':>24} "
              f"{f'{sizing.unit_side:g} x {sizing.unit_side:g} um':>24}",
              f"{'Cin, Cf':<22} {f'{targets.gain:g} units, 1 unit':>24} {f'{targets.gain:g} units, 1 unit':>24}", ""]

    lines.append("at each corner: the tables' model of the suggestion, then intoc on the sized netlist")
    header = (f"{'corner':<6} {'temp':>5} {'tail':>8} {'supply':>8} {'gm/ID':>6} {'op':>6} {'beta':>6} "
              f"{'settle':>8} {'-3sigma':>8} {'re-an.':>8} {'noise':>8} {'bw':>9} {'ngspice':>9}  dominant")
    lines.append(header)
    for (key, point), figures, check in zip(sizing.sized.items(), choice.figures, sizing.checks):
        corner, temp = key
        lines.append(
            f"{corner:<6} {temp:>5g} {_si(point.tail) + 'A':>8} {_si(point.supply) + 'A':>8} "
            f"{figures['gm_id']:>6.1f} {point.input_gm_id:>6.1f} {figures['beta']:>6.3f} "
            f"{_si(figures['settle']) + 's':>8} {_si(figures['settle_low_tail']) + 's':>8} "
            f"{_si(check['settle']) + 's':>8} {_si(figures['noise']) + 'V':>8} "
            f"{_si(point.bandwidth) + 'Hz':>9} {_si(point.reference) + 'Hz':>9}  {point.dominant_node}")
    lines += ["", "the drawn netlist, the tables' model against intoc's analysis of it"]
    for (key, point), figures in zip(sizing.drawn.items(), sizing.drawn_figures):
        check = reanalysed(point, figures, targets)
        lines.append(
            f"{key[0]:<6} {key[1]:>5g} {_si(point.tail) + 'A':>8} {_si(point.supply) + 'A':>8} "
            f"{figures['gm_id']:>6.1f} {point.input_gm_id:>6.1f} {figures['beta']:>6.3f} "
            f"{_si(figures['settle']) + 's':>8} {_si(figures['settle_low_tail']) + 's':>8} "
            f"{_si(check['settle']) + 's':>8} {_si(figures['noise']) + 'V':>8} "
            f"{_si(point.bandwidth) + 'Hz':>9} {_si(point.reference) + 'Hz':>9}  {point.dominant_node}")
    lines += ["", "settle: the tables' model; -3sigma: the same with the tail 3 sigma low; re-an.: slewing at the "
              "operating point's tail, then linear settling at intoc's bandwidth",
              "noise: the input devices and the load mirror, 1 kHz to 10 MHz on the column line; "
              "bw: intoc's solved bandwidth, and ngspice AC's"]
    return "\n".join(lines) + "\n"


def stage_text(size, report):
    reference = report.reference or {}
    gain_op = None
    for device in report.devices:
        if device.name.startswith("m.xm1."):
            gain_op = device.values["gm"] / device.values["id"]
    return "\n".join([
        f"intoc size cs: {size.corner}, {size.temp:g} C, from {_si(size.source_resistance)}ohm into {_si(size.load)}F",
        "",
        f"{'device':<16} nfet_01v8 W/L {size.width:.3g}/{size.length:g} um",
        f"{'gm/ID':<16} {size.gm_id:.2f} from the table, {gain_op:.2f} at the operating point" if gain_op else
        f"{'gm/ID':<16} {size.gm_id:.2f}",
        f"{'drain current':<16} {_si(size.current)}A",
        f"{'load resistor':<16} {_si(size.load_resistance)}ohm",
        f"{'gate bias':<16} {report.gate_voltage:.4f} V for out at {report.voltages.get('out', float('nan')):.3f} V "
        f"(the table's VGS {size.gate_voltage:.4f} V)",
        "",
        f"{'figure':<26} {'tables':>12} {'intoc':>10} {'ngspice AC':>11}",
        f"{'gain':<26} {size.gain:>12.3f} {abs(report.source_gain):>10.3f} {reference.get('mid_band_gain', float('nan')):>11.3f}",
        f"{'time-constant estimate':<26} {_si(size.bandwidth) + 'Hz':>12} {_si(report.time_constant_estimate) + 'Hz':>10}",
        f"{'bandwidth':<26} {'':>12} {_si(report.bandwidth) + 'Hz':>10} {_si(reference.get('bandwidth')) + 'Hz':>11}",
        f"{'noise at 1 MHz':<26} {_si(size.noise) + 'V/rtHz':>12}",
        f"dominant node: {report.dominant_node}",
    ]) + "\n"


def analyse_common_source(size, folder=None):
    """The sized stage biased as the lesson's is, with v(out) at its target, then analysed by intoc.

    In weak inversion a few mV of VGS move the current by tens of %, and the table's VGS belongs to a
    10 um device at VSB = 0, so the gate is found by a DC sweep instead.
    """
    from .cli import analyse_stage
    from .lesson import find_bias

    with tempfile.TemporaryDirectory(prefix="intoc-size-") as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "stage.spice"
        deck.write_text(common_source_deck(size))
        bias = find_bias(deck, work / "bias")
        deck.write_text(common_source_deck(size, bias.vin))
        report = analyse_stage(deck, "vin", "out", control="g", mid_band=1e3, folder=work / "intoc")
    report.gate_voltage = bias.vin
    return report


def add_arguments(parser):
    kinds = parser.add_subparsers(dest="kind", required=True)
    stage = kinds.add_parser("cs", help="an NMOS common-source stage with a resistor load")
    stage.add_argument("--source-resistance", required=True, help="source resistance (100k)")
    stage.add_argument("--load", required=True, help="load capacitance (50f)")
    stage.add_argument("--gain", required=True, type=float, help="least gain")
    stage.add_argument("--bandwidth", required=True, help="least bandwidth by the time-constant sum (10meg)")
    stage.add_argument("--noise", help="most input-referred noise at 1 MHz, V/rtHz (10n)")
    stage.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    stage.add_argument("--temp", default=27.0, type=float)
    stage.add_argument("--tables", help="folder of the gm/ID tables (build/gmid)")
    stage.add_argument("--keep", help="keep the ngspice run folder here")

    column = kinds.add_parser("colamp", help="the column amplifier's input devices and tail, around its drawn bias")
    column.add_argument("--cells", default="build/netlist/colamp.spice", help="the drawn colamp netlist")
    column.add_argument("--bench", default="build/bench/predict.spice", help="the amplify-phase bench")
    column.add_argument("--length", default=0.5, type=float, help="input device length in um (0.5)")
    column.add_argument("--ratio", type=int, help="recycling ratio (the drawn one)")
    column.add_argument("--settle", default="2u", help="settling time (2u)")
    column.add_argument("--noise", default="250u", help="input-referred noise, 1 kHz to 10 MHz (250u)")
    column.add_argument("--supply", default="20u", help="supply current (20u)")
    column.add_argument("--margin", default=0.15, type=float, help="part of the settling time kept (0.15)")
    column.add_argument("--jobs", type=int, help="ngspice runs at once (2)")
    column.add_argument("--tables", help="folder of the gm/ID tables (build/gmid)")
    column.add_argument("--keep", help="keep the ngspice run folders here")


def command(arguments):
    from .cli import ERRORS, quantity

    try:
        if arguments.kind == "cs":
            table = gmid.load("nfet", arguments.corner, arguments.tables)
            size = size_common_source(
                table, quantity(arguments.source_resistance, "--source-resistance", "ohm"),
                quantity(arguments.load, "--load", "f"), arguments.gain,
                quantity(arguments.bandwidth, "--bandwidth", "hz"),
                quantity(arguments.noise, "--noise", "v"), arguments.temp)
            report = analyse_common_source(size, arguments.keep)
            text = stage_text(size, report)
        else:
            targets = ColampTargets(settle=quantity(arguments.settle, "--settle", "s"),
                                    noise=quantity(arguments.noise, "--noise", "v"),
                                    supply=quantity(arguments.supply, "--supply", "a"), margin=arguments.margin)
            result = size_colamp(arguments.cells, arguments.bench, targets, arguments.length, arguments.ratio,
                                 arguments.jobs, arguments.keep, arguments.tables)
            text = colamp_text(result)
    except (SizingError, gmid.GmidError, *ERRORS) as error:
        print(f"intoc: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


def _si(value):
    from .cli import _si as si
    return si(value)
