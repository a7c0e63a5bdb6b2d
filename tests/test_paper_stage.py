"""The stage of "The node the bandwidth belongs to" against the essay's figures, each within 1%."""

import json
import math
from types import SimpleNamespace

import pytest

from intoc import analysis, check, cli, paper
from intoc.netlist import parse, si_value

AGAINST_NGSPICE = 1e-4      # intoc's network against ngspice AC, both bisected to 1 ppm
HAND = 1e-9                 # intoc's figure against the same formula by hand


@pytest.fixture(scope="module")
def stage():
    """The embedded deck's values, for the hand calculations."""
    deck = parse(paper.STAGE)
    params = {name: si_value(value) for name, value in deck.params}
    value = lambda name: si_value(deck.element(name).value)  # noqa: E731
    gm = params["ic"] / params["vt"]
    load = 1 / (1 / params["ro"] + 1 / value("rl"))
    return SimpleNamespace(gm=gm, rpi=params["rpi"], load=load, gain=gm * load,
                           cpi=value("cpi"), cmu=value("cmu"))


@pytest.fixture(scope="module")
def result():
    return paper.run()


@pytest.fixture(scope="module")
def reports(result):
    return lambda source, load=None: result.reports[source, load]


def row(result, name):
    return next(row for row in result.rows if row.figure.name == name)


def input_resistance(stage, source):
    return 1 / (1 / source + 1 / stage.rpi)


def hand_sum(stage, source, load=0.0):
    """T = Cpi Rin + Cmu (Rin (1 + A) + RL') + CL RL' of the two-node stage."""
    rin = input_resistance(stage, source)
    return stage.cpi * rin + stage.cmu * (rin * (1 + stage.gain) + stage.load) + load * stage.load


def test_gain_from_base_to_collector_at_1kohm(stage, reports):
    """The multiplier is the gain from base to collector, 182; the 144.7 from the source is a fifth less."""
    report = reports(1e3)
    assert paper.within(report.miller_gain, 182.0), \
        f"gain from base to collector {report.miller_gain:.4g} against the essay's 182"
    assert report.miller_gain == pytest.approx(stage.gain, rel=HAND)
    assert report.reference["control_gain"] == pytest.approx(stage.gain, rel=1e-3)

    assert paper.within(report.source_gain, 144.7)
    assert report.source_gain == pytest.approx(stage.gain * stage.rpi / (stage.rpi + 1e3), rel=HAND)
    # the source-referred figure must miss 182, or this test could not tell the two gains apart
    assert not paper.within(report.source_gain, 182.0)


@pytest.mark.parametrize("source, essay", [(10.0, 3.41), (100.0, 1.24)])
def test_miller_optimism(stage, reports, source, essay):
    report = reports(source)
    optimism = report.miller_estimate / report.bandwidth
    assert paper.within(optimism, essay), f"Miller optimism {optimism:.4g} from {source:g} ohm against {essay}"
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)
    capacitance = stage.cpi + stage.cmu * (1 + stage.gain)
    assert report.miller_estimate == pytest.approx(
        1 / (2 * math.pi * input_resistance(stage, source) * capacitance), rel=HAND)


@pytest.mark.parametrize("source, essay", [(10.0, 92.0), (100e3, 2993.0)])
def test_pole_split(stage, reports, source, essay):
    """The poles are the roots of 1 + b1 s + b2 s^2, b1 = T and b2 = Rin RL' Cpi Cmu."""
    report = reports(source)
    ratio = paper.pole_ratio(report.poles)
    assert paper.within(ratio, essay), f"pole ratio {ratio:.4g} from {source:g} ohm against {essay}"

    b1 = hand_sum(stage, source)
    b2 = input_resistance(stage, source) * stage.load * stage.cpi * stage.cmu
    root = math.sqrt(b1 ** 2 - 4 * b2)
    hand = sorted([(b1 - root) / (2 * b2), (b1 + root) / (2 * b2)])
    assert sorted(abs(pole.value) for pole in report.poles) == pytest.approx(hand, rel=1e-6)


def test_bandwidth_from_10_ohm(reports):
    report = reports(10.0)
    assert paper.within(report.bandwidth, 12.1e6), f"bandwidth {report.bandwidth:.4g} Hz against 12.1 MHz"
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)
    assert report.dominant_node == "c"


def test_load_20pF_from_10_ohm(stage, reports):
    """20 pF at the collector: 1.49 MHz solved, the time-constant sum's estimate beside it, and c dominant."""
    report = reports(10.0, 20e-12)
    assert paper.within(report.bandwidth, 1.49e6), f"bandwidth {report.bandwidth:.4g} Hz against 1.49 MHz"
    assert report.bandwidth == pytest.approx(report.reference["bandwidth"], rel=AGAINST_NGSPICE)

    estimate = report.time_constant_estimate
    assert paper.within(estimate, 1.49e6), f"time-constant estimate {estimate:.4g} Hz against 1.49 MHz"
    assert estimate == pytest.approx(1 / (2 * math.pi * hand_sum(stage, 10.0, 20e-12)), rel=HAND)
    assert report.dominant_node == "c"

    # the same sum without the output node's term must miss, or this test could not catch its loss
    assert not paper.within(1 / (2 * math.pi * hand_sum(stage, 10.0)), 1.49e6)


