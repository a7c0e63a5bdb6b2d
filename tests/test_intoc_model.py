"""intoc's device model at the operating point, held against ngspice."""

import numpy as np
import pytest

from intoc import network, ngspice, oppoint
from stagetools import ROOT, analysed, gate_capacitance

LESSON_LIMIT = 0.02
KIT = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def test_lesson_stage_without_cf_against_ngspice():
    """The nfet 2/0.15 stage without its 20 fF lands within 2% of ngspice AC (93.0 MHz in review)."""
    report = analysed("lesson_none.spice")
    solved, reference = report.bandwidth, report.reference["bandwidth"]
    assert abs(solved / reference - 1) <= LESSON_LIMIT, (
        f"intoc solves {solved / 1e6:.2f} MHz where ngspice AC gives {reference / 1e6:.2f} MHz")


def test_gate_capacitance_against_ngspice(tmp_path):
    """Gate driven, drain held at its operating point: the capacitance at the gate, both ways."""
    stamped, measured = gate_capacitance(0.75, 1.122, tmp_path)
    assert stamped == pytest.approx(measured, rel=2e-3)
    assert 2.0e-15 < stamped < 2.7e-15


def values(**changes):
    base = dict(gm=3e-4, gds=1e-5, gmbs=4e-5, gbd=1e-12, gbs=2e-12, vds=1.0, vgs=0.8, id=2e-5,
                cgg=1.4e-15, cgd=2e-18, cgs=-0.94e-15, cdg=-0.40e-15, cdd=-1e-18, cds=0.48e-15,
                cbg=-0.39e-15, cbd=4e-19, cbs=-0.26e-15, capbd=0.26e-15, capbs=0.48e-15,
                cgso=0.49e-15, cgdo=0.50e-15, cgbo=1e-20)
    base.update(changes)
    return base


def test_stamped_blocks_conserve_charge_and_current():
    conductance, charge = network.mosfet(values())
    assert np.allclose(charge.sum(axis=0), 0, atol=1e-30)
    assert np.allclose(charge.sum(axis=1), 0, atol=1e-30)
    assert np.allclose(conductance.sum(axis=1), 0, atol=1e-18)

    # ordinary capacitors between terminals: diagonal positive, gate to source and drain negative
    drain, gate, source, bulk = range(4)
    assert charge[gate, gate] == pytest.approx(1.4e-15 + 0.49e-15 + 0.50e-15 + 1e-20)
    assert charge[gate, source] == pytest.approx(-0.94e-15 - 0.49e-15)
    assert charge[drain, bulk] < 0 and charge[source, bulk] < 0
    assert conductance[drain, gate] == pytest.approx(3e-4)


def test_reverse_mode_swaps_drain_and_source():
    """With vds < 0 ngspice reports the device with drain and source exchanged."""
    forward_conductance, forward_charge = network.mosfet(values(capbd=0, capbs=0, cgso=0, cgdo=0,
                                                                 gbd=0, gbs=0))
    reverse_conductance, reverse_charge = network.mosfet(values(vds=-1.0, capbd=0, capbs=0, cgso=0,
                                                                 cgdo=0, gbd=0, gbs=0))
    swap = [2, 1, 0, 3]
    assert np.allclose(reverse_charge, forward_charge[np.ix_(swap, swap)])
    assert np.allclose(reverse_conductance, forward_conductance[np.ix_(swap, swap)])
    assert reverse_conductance[2, 1] == pytest.approx(3e-4)


def test_kit_resistor_at_85_c_against_its_current(tmp_path):
    """res_high_po carries a tc1, tc2 and tnom of its own; the stamped value must match V/I."""
    deck = (f"* kit resistor\n.lib {KIT} tt\n.temp 85\nv1 a 0 1\n"
            "xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=18\n")
    current = -ngspice.figures(ngspice.run(deck + ngspice.control("op", "print i(v1)"),
                                           tmp_path / "current"))["i(v1)"]
    stage = network.build(oppoint.operating_point(deck, tmp_path / "op"), "v1")
    stamped = -np.linalg.solve(stage.G, stage.b)[len(stage.nodes) + stage.branches.index("v1")]
    assert stamped == pytest.approx(current, rel=1e-5)
    assert abs(current * 18.9e3 - 1) > 0.02


def test_capacitor_with_a_model_is_refused():
    device = oppoint.Device("c1", "c", ["a", "0"], model="cmodel")
    with pytest.raises(oppoint.OperatingPointError, match="c1"):
        oppoint._value_names(device)


def test_expanded_deck_that_ngspice_cut_short_is_an_error():
    listing = "  12 : * title\n  13 : r1 a 0 1k\n  14 : m1 d g s\n  15 : .end\n"
    with pytest.raises(oppoint.OperatingPointError, match="m1"):
        oppoint.read_listing(listing, None)


def test_expanded_deck_without_end_is_an_error():
    with pytest.raises(oppoint.OperatingPointError, match="no complete expanded deck"):
        oppoint.read_listing("  13 : r1 a 0 1k\n", None)


def test_device_intoc_does_not_stamp_is_an_error():
    with pytest.raises(oppoint.OperatingPointError, match="q1"):
        oppoint.read_listing("  13 : q1 c b e npn\n  14 : .end\n", None)


def test_failed_run_is_raised_after_the_listing_is_read():
    with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
        oppoint.read_listing("  13 : r1 a 0 1k\n  14 : .end\n", "ngspice in here: singular matrix")
