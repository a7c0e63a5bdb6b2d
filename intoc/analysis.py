"""Node time constants, the Miller estimate, the time-constant sum, poles and the bandwidth."""

import math
from dataclasses import dataclass, field

import numpy as np

# A node whose capacitance over its largest DC conductance exceeds this is floating: its
# voltage is set by charge conservation, as at a switched-capacitor summing node.
FLOATING_TIME = 10e-3
STRONG = 1e-9

SHIFT = -2 * math.pi * 1.0
ROOTS_LIMIT = 8
BISECTION_LIMIT = 200
HIGHEST_FREQUENCY = 1e15
TOLERANCE = 1e-6
HALF_POWER = 1 / math.sqrt(2)


class AnalysisError(ValueError):
    pass


@dataclass
class Reduced:
    """The network after floating nodes have been removed by charge conservation."""
    rows: list
    node_count: int
    G: np.ndarray
    C: np.ndarray
    b: np.ndarray
    c: np.ndarray
    floating: list
    divider: np.ndarray
    elements: list
    position: dict


@dataclass
class Pole:
    value: complex
    kind: str

    @property
    def hertz(self):
        return abs(self.value) / (2 * math.pi)


@dataclass
class Report:
    output: str
    control: str | None
    floating: list
    opened: list
    nodes: list = field(default_factory=list)
    terms: list = field(default_factory=list)
    time_constant_sum: float = 0.0
    b1: float = 0.0
    pole_sum: float = 0.0
    poles: list = field(default_factory=list)
    roots: list | None = None
    dominant_node: str = ""
    miller_gain: float | None = None
    source_gain: float = 0.0
    miller_capacitance: float | None = None
    input_resistance: float | None = None
    miller_estimate: float | None = None
    miller_note: str = ""
    time_constant_estimate: float = 0.0
    dominant_pole: float = 0.0
    mid_band: float = 0.0
    mid_band_gain: float = 0.0
    bandwidth: float | None = None
    reference: dict | None = None
    netlist: str = ""
    input: str = ""
    source_resistance: float | None = None
    load: float | None = None
    reduced: Reduced | None = field(default=None, repr=False)


def reduce(network, output):
    """Remove every floating node; its voltage becomes the capacitive divider of its neighbours."""
    G, C, b = network.G, network.C, network.b
    names = network.nodes + network.branches
    node_count = len(network.nodes)

    floating = floating_nodes(network)
    kept = [i for i in range(len(names)) if i not in floating]
    if not floating:
        divider = np.zeros((0, len(kept)))
    else:
        if np.any(b[floating]):
            raise AnalysisError(f"the input drives floating node {names[floating[0]]}")
        try:
            divider = np.linalg.solve(C[np.ix_(floating, floating)], C[np.ix_(floating, kept)])
        except np.linalg.LinAlgError:
            raise AnalysisError("floating nodes " + ", ".join(names[i] for i in floating)
                                + " have a singular capacitance matrix") from None

    def reduced(matrix):
        result = matrix[np.ix_(kept, kept)]
        if floating:
            result = result - matrix[np.ix_(kept, floating)] @ divider
        return result

    output_row = names.index(output)
    if output_row in floating:
        c = -divider[floating.index(output_row)]
    else:
        c = np.zeros(len(kept))
        c[kept.index(output_row)] = 1.0

    elements = []
    for element in network.elements:
        full = np.zeros_like(C)
        for i, row in enumerate(element.rows):
            for j, column in enumerate(element.rows):
                if row is not None and column is not None:
                    full[row, column] += element.matrix[i, j]
        elements.append((element, reduced(full)))

    return Reduced([names[i] for i in kept], sum(i < node_count for i in kept),
                   reduced(G), reduced(C), b[kept], c, [names[i] for i in floating], divider, elements,
                   {row: k for k, row in enumerate(kept)})


