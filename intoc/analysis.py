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
REPEATED = 1e-5
COMPLEX = 1e-9
MATCH = 1e-6
ROUNDING = 10           # eigenpair residual floor, in units of eps times the matrix norm

# a doublet: a pole whose zero nearly cancels it, yet which holds a visible part of T
DOUBLET_WEIGHT = 1e-2
DOUBLET_SHARE = 1e-2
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
    transfer: np.ndarray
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
class Mode:
    """A real pole, a complex pair or a group of repeated poles, with its share of H and of D."""
    poles: list
    kind: str
    weight: complex
    term: float
    time_constant: float
    parts: np.ndarray = field(repr=False)

    @property
    def hertz(self):
        return float(np.mean([abs(value) for value in self.poles])) / (2 * math.pi)

    def participation(self, row):
        return float((self.parts[row] / self.time_constant).real)


@dataclass
class Report:
    output: str
    control: str | None
    floating: list
    opened: list
    shorted: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    terms: list = field(default_factory=list)
    time_constant_sum: float = 0.0
    b1: float = 0.0
    pole_sum: float = 0.0
    poles: list = field(default_factory=list)
    roots: list | None = None
    dominant_node: str = ""
    largest_node: str = ""
    modes: list = field(default_factory=list)
    dominant_mode: Mode | None = None
    doublets: list = field(default_factory=list)
    delay: float = 0.0
    delay_estimate: float | None = None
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
    voltages: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    devices: list = field(default_factory=list, repr=False)
    input: str = ""
    source_resistance: float | None = None
    load: float | None = None
    reduced: Reduced | None = field(default=None, repr=False)


def reduce(network, output):
    """Remove every floating node; its voltage becomes the capacitive divider of its neighbours.

    Source branches inside a floating cluster (a 0 V probe, a shorted 1 F capacitor) stay as
    constraints: the cluster keeps one charge equation for each set of nodes they join.
    """
    G, C, b = network.G, network.C, network.b
    names = network.nodes + network.branches
    node_count = len(network.nodes)

    nodes, branches = floating_nodes(network)
    floating = nodes + branches
    kept = [i for i in range(len(names)) if i not in floating]
    if not floating:
        transfer = np.zeros((0, len(kept)))
    else:
        if np.any(b[floating]):
            raise AnalysisError(f"the input drives floating node {names[floating[0]]}")
        for row in branches:
            if C[row].any():
                raise AnalysisError(f"inductor {names[row]} lies inside floating nodes "
                                    + ", ".join(names[i] for i in nodes))
        incidence = G[np.ix_(nodes, branches)]
        if branches:
            outer, singular, _ = np.linalg.svd(incidence)
            rank = int(np.sum(singular > 1e-9))
            charge = outer[:, rank:].T
        else:
            charge = np.eye(len(nodes))
        left = np.vstack([charge @ C[np.ix_(nodes, nodes)], G[np.ix_(branches, nodes)]])
        right = np.vstack([charge @ C[np.ix_(nodes, kept)], G[np.ix_(branches, kept)]])
        if left.shape[0] != left.shape[1]:
            raise AnalysisError("source branches " + ", ".join(names[i] for i in branches)
                                + " form a loop among floating nodes " + ", ".join(names[i] for i in nodes))
        try:
            transfer = -np.linalg.solve(left, right)
        except np.linalg.LinAlgError:
            raise AnalysisError("floating nodes " + ", ".join(names[i] for i in nodes)
                                + " have a singular capacitance matrix") from None

    def reduced(matrix):
        result = matrix[np.ix_(kept, kept)]
        if floating:
            result = result + matrix[np.ix_(kept, nodes)] @ transfer
        return result

    output_row = names.index(output)
    if output_row in nodes:
        c = transfer[nodes.index(output_row)]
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
                   reduced(G), reduced(C), b[kept], c, [names[i] for i in nodes], transfer, elements,
                   {row: k for k, row in enumerate(kept)})


