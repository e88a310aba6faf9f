# ==============================================================================
# blocks.py
# Block runs on the core that give the model its parameters
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from tally import MeasurementError, edges, spice, wrdata

ROOT = spice.ROOT

# Code of the detector runs, near the middle of the trim range
REFERENCE_CODE = 16

# Capacitance run: codes, current and the levels the ramp is timed between
CAP_CODES = (0, 1, 2, 4, 8, 16)
CAP_CURRENT = 500e-9
CAP_LEVELS = (0.72, 0.58)

# Detector runs: one ramp from mid-swing to the first reset at each current
RAMP_CURRENTS = (2e-9, 20e-9, 200e-9, 1e-6)
RAMP_START = 0.64

# After the reset, INT is timed through these levels on its new ramp, and
# the line through them is drawn back to PULSE falling. Two things settle
# first. The drain's charge comes in as a step when the drain switch closes,
# 61 mV at 1 uA at slow, where trig rose 7 ns after PULSE fell. Then the
# input device's source settles for a few time constants, and INT ramps about
# 20% slower meanwhile, for about 50 ns at 100 nA (block runs at typical).
START_LEVELS = (0.67, 0.65)

# Overload run: trig held by 200 uA into IN
OVERLOAD_CURRENT = 200e-6
OVERLOAD_TSTOP = 600e-9

V_RST = 0.75


def core_deck(header, netlist, title, body, code, control, start=RAMP_START):
    """Core with its pin sources at a trim code, the input left to the caller.

    trim_alters steps the code in place.
    """
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/benches/tally_bench.inc
* The solver's gmin across each of the hundred junctions on INT drew about
* 60 pA from it, which read as 3% low charge per count at 2 nA.
.option method=gear trtol=1 gmin=1e-15

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={spice.check_code(code)}
{body}

* The multiplexer is not in the path. It is placed ahead of the core as in the
* channel runs, because a mismatch sample draws its values in the order of the
* devices, and the core must draw the same ones as there.
Vmux  mux_pd 0 0.2
Rtin  mux_tin 0 1k
Rtest mux_test 0 1k
Xmux  mux_pd mux_tin mux_test vbdi vrst mux_out vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f
.ic v(xcore.int)={start:g} v(xcore.xreset_q)=0

