"""Checks of the colamp ramp bench."""

import math
import re

import pytest

from benchtools import edit_case, errors, figures, run_ngspice
from intoc import ngspice

# hand calculations, shown in the deck under tests/cases
TAU_US = 2.0
ONSET_US = 1.0
WINDOW_US = 20.0
LAG = TAU_US / ONSET_US * (1 - math.exp(-ONSET_US / TAU_US))

RAMPS_US = {"1u": 1.0, "1m": 1000.0}

# meas keeps seven digits (1 ns at the end of the 1 ms ramp), and that run takes steps of up to 255 ns
EDGE_TOLERANCE_US = 0.005

SUBCIRCUIT = re.compile(r"(?ms)^\.subckt (\S+).*?^\.ends\b[^\n]*\n")
SUPPLY = "Vvdd vdd GND pwl(0 0 {ramp} {vdd})"


def after_end_us(ilive_ua):
    return TAU_US * math.log(LAG / (1 - 0.1 / ilive_ua))


def level_after_end_ua(ilive_ua, after_us):
    return ilive_ua * (1 - LAG * math.exp(-after_us / TAU_US))


def level_in_onset_ua(ilive_ua, into_us):
    return ilive_ua * (into_us - TAU_US * (1 - math.exp(-into_us / TAU_US))) / ONSET_US


def ilive_passing_at(after_us):
    """The live level that passes 0.1 uA this long after the ramp's end (before it, if negative)."""
    if after_us >= 0:
        return 0.1 / (1 - LAG * math.exp(-after_us / TAU_US))
    return 0.1 / level_in_onset_ua(1.0, ONSET_US + after_us)


# decks

def with_ramp(deck, ramp):
    deck, count = re.subn(r"(?m)^\.param ramp=\S+$", f".param ramp={ramp}", deck)
    assert count == 1, "the ramp bench has no single .param ramp"
    return deck


def replaced(deck, old, new):
    assert deck.count(old) == 1, f"the ramp bench has no single {old!r}"
    return deck.replace(old, new)


def stand_in(deck, ramp, params=None, changes=()):
    """The bench at one ramp, with every cell replaced by the linear reference."""
    cells = {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(deck)}
    assert "colamp" in cells and "colamp_bias" in cells
    for text in cells.values():
        deck = deck.replace(text, "")
    case = edit_case("ramp_linear.spice", params, changes)
    assert deck.rstrip().endswith(".end")
    return with_ramp(deck, ramp).rstrip()[:-len(".end")] + case + "\n.end\n"


def void(result):
    """A run that sign-off voids, by the bench's own error lines or ngspice's."""
    return result.returncode != 0 or ngspice.failure(result.stdout + result.stderr) is not None


# the bench on the real netlist

@pytest.mark.parametrize("ramp", RAMPS_US)
def test_ramp_bench_at_tt(netlists, tmp_path, ramp):
    result = run_ngspice(with_ramp(netlists["ramp"], ramp), tmp_path)
    assert not void(result)
    values = figures(result.stdout)
    print(f"ramp {ramp} at tt: {values}")
    assert {"iref_end_ua", "t_us"} <= set(values)
    assert values["t_us"] < WINDOW_US, "the reference never reached 0.1 uA"
    assert values["t_us"] >= 0
    assert values["iref_end_ua"] > 0.1
    assert 0 < values["cross_us"] < RAMPS_US[ramp] + values["t_us"] + 1e-3


def test_supply_and_reset_ramp_together(netlists):
    deck = netlists["ramp"]
    assert SUPPLY in deck
    assert "Vrst rst GND pwl(0 0 {ramp} {vdd})" in deck


# the figure on the linear stand-in

@pytest.mark.parametrize("ramp", RAMPS_US)
def test_ramp_matches_hand_calculation(netlists, tmp_path, ramp):
    result = run_ngspice(stand_in(netlists["ramp"], ramp), tmp_path)
    assert not void(result)
    values = figures(result.stdout)
    after_us = after_end_us(0.12)
    print(f"ramp {ramp}, stand-in: {values} (hand {after_us:.6f} us)")
    assert values["t_us"] == pytest.approx(after_us, rel=0.01)
    assert values["cross_us"] == pytest.approx(RAMPS_US[ramp] + after_us, rel=0.01)
    assert values["iref_end_ua"] == pytest.approx(level_after_end_ua(0.12, WINDOW_US), rel=0.01)


