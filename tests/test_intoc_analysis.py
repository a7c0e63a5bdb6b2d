"""The analysis on small networks stamped by hand: floating nodes, poles, the dominant node, limits."""

import math

import numpy as np
import pytest

from intoc import analysis, network
from intoc.oppoint import Device, OperatingPoint


def stage(*devices):
    return network.build(OperatingPoint(list(devices), {}), "vin")


def resistor(name, first, second, ohms):
    return Device(name, "r", [first, second], None,
                  {"resistance": ohms, "m": 1.0, "temp": 27.0, "tc1": 0.0, "tc2": 0.0, "scale": 1.0})


def capacitor(name, first, second, farads):
    return Device(name, "c", [first, second], None, {"capacitance": farads})


def source():
    return Device("vin", "v", ["in", "0"])


def leaky_node(leak):
    """x hangs on 1 pF to out, and leaks to ground through `leak` siemens."""
    return stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                 capacitor("c2", "x", "out", 1e-12), resistor("r2", "x", "0", 1 / leak))


def test_floating_time_limit():
    just_floating = leaky_node(1e-12 / analysis.FLOATING_TIME * 0.99)
    just_held = leaky_node(1e-12 / analysis.FLOATING_TIME * 1.01)
    assert analysis.reduce(just_floating, "out").floating == ["x"]
    assert analysis.reduce(just_held, "out").floating == []


def test_node_tied_by_a_series_resistor_floats_with_its_neighbour():
    """A summing node and the internal drain node of the open switch on it float together."""
    tied = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                 capacitor("c2", "x", "out", 1e-12), resistor("rd", "x", "xd", 536.0),
                 capacitor("c3", "xd", "0", 1e-15), resistor("rleak", "xd", "0", 1e12))
    assert analysis.reduce(tied, "out").floating == ["x", "xd"]


def test_dc_path_inductance_limit():
    def with_inductor(henry):
        return stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                     Device("l1", "l", ["out", "0"], None, {"inductance": henry}))
    assert with_inductor(network.DC_PATH_INDUCTANCE).opened == ["l1"]
    assert with_inductor(network.DC_PATH_INDUCTANCE * 0.99).opened == []
    assert "l1" in with_inductor(network.DC_PATH_INDUCTANCE * 0.99).branches


def two_sections(first_tau, second_tau):
    """Two RC sections that do not load each other: node a, then a unity buffer, then out."""
    return stage(source(), resistor("r1", "in", "a", 1e3), capacitor("c1", "a", "0", first_tau / 1e3),
                 Device("e1", "e", ["b", "0", "a", "0"], None, {"gain": 1.0}),
                 resistor("r2", "b", "out", 1e3), capacitor("c2", "out", "0", second_tau / 1e3))


@pytest.mark.parametrize("first, second, dominant", [(2e-9, 1e-9, "a"), (1e-9, 2e-9, "out")])
def test_dominant_node_and_slowest_pole_in_both_orders(first, second, dominant):
    report = analysis.analyse(two_sections(first, second), "out")
    assert report.dominant_node == dominant
    assert report.dominant_pole == pytest.approx(1 / (2 * math.pi * 2e-9), rel=1e-9)
    assert report.time_constant_sum == pytest.approx(3e-9, rel=1e-9)


def test_shifted_solve_recovers_poles_of_a_singular_g():
    """With x floating G is singular; the shift still gives the finite pole and the charge mode at 0."""
    floating = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                     capacitor("c2", "x", "out", 1e-12))
    assert np.linalg.matrix_rank(floating.G) < len(floating.G)
    values, _ = analysis.poles(floating.G, floating.C)
    magnitudes = sorted(abs(value) for value in values)
    assert magnitudes[0] < 1e-3
    # x follows out exactly, so out sees 1 pF through 1 kohm
    assert magnitudes[1] == pytest.approx(1 / (1e3 * 1e-12), rel=1e-9)


