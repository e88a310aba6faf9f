# ==============================================================================
# model.py
# Model parameters from block runs, against the transistors
# ==============================================================================

import argparse
import csv
import subprocess

import numpy as np

from tally import MeasurementError, blocks, linearity, post, tester

MODEL_RUN = blocks.ROOT / "build" / "model" / "run" / "tally_model_run"

# Bench photodiode shunt, carried by the input device with the photocurrent
R_SHUNT = 10e9

CURVE_NA = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(capacitance, ramps, holdoff, leakage):
    """Model parameters, by their names in the model, from the block figures."""
    if sorted(capacitance) != sorted(blocks.CAP_CODES):
        raise MeasurementError(f"capacitance at codes {sorted(capacitance)}")
    if len(ramps) != 4:
        raise MeasurementError(f"{len(ramps)} ramp runs, the model takes 4")
    if any(later["rate"] <= earlier["rate"] for earlier, later in zip(ramps, ramps[1:])):
        raise MeasurementError("the ramp runs are not in rising order of rate")
    c_reference = capacitance[blocks.REFERENCE_CODE]
    result = {"c_base": capacitance[0]}
    for group in range(5):
        result[f"c_group{group}"] = capacitance[1 << group] - capacitance[0]
    result["v_trip"] = ramps[0]["v_fire"]
    for k, ramp in enumerate(ramps):
        result[f"rate{k}"] = ramp["rate"]
        result[f"delay{k}"] = ramp["delay"]
        result[f"width{k}"] = ramp["width"]
        if k:
            result[f"overshoot{k}"] = ramps[0]["v_fire"] - ramp["v_fire"]
        # Charge that INT gives up as it restarts: the reset switch's own,
        # the drain's share once the drain switch closes, and the photocurrent
        # held on the drain while it was open
        result[f"q_start{k}"] = c_reference * (blocks.V_RST - ramp["v_start"])
    result["v_rst"] = blocks.V_RST
    result["i_leak"] = leakage
    result["t_holdoff"] = holdoff
    return result


def code_capacitance(params, code):
    """Capacitance on INT at a code, from the base and the group weights."""
    return params["c_base"] + sum(params[f"c_group{group}"] for group in range(5)
                                  if (code >> group) & 1)


def input_current(photocurrent, ramps):
    """Current that the bench photodiode draws from IN, shunt included.

    The shunt draws from the photodiode node as the photocurrent does, so
    the input device carries both. The node sits at the input device's
    source, read on the ramp runs and taken as linear in the logarithm of the
    current between them.
    """
    currents = np.log([ramp["current"] for ramp in ramps])
    v_in = [ramp["v_in"] for ramp in ramps]
    v_pd = float(np.interp(np.log(photocurrent), currents, v_in))
    return photocurrent + v_pd / R_SHUNT


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def charge_from_output(text):
    """Charge per count in coulombs from the model run's output."""
    value = post.logged_value(text, "q_fc")
    if value <= 0:
        raise MeasurementError(f"the model run gave q_fc = {value:g}")
    return 1e-15 * value


def model_charge(params, current, code, binary=MODEL_RUN, photocurrent=None):
    """Charge per count of the model at one current into IN and one code.

    With a photocurrent, the charge is that current times the period, as the
    channel run through the bench photodiode reads it.
    """
    if not binary.is_file():
        raise MeasurementError(f"{binary} is missing, run make model-build")
    arguments = [str(binary), f"+current={current:.9e}", f"+code={int(code)}"]
    arguments += [f"+{name}={value:.9e}" for name, value in sorted(params.items())]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"the model run exited {done.returncode}: "
                               f"{(done.stdout + done.stderr).strip()[-300:]}")
    charge = charge_from_output(done.stdout)
    return charge if photocurrent is None else charge * photocurrent / current


