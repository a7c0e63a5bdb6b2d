"""Pole kinds of the repeated and complex cases, printed as JSON when run as a script under a chosen BLAS kernel."""

import json

from intoc import analysis
from intoc.oppoint import Device
from stagetools import analysed
from test_intoc_analysis import capacitor, resistor, source, stage

KINDS = {
    "networks": {
        "sections_2": ["real, repeated"] * 2,
        "sections_3": ["real, repeated"] * 3,
        "sections_4": ["real, repeated"] * 4,
        "complex_pair": ["complex pair"] * 2,
        "fast_nodes": ["real"] + ["real, repeated"] * 24,
    },
    "cases": {
        "repeated_pole.spice": ["real, repeated"] * 2,
        "complex_pair.spice": ["complex pair"] * 2,
    },
}


def sections(count):
    """Equal 1 kohm, 1 nF sections behind unity buffers; the last node is out."""
    devices = [source()]
    node = "in"
    for k in range(count):
        name = "out" if k == count - 1 else f"n{k}"
        devices += [resistor(f"r{k}", node, name, 1e3), capacitor(f"c{k}", name, "0", 1e-9)]
        if name != "out":
            devices.append(Device(f"e{k}", "e", [f"b{k}", "0", name, "0"], None, {"gain": 1.0}))
            node = f"b{k}"
    return stage(*devices)


def complex_pair():
    """Series RLC low-pass, Q = 3.16."""
    return stage(source(), resistor("r1", "in", "a", 10.0),
                 Device("l1", "l", ["a", "out"], None, {"inductance": 1e-6}), capacitor("c1", "out", "0", 1e-9))


# the fast nodes' time constants over 100 ps: four equal ones (out among them), then a spread
FAST_RATIOS = [1.0] * 4 + [0.995] + [0.983] * 10 + [0.84] + [0.838] * 8


def fast_nodes():
    """A 1 ms node and 24 fast ones, each fed from in through its own 1 kohm.

    The slow node sets the norm of M 1e7 above the fast ones, so all 24 form one wide group, and
    its reach of a tenth of its centre runs out among the four equal nodes.
    """
    devices = [source(), resistor("rs", "in", "s", 1e6), capacitor("cs", "s", "0", 1e-9)]
    for k, ratio in enumerate(FAST_RATIOS):
        name = "out" if k == 0 else f"f{k}"
        devices += [resistor(f"r{k}", "in", name, 1e3), capacitor(f"c{k}", name, "0", ratio * 1e-13)]
    return stage(*devices)


def kinds_of():
    networks = {"sections_2": sections(2), "sections_3": sections(3), "sections_4": sections(4),
                "complex_pair": complex_pair(), "fast_nodes": fast_nodes()}
    return {
        "networks": {name: [pole.kind for pole in analysis.analyse(network, "out").poles]
                     for name, network in networks.items()},
        "cases": {name: [pole.kind for pole in analysed(name).poles] for name in KINDS["cases"]},
    }


if __name__ == "__main__":
    print(json.dumps(kinds_of()))