@pytest.mark.parametrize("count", [2, 3, 4])
@pytest.mark.parametrize("reach, grouped", [(0.99, True), (1.01, False)])
def test_repeated_group_limit(count, reach, grouped):
    """Eigenvalues spread evenly around a centre, the outermost at `reach` of the group's tolerance."""
    centre, norm = 1e-6, 3e-6
    tolerance = analysis.GROUPING * analysis.split(centre, norm, count)
    offsets = np.linspace(-1.0, 1.0, count) * reach * tolerance
    found = analysis.groups(centre + offsets, norm)
    assert (found == [list(range(count))]) is grouped


def test_groups_of_unequal_size_in_both_orders():
    """A pair and a lone eigenvalue beside it, given in either order, group alike."""
    norm = 1e-6
    pair = [1e-6, 1e-6 * (1 + 1e-8)]
    lone = [0.5e-6]
    assert analysis.groups(pair + lone, norm) == [[0, 1], [2]]
    assert analysis.groups(lone + pair, norm) == [[0], [1, 2]]


# a wide group, as the colamp's extracted netlist has near 190 GHz
WIDE_NORM = 1e-5
WIDE_CENTRE = 1e-12


def under_a_wide_group(top):
    """`top` (in units of WIDE_CENTRE) above twenty values from 0.5% to 16% lower.

    At a norm 1e7 times the values any twenty of them within a tenth of their centre form a group.
    The low end is dense, so that tenth runs out among the values of `top`.
    """
    middle = 0.983 * (1 + np.arange(10) * 1e-9)
    low = 0.838 * (1 + np.arange(8) * 1e-12)
    return WIDE_CENTRE * np.concatenate([top, [0.995], middle, [0.84], low])


def test_wide_group_takes_a_cluster_equal_to_rounding_whole():
    """Four values 1e-15 apart at the top: the growth alone leaves the uppermost out."""
    values = under_a_wide_group(1 + np.arange(4) * 1e-15)
    assert analysis.grown_groups(values, WIDE_NORM) == [[0, 1, 2] + list(range(4, 24)), [3]]
    assert analysis.groups(values, WIDE_NORM) == [list(range(24))]


@pytest.mark.parametrize("distance, merged", [(0.99, True), (1.01, False)])
def test_pair_merging_limit(distance, merged):
    """The uppermost value sits `distance` of a pair's limit above the three that the wide group takes."""
    top = 1 + np.arange(3) * 1e-15
    gap = 2 * distance * analysis.reach(top[-1] * WIDE_CENTRE, WIDE_NORM, 2) / WIDE_CENTRE
    values = under_a_wide_group(np.append(top, top[-1] + gap))
    grown = [[0, 1, 2] + list(range(4, 24)), [3]]
    assert analysis.grown_groups(values, WIDE_NORM) == grown
    assert analysis.groups(values, WIDE_NORM) == ([list(range(24))] if merged else grown)


@pytest.mark.parametrize("imaginary, complex_pair", [(1.01e-6, True), (0.99e-6, False)])
def test_complex_pair_limit(imaginary, complex_pair):
    centre = complex(-1e6, 1e6 * imaginary) / abs(complex(1, imaginary))
    assert analysis.kind(centre, 1).startswith("complex pair") is complex_pair


def test_right_half_plane_pole_is_reported():
    assert analysis.kind(complex(2e6, 0), 1) == "real, right half-plane"
    assert analysis.kind(complex(-2e6, 0), 2) == "real, repeated"


def test_bisection_on_an_rc_to_one_ppm():
    report = analysis.analyse(two_sections(1e-9, 1e-15), "out", mid_band=1.0)
    exact = 1 / (2 * math.pi * 1e-9)
    assert report.bandwidth == pytest.approx(exact, rel=2e-6)


def test_output_node_that_is_not_in_the_network():
    with pytest.raises(ValueError, match="nowhere"):
        analysis.analyse(two_sections(1e-9, 1e-9), "nowhere")


def test_input_into_a_floating_node_is_an_error():
    floating = stage(Device("vin", "i", ["0", "x"]), resistor("r1", "out", "0", 1e3),
                     capacitor("c1", "out", "0", 1e-12), capacitor("c2", "x", "out", 1e-12))
    with pytest.raises(analysis.AnalysisError, match="floating node x"):
        analysis.reduce(floating, "out")


