"""Node time constants, the Miller estimate, the time-constant sum, poles and the bandwidth."""

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

# A node whose capacitance over its largest DC conductance exceeds this is floating: its
# voltage is set by charge conservation, as at a switched-capacitor summing node.
FLOATING_TIME = 10e-3
STRONG = 1e-9

SHIFT = -2 * math.pi * 1.0
ROOTS_LIMIT = 8
EPS = np.finfo(float).eps

# Poles within this many times the rounding split of their group's centre form a repeated group.
# A group never reaches beyond a tenth of its centre, where the split says nothing any more.
GROUPING = 10
WIDEST_GROUP = 0.1
COMPLEX = 1e-6
EXPANSION = 1e-6

# mid-band frequency: where |d ln|H| / d ln f| is at most FLATNESS
FLATNESS = 1e-2
DC_WEIGHT = 1e-2
MID_BAND_BELOW_POLE = 100
MID_BAND_STEPS = 6
DEFAULT_MID_BAND = 1e3
ZERO_GAIN = 1e-9

# a 1 F capacitor must be a short and a 1 H inductor open against what the network presents across them
SHORT_RATIO = 1e-4
OPEN_RATIO = 1e4

# a doublet: a pole whose zero nearly cancels it, yet which holds a visible part of T
DOUBLET_WEIGHT = 1e-2
DOUBLET_SHARE = 1e-2
TIE = 1e-9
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
    tied: list = field(default_factory=list)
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
    mid_band_given: bool = False
    mid_band_slope: float = 0.0
    mid_band_gain: float = 0.0
    dc_gain: float = 0.0
    across: dict = field(default_factory=dict)
    expansion: dict = field(default_factory=dict)
    agreement: dict | None = None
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
    decomposition: object = field(default=None, repr=False)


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
    """Eigenvalues of M = (G + s0 C)^-1 C, the finite ones only, with their right and left eigenvectors.

    Both sets of vectors come from one decomposition, so each pair belongs together. A left vector
    here is w with w^T M = mu w^T; the pencil's own left vector is (G + s0 C)^-T w. `every` holds
    the finite eigenvalues in their order, then the ones left out as infinite poles.
    """
    shift: float
    pencil: np.ndarray
    matrix: np.ndarray
    values: np.ndarray
    right: np.ndarray
    left: np.ndarray
    norm: float
    every: np.ndarray


def spectrum(G, C, shift=SHIFT):
    for attempt in range(6):
        pencil = G + shift * C
        if np.linalg.cond(pencil) < 1e15:
            break
        shift *= 3.7
    else:
        raise AnalysisError("G + s0 C is singular at every shift tried")
    matrix = np.linalg.solve(pencil, C)
    eigenvalues, left, right = scipy.linalg.eig(matrix, left=True, right=True)
    largest = np.abs(eigenvalues).max() if eigenvalues.size else 0.0
    finite = np.abs(eigenvalues) > 1e-13 * largest if largest > 0 else np.zeros(0, dtype=bool)
    order = sorted(np.flatnonzero(finite), key=lambda k: abs(shift - 1.0 / eigenvalues[k]))
    norm = float(np.linalg.norm(matrix, 2)) if matrix.size else 0.0
    return Spectrum(shift, pencil, matrix, eigenvalues[order], right[:, order], left[:, order].conj(), norm,
                    np.concatenate([eigenvalues[order], eigenvalues[~finite]]))


def poles(G, C, shift=SHIFT):
    """Roots of det(G + sC) from the eigenvalues of (G + s0 C)^-1 C, with a real shift s0."""
    found = spectrum(G, C, shift)
    return [found.shift - 1.0 / value for value in found.values], found.shift


def split(value, norm, count):
    """How far an eigenvalue of multiplicity `count` splits in rounding: (eps |M| / |mu|)^(1/m) of |mu|."""
    return (EPS * norm / abs(value)) ** (1.0 / count) * abs(value)


def reach(centre, norm, count):
    return np.minimum(GROUPING * split(centre, norm, count), WIDEST_GROUP * np.abs(centre))


def groups(values, norm):
    """Index groups of the eigenvalues: one each, or every eigenvalue that split from one repeated value.

    The groups grown from nearest neighbours are merged wherever two of them hold a pair of
    eigenvalues that would group on their own. A wide group can otherwise take part of a cluster
    that is equal to rounding and leave the rest, and no ordered Schur form separates such a cluster.
    """
    values = np.asarray(values, dtype=complex)
    return merged_pairs(values, grown_groups(values, norm), norm)


