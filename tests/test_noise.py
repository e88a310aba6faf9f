# ==============================================================================
# test_noise.py
# Tests of the frame noise estimate
# ==============================================================================

import math

import numpy as np
import pytest

from tally import noise

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
CAP = 364e-15
CHARGE = 80e-15
CURRENT = 100e-9
FRAME = 7.8125e-3
TEMP_K = 300.15


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def test_ktc_known_answer():
    result = noise.estimate(CAP, CHARGE, CURRENT, FRAME, TEMP_K)
    assert result["ktc_electrons"] == pytest.approx(242.4, abs=0.1)
    assert result["resets"] == pytest.approx(9766, abs=0.5)
    assert result["shot_electrons"] == pytest.approx(69830, abs=5)
    assert result["ratio_ktc"] == pytest.approx(0.3431, abs=5e-4)
    assert result["ratio"] == pytest.approx(result["ratio_ktc"])
    # kTC over the frame reduces to sqrt(k T C / (Q q))
    closed = math.sqrt(BOLTZMANN * TEMP_K * CAP / (CHARGE * ELECTRON))
    assert result["ratio_ktc"] == pytest.approx(closed, rel=1e-12)


def test_parts_add_in_power():
    result = noise.estimate(CAP, CHARGE, CURRENT, FRAME, TEMP_K,
                            detector_v=200e-6, input_c=2e-15)
    assert result["ratio_detector"] == pytest.approx(
        CAP * 200e-6 / math.sqrt(CHARGE * ELECTRON), rel=1e-12)
    assert result["ratio_input"] == pytest.approx(
        2e-15 / math.sqrt(ELECTRON * CURRENT * FRAME), rel=1e-12)
    parts = [result[name] for name in ("ratio_ktc", "ratio_detector", "ratio_input")]
    assert result["ratio"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)))


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def test_frame_window_below_first_lobe():
    frequency = np.linspace(0.01, 0.1, 50)
    sigma = noise.frame_charge(frequency, np.full(50, 1e-12), FRAME)
    assert sigma ** 2 == pytest.approx((1e-12 * FRAME) ** 2 * 0.09, rel=1e-4)


def test_frame_window_at_half_lobe():
    # At f = 1 / (2 T) the window is T * sin(pi / 2) / (pi / 2)
    frequency = np.linspace(63.9, 64.1, 41)
    sigma = noise.frame_charge(frequency, np.full(41, 1e-12), FRAME)
    assert sigma ** 2 == pytest.approx((1e-12 * FRAME * 2 / math.pi) ** 2 * 0.2, rel=1e-3)


def test_detector_uses_gain_at_lowest_frequency():
    frequency = np.logspace(0, 6, 61)
    gain = 20.0 / (1 + frequency / 1e4)
    sigma = noise.detector_sigma(frequency, np.full(61, 1e-7), gain)
    assert sigma == pytest.approx(1e-7 * math.sqrt(1e6 - 1) / gain[0], rel=1e-9)


@pytest.mark.parametrize("frequency, message", [
    (np.logspace(0, 6, 9), "at least 10"),
    (np.logspace(6, 0, 20), "not increasing"),
    (np.r_[np.logspace(0, 3, 10), 1e3], "not increasing"),
])
def test_bad_grids(frequency, message):
    with pytest.raises(noise.MeasurementError, match=message):
        noise.frame_charge(frequency, np.ones_like(frequency), FRAME)
    with pytest.raises(noise.MeasurementError, match=message):
        noise.detector_sigma(frequency, np.ones_like(frequency), np.ones_like(frequency))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def write_run(folder, write_wrdata, skip=None):
    """Input path worth 0.1 of shot noise and a detector worth 200 uV per trip."""
    input_f = np.linspace(0.01, 0.1, 20)
    target_c = 0.1 * math.sqrt(ELECTRON * CURRENT * FRAME)
    input_density = target_c / (FRAME * math.sqrt(0.09))
    write_wrdata("noise_input.dat", {"frequency": input_f,
                                     "inoise": np.full(20, input_density)})
    det_f = np.logspace(0, 6, 61)
    gain = 25.0 / (1 + det_f / 1e5)
    density = 200e-6 * gain[0] / math.sqrt(1e6 - 1)
    write_wrdata("noise_detector.dat", {"frequency": det_f, "onoise_spectrum": np.full(61, density),
                                        "gain": gain})
    lines = {"cap_f": CAP, "charge_c": CHARGE, "current_a": CURRENT, "frame_s": FRAME}
    (folder / "noise_params.dat").write_text(
        "".join(f"{name} = {value:.6e}\n" for name, value in lines.items() if name != skip))


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_post_script(tmp_path, write_wrdata, monkeypatch, capsys):
    write_run(tmp_path, write_wrdata)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert "estimate" in captured.err
    assert list(out) == ["ratio", "ratio_ktc", "ratio_detector", "ratio_input",
                         "detector_uv", "ktc_electrons"]
    assert out["detector_uv"] == pytest.approx(200, rel=1e-4)
    assert out["ktc_electrons"] == pytest.approx(242.4, abs=0.1)
    assert out["ratio_ktc"] == pytest.approx(0.3431, abs=5e-4)
    assert out["ratio_detector"] == pytest.approx(0.6430, abs=5e-4)
    assert out["ratio_input"] == pytest.approx(0.1, rel=1e-3)
    assert out["ratio"] == pytest.approx(math.sqrt(0.3431 ** 2 + 0.6430 ** 2 + 0.1 ** 2), abs=1e-3)


@pytest.mark.parametrize("case", ["missing frame_s", "no temperature", "extra column",
                                  "short grid", "garbled params"])
def test_post_script_failures(tmp_path, write_wrdata, monkeypatch, capsys, case):
    write_run(tmp_path, write_wrdata, skip="frame_s" if case == "missing frame_s" else None)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if case == "no temperature":
        monkeypatch.delenv("SIGNOFF_TEMP")
    if case == "extra column":
        write_wrdata("noise_input.dat", {"frequency": np.logspace(0, 3, 20),
                                         "a": np.ones(20), "b": np.ones(20)})
    if case == "short grid":
        write_wrdata("noise_detector.dat", {"frequency": np.logspace(0, 3, 5),
                                            "out": np.ones(5), "gain": np.ones(5)})
    if case == "garbled params":
        with (tmp_path / "noise_params.dat").open("a") as stream:
            stream.write("cap_f: 364f\n")
    assert noise.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")
