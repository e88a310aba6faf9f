# ==============================================================================
# test_blocks.py
# Block-run measurements and model parameters
# ==============================================================================

import numpy as np
import pytest

from tally import MeasurementError, blocks, model

VDD = 1.8


def ramp(c, current, start=0.76, tstop=200e-9, points=4001):
    time = np.linspace(0.0, tstop, points)
    return time, start - current * time / c


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def test_ramp_capacitance_known():
    # 300 fF ramped by 500 nA
    time, value = ramp(300e-15, 500e-9)
    assert blocks.ramp_capacitance(time, value, 500e-9) == pytest.approx(300e-15, rel=1e-4)


def test_ramp_capacitance_scales():
    # Twice the capacitance reads twice, and the current given scales it
    time, value = ramp(600e-15, 500e-9, tstop=400e-9)
    assert blocks.ramp_capacitance(time, value, 500e-9) == pytest.approx(600e-15, rel=1e-4)
    assert blocks.ramp_capacitance(time, value, 250e-9) == pytest.approx(300e-15, rel=1e-4)


def test_ramp_capacitance_rising_fails():
    time, value = ramp(300e-15, -500e-9, start=0.5)
    with pytest.raises(MeasurementError):
        blocks.ramp_capacitance(time, value, 500e-9)


def test_ramp_capacitance_short_run_fails():
    # The run ends before the lower level
    time, value = ramp(300e-15, 500e-9, tstop=50e-9)
    with pytest.raises(MeasurementError):
        blocks.ramp_capacitance(time, value, 500e-9)


def test_crossing_after():
    time = np.linspace(0, 4, 401)
    value = np.cos(np.pi * time)
    assert blocks.crossing_time(time, value, 0.0) == pytest.approx(0.5, abs=1e-3)
    assert blocks.crossing_time(time, value, 0.0, after=1.0) == pytest.approx(2.5, abs=1e-3)


# ------------------------------------------------------------------------------
# Detector and one-shot
# ------------------------------------------------------------------------------

def one_reset(t_trig=100e-9, delay=2e-9, width=4e-9, slope=1e6, v_start=0.752, release=1e-9,
              step=0.0):
    """INT ramps, trig falls at t_trig, PULSE follows, INT restarts at v_start.

    Trig rises again release after PULSE rises. INT holds VRST until then and
    falls by step when it does, as when the drain switch closes, so v_start
    holds the step drawn back to PULSE falling.
    """
    time = np.arange(0.0, 300e-9, 0.01e-9)
    t_rise, t_fall = t_trig + delay, t_trig + delay + width
    t_release = t_rise + release
    restart = v_start + step - slope * (time - t_fall) - np.where(time >= t_release, step, 0.0)
    v_int = np.where(time < t_rise, 0.62 - slope * time,
                     np.where(time < t_fall, 0.75, restart))
    v_trig = np.where((time >= t_trig) & (time < t_release), 0.0, VDD)
    v_pulse = np.where((time >= t_rise) & (time < t_fall), VDD, 0.0)
    return time, v_int, v_trig, v_pulse


def test_ramp_figures_known():
    figures = blocks.ramp_figures(*one_reset(), VDD)
    assert figures["t_trig"] == pytest.approx(100e-9, abs=0.02e-9)
    assert figures["v_trig"] == pytest.approx(0.62 - 1e6 * 100e-9, abs=2e-5)
    # INT passes 0.58 V at 40 ns
    assert figures["t_ramp"] == pytest.approx(60e-9, abs=0.02e-9)
    assert figures["delay"] == pytest.approx(2e-9, abs=0.02e-9)
    assert figures["width"] == pytest.approx(4e-9, abs=0.02e-9)
    assert figures["v_start"] == pytest.approx(0.752, abs=2e-5)


def test_ramp_figures_other_values():
    figures = blocks.ramp_figures(*one_reset(delay=5e-9, width=3e-9, v_start=0.745), VDD)
    assert figures["delay"] == pytest.approx(5e-9, abs=0.02e-9)
    assert figures["width"] == pytest.approx(3e-9, abs=0.02e-9)
    assert figures["v_start"] == pytest.approx(0.745, abs=2e-5)