.control
set num_threads=1
{control}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def crossing_time(time, value, level, after=None):
    """First time that value falls through level, after the given time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("waveform is empty or its columns differ in length")
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasurementError(f"the waveform never falls through {level:g} V")
    i = start + falls[0]
    return time[i] + (value[i] - level) / (value[i] - value[i + 1]) * (time[i + 1] - time[i])


def ramp_capacitance(time, value, current, levels=CAP_LEVELS):
    """Capacitance that a current ramps down between two levels."""
    high, low = levels
    if not high > low or not current > 0:
        raise MeasurementError("levels must fall and the current must be positive")
    t_high = crossing_time(time, value, high)
    t_low = crossing_time(time, value, low, after=t_high)
    return current * (t_low - t_high) / (high - low)


def trim_alters(code, vdd):
    """ngspice lines that set the bench's trim sources to a code, in place.

    The sources are those of tally_trim in the core deck. alter keeps the
    loaded circuit, where alterparam needs a reset that expands the netlist
    again: the 32 codes took 35 s against 51 s, with the same capacitances to
    1e-8 (scratch runs at typical).
    """
    code = spice.check_code(code)
    return [f"alter v.xtrim.v{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(5)]


def capacitance_run(folder, header, netlist, vdd):
    """Capacitance on INT at each code of CAP_CODES, in farads."""
    # Room for 600 fF, above code 31 at slow with MIM high (514 fF)
    tstop = 0.2 * 600e-15 / CAP_CURRENT
    control = ["save v(xcore.int)"]
    for code in CAP_CODES:
        control += trim_alters(code, vdd) + [
            f"tran 0.05n {tstop:.4g} 0 1n",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata capacitance_code{code}.dat v(xcore.int)", "destroy all"]
    # INT starts above VRST, so the first level is passed on a steady ramp.
    deck = core_deck(header, netlist, "capacitance on INT at each code",
                     f"Iin in 0 {CAP_CURRENT:g}", CAP_CODES[0], "\n".join(control), start=0.76)
    spice.run(deck, folder, "capacitance")
    result = {}
    for code in CAP_CODES:
        data = wrdata.read(Path(folder) / f"capacitance_code{code}.dat", ["time", "v(xcore.int)"])
        result[code] = ramp_capacitance(data["time"], data["v(xcore.int)"], CAP_CURRENT)
    return result


# ------------------------------------------------------------------------------
# Detector and one-shot
# ------------------------------------------------------------------------------

def ramp_figures(time, v_int, v_trig, v_pulse, vdd, reference=CAP_LEVELS[1]):
    """Trip, PULSE and restart of the first reset of a ramp.

    Returns when trig falls through half the supply, INT at that time, the
    time INT took to get there from the reference level, the delay from there
    to PULSE rising, the PULSE width, and INT on its new ramp drawn back to
    PULSE falling.
    """
    trig = edges.find_edges(time, v_trig, vdd)
    if trig.falling.size == 0:
        raise MeasurementError("trig never falls")
    t_trig = trig.falling[0]
    released = trig.rising[trig.rising > t_trig]
    if released.size == 0:
        raise MeasurementError("trig never rises again after the reset")
    pulse = edges.find_edges(time, v_pulse, vdd)
    rising = pulse.rising[pulse.rising > t_trig]
    if rising.size == 0:
        raise MeasurementError("no PULSE after trig falls")
    t_rise = rising[0]
    falling = pulse.falling[pulse.falling > t_rise]
    if falling.size == 0:
        raise MeasurementError("PULSE never falls")
    t_fall = falling[0]
    upper, lower = START_LEVELS
    t_upper = crossing_time(time, v_int, upper, after=max(t_fall, released[0]))
    t_lower = crossing_time(time, v_int, lower, after=t_upper)
    v_start = upper + (upper - lower) * (t_upper - t_fall) / (t_lower - t_upper)
    t_reference = crossing_time(time, v_int, reference)
    if t_reference >= t_trig:
        raise MeasurementError(f"trig falls before INT reaches {reference:g} V")
    return {"t_trig": t_trig, "v_trig": float(np.interp(t_trig, time, v_int)),
            "t_ramp": t_trig - t_reference,
            "delay": t_rise - t_trig,
            "width": t_fall - t_rise, "v_start": float(v_start)}


def ramp_run(folder, header, netlist, vdd, c_reference):
    """Ramp figures at each of RAMP_CURRENTS, at REFERENCE_CODE.

    The fire level is the charge that the ramp took from the lower level of the
    capacitance run to the trip, as a voltage on the capacitance at the code.
    The detector's input capacitance rises near its trip, and its delay adds
    to that, so the charge is the detector's and not the array's.
    """
    control = ["save v(xcore.int) v(xcore.trig) v(pulse) v(in)"]
    for current in RAMP_CURRENTS:
        tstop = 0.25 * c_reference / current + 150e-9
        # 0.5 mV a step, at most 20 ns: at 2 nA, limits of 5, 10 and 20 ns
        # against 2 ns moved the ramp's time to the trip by less than 0.005%,
        # and 20 ns took 3 s against 25 s (scratch runs at typical).
        tmax = min(20e-9, 0.5e-3 * c_reference / current)
        name = f"ramp_{current * 1e9:g}n"
        control += [f"alterparam ramp_current={current:g}", "reset",
                    f"tran 0.02n {tstop:.4g} 0 {tmax:.3g}",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {name}.dat v(xcore.int) v(xcore.trig) v(pulse) v(in)", "destroy all"]
    body = f".param ramp_current={RAMP_CURRENTS[0]:g}\nIin in 0 {{ramp_current}}"
    deck = core_deck(header, netlist, "detector and one-shot on ramps", body,
                     REFERENCE_CODE, "\n".join(control))
    spice.run(deck, folder, "ramp")
    names = ["time", "v(xcore.int)", "v(xcore.trig)", "v(pulse)", "v(in)"]
    result = []
    for current in RAMP_CURRENTS:
        data = wrdata.read(Path(folder) / f"ramp_{current * 1e9:g}n.dat", names)
        figures = ramp_figures(data["time"], data["v(xcore.int)"], data["v(xcore.trig)"],
                               data["v(pulse)"], vdd)
        figures["current"] = current
        figures["rate"] = current / c_reference
        figures["v_fire"] = CAP_LEVELS[1] - current * figures["t_ramp"] / c_reference
        figures["v_in"] = float(np.interp(figures["t_trig"], data["time"], data["v(in)"]))
        result.append(figures)
    return result


def overload_run(folder, header, netlist, vdd):
    """Shortest PULSE period with trig held, in seconds."""
    control = ["save v(pulse)", f"tran 0.02n {OVERLOAD_TSTOP:g} 0 0.1n",
               "set wr_singlescale", "set wr_vecnames", "wrdata overload.dat v(pulse)"]
    deck = core_deck(header, netlist, "one-shot in overload", f"Iin in 0 {OVERLOAD_CURRENT:g}",
                     REFERENCE_CODE, "\n".join(control))
    spice.run(deck, folder, "overload")
    data = wrdata.read(Path(folder) / "overload.dat", ["time", "v(pulse)"])
    return shortest_period(data["time"], data["v(pulse)"], vdd)


def shortest_period(time, value, vdd, skip=1, least=4):
    """Shortest spacing of rising edges after the first skip edges."""
    rising = edges.find_edges(time, value, vdd).rising[skip:]
    if rising.size < least:
        raise MeasurementError(f"only {rising.size} PULSE edges in overload after the first")
    return float(np.min(np.diff(rising)))


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

LEAK_PROBE = 1e-9
LEAK_LEVELS = (0.55, 0.60, 0.65, 0.70, 0.75)


def leakage_deck(header, netlist):
    """INT held at DC across its swing, 1 nA on the photodiode without its shunt.

    At zero input the photodiode node has too little conductance for the DC
    solution to converge at typical and slow, so the current is read at 1 nA
    and the probe taken off. The solver's own shunt on every node must be far
    below a pA: 1e-14 S leaves 10 fA at 1 V. Tighter settings do not converge at
    slow and 0 C.
    """
    measures = "\n".join(f"meas dc hold_{k} find i(Vhold) at={level:g}"
                         for k, level in enumerate(LEAK_LEVELS))
    echoes = "\n".join(f'echo "hold_{k} = $&hold_{k}"' for k in range(len(LEAK_LEVELS)))
    return f"""* leakage of INT at DC