@pytest.mark.parametrize("ramp", RAMPS_US)
@pytest.mark.parametrize("ilive, t_us", [
    ("0.101u", after_end_us(0.101)),
    ("0.099u", WINDOW_US),
])
def test_crossing_level_is_0p1_ua(netlists, tmp_path, ramp, ilive, t_us):
    result = run_ngspice(stand_in(netlists["ramp"], ramp, {"ilive": ilive}), tmp_path)
    assert not void(result)
    values = figures(result.stdout)
    print(f"ramp {ramp}, ilive {ilive}: {values} (hand {t_us:.6f} us)")
    assert values["t_us"] == pytest.approx(t_us, rel=0.01)
    assert ("below 0.1 uA 20 us after the ramp" in result.stdout) == (t_us == WINDOW_US)
    assert ("cross_us" in values) == (t_us < WINDOW_US)


@pytest.mark.parametrize("ramp", RAMPS_US)
@pytest.mark.parametrize("after_us", [-0.05, 0.05])
def test_figure_starts_at_the_ramp_end(netlists, tmp_path, ramp, after_us):
    ilive = f"{ilive_passing_at(after_us):.6f}u"
    result = run_ngspice(stand_in(netlists["ramp"], ramp, {"ilive": ilive}), tmp_path)
    assert not void(result)
    values = figures(result.stdout)
    print(f"ramp {ramp}, ilive {ilive}: {values} (hand {after_us:+.3f} us from the ramp's end)")
    assert values["cross_us"] == pytest.approx(RAMPS_US[ramp] + after_us, abs=EDGE_TOLERANCE_US)
    if after_us < 0:
        assert values["t_us"] == 0
    else:
        assert values["t_us"] == pytest.approx(after_us, abs=EDGE_TOLERANCE_US)
        assert values["t_us"] > 0


@pytest.mark.parametrize("ramp", RAMPS_US)
@pytest.mark.parametrize("ilive, t_us", [
    ("0.12u", after_end_us(0.12)),
    ("0.099u", WINDOW_US),
])
def test_pass_that_does_not_last(netlists, tmp_path, ramp, ilive, t_us):
    result = run_ngspice(stand_in(netlists["ramp"], ramp, {"ilive": ilive, "kick": "0.2u"}), tmp_path)
    assert not void(result)
    values = figures(result.stdout)
    print(f"ramp {ramp}, ilive {ilive} with a kick: {values} (hand {t_us:.6f} us)")
    assert values["t_us"] == pytest.approx(t_us, rel=0.01)


# runs that sign-off must void

@pytest.mark.parametrize("start, voided", [("0.9m", False), ("1.1m", True)])
def test_supply_start_bound(netlists, tmp_path, start, voided):
    deck = replaced(netlists["ramp"], SUPPLY, SUPPLY.replace("pwl(0 0 ", f"pwl(0 {start} "))
    result = run_ngspice(stand_in(deck, "1u"), tmp_path)
    print(f"supply from {start}: {errors(result.stdout)}")
    assert bool(errors(result.stdout)) == voided
    assert void(result) == voided


def test_missing_reference_vector_is_void(netlists, tmp_path):
    changes = (("bref vss rs i", "bref vss rsx i"), ("ikick vss rs pwl", "ikick vss rsx pwl"),
               ("xr1 r1 rs vss", "xr1 r1 rsx vss"))
    result = run_ngspice(stand_in(netlists["ramp"], "1u", changes=changes), tmp_path, check=False)
    values = figures(result.stdout)
    print(f"rs renamed: {values}")
    assert void(result)
    assert "t_us" not in values


def test_run_without_transient_is_void(netlists, tmp_path):
    deck = replaced(netlists["ramp"], "\ntran $&step $&stop 0 $&step\n", "\n")
    result = run_ngspice(stand_in(deck, "1u"), tmp_path, check=False)
    values = figures(result.stdout)
    print(f"no transient: {values}")
    assert void(result)
    assert "t_us" not in values


def test_transient_cut_short_is_void(netlists, tmp_path):
    deck = replaced(netlists["ramp"], "tran $&step $&stop 0 $&step", "tran $&step 10u 0 $&step")
    result = run_ngspice(stand_in(deck, "1u"), tmp_path, check=False)
    print(f"transient to 10 us: {errors(result.stdout)}")
    assert errors(result.stdout)
    assert void(result)
