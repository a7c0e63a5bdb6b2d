"""Checks of the colamp op and step benches."""

import math
import re

import pytest

from benchtools import errors, linear_deck, run_ngspice
from benchtools import figures as output_figures

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# hand calculations, shown in the decks under tests/cases
TAU_US = 0.2
SETTLE_US = TAU_US * math.log(1000)
LATE_EDGE_US = 9.0 - 3.5
WINDOW_US = 10.0 - 3.5

# the bench keeps the last sample outside the band, and its steps are 1 ns at most
SETTLE_TOLERANCE_US = 0.003

COLUMN_STEP_PROBE = "let column_step_mv = (in_end_v - in_start_v) * 1e3\nprint column_step_mv"


# running the benches

def observed(deck, lines):
    """The deck with more lines at the end of its control block, after the bench's own."""
    assert deck.count("\n.endc\n") == 1
    return deck.replace("\n.endc\n", f"\n{lines}\n.endc\n")


def figures(result):
    return output_figures(result.stdout)


def any_errors(result):
    """The bench's own error lines and ngspice's, either of which voids a run in sign-off."""
    lines = result.stdout.splitlines() + result.stderr.splitlines()
    return [line for line in lines if NGSPICE_ERROR.match(line)]


def finite(values, name):
    return name in values and math.isfinite(values[name])


# the real benches at tt

def test_op_bench_at_tt(netlists, tmp_path):
    result = run_ngspice(netlists["op"], tmp_path)
    assert not any_errors(result)
    values = figures(result)
    assert set(values) == {"idd_ua", "offset_mv", "vds_min_v", "su_v"}
    assert all(math.isfinite(value) for value in values.values())
    assert values["idd_ua"] > 0 and values["vds_min_v"] > 0
    assert abs(values["offset_mv"]) <= 50
    assert 0 <= values["su_v"] < 1.8


def test_step_bench_at_tt(netlists, tmp_path):
    result = run_ngspice(observed(netlists["step"], COLUMN_STEP_PROBE), tmp_path)
    assert not any_errors(result)
    values = figures(result)
    assert set(values) == {"gain", "settle_us", "column_step_mv"}
    assert all(math.isfinite(value) for value in values.values())
    assert values["column_step_mv"] == pytest.approx(125, rel=0.01)
    assert values["gain"] > 0 and values["settle_us"] > 0


# op: figures, worst cases and the offset bound

