# ==============================================================================
# test_startup.py
# Tests of the start-up and overload figures
# ==============================================================================

import numpy as np
import pytest

from conftest import pulse_corners, sample, step_corners
from tally import startup

VDD = 1.8
US = 1e-6
NS = 1e-9


def edges_from(first, periods):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def build(write_wrdata, first_periods, last_periods, early_wide, late_wide,
          overload_intervals, end=140.0, last_width=None):
    """Power-up at 100 nA, an overload at 200 uA from 60 us to 80 us, then 100 nA again.

    VDD ramps to 1.8 V over 10 us, so power-up is at 9 us.
    """
    first = edges_from(12 * US, np.array(first_periods) * US)
    overload = edges_from(60.05 * US, np.array(overload_intervals) * NS)
    last = edges_from(80.5 * US, np.array(last_periods) * US)
    last = last[last < (end - 0.2) * US]
    rises = np.concatenate([first, overload, last])
    widths = np.full(rises.size, 4 * NS)
    widths[3] = early_wide * NS
    widths[first.size + overload.size + 3] = late_wide * NS
    if last_width is not None:
        widths[-1] = last_width * US

    pulse = pulse_corners(rises, widths, VDD, edge=0.2 * NS)
    supply = (np.array([0.0, 10 * US]), np.array([0.0, VDD]))
    current = step_corners([60 * US, 80 * US], [100e-9, 200e-6, 100e-9])
    grid = np.unique(np.concatenate([[0.0, end * US], pulse[0], supply[0], current[0]]))
    grid = grid[grid <= end * US]
    return write_wrdata("startup.dat", {
        "time": grid, "v(vdd)": sample(grid, supply), "v(pulse)": sample(grid, pulse),
        "iph": sample(grid, current)})


def run(path):
    return startup.measure(startup.wrdata.read(path, startup.COLUMNS))


# First stretch settles at the 4th edge (12 + 2 + 1.5 + 1 - 9 = 7.5 us), the
# 0.805 us period being within 1%; the second at its 3rd edge
# (80.5 + 0.9 + 0.81 - 80.0005 = 2.2095 us).
SLOW_FIRST = dict(first_periods=[2.0, 1.5, 1.0, 0.805] + [0.8] * 40,
                  last_periods=[0.9, 0.81] + [0.8] * 80,
                  early_wide=6.0, late_wide=5.0,
                  overload_intervals=[20] * 10 + [12] + [20] * 900 + [15] + [20] * 50)
# First settles at once (12 - 9 = 3 us), the second at its 6th edge
# (80.5 + 1.5 + 1.2 + 1.0 + 0.9 + 0.85 - 80.0005 = 5.9495 us).
SLOW_LAST = dict(first_periods=[0.8] * 50,
                 last_periods=[1.5, 1.2, 1.0, 0.9, 0.85] + [0.8] * 80,
                 early_wide=5.5, late_wide=6.5,
                 overload_intervals=[20] * 10 + [15] + [20] * 900 + [13] + [20] * 50)


def test_slow_first_segment(write_wrdata):
    result = run(build(write_wrdata, **SLOW_FIRST))
    assert result["settle_us"] == pytest.approx(7.5, abs=1e-4)
    assert result["longest_reset_ns"] == pytest.approx(6.0, abs=1e-3)
    assert result["min_period_ns"] == pytest.approx(12.0, abs=1e-3)


def test_slow_last_segment(write_wrdata):
    result = run(build(write_wrdata, **SLOW_LAST))
    assert result["settle_us"] == pytest.approx(5.9495, abs=1e-4)
    assert result["longest_reset_ns"] == pytest.approx(6.5, abs=1e-3)
    assert result["min_period_ns"] == pytest.approx(13.0, abs=1e-3)


def test_post_script(write_wrdata, tmp_path, capsys):
    build(write_wrdata, **SLOW_FIRST)
    assert startup.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "settle_us", "longest_reset_ns", "min_period_ns"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(7.5, abs=1e-4)