def grown_groups(values, norm):
    """From each eigenvalue the group grows by its nearest neighbours while every member lies within
    GROUPING times the split of the group's multiplicity from the group's centre. The largest groups
    are taken first. A subset of a repeated group need not pass on its own (the two outer poles of
    a triple lie further apart than a pair may), so every size is tried.
    """
    values = np.asarray(values, dtype=complex)
    remaining = list(range(len(values)))
    result = []
    while remaining:
        candidates = [grown(values, remaining, seed, norm) for seed in remaining]
        taken = set()
        for group in sorted(candidates, key=lambda group: (-len(group), group)):
            if taken.isdisjoint(group):
                taken.update(group)
                result.append(group)
        remaining = [k for k in remaining if k not in taken]
    return sorted(result, key=lambda group: group[0])


def paired(values, norm):
    """Which two eigenvalues would form a repeated pair on their own: both within reach of their centre."""
    values = np.asarray(values, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        limits = reach((values[:, None] + values[None, :]) / 2, norm, 2)
    return np.abs(values[:, None] - values[None, :]) / 2 <= limits


def merged_pairs(values, found, norm):
    """The groups, with any two that hold a pair of eigenvalues merged into one."""
    owner = {k: index for index, group in enumerate(found) for k in group}
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in zip(*np.nonzero(np.triu(paired(values, norm), 1))):
        parent[root(owner[int(first)])] = root(owner[int(second)])
    joined = {}
    for index, group in enumerate(found):
        joined.setdefault(root(index), []).extend(group)
    return sorted((sorted(group) for group in joined.values()), key=lambda group: group[0])


def grown(values, indices, seed, norm):
    """The largest group around `seed`, among `indices`, of its nearest neighbours within reach of their centre."""
    indices = np.asarray(indices)
    distance = np.abs(values[indices] - values[seed])
    order = indices[np.argsort(distance, kind="stable")]
    distance = np.sort(distance, kind="stable")
    best = [seed]
    for count in range(2, len(indices) + 1):
        if distance[count - 1] > 2 * WIDEST_GROUP * abs(values[seed]):
            break
        members = order[:count]
        centre = values[members].mean()
        if np.all(np.abs(values[members] - centre) <= reach(centre, norm, count)):
            best = sorted(int(k) for k in members)
    return best


@dataclass
class Part:
    """One group of poles: its invariant subspace (right basis and dual left basis) and M on it."""
    group: list
    right: np.ndarray
    left: np.ndarray
    block: np.ndarray


@dataclass
class Decomposition:
    """H(s) = direct + the sum of each part's c R (I + (s - s0) B)^-1 L^T (G + s0 C)^-1 b."""
    shift: float
    parts: list
    driven: np.ndarray
    output: np.ndarray
    direct: complex

    def part_at(self, index, s):
        part = self.parts[index]
        resolvent = np.linalg.inv(np.eye(len(part.group)) + (s - self.shift) * part.block)
        return complex(self.output @ part.right @ resolvent @ (part.left.T @ self.driven))

    def derivative_at(self, index, s):
        """d/ds of the part: -c R (I + (s - s0) B)^-1 B (I + (s - s0) B)^-1 L^T (G + s0 C)^-1 b."""
        part = self.parts[index]
        resolvent = np.linalg.inv(np.eye(len(part.group)) + (s - self.shift) * part.block)
        return -complex(self.output @ part.right @ resolvent @ part.block @ resolvent @ (part.left.T @ self.driven))

    def response(self, frequency):
        s = 2j * math.pi * frequency
        return self.direct + sum(self.part_at(k, s) for k in range(len(self.parts)))


def decompose(reduced, found):
    """Each group's invariant subspace: a lone pole's eigenvectors, a repeated group's ordered Schur block.

    The eigenvectors of a repeated pole are nearly parallel (a triple pole gives cond(V) of 2e16),
    so a group is never weighed through them.
    """
    size = len(found.matrix)
    parts = []
    for group in groups(found.values, found.norm):
        if len(group) == 1:
            k = group[0]
            right = found.right[:, [k]]
            left = found.left[:, [k]]
            overlap = left[:, 0] @ right[:, 0]
            if not np.isfinite(left).all() or overlap == 0:
                raise AnalysisError(f"no left eigenvector for the pole at {_hertz(found, k):g} Hz")
            left = left / overlap
        else:
            # the Schur form's eigenvalues differ from eig's in rounding, so each goes with its nearest
            members = set(group)
            schur, basis, count = scipy.linalg.schur(
                found.matrix, output="complex",
                sort=lambda value: int(np.argmin(np.abs(found.every - value))) in members)
            if count != len(group):
                raise AnalysisError(f"the {len(group)} repeated poles at {_hertz(found, group[0]):g} Hz "
                                    f"gave {count} in the ordered Schur form")
            m = count
            coupling = scipy.linalg.solve_sylvester(schur[:m, :m], -schur[m:, m:], -schur[:m, m:])
            right = basis[:, :m]
            left = (np.hstack([np.eye(m), -coupling]) @ basis.conj().T).T
        parts.append(Part(group, right, left, left.T @ found.matrix @ right))

    driven = np.linalg.solve(found.pencil, reduced.b)
    projected = sum((part.right @ (part.left.T @ driven) for part in parts), np.zeros(size, dtype=complex))
    direct = complex(reduced.c @ (driven - projected))
    return Decomposition(found.shift, parts, driven, reduced.c, direct)


def _hertz(found, k):
    return abs(found.shift - 1.0 / found.values[k]) / (2 * math.pi)


def expansion_error(reduced, decomposition, frequency, scale):
    """|d + sum of the parts - H| at one frequency, H solved directly, against the larger of |H| there
    and `scale` (|H| at the mid-band frequency).

    Far above the band H is the small difference of large parts, so the error is held against the
    gain that the stage has, not against what is left of it there.
    """
    direct = response(reduced, frequency)
    return abs(decomposition.response(frequency) - direct) / max(abs(direct), scale)


def check_expansion(reduced, decomposition, frequencies, scale):
    """The pole-residue expansion must reproduce H at each frequency to EXPANSION; returns each error."""
    errors = {}
    for frequency in frequencies:
        error = expansion_error(reduced, decomposition, frequency, scale)
        if not error <= EXPANSION:
            raise AnalysisError(f"the pole expansion misses H at {frequency:.6g} Hz by {error:.3g} "
                                f"of the gain, beyond {EXPANSION:g}")
        errors[frequency] = error
    return errors


def modes(reduced, found, decomposition, inverse, mid_band, gain):
    """Each pole's weight in H at the mid-band frequency, its term of D and its participation."""
    s = 2j * math.pi * mid_band
    shift = found.shift
    pole_values = shift - 1.0 / found.values

    # H's part, and the term of D as Re(-(1 + s tau) H_part'(s) / H(s)), which is Re(w tau) for one pole
    result = []
    for index, part in enumerate(decomposition.parts):
        group = part.group
        value = decomposition.part_at(index, s)
        slope = decomposition.derivative_at(index, s)
        times = -1.0 / pole_values[group]
        mean = complex(np.mean(times))
        term = (-(1 + s * mean) * slope / gain).real
        # the part of each node's time constant, diag(C R L^T G^-1); L^T G^-1 is the pencil's left vector
        node_parts = np.einsum("ia,ai->i", reduced.C @ part.right, part.left.T @ inverse)
        result.append((group, value / gain, term, complex(times.sum()), node_parts))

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
        merged.append(Mode([complex(value) for value in values], kind(centre, len(group)), complex(weight),
                           float(term), float(time.real), node_parts))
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


def kind(centre, count):
    """A pole or group named from its centre: real or complex pair, repeated, right half-plane."""
    kinds = ["complex pair" if abs(centre.imag) > COMPLEX * abs(centre) else "real"]
    if count > 1:
        kinds.append("repeated")
    if centre.real > 0:
        kinds.append("right half-plane")
    return ", ".join(kinds)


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


def slope(reduced, frequency):
    """d ln|H| / d ln f on intoc's network, from H and its derivative solved directly."""
    s = 2j * math.pi * frequency
    matrix = reduced.G + s * reduced.C
    solution = np.linalg.solve(matrix, reduced.b)
    gain = complex(reduced.c @ solution)
    if gain == 0:
        return math.inf
    derivative = -complex(reduced.c @ np.linalg.solve(matrix, reduced.C @ solution))
    return float((s * derivative / gain).real)


def flat(reduced, frequency):
    return abs(slope(reduced, frequency)) <= FLATNESS


def steepest(reduced, decomposition, frequency):
    """The group of poles that contributes most to the slope at a frequency, as its frequency in Hz."""
    s = 2j * math.pi * frequency
    gain = response(reduced, frequency)
    contributions = [abs((s * decomposition.derivative_at(k, s) / gain).real) for k in range(len(decomposition.parts))]
    return decomposition.parts[int(np.argmax(contributions))]


def group_hertz(decomposition, part):
    eigenvalues = [value for value in np.linalg.eigvals(part.block)]
    return float(np.mean([abs(decomposition.shift - 1.0 / value) for value in eigenvalues])) / (2 * math.pi)


def default_mid_band(reduced, decomposition, dc_gain):
    """One hundredth of the lowest pole that carries more than DC_WEIGHT of the gain at DC, moved
    down a decade at a time until the response is flat there."""
    if abs(dc_gain) <= ZERO_GAIN * (abs(decomposition.direct)
                                    + sum(abs(decomposition.part_at(k, 0)) for k in range(len(decomposition.parts)))):
        raise AnalysisError("the stage has no gain at DC, so the mid-band frequency must be given (--mid-band)")
    if not decomposition.parts:
        frequency = DEFAULT_MID_BAND
    else:
        weighing = [part for k, part in enumerate(decomposition.parts)
                    if abs(decomposition.part_at(k, 0) / dc_gain) > DC_WEIGHT] or decomposition.parts
        lowest = min(group_hertz(decomposition, part) for part in weighing)
        frequency = lowest / MID_BAND_BELOW_POLE
    for _ in range(MID_BAND_STEPS + 1):
        if flat(reduced, frequency):
            return frequency
        frequency /= 10
    raise AnalysisError(f"the response is not flat down to {frequency * 10:.4g} Hz, six decades below the "
                        "default mid-band frequency, so the mid-band frequency must be given (--mid-band)")


def mid_band_frequency(reduced, decomposition, dc_gain, requested):
    """The requested mid-band frequency, held to be flat, or the default."""
    if requested is None:
        return default_mid_band(reduced, decomposition, dc_gain)
    if not requested > 0:
        raise AnalysisError(f"the mid-band frequency {requested:g} Hz must be above zero")
    measured = slope(reduced, requested)
    if abs(measured) <= FLATNESS:
        return requested
    message = (f"the response is not flat at the mid-band frequency {requested:.4g} Hz "
               f"(d ln|H|/d ln f = {measured:.3g}, limit {FLATNESS:g})")
    if decomposition.parts:
        message += f"; the pole at {group_hertz(decomposition, steepest(reduced, decomposition, requested)):.4g} Hz sets the slope"
    try:
        message += f"; a mid-band of {default_mid_band(reduced, decomposition, dc_gain):.4g} Hz would serve"
    except AnalysisError:
        pass
    raise AnalysisError(message)


def impedance_across(network, element, frequency, inductors=False):
    """The impedance that the rest of the network presents across a large element at a frequency,
    with every other large capacitor shorted and every large inductor opened as stamped, or, with
    `inductors`, at its own value as ngspice has it."""
    s = 2j * math.pi * frequency
    matrix = network.G + s * network.C
    if inductors:
        for other in network.large:
            if other.kind == "inductor" and other is not element:
                _stamp(matrix, other.rows, 1 / (s * other.value))
    keep = [k for k in range(len(matrix)) if k != element.branch]
    matrix = matrix[np.ix_(keep, keep)]
    injected = np.zeros(len(keep), dtype=complex)
    for row, sign in zip(element.rows, (1.0, -1.0)):
        if row is not None:
            injected[row] += sign
    try:
        return complex(injected @ np.linalg.solve(matrix, injected))
    except np.linalg.LinAlgError:
        return complex(math.inf)


def _stamp(matrix, rows, admittance):
    for i, first in enumerate(rows):
        for j, second in enumerate(rows):
            if first is not None and second is not None:
                matrix[first, second] += admittance if i == j else -admittance


def check_large_elements(network, frequency, lowest):
    """Every capacitor of 1 F or more must be a short at the mid-band frequency and every inductor
    of 1 H or more open; returns the impedance across each, in ohms."""
    omega = 2 * math.pi * frequency
    across = {}
    for element in network.large:
        impedance = abs(impedance_across(network, element, frequency))
        across[element.name] = impedance
        own = 1 / (omega * element.value) if element.kind == "capacitor" else omega * element.value
        ratio = own / impedance if impedance > 0 else math.inf
        if element.kind == "capacitor" and not ratio < SHORT_RATIO:
            raise AnalysisError(
                f"capacitor {element.name} of {element.value:g} F is no short at the mid-band frequency "
                f"{frequency:.4g} Hz: its {own:.3g} ohm is {ratio:.3g} of the {impedance:.3g} ohm across it, "
                f"not below {SHORT_RATIO:g}, so it is too small for the stage's lowest pole at {lowest:.4g} Hz")
        if element.kind == "inductor" and not ratio > OPEN_RATIO:
            raise AnalysisError(
                f"inductor {element.name} of {element.value:g} H is not open at the mid-band frequency "
                f"{frequency:.4g} Hz: its {own:.3g} ohm is {ratio:.3g} times the {impedance:.3g} ohm across it, "
                f"not above {OPEN_RATIO:g}, so it is too small for the stage's lowest pole at {lowest:.4g} Hz")
    return across


def dominant(nodes):
    """The node with the largest participation, and the nodes tied with it.

    Equal nodes tie in rounding, and which of them comes out ahead depends on the BLAS kernel, so a
    tie within TIE goes to the first node in the netlist's order.
    """
    largest = max(entry["participation"] for entry in nodes)
    tied = [entry["node"] for entry in nodes if entry["participation"] >= largest - TIE]
    return tied[0], tied[1:]


def analyse(network, output, control=None, mid_band=None):
    output = output.lower()
    control = control.lower() if control else None
    reduced = reduce(network, output)
    report = Report(output, control, reduced.floating, list(network.opened), list(network.shorted),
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
    report.largest_node = max(report.nodes, key=lambda entry: entry["time_constant"])["node"]

    # poles, grouped before they are named or weighed
    found = spectrum(reduced.G, reduced.C)
    decomposition = decompose(reduced, found)
    report.decomposition = decomposition
    values = [found.shift - 1.0 / value for value in found.values]
    report.poles = [None] * len(values)
    for part in decomposition.parts:
        centre = complex(np.mean([values[k] for k in part.group]))
        for k in part.group:
            report.poles[k] = Pole(complex(values[k]), kind(centre, len(part.group)))
    report.pole_sum = float(-sum(1 / value for value in values).real)
    if 0 < len(values) <= ROOTS_LIMIT:
        report.roots = characteristic_roots(reduced.G, reduced.C, found.shift, len(values))
    report.time_constant_estimate = 1 / (2 * math.pi * report.time_constant_sum)

    # mid-band frequency, and the large elements judged there
    report.dc_gain = float(reduced.c @ inverse @ reduced.b)
    report.mid_band_given = mid_band is not None
    mid_band = mid_band_frequency(reduced, decomposition, report.dc_gain, mid_band)
    report.mid_band = mid_band
    report.mid_band_slope = slope(reduced, mid_band)
    lowest = min((abs(value) for value in values), default=0.0) / (2 * math.pi)
    report.across = check_large_elements(network, mid_band, lowest)

    # weights, delay, dominant pole and node
    gain = response(reduced, mid_band)
    if gain == 0:
        raise AnalysisError(f"the gain at the mid-band frequency {mid_band:g} Hz is zero")
    report.modes = modes(reduced, found, decomposition, inverse, mid_band, gain)
    above = [mode for mode in report.modes if mode.hertz > mid_band]
    report.delay = sum(mode.term for mode in above)
    report.delay_estimate = 1 / (2 * math.pi * report.delay) if report.delay > 0 else None
    if above:
        report.dominant_mode = max(above, key=lambda mode: mode.term)
        report.dominant_pole = report.dominant_mode.hertz
        for i, entry in enumerate(report.nodes):
            entry["participation"] = report.dominant_mode.participation(i)
        report.dominant_node, report.tied = dominant(report.nodes)
    else:
        for entry in report.nodes:
            entry["participation"] = 0.0
        report.dominant_node = report.largest_node
    if report.dominant_node != report.largest_node:
        report.doublets = [mode for mode in report.modes
                           if abs(mode.weight) < DOUBLET_WEIGHT
                           and mode.time_constant > DOUBLET_SHARE * report.time_constant_sum]

    # gains, Miller estimate
    report.source_gain = -report.dc_gain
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

    # the expansion as a whole is the check of the eigenvectors
    top = report.bandwidth or mid_band
    points = [mid_band] + [top * factor for factor in (1, 10, 1000) if top * factor != mid_band]
    report.expansion = check_expansion(reduced, decomposition, points, report.mid_band_gain)
    return report