def model_code(params, current, photocurrent):
    """Code whose model charge per count is nearest the target."""
    charges = {code: model_charge(params, current, code, photocurrent=photocurrent)
               for code in range(32)}
    code = min(charges, key=lambda code: abs(charges[code] - tester.TARGET))
    return code, charges[code]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def block_parameters(folder, header, netlist, vdd):
    """Block runs in folder, and the model parameters from them."""
    capacitance = blocks.capacitance_run(folder, header, netlist, vdd)
    ramps = blocks.ramp_run(folder, header, netlist, vdd, capacitance[blocks.REFERENCE_CODE])
    holdoff = blocks.overload_run(folder, header, netlist, vdd)
    leakage = blocks.leakage_run(folder, header, netlist)
    params = parameters(capacitance, ramps, holdoff, leakage)
    with open(folder / "model_parameters.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        writer.writerows(sorted(params.items()))
    return params, ramps


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(description="model against the transistors at 100 nA")
    parser.parse_args(argv)

    folder = post.run_dir(None)
    header, netlist, trim_header = tester.trim_inputs(folder)
    vdd = post.env_float("SIGNOFF_VDD")

    # Block runs at this point, and at the trim point of this process
    params, ramps = block_parameters(folder, header, netlist, vdd)
    if tester.at_trim_point():
        trim_params, trim_ramps = params, ramps
    else:
        trim_folder = folder / "trim_point"
        trim_folder.mkdir(exist_ok=True)
        trim_params, trim_ramps = block_parameters(trim_folder, trim_header, netlist,
                                                   tester.TRIM_VDD)

    # The model's own trim at the trim point seeds the tester's search.
    model_trim_code, model_trim_charge = model_code(
        trim_params, input_current(tester.CURRENT, trim_ramps), tester.CURRENT)
    code, _ = tester.search(folder, netlist, trim_header, 0.0, guess=model_trim_code)

    # Transistors and model through PD at the tester's code
    transistors = tester.charge_per_count(folder, header, netlist, code, vdd, "measure",
                                          test=False, ipd=tester.CURRENT)
    model = model_charge(params, input_current(tester.CURRENT, ramps), code,
                         photocurrent=tester.CURRENT)

    # Curve at the same code
    curve = {nano: model_charge(params, input_current(nano * 1e-9, ramps), code,
                                photocurrent=nano * 1e-9)
             for nano in CURVE_NA}
    with open(folder / "model_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["current_na", "q_fc"])
        writer.writerows((nano, f"{charge * 1e15:.6g}") for nano, charge in curve.items())
    main_na = linearity.MAIN_NA
    nl_pct = linearity.nonlinearity_pct(np.array(main_na) * 1e-9,
                                        [nano * 1e-9 / curve[nano] for nano in main_na])

    figures = [("error_pct", 100.0 * (model - transistors) / transistors),
               ("q_fc", model * 1e15), ("q_transistor_fc", transistors * 1e15), ("code", code),
               ("trim_code", model_trim_code),
               ("trim_error_pct", 100.0 * (model_trim_charge - tester.TARGET) / tester.TARGET),
               ("nl_pct", nl_pct)]
    figures += [(f"q_{nano}n_fc", curve[nano] * 1e15) for nano in CURVE_NA]
    figures += [(f"c_code{code_}_ff", code_capacitance(params, code_) * 1e15)
                for code_ in (0, 12, 16, 31)]
    figures += [("v_trip_mv", params["v_trip"] * 1e3)]
    figures += [(f"overshoot{k}_mv", params[f"overshoot{k}"] * 1e3) for k in (1, 2, 3)]
    figures += [(f"dead{k}_ns", (params[f"delay{k}"] + params[f"width{k}"]) * 1e9)
                for k in range(4)]
    figures += [(f"q_start{k}_fc", params[f"q_start{k}"] * 1e15) for k in range(4)]
    figures += [("i_leak_pa", params["i_leak"] * 1e12),
                ("holdoff_ns", params["t_holdoff"] * 1e9)]
    return figures


if __name__ == "__main__":
    raise SystemExit(main())
