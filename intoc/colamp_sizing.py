"""The column amplifier's sizing model, with its devices found by their connections in the block's netlist."""

import math
import re
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import lookup
from .sizing import CORNERS, TEMPERATURES, Curve, SizingError, band_integral, corner_header, noise_density
from .stage import analyse_stage, si

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "colamp.limits.toml"
PER_UNIT = {"us": 1e6, "uv": 1e6, "ua": 1e6}


def limit(name, path=LIMITS):
    """The greatest value of a row of the specification, in SI units."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from None
    row = next((row for row in rows if row.get("name") == name), None)
    if row is None or "max" not in row:
        raise SizingError(f"the specification {path} has no greatest value of {name}")
    unit = row.get("unit", "").lower()
    if unit not in PER_UNIT:
        raise SizingError(f"the specification {path} gives {name} in {row.get('unit')!r}, not in us, uV or uA")
    return row["max"] / PER_UNIT[unit]


@dataclass
class ColampTargets:
    gain: float = 8.0
    step: float = 1.0              # V at the output
    load: float = 2e-12
    settle: float = field(default_factory=lambda: limit("settle"))
    accuracy: float = 1e-3
    pixel: float = 0.1e-6          # pixel and column line, from the settling budget
    noise: float = field(default_factory=lambda: limit("noise"))
    supply: float = field(default_factory=lambda: limit("idd"))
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


# device roles, from the connections in the block's netlist

@dataclass
class Instance:
    name: str           # as the netlist writes it
    nodes: list
    model: str
    card: str


@dataclass
class Roles:
    """Each device that the model reads, by its role, and where the bench's analysis names it."""
    inputs: list        # the input quad; the first is on the inverting input at a diode's drain
    tail: Instance
    diodes: list        # the recycling mirrors' diode sides
    outputs: list       # and their output sides
    load: Instance      # the diode side of the cascoded load mirror
    feedback: Instance  # Cf
    ota: str            # the OTA's path in the bench, as the analysis names it ("xdut.xota")
    caps: str
    summing: str        # the summing node in the bench ("xdut.x")

    def device(self, instance, path, prefix):
        return f"{prefix}.{path}.{instance.name.lower()}."


