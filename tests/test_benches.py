"""Checks of the colamp loop and noise benches and of noise_sum.py."""

import math
import os
import subprocess
import sys

import pytest

from benchtools import ROOT, errors, figures, linear_deck, load_script, run_ngspice

NOISE_SUM = ROOT / "blocks" / "colamp" / "bench" / "noise_sum.py"

# hand calculations, shown in the decks under tests/cases
TIAN_PM_DEG = 56.85
TIAN_UGF_MHZ = 0.4180
LINEAR_IN_UV = 68.50
LINEAR_PIXEL_UV = 12.87


noise_sum = load_script(NOISE_SUM)


# running the benches

def simulate(deck, folder):
    return run_ngspice(deck, folder).stdout


def run_noise_sum(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-B", str(NOISE_SUM)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def output_over_gain(path):
    """The figure we do not use: integrated output noise divided by the gain at 1 kHz."""
    vectors = noise_sum.read_raw(path)
    own = [name for name, device in noise_sum.noise_sources(vectors).items()
           if device.split(".")[1:2] == ["xdut"]]
    density = [sum(vectors[name][k] ** 2 for name in own) for k in range(len(vectors["frequency"]))]
    return 1e6 * math.sqrt(noise_sum.integrate(vectors["frequency"], density)) / vectors["column_gain"][0]


# the real benches at tt

def test_loop_bench_at_tt(netlists, tmp_path):
    output = simulate(netlists["loop"], tmp_path)
    assert not errors(output)
    values = figures(output)
    assert set(values) == {"op_amp_mv", "pm_amp_deg", "ugf_amp_mhz",
                           "op_reset_mv", "pm_reset_deg", "ugf_reset_mhz"}
    assert all(math.isfinite(value) for value in values.values())
    assert abs(values["op_amp_mv"]) <= 50 and abs(values["op_reset_mv"]) <= 50


def test_noise_bench_at_tt(netlists, tmp_path):
    output = simulate(netlists["noise"], tmp_path)
    assert not errors(output)
    assert set(figures(output)) == {"op_amp_mv"}
    assert abs(figures(output)["op_amp_mv"]) <= 50

    result = run_noise_sum(tmp_path)
    assert result.returncode == 0, result.stdout
    values = figures(result.stdout)
    assert set(values) == {"in_uv", "pixel_uv", "total_uv"}
    assert all(math.isfinite(value) and value > 0 for value in values.values())
    assert values["total_uv"] == pytest.approx(math.hypot(values["in_uv"], values["pixel_uv"]), rel=1e-3)


@pytest.mark.parametrize("bench", ["loop", "noise"])
def test_bench_without_inductor_is_void(netlists, tmp_path, bench):
    lines = netlists[bench].splitlines()
    kept = [line for line in lines if not line.startswith("Lbig ")]
    assert len(kept) == len(lines) - 1
    output = simulate("\n".join(kept) + "\n", tmp_path)
    assert errors(output)
    assert abs(figures(output)["op_amp_mv"]) > 50


# the operating-point bound, just inside and just outside

@pytest.mark.parametrize("case, bench", [("tian_linear.spice", "loop"),
                                         ("noise_linear.spice", "noise")])
@pytest.mark.parametrize("vos_mv, void", [(49, False), (51, True), (-51, True)])
def test_operating_point_bound(netlists, tmp_path, case, bench, vos_mv, void):
    output = simulate(linear_deck(case, netlists[bench], {"vos": f"{vos_mv}m"}), tmp_path)
    offset = figures(output)["op_amp_mv"]
    assert offset == pytest.approx(vos_mv, abs=0.1)
    assert bool(errors(output)) == void


# the Tian probe arithmetic

def test_tian_probe_matches_hand_calculation(netlists, tmp_path):
    output = simulate(linear_deck("tian_linear.spice", netlists["loop"]), tmp_path)
    assert not errors(output)
    values = figures(output)
    for phase in ("amp", "reset"):
        assert values[f"pm_{phase}_deg"] == pytest.approx(TIAN_PM_DEG, abs=1.0)
        assert values[f"ugf_{phase}_mhz"] == pytest.approx(TIAN_UGF_MHZ, rel=0.01)


@pytest.mark.parametrize("changes, message", [
    ((("g1 vref n1 vref xc 1m", "g1 vref n1 vref xc 1u"),), "below 1 at the start"),
    ((("c1 n1 vref 159.155p", "c1 n1 vref 1e-21"), ("c2 out vref 3p", "c2 out vref 1e-21"),
      ("cload out 0 2p", "cload out 0 1e-21")), "never falls to 1"),
])
def test_loop_without_crossing_is_void(netlists, tmp_path, changes, message):
    output = simulate(linear_deck("tian_linear.spice", netlists["loop"], changes=changes), tmp_path)
    assert any(message in line for line in errors(output))
    assert "pm_amp_deg" not in figures(output)


# the noise method on a linear deck

@pytest.mark.parametrize("pixel_resistance", ["1k", "20k"])
def test_noise_method_on_linear_deck(netlists, tmp_path, pixel_resistance):
    # 20k puts the pixel's pole at 2.7 MHz, inside the band, where a figure referred to vpix
    # and scaled by the pixel's gain would come out near twice the hand value
    changes = (("rpix source in 1k", f"rpix source in {pixel_resistance}"),)
    output = simulate(linear_deck("noise_linear.spice", netlists["noise"], changes=changes), tmp_path)
    assert not errors(output)
    result = run_noise_sum(tmp_path)
    assert result.returncode == 0, result.stdout
    values = figures(result.stdout)
    plain = output_over_gain(tmp_path / noise_sum.SPECTRA)
    print(f"rpix {pixel_resistance}: in_uv {values['in_uv']:.2f} uV (hand {LINEAR_IN_UV} uV), "
          f"output noise over gain {plain:.2f} uV")
    assert values["in_uv"] == pytest.approx(LINEAR_IN_UV, rel=0.05)
    assert plain < 0.6 * values["in_uv"]
    if pixel_resistance == "1k":
        assert values["pixel_uv"] == pytest.approx(LINEAR_PIXEL_UV, rel=0.05)


# noise_sum.py on synthetic spectra

BAND_POINTS = [10 ** (3 + k / 10) for k in range(41)]
FET = "onoise.m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xdut.xbias.xr1.x0.rbody"
PIXEL = "onoise.m.xpix.xmfollow.msky130_fd_pr__nfet_01v8"


def spectra(frequency=BAND_POINTS, fet=5e-7, resistor=2e-7, pixel=6e-7, gain=8.0):
    """Flat spectra of three devices, each with its total and its parts as ngspice writes them."""
    count = len(frequency)
    flat = lambda value: [value] * count
    vectors = {
        "column_frequency": list(frequency),
        "column_gain": flat(gain),
        "inoise_spectrum": flat(1e-6),
        FET: flat(fet),
        FET + ".id": flat(0.6 * fet),
        FET + ".1overf": flat(0.8 * fet),
        RESISTOR: flat(resistor),
        RESISTOR + "_thermal": flat(resistor),
        RESISTOR + "_1overf": flat(0.0),
        PIXEL: flat(pixel),
        PIXEL + ".id": flat(pixel),
        "onoise_spectrum": flat(math.sqrt(fet ** 2 + resistor ** 2 + pixel ** 2)),
    }
    return list(frequency), vectors


def text(value):
    return value if isinstance(value, str) else repr(value)


def write_raw(folder, frequency, vectors, flags="real"):
    names = ["frequency", *vectors]
    lines = ["Title: synthetic spectra", "Date: none", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value!r}")
        lines += [f"\t{text(vectors[name][point])}" for name in vectors]
        lines.append("")
    (folder / noise_sum.SPECTRA).write_text("\n".join(lines) + "\n")


def test_noise_sum_adds_each_part_once(tmp_path):
    write_raw(tmp_path, *spectra())
    result = run_noise_sum(tmp_path)
    assert result.returncode == 0, result.stdout
    values = figures(result.stdout)
    band = 10e6 - 1e3
    assert values["in_uv"] == pytest.approx(1e6 * math.sqrt((5e-7 ** 2 + 2e-7 ** 2) / 64 * band), rel=1e-4)
    assert values["pixel_uv"] == pytest.approx(1e6 * math.sqrt(6e-7 ** 2 / 64 * band), rel=1e-4)
    assert values["total_uv"] == pytest.approx(math.hypot(values["in_uv"], values["pixel_uv"]), rel=1e-4)


@pytest.mark.parametrize("fet, resistor", [(5e-7, 2e-7), (2e-7, 5e-7)])
def test_noise_sum_names_the_largest_source_first(tmp_path, fet, resistor):
    write_raw(tmp_path, *spectra(fet=fet, resistor=resistor))
    result = run_noise_sum(tmp_path)
    largest = [line for line in result.stdout.splitlines() if line.startswith("largest")]
    assert (FET if fet > resistor else RESISTOR)[7:] in largest[0]


def test_noise_sum_keeps_devices_with_a_shared_prefix_apart(tmp_path):
    frequency, vectors = spectra()
    other = RESISTOR + "_2"
    vectors[other] = vectors[other + "_thermal"] = [3e-7] * len(frequency)
    vectors[other + "_1overf"] = [0.0] * len(frequency)
    vectors["onoise_spectrum"] = [math.sqrt(5e-7 ** 2 + 2e-7 ** 2 + 3e-7 ** 2 + 6e-7 ** 2)] * len(frequency)
    write_raw(tmp_path, frequency, vectors)
    result = run_noise_sum(tmp_path)
    assert result.returncode == 0, result.stdout
    band = 10e6 - 1e3
    expected = 1e6 * math.sqrt((5e-7 ** 2 + 2e-7 ** 2 + 3e-7 ** 2) / 64 * band)
    assert figures(result.stdout)["in_uv"] == pytest.approx(expected, rel=1e-4)
    largest = [line.split()[3].rstrip(":") for line in result.stdout.splitlines() if line.startswith("largest")]
    assert largest == [FET[7:], other[7:], RESISTOR[7:]]


def test_noise_sum_refers_through_the_gain(tmp_path):
    frequency, vectors = spectra()
    vectors["column_gain"] = [8.0 if f < 1e6 else 4.0 for f in frequency]
    write_raw(tmp_path, frequency, vectors)
    values = figures(run_noise_sum(tmp_path).stdout)
    density = [(5e-7 ** 2 + 2e-7 ** 2) / gain ** 2 for gain in vectors["column_gain"]]
    assert values["in_uv"] == pytest.approx(1e6 * math.sqrt(noise_sum.integrate(frequency, density)), rel=1e-4)


def shifted(frequency, first=1.0, last=1.0):
    return [frequency[0] * first, *frequency[1:-1], frequency[-1] * last]


@pytest.mark.parametrize("frequency, passes", [
    (shifted(BAND_POINTS, first=1 + 0.5e-6), True),
    (shifted(BAND_POINTS, first=1 + 2e-6), False),
    (shifted(BAND_POINTS, last=1 - 0.5e-6), True),
    (shifted(BAND_POINTS, last=1 - 2e-6), False),
    (BAND_POINTS[1:], False),
    (BAND_POINTS[:-1], False),
])
def test_noise_sum_band_edges(tmp_path, frequency, passes):
    write_raw(tmp_path, *spectra(frequency=frequency))
    result = run_noise_sum(tmp_path)
    assert (result.returncode == 0) == passes
    assert ("in_uv" in figures(result.stdout)) == passes


@pytest.mark.parametrize("ratio, passes", [(1 + 0.9e-3, True), (1 + 1.1e-3, False), (1 - 1.1e-3, False)])
def test_noise_sum_checks_the_total(tmp_path, ratio, passes):
    frequency, vectors = spectra()
    vectors["onoise_spectrum"] = [value * math.sqrt(ratio) for value in vectors["onoise_spectrum"]]
    write_raw(tmp_path, frequency, vectors)
    assert (run_noise_sum(tmp_path).returncode == 0) == passes


def drop_dut(frequency, vectors):
    for name in [name for name in vectors if ".xdut." in name]:
        del vectors[name]
    vectors["onoise_spectrum"] = [6e-7] * len(frequency)


def garble(frequency, vectors, text):
    vectors[FET + ".id"] = [text] * len(frequency)


@pytest.mark.parametrize("damage", [
    lambda frequency, vectors: garble(frequency, vectors, "3e-7x"),
    lambda frequency, vectors: garble(frequency, vectors, "nan"),
    lambda frequency, vectors: garble(frequency, vectors, "inf"),
    lambda frequency, vectors: vectors.pop("column_gain"),
    lambda frequency, vectors: vectors.pop("onoise_spectrum"),
    lambda frequency, vectors: vectors.__setitem__("column_gain", [0.0] * len(frequency)),
    lambda frequency, vectors: vectors.__setitem__("column_frequency", [2 * f for f in frequency]),
    drop_dut,
], ids=["unparsed value", "nan", "inf", "no gain", "no total", "zero gain", "other grid", "no colamp"])
def test_noise_sum_refuses_damaged_spectra(tmp_path, damage):
    frequency, vectors = spectra()
    damage(frequency, vectors)
    write_raw(tmp_path, frequency, vectors)
    result = run_noise_sum(tmp_path)
    assert result.returncode != 0
    assert result.stdout.startswith("error:")
    assert not figures(result.stdout)


def test_noise_sum_refuses_a_repeated_name(tmp_path):
    write_raw(tmp_path, *spectra())
    path = tmp_path / noise_sum.SPECTRA
    path.write_text(path.read_text().replace(f"\t{PIXEL}.id\t", f"\t{PIXEL}\t"))
    result = run_noise_sum(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("error:")


def test_noise_sum_refuses_a_truncated_file(tmp_path):
    write_raw(tmp_path, *spectra())
    path = tmp_path / noise_sum.SPECTRA
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    result = run_noise_sum(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("error:")


def test_noise_sum_refuses_complex_data(tmp_path):
    write_raw(tmp_path, *spectra(), flags="complex")
    result = run_noise_sum(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("error:")


def test_noise_sum_needs_its_file(tmp_path):
    result = run_noise_sum(tmp_path)
    assert result.returncode != 0 and result.stdout.startswith("error:")
    assert not figures(result.stdout)


def test_noise_sum_needs_a_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-B", str(NOISE_SUM)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout.startswith("error:")
