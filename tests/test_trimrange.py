# ==============================================================================
# test_trimrange.py
# Tests of the trim-range charge per count
# ==============================================================================

import numpy as np
import pytest

from conftest import pulse_corners
from tally import MeasurementError, trimrange

VDD = 1.8
LOG = "iph_na = 100\n"


def write_code(write_wrdata, name, rises):
    time, value = pulse_corners(rises, 4e-9, VDD)
    time = np.concatenate([[0.0], time, [time[-1] + 50e-9]])
    value = np.concatenate([[0.0], value, [0.0]])
    write_wrdata(name, {"time": time, "v(pulse)": value})


def steady(first, period, count=6):
    return first + period * np.arange(count)


def run(tmp_path, monkeypatch, capsys, log=LOG):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = trimrange.main([str(tmp_path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in values.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_spare_at_each_end(tmp_path, write_wrdata, monkeypatch, capsys):
    # 100 nA for 720 ns is 72 fC, for 880 ns 88 fC
    write_code(write_wrdata, "trimrange_code0.dat", steady(0.4e-6, 720e-9))
    write_code(write_wrdata, "trimrange_code31.dat", steady(0.5e-6, 880e-9))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["q0_fc"] == pytest.approx(72.0, abs=0.01)
    assert found["low_spare_pct"] == pytest.approx(10.0, abs=0.01)
    assert found["q31_fc"] == pytest.approx(88.0, abs=0.01)
    assert found["high_spare_pct"] == pytest.approx(10.0, abs=0.01)


def test_first_count_left_out(tmp_path, write_wrdata, monkeypatch, capsys):
    # A short first count from the start-up level does not enter the mean.
    rises = np.concatenate([[0.1e-6], steady(0.3e-6, 760e-9, 5)])
    write_code(write_wrdata, "trimrange_code0.dat", rises)
    write_code(write_wrdata, "trimrange_code31.dat", steady(0.5e-6, 900e-9))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["q0_fc"] == pytest.approx(76.0, abs=0.01)
    assert found["high_spare_pct"] == pytest.approx(12.5, abs=0.01)


def test_charge_from_period():
    assert trimrange.charge_per_count(steady(0, 800e-9), 100e-9) == pytest.approx(80.0)
    assert trimrange.charge_per_count(steady(0, 800e-9), 50e-9) == pytest.approx(40.0)


# ------------------------------------------------------------------------------
# Double fire, lost count and bad input
# ------------------------------------------------------------------------------

def test_double_fire_fails(tmp_path, write_wrdata, monkeypatch, capsys):
    # A second pulse 19 ns after each count's first, as a slow release gives
    first = steady(0.4e-6, 670e-9)
    rises = np.sort(np.concatenate([first, first[:-1] + 19e-9]))
    write_code(write_wrdata, "trimrange_code0.dat", rises)
    write_code(write_wrdata, "trimrange_code31.dat", steady(0.5e-6, 880e-9))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}
    with pytest.raises(MeasurementError, match="fired twice"):
        trimrange.charge_per_count(rises, 100e-9)


def test_lost_count_fails():
    rises = np.delete(steady(0, 800e-9, 7), 3)
    with pytest.raises(MeasurementError, match="missed one"):
        trimrange.charge_per_count(rises, 100e-9)


def test_too_few_rises_fail():
    with pytest.raises(MeasurementError, match="needed"):
        trimrange.charge_per_count(steady(0, 800e-9, 4), 100e-9)


def test_missing_code_file_fails(tmp_path, write_wrdata, monkeypatch, capsys):
    write_code(write_wrdata, "trimrange_code0.dat", steady(0.4e-6, 720e-9))
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


def test_garbled_code_file_fails(tmp_path, write_wrdata, monkeypatch, capsys):
    write_code(write_wrdata, "trimrange_code0.dat", steady(0.4e-6, 720e-9))
    (tmp_path / "trimrange_code31.dat").write_text(" time v(pulse)\n 0.0 0.0\n 1e-9 x\n")
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert found == {}


@pytest.mark.parametrize("log", [None, "", "iph_na = 100\niph_na = 100\n", "iph_na = -5\n",
                                 "iph_na = many\n"])
def test_bad_current_line_fails(tmp_path, write_wrdata, monkeypatch, capsys, log):
    write_code(write_wrdata, "trimrange_code0.dat", steady(0.4e-6, 720e-9))
    write_code(write_wrdata, "trimrange_code31.dat", steady(0.5e-6, 880e-9))
    status, found = run(tmp_path, monkeypatch, capsys, log=log)
    assert status == 1
    assert found == {}
