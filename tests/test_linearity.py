# ==============================================================================
# test_linearity.py
# Tests of the nonlinearity fit and the linearity post script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import pulse_corners
from tally import linearity

VDD = 1.8
MAIN = np.array([2, 5, 10, 20, 50, 100, 200], dtype=float)
WIDE = np.array([1, 2, 5, 10, 20, 50, 100, 200, 500], dtype=float)


def charge_linear(nano):
    """80 fC at 2 nA, rising linearly by 2.5% at 200 nA."""
    return 80e-15 * (1 + 0.025 * (nano - 2) / 198)


def rate(nano, charge):
    return nano * 1e-9 / charge


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_linear_rise_gives_known_answer():
    result = linearity.nonlinearity_pct(MAIN * 1e-9, rate(MAIN, charge_linear(MAIN)))
    assert result == pytest.approx(1.47, abs=0.01)


def test_square_root_rise_gives_known_answer():
    # The rise above 2 nA goes as the square root of the current above 2 nA.
    charge = 80e-15 * (1 + 0.03 * np.sqrt((MAIN - 2) / 198))
    result = linearity.nonlinearity_pct(MAIN * 1e-9, rate(MAIN, charge))
    assert result == pytest.approx(1.24, abs=0.01)


def test_constant_charge_and_offset_line_are_linear():
    current = MAIN * 1e-9
    assert linearity.nonlinearity_pct(current, current / 80e-15) == pytest.approx(0, abs=1e-9)
    slope, intercept = linearity.fit_rate(current, 1.25e13 * current + 300.0)
    assert slope == pytest.approx(1.25e13)
    assert intercept == pytest.approx(300.0)


def test_fit_is_weighted_by_inverse_square_rate():
    current = MAIN * 1e-9
    measured = 1.25e13 * current
    measured[-1] *= 1.02
    slope, intercept = linearity.fit_rate(current, measured)
    weight = 1 / measured
    design = np.column_stack([current, np.ones_like(current)]) * weight[:, None]
    expected = np.linalg.lstsq(design, measured * weight, rcond=None)[0]
    assert (slope, intercept) == pytest.approx(tuple(expected), rel=1e-9)
    plain = np.polyfit(current, measured, 1)
    assert slope != pytest.approx(plain[0], rel=1e-3)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def write_point(write_wrdata, nano, charge, name=None, periods=5):
    """A PULSE run whose first two edges are off the steady period."""
    period = charge / (nano * 1e-9)
    rises = np.r_[0.9, 1.4, np.arange(2, 3 + periods)] * period
    time, value = pulse_corners(rises, 4e-9, VDD)
    time = np.r_[0.0, time, rises[-1] + period / 2]
    value = np.r_[0.0, value, 0.0]
    return write_wrdata(name or f"linearity_{int(nano)}n.dat",
                        {"time": time, "v(pulse)": value})


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_post_script_wide_set(tmp_path, write_wrdata, vdd, capsys):
    for nano in WIDE:
        write_point(write_wrdata, nano, charge_linear(nano))
    assert linearity.main([str(tmp_path)]) == 0
    out = figures(capsys.readouterr().out)
    assert out["nl_pct"] == pytest.approx(1.47, abs=0.01)
    expected_wide = linearity.nonlinearity_pct(WIDE * 1e-9, rate(WIDE, charge_linear(WIDE)))
    assert out["nl_wide_pct"] == pytest.approx(expected_wide, rel=1e-4)
    assert out["nl_wide_pct"] > out["nl_pct"] + 1
    assert out["q_2n_fc"] == pytest.approx(80.0, rel=1e-5)
    assert out["q_200n_fc"] == pytest.approx(82.0, rel=1e-5)
    assert out["q_500n_fc"] == pytest.approx(1e15 * charge_linear(500), rel=1e-5)
    assert out["q_rise_pct"] == pytest.approx(2.5, abs=1e-3)


def test_post_script_from_signoff_dir(tmp_path, write_wrdata, vdd, capsys, monkeypatch):
    for nano in MAIN:
        write_point(write_wrdata, nano, 80e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert "nl_wide_pct" not in out
    assert "nl_wide_pct" in captured.err and "1 nA" in captured.err
    assert out["nl_pct"] == pytest.approx(0, abs=1e-3)
    assert len(out) == 7 + 2


@pytest.mark.parametrize("case", ["missing 5n", "bad tag", "leading zero", "short run", "no vdd"])
def test_post_script_failures(tmp_path, write_wrdata, vdd, capsys, monkeypatch, case):
    for nano in MAIN:
        if case == "missing 5n" and nano == 5:
            continue
        write_point(write_wrdata, nano, 80e-15,
                    periods=3 if case == "short run" and nano == 50 else 5)
    if case == "bad tag":
        write_point(write_wrdata, 2, 80e-15, name="linearity_2u.dat")
    if case == "leading zero":
        write_point(write_wrdata, 2, 80e-15, name="linearity_02n.dat")
    if case == "no vdd":
        monkeypatch.delenv("SIGNOFF_VDD")
    assert linearity.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")


def test_module_entry_point(tmp_path, write_wrdata):
    for nano in MAIN:
        write_point(write_wrdata, nano, 80e-15)
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "tally.linearity", str(tmp_path)],
                          cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "q_2n_fc = 80\n" in done.stdout and "nl_pct = " in done.stdout
    environment.pop("SIGNOFF_VDD")
    done = subprocess.run([sys.executable, "-m", "tally.linearity", str(tmp_path)],
                          cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