def subcircuits(text):
    """Every .subckt of a netlist: its ports and its instances, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined):
        ports = [word.lower() for word in match.group(2).split() if "=" not in word]
        instances = []
        for line in match.group(3).splitlines():
            words = line.split()
            if not words or words[0][0].lower() not in "xmc":
                continue
            positional = []
            for word in words[1:]:
                if "=" in word:
                    break
                positional.append(word.lower())
            instances.append(Instance(words[0], positional[:-1], positional[-1] if positional else "", line))
        found[match.group(1).lower()] = (ports, instances)
    return found


def instances_of(cells, model):
    """The subcircuit that holds an instance of model, and that instance; exactly one."""
    held = [(name, instance) for name, (_, instances) in cells.items() for instance in instances
            if instance.model == model]
    if len(held) != 1:
        raise SizingError(f"the netlist has {len(held)} instances of {model}, where the model reads one")
    return held[0]


def one(candidates, role, where):
    if len(candidates) != 1:
        names = ", ".join(instance.name for instance in candidates) or "none"
        raise SizingError(f"{where} has {len(candidates)} devices that could be the {role} ({names}), not one")
    return candidates[0]


def read_roles(cells_text, bench_text):
    """The roles of the folded-cascode OTA with recycling mirrors and of the feedback capacitor."""
    cells = subcircuits(cells_text)
    if "colamp" not in cells:
        raise SizingError("the cells netlist has no colamp")
    top, ota_instance = instances_of(cells, "colamp_ota")
    _, caps_instance = instances_of(cells, "colamp_caps")
    if top != "colamp":
        raise SizingError(f"colamp_ota is placed in {top}, not in colamp")
    ota_ports, ota_devices = cells["colamp_ota"]
    caps_ports, capacitors = cells["colamp_caps"]
    positive, negative = ota_ports[0], ota_ports[1]
    nfets = [device for device in ota_devices if "__nfet_" in device.model]
    pfets = [device for device in ota_devices if "__pfet_" in device.model]

    inputs = [device for device in nfets if len(device.nodes) == 4 and device.nodes[1] in (positive, negative)]
    if len(inputs) != 4 or len({device.nodes[2] for device in inputs}) != 1:
        raise SizingError(f"colamp_ota has {len(inputs)} input devices on {positive} and {negative}, "
                          "where the model reads four with one source")
    common = inputs[0].nodes[2]
    tail = one([device for device in nfets if device.nodes[0] == common], "tail", "colamp_ota")
    drains = {device.nodes[0] for device in inputs}
    diodes = [device for device in pfets if device.nodes[0] == device.nodes[1] and device.nodes[0] in drains]
    gates = {device.nodes[0] for device in diodes}
    outputs = [device for device in pfets if device.nodes[1] in gates and device.nodes[0] != device.nodes[1]]
    if len(diodes) != 2 or len(outputs) != 2:
        raise SizingError(f"colamp_ota has {len(diodes)} mirror diodes and {len(outputs)} mirror outputs "
                          "on the input drains, where the model reads two of each")
    supply = ota_ports[-1]
    cascode_sources = {device.nodes[2]: device.nodes[0] for device in nfets}
    load = one([device for device in nfets if device.nodes[2] == supply and device is not tail
                and cascode_sources.get(device.nodes[0]) == device.nodes[1]], "load mirror's diode side", "colamp_ota")
    inputs.sort(key=lambda device: (device.nodes[1] != negative, device.nodes[0] not in gates))

    # Cf joins the OTA's inverting input to a port of colamp other than its input
    top_ports = cells["colamp"][0]
    outside = dict(zip(caps_ports, caps_instance.nodes))
    summing = ota_instance.nodes[ota_ports.index(negative)]
    feedback = one([capacitor for capacitor in capacitors if len(capacitor.nodes) == 2
                    and summing in [outside.get(node) for node in capacitor.nodes]
                    and any(outside.get(node) in top_ports[1:] for node in capacitor.nodes)],
                   "feedback capacitor", "colamp_caps")

    dut = [line.split()[0] for line in bench_text.splitlines()
           if line.split() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == "colamp"]
    if len(dut) != 1:
        raise SizingError(f"the bench has {len(dut)} instances of colamp, where the model reads one")
    path = dut[0].lower()
    return Roles(inputs, tail, diodes, outputs, load, feedback, f"{path}.{ota_instance.name.lower()}",
                 f"{path}.{caps_instance.name.lower()}", f"{path}.{summing}")


def read_point(report, corner, temp, units, ratio, roles):
    """A DrawnPoint from an intoc analysis of the colamp bench."""
    named = {device.name: device.values for device in report.devices}

    def values(instance, path, prefix):
        key = next((name for name in named if name.startswith(roles.device(instance, path, prefix))), None)
        if key is None:
            raise SizingError(f"the analysis has no {instance.name} in {path}")
        return named[key]

    inputs = [values(device, roles.ota, "m") for device in roles.inputs]
    diodes = [values(device, roles.ota, "m") for device in roles.diodes]
    outputs = [values(device, roles.ota, "m") for device in roles.outputs]
    load = values(roles.load, roles.ota, "m")
    feedback = values(roles.feedback, roles.caps, "c")
    if "vdd" not in report.currents:
        raise SizingError("the analysis has no current of vdd")
    tail = sum(device["id"] for device in inputs)
    ota = sum(abs(device["id"]) for device in diodes + outputs)
    supply = -report.currents["vdd"]
    mirror = sum(abs(device["id"]) for device in outputs) / sum(abs(device["id"]) for device in diodes)
    return DrawnPoint(
        corner=corner, temp=temp, unit_current=tail / units, unit_capacitance=feedback["capacitance"],
        drawn_ratio=ratio, mirror_ratio=mirror / ratio, load_current=load["id"] / tail, ota_current=ota / tail,
        bias_current=supply - ota, supply=supply,
        input_vds=min(device["vds"] for device in inputs), load_vds=load["vds"],
        bandwidth=report.bandwidth, reference=(report.reference or {}).get("bandwidth"),
        dominant_node=report.dominant_node, tail=tail,
        input_gm_id=inputs[0]["gm"] / inputs[0]["id"])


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
                  f"{si(nearest.settle)}s at {si(nearest.supply)}A" if nearest else "")
        raise SizingError("no tail and input width meets settling, noise and supply at every corner" + detail)
    return best


def colamp_cells(cells, width, length, units, fingers=None, roles=None):
    """The drawn colamp netlist with the input devices and the tail count replaced."""
    roles = roles or read_roles(cells, "xdut 0 colamp")
    fingers = fingers or max(1, math.ceil(width / 5))
    text = cells
    for device in roles.inputs:
        found = _card(text, device.name)
        card = re.sub(r"\bL=\S+", f"L={length:g}", found.group(0))
        card = re.sub(r"\bW=\S+", f"W={width:g}", card)
        card = re.sub(r"\bnf=\S+", f"nf={fingers}", card)
        text = text[:found.start()] + card + text[found.end():]
    tail = _card(text, roles.tail.name)
    if not re.search(r"\bmult=\d+ m=\d+", tail.group(0)):
        raise SizingError(f"the colamp netlist has no tail {roles.tail.name} with mult= and m=")
    card = re.sub(r"\bmult=\d+ m=\d+", f"mult={units} m={units}", tail.group(0))
    return text[:tail.start()] + card + text[tail.end():]


def _card(text, name):
    """A card with its continuation lines."""
    return re.search(rf"(?im)^{re.escape(name)} .*(?:\n\+.*)*", text)


def tail_units(cells, roles=None):
    roles = roles or read_roles(cells, "xdut 0 colamp")
    match = re.search(r"\bm=(\d+)", _card(cells, roles.tail.name).group(0))
    if not match:
        raise SizingError(f"the colamp netlist has no tail {roles.tail.name} with m=")
    return int(match.group(1))


def analyse_points(bench, cells_text, folder, jobs=None, corners=CORNERS, temperatures=TEMPERATURES,
                   control="xdut.x", kept=True):
    """intoc on the colamp bench at every corner and temperature, in parallel."""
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
        return analyse_stage(deck, "vpix", "out", control=control, mid_band=1e3, folder=run / "intoc",
                             kept=kept)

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
        bench = Path(bench_path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {error.filename}: {error.strerror}")
    roles = read_roles(cells, bench)
    units = tail_units(cells, roles)
    width, drawn_length = _device_size(cells, roles.inputs[0].name)
    diode = roles.diodes[0]
    mirror = next(device for device in roles.outputs if device.nodes[1] == diode.nodes[0])
    drawn_ratio = round(_device_size(cells, mirror.name)[0] / _device_size(cells, diode.name)[0])
    ratio = ratio or drawn_ratio
    side, _ = _device_size(cells, roles.feedback.name)
    load_width, load_length = _device_size(cells, roles.load.name)

    with tempfile.TemporaryDirectory(prefix="intoc-size-") as scratch:
        work = Path(folder) if folder else Path(scratch)
        reports = analyse_points(bench_path, cells, work / "drawn", jobs, control=roles.summing,
                                 kept=folder is not None)
        drawn = {key: read_point(report, *key, units, drawn_ratio, roles) for key, report in reports.items()}

        curves, load_curves = {}, {}
        for (corner, temp), point in drawn.items():
            table = lookup.load("nfet", corner, tables)
            curves[corner, temp] = Curve(table, length, _within(point.input_vds, table.drain_voltages), temp)
            load_curves[corner, temp] = Curve(table, load_length, _within(point.load_vds, table.drain_voltages), temp)
        drawn_curves = curves
        if drawn_length != length:
            drawn_curves = {}
            for (corner, temp), point in drawn.items():
                table = lookup.load("nfet", corner, tables)
                drawn_curves[corner, temp] = Curve(table, drawn_length,
                                                   _within(point.input_vds, table.drain_voltages), temp)
        drawn_figures = [colamp_figures(point, drawn_curves[key], load_curves[key], units, width, drawn_ratio,
                                        targets, load_width) for key, point in drawn.items()]
        choice = choose_colamp(drawn, curves, load_curves, targets, length, ratio, load_width=load_width)

        sized_cells = colamp_cells(cells, choice.width, length, choice.units, roles=roles)
        reports = analyse_points(bench_path, sized_cells, work / "sized", jobs, control=roles.summing,
                                 kept=folder is not None)
        sized = {key: read_point(report, *key, choice.units, ratio, roles) for key, report in reports.items()}
    checks = [reanalysed(sized[key], figures, targets) for key, figures in zip(drawn, choice.figures)]
    return ColampSizing(targets, units, width, drawn_length, drawn_ratio, side, choice, drawn, drawn_figures,
                        sized, checks)


def _within(value, grid):
    return min(max(value, min(grid)), max(grid))


def colamp_text(sizing):
    choice, targets = sizing.choice, sizing.targets
    tt = sizing.sized.get(("tt", 27))
    fingers = max(1, math.ceil(choice.width / 5))
    lines = [f"intoc size colamp: gain {targets.gain:g}, {targets.step:g} V into {si(targets.load)}F to "
             f"{targets.accuracy * 100:g}% within {si(targets.settle)}s ({targets.margin * 100:g}% kept), "
             f"noise {si(targets.noise)}V, supply {si(targets.supply)}A", "",
             f"{'item':<22} {'suggested':>24} {'drawn':>24}",
             f"{'input devices W/L':<22} {f'{choice.width:g}/{choice.length:g} um, nf {fingers}':>24} "
             f"{f'{sizing.drawn_width:g}/{sizing.drawn_length:g} um':>24}",
             f"{'tail units':<22} {choice.units:>24} {sizing.drawn_units:>24}"]
    if tt:
        lines.append(f"{'tail current at tt':<22} {si(tt.tail) + 'A':>24} "
                     f"{si(sizing.drawn['tt', 27].tail) + 'A':>24}")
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
            f"{corner:<6} {temp:>5g} {si(point.tail) + 'A':>8} {si(point.supply) + 'A':>8} "
            f"{figures['gm_id']:>6.1f} {point.input_gm_id:>6.1f} {figures['beta']:>6.3f} "
            f"{si(figures['settle']) + 's':>8} {si(figures['settle_low_tail']) + 's':>8} "
            f"{si(check['settle']) + 's':>8} {si(figures['noise']) + 'V':>8} "
            f"{si(point.bandwidth) + 'Hz':>9} {si(point.reference) + 'Hz':>9}  {point.dominant_node}")
    lines += ["", "the drawn netlist, the tables' model against intoc's analysis of it"]
    for (key, point), figures in zip(sizing.drawn.items(), sizing.drawn_figures):
        check = reanalysed(point, figures, targets)
        lines.append(
            f"{key[0]:<6} {key[1]:>5g} {si(point.tail) + 'A':>8} {si(point.supply) + 'A':>8} "
            f"{figures['gm_id']:>6.1f} {point.input_gm_id:>6.1f} {figures['beta']:>6.3f} "
            f"{si(figures['settle']) + 's':>8} {si(figures['settle_low_tail']) + 's':>8} "
            f"{si(check['settle']) + 's':>8} {si(figures['noise']) + 'V':>8} "
            f"{si(point.bandwidth) + 'Hz':>9} {si(point.reference) + 'Hz':>9}  {point.dominant_node}")
    lines += ["", "settle: the tables' model; -3sigma: the same with the tail 3 sigma low; re-an.: slewing at the "
              "operating point's tail, then linear settling at intoc's bandwidth",
              "noise: the input devices and the load mirror, 1 kHz to 10 MHz on the column line; "
              "bw: intoc's solved bandwidth, and ngspice AC's"]
    return "\n".join(lines) + "\n"


