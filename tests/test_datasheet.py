# ==============================================================================
# test_datasheet.py
# Tests of the datasheet tables, views and plots
# ==============================================================================

import shutil
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from conftest import pulse_corners, sample, step_corners
from tally import MeasurementError, datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
PROJECT = Path(__file__).parent.parent
CONFIG = "signoff/demo.toml"
RUN = "signoff run of the test tree"
MODEL_RUN = "model runs of the test tree"


@pytest.fixture
def tree(tmp_path, write_wrdata):
    """Copy of the test tree with a start-up waveform at typical."""
    root = tmp_path / "project"
    shutil.copytree(CASES, root)
    startup = root / "spec" / "startup" / "typical"
    startup.mkdir(parents=True)

    # 100 nA, 1 us of 20 uA from 10 us, back to 100 nA
    grid = np.arange(0.0, 20e-6, 2e-9)
    rises = np.concatenate([np.arange(1e-6, 10e-6, 0.8e-6),
                            np.arange(10e-6, 11e-6, 50e-9),
                            np.arange(11.2e-6, 20e-6, 0.8e-6)])
    columns = {
        "time": grid,
        "v(vdd)": sample(grid, step_corners([0.5e-6], [0.0, 1.8], edge=1e-6)),
        "v(pulse)": sample(grid, pulse_corners(rises, 5e-9, 1.8)),
        "iph": sample(grid, step_corners([10e-6, 11e-6], [100e-9, 20e-6, 100e-9])),
    }
    written = write_wrdata("startup_overload.dat", columns)
    shutil.move(written, startup / "startup_overload.dat")
    return root


def run(root, *extra, run_label=RUN, model_label=MODEL_RUN):
    arguments = ["--config", str(root / CONFIG), "--root", str(root),
                 "--values", str(root / "values.csv"), "--spec", str(root / "spec"),
                 "--model", str(root / "model"), "--run", run_label,
                 "--model-run", model_label,
                 "--rst-dir", str(root / "doc" / "generated"),
                 "--plot-dir", str(root / "doc" / "plots"), *extra]
    return datasheet.main(arguments)


def judged(root=CASES):
    config = datasheet.load_config(root / CONFIG, root)
    values = datasheet.read_values(root / "values.csv", config)
    return {row.name: datasheet.judge(row, values, datasheet.bench_view(row, config))
            for row in config.rows}


def row(low=None, high=None, name="demo"):
    return datasheet.Row(name, "", "bench.figure", low, high, "", ("typical",), {}, 0,
                         False, True)


def png_chunks(data):
    """(type, body) of each chunk of a PNG file."""
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = [], 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        chunks.append((kind, data[offset + 8:offset + 8 + length]))
        offset += 12 + length
    return chunks


# Worst point

@pytest.mark.parametrize("points", [[("a", 3.0), ("b", 7.0)], [("b", 7.0), ("a", 3.0)]])
def test_worst_of_a_max_row_is_the_highest(points):
    assert datasheet.worst(row(high=10.0), points) == ("b", 7.0)


@pytest.mark.parametrize("points", [[("a", 3.0), ("b", 7.0)], [("b", 7.0), ("a", 3.0)]])
def test_worst_of_a_min_row_is_the_lowest(points):
    assert datasheet.worst(row(low=0.0), points) == ("a", 3.0)


@pytest.mark.parametrize("points, expected", [
    ([("low", 77.0), ("high", 83.5)], ("high", 83.5)),
    ([("high", 83.5), ("low", 77.0)], ("high", 83.5)),
    ([("low", 76.5), ("high", 83.0)], ("low", 76.5)),
    ([("high", 83.0), ("low", 76.5)], ("low", 76.5)),
])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(points, expected):
    assert datasheet.worst(row(low=76.0, high=84.0), points) == expected


def test_worst_past_a_limit_beats_one_inside():
    assert datasheet.worst(row(low=76.0, high=84.0), [("in", 76.1), ("out", 84.5)]) == ("out", 84.5)


# Rows of the test tree

