"""The gm/ID tables that `make gmid` builds, against ngspice runs of their own, and `intoc gmid`."""

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import pytest

from intoc import cli, gmid, lookup, ngspice
from stagetools import ROOT

TABLES = ROOT / "build" / "gmid"
KIT = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
GEOMETRY = "w=10 l={length} nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
WIDTH = 10.0
FREQUENCY = 1e6

ON_GRID = 0.005             # gm and ID at a grid length, between VGS steps
SMALL_SIGNAL = 0.01         # gds, cgg, cgd, cdd and fT at a grid length
EQUAL_GM_ID = 0.01          # ID/W between grid lengths at equal gm/ID
NOISE = 0.02
# Between grid lengths at equal VGS the kit's binned models move their threshold within each
# bin, which no blend of the bin's ends follows (doc/intoc.md, "gm/ID tables").
EQUAL_VGS = {"n7": 0.03, "n35": 0.20, "p7": 0.12}


@lru_cache(maxsize=None)
def table(device, corner):
    return lookup.load(device, corner, TABLES)


@dataclass(frozen=True)
class Point:
    name: str
    device: str
    length: float
    vgs: float
    vds: float


def instance(point, gate_ac=1):
    """The device with its own gate and drain sources; a pfet has its source and body at 1.8 V."""
    model = gmid.DEVICES[point.device]
    geometry = GEOMETRY.format(length=point.length)
    name = point.name
    if point.device == "pfet":
        return (f"vg{name} s g{name} dc {point.vgs} ac {gate_ac}\nvd{name} s d{name} dc {point.vds} ac 0\n"
                f"x{name} d{name} g{name} s s {model} {geometry}\n")
    return (f"vg{name} g{name} 0 dc {point.vgs} ac {gate_ac}\nvd{name} d{name} 0 dc {point.vds} ac 0\n"
            f"x{name} d{name} g{name} 0 0 {model} {geometry}\n")


def header(title, corner, temperature):
    return f"* gm/ID table check: {title}\n.lib {KIT} {corner}\n.temp {temperature}\nvdd s 0 1.8\n"


