# ==============================================================================
# test_logic.py
# Tests of the logic bench and reset test figures
# ==============================================================================

from pathlib import Path

import pytest

from tally import MeasurementError, logic

CASES = Path(__file__).parent / "cases"
BENCH_LOG = (CASES / "logic_bench.log").read_text()
RESET_LOG = (CASES / "logic_reset.log").read_text()


# Output parsing

def test_bench_known_answer():
    assert logic.bench_failures(BENCH_LOG) == 1
    found = logic.frames(BENCH_LOG)
    assert len(found) == 5
    assert found[1] == logic.Frame(3, 200e-6, 17479, 17480, False, True)
    assert found[4].ovf and found[4].count == 65535 and found[4].pulses == 559955


def test_reset_known_answer():
    assert logic.reset_unknowns(RESET_LOG) == 3


@pytest.mark.parametrize("line", ["failures = 1", "frames = 5"])
def test_bench_missing_line_fails(line):
    with pytest.raises(MeasurementError):
        logic.bench_failures(BENCH_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("line", ["unknown_outputs = 3", "samples = 246"])
def test_reset_missing_line_fails(line):
    with pytest.raises(MeasurementError):
        logic.reset_unknowns(RESET_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [
    ("failures = 1", "failures = 1x"),
    ("failures = 1", "failures = -1"),
    ("failures = 1", "failures = 0"),
    ("frames = 5", "frames = 6"),
    ("frames = 5", "frames = 5\nframes = 5"),
    ("count=317 pulses", "count=31? pulses"),
    ("ovf=1 steady=1", "ovf=1"),
])
def test_bench_garbled_fails(old, new):
    with pytest.raises(MeasurementError):
        logic.bench_failures(BENCH_LOG.replace(old, new))


def test_bench_no_frames_fails():
    text = "failures = 0\nframes = 0\n"
    with pytest.raises(MeasurementError):
        logic.bench_failures(text)


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 3", "unknown_outputs = x"),
    ("samples = 246", "samples = 0"),
])
def test_reset_garbled_fails(old, new):
    with pytest.raises(MeasurementError):
        logic.reset_unknowns(RESET_LOG.replace(old, new))


# Runs, with stand-in simulators

def script(path, text, status):
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Build folder holding a bench and a vvp runtime that print the cases."""
    folder = tmp_path / "build"
    folder.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))

    def make(bench_status=0, reset_status=0, bench_text=BENCH_LOG):
        script(folder / logic.BENCH, bench_text, bench_status)
        (folder / logic.RESET).write_text("")
        vvp = script(tmp_path / "vvp", RESET_LOG, reset_status)
        return ["--build", str(folder), "--vvp", str(vvp)]
    return make


def test_main_figures(build, capsys):
    assert logic.main(build()) == 0
    assert capsys.readouterr().out == "failures = 1\nunknown_outputs = 3\n"


@pytest.mark.parametrize("bench_status, reset_status", [(1, 0), (0, 1), (134, 0)])
def test_main_crash_fails(build, capsys, bench_status, reset_status):
    assert logic.main(build(bench_status, reset_status)) == 1
    assert capsys.readouterr().out == ""


def test_main_early_stop_fails(build, capsys):
    # The bench stopped by its watchdog prints totals, then exits non-zero.
    text = "FAIL stopped early at 2000.000 ms with 0 frames checked\nfailures = 1\nframes = 0\n"
    assert logic.main(build(bench_status=1, bench_text=text)) == 1
    assert capsys.readouterr().out == ""


def test_main_missing_binary_fails(build, capsys):
    arguments = build()
    (Path(arguments[1]) / logic.BENCH).unlink()
    assert logic.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_main_missing_run_folder_fails(build, capsys, tmp_path, monkeypatch):
    arguments = build()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert logic.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not exist" in captured.err