def floating_nodes(network):
    """Rows of the nodes whose voltage no DC path sets, and of the source branches between them.

    Nodes tied by a resistor-like conductance (both G_ij and G_ji at least STRONG) or by a source
    branch form one cluster, such as a summing node and the internal drain node of the switch on
    it. A source branch to ground holds its cluster. Any other cluster is floating when its
    capacitance over its DC conductance to everything else exceeds FLOATING_TIME.
    """
    G, C = network.G, network.C
    count = len(network.nodes)
    ground = count
    parent = list(range(count + 1))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    strong = np.minimum(np.abs(G[:count, :count]), np.abs(G[:count, :count]).T) >= STRONG
    for i, j in zip(*np.nonzero(np.triu(strong, 1))):
        parent[root(i)] = root(j)
    joined = {}
    for branch in range(count, len(G)):
        touched = [int(i) for i in np.flatnonzero(G[:count, branch])]
        joined[branch] = touched
        ends = touched + [ground] * (2 - len(touched))
        for other in ends[1:]:
            parent[root(ends[0])] = root(other)
    clusters = {}
    for i in range(count):
        clusters.setdefault(root(i), []).append(i)

    floating = []
    for key, members in clusters.items():
        if key == root(ground):
            continue
        inside = np.zeros(count, dtype=bool)
        inside[members] = True
        rows = G[members, :count]
        leak = abs(rows[:, inside].sum()) + np.abs(rows[:, ~inside]).sum()
        capacitance = C[np.ix_(members, members)].sum()
        if leak > 0 and capacitance <= leak * FLOATING_TIME:
            continue
        if capacitance <= 0:
            names = ", ".join(network.nodes[i] for i in members)
            raise AnalysisError(f"node {names} has no DC path and no capacitance")
        floating.extend(members)
    floating.sort()
    inner = sorted(branch for branch, touched in joined.items() if touched and set(touched) <= set(floating))
    return floating, inner


@dataclass
class Spectrum:
    """Eigenvalues and right and left eigenvectors of (G + s0 C)^-1 C, the finite ones only."""
    shift: float
    pencil: np.ndarray
    matrix: np.ndarray
    values: np.ndarray
    right: np.ndarray
    left: np.ndarray


def spectrum(G, C, shift=SHIFT):
    for attempt in range(6):
        pencil = G + shift * C
        if np.linalg.cond(pencil) < 1e15:
            break
        shift *= 3.7
    else:
        raise AnalysisError("G + s0 C is singular at every shift tried")
    matrix = np.linalg.solve(pencil, C)
    eigenvalues, right = np.linalg.eig(matrix)
    left_values, left = np.linalg.eig(matrix.T)
    largest = np.abs(eigenvalues).max() if eigenvalues.size else 0.0
    finite = np.abs(eigenvalues) > 1e-13 * largest if largest > 0 else np.zeros(0, dtype=bool)
    order = sorted(np.flatnonzero(finite), key=lambda k: abs(shift - 1.0 / eigenvalues[k]))
    matched = []
    for k in order:
        j = int(np.argmin(np.abs(left_values - eigenvalues[k])))
        matched.append(left[:, j])
    return Spectrum(shift, pencil, matrix, eigenvalues[order], right[:, order],
                    np.array(matched).T.reshape(len(matrix), len(order)))


def poles(G, C, shift=SHIFT):
    """Roots of det(G + sC) from the eigenvalues of (G + s0 C)^-1 C, with a real shift s0."""
    found = spectrum(G, C, shift)
    return [found.shift - 1.0 / value for value in found.values], found.shift


def blocks(values):
    """Index groups of the poles: one pole, or every pole repeated with it."""
    groups = []
    for k, value in enumerate(values):
        for group in groups:
            if any(abs(values[other] - value) <= REPEATED * abs(value) for other in group):
                group.append(k)
                break
        else:
            groups.append([k])
    return groups


def left_matches(matrix, value, left):
    """Whether left is a left eigenvector of value, to MATCH of the value or to the rounding of the matrix.

    The floor matters for poles in the THz, whose eigenvalues sit near the rounding error of the largest.
    """
    floor = ROUNDING * np.finfo(float).eps * np.linalg.norm(matrix)
    residual = np.linalg.norm(matrix.T @ left - value * left)
    return bool(residual <= (MATCH * abs(value) + floor) * np.linalg.norm(left))