def small_signal(points, corner, temperature, folder):
    """ID from `op`, and gm, gds, cgg, cgd and cdd at the terminals from two AC runs at 1 MHz,
    the gate driven and then the drain. The current from each source into the device over the
    source's volt is the admittance Y; a pfet's sources drive −1 V into the device and return
    the current of the other sign, so the expressions are the same."""
    deck = header("op and AC of each device", corner, temperature) + "".join(map(instance, points))
    omega = f"{2 * math.pi * FREQUENCY:.12e}"
    commands = ["op"] + [f"let id_{point.name} = abs(i(vd{point.name}))" for point in points]
    commands += ["set numdgt=10", "print " + " ".join(f"id_{point.name}" for point in points),
                 f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for point in points:
        name = point.name
        commands += [f"let gm_{name} = real(-i(vd{name}))", f"let cgg_{name} = imag(-i(vg{name})) / {omega}",
                     f"print gm_{name} cgg_{name}"]
    for point in points:
        commands += [f"alter vg{point.name} acmag=0", f"alter vd{point.name} acmag=1"]
    commands.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for point in points:
        name = point.name
        commands += [f"let gds_{name} = real(-i(vd{name}))", f"let cdd_{name} = imag(-i(vd{name})) / {omega}",
                     f"let cgd_{name} = -imag(-i(vg{name})) / {omega}", f"print gds_{name} cdd_{name} cgd_{name}"]
    printed = ngspice.figures(ngspice.run(deck + ngspice.control(*commands), folder))
    result = {}
    for point in points:
        values = {}
        for quantity in ("id", "gm", "gds", "cgg", "cgd", "cdd"):
            key = f"{quantity}_{point.name}"
            assert key in printed, f"ngspice printed no {key}"
            values[quantity] = printed[key]
        values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
        result[point.name] = values
    return result


def from_table(point, corner, temperature):
    """The same figures from the table, for the whole width."""
    device = table(point.device, corner)

    def value(quantity):
        return device.at_vgs(quantity, point.vgs, point.length, point.vds, temperature)

    current = value("id_w") * WIDTH
    gm = value("gm_id") * current
    return {"id": current, "gm": gm, "gds": gm / value("gm_gds"), "cgg": value("cgg_w") * WIDTH,
            "cgd": value("cgd_w") * WIDTH, "cdd": value("cdd_w") * WIDTH, "ft": value("ft")}


def compare(point, measured, corner, temperature, quantities, tolerance):
    expected = from_table(point, corner, temperature)
    errors = {quantity: expected[quantity] / measured[quantity] - 1 for quantity in quantities}
    worst = max(errors, key=lambda quantity: abs(errors[quantity]))
    assert abs(errors[worst]) <= tolerance, (
        f"{point}: the table's {worst} is {expected[worst]:.5g} where ngspice gives {measured[worst]:.5g} "
        f"({errors[worst]:+.2%}); all: " + ", ".join(f"{key} {value:+.3%}" for key, value in errors.items()))


TYPICAL = (Point("n5", "nfet", 0.5, 0.7234, 0.6), Point("p1", "pfet", 1.0, 0.8567, 0.6),
           Point("n7", "nfet", 0.7, 0.7234, 0.6), Point("n35", "nfet", 0.35, 0.7234, 0.6),
           Point("p7", "pfet", 0.7, 0.9123, 0.45))
SLOW_HOT = (Point("n2", "nfet", 2.0, 0.9876, 0.9), Point("p25", "pfet", 0.25, 1.1234, 1.2))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return small_signal(TYPICAL, "tt", 27, tmp_path_factory.mktemp("gmid_tt"))


@pytest.fixture(scope="module")
def slow_hot(tmp_path_factory):
    return small_signal(SLOW_HOT, "ss", 85, tmp_path_factory.mktemp("gmid_ss"))


# the tables against ngspice

@pytest.mark.parametrize("point", [point for point in TYPICAL if point.length in gmid.LENGTHS],
                         ids=lambda point: point.name)
def test_grid_length_against_op_and_ac(point, typical):
    """gm and ID to 0.5% at a VGS between the 10 mV steps, tt and 27 C."""
    compare(point, typical[point.name], "tt", 27, ("id", "gm"), ON_GRID)
    compare(point, typical[point.name], "tt", 27, ("gds", "cgg", "cgd", "cdd", "ft"), SMALL_SIGNAL)


@pytest.mark.parametrize("point", SLOW_HOT, ids=lambda point: point.name)
def test_slow_corner_at_85_against_op_and_ac(point, slow_hot):
    """The same at ss and 85 C from a deck with .temp, where the tables loop with `option temp`."""
    compare(point, slow_hot[point.name], "ss", 85, ("id", "gm"), ON_GRID)
    compare(point, slow_hot[point.name], "ss", 85, ("gds", "cgg", "cgd", "cdd", "ft"), SMALL_SIGNAL)


@pytest.mark.parametrize("point", [point for point in TYPICAL if point.length not in gmid.LENGTHS],
                         ids=lambda point: point.name)
def test_between_grid_lengths_at_equal_vgs(point, typical):
    compare(point, typical[point.name], "tt", 27, ("id", "gm"), EQUAL_VGS[point.name])


def test_between_grid_lengths_at_equal_gm_id(tmp_path):
    """ID/W at gm/ID 10 and 15 /V against a 1 mV sweep of the same device, with gm the
    derivative of its drain current, for three lengths between the grid's."""
    cases = [("nfet", 0.7), ("nfet", 0.35), ("pfet", 0.7)]
    points = [Point(f"s{index}", device, length, 0.0, 0.6) for index, (device, length) in enumerate(cases)]
    deck = header("1 mV sweeps", "tt", 27) + "".join(instance(point, gate_ac=0) for point in points)
    commands = ["set wr_singlescale"]
    for point in points:
        commands += [f"dc vg{point.name} 0.3 1.6 0.001", f"wrdata {point.name}.txt i(vd{point.name})"]
    ngspice.run(deck + ngspice.control(*commands), tmp_path)

    misses = []
    for point in points:
        data = np.loadtxt(tmp_path / f"{point.name}.txt")
        gate, current = data[1:-1, 0], np.abs(data[1:-1, 1])
        ratio = (np.abs(data[2:, 1]) - np.abs(data[:-2, 1])) / (data[2:, 0] - data[:-2, 0]) / current
        start = int(np.flatnonzero(ratio >= 20)[-1])
        assert np.all(np.diff(ratio[start:]) < 0), f"{point}: gm/ID does not fall monotonically below 20 /V"
        for target in (10.0, 15.0):
            vgs = np.interp(target, ratio[start:][::-1], gate[start:][::-1])
            measured = np.exp(np.interp(vgs, gate, np.log(current))) / WIDTH
            looked_up = table(point.device, "tt").lookup("id_w", target, point.length, 0.6, 27)
            if abs(looked_up / measured - 1) > EQUAL_GM_ID:
                misses.append(f"{point.device} L={point.length} gm/ID {target}: {looked_up:.4g} A/um "
                              f"against {measured:.4g} ({looked_up / measured - 1:+.2%})")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("corner, temperature, points", [
    ("tt", 27, (Point("n", "nfet", 0.5, 0.81, 0.6), Point("p", "pfet", 1.0, 0.93, 0.6))),
    ("ss", 85, (Point("m", "nfet", 0.18, 0.55, 0.9),)),
], ids=["tt_27", "ss_85"])
def test_noise_against_a_noiseless_load(corner, temperature, points, tmp_path):
    """S_id at 1 kHz and 1 MHz, from onoise across a noiseless load resistor over |Z|² at the drain,
    where the tables take the current through a drain source with a CCVS. The load drops 0.5 V
    at the table's current, so the drain lands on the table's VDS."""
    deck = header("noise over a load", corner, temperature)
    commands = ["op", "set numdgt=10"]
    for point in points:
        name, model = point.name, gmid.DEVICES[point.device]
        current = table(point.device, corner).at_vgs("id_w", point.vgs, point.length, point.vds, temperature) * WIDTH
        load = 0.5 / current
        geometry = GEOMETRY.format(length=point.length)
        if point.device == "pfet":
            deck += (f"vg{name} s g{name} dc {point.vgs} ac 1\nvl{name} l{name} 0 {1.8 - point.vds - 0.5}\n"
                     f"r{name} d{name} l{name} {load} noisy=0\n"
                     f"x{name} d{name} g{name} s s {model} {geometry}\n")
            commands.append(f"let vds_{name} = 1.8 - v(d{name})")
        else:
            deck += (f"vg{name} g{name} 0 dc {point.vgs} ac 1\nvl{name} l{name} 0 {point.vds + 0.5}\n"
                     f"r{name} l{name} d{name} {load} noisy=0\n"
                     f"x{name} d{name} g{name} 0 0 {model} {geometry}\n")
            commands.append(f"let vds_{name} = v(d{name})")
        deck += f"iz{name} 0 d{name} dc 0 ac 0\n"
        commands.append(f"print vds_{name}")
    for point in points:
        commands += [f"noise v(d{point.name}) vg{point.name} lin 2 1k 1meg", "setplot noise1",
                     f"let noise_{point.name} = onoise_spectrum", f"print noise_{point.name}[0] noise_{point.name}[1]",
                     "destroy all"]
    for point in points:
        commands += [f"alter vg{point.name} acmag=0", f"alter iz{point.name} acmag=1"]
    for index, frequency in enumerate(("1k", "1meg")):
        commands.append(f"ac lin 1 {frequency} {frequency}")
        commands += [f"let z{index}_{point.name} = abs(v(d{point.name}))" for point in points]
        commands.append("print " + " ".join(f"z{index}_{point.name}" for point in points))
    printed = ngspice.figures(ngspice.run(deck + ngspice.control(*commands), tmp_path))

    for point in points:
        drain = printed[f"vds_{point.name}"]
        assert abs(drain - point.vds) < 0.005, f"{point}: the drain sits at {drain:.4f} V"
        for index, quantity in enumerate(("sid_1k_w", "sid_1meg_w")):
            measured = printed[f"noise_{point.name}[{index}]"] ** 2 / printed[f"z{index}_{point.name}"] ** 2 / WIDTH
            expected = table(point.device, corner).at_vgs(quantity, point.vgs, point.length, drain, temperature)
            assert expected == pytest.approx(measured, rel=NOISE), (
                f"{point} {quantity}: the table gives {expected:.4g} A²/Hz/um, the load route {measured:.4g}")


# the tables' own sense

def test_every_table_holds_the_grid():
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            loaded = table(device, corner)
            assert loaded.model == gmid.DEVICES[device] and loaded.kit == "sky130A"
            assert list(loaded.lengths) == [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]
            assert list(loaded.temperatures) == [-40.0, 27.0, 85.0]
            assert list(loaded.drain_voltages) == [0.1, 0.3, 0.6, 0.9, 1.2]
            assert len(loaded.gate_voltages) == 181 and loaded.gate_voltages[-1] == 1.8


@pytest.mark.parametrize("device, vgs, sense", [("nfet", 1.5, "falls"), ("nfet", 0.5, "rises"),
                                               ("pfet", 1.2, "rises")])
def test_current_and_threshold_against_temperature(device, vgs, sense):
    """The nfet's current falls with temperature well above threshold and rises below it. The pfet's
    |VT| is near 1 V, and its current rises with temperature up to VSG = 1.8 V at every length."""
    loaded = table(device, "tt")
    current = [loaded.at_vgs("id_w", vgs, 0.5, 0.6, temperature) for temperature in (-40, 27, 85)]
    threshold = [loaded.at_vgs("vth", vgs, 0.5, 0.6, temperature) for temperature in (-40, 27, 85)]
    if sense == "falls":
        assert current[0] > current[1] > current[2], current
    else:
        assert current[0] < current[1] < current[2], current
    assert threshold[0] > threshold[1] > threshold[2], threshold


@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_fast_corner_gives_more_current_than_slow(device):
    currents = {corner: table(device, corner).at_vgs("id_w", 0.9, 0.5, 0.6, 27) for corner in ("ss", "tt", "ff")}
    assert currents["ff"] > currents["tt"] > currents["ss"], currents
    thresholds = {corner: table(device, corner).at_vgs("vth", 0.9, 0.5, 0.6, 27) for corner in ("ss", "ff")}
    assert thresholds["ss"] > thresholds["ff"], thresholds


# lookups

AGREEMENT = [("nfet", "tt", 0.5, 0.6, 27, 12.0), ("nfet", "ss", 0.7, 0.45, 85, 8.0),
             ("pfet", "ff", 0.15, 1.2, -40, 15.0), ("pfet", "tt", 3.0, 0.1, 27, 20.0)]


@pytest.mark.parametrize("device, corner, length, vds, temperature, target", AGREEMENT)
def test_lookup_and_at_vgs_agree(device, corner, length, vds, temperature, target):
    loaded = table(device, corner)
    vgs = loaded.lookup("vgs", target, length, vds, temperature)
    assert loaded.at_vgs("gm_id", vgs, length, vds, temperature) == pytest.approx(target, rel=1e-9)
    for quantity in lookup.QUANTITIES:
        assert loaded.lookup(quantity, target, length, vds, temperature) == pytest.approx(
            loaded.at_vgs(quantity, vgs, length, vds, temperature), rel=1e-9, abs=1e-30), quantity


@pytest.mark.parametrize("device, corner, length, vds, temperature, target", AGREEMENT)
def gm_id_curve(loaded, where, step=0.001):
    """gm/ID at every mV of VGS that the table holds there."""
    gates, values = [], []
    for vgs in np.arange(0.0, 1.8 + step / 2, step):
        try:
            values.append(loaded.at_vgs("gm_id", vgs, *where))
        except lookup.GmidError:
            continue
        gates.append(vgs)
    return np.array(gates), np.array(values)


@pytest.mark.parametrize("device, corner, length, vds, temperature, target", AGREEMENT)
def test_gm_id_just_inside_and_just_outside_the_range(device, corner, length, vds, temperature, target):
    loaded = table(device, corner)
    where = (length, vds, temperature)
    least, greatest = loaded.range(*where)
    assert least < target < greatest
    _, values = gm_id_curve(loaded, where)
    assert greatest * (1 - 1e-4) < values.max() <= greatest * (1 + 1e-9)
    assert least == pytest.approx(values[-1], rel=2e-3) and values[np.argmax(values):].min() >= least * (1 - 1e-9)

    for inside in (least * (1 + 1e-6), greatest * (1 - 1e-6)):
        loaded.lookup("id_w", inside, *where)
    for outside in (least * (1 - 1e-6), greatest * (1 + 1e-6)):
        with pytest.raises(lookup.GmidError, match=f"outside the {least:.5g} to {greatest:.5g} /V"):
            loaded.lookup("id_w", outside, *where)


def test_the_crossing_at_the_highest_vgs_on_a_gm_id_bump():
    """The pfet at ff, 0.15 um, −40 C and 1.2 V has a bump of about 2 /V in moderate inversion,
    so some gm/ID values are met three times above the peak."""
    loaded = table("pfet", "ff")
    where = (0.15, 1.2, -40)
    gates, ratio = gm_id_curve(loaded, where)
    tail = ratio[np.argmax(ratio):]
    rise = np.maximum.accumulate(tail[::-1])[::-1] - tail
    dip = int(np.argmax(ratio)) + int(np.argmax(rise))
    bump = dip + int(np.argmax(ratio[dip:]))
    assert ratio[bump] - ratio[dip] > 0.5, "no bump where the tables had one"
    target = 0.5 * (ratio[dip] + ratio[bump])
    vgs = loaded.lookup("vgs", target, *where)
    assert vgs > gates[bump]
    assert np.all(ratio[gates > vgs + 0.001] < target)
    assert loaded.at_vgs("gm_id", vgs, *where) == pytest.approx(target, rel=1e-9)


def synthetic(rows):
    """A table of one length pair, one temperature and two VDS, whose gm/ID rows are given as
    functions of VGS; ID/W is their integral, and every other column a constant."""
    gates = np.round(np.arange(19) * 0.1, 10)
    fine = np.linspace(0, 1.8, 18001)
    shape = (2, 1, 2, len(gates))
    arrays = {name: np.full(shape, value) for name, value in (
        ("gm_gds", 50.0), ("gmbs_gm", 0.2), ("cgg_w", 1e-15), ("cgd_w", 1e-16), ("cdd_w", 1e-15),
        ("ft", 1e9), ("vth", 0.5), ("sid_1k_w", 1e-22), ("sid_1meg_w", 1e-24))}
    arrays["gm_id"] = np.empty(shape)
    arrays["id_w"] = np.empty(shape)
    for drain_index, function in enumerate(rows):
        level = np.concatenate([[0], np.cumsum(0.5 * (function(fine[1:]) + function(fine[:-1])) * np.diff(fine))])
        arrays["gm_id"][:, 0, drain_index] = function(gates)
        arrays["id_w"][:, 0, drain_index] = 1e-9 * np.exp(np.interp(gates, fine, level))
    arrays.update(lengths=np.array([1.0, 2.0]), temperatures=np.array([27.0]), drain_voltages=np.array([0.3, 0.9]),
                  gate_voltages=gates, noise_gate_voltages=gates, format=np.array(lookup.FORMAT),
                  device=np.array("nfet"), corner=np.array("tt"), model=np.array("synthetic"), kit=np.array("none"))
    return lookup.Table(arrays, "synthetic")


def test_range_finds_the_peak_first_or_later():
    """The greatest gm/ID at VGS = 0 in one row and at 0.4 V in the other, the least at the top in both."""
    loaded = synthetic([lambda vgs: 30 - 15 * vgs, lambda vgs: 2 + 30 * np.exp(-((vgs - 0.4) / 0.6) ** 2)])
    least, greatest = loaded.range(1.0, 0.3, 27)
    assert (least, greatest) == (pytest.approx(3.0, rel=1e-9), pytest.approx(30.0, rel=1e-9))
    least, greatest = loaded.range(1.0, 0.9, 27)
    assert least == pytest.approx(2 + 30 * math.exp(-(1.4 / 0.6) ** 2), rel=1e-9)
    assert greatest == pytest.approx(32.0, rel=1e-3)
    assert loaded.lookup("vgs", 31.0, 1.0, 0.9, 27) > 0.4


@pytest.mark.parametrize("change, message", [
    (dict(length=0.15 * (1 - 1e-6)), "L 0.15 um is outside the 0.15 to 4 um"),
    (dict(length=4 * (1 + 1e-6)), "L 4 um is outside the 0.15 to 4 um"),
    (dict(vds=0.1 - 1e-6), "VDS 0.099999 V is outside the 0.1 to 1.2 V"),
    (dict(vds=1.2 + 1e-6), "VDS 1.2 V is outside the 0.1 to 1.2 V"),
    (dict(temp=26.0), "26 C is not a temperature of the tables: they hold -40, 27, 85 C"),
])
def test_outside_the_grid_raises(change, message):
    loaded = table("nfet", "tt")
    where = dict(length=0.5, vds=0.6, temp=27)
    for edge in (dict(length=0.15 * (1 + 1e-6)), dict(length=4 * (1 - 1e-6)), dict(vds=0.1 + 1e-6),
                 dict(vds=1.2 - 1e-6)):
        loaded.lookup("id_w", 10.0, **{**where, **edge})
    with pytest.raises(lookup.GmidError, match=message):
        loaded.lookup("id_w", 10.0, **{**where, **change})
    with pytest.raises(lookup.GmidError, match=message):
        loaded.at_vgs("id_w", 0.8, **{**where, **change})


def test_gate_voltage_outside_the_sweep_raises():
    loaded = table("nfet", "tt")
    loaded.at_vgs("id_w", 0.0, 0.5)
    loaded.at_vgs("id_w", 1.8, 0.5)
    for vgs in (-1e-6, 1.8 + 1e-6):
        with pytest.raises(lookup.GmidError, match="outside the 0 to 1.8 V"):
            loaded.at_vgs("id_w", vgs, 0.5)
    with pytest.raises(lookup.GmidError, match="unknown quantity gm_w"):
        loaded.at_vgs("gm_w", 0.8, 0.5)


# files that are missing or damaged

def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(lookup.GmidError, match=r"no gm/ID table .*nfet_tt\.npz: build it with `intoc gmid`"):
        lookup.load("nfet", "tt", tmp_path)


def test_folder_follows_intoc_gmid(monkeypatch, tmp_path):
    monkeypatch.setenv("INTOC_GMID", str(tmp_path))
    assert lookup.folder() == tmp_path
    monkeypatch.delenv("INTOC_GMID")
    monkeypatch.chdir(tmp_path)
    assert lookup.folder() == tmp_path / "build" / "gmid"


@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_damaged_table_raises(damage, tmp_path):
    source = TABLES / "nfet_tt.npz"
    content = source.read_bytes()
    target = tmp_path / "nfet_tt.npz"
    target.write_bytes(content[:len(content) // 2] if damage == "truncated" else b"\x13\x37" * 4096)
    with pytest.raises(lookup.GmidError, match="not a readable gm/ID table.*rebuild it with `intoc gmid`"):
        lookup.load("nfet", "tt", tmp_path)


def altered(tmp_path, change, name="nfet_tt.npz"):
    with np.load(TABLES / "nfet_tt.npz") as content:
        arrays = {key: content[key] for key in content.files}
    change(arrays)
    np.savez(tmp_path / name, **arrays)


def test_table_with_a_nan_raises(tmp_path):
    def spoil(arrays):
        arrays["cgg_w"][3, 1, 2, 90] = np.nan
    altered(tmp_path, spoil)
    with pytest.raises(lookup.GmidError, match="cgg_w holds NaN"):
        lookup.load("nfet", "tt", tmp_path)


def test_table_without_a_column_raises(tmp_path):
    altered(tmp_path, lambda arrays: arrays.pop("sid_1meg_w"))
    with pytest.raises(lookup.GmidError, match="lacks sid_1meg_w"):
        lookup.load("nfet", "tt", tmp_path)


def test_table_of_another_device_raises(tmp_path):
    altered(tmp_path, lambda arrays: None, name="pfet_tt.npz")
    with pytest.raises(lookup.GmidError, match="holds nfet at tt, not pfet at tt"):
        lookup.load("pfet", "tt", tmp_path)


def test_raw_file_without_data_raises(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(b"Title: x\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
                     b"No. Points: 3\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd0)\tcurrent\nBinary:\n"
                     + np.zeros(5).tobytes())
    with pytest.raises(lookup.GmidError, match="holds 40 bytes where 2 vectors of 3 points take 48"):
        gmid.read_raw(path)
    path.write_bytes(path.read_bytes()[:-40] + np.arange(6.0).tobytes())
    assert list(gmid.read_raw(path)["vd0"]) == [1.0, 3.0, 5.0]


def test_noise_file_short_of_a_row_raises(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"1e3 {index}\n1e6 {index}\n" for index in range(5)) + "1e3 5\n")
    with pytest.raises(lookup.GmidError, match="holds 11 noise rows"):
        gmid.read_noise(path, (1, 1, 2, 3))


# the command line

def test_lookup_through_the_command_line(capsys):
    assert cli.main(["gmid", "--lookup", "nfet", "tt", "--length", "0.5", "--gm-id", "15",
                     "--folder", str(TABLES)]) == 0
    printed = capsys.readouterr().out
    expected = table("nfet", "tt").lookup("id_w", 15.0, 0.5)
    line = next(line for line in printed.splitlines() if line.startswith("id_w "))
    assert float(line.split()[1]) == pytest.approx(expected, rel=1e-4)
    for quantity in lookup.QUANTITIES:
        assert any(line.startswith(f"{quantity} ") for line in printed.splitlines()), quantity


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "kit nokit has no libs.tech/combined/sky130.lib.spice .*sky130A"),
    (["--device", "xfet"], r"unknown device xfet: intoc gmid sweeps nfet \(sky130_fd_pr__nfet_01v8\), "
                           r"pfet .*MOSFET models .*sky130_fd_pr__nfet_01v8_lvt"),
    (["--corner", "zz"], "no corner zz: its combined library defines tt, sf, ff, ss"),
    (["--jobs", "0"], "--jobs 0 must be at least 1"),
    (["--lookup", "nfet", "tt", "--length", "5", "--gm-id", "15"], "L 5 um is outside the 0.15 to 4 um"),
    (["--lookup", "nfet", "tt", "--length", "0.5", "--gm-id", "15", "--folder", "{empty}"],
     "no gm/ID table .*build it with `intoc gmid`"),
])
def test_command_line_errors(arguments, message, capsys, tmp_path):
    arguments = [argument.replace("{empty}", str(tmp_path)) for argument in arguments]
    if "--lookup" in arguments and "--folder" not in arguments:
        arguments += ["--folder", str(TABLES)]
    elif "--lookup" not in arguments:
        arguments += ["--folder", str(tmp_path / "tables")]
    assert cli.main(["gmid", *arguments]) == 2
    error = capsys.readouterr().err
    assert error.startswith("intoc: error: ") and len(error.splitlines()) == 1
    assert re.search(message, error), error
    assert not (tmp_path / "tables").exists() or not any((tmp_path / "tables").iterdir())
