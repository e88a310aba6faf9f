# ==============================================================================
# noise.py
# Frame noise estimate from .noise and per-reset kTC
# ==============================================================================

import argparse
import math
import re
import sys

import numpy as np

from tally import MeasurementError, post, wrdata

ELECTRON_C = 1.602176634e-19
BOLTZMANN  = 1.380649e-23
MIN_POINTS = 10
PARAMETERS = ("cap_f", "charge_c", "current_a", "frame_s")
PARAM_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")


def _check_grid(frequency, source, *columns):
    frequency = np.asarray(frequency, dtype=float)
    if any(np.shape(column) != frequency.shape for column in columns):
        raise MeasurementError(f"{source}: columns differ in length from frequency")
    if frequency.ndim != 1 or frequency.size < MIN_POINTS:
        raise MeasurementError(
            f"{source}: {frequency.size} frequency points, at least {MIN_POINTS} needed")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{source}: frequency is not increasing")
    if frequency[0] < 0:
        raise MeasurementError(f"{source}: negative frequency")
    return frequency


def ktc_electrons(cap, temp_k):
    """rms kTC charge of one reset, in electrons."""
    return math.sqrt(BOLTZMANN * temp_k * cap) / ELECTRON_C


def frame_charge(frequency, density, frame, source="input noise"):
    """rms charge over a frame from a current noise density in A/rtHz.

    The density is weighted by the frame's rectangular window, whose
    transfer is frame * sinc(pi f frame), and integrated by the trapezoid
    rule on the given grid. Nothing below the first grid point is counted,
    and a log grid samples the window's side lobes (1 / frame apart) at
    arbitrary phase, so the result is only as good as the grid.
    """
    frequency = _check_grid(frequency, source, density)
    density = np.abs(np.asarray(density))
    # np.sinc(x) is sin(pi x) / (pi x)
    window = frame * np.sinc(frequency * frame)
    return math.sqrt(np.trapezoid((density * window) ** 2, frequency))


def detector_sigma(frequency, output_density, gain, source="detector noise"):
    """Input-referred rms trip noise of the detector, in V.

    The output density at the starved node is integrated over the grid and
    referred to INT through the gain magnitude at the lowest frequency.
    """
    frequency = _check_grid(frequency, source, output_density, gain)
    output_density = np.abs(np.asarray(output_density))
    gain = abs(complex(np.asarray(gain)[0]))
    if gain == 0:
        raise MeasurementError(f"{source}: gain at the lowest frequency is zero")
    return math.sqrt(np.trapezoid(output_density ** 2, frequency)) / gain


def estimate(cap, charge, current, frame, temp_k, detector_v=0.0, input_c=0.0):
    """Frame noise in electrons and as ratios to the signal shot noise."""
    for name, value in (("cap", cap), ("charge", charge), ("current", current),
                        ("frame", frame), ("temperature", temp_k)):
        if not value > 0:
            raise MeasurementError(f"{name} must be positive, not {value}")
    signal = current * frame / ELECTRON_C
    shot = math.sqrt(signal)
    resets = current * frame / charge
    ktc = ktc_electrons(cap, temp_k)
    detector = cap * detector_v / ELECTRON_C
    path = input_c / ELECTRON_C
    total = math.sqrt(path ** 2 + resets * (ktc ** 2 + detector ** 2))
    return {
        "signal_electrons":   signal,
        "shot_electrons":     shot,
        "resets":             resets,
        "ktc_electrons":      ktc,
        "detector_electrons": detector,
        "input_electrons":    path,
        "total_electrons":    total,
        "ratio":              total / shot,
        "ratio_ktc":          math.sqrt(resets) * ktc / shot,
        "ratio_detector":     math.sqrt(resets) * detector / shot,
        "ratio_input":        path / shot,
    }


def read_parameters(path):
    """Read 'name = value' lines, requiring every noise parameter."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PARAM_LINE.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path}, line {number}: not 'name = value': {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: {name} is not finite")
        if name in values:
            raise MeasurementError(f"{path}, line {number}: {name} given twice")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def _columns(path, count):
    vectors = list(wrdata.read(path).values())
    if len(vectors) != count:
        raise MeasurementError(
            f"{path}: {len(vectors)} vectors, exactly {count} expected")
    return vectors


@post.guarded
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tally.noise",
        description="Frame noise estimate from .noise runs plus kTC per reset.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = post.run_dir(arguments.folder)
    temp_k = post.env_float("SIGNOFF_TEMP") + 273.15
    parameters = read_parameters(folder / "noise_params.dat")
    in_path = folder / "noise_input.dat"
    det_path = folder / "noise_detector.dat"
    in_frequency, in_density = _columns(in_path, 2)
    det_frequency, det_density, det_gain = _columns(det_path, 3)

    input_c = frame_charge(in_frequency, in_density, parameters["frame_s"], in_path)
    detector_v = detector_sigma(det_frequency, det_density, det_gain, det_path)
    result = estimate(parameters["cap_f"], parameters["charge_c"],
                      parameters["current_a"], parameters["frame_s"], temp_k,
                      detector_v=detector_v, input_c=input_c)

    post.note("noise: estimate only, from .noise of the input path and the "
              "detector plus kTC per reset, because ngspice has no periodic "
              "noise analysis")
    return [
        ("ratio",          result["ratio"]),
        ("ratio_ktc",      result["ratio_ktc"]),
        ("ratio_detector", result["ratio_detector"]),
        ("ratio_input",    result["ratio_input"]),
        ("detector_uv",    detector_v * 1e6),
        ("ktc_electrons",  result["ktc_electrons"]),
    ]


if __name__ == "__main__":
    sys.exit(main())