def test_rows_known_answer():
    results = judged()
    held = results["q_held"].corners
    assert held["typical"].worst == ("typical temp=70", 79.1)
    assert held["slow"].worst == ("slow temp=0", 83.5)
    assert held["fast"].worst == ("fast temp=70", 76.5)
    assert results["q_held"].status == "met"

    spare = results["trim_low"].corners
    assert spare["typical"].worst == ("typical sample 1", 6.0)
    assert spare["slow"].worst == ("slow sample 3", 4.5)
    assert set(spare) == {"typical", "slow"}
    assert results["trim_low"].status == "missed at slow"

    assert results["q_trimmed"].corners["typical"].worst == ("typical", 80.2)
    assert results["nonlinearity"].status == "missed at slow, not measured at fast"
    assert results["noise"].status == "stretch, missed at slow"
    assert results["photodiode_bias"].status == "met"
    for name in ("model_agreement", "logic_bench", "flow_setup", "model_trim"):
        assert results[name].status == "not measured"


def test_locked_rows_come_first():
    config = datasheet.load_config(CASES / CONFIG, CASES)
    names = [entry.name for entry in config.rows]
    assert names[:2] == ["q_trimmed", "q_held"]
    assert names[-2:] == ["photodiode_bias", "model_trim"]
    assert [entry.locked for entry in config.rows].count(True) == 8


def test_partly_measured_corner(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    path = tmp_path / "tree" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("trim_low,typical sample 2")))
    result = judged(tmp_path / "tree")["trim_low"]
    assert result.corners["typical"].measured == 2
    assert result.status == "missed at slow, partly measured at typical"
    assert datasheet.corner_cell(result.corners["typical"], "typical") == \
        "6 (sample 1), 2 of 3 points"


# Views

def test_views_of_the_test_tree():
    results = judged()
    assert results["q_trimmed"].view == "extracted"
    assert results["trim_low"].view == "extracted"
    assert results["photodiode_bias"].view == "schematic"
    assert results["model_agreement"].view == "model against extracted"
    assert results["model_trim"].view == "model"
    assert results["logic_bench"].view == "RTL"
    assert results["flow_setup"].view == "routed gates"


def test_views_of_the_project_decks():
    config = datasheet.load_config(PROJECT / "signoff" / "twilight_tally.toml", PROJECT)
    views = {entry.name: datasheet.bench_view(entry, config) for entry in config.rows}
    for name in ("photodiode_bias", "reset_overdrive", "reset_resistance", "noise"):
        assert views[name] == "schematic", name
    for name in ("q_trimmed", "trim_low", "startup", "reset_width_max", "count_corners",
                 "offset", "supply", "nonlinearity"):
        assert views[name] == "extracted", name
    assert views["model_agreement"] == "model against extracted"
    assert views["logic_bench"] == "RTL"
    assert views["flow_setup"] == "routed gates"


def test_deck_including_no_cell_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    (tmp_path / "tree" / "benches" / "levels.inc").write_text("* levels.inc: nothing\n")
    with pytest.raises(MeasurementError, match="includes no cell"):
        judged(tmp_path / "tree")


# Garbled values

@pytest.mark.parametrize("line, message", [
    ("nonlinearity,fast,abc,%,schematic", "not a number"),
    ("nonlinearity,fast,nan,%,schematic", "not finite"),
    ("nonlinearity,fast,1.2,fC,schematic", "unit"),
    ("nonlinearity,typical,1.2,%,schematic", "appears twice"),
    ("q_trimmed,slow,80.0,fC,schematic", "not a point"),
    ("q_held,typical temp=27,80.0,fC,schematic", "not a point"),
    ("unknown_row,typical,1.0,,schematic", "not a row"),
    ("nonlinearity,fast,1.2", "fields"),
])
def test_garbled_values_fail(tmp_path, line, message):
    shutil.copytree(CASES, tmp_path / "tree")
    path = tmp_path / "tree" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        judged(tmp_path / "tree")