def floating_nodes(network):
    """Rows of the nodes whose voltage no DC path sets, found cluster by cluster.

    Nodes tied by a resistor-like conductance (both G_ij and G_ji at least STRONG) form one
    cluster, such as a summing node and the internal drain node of the switch on it. A cluster
    is floating when its capacitance over its DC conductance to everything else exceeds
    FLOATING_TIME.
    """
    G, C = network.G, network.C
    count = len(network.nodes)
    parent = list(range(count))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    strong = np.minimum(np.abs(G[:count, :count]), np.abs(G[:count, :count]).T) >= STRONG
    for i, j in zip(*np.nonzero(np.triu(strong, 1))):
        parent[root(i)] = root(j)
    clusters = {}
    for i in range(count):
        clusters.setdefault(root(i), []).append(i)

    floating = []
    for members in clusters.values():
        inside = np.zeros(G.shape[0], dtype=bool)
        inside[members] = True
        rows = G[members]
        leak = abs(rows[:, inside].sum()) + np.abs(rows[:, ~inside]).sum()
        capacitance = C[np.ix_(members, members)].sum()
        if leak > 0 and capacitance <= leak * FLOATING_TIME:
            continue
        if capacitance <= 0:
            names = ", ".join(network.nodes[i] for i in members)
            raise AnalysisError(f"node {names} has no DC path and no capacitance")
        floating.extend(members)
    return sorted(floating)


def poles(G, C, shift=SHIFT):
    """Roots of det(G + sC) from the eigenvalues of (G + s0 C)^-1 C, with a real shift s0."""
    for attempt in range(6):
        pencil = G + shift * C
        if np.linalg.cond(pencil) < 1e15:
            break
        shift *= 3.7
    else:
        raise AnalysisError("G + s0 C is singular at every shift tried")
    eigenvalues = np.linalg.eigvals(np.linalg.solve(pencil, C))
    largest = np.abs(eigenvalues).max() if eigenvalues.size else 0.0
    finite = eigenvalues[np.abs(eigenvalues) > 1e-13 * largest] if largest > 0 else eigenvalues[:0]
    values = shift - 1.0 / finite
    return sorted(values, key=abs), shift


def characteristic_roots(G, C, shift, degree):
    """Roots of det(G + sC) through its polynomial, from traces of powers (no eigenvalues)."""
    matrix = np.linalg.solve(G + shift * C, C)
    scale = np.abs(np.trace(matrix)) or 1.0
    matrix = matrix / scale
    traces = []
    power = np.eye(len(matrix))
    for _ in range(degree):
        power = power @ matrix
        traces.append(np.trace(power))

    # det(I + t M) = sum e_k t^k, with Newton's identities for e_k
    elementary = [1.0]
    for k in range(1, degree + 1):
        total = sum((-1) ** (i - 1) * elementary[k - i] * traces[i - 1] for i in range(1, k + 1))
        elementary.append(total / k)
    roots = np.roots(elementary[::-1])
    return sorted((shift + root / scale for root in roots), key=abs)


def classify(values):
    """Name each pole: real, complex pair, repeated, and right half-plane."""
    result = []
    for value in values:
        kinds = []
        if abs(value.imag) > 1e-9 * abs(value):
            kinds.append("complex pair")
        else:
            value = complex(value.real, 0.0)
            kinds.append("real")
        if sum(abs(other - value) <= 1e-5 * abs(value) for other in values) > 1:
            kinds.append("repeated")
        if value.real > 0:
            kinds.append("right half-plane")
        result.append(Pole(complex(value), ", ".join(kinds)))
    return result


def response(reduced, frequency):
    omega = 2 * math.pi * frequency
    solution = np.linalg.solve(reduced.G + 1j * omega * reduced.C, reduced.b)
    return complex(reduced.c @ solution)


def bandwidth(reduced, mid_band):
    """Upper -3 dB frequency against |H| at the mid-band frequency, bisected on log f to 1 ppm."""
    if not mid_band > 0:
        raise AnalysisError(f"the mid-band frequency {mid_band:g} Hz must be above zero")
    reference = abs(response(reduced, mid_band))
    if reference == 0:
        raise AnalysisError(f"the gain at the mid-band frequency {mid_band:g} Hz is zero")
    low = mid_band
    high = mid_band * 10
    while abs(response(reduced, high)) >= HALF_POWER * reference:
        low, high = high, high * 10
        if high > HIGHEST_FREQUENCY:
            return reference, None
    for _ in range(BISECTION_LIMIT):
        if high / low - 1 < TOLERANCE:
            return reference, math.sqrt(low * high)
        middle = math.sqrt(low * high)
        if abs(response(reduced, middle)) >= HALF_POWER * reference:
            low = middle
        else:
            high = middle
    raise AnalysisError("the -3 dB bisection did not converge")


