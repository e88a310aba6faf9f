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


# ------------------------------------------------------------------------------
# Residue carried into a frame
# ------------------------------------------------------------------------------
PERIOD = 0.8e-6


def steady_pulses(first, stop, period=PERIOD):
    return np.arange(first, stop, period)


def test_carry_error_steady_rate_is_zero():
    pulse = steady_pulses(0.31e-6, 100e-6)
    for start in (20e-6, 20.05e-6, 20.75e-6):
        assert frames.carry_error(pulse, (1e-6, 19e-6), (start, start + 40e-6)) == 0


def test_carry_error_counts_extra_and_missing_edges():
    base = steady_pulses(0.31e-6, 100e-6)
    window = (40e-6, 80e-6)

    # Six extra edges inside the window, as a recharged input would give
    extra = np.sort(np.concatenate([base, 50.1e-6 + 0.1e-6 * np.arange(6)]))
    assert frames.carry_error(extra, (1e-6, 39e-6), window) == 6

    # A rate that halves at the window start reads about half the edges short
    halved = np.concatenate([base[base < window[0]],
                             steady_pulses(base[base < window[0]][-1] + 2 * PERIOD,
                                           100e-6, 2 * PERIOD)])
    assert frames.carry_error(halved, (1e-6, 39e-6), window) == -25


def test_carry_error_uses_the_residue_not_the_window_length():
    pulse = steady_pulses(0.31e-6, 100e-6)
    last = pulse[pulse < 40e-6][-1]

    # A window that opens just after an edge and one that opens just before
    # the next hold the same steady count only because of the residue.
    early = frames.carry_error(pulse, (1e-6, 30e-6), (last + 1e-9, last + 1e-9 + 40.4e-6))
    late = frames.carry_error(pulse, (1e-6, 30e-6),
                              (last + PERIOD - 1e-9, last + PERIOD - 1e-9 + 40.4e-6))
    assert (early, late) == (0, 0)
    assert frames.edges.count_in_window(pulse, last + 1e-9, last + 1e-9 + 40.4e-6) == 50
    assert frames.edges.count_in_window(
        pulse, last + PERIOD - 1e-9, last + PERIOD - 1e-9 + 40.4e-6) == 51


@pytest.mark.parametrize("pulse, reference, window, message", [
    (np.array([1e-6, 2e-6]), (0, 3e-6), (4e-6, 8e-6), "2 PULSE edges"),
    (steady_pulses(10e-6, 30e-6), (10e-6, 20e-6), (5e-6, 9e-6), "no PULSE edge before"),
    (steady_pulses(0, 30e-6), (0, 10e-6), (20e-6, 20e-6), "is empty"),
])
def test_carry_error_failures(pulse, reference, window, message):
    with pytest.raises(frames.MeasurementError, match=message):
        frames.carry_error(pulse, reference, window)


def test_post_script_prints_carry_error(write_wrdata, vdd, tmp_path, capsys):
    build(write_wrdata, reference())
    arguments = [str(tmp_path), "--latency", str(LATENCY), "--frame", "2", "--k", str(K),
                 "--reference", "1"]
    assert frames.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == [f"count = {reference()[1]}", "count_error = 0"]
    assert lines[2].startswith("carry_error = ")


def test_post_script_prints_pulse_summary(write_wrdata, vdd, tmp_path, capsys):
    build(write_wrdata, reference())
    arguments = [str(tmp_path), "--latency", str(LATENCY), "--frame", "2", "--pulses"]
    assert frames.main(arguments) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["first_pulse_us"]) == pytest.approx(pulse_times()[0] * 1e6, abs=1e-3)
    assert float(lines["pulse_width_max_ns"]) == pytest.approx(4.0, abs=0.01)


def test_pulse_summary_without_pulses_fails(write_wrdata, vdd, tmp_path, capsys):
    columns = {"time": [0, 1e-6, 2e-6], "v(pulse)": [0, 0, 0], "v(clk)": [0, 0, 0],
               "v(frame)": [0, 0, 0]}
    columns.update({f"v(count{bit})": [0, 0, 0] for bit in range(16)})
    write_wrdata("channel.dat", columns)
    assert frames.main([str(tmp_path), "--latency", "3", "--frame", "1", "--k", "3",
                        "--pulses"]) != 0


@pytest.mark.parametrize("widths", [[3e-9, 6.5e-9, 4e-9], [6.5e-9, 3e-9, 4e-9]])
def test_pulse_summary_picks_the_widest(write_wrdata, vdd, tmp_path, capsys, widths):
    rises = np.array([2e-6, 3e-6, 4e-6])
    pulse = pulse_corners(rises, widths, VDD)
    grid = np.unique(np.concatenate([[0, 6e-6], pulse[0]]))
    columns = {"time": grid, "v(pulse)": sample(grid, pulse),
               "v(clk)": np.zeros(grid.size), "v(frame)": np.zeros(grid.size)}
    data = {**columns, **{f"v(count{bit})": np.zeros(grid.size) for bit in range(16)}}
    write_wrdata("channel.dat", data)
    loaded = frames.wrdata.read(tmp_path / "channel.dat", frames.COLUMNS)
    summary = frames.pulse_summary(loaded, VDD)
    assert summary == pytest.approx([2.0, 6.5], abs=1e-3)


def test_reference_window_matches_the_reference_strobe(write_wrdata, vdd, tmp_path, capsys):
    build(write_wrdata, reference())
    base = [str(tmp_path), "--latency", str(LATENCY), "--frame", "2", "--k", str(K)]
    assert frames.main(base + ["--reference", "1"]) == 0
    by_strobe = capsys.readouterr().out
    start, stop = (FRAME_EDGES[0] - 2 ** K) * CLK_S * 1e6, FRAME_EDGES[0] * CLK_S * 1e6
    assert frames.main(base + ["--reference-window", str(start), str(stop)]) == 0
    assert capsys.readouterr().out == by_strobe


def test_reference_window_in_us(write_wrdata, vdd, tmp_path, capsys):
    # Periods 10 to 17 hold 10 edges, and the window in seconds would hold none.
    build(write_wrdata, reference())
    base = [str(tmp_path), "--latency", str(LATENCY), "--frame", "2", "--k", str(K)]
    assert frames.main(base + ["--reference-window", "10", "18"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    pulse = pulse_times()
    inside = pulse[(pulse >= 10e-6) & (pulse < 18e-6)]
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    last = pulse[pulse < FRAME_EDGES[0] * CLK_S][-1]
    expected = int(np.floor((FRAME_EDGES[1] * CLK_S - last) / period))
    assert int(lines["carry_error"]) == window_pulses(FRAME_EDGES[0], FRAME_EDGES[1]) - expected


@pytest.mark.parametrize("window", [["18", "10"], ["12", "12"], ["1e3", "2e3"]])
def test_reference_window_failures(write_wrdata, vdd, tmp_path, window):
    build(write_wrdata, reference())
    arguments = [str(tmp_path), "--latency", str(LATENCY), "--frame", "2", "--k", str(K),
                 "--reference-window"] + window
    assert frames.main(arguments) != 0