def test_values_header_must_match(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    path = tmp_path / "tree" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,point,value"))
    with pytest.raises(MeasurementError, match="header"):
        judged(tmp_path / "tree")


def test_where_numbers_compare_as_numbers(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    path = tmp_path / "tree" / "values.csv"
    path.write_text(path.read_text().replace("typical temp=70,", "typical temp=70.0,"))
    assert judged(tmp_path / "tree")["q_held"].corners["typical"].worst == ("typical temp=70", 79.1)


# Text

def test_limit_and_number_text():
    rows = {entry.name: entry for entry in datasheet.load_config(CASES / CONFIG, CASES).rows}
    assert datasheet.limit_text(rows["q_held"]) == "76 to 84 fC"
    assert datasheet.limit_text(rows["trim_low"]) == "at least 5%"
    assert datasheet.limit_text(rows["noise"]) == "at most 0.5"
    assert datasheet.number(80.178) == "80.18"
    assert datasheet.number(24.8966) == "24.90"
    assert datasheet.number(-0.3017) == "-0.3017"
    assert datasheet.number(304.0) == "304"
    assert datasheet.pretty_point("slow temp=0 vdd=1.85", "slow") == "0 C, 1.85 V"
    assert datasheet.pretty_point("fast sample 7", "fast") == "sample 7"


def test_escape_keeps_rst_plain():
    assert datasheet.escape("a *b* `c` d_ e|f") == "a \\*b\\* \\`c\\` d\\_ e\\|f"
    assert datasheet.escape("V_GS") == "V_GS"


# Bench folders

def test_transistor_points_known_answer():
    current, charge = datasheet.transistor_points(CASES / "spec", "slow")
    assert list(current) == [1, 2, 5, 10, 20, 50, 100, 200, 500]
    assert charge[0] == 71.0 and charge[6] == 81.5 and charge[-1] == 95.0


def test_transistor_point_missing_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    path = tmp_path / "tree" / "spec" / "linearity" / "fast" / "command.log"
    path.write_text(path.read_text().replace("q_5n_fc = 77.4\n", ""))
    with pytest.raises(MeasurementError, match="no q_5n_fc line"):
        datasheet.transistor_points(tmp_path / "tree" / "spec", "fast")


def test_trim_codes_known_answer():
    config = datasheet.load_config(CASES / CONFIG, CASES)
    points = datasheet.trim_points(CASES / "spec", config)
    assert [(corner, where) for corner, where, _ in points] == [
        ("typical", "typical"), ("typical", "typical temp=0"), ("typical", "typical temp=70"),
        ("slow", "slow temp=0"), ("slow", "slow temp=70"),
        ("fast", "fast temp=0"), ("fast", "fast temp=70")]
    assert [code for _, _, code in points] == [12, 12, 12, 8, 8, 19, 19]


@pytest.mark.parametrize("text, message", [
    ("code = 12.5\n", "not a whole number"),
    ("code = 40\n", "outside the trim codes"),
    ("code = twelve\n", "not a number"),
    ("code = 12\ncode = 13\n", "printed twice"),
    ("q_fc = 80.0\n", "no code line"),
])
def test_garbled_trim_code_fails(tmp_path, text, message):
    shutil.copytree(CASES, tmp_path / "tree")
    (tmp_path / "tree" / "spec" / "trim" / "slow_temp_70" / "command.log").write_text(text)
    config = datasheet.load_config(tmp_path / "tree" / CONFIG, tmp_path / "tree")
    with pytest.raises(MeasurementError, match=message):
        datasheet.trim_points(tmp_path / "tree" / "spec", config)


def test_model_figures_known_answer():
    model = datasheet.model_corners(CASES / "model", ["typical", "slow", "fast"])
    assert model["slow"].figures["error_pct"] == 0.61
    assert model["slow"].figures["code"] == 8 and model["slow"].figures["trim_code"] == 9
    assert list(model["fast"].current) == [1, 10, 100, 1000]
    assert model["fast"].charge[-1] == 88.0
    samples = datasheet.model_samples(CASES / "model", ["typical", "slow", "fast"])
    assert [(number, figures["code"], figures["trim_code"]) for _, number, figures in samples] \
        == [(1, 15, 14), (2, 9, 10), (3, 12, 12)]


def test_model_table_columns():
    model = datasheet.model_corners(CASES / "model", ["typical", "slow", "fast"])
    samples = datasheet.model_samples(CASES / "model", ["typical", "slow", "fast"])
    text = datasheet.model_rst(model, samples, MODEL_RUN)
    assert "   * - slow\n     - 82.00\n     - 81.50\n     - +0.61\n     - 8\n     - 9\n" in text
    assert "   * - typical 2\n     - 9\n     - 10\n     - +1.16\n" in text
    assert text.count(MODEL_RUN) >= 4


def test_sample_gap_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "tree")
    folder = tmp_path / "tree" / "model" / "mismatch" / "spec" / "model"
    (folder / "typical_sample_2").rename(folder / "typical_sample_4")
    with pytest.raises(MeasurementError, match=r"\[1, 3, 4\]"):
        datasheet.model_samples(tmp_path / "tree" / "model", ["typical"])


@pytest.mark.parametrize("text, message", [
    ("current,q_fc\n1,72\n10,77\n", "header"),
    ("current_na,q_fc\n1,72\n", "at least 2"),
    ("current_na,q_fc\n10,72\n1,77\n", "rising order"),
    ("current_na,q_fc\n1,72\n10,-77\n", "not positive"),
    ("current_na,q_fc\n1,72\n10,x\n", "garbled"),
])
def test_garbled_model_curve_fails(tmp_path, text, message):
    path = tmp_path / "model_curve.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_curve(path)


# Waveforms

def test_pulse_rate_known_answer():
    time = np.arange(0.0, 10e-6, 1e-9)
    rises = np.arange(0.5e-6, 9.5e-6, 0.8e-6)
    pulse = sample(time, pulse_corners(rises, 5e-9, 1.8))
    when, rate = datasheet.pulse_rate(time, pulse, 1.8)
    assert when.size == rises.size - 1
    np.testing.assert_allclose(rate, 1.25e6, rtol=1e-3)


def test_envelope_keeps_a_short_spike():
    time = np.linspace(0.0, 1.0, 100001)
    value = np.zeros_like(time)
    value[50000] = 3.0
    centre, lowest, highest = datasheet.envelope(time, value, bins=100)
    assert centre.size == 100
    assert highest.max() == 3.0 and lowest.min() == 0.0


# Whole run

def test_generator_writes_every_output(tree, capsys):
    assert run(tree) == 0
    errors = capsys.readouterr().err
    for name in ("model_agreement", "logic_bench", "flow_setup", "model_trim"):
        assert f"note: {name} (" in errors
    assert "nonlinearity (linearity.nl_pct): missed at slow, not measured at fast" in errors

    generated = tree / "doc" / "generated"
    for name in ("rows", "corners", "model", "charge_per_count", "trim_codes", "startup"):
        text = (generated / f"{name}.rst").read_text()
        assert text.startswith(".. Generated by tally/datasheet.py (make datasheet). Do not edit.")
    rows = (generated / "rows.rst").read_text()
    assert RUN in rows
    assert "79.10 (70 C)" in rows and "83.50 (0 C)" in rows and "76.50 (70 C)" in rows
    assert "4.500 (sample 3)" in rows
    assert ".. figure:: plots/startup.png" in (generated / "startup.rst").read_text()

    for name in ("charge_per_count", "trim_codes", "startup"):
        data = (tree / "doc" / "plots" / f"{name}.png").read_bytes()
        assert len(data) < 60_000, name
        chunks = png_chunks(data)
        width, height = struct.unpack(">II", chunks[0][1][:8])
        assert (width, height) == (600, 400)
        texts = [body for kind, body in chunks if kind in (b"tEXt", b"zTXt", b"iTXt")]
        assert any(b"Generated by tally/datasheet.py" in body for body in texts)
        assert zlib.crc32(data)


def test_generator_output_is_reproducible(tree):
    assert run(tree) == 0
    first = {path.name: path.read_bytes() for path in (tree / "doc").rglob("*.*")}
    assert run(tree) == 0
    second = {path.name: path.read_bytes() for path in (tree / "doc").rglob("*.*")}
    assert first == second


@pytest.mark.parametrize("remove", [
    "values.csv",
    "spec/linearity/slow/command.log",
    "spec/trim/fast_temp_0/command.log",
    "spec/startup/typical/startup_overload.dat",
    "model/corners/spec/model/fast/model_curve.csv",
    "model/corners/spec/model/typical/command.log",
    "model/mismatch",
])
def test_missing_input_fails_and_writes_nothing(tree, capsys, remove):
    target = tree / remove
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    assert run(tree) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tree / "doc").exists()


def test_garbled_startup_file_fails(tree, capsys):
    path = tree / "spec" / "startup" / "typical" / "startup_overload.dat"
    lines = path.read_text().splitlines(True)
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    assert run(tree) == 1
    assert "non-numeric" in capsys.readouterr().err


def test_model_figure_missing_fails(tree, capsys):
    path = tree / "model" / "corners" / "spec" / "model" / "slow" / "command.log"
    path.write_text(path.read_text().replace("trim_code = 9\n", ""))
    assert run(tree) == 1
    assert "no trim_code line" in capsys.readouterr().err


def test_empty_run_label_is_refused(tree):
    with pytest.raises(SystemExit) as stopped:
        run(tree, run_label=" ")
    assert stopped.value.code == 2