@pytest.mark.parametrize("siemens, floating", [(analysis.STRONG * 1.01, ["x", "xd"]), (analysis.STRONG * 0.99, [])])
def test_strong_conductance_limit(siemens, floating):
    """Just above the limit x and xd float together; just below, x leaks through it and holds."""
    tied = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                 capacitor("c2", "x", "out", 1e-12), resistor("rd", "x", "xd", 1 / siemens),
                 capacitor("c3", "xd", "0", 1e-15), resistor("rleak", "xd", "0", 1e12))
    assert analysis.reduce(tied, "out").floating == floating


@pytest.mark.parametrize("sections", [analysis.ROOTS_LIMIT, analysis.ROOTS_LIMIT + 1])
def test_polynomial_cross_check_limit(sections):
    devices = [source()]
    node = "in"
    for k in range(sections):
        devices += [resistor(f"r{k}", node, f"n{k}", 1e3), capacitor(f"c{k}", f"n{k}", "0", (k + 1) * 1e-12),
                    Device(f"e{k}", "e", [f"b{k}", "0", f"n{k}", "0"], None, {"gain": 1.0})]
        node = f"b{k}"
    devices.append(resistor("rout", node, "out", 1e3))
    report = analysis.analyse(stage(*devices), "out")
    assert len(report.poles) == sections
    assert (report.roots is not None) is (sections <= analysis.ROOTS_LIMIT)


@pytest.mark.parametrize("farads, shorted", [(network.SHORT_CAPACITANCE, True),
                                             (network.SHORT_CAPACITANCE * 0.99, False)])
def test_short_capacitance_limit(farads, shorted):
    coupled = stage(source(), capacitor("cbig", "in", "a", farads), resistor("r1", "a", "out", 1e3),
                    capacitor("c1", "out", "0", 1e-12))
    assert (coupled.shorted == ["cbig"]) is shorted
    assert ("cbig" in coupled.branches) is shorted
    assert any(element.name == "cbig" for element in coupled.elements) is not shorted


def zero_stage(pole_time, zero_time):
    """(g + s Cff) R / (1 + s R Cff): a pole at R Cff and a zero at Cff / g."""
    return stage(source(), Device("g1", "g", ["0", "out", "in", "0"], None, {"gain": 1e-9 / zero_time}),
                 capacitor("cff", "in", "out", 1e-9), resistor("r1", "out", "0", pole_time / 1e-9))


@pytest.mark.parametrize("zero_time, estimate", [(0.99e-6, True), (1.01e-6, False)])
def test_delay_limit_at_zero(zero_time, estimate):
    """D = tp - tz is 10 ns either side of zero; a D of zero or less prints none."""
    report = analysis.analyse(zero_stage(1e-6, zero_time), "out")
    assert report.delay == pytest.approx(1e-6 - zero_time, rel=0.01)
    assert (report.delay_estimate is not None) is estimate


@pytest.mark.parametrize("ratio, counted", [(1.01, True), (0.99, False)])
def test_poles_above_mid_band_limit(ratio, counted):
    """The bias doublet (1 us) just above the mid-band frequency counts in D; just below, it does not.

    Only a doublet can sit at a flat mid-band, so the weak bias path of `biased` is used, with out
    at 1 ns, far enough above.
    """
    pole = 1 / (2 * math.pi * 1e-6)
    report = biased(1e-3, mid_band=pole / ratio, output_time=1e-9)
    bias = min(report.modes, key=lambda mode: abs(mode.time_constant - 1e-6))
    others = sum(mode.term for mode in report.modes if mode is not bias)
    assert report.delay == pytest.approx(others + bias.term if counted else others, rel=1e-12)
    assert abs(bias.term) > 1e-6 * others


