"""Modified nodal analysis: the pair G and C of a stage at its operating point."""

from dataclasses import dataclass, field

import numpy as np

from .netlist import GROUND
from .oppoint import resistance


# An inductor this large only gives the operating point a DC path (the benches use 1 TH
# from the summing node to fb), so it is left open in the small-signal network.
DC_PATH_INDUCTANCE = 1.0

# Its counterpart: a capacitor this large only couples an AC input past a DC bias (1 TF in an
# open-loop bench), so it is a short, a 0 V branch, in the small-signal network.
SHORT_CAPACITANCE = 1.0

# The kit's diodes carry 9.81e-10 ohm um2 over their area in series, 1e-10 ohm and less. Stamped,
# it would add a node whose pole lies above 1e20 Hz, so a diode's series resistance below this
# is left out.
DIODE_SERIES_RESISTANCE = 1e-3


# what a MOSFET's stamp reads from its operating point
STAMP_VALUES = ("gm", "gds", "gmbs", "gbd", "gbs", "vds", "cgg", "cgd", "cgs", "cdg", "cdd", "cds",
                "cbg", "cbd", "cbs", "cgso", "cgdo", "cgbo", "capbd", "capbs")


class NetworkError(ValueError):
    pass


@dataclass
class Capacitance:
    """One capacitive element: its rows in C and its block of charge derivatives."""
    name: str
    kind: str
    rows: list
    matrix: np.ndarray


@dataclass
class Large:
    """A capacitor of 1 F or more, shorted by a branch, or an inductor of 1 H or more, left open."""
    name: str
    kind: str
    value: float
    rows: list
    branch: int | None = None


@dataclass
class Network:
    nodes: list
    branches: list
    G: np.ndarray
    C: np.ndarray
    b: np.ndarray
    elements: list = field(default_factory=list)
    opened: list = field(default_factory=list)
    shorted: list = field(default_factory=list)
    large: list = field(default_factory=list)

    def index(self, node):
        node = node.lower()
        if node not in self.nodes:
            raise NetworkError(f"node {node} is not in the network")
        return self.nodes.index(node)


def build(op, input_source):
    """Stamp every device of an operating point; the input source drives b, every other source is zeroed."""
    input_source = input_source.lower()
    devices = op.devices
    if not any(device.name == input_source and device.kind in "vi" for device in devices):
        raise NetworkError(f"{input_source} is not a voltage or current source of the deck")

    nodes = []
    for device in devices:
        for node in device.nodes:
            if node not in GROUND and node not in nodes:
                nodes.append(node)

    # series drain and source resistance puts the channel between internal nodes, as in BSIM4,
    # and a diode's series resistance puts its junction behind the anode
    terminals = {}
    for device in devices:
        terminals[device.name] = list(device.nodes)
        if device.kind == "m":
            for position, name in ((0, "drain"), (2, "source")):
                if series_conductance(device, name) > 0:
                    internal = f"{device.name}#{name}"
                    nodes.append(internal)
                    terminals[device.name][position] = internal
        if device.kind == "d" and diode_series_conductance(device) > 0:
            internal = f"{device.name}#anode"
            nodes.append(internal)
            terminals[device.name][0] = internal
    branches = []
    for device in devices:
        if (device.kind in "ve" or (device.kind == "l" and device.values["inductance"] < DC_PATH_INDUCTANCE)
                or (device.kind == "c" and device.values["capacitance"] >= SHORT_CAPACITANCE)):
            branches.append(device.name)

    size = len(nodes) + len(branches)
    G = np.zeros((size, size))
    C = np.zeros((size, size))
    b = np.zeros(size)
    network = Network(nodes, branches, G, C, b)

    def row(node):
        return None if node in GROUND else nodes.index(node)

    for device in devices:
        rows = [row(node) for node in terminals[device.name]]
        kind = device.kind

        if kind == "r":
            _add(G, rows, 1.0 / resistance(device) * np.array([[1.0, -1.0], [-1.0, 1.0]]))

        elif kind == "c" and device.name in branches:
            branch = len(nodes) + branches.index(device.name)
            _incidence(G, rows, branch)
            network.shorted.append(device.name)
            network.large.append(Large(device.name, "capacitor", device.values["capacitance"], rows, branch))

        elif kind == "c":
            block = device.values["capacitance"] * np.array([[1.0, -1.0], [-1.0, 1.0]])
            _add(C, rows, block)
            network.elements.append(Capacitance(device.name, "capacitor", rows, block))

        elif kind == "d":
            unit = np.array([[1.0, -1.0], [-1.0, 1.0]])
            series = diode_series_conductance(device)
            if series > 0:
                _add(G, [row(device.nodes[0]), rows[0]], series * unit)
            _add(G, rows, device.values["gd"] * unit)
            _add(C, rows, device.values["cd"] * unit)
            network.elements.append(Capacitance(device.name, "diode", rows, device.values["cd"] * unit))

        elif kind == "l":
            inductance = device.values["inductance"]
            if inductance >= DC_PATH_INDUCTANCE:
                network.opened.append(device.name)
                network.large.append(Large(device.name, "inductor", inductance, rows))
                continue
            branch = len(nodes) + branches.index(device.name)
            _incidence(G, rows, branch)
            C[branch, branch] -= inductance
            network.elements.append(Capacitance(device.name, "inductor", [branch], np.array([[-inductance]])))

        elif kind == "v":
            branch = len(nodes) + branches.index(device.name)
            _incidence(G, rows, branch)
            if device.name == input_source:
                b[branch] = 1.0

        elif kind == "i":
            if device.name == input_source:
                positive, negative = rows
                if positive is not None:
                    b[positive] -= 1.0
                if negative is not None:
                    b[negative] += 1.0

        elif kind == "g":
            gain = device.values["gain"]
            for output, sign in ((rows[0], 1.0), (rows[1], -1.0)):
                if output is None:
                    continue
                for control, polarity in ((rows[2], 1.0), (rows[3], -1.0)):
                    if control is not None:
                        G[output, control] += sign * polarity * gain

        elif kind == "e":
            branch = len(nodes) + branches.index(device.name)
            _incidence(G, rows[:2], branch)
            gain = device.values["gain"]
            for control, polarity in ((rows[2], 1.0), (rows[3], -1.0)):
                if control is not None:
                    G[branch, control] -= polarity * gain

        elif kind == "m":
            for position, name in ((0, "drain"), (2, "source")):
                series = series_conductance(device, name)
                if series > 0:
                    outer = row(device.nodes[position])
                    _add(G, [outer, rows[position]], series * np.array([[1.0, -1.0], [-1.0, 1.0]]))
            conductance, charge = mosfet(device.values)
            _add(G, rows, conductance)
            _add(C, rows, charge)
            network.elements.append(Capacitance(device.name, "mosfet", rows, charge))

    return network


