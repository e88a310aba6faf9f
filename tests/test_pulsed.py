# ==============================================================================
# test_pulsed.py
# Tests of the LED frame counts
# ==============================================================================

import numpy as np
import pytest

from conftest import pulse_corners
from tally import MeasurementError, pulsed

VDD = 1.8
FRAME_US = 244.140625
START_US = 20.0
SETUP_TEXT = ("ambient_na = 2\nled_na = 200\nled_start_us = 20\n"
              f"frame_us = {FRAME_US}\n")


def setup():
    return pulsed.read_setup(SETUP_TEXT)


def run_folder(tmp_path, write_wrdata, rises, log=SETUP_TEXT, end_us=None):
    time, value = pulse_corners(rises, 4e-9, VDD)
    end = (START_US + 2 * FRAME_US + 1) * 1e-6 if end_us is None else end_us * 1e-6
    time = np.concatenate([[0.0], time, [end]])
    value = np.concatenate([[0.0], value, [0.0]])
    write_wrdata("pulsed.dat", {"time": time, "v(pulse)": value})
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def figures_of(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = pulsed.main([str(folder)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def edges_in(start_us, stop_us, count):
    """count PULSE rises spread evenly inside a window."""
    step = (stop_us - start_us) / count
    return (start_us + step * (np.arange(count) + 0.5)) * 1e-6


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_counts_against_photocharge(tmp_path, write_wrdata, monkeypatch, capsys):
    rises = np.concatenate([edges_in(0, START_US, 1),
                            edges_in(START_US, START_US + FRAME_US, 560),
                            edges_in(START_US + FRAME_US, START_US + 2 * FRAME_US, 50)])
    status, found = figures_of(run_folder(tmp_path, write_wrdata, rises), monkeypatch, capsys)
    assert status == 0
    assert found["led_count"] == 560
    assert found["led_expected"] == pytest.approx(610.35, abs=0.01)
    assert found["led_error_pct"] == pytest.approx(100 * (560 - 610.35) / 610.35, abs=0.01)
    assert found["after_count"] == 50
    assert found["after_expected"] == pytest.approx(6.10, abs=0.01)
    assert found["after_error_counts"] == pytest.approx(43.90, abs=0.01)


def test_twice_the_rate_reads_twice_the_count():
    start, frame = START_US * 1e-6, FRAME_US * 1e-6
    rises = np.concatenate([start + frame * (np.arange(1221) + 0.5) / 1221,
                            start + frame + frame * (np.arange(12) + 0.5) / 12])
    found = dict(pulsed.frame_figures(rises, setup(), start + 2 * frame + 1e-6))
    assert found["led_error_pct"] == pytest.approx(100.04, abs=0.01)
    assert found["after_error_counts"] == pytest.approx(5.90, abs=0.01)


def test_edge_on_the_frame_boundary_belongs_to_the_later_frame():
    start, frame = START_US * 1e-6, FRAME_US * 1e-6
    found = dict(pulsed.frame_figures(np.array([start, start + frame]), setup(),
                                      start + 2 * frame))
    assert found["led_count"] == 1
    assert found["after_count"] == 1


def test_frames_are_not_swapped():
    start, frame = START_US * 1e-6, FRAME_US * 1e-6
    rises = np.concatenate([start + frame * (np.arange(3) + 0.5) / 3,
                            start + frame + frame * (np.arange(7) + 0.5) / 7])
    found = dict(pulsed.frame_figures(rises, setup(), start + 2 * frame))
    assert (found["led_count"], found["after_count"]) == (3, 7)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path, write_wrdata, monkeypatch, capsys):
    folder = run_folder(tmp_path, write_wrdata, edges_in(START_US, START_US + 10, 5), log=None)
    status, found = figures_of(folder, monkeypatch, capsys)
    assert status == 1 and found == {}


def test_run_that_ends_early_fails(tmp_path, write_wrdata, monkeypatch, capsys):
    folder = run_folder(tmp_path, write_wrdata, edges_in(START_US, START_US + 10, 5),
                        end_us=START_US + FRAME_US + 10)
    status, found = figures_of(folder, monkeypatch, capsys)
    assert status == 1 and found == {}


@pytest.mark.parametrize("text", [
    SETUP_TEXT.replace("led_na = 200\n", ""),
    SETUP_TEXT + "led_na = 20\n",
    SETUP_TEXT.replace("led_na = 200", "led_na = 2OO"),
    SETUP_TEXT.replace("frame_us = 244.140625", "frame_us = 0"),
    SETUP_TEXT.replace("ambient_na = 2", "ambient_na = -2"),
])
def test_garbled_setup_fails(text):
    with pytest.raises(MeasurementError):
        pulsed.read_setup(text)


def test_no_led_current_fails():
    text = SETUP_TEXT.replace("led_na = 200", "led_na = 0")
    with pytest.raises(MeasurementError):
        pulsed.frame_figures(np.array([]), pulsed.read_setup(text), 1.0)
