"""One ngspice process for an analysis, driven a step at a time."""

import subprocess

import pytest

from intoc import ngspice, stage
from stagetools import STAGES

LOW_PASS = "* RC low-pass\nvin in 0 dc 0\nr1 in out 1k\nc1 out 0 1n\n"


def test_one_ngspice_start_for_an_analysis(monkeypatch):
    """Listing, operating point and AC bisection of a kit stage in one process."""
    starts = []
    popen = subprocess.Popen

    def counted(arguments, **options):
        starts.append(arguments)
        return popen(arguments, **options)

    def refused(*arguments, **options):
        raise AssertionError(f"a second ngspice run: {arguments}")

    monkeypatch.setattr(ngspice.subprocess, "Popen", counted)
    monkeypatch.setattr(ngspice.subprocess, "run", refused)
    report = stage.analyse_stage(STAGES / "lesson_none.spice", "vin", "out", control="g")
    assert len(starts) == 1 and starts[0][1] == "-p"
    assert report.reference["bandwidth"] == pytest.approx(report.bandwidth, rel=1e-3)


def test_long_step_does_not_block(tmp_path):
    """More output and input than a pipe holds, in one step."""
    with ngspice.Session(LOW_PASS, tmp_path) as session:
        output = session.run(*[f"echo line{index:05d} {'x' * 60}" for index in range(3000)])
        printed = [line.split()[0] for line in output.splitlines() if line.startswith("line")]
        assert printed == [f"line{index:05d}" for index in range(3000)]
        assert session.run("echo again").splitlines()[-1] == "again"


def test_process_that_stops_before_the_step_ends(tmp_path):
    with ngspice.Session(LOW_PASS, tmp_path) as session:
        output, problem = session.attempt("op", "quit")
    assert "stopped" in problem
    assert (tmp_path / "ngspice.out").read_text()


def test_error_line_quotes_the_reason_below_it():
    output = ("Error on line 770 or its substitute:\n"
              "  m.xm1.msky130_fd_pr__nfet_01v8 out g 0 0 nshort_model l=0.15 w=0.25\n"
              "could not find a valid modelname\n"
              "    Simulation interrupted due to error!\n")
    problem = ngspice.failure(output, "here")
    assert "could not find a valid modelname" in problem
    assert "m.xm1.msky130_fd_pr__nfet_01v8" in problem
    assert "nshort_model" not in problem


def test_echoed_commands_are_not_failures():
    assert ngspice.failure("ngspice 4 -> let nan_count = 0\nngspice 5 -> print error_bound\n", "here") is None


def test_indented_reason_is_quoted():
    """ngspice indents some reasons under the card, as for a resistor whose model it does not know."""
    output = ("Error on line 3 or its substitute:\n"
              "  r1 in out rpoly\n"
              "  unknown parameter (rpoly) \n"
              "    Simulation interrupted due to error!\n")
    assert ngspice.failure(output) == ("ngspice: Error on line 3 or its substitute: "
                                       "unknown parameter (rpoly) (at r1)")


def test_card_without_reason():
    output = "Error on line 3 or its substitute:\n  r1 in out rpoly\n    Simulation interrupted due to error!\n"
    assert ngspice.failure(output) == "ngspice: Error on line 3 or its substitute: (at r1)"


@pytest.mark.parametrize("kept", [False, True])
def test_folder_named_only_where_kept(tmp_path, kept):
    with ngspice.Session(LOW_PASS, tmp_path, kept=kept) as session:
        _, problem = session.attempt("print v(nowhere)")
    assert problem.startswith(f"ngspice in {tmp_path}: " if kept else "ngspice: ")


def test_batch_folder_named_only_where_kept(tmp_path):
    deck = LOW_PASS + ngspice.control("print v(nowhere)")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(deck, tmp_path / "scratch")
    assert str(tmp_path) not in str(caught.value)
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(deck, tmp_path / "kept", kept=True)
    assert f"ngspice in {tmp_path / 'kept'}: " in str(caught.value)


def test_kit_library_checked_before_ngspice(tmp_path, monkeypatch):
    """A kit card whose file is gone, and a spinit that is no file, each stop the run unstarted."""
    monkeypatch.setattr(ngspice.subprocess, "Popen", None)
    missing = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "nowhere.lib.spice"
    with pytest.raises(ngspice.NgspiceError, match=f"the kit library {missing} is missing or unreadable"):
        ngspice.Session(f"* kit\n.lib {missing} tt\n" + LOW_PASS, tmp_path)

    library = ngspice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    monkeypatch.setattr(ngspice, "spinit", lambda: tmp_path)
    with pytest.raises(ngspice.NgspiceError, match=f"the kit's spinit {tmp_path} is missing or unreadable"):
        ngspice.Session(f"* kit\n.lib {library} tt\n" + LOW_PASS, tmp_path / "run")
    assert not (tmp_path / "run").exists()

    ngspice.check_kit(LOW_PASS)