def analyse(network, output, control=None, mid_band=1e3):
    output = output.lower()
    control = control.lower() if control else None
    reduced = reduce(network, output)
    report = Report(output, control, reduced.floating, list(network.opened), mid_band=mid_band,
                    reduced=reduced)

    try:
        inverse = np.linalg.inv(reduced.G)
    except np.linalg.LinAlgError:
        inverse = None
    if inverse is None or np.linalg.cond(reduced.G) > 1e15:
        null = np.linalg.svd(reduced.G)[2][-1]
        node = reduced.rows[int(np.argmax(np.abs(null)))]
        raise AnalysisError(f"G is singular: no DC path at node {node}")

    # node time constants
    tau = np.einsum("ij,ji->i", reduced.C, inverse)
    for i in range(reduced.node_count):
        resistance = inverse[i, i]
        report.nodes.append({"node": reduced.rows[i], "resistance": resistance,
                             "capacitance": tau[i] / resistance if resistance else 0.0,
                             "time_constant": tau[i]})

    # time-constant sum, one solve of G a capacitive element
    for element, matrix in reduced.elements:
        columns = np.flatnonzero(np.abs(matrix).sum(axis=0))
        rows = [row for row in element.rows if row is not None]
        if element.kind == "capacitor" and all(row in reduced.position for row in rows):
            across = np.zeros(len(reduced.rows))
            for row, sign in zip(element.rows, (1.0, -1.0)):
                if row is not None:
                    across[reduced.position[row]] += sign
            resistance = float(across @ np.linalg.solve(reduced.G, across))
            value = element.matrix[0, 0]
            report.terms.append({"element": element.name, "kind": element.kind, "capacitance": value,
                                 "resistance": resistance, "time_constant": value * resistance})
            continue
        solved = np.linalg.solve(reduced.G, matrix[:, columns]) if len(columns) else np.zeros((0, 0))
        contribution = float(sum(solved[column, k] for k, column in enumerate(columns)))
        report.terms.append({"element": element.name, "kind": element.kind, "capacitance": None,
                             "resistance": None, "time_constant": contribution})
    report.time_constant_sum = sum(term["time_constant"] for term in report.terms)
    report.b1 = float(np.trace(inverse @ reduced.C))
    for entry in report.nodes:
        entry["share"] = entry["time_constant"] / report.time_constant_sum
    report.dominant_node = max(report.nodes, key=lambda entry: entry["time_constant"])["node"]

    # poles
    values, shift = poles(reduced.G, reduced.C)
    report.poles = classify(values)
    report.pole_sum = float(-sum(1 / value for value in values).real)
    if 0 < len(values) <= ROOTS_LIMIT:
        report.roots = characteristic_roots(reduced.G, reduced.C, shift, len(values))
    slowest = min(values, key=abs) if values else None
    report.dominant_pole = abs(slowest) / (2 * math.pi) if slowest is not None else 0.0
    report.time_constant_estimate = 1 / (2 * math.pi * report.time_constant_sum)

    # gains, Miller estimate
    report.source_gain = -float(reduced.c @ inverse @ reduced.b)
    if control is None:
        report.miller_note = "no control node"
    elif control in reduced.floating:
        report.miller_note = f"control node {control} is floating"
    elif output in reduced.floating:
        report.miller_note = f"output node {output} is floating"
    elif inverse[reduced.rows.index(control), reduced.rows.index(control)] <= 0:
        report.miller_note = f"control node {control} is held by a source"
    else:
        c_row = reduced.rows.index(control)
        o_row = reduced.rows.index(output)
        report.miller_gain = -float(reduced.c @ inverse[:, c_row]) / inverse[c_row, c_row]
        bridge = -reduced.C[c_row, o_row]
        report.miller_capacitance = reduced.C[c_row, c_row] + bridge * report.miller_gain
        report.input_resistance = inverse[c_row, c_row]
        if report.miller_capacitance > 0:
            report.miller_estimate = 1 / (2 * math.pi * report.input_resistance * report.miller_capacitance)
        else:
            report.miller_note = f"control node {control} has no capacitance"

    report.mid_band_gain, report.bandwidth = bandwidth(reduced, mid_band)
    return report