def test_op_matches_hand_calculation(netlists, tmp_path):
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"]), tmp_path)
    assert not any_errors(result)
    values = figures(result)
    assert values["idd_ua"] == pytest.approx(12, rel=1e-6)
    assert values["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert values["vds_min_v"] == pytest.approx(0.55, rel=1e-6)
    assert values["su_v"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("reset, amplify, larger", [("12u", "9u", 12), ("9u", "14u", 14)])
def test_supply_current_is_the_larger_phase(netlists, tmp_path, reset, amplify, larger):
    params = {"ireset": reset, "iamplify": amplify}
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"], params), tmp_path)
    assert not any_errors(result)
    assert figures(result)["idd_ua"] == pytest.approx(larger, rel=1e-6)


# the amplify phase lowers both sides by 0.2 V, so a figure read there would be 0.2 V short
@pytest.mark.parametrize("right, left, smaller", [(0.645, 0.55, 0.55), (0.5, 0.62, 0.5)])
def test_vds_is_the_smaller_side_in_reset(netlists, tmp_path, right, left, smaller):
    params = {"vdsr": right, "vdsl": left}
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"], params), tmp_path)
    assert not any_errors(result)
    assert figures(result)["vds_min_v"] == pytest.approx(smaller, rel=1e-6)


@pytest.mark.parametrize("reset, amplify, larger", [(0.03, 0.02, 0.03), (0.02, 0.15, 0.15)])
def test_start_up_node_is_the_higher_phase(netlists, tmp_path, reset, amplify, larger):
    params = {"sureset": reset, "suamplify": amplify}
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"], params), tmp_path)
    assert not any_errors(result)
    assert figures(result)["su_v"] == pytest.approx(larger, rel=1e-6)


# the reset phase adds 5 mV, so 49 mV passes and -51 mV fails only if the amplify phase is read
@pytest.mark.parametrize("vos_mv, void", [(49, False), (-49, False), (51, True), (-51, True)])
def test_offset_bound(netlists, tmp_path, vos_mv, void):
    params = {"vos": f"{vos_mv}m"}
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"], params), tmp_path)
    assert figures(result)["offset_mv"] == pytest.approx(vos_mv, abs=1e-3)
    assert bool(errors(result.stdout)) == void
    if not void:
        assert not any_errors(result)


@pytest.mark.parametrize("changes", [
    (("vl pl left", "vl pm left"),),
    (("vvdd vdd 0 1.8", "vsupply vdd 0 1.8"),),
    (("vrst rst 0 1.8", "vreset rst 0 1.8"),),
    (("vsu su lift", "vsu start lift"),),
], ids=["no pl", "no vvdd", "no vrst", "no su"])
def test_op_with_missing_net_or_source_is_void(netlists, tmp_path, changes):
    result = run_ngspice(linear_deck("op_linear.spice", netlists["op"], changes=changes), tmp_path)
    values = figures(result)
    assert any_errors(result) or not {"idd_ua", "offset_mv", "vds_min_v", "su_v"} & set(values)


# step: rescale, gain and settling on a one-pole stand-in

@pytest.mark.parametrize("column, tau_us", [("100m", 0.2), ("35m", 0.2), ("100m", 0.12)])
def test_step_matches_hand_calculation(netlists, tmp_path, column, tau_us):
    params = {"column": column, "tau": f"{tau_us}u"}
    deck = linear_deck("step_linear.spice", observed(netlists["step"], COLUMN_STEP_PROBE), params)
    result = run_ngspice(deck, tmp_path)
    assert not any_errors(result)
    values = figures(result)
    hand = tau_us * math.log(1000)
    print(f"column {column}, tau {tau_us} us: settle_us {values['settle_us']:.6f} (hand {hand:.6f}), "
          f"gain {values['gain']:.6f}, column step {values['column_step_mv']:.4f} mV")
    assert values["column_step_mv"] == pytest.approx(125, rel=1e-4)
    assert values["gain"] == pytest.approx(8, rel=1e-3)
    assert values["settle_us"] == pytest.approx(hand, abs=SETTLE_TOLERANCE_US)


@pytest.mark.parametrize("late_mv, settle_us", [
    (1.1, LATE_EDGE_US),
    (0.9, TAU_US * math.log(1 / 0.1e-3)),
])
def test_settling_band_is_1_mv(netlists, tmp_path, late_mv, settle_us):
    params = {"late": f"{late_mv}m"}
    result = run_ngspice(linear_deck("step_linear.spice", netlists["step"], params), tmp_path)
    assert not any_errors(result)
    values = figures(result)
    print(f"late {late_mv} mV: settle_us {values['settle_us']:.6f} (hand {settle_us:.6f})")
    assert values["settle_us"] == pytest.approx(settle_us, abs=SETTLE_TOLERANCE_US)
    assert values["gain"] == pytest.approx(8 * (1 + late_mv * 1e-3), rel=1e-4)


@pytest.mark.parametrize("params, settle_us", [
    ({"tau": "3u"}, -3.0 * math.log(1e-3 + math.exp(-WINDOW_US / 3.0))),
    ({"ring": "5m"}, WINDOW_US - math.asin(0.2) / (2 * math.pi)),
], ids=["slow pole", "ringing"])
def test_output_that_never_settles_reads_late(netlists, tmp_path, params, settle_us):
    result = run_ngspice(linear_deck("step_linear.spice", netlists["step"], params), tmp_path)
    assert not any_errors(result)
    values = figures(result)
    print(f"{params}: settle_us {values['settle_us']:.6f} (hand {settle_us:.6f})")
    assert values["settle_us"] == pytest.approx(settle_us, abs=SETTLE_TOLERANCE_US)
    assert values["settle_us"] > WINDOW_US - 0.05


# two proportional passes left this pixel at 118.5 mV, which voided the run
def test_rescale_converges_on_a_mismatched_pixel(netlists, tmp_path):
    params = {"column": "139m", "pedestal": "49m"}
    deck = linear_deck("step_linear.spice", observed(netlists["step"], COLUMN_STEP_PROBE), params)
    result = run_ngspice(deck, tmp_path)
    assert not any_errors(result)
    values = figures(result)
    print(f"mismatched pixel: {values}")
    assert values["column_step_mv"] == pytest.approx(125, rel=1e-4)
    assert values["gain"] == pytest.approx(8, rel=1e-3)
    assert values["settle_us"] == pytest.approx(SETTLE_US, abs=SETTLE_TOLERANCE_US)


def test_column_without_step_is_void(netlists, tmp_path):
    params = {"column": "0"}
    result = run_ngspice(linear_deck("step_linear.spice", netlists["step"], params), tmp_path)
    values = figures(result)
    assert not finite(values, "gain") and not finite(values, "settle_us")


def test_output_that_never_moves_has_no_settle_time(netlists, tmp_path):
    changes = (("gota pole vref in level {8 / 10k}", "gota pole vref in level 0"),)
    result = run_ngspice(linear_deck("step_linear.spice", netlists["step"], changes=changes), tmp_path)
    values = figures(result)
    print(f"dead output: {values}")
    assert any_errors(result) or not finite(values, "settle_us")


def test_column_step_missing_its_target_is_void(netlists, tmp_path):
    changes = (("{1 + column * iscale - pedestal}", "{1 + column}"),)
    deck = linear_deck("step_linear.spice", observed(netlists["step"], COLUMN_STEP_PROBE), changes=changes)
    result = run_ngspice(deck, tmp_path)
    values = figures(result)
    print(f"column step ignoring iscale: {values}")
    assert values["column_step_mv"] == pytest.approx(100, rel=1e-4)
    assert any_errors(result) or not (finite(values, "gain") or finite(values, "settle_us"))


# a final run that misses 125 mV by more than 2% is void
@pytest.mark.parametrize("skew, void", [(0.019, False), (-0.019, False), (0.021, True), (-0.021, True)])
def test_column_step_tolerance(netlists, tmp_path, skew, void):
    # a column step that ignores iscale, so the rescale cannot move it
    step = 0.125 * (1 + skew)
    changes = (("{1 + column * iscale - pedestal}", f"{{1 + {step:.6f}}}"),)
    deck = linear_deck("step_linear.spice", observed(netlists["step"], COLUMN_STEP_PROBE), changes=changes)
    result = run_ngspice(deck, tmp_path)
    values = figures(result)
    assert values["column_step_mv"] == pytest.approx(1e3 * step, rel=1e-4)
    assert bool(any_errors(result)) == void
