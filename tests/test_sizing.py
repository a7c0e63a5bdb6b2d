"""`intoc size`: the common-source stage, the column amplifier, and the model behind the suggestion."""

import math
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from benchtools import ROOT, run_ngspice
from intoc import colamp_sizing, lookup, ngspice, sizing, stage

CELLS = ROOT / "build" / "netlist" / "colamp.spice"
BENCH = ROOT / "build" / "bench" / "predict.spice"
STEP = ROOT / "build" / "bench" / "step.spice"
DESIGN_POINT = ("ss", -40)        # slow corner and cold: least slew current and the slowest settling


# a flat device, so the selection can be worked by hand

class FlatCurve:
    VALUES = {"gm_id": 24.0, "cgg_w": 2.5e-15, "sid_1k_w": 4e-23, "sid_1meg_w": 1e-25, "vgs": 0.6}

    def at(self, quantity, density):
        return self.VALUES[quantity]


def flat_point(corner="tt", temp=27, unit=0.4e-6):
    return colamp_sizing.DrawnPoint(corner=corner, temp=temp, unit_current=unit, unit_capacitance=100e-15,
                             drawn_ratio=3, mirror_ratio=0.9, load_current=0.4, ota_current=1.8,
                             bias_current=1.5e-6, supply=0.0, input_vds=0.6, load_vds=0.12)


def flat_choice(targets, points=None, units=(4, 40)):
    points = points or {("tt", 27): flat_point()}
    curves = {key: FlatCurve() for key in points}
    return colamp_sizing.choose_colamp(points, curves, curves, targets, 0.5, 3, units, widths=(10.0,))


def test_flat_figures_by_hand():
    """Gm = gm (1 + K m), beta = Cf/(9 Cf + Cp), tau = CL,eff/(beta Gm), slewing then ln(V/1 mV) tau."""
    targets = colamp_sizing.ColampTargets()
    figures = colamp_sizing.colamp_figures(flat_point(), FlatCurve(), FlatCurve(), 15, 10.0, 3, targets)
    tail = 15 * 0.4e-6
    transconductance = 24.0 * tail / 4 * (1 + 3 * 0.9)
    beta = 100e-15 / (900e-15 + 2 * 2.5e-15 * 10)
    load = 2e-12 + 100e-15 * (1 - beta) + 0.1e-12
    tau = load / (beta * transconductance)
    slew = 2.7 * tail / 2
    start = slew / (beta * transconductance)
    hand = (1 - start) * load / slew + tau * math.log(start / 1e-3) + 0.1e-6
    assert figures["transconductance"] == pytest.approx(transconductance)
    assert figures["beta"] == pytest.approx(beta)
    assert figures["settle"] == pytest.approx(hand, rel=1e-9)
    assert figures["supply"] == pytest.approx(1.5e-6 + 1.8 * tail)


def test_flat_noise_by_hand():
    """Input quad with the recycled pair weighed by K^2, the load mirror, flat over the band."""
    targets = colamp_sizing.ColampTargets()
    figures = colamp_sizing.colamp_figures(flat_point(), FlatCurve(), FlatCurve(), 15, 10.0, 3, targets, load_width=4.0)
    flicker_w = (4e-23 - 1e-25) / (1e-3 - 1e-6)
    thermal_w = 1e-25 - flicker_w / 1e6
    recycled = 2.7
    quad = 2 * (1 + recycled ** 2) * 10
    band = (thermal_w * (10e6 - 1e3) + flicker_w * math.log(1e4)) * (quad + 2 * 4)
    column = (900e-15 + figures["parasitic"]) / 800e-15
    hand = math.sqrt(band) / figures["transconductance"] * column
    assert figures["noise"] == pytest.approx(hand, rel=1e-9)


def test_band_integral_by_hand():
    assert sizing.band_integral(1.0, 0.0, (1e3, 1e7)) == pytest.approx(1e7 - 1e3)
    assert sizing.band_integral(0.0, 1.0, (1e3, 1e7)) == pytest.approx(math.log(1e4))


@pytest.mark.parametrize("nudge, units", [(1 + 1e-6, 15), (1 - 1e-6, 16)])
def test_settling_target_just_either_side(nudge, units):
    """A target just above 15 units' settling takes 15; just below, 16."""
    base = colamp_sizing.ColampTargets()
    settle = colamp_sizing.colamp_figures(flat_point(), FlatCurve(), FlatCurve(), 15, 10.0, 3, base)["settle_low_tail"]
    targets = replace(base, settle=settle / (1 - base.margin) * nudge)
    assert flat_choice(targets).units == units