.include {header}
.include {netlist}
.include {ROOT}/benches/tally_bench.inc
.option gmin=1e-14 abstol=1e-14 reltol=1e-5 itl1=1000 itl6=1000

Xsupply vdd 0 tally_supply
Xrefs   vbdi vrst 0 tally_refs
Xtrim   trim0 trim1 trim2 trim3 trim4 0 tally_trim code={REFERENCE_CODE}
Iprobe  pd 0 {LEAK_PROBE:g}
Cpd     pd 0 20p
Rtin    tin 0 1k
Rtest   test 0 1k
Xmux  pd tin test vbdi vrst in vdd 0 tally_mux
Xcore in vbdi vrst trim0 trim1 trim2 trim3 trim4 pulse vdd 0 tally_core
Cpulse pulse 0 60f
Vhold hold 0 0.65
Rhold hold xcore.int 1
.nodeset v(xcore.xreset_q)=0

.control
set num_threads=1
dc Vhold {LEAK_LEVELS[0]:g} {LEAK_LEVELS[-1]:g} 0.05
{measures}
{echoes}
.endc
.end
"""


def leakage_from_log(log, probe=LEAK_PROBE):
    """Mean current drawn from INT over the swing less the probe, in amperes."""
    values = {}
    for match in re.finditer(r"(?m)^hold_(\d+) = (\S+)\s*$", log):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled leakage line: {match.group(0)!r}") from None
    if sorted(values) != list(range(len(LEAK_LEVELS))):
        raise MeasurementError(f"the leakage run printed points {sorted(values)}, "
                               f"not 0 to {len(LEAK_LEVELS) - 1}")
    # The source holding INT supplies what the channel draws, so it reads negative.
    drawn = [-value for value in values.values()]
    if max(drawn) - min(drawn) > 0.01 * probe or abs(sum(drawn) / len(drawn) - probe) > 0.1 * probe:
        raise MeasurementError(f"the leakage run is not credible: {drawn} A with {probe:g} A in")
    return sum(drawn) / len(drawn) - probe


def leakage_run(folder, header, netlist):
    log = spice.run(leakage_deck(header, netlist), folder, "leakage")
    return leakage_from_log(log)
