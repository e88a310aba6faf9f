# ==============================================================================
# test_edges.py
# Tests of edge, width and period measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import pulse_corners
from tally import MeasurementError, edges

VDD = 1.8


def test_pulse_train_edges_and_widths():
    rises = [10e-9, 110e-9, 230e-9]
    widths = [5e-9, 3e-9, 6e-9]
    time, value = pulse_corners(rises, widths, VDD)
    found = edges.find_edges(np.r_[0, time, 300e-9], np.r_[0, value, 0], VDD)
    assert np.allclose(found.rising, rises, rtol=0, atol=1e-15)
    assert np.allclose(found.falling, np.add(rises, widths), rtol=0, atol=1e-15)
    assert not found.ends_high
    result = edges.high_widths(found)
    assert np.allclose(result.widths, widths, rtol=0, atol=1e-15)
    assert not result.unfinished


def test_crossing_interpolated_at_middle_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    value = np.array([0.0, 0.2, 0.6, 1.0, 0.9, 0.1, 0.0]) * VDD
    found = edges.find_edges(time, value, VDD)
    assert found.rising == pytest.approx([1.75])
    assert found.falling == pytest.approx([4.5])
    shifted = edges.find_edges(time, value, VDD, low=0.1, mid=0.4, high=0.8)
    assert shifted.rising == pytest.approx([1.5])


def test_hysteresis_ignores_glitches_and_ringing():
    time = np.arange(12.0)
    value = np.array([0.0, 0.65, 0.0, 0.55, 0.45, 0.8, 0.35, 0.9, 0.4, 0.2, 0.62, 0.1]) * VDD
    found = edges.find_edges(time, value, VDD)
    # the 0.65 glitch and the 0.35 dip pass neither far level
    assert found.rising == pytest.approx([4 + 0.05 / 0.35])
    assert found.falling == pytest.approx([7 + 0.4 / 0.5])


def test_starts_high_and_ends_high():
    time = np.arange(8.0)
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 1.0]) * VDD
    found = edges.find_edges(time, value, VDD)
    assert found.rising == pytest.approx([3.5, 6.5])
    assert found.falling == pytest.approx([1.5, 5.5])
    assert found.ends_high
    with pytest.raises(MeasurementError, match="unfinished"):
        edges.high_widths(found)
    result = edges.high_widths(found, allow_unfinished=True)
    assert result.widths == pytest.approx([2.0])
    assert result.unfinished


def test_mean_period_skips_leading_edges():
    times = [0.9, 1.4, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert edges.mean_period(times, skip=2, min_periods=5) == pytest.approx(1.0)
    assert edges.mean_period(times) == pytest.approx(6.1 / 7)
    with pytest.raises(MeasurementError, match="5 whole periods"):
        edges.mean_period(times, skip=2, min_periods=6)
    with pytest.raises(MeasurementError, match="0 whole periods"):
        edges.mean_period([], min_periods=1)


def test_count_in_half_open_window():
    times = [1.0, 2.0, 3.0, 4.0]
    assert edges.count_in_window(times, 2.0, 4.0) == 2
    assert edges.count_in_window(times, 1.5, 4.0 + 1e-12) == 3
    assert edges.count_in_window(times, 0.0, 1.0) == 0
    assert edges.count_in_window(times, 4.0, 2.0) == 0


def test_min_interval_both_orders():
    assert edges.min_interval([0.0, 0.5, 3.0, 4.0]) == pytest.approx(0.5)
    assert edges.min_interval([0.0, 3.0, 4.0, 4.25]) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        edges.min_interval([1.0])


def test_bad_waveforms():
    with pytest.raises(MeasurementError, match="not increasing"):
        edges.find_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], VDD)
    with pytest.raises(MeasurementError, match="one length"):
        edges.find_edges([0.0, 1.0], [0.0], VDD)
    with pytest.raises(MeasurementError, match="vdd"):
        edges.find_edges([0.0, 1.0], [0.0, 1.0], 0.0)