def test_ramp_figures_late_release():
    # Trig rises 6 ns after PULSE falls and INT steps down by 15 mV then.
    # Reads at fixed delays after PULSE would straddle the step.
    figures = blocks.ramp_figures(*one_reset(release=10e-9, step=0.015, v_start=0.736), VDD)
    assert figures["v_start"] == pytest.approx(0.736, abs=2e-5)
    early = blocks.ramp_figures(*one_reset(release=1e-9, step=0.015, v_start=0.736), VDD)
    assert early["v_start"] == pytest.approx(0.736, abs=2e-5)
    # A step of 61 mV, as at 1 uA at slow
    large = blocks.ramp_figures(*one_reset(release=11e-9, step=0.061, v_start=0.689), VDD)
    assert large["v_start"] == pytest.approx(0.689, abs=2e-5)


def test_ramp_figures_trig_held_fails():
    time, v_int, v_trig, v_pulse = one_reset()
    v_trig = np.where(time < 100e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        blocks.ramp_figures(time, v_int, v_trig, v_pulse, VDD)


def test_ramp_figures_swapped_trig_fails():
    # A trig that rises in place of falling is no trip
    time, v_int, v_trig, v_pulse = one_reset()
    with pytest.raises(MeasurementError):
        blocks.ramp_figures(time, v_int, VDD - v_trig, v_pulse, VDD)


def test_ramp_figures_trip_above_reference_fails():
    # Trig falls at 20 ns, before INT passes 0.58 V
    with pytest.raises(MeasurementError):
        blocks.ramp_figures(*one_reset(t_trig=20e-9), VDD)


def test_ramp_figures_cut_run_fails():
    time, v_int, v_trig, v_pulse = one_reset()
    keep = time < 108e-9
    with pytest.raises(MeasurementError):
        blocks.ramp_figures(time[keep], v_int[keep], v_trig[keep], v_pulse[keep], VDD)


def pulses_at(rises, width=3e-9, tstop=200e-9):
    time = np.arange(0.0, tstop, 0.05e-9)
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = VDD
    return time, value


def test_shortest_period_both_orders():
    # Spacings of 20, 14 and 18 ns, then 18, 14 and 20 ns, after a first edge
    for rises in ([5e-9, 25e-9, 45e-9, 59e-9, 77e-9, 95e-9],
                  [5e-9, 25e-9, 43e-9, 57e-9, 77e-9, 97e-9]):
        assert blocks.shortest_period(*pulses_at(rises), VDD) == pytest.approx(14e-9, abs=0.1e-9)


def test_shortest_period_skips_first():
    # The first spacing is short and is not counted
    rises = [5e-9, 10e-9, 30e-9, 50e-9, 70e-9, 90e-9]
    assert blocks.shortest_period(*pulses_at(rises), VDD) == pytest.approx(20e-9, abs=0.1e-9)


def test_shortest_period_too_few_fails():
    with pytest.raises(MeasurementError):
        blocks.shortest_period(*pulses_at([5e-9, 25e-9, 45e-9]), VDD)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

LEAKAGE_LOG = """hold_0              =  -1.000010e-09
hold_0 = -1.00001E-09
hold_1 = -1.00002E-09
hold_2 = -1.00003E-09
hold_3 = -1.00004E-09
hold_4 = -1.00005E-09
"""


def test_leakage_known():
    # 1.00003 nA on average with 1 nA put in: 30 fA drawn from INT
    assert blocks.leakage_from_log(LEAKAGE_LOG) == pytest.approx(30e-15, abs=1e-17)


def test_leakage_sign():
    # The channel supplying current into INT reads negative
    log = LEAKAGE_LOG.replace("-1.0000", "-0.9999")
    assert blocks.leakage_from_log(log) < 0


def test_leakage_missing_point_fails():
    with pytest.raises(MeasurementError):
        blocks.leakage_from_log(LEAKAGE_LOG.replace("hold_3 = ", "other_3 = "))


def test_leakage_garbled_fails():
    with pytest.raises(MeasurementError):
        blocks.leakage_from_log(LEAKAGE_LOG.replace("-1.00004E-09", "nan(ind)x"))


def test_leakage_unconverged_fails():
    # A DC run that did not converge gives currents far from the probe
    log = LEAKAGE_LOG.replace("-1.00002E-09", "-3.21607E-08")
    with pytest.raises(MeasurementError):
        blocks.leakage_from_log(log)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

CAPACITANCE = {code: 250e-15 + code * 6e-15 for code in (0, 1, 2, 4, 8, 16)}


def ramps():
    return [{"current": current, "rate": current / 365e-15, "v_fire": fire, "delay": 2e-9,
             "width": 4e-9, "v_start": start, "v_in": v_in}
            for current, fire, start, v_in in ((2e-9, 0.528, 0.753, 0.23),
                                               (20e-9, 0.526, 0.753, 0.16),
                                               (200e-9, 0.518, 0.752, 0.09),
                                               (1e-6, 0.495, 0.750, 0.04))]


def test_parameters_known():
    params = model.parameters(CAPACITANCE, ramps(), 18e-9, 0.1e-12)
    assert params["c_base"] == pytest.approx(250e-15)
    assert params["c_group3"] == pytest.approx(48e-15)
    assert model.code_capacitance(params, 0) == pytest.approx(250e-15)
    assert model.code_capacitance(params, 12) == pytest.approx(322e-15)
    assert model.code_capacitance(params, 31) == pytest.approx(436e-15)
    assert params["v_trip"] == pytest.approx(0.528)
    assert params["overshoot2"] == pytest.approx(0.010)
    # Code 16 holds 346 fF
    assert params["q_start0"] == pytest.approx(346e-15 * -0.003)
    assert params["q_start3"] == pytest.approx(0.0)
    assert params["t_holdoff"] == pytest.approx(18e-9)


def test_code_capacitance_by_bit():
    # Weights that are not binary, so a swapped bit order shows
    measured = {0: 250e-15, 1: 255e-15, 2: 262e-15, 4: 275e-15, 8: 300e-15, 16: 350e-15}
    params = model.parameters(measured, ramps(), 18e-9, 0.0)
    assert model.code_capacitance(params, 5) == pytest.approx(280e-15)
    assert model.code_capacitance(params, 10) == pytest.approx(312e-15)
    assert model.code_capacitance(params, 17) == pytest.approx(355e-15)


def test_parameters_out_of_order_fails():
    with pytest.raises(MeasurementError):
        model.parameters(CAPACITANCE, ramps()[::-1], 18e-9, 0.0)


def test_parameters_missing_code_fails():
    partial = dict(CAPACITANCE)
    del partial[8]
    with pytest.raises(MeasurementError):
        model.parameters(partial, ramps(), 18e-9, 0.0)


def test_input_current_shunt():
    # 0.09 V on 10 GOhm adds 9 pA to 200 nA, and 0.23 V adds 23 pA to 2 nA
    assert model.input_current(200e-9, ramps()) == pytest.approx(200e-9 + 9e-12, abs=1e-16)
    assert model.input_current(2e-9, ramps()) == pytest.approx(2e-9 + 23e-12, abs=1e-16)


def test_charge_from_output():
    assert model.charge_from_output("period_s = 8e-07\nq_fc = 8.0e+01\n") == pytest.approx(80e-15)


@pytest.mark.parametrize("text", ["period_s = 8e-07\n", "q_fc = 80\nq_fc = 81\n",
                                  "q_fc = eighty\n", "q_fc = -80\n"])
def test_charge_from_output_bad(text):
    with pytest.raises(MeasurementError):
        model.charge_from_output(text)


# Trim sources set in place

def test_trim_alters_known_answer():
    # Code 5 is bits 0 and 2; code 16 is bit 4 alone, so a reversed order shows.
    assert blocks.trim_alters(5, 1.8) == [
        "alter v.xtrim.v0 dc=1.8", "alter v.xtrim.v1 dc=0", "alter v.xtrim.v2 dc=1.8",
        "alter v.xtrim.v3 dc=0", "alter v.xtrim.v4 dc=0"]
    assert blocks.trim_alters(16, 1.75)[4] == "alter v.xtrim.v4 dc=1.75"
    assert blocks.trim_alters(16, 1.75)[0] == "alter v.xtrim.v0 dc=0"


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_trim_alters_bad_code_fails(code):
    with pytest.raises(MeasurementError, match="not 0 to 31"):
        blocks.trim_alters(code, 1.8)