def biased(coupling, second_time=None, mid_band=1e3, output_time=1e-7):
    """out (100 ns) with a 1 us bias node whose path to out is `coupling` of the main one, and
    optionally a second, very weak bias node of time constant second_time."""
    devices = [source(), Device("gmain", "g", ["out", "0", "in", "0"], None, {"gain": 1e-3}),
               resistor("rout", "out", "0", 1e5), capacitor("cout", "out", "0", output_time / 1e5),
               Device("gbias", "g", ["0", "bias", "in", "0"], None, {"gain": 1e-6}),
               resistor("rbias", "bias", "0", 1e6), capacitor("cbias", "bias", "0", 1e-12),
               Device("gcouple", "g", ["out", "0", "bias", "0"], None, {"gain": coupling * 1e-3})]
    if second_time:
        devices += [Device("gbias2", "g", ["0", "second", "in", "0"], None, {"gain": 1e-6}),
                    resistor("rbias2", "second", "0", 1e6), capacitor("cbias2", "second", "0", second_time / 1e6),
                    Device("gcouple2", "g", ["out", "0", "second", "0"], None, {"gain": 1e-9})]
    return analysis.analyse(stage(*devices), "out", mid_band=mid_band)


@pytest.mark.parametrize("weight, listed", [(analysis.DOUBLET_WEIGHT * 0.99, True),
                                            (analysis.DOUBLET_WEIGHT * 1.01, False)])
def test_doublet_weight_limit(weight, listed):
    """The bias pole weighs e / ((1 + e) 0.9), so e is set for a weight just either side."""
    share = weight * 0.9
    report = biased(share / (1 - share))
    bias = min(report.modes, key=lambda mode: abs(mode.time_constant - 1e-6))
    assert abs(bias.weight) == pytest.approx(weight, rel=1e-3)
    assert report.largest_node == "bias" and report.dominant_node == "out"
    assert (bias in report.doublets) is listed


@pytest.mark.parametrize("share, listed", [(analysis.DOUBLET_SHARE * 1.01, True),
                                           (analysis.DOUBLET_SHARE * 0.99, False)])
def test_doublet_share_limit(share, listed):
    """A second weak bias node holding a share of T just either side of the limit."""
    others = 1e-6 + 1e-7
    report = biased(1e-3, second_time=share * others / (1 - share))
    second = min(report.modes, key=lambda mode: abs(mode.time_constant - share * others / (1 - share)))
    assert second.time_constant / report.time_constant_sum == pytest.approx(share, rel=1e-6)
    assert (second in report.doublets) is listed


def test_source_branches_in_a_loop_among_floating_nodes_are_an_error():
    looped = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                   capacitor("c2", "x", "out", 1e-12), Device("vp1", "v", ["x", "xp"]),
                   Device("vp2", "v", ["x", "xp"]), capacitor("c3", "xp", "0", 1e-12))
    with pytest.raises(analysis.AnalysisError, match="loop among floating nodes x, xp"):
        analysis.reduce(looped, "out")


def test_inductor_inside_floating_nodes_is_an_error():
    inside = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                   capacitor("c2", "x", "out", 1e-12), Device("l1", "l", ["x", "xp"], None, {"inductance": 1e-6}),
                   capacitor("c3", "xp", "0", 1e-12))
    with pytest.raises(analysis.AnalysisError, match="inductor l1"):
        analysis.reduce(inside, "out")


def test_probe_joins_its_floating_neighbour():
    """A 0 V probe between x and xp: both float together, and xp follows x."""
    probed = stage(source(), resistor("r1", "in", "out", 1e3), capacitor("c1", "out", "0", 1e-12),
                   capacitor("c2", "x", "out", 1e-12), Device("vp", "v", ["x", "xp"]),
                   capacitor("c3", "xp", "0", 1e-12))
    reduced = analysis.reduce(probed, "out")
    assert reduced.floating == ["x", "xp"]
    # x and xp carry 1 pF to out and 1 pF to ground, so they sit at half of out
    assert np.allclose(reduced.transfer[:, reduced.rows.index("out")], [0.5, 0.5])


@pytest.mark.parametrize("gap, tied", [(analysis.TIE * 0.9, True), (analysis.TIE * 1.1, False)])
@pytest.mark.parametrize("first", ["a", "b"])
def test_participation_tie_limit(gap, tied, first):
    """b just below a, in either netlist order: a tie goes to the first node, otherwise a wins."""
    shares = {"a": 0.5, "b": 0.5 - gap}
    order = [first] + [node for node in "ab" if node != first]
    node, others = analysis.dominant([{"node": name, "participation": shares[name]} for name in order])
    if tied:
        assert (node, others) == (first, [order[1]])
    else:
        assert (node, others) == ("a", [])