def modes(reduced, found, inverse, mid_band, gain):
    """Each pole's weight in H at the mid-band frequency, its term of D and its participation.

    A pole's block is its right and left eigenvectors; a repeated group's block is the
    invariant subspace of the group and its dual, from the null spaces of (M - mu I)^m,
    because the eigenvectors of a repeated pole are nearly parallel.
    """
    s = 2j * math.pi * mid_band
    shift, matrix = found.shift, found.matrix
    size = len(matrix)
    driven = np.linalg.solve(found.pencil, reduced.b)
    pole_values = found.shift - 1.0 / found.values

    decomposed = []
    for group in blocks(pole_values):
        if len(group) == 1:
            k = group[0]
            right = found.right[:, [k]]
            left = found.left[:, [k]]
            if not np.isfinite(left).all() or abs(left[:, 0] @ right[:, 0]) == 0:
                raise AnalysisError(f"no left eigenvector for the pole at {abs(pole_values[k]) / (2 * math.pi):g} Hz")
            left = left / (left[:, 0] @ right[:, 0])
            if not left_matches(matrix, found.values[k], left[:, 0]):
                raise AnalysisError(f"the left eigenvector of the pole at {abs(pole_values[k]) / (2 * math.pi):g} Hz "
                                    "does not match its eigenvalue")
        else:
            count = len(group)
            centre = np.mean(found.values[group])
            power = np.linalg.matrix_power(matrix - centre * np.eye(size), count)
            outer, _, inner = np.linalg.svd(power)
            right = inner[-count:].conj().T
            left = outer[:, -count:].conj()
            left = left @ np.linalg.inv(left.T @ right).T
        block = left.T @ matrix @ right
        decomposed.append((group, right, left, block))

    # H's part, and the term of D as Re(-(1 + s tau) H_part'(s) / H(s)), which is Re(w tau) for one pole
    result = []
    for group, right, left, block in decomposed:
        count = len(group)
        identity = np.eye(count)
        resolvent = np.linalg.inv(identity + (s - shift) * block)
        through = left.T @ driven
        part = complex(reduced.c @ right @ resolvent @ through)
        slope = -complex(reduced.c @ right @ resolvent @ block @ resolvent @ through)
        times = -1.0 / pole_values[group]
        mean = complex(np.mean(times))
        term = (-(1 + s * mean) * slope / gain).real
        node_parts = np.einsum("ia,ai->i", reduced.C @ right, left.T @ inverse)
        result.append((group, part / gain, term, complex(times.sum()), node_parts))

    # a complex pole and its conjugate make one mode
    merged = []
    used = set()
    for index, (group, weight, term, time, node_parts) in enumerate(result):
        if index in used:
            continue
        used.add(index)
        values = list(pole_values[group])
        centre = np.mean(values)
        if abs(centre.imag) > COMPLEX * abs(centre):
            partner = min((other for other in range(len(result)) if other not in used),
                          key=lambda other: abs(np.mean(pole_values[result[other][0]]) - centre.conjugate()),
                          default=None)
            if partner is not None:
                used.add(partner)
                group2, weight2, term2, time2, parts2 = result[partner]
                values += list(pole_values[group2])
                weight, term, time, node_parts = weight + weight2, term + term2, time + time2, node_parts + parts2
        kinds = classify(values)
        merged.append(Mode([complex(value) for value in values], kinds[0].kind, complex(weight), float(term),
                           float(time.real), node_parts))
    return merged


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
        if abs(value.imag) > COMPLEX * abs(value):
            kinds.append("complex pair")
        else:
            value = complex(value.real, 0.0)
            kinds.append("real")
        if sum(abs(other - value) <= REPEATED * abs(value) for other in values) > 1:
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
    if not mid_band > 0:
        raise AnalysisError(f"the mid-band frequency {mid_band:g} Hz must be above zero")
    output = output.lower()
    control = control.lower() if control else None
    reduced = reduce(network, output)
    report = Report(output, control, reduced.floating, list(network.opened), list(network.shorted),
                    mid_band=mid_band, reduced=reduced)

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
    report.largest_node = max(report.nodes, key=lambda entry: entry["time_constant"])["node"]

    # poles
    found = spectrum(reduced.G, reduced.C)
    values = [found.shift - 1.0 / value for value in found.values]
    report.poles = classify(values)
    report.pole_sum = float(-sum(1 / value for value in values).real)
    if 0 < len(values) <= ROOTS_LIMIT:
        report.roots = characteristic_roots(reduced.G, reduced.C, found.shift, len(values))
    report.time_constant_estimate = 1 / (2 * math.pi * report.time_constant_sum)

    # weights, delay, dominant pole and node
    gain = response(reduced, mid_band)
    if gain == 0:
        raise AnalysisError(f"the gain at the mid-band frequency {mid_band:g} Hz is zero")
    report.modes = modes(reduced, found, inverse, mid_band, gain)
    above = [mode for mode in report.modes if mode.hertz > mid_band]
    report.delay = sum(mode.term for mode in above)
    report.delay_estimate = 1 / (2 * math.pi * report.delay) if report.delay > 0 else None
    if above:
        report.dominant_mode = max(above, key=lambda mode: mode.term)
        report.dominant_pole = report.dominant_mode.hertz
        for i, entry in enumerate(report.nodes):
            entry["participation"] = report.dominant_mode.participation(i)
        report.dominant_node = max(report.nodes, key=lambda entry: entry["participation"])["node"]
    else:
        for entry in report.nodes:
            entry["participation"] = 0.0
        report.dominant_node = report.largest_node
    if report.dominant_node != report.largest_node:
        report.doublets = [mode for mode in report.modes
                           if abs(mode.weight) < DOUBLET_WEIGHT
                           and mode.time_constant > DOUBLET_SHARE * report.time_constant_sum]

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

