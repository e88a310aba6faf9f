# ==============================================================================
# test_frames.py
# Tests of the whole-channel frame check
# ==============================================================================

import numpy as np
import pytest

from conftest import pulse_corners, sample, step_corners
from tally import frames

VDD = 1.8
CLK_S = 1e-6
K = 3
LATENCY = 3
FRAME_EDGES = [10, 18, 26, 34]
PULSES_PER_CLK = [1, 0, 2, 1, 0, 0, 3, 0, 1, 2, 1, 2, 0, 1, 1, 3, 2, 0, 2, 1,
                  2, 0, 1, 1, 1, 3, 1, 1, 0, 2, 1, 0, 1, 2, 1, 1, 0, 2, 1, 0]


def pulse_times():
    """PULSE rising edges spread unevenly over the CLK periods."""
    times = []
    for period, count in enumerate(PULSES_PER_CLK):
        times += [(period + 0.137 + 0.25 * n) * CLK_S for n in range(count)]
    return np.array(times)


def window_pulses(first, last):
    return sum(PULSES_PER_CLK[first:last])


def build(write_wrdata, counts, strobes=FRAME_EDGES, end=40.0):
    """Channel run with FRAME raised LATENCY CLK edges after each frame edge."""
    clk = pulse_corners(np.arange(0, 41) * CLK_S, CLK_S / 2, VDD)
    launch = (np.array(strobes) + LATENCY) * CLK_S + 5e-9
    frame = pulse_corners(launch, CLK_S, VDD)
    pulse = pulse_corners(pulse_times(), 4e-9, VDD)

    # COUNT moves a fifth into each strobe, so a read at its rise sees the old value
    changes = launch + 0.2 * CLK_S
    bits = []
    for bit in range(16):
        levels = [0.0] + [VDD * ((count >> bit) & 1) for count in counts]
        bits.append(step_corners(changes, levels))

    grid = np.unique(np.concatenate([[-0.2e-6, end * CLK_S], clk[0], frame[0], pulse[0]]
                                    + [time for time, _ in bits]))
    grid = grid[grid <= end * CLK_S]
    columns = {"time": grid, "v(pulse)": sample(grid, pulse), "v(clk)": sample(grid, clk),
               "v(frame)": sample(grid, frame)}
    for bit, corners in enumerate(bits):
        columns[f"v(count{bit})"] = sample(grid, corners)
    return write_wrdata("channel.dat", columns)


def reference():
    edges = [FRAME_EDGES[0] - 2 ** K] + FRAME_EDGES
    return [window_pulses(first, last) for first, last in zip(edges[:-1], edges[1:])]


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_reference_windows_differ_from_shifted_ones():
    assert reference() == [9, 10, 11, 8]
    edges = [FRAME_EDGES[0] - 2 ** K] + FRAME_EDGES
    for shift in (-1, 1):
        shifted = [window_pulses(first + shift, last + shift)
                   for first, last in zip(edges[:-1], edges[1:])]
        assert all(a != b for a, b in zip(shifted[:3], reference()[:3]))


def test_strobe_windows_and_errors(write_wrdata, vdd, tmp_path):
    expected = reference()
    counts = [expected[0], expected[1] + 1, expected[2] + 40000, expected[3] - 1]
    data = frames.wrdata.read(build(write_wrdata, counts), frames.COLUMNS)
    for strobe, count in enumerate(counts, start=1):
        result = frames.check_strobe(data, VDD, LATENCY, strobe, k=K)
        assert result.count == count
        assert result.pulses == expected[strobe - 1]
        assert result.start == pytest.approx(
            ([FRAME_EDGES[0] - 2 ** K] + FRAME_EDGES)[strobe - 1] * CLK_S, abs=1e-12)
    assert frames.check_strobe(data, VDD, LATENCY, 2).error == 1
    assert frames.check_strobe(data, VDD, LATENCY, 4).error == -1
    assert frames.check_strobe(data, VDD, LATENCY, 3).error == 40000
    assert frames.check_strobe(data, VDD, LATENCY - 1, 2).pulses == 11
    assert frames.check_strobe(data, VDD, LATENCY + 1, 2).pulses == 12


def test_post_script(write_wrdata, vdd, tmp_path, capsys):
    expected = reference()
    build(write_wrdata, [expected[0], expected[1] + 1, expected[2], expected[3]])
    arguments = [str(tmp_path), "--file", "channel.dat", "--latency", str(LATENCY)]
    assert frames.main(arguments + ["--frame", "2"]) == 0
    assert capsys.readouterr().out == f"count = {expected[1] + 1}\ncount_error = 1\n"
    assert frames.main(arguments + ["--frame", "1", "--k", str(K)]) == 0
    assert capsys.readouterr().out == f"count = {expected[0]}\ncount_error = 0\n"


@pytest.mark.parametrize("extra", [
    ["--frame", "5"],
    ["--frame", "1"],
    ["--frame", "1", "--k", "4"],
    ["--frame", "0"],
])
def test_post_script_failures(write_wrdata, vdd, tmp_path, capsys, extra):
    build(write_wrdata, reference())
    arguments = [str(tmp_path), "--latency", str(LATENCY)] + extra
    assert frames.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")


def test_strobe_without_settled_count_is_not_counted(write_wrdata, vdd, tmp_path):
    build(write_wrdata, reference(), end=FRAME_EDGES[-1] + LATENCY + 0.5)
    data = frames.wrdata.read(tmp_path / "channel.dat", frames.COLUMNS)
    assert frames.check_strobe(data, VDD, LATENCY, 3).pulses == reference()[2]
    with pytest.raises(frames.MeasurementError, match="3 FRAME strobes with COUNT settled"):
        frames.check_strobe(data, VDD, LATENCY, 4)


def test_unfinished_strobe_with_settled_count(write_wrdata, vdd, tmp_path):
    build(write_wrdata, reference(), end=FRAME_EDGES[-1] + LATENCY + 1.5)
    data = frames.wrdata.read(tmp_path / "channel.dat", frames.COLUMNS)
    result = frames.check_strobe(data, VDD, LATENCY, 4)
    assert (result.count, result.pulses) == (reference()[3], reference()[3])


def test_missing_count_bits(write_wrdata, vdd, tmp_path, capsys):
    write_wrdata("channel.dat", {"time": [0, 1], "v(pulse)": [0, 0], "v(clk)": [0, 0],
                                 "v(frame)": [0, 0]})
    assert frames.main([str(tmp_path), "--latency", "3", "--frame", "2"]) != 0
    assert "v(count0)" in capsys.readouterr().err