def test_523_against_504_khz_from_1kohm(reports):
    report = reports(1e3)
    assert paper.within(report.miller_estimate, 523e3)
    assert paper.within(report.bandwidth, 504e3)


def test_miller_estimate_against_its_own_netlist(reports, tmp_path):
    """The essay's second netlist: Cmu removed, Cpi + Cmu (1 + A) at the base, bisected by ngspice."""
    report = reports(1e3)
    text = paper.STAGE.read_text()
    assert "cpi b 0 20p\ncmu b c 2p\n" in text
    miller = text.replace("cpi b 0 20p\ncmu b c 2p\n", f"cpi b 0 {float(report.miller_capacitance)!r}\n")
    deck = tmp_path / "miller.spice"
    deck.write_text(miller)
    solved = check.reference(parse(deck).deck(series_resistance=("vs", 1e3)), "vs", "c", ["vcc", "vs"],
                             1e3, tmp_path / "run")
    assert solved["bandwidth"] == pytest.approx(report.miller_estimate, rel=AGAINST_NGSPICE)


def test_nodes_as_the_essay_reads_them(result):
    assert [(row.source, row.load, row.node) for row in result.nodes] == [
        (10.0, None, "c"), (100e3, None, "b"), (10.0, 20e-12, "c")]
    assert all(row.within for row in result.nodes)


def test_every_figure_within_1_percent(result):
    assert [row.figure.name for row in result.rows if not row.within] == []
    assert row(result, "gain_182").ngspice == pytest.approx(row(result, "gain_182").value, rel=1e-3)


@pytest.mark.parametrize("factor, expected", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_within_either_side_of_1_percent(factor, expected):
    assert paper.within(182.0 * factor, 182.0) is expected


def test_within_refuses_an_essay_figure_of_zero():
    with pytest.raises(analysis.AnalysisError):
        paper.within(1.0, 0.0)


def pole(hertz, kind="real"):
    return SimpleNamespace(value=complex(-2 * math.pi * hertz), hertz=hertz, kind=kind)


def test_pole_ratio_in_either_order():
    assert paper.pole_ratio([pole(1e6), pole(92e6)]) == pytest.approx(92.0)
    assert paper.pole_ratio([pole(92e6), pole(1e6)]) == pytest.approx(92.0)


@pytest.mark.parametrize("poles", [[pole(1e6)], [pole(1e6), pole(2e6), pole(3e6)],
                                   [pole(1e6, "complex pair"), pole(1e6, "complex pair")], []])
def test_pole_ratio_refuses_another_stage(poles):
    with pytest.raises(analysis.AnalysisError, match="two real poles"):
        paper.pole_ratio(poles)


def test_paper_command(capsys):
    assert cli.main(["paper"]) == 0
    printed = capsys.readouterr().out
    assert "all 11 figures within 1% of the essay" in printed
    assert "MISS" not in printed


def test_paper_command_misses_with_another_ro(tmp_path, capsys):
    """ro of 40 kohm gives a gain of 171.9 and moves every figure that hangs on it."""
    deck = tmp_path / "ro40k.spice"
    deck.write_text(paper.STAGE.read_text().replace("ro=80k", "ro=40k"))
    assert cli.main(["paper", "--deck", str(deck)]) == 1
    printed = capsys.readouterr().out
    assert "gain from base to collector" in printed and "MISS" in printed
    assert "figures miss the essay by more than 1%" in printed


def test_paper_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert cli.main(["paper", "--deck", str(tmp_path / "none.spice")]) == 2
    assert "intoc: error" in capsys.readouterr().err


def test_paper_command_fails_on_a_stage_without_its_collector(tmp_path, capsys):
    deck = tmp_path / "no_collector.spice"
    deck.write_text(paper.STAGE.read_text().replace(" c ", " k ").replace(" c\n", " k\n"))
    assert cli.main(["paper", "--deck", str(deck)]) == 2
    assert "output node c is not in" in capsys.readouterr().err


def test_paper_command_fails_on_a_third_pole(tmp_path, capsys):
    deck = tmp_path / "third_pole.spice"
    deck.write_text(paper.STAGE.read_text().replace(".end", "rb b bx 100\ncbx bx 0 1p\n.end"))
    assert cli.main(["paper", "--deck", str(deck)]) == 2
    assert "two real poles" in capsys.readouterr().err


def test_paper_command_json(capsys):
    assert cli.main(["paper", "--json"]) == 0
    printed = json.loads(capsys.readouterr().out)
    assert [figure["name"] for figure in printed["figures"]] == [figure.name for figure in paper.FIGURES]
    assert all(figure["within"] for figure in printed["figures"] + printed["nodes"])
    assert printed["params"] == {"ic": "1m", "vt": "25.85m", "rpi": "3.88k", "ro": "80k"}
