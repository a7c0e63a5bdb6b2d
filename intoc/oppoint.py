"""The operating point: every device as ngspice expanded it, with its small-signal values."""

import re
from dataclasses import dataclass, field

from . import ngspice
from .netlist import GROUND

NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "g": 4, "e": 4, "m": 4, "d": 2}
MOSFET_VALUES = ("gm", "gds", "gmbs", "gbd", "gbs", "vds", "vgs", "id", "vdsat",
                 "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
                 "capbd", "capbs", "cgso", "cgdo", "cgbo", "nrd", "nrs", "m")
RESISTOR_VALUES = ("resistance", "m", "temp", "tc1", "tc2", "scale")
DIODE_VALUES = ("gd", "cd", "id", "area", "m", "temp")
MODEL_VALUES = ("tc1", "tc2", "tnom")
# read with showmod, by device name, since the kit's model names hold a colon
SHOWMOD_VALUES = {"m": ("rsh",), "d": ("rs", "trs", "trs2", "tnom")}
NOMINAL_TEMPERATURE = 27.0
# several vectors a print, on lines well inside ngspice's input buffer
PRINT_WIDTH = 500
LISTING = re.compile(r"^\s*\d+ : (.*)$")
VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$|^\{")
# ngspice giving up on the operating point
NO_CONVERGENCE = re.compile(r"timestep too small|stepping failed|iteration limit|dc solution failed"
                            r"|operating point could not be simulated", re.IGNORECASE)
TROUBLE = re.compile(r'trouble with node "([^"]+)"', re.IGNORECASE)


class OperatingPointError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    model: str | None = None
    values: dict = field(default_factory=dict)


@dataclass
class OperatingPoint:
    devices: list
    voltages: dict
    currents: dict = field(default_factory=dict)


def listing(session):
    """The devices of the session's deck after ngspice has expanded every subcircuit, kit cells included."""
    return read_listing(*session.attempt("listing e"))


def read_listing(output, problem):
    """The expanded devices of a listing, each with its nodes and model; a failed run's problem
    is raised after the DC-path check, which names the node."""
    devices = []
    ended = False
    title = None
    first = True
    for line in output.splitlines():
        match = LISTING.match(line)
        if not match:
            if first and title is None and line.startswith("\t"):
                title = line.strip()
            continue
        # listing prints the title, then lists it again as card 1 unless it is a comment,
        # and a title such as "diode load" would read as a card
        if first and match.group(1).strip() == title:
            first = False
            continue
        first = False
        card = match.group(1).split()
        if not card:
            continue
        name = card[0].lower()
        if name.startswith("."):
            ended = ended or name == ".end"
            continue
        if name.startswith("*"):
            continue
        kind = name[0]
        if kind not in NODE_COUNT:
            raise OperatingPointError(f"{name}: intoc stamps R, C, L, G, E, V, I, M and D devices, "
                                      f"and ngspice expanded the deck to a '{kind}' device")
        count = NODE_COUNT[kind]
        if len(card) < 1 + count:
            raise OperatingPointError(f"{name}: the expanded card is cut short: {' '.join(card)}")
        nodes = [node.lower() for node in card[1:1 + count]]
        model = card[1 + count].lower() if kind in "mrc" and len(card) > 1 + count else None
        if model is not None and ("=" in model or VALUE.match(model)):
            model = None
        devices.append(Device(name, kind, nodes, model))
    if not ended or not devices:
        raise OperatingPointError(problem or "ngspice printed no complete expanded deck")
    check_dc_paths(devices)
    if problem:
        raise ngspice.NgspiceError(problem)
    return devices


def operating_point(deck, folder):
    """One `op` run that prints every small-signal value intoc stamps."""
    with ngspice.Session(deck, folder) as session:
        return solve(session)


def solve(session):
    """The session's operating point: the expanded devices, then one `op` and its prints."""
    devices = listing(session)
    converge(session)

    queries = []
    for device in devices:
        for name in _value_names(device):
            queries.append(f"@{_path(device, name)}")
    commands = ["set numdgt = 12", "print all"]
    line = []
    for query in queries:
        if line and len(" ".join(line + [query])) > PRINT_WIDTH:
            commands.append("print " + " ".join(line))
            line = []
        line.append(query)
    if line:
        commands.append("print " + " ".join(line))
    for device in devices:
        if device.kind in SHOWMOD_VALUES:
            commands += [f"echo intoc_model {device.name}",
                         f"showmod {device.name} : {' '.join(SHOWMOD_VALUES[device.kind])}"]
    output = session.run(*commands)
    printed = ngspice.figures(output)
    models = _model_values(output)

    for device in devices:
        for name in _value_names(device):
            key = f"@{_path(device, name)}"
            if key not in printed:
                raise OperatingPointError(f"ngspice printed no {key}")
            device.values[name] = printed[key]
        for name in SHOWMOD_VALUES.get(device.kind, ()):
            if name not in models.get(device.name, {}):
                raise OperatingPointError(f"ngspice printed no model {name} for {device.name}")
            device.values[name] = models[device.name][name]

    voltages = {key: value for key, value in printed.items()
                if not key.startswith("@") and "#" not in key}
    currents = {key[:-len("#branch")]: value for key, value in printed.items() if key.endswith("#branch")}
    return OperatingPoint(devices, voltages, currents)


def converge(session):
    """Run `op` on its own, so that a failure to converge is told apart from a failed print."""
    output, problem = session.attempt("op")
    if not problem:
        return
    if NO_CONVERGENCE.search(output):
        trouble = TROUBLE.search(output)
        where = f" (trouble with node {trouble.group(1).lower()})" if trouble else ""
        raise OperatingPointError(f"the operating point did not converge: {problem}{where}")
    raise ngspice.NgspiceError(problem)


def check_dc_paths(devices):
    """Every node must reach ground through resistors, inductors, sources or channels."""
    parent = {}

    def root(node):
        node = "0" if node in GROUND else node
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[root(first)] = root(second)

    for device in devices:
        for node in device.nodes:
            root(node)
        if device.kind in "rlved":
            join(*device.nodes[:2])
        elif device.kind == "m":
            drain, _, source, bulk = device.nodes
            join(drain, source)
            join(source, bulk)

    floating = sorted(node for node in parent if root(node) != root("0"))
    if floating:
        raise OperatingPointError(f"no DC path to ground at node {', '.join(floating)}")


def resistance(device):
    """A resistor's value at its temperature, divided by its multiplier, as ngspice loads it."""
    values = device.values
    tc1 = values["tc1"] or values.get("model:tc1", 0.0)
    tc2 = values["tc2"] or values.get("model:tc2", 0.0)
    nominal = values.get("model:tnom", NOMINAL_TEMPERATURE)
    rise = values["temp"] - nominal
    factor = 1.0 + tc1 * rise + tc2 * rise * rise
    return values["resistance"] * factor * values["scale"] / values["m"]


def _model_values(output):
    """The model values that showmod prints after each `echo intoc_model NAME`, by device."""
    models = {}
    device = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "intoc_model":
            device = words[1]
            models[device] = {}
        elif device and len(words) == 2 and words[0] not in models[device]:
            try:
                models[device][words[0]] = float(words[1])
            except ValueError:
                continue
    return models


def _value_names(device):
    if device.kind == "m":
        return MOSFET_VALUES
    if device.kind == "r":
        names = list(RESISTOR_VALUES)
        if device.model:
            names += [f"model:{name}" for name in MODEL_VALUES]
        return names
    if device.kind == "c":
        if device.model:
            raise OperatingPointError(f"{device.name}: a capacitor with a model is not supported")
        return ("capacitance",)
    if device.kind == "l":
        return ("inductance",)
    if device.kind in "ge":
        return ("gain",)
    if device.kind == "d":
        return DIODE_VALUES
    return ()


def _path(device, name):
    if name.startswith("model:"):
        return f"{device.model}[{name[6:]}]"
    return f"{device.name}[{name}]"