@pytest.mark.parametrize("nudge, fits", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_supply_target_just_either_side(nudge, fits):
    base = colamp_sizing.ColampTargets()
    settle = colamp_sizing.colamp_figures(flat_point(), FlatCurve(), FlatCurve(), 15, 10.0, 3, base)["settle_low_tail"]
    supply = 1.5e-6 + 1.8 * 15 * 0.4e-6
    targets = replace(base, settle=settle / (1 - base.margin) * (1 + 1e-6), supply=supply * nudge)
    if fits:
        assert flat_choice(targets).units == 15
    else:
        with pytest.raises(sizing.SizingError, match="no tail and input width"):
            flat_choice(targets)


@pytest.mark.parametrize("nudge, fits", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_noise_target_just_either_side(nudge, fits):
    base = colamp_sizing.ColampTargets()
    figures = colamp_sizing.colamp_figures(flat_point(), FlatCurve(), FlatCurve(), 15, 10.0, 3, base)
    targets = replace(base, settle=figures["settle_low_tail"] / (1 - base.margin) * (1 + 1e-6),
                      supply=figures["supply"] * (1 + 1e-6), noise=figures["noise"] * nudge)
    if fits:
        assert flat_choice(targets).units == 15
    else:
        with pytest.raises(sizing.SizingError):
            flat_choice(targets)


@pytest.mark.parametrize("order", [(0.4e-6, 0.3e-6), (0.3e-6, 0.4e-6)])
def test_worst_point_decides_in_either_order(order):
    """The slow point (less reference current) sets the tail, whichever comes first."""
    points = {("tt", 27): flat_point(unit=order[0]), ("ss", -40): flat_point("ss", -40, unit=order[1])}
    base = colamp_sizing.ColampTargets()
    slow = colamp_sizing.colamp_figures(flat_point(unit=0.3e-6), FlatCurve(), FlatCurve(), 20, 10.0, 3, base)
    targets = replace(base, settle=slow["settle_low_tail"] / (1 - base.margin) * (1 + 1e-6))
    choice = flat_choice(targets, points)
    assert choice.units == 20
    assert choice.settle == pytest.approx(slow["settle_low_tail"])


# netlist edits

def test_sized_cells_replace_the_input_quad_and_the_tail():
    cells = CELLS.read_text()
    sized = colamp_sizing.colamp_cells(cells, 15.0, 0.5, 16)
    for name in ("XM1a", "XM1b", "XM2a", "XM2b"):
        card = re.search(rf"(?m)^{name} .*$", sized).group(0)
        assert "W=15 " in card and "L=0.5 " in card and "nf=3 " in card
    assert colamp_sizing.tail_units(sized) == 16 and colamp_sizing.tail_units(cells) == 15
    assert re.search(r"(?m)^XM0 .*$", sized).group(0) == re.search(r"(?m)^XM0 .*$", cells).group(0)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^XM1a .*\n(?:\+.*\n)*", "", text, count=1), "3 input devices"),
    (lambda text: re.sub(r"(?ms)(^XM0 .*?)mult=\d+ m=\d+", r"\1", text, count=1), "tail XM0"),
])
def test_garbled_cells_are_refused(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        colamp_sizing.colamp_cells(change(CELLS.read_text()), 15.0, 0.5, 16)


def test_devices_are_found_by_their_connections():
    """A renamed input device is still one of the quad, so the names in the netlist are free."""
    sized = colamp_sizing.colamp_cells(CELLS.read_text().replace("XM1a ", "XM1x ", 1), 15.0, 0.5, 16)
    assert "W=15 " in re.search(r"(?m)^XM1x .*$", sized).group(0)


def test_unknown_corner_file_is_refused():
    with pytest.raises(sizing.SizingError, match="parameters_fet_nokit"):
        sizing.corner_header("nokit")


# the column amplifier on the kit

@pytest.fixture(scope="module")
def colamp(tmp_path_factory):
    assert CELLS.is_file() and BENCH.is_file(), "run make netlists benches"
    return colamp_sizing.size_colamp(CELLS, BENCH, jobs=2, folder=tmp_path_factory.mktemp("size"))


def test_gm_id_at_the_chosen_size_against_the_operating_point(colamp):
    """The table's gm/ID, which the tail and width were sized for, against ngspice's at the sized netlist.

    The table holds VSB = 0 and the input devices sit about 0.7 V above their bulk, which lifts gm/ID a little.
    """
    for (key, point), figures in zip(colamp.sized.items(), colamp.choice.figures):
        limit = 0.05 if key == DESIGN_POINT else 0.08
        assert figures["gm_id"] == pytest.approx(point.input_gm_id, rel=limit), key
    assert colamp.choice.figures[list(colamp.sized).index(DESIGN_POINT)]["gm_id"] > 20


def test_suggestion_meets_its_targets_on_the_tables(colamp):
    targets = colamp.targets
    assert colamp.choice.settle <= targets.settle * (1 - targets.margin)
    assert colamp.choice.noise <= targets.noise and colamp.choice.supply <= targets.supply


def test_reanalysed_suggestion_keeps_out_dominant_and_matches_ngspice(colamp):
    for key, point in colamp.sized.items():
        assert point.dominant_node == "out", key
        assert point.bandwidth == pytest.approx(point.reference, rel=1e-3), key
    for check in colamp.checks:
        assert check["settle"] <= colamp.targets.settle


def test_supply_of_the_model_against_the_sized_operating_point(colamp):
    for (key, point), figures in zip(colamp.sized.items(), colamp.choice.figures):
        assert figures["supply"] == pytest.approx(point.supply, rel=0.03), key
        assert figures["tail"] == pytest.approx(point.tail, rel=0.03), key


def test_drawn_settling_against_the_step_bench_at_tt(colamp, tmp_path):
    """The model's settling of the drawn netlist at tt, 27 C against the transient of the step bench."""
    result = run_ngspice(STEP.read_text(), tmp_path)
    assert not ngspice.failure(result.stdout + result.stderr, tmp_path), result.stdout[-2000:]
    transient = ngspice.figures(result.stdout)["settle_us"] * 1e-6
    index = list(colamp.drawn).index(("tt", 27))
    model = colamp.drawn_figures[index]["settle"]
    reanalysed = colamp_sizing.reanalysed(colamp.drawn["tt", 27], colamp.drawn_figures[index], colamp.targets)["settle"]
    assert model == pytest.approx(transient, rel=0.10)
    assert reanalysed == pytest.approx(transient, rel=0.10)


def test_drawn_noise_against_the_noise_bench_at_tt(colamp, tmp_path):
    """The model counts the input quad and the load mirror only; the bench counts every colamp device."""
    from test_benches import run_noise_sum, simulate

    simulate((ROOT / "build" / "bench" / "noise.spice").read_text(), tmp_path)
    result = run_noise_sum(tmp_path)
    assert result.returncode == 0, result.stdout
    bench = ngspice.figures(result.stdout)["in_uv"] * 1e-6
    model = colamp.drawn_figures[list(colamp.drawn).index(("tt", 27))]["noise"]
    assert model == pytest.approx(bench, rel=0.25)


# the common-source stage on the kit

@pytest.fixture(scope="module")
def lesson_targets(tmp_path_factory):
    table = lookup.load("nfet", "tt")
    size = sizing.size_common_source(table, 100e3, 50e-15, 7.3, 8.5e6)
    report = sizing.analyse_common_source(size, tmp_path_factory.mktemp("stage"))
    return size, report


def test_stage_gain_and_bandwidth_against_intoc(lesson_targets):
    size, report = lesson_targets
    assert size.gain >= 7.3 and abs(report.source_gain) >= 7.3
    assert abs(report.source_gain) == pytest.approx(size.gain, rel=0.02)
    assert report.time_constant_estimate == pytest.approx(size.bandwidth, rel=0.05)
    assert report.bandwidth >= 8.5e6 * 0.97


def test_stage_gm_id_at_its_operating_point(lesson_targets):
    size, report = lesson_targets
    device = next(device for device in report.devices if device.name.startswith("m.xm1."))
    assert device.values["gm"] / device.values["id"] == pytest.approx(size.gm_id, rel=0.03)
    assert device.values["id"] == pytest.approx(size.current, rel=0.03)


def test_stage_out_of_reach_is_an_error():
    table = lookup.load("nfet", "tt")
    with pytest.raises(sizing.SizingError, match="no length and gm/ID"):
        sizing.size_common_source(table, 100e3, 50e-15, 7.3, 5e9)


def test_size_without_tables_names_the_build(tmp_path):
    result = subprocess.run([sys.executable, "-m", "intoc", "size", "cs", "--source-resistance", "100k",
                             "--load", "50f", "--gain", "5", "--bandwidth", "1meg", "--tables", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "intoc gmid" in result.stderr


def test_stage_spot_noise_against_ngspice(lesson_targets, tmp_path):
    """The tables' input-referred density at 1 MHz against ngspice's .noise of the sized stage."""
    size, report = lesson_targets
    deck = sizing.common_source_deck(size, report.gate_voltage).replace(
        f"{report.gate_voltage:.7f}\n", f"{report.gate_voltage:.7f} ac 1\n", 1).replace(
        "\n.end", "\n.control\nset num_threads=1\nnoise v(out) vin dec 10 1meg 2meg 1\nsetplot noise1\n"
                  "let density = inoise_spectrum[0]\nprint density\n.endc\n.end", 1)
    measured = ngspice.figures(ngspice.run(deck, tmp_path))["density"]
    assert size.noise == pytest.approx(measured, rel=0.05)