def series_conductance(device, terminal):
    """Drain or source series conductance, rsh times the squares (BSIM4 with rgeomod 0)."""
    squares = device.values["nrd" if terminal == "drain" else "nrs"]
    resistance = device.values["rsh"] * squares
    return device.values["m"] / resistance if resistance > 0 else 0.0


def diode_series_conductance(device):
    """1/rs times area and m, at the device temperature; zero below DIODE_SERIES_RESISTANCE."""
    values = device.values
    if values["rs"] <= 0:
        return 0.0
    rise = values["temp"] - values["tnom"]
    factor = 1.0 + values["trs"] * rise + values["trs2"] * rise * rise
    resistance = values["rs"] * factor / (values["area"] * values["m"])
    return 1.0 / resistance if resistance >= DIODE_SERIES_RESISTANCE else 0.0


def mosfet(values):
    """Small-signal conductance and capacitance blocks of a BSIM4 MOSFET, terminals d, g, s, b.

    ngspice reports the intrinsic charge derivatives dQi/dVj (so cgs, cgb and cdb are negative in
    saturation) without overlap or junction terms, and in the reverse mode (vds < 0) with drain and
    source swapped. The blocks here are in the physical terminal order, ready to stamp. Each value
    may be an array, for many operating points at once, and the blocks then carry its shape first.
    """
    v = {name: np.asarray(values[name], dtype=float) for name in STAMP_VALUES}
    shape = np.broadcast_shapes(*(value.shape for value in v.values()))
    v = {name: np.broadcast_to(value, shape) for name, value in v.items()}

    intrinsic = np.zeros(shape + (4, 4))
    gate, drain, source, bulk = range(4)
    intrinsic[..., gate, :3] = np.stack([v["cgg"], v["cgd"], v["cgs"]], axis=-1)
    intrinsic[..., drain, :3] = np.stack([v["cdg"], v["cdd"], v["cds"]], axis=-1)
    intrinsic[..., bulk, :3] = np.stack([v["cbg"], v["cbd"], v["cbs"]], axis=-1)
    intrinsic[..., source, :3] = -(intrinsic[..., gate, :3] + intrinsic[..., drain, :3] + intrinsic[..., bulk, :3])
    intrinsic[..., :, 3] = -intrinsic[..., :, :3].sum(axis=-1)

    transconductance = np.zeros(shape + (4, 4))
    transconductance[..., drain, gate] = v["gm"]
    transconductance[..., drain, drain] = v["gds"]
    transconductance[..., drain, bulk] = v["gmbs"]
    transconductance[..., drain, source] = -(v["gm"] + v["gds"] + v["gmbs"])
    transconductance[..., source, :] = -transconductance[..., drain, :]

    # effective (g, d, s, b) to physical (d, g, s, b), the effective index of each physical terminal
    forward = (v["vds"] >= 0)[..., None, None]
    charge, conductance = (
        np.where(forward, block[..., [1, 0, 2, 3], :][..., :, [1, 0, 2, 3]],
                 block[..., [2, 0, 1, 3], :][..., :, [2, 0, 1, 3]])
        for block in (intrinsic, transconductance))

    # overlap and junction terms, physical
    d, g, s, b = range(4)
    for first, second, value in ((g, s, v["cgso"]), (g, d, v["cgdo"]), (g, b, v["cgbo"]),
                                 (d, b, v["capbd"]), (s, b, v["capbs"])):
        charge[..., first, first] += value
        charge[..., second, second] += value
        charge[..., first, second] -= value
        charge[..., second, first] -= value
    for first, second, value in ((d, b, v["gbd"]), (s, b, v["gbs"])):
        conductance[..., first, first] += value
        conductance[..., second, second] += value
        conductance[..., first, second] -= value
        conductance[..., second, first] -= value

    return conductance, charge


def _add(matrix, rows, block):
    for i, row in enumerate(rows):
        if row is None:
            continue
        for j, column in enumerate(rows):
            if column is not None:
                matrix[row, column] += block[i, j]


def _incidence(G, rows, branch):
    positive, negative = rows
    if positive is not None:
        G[positive, branch] += 1.0
        G[branch, positive] += 1.0
    if negative is not None:
        G[negative, branch] -= 1.0
        G[branch, negative] -= 1.0
