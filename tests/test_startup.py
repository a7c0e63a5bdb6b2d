"""Checks of the colamp startup bench."""

import math
import re

import pytest

from benchtools import edit_case, errors, figures, run_ngspice

# hand calculations, shown in the deck under tests/cases
TAU_US = 0.5
WINDOW_US = 20.0
FIRST_CROSSING_US = TAU_US * math.log(0.4 / 0.3)

SUBCIRCUIT = re.compile(r"(?ms)^\.subckt (\S+).*?^\.ends\b[^\n]*\n")
SEGMENT = re.compile(r"(?m)^XR\d+ .* sky130_fd_pr__res_high_po_0p35 L=(\S+) ")


def stand_in(deck, params=None, changes=()):
    """The bench with every cell replaced by the linear reference."""
    cells = {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(deck)}
    assert "colamp" in cells and "colamp_bias" in cells
    for text in cells.values():
        deck = deck.replace(text, "")
    case = edit_case("startup_linear.spice", params, changes)
    assert deck.rstrip().endswith(".end")
    return deck.rstrip()[:-len(".end")] + case + "\n.end\n"


def test_startup_bench_at_tt(netlists, tmp_path):
    result = run_ngspice(netlists["startup"], tmp_path)
    assert not errors(result.stdout)
    values = figures(result.stdout)
    print(f"startup at tt: {values}")
    assert {"iref_release_na", "iref_live_ua", "t_us"} <= set(values)
    assert values["iref_release_na"] < 1
    assert values["t_us"] < WINDOW_US, "the reference never reached 0.1 uA"
    assert values["t_us"] > 0


@pytest.mark.parametrize("bench", ["startup", "ramp"])
def test_replica_matches_the_bias_resistor(netlists, bench):
    deck = netlists[bench]
    bias = next(match.group(0) for match in SUBCIRCUIT.finditer(deck) if match.group(1) == "colamp_bias")
    lengths = SEGMENT.findall(bias)
    replica = re.search(r"(?m)^XRrep .* sky130_fd_pr__res_high_po_0p35 L=(\S+) ", deck).group(1)
    count = int(re.search(r"let chain = (\d+) \* v\(rep\)", deck).group(1))
    assert lengths and set(lengths) == {replica}
    assert count == len(lengths)


def test_startup_matches_hand_calculation(netlists, tmp_path):
    result = run_ngspice(stand_in(netlists["startup"]), tmp_path)
    assert not errors(result.stdout)
    values = figures(result.stdout)
    print(f"stand-in: {values} (hand {FIRST_CROSSING_US:.6f} us)")
    assert values["iref_release_na"] == pytest.approx(0, abs=1e-3)
    assert values["iref_live_ua"] == pytest.approx(0.4, rel=0.01)
    assert values["t_us"] == pytest.approx(FIRST_CROSSING_US, rel=0.01)


@pytest.mark.parametrize("ilive, t_us", [
    ("0.101u", TAU_US * math.log(101)),
    ("0.099u", WINDOW_US),
])
def test_crossing_level_is_0p1_ua(netlists, tmp_path, ilive, t_us):
    result = run_ngspice(stand_in(netlists["startup"], {"ilive": ilive}), tmp_path)
    assert not errors(result.stdout)
    values = figures(result.stdout)
    print(f"ilive {ilive}: {values} (hand {t_us:.6f} us)")
    assert values["t_us"] == pytest.approx(t_us, rel=0.01)
    assert ("stays below 0.1 uA" in result.stdout) == (t_us == WINDOW_US)


@pytest.mark.parametrize("leak, void", [("0.9n", False), ("1.1n", True)])
def test_release_current_bound(netlists, tmp_path, leak, void):
    result = run_ngspice(stand_in(netlists["startup"], {"leak": leak}), tmp_path)
    values = figures(result.stdout)
    assert values["iref_release_na"] == pytest.approx(float(leak[:-1]), rel=0.01)
    assert bool(errors(result.stdout)) == void


def test_state_not_forced_is_void(netlists, tmp_path):
    changes = (("rpg pg vss 500k", "rpg pgx vss 500k"), ("cpg pg vss 1p", "cpg pgx vss 1p"),
               ("(1 - v(pg) / 1.8)", "(1 - v(pgx) / 1.8)"))
    result = run_ngspice(stand_in(netlists["startup"], changes=changes), tmp_path, check=False)
    print(f"pg renamed: {figures(result.stdout)}")
    assert result.returncode != 0 or errors(result.stdout)


def test_missing_resistor_node_is_void(netlists, tmp_path):
    changes = (("bref vss rs i", "bref vss rsx i"), ("xr1 r1 rs vss", "xr1 r1 rsx vss"))
    result = run_ngspice(stand_in(netlists["startup"], changes=changes), tmp_path, check=False)
    values = figures(result.stdout)
    assert result.returncode != 0 or "t_us" not in values or not math.isfinite(values["t_us"])