def test_segments_skip_dark_power_up():
    time = np.array([0, 5, 10, 20, 20.001, 30, 40, 40.001, 50]) * US
    current = np.array([0, 0, 0, 0, 100e-9, 100.5e-9, 100e-9, 3e-6, 3e-6])
    found = startup.segments(time, current, 9 * US)
    assert found == [startup.Segment(20.001 * US, 40.001 * US)]
    early = startup.segments(time, np.r_[current[:1], [100e-9] * 8], 9 * US)
    assert early == [startup.Segment(9 * US, float("inf"))]


@pytest.mark.parametrize("case, message", [
    ("few pulses", "9 rising edges"),
    ("high at end", "still high"),
    ("not settled", "not settled"),
])
def test_failures(write_wrdata, tmp_path, capsys, case, message):
    settings = dict(SLOW_FIRST)
    if case == "few pulses":
        settings["end"] = 87.5
    if case == "high at end":
        settings["last_width"] = 1.0
    if case == "not settled":
        settings["last_periods"] = [0.8] * 60 + [0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
        settings["end"] = 140.0
    build(write_wrdata, **settings)
    assert startup.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_current_column(write_wrdata, tmp_path, capsys):
    write_wrdata("startup.dat", {"time": [0, 1], "v(vdd)": [0, 1.8], "v(pulse)": [0, 0]})
    assert startup.main([str(tmp_path)]) != 0
    assert "iph" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("first.dat", "last.dat"), ("last.dat", "first.dat")])
def test_worst_over_runs(write_wrdata, tmp_path, capsys, order):
    build(write_wrdata, **SLOW_FIRST).rename(tmp_path / "first.dat")
    build(write_wrdata, **SLOW_LAST).rename(tmp_path / "last.dat")
    argv = [str(tmp_path)] + [word for name in order for word in ("--file", name)]
    assert startup.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(7.5, abs=1e-4)
    assert float(figures["longest_reset_ns"]) == pytest.approx(6.5, abs=1e-3)
    assert float(figures["min_period_ns"]) == pytest.approx(12.0, abs=1e-3)


def test_missing_second_run_fails(write_wrdata, tmp_path, capsys):
    build(write_wrdata, **SLOW_FIRST)
    assert startup.main([str(tmp_path), "--file", "startup.dat", "--file", "dark.dat"]) != 0
    assert capsys.readouterr().out == ""


def cut_after_last_rise(write_wrdata, path, after_ns):
    """The same run, ended after_ns into its last pulse."""
    data = startup.wrdata.read(path, startup.COLUMNS)
    rise = startup.edges.find_edges(data["time"], data["v(pulse)"], VDD).rising[-1]
    end = rise + after_ns * NS
    keep = data["time"] < end
    columns = {name: np.append(data[name][keep], np.interp(end, data["time"], data[name]))
               for name in startup.COLUMNS}
    columns["time"][-1] = end
    columns["v(pulse)"][-1] = VDD
    return write_wrdata("startup.dat", columns)


def test_pulse_cut_by_the_end_is_left_out(write_wrdata):
    whole = run(build(write_wrdata, **SLOW_FIRST))
    cut = run(cut_after_last_rise(write_wrdata, build(write_wrdata, **SLOW_FIRST), 2))
    assert cut["longest_reset_ns"] == pytest.approx(whole["longest_reset_ns"], abs=1e-3)
    assert cut["min_period_ns"] == pytest.approx(whole["min_period_ns"], abs=1e-3)


def test_pulse_high_past_the_stuck_limit_fails(write_wrdata):
    settings = dict(SLOW_FIRST, last_width=1.0)
    path = cut_after_last_rise(write_wrdata, build(write_wrdata, **settings), 60)
    with pytest.raises(startup.MeasurementError, match="still high"):
        run(path)
