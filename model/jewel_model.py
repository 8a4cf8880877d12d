#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import phase  # noqa: E402

OUTPUTS = 16
INTERPOLATORS = 8

# Interpolator k as wired in jwl_core: its cell, and the trunks on its A and B pairs
# as (trunk, sign). Output k + 8 is the swapped converter of interpolator k.
WIRING = [
    ("pi24", ("i", 1), ("q", 1)),
    ("pi22", ("i", 1), ("q", 1)),
    ("pi17", ("i", 1), ("q", 1)),
    ("pi22r", ("q", 1), ("i", 1)),
    ("pi24r", ("q", 1), ("i", 1)),
    ("pi22", ("q", 1), ("i", -1)),
    ("pi17", ("q", 1), ("i", -1)),
    ("pi22r", ("i", -1), ("q", 1)),
]

# tail positions on the A and B pairs; pi22r and pi24r are the same cells with A and B swapped
WEIGHTS = {"pi24": (24, 0), "pi22": (22, 9), "pi17": (17, 17), "pi22r": (22, 9), "pi24r": (24, 0)}

PARAMETERS = {
    "fin_hz": "input frequency",
    "unit_delays_ps": "delay of each line unit from A to B",
    "b_over_a": "fundamental amplitude of B against A",
    "path_sep_deg": "I'-Q' separation of the limiter paths driven from an ideal line",
    "path_q_over_i": "Q' amplitude against I' at the trunks",
    "trunk_h3_i": "third harmonic of I' against its fundamental, shape form (dB, deg)",
    "trunk_h3_q": "third harmonic of Q' against its fundamental, shape form (dB, deg)",
    "angle_pi24_deg": "pi24 phase behind its A input, stage delay removed",
    "angle_pi22_deg": "pi22 phase behind its A input, B lagging A",
    "angle_pi17_deg": "pi17 phase behind its A input, B lagging A",
    "angle_pi22r_deg": "pi22 phase behind its B input, A lagging B",
    "h3_pi24": "third harmonic of pi24 on pure sines in quadrature, shape form (dB, deg)",
    "h3_pi22": "third harmonic of pi22 on pure sines in quadrature, shape form (dB, deg)",
    "h3_pi17": "third harmonic of pi17 on pure sines in quadrature, shape form (dB, deg)",
    "h3_pi22r": "third harmonic of pi22 with A and B swapped, shape form (dB, deg)",
    "pair_h3_gain": "pair and load response to an input third harmonic against the fundamental (ratio, deg)",
    "converter_h3_gain": "share of the interpolator output's third harmonic that moves the converter edge (ratio, deg)",
    "converter_delay_slope_ps": "converter delay change for a fundamental 20 % below full",
}


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    fin_hz: float = 1e9
    unit_delays_ps: list = field(default_factory=lambda: [250 / 3] * 3)
    b_over_a: float = 1.0
    path_sep_deg: float = 90.0
    path_q_over_i: float = 1.0
    trunk_h3_i: complex = 0j
    trunk_h3_q: complex = 0j
    angles_deg: dict = field(default_factory=lambda: {name: math.degrees(math.atan2(b, a))
                                                      for name, (a, b) in WEIGHTS.items()})
    cell_h3: dict = field(default_factory=lambda: {name: 0j for name in WEIGHTS})
    pair_h3_gain: complex = 1 + 0j
    converter_h3_gain: complex = 1 + 0j
    converter_delay_slope_ps: float = 0.0


# parameter file

def polar(text, name):
    """'ratio, deg' or 'dB dB, deg' to a complex number."""
    match = re.fullmatch(r"\s*(\S+)\s*(dB)?\s*,\s*(\S+)\s*", text)
    if not match:
        raise ParameterError(f"{name}: '{text}' is not 'magnitude, angle'")
    magnitude, decibel, angle = number(match.group(1), name), match.group(2), number(match.group(3), name)
    if decibel:
        magnitude = 10 ** (magnitude / 20)
    return magnitude * np.exp(1j * math.radians(angle))


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{name}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: '{text}' is not a finite number")
    return value


def read_parameters(path):
    """Parameters from a file of 'name = value' lines; every name must be given, once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}")

    given = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(.+)", line)
        if not match:
            raise ParameterError(f"{path}:{line_number}: not 'name = value': {line}")
        name, value = match.groups()
        if name not in PARAMETERS:
            raise ParameterError(f"{path}:{line_number}: unknown parameter {name}")
        if name in given:
            raise ParameterError(f"{path}:{line_number}: {name} given twice")
        given[name] = value.strip()
    missing = [name for name in PARAMETERS if name not in given]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")

    delays = [number(item, "unit_delays_ps") for item in given["unit_delays_ps"].split(",")]
    if not delays or min(delays) <= 0:
        raise ParameterError("unit_delays_ps: needs positive delays")
    fin = number(given["fin_hz"], "fin_hz")
    if fin <= 0:
        raise ParameterError("fin_hz: must be positive")
    return Parameters(
        fin_hz=fin,
        unit_delays_ps=delays,
        b_over_a=number(given["b_over_a"], "b_over_a"),
        path_sep_deg=number(given["path_sep_deg"], "path_sep_deg"),
        path_q_over_i=number(given["path_q_over_i"], "path_q_over_i"),
        trunk_h3_i=polar(given["trunk_h3_i"], "trunk_h3_i"),
        trunk_h3_q=polar(given["trunk_h3_q"], "trunk_h3_q"),
        angles_deg={
            "pi24": number(given["angle_pi24_deg"], "angle_pi24_deg"),
            "pi22": number(given["angle_pi22_deg"], "angle_pi22_deg"),
            "pi17": number(given["angle_pi17_deg"], "angle_pi17_deg"),
            "pi22r": number(given["angle_pi22r_deg"], "angle_pi22r_deg"),
            "pi24r": 90.0 + number(given["angle_pi24_deg"], "angle_pi24_deg"),
        },
        cell_h3={name: polar(given[f"h3_{name}"], f"h3_{name}") for name in ("pi24", "pi22", "pi17", "pi22r")}
        | {"pi24r": polar(given["h3_pi24"], "h3_pi24")},
        pair_h3_gain=polar(given["pair_h3_gain"], "pair_h3_gain"),
        converter_h3_gain=polar(given["converter_h3_gain"], "converter_h3_gain"),
        converter_delay_slope_ps=number(given["converter_delay_slope_ps"], "converter_delay_slope_ps"),
    )


def write_parameters(parameters, path):
    def pol(value):
        return f"{abs(value):.6g}, {math.degrees(np.angle(value)):.4f}"

    lines = [
        f"fin_hz = {parameters.fin_hz:.6g}",
        "unit_delays_ps = " + ", ".join(f"{delay:.4f}" for delay in parameters.unit_delays_ps),
        f"b_over_a = {parameters.b_over_a:.6f}",
        f"path_sep_deg = {parameters.path_sep_deg:.4f}",
        f"path_q_over_i = {parameters.path_q_over_i:.6f}",
        f"trunk_h3_i = {pol(parameters.trunk_h3_i)}",
        f"trunk_h3_q = {pol(parameters.trunk_h3_q)}",
        f"angle_pi24_deg = {parameters.angles_deg['pi24']:.4f}",
        f"angle_pi22_deg = {parameters.angles_deg['pi22']:.4f}",
        f"angle_pi17_deg = {parameters.angles_deg['pi17']:.4f}",
        f"angle_pi22r_deg = {parameters.angles_deg['pi22r']:.4f}",
        *(f"h3_{name} = {pol(parameters.cell_h3[name])}" for name in ("pi24", "pi22", "pi17", "pi22r")),
        f"pair_h3_gain = {pol(parameters.pair_h3_gain)}",
        f"converter_h3_gain = {pol(parameters.converter_h3_gain)}",
        f"converter_delay_slope_ps = {parameters.converter_delay_slope_ps:.4f}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# line and quadrature stage

def line_phase_deg(parameters):
    return 360.0 * parameters.fin_hz * sum(parameters.unit_delays_ps) * 1e-12


def quadrature(parameters):
    """Fundamentals of I = A + B and Q = B - A, with A = 1 and B lagging by the line phase."""
    a = 1.0
    b = parameters.b_over_a * np.exp(-1j * math.radians(line_phase_deg(parameters)))
    return a + b, b - a


def line_quadrature_error_deg(parameters):
    """Q's lag behind I less 90 deg; zero whenever B is A delayed, whatever the line phase."""
    i, q = quadrature(parameters)
    return (math.degrees(np.angle(i) - np.angle(q)) - 90.0 + 180.0) % 360.0 - 180.0


def quadrature_error_deg(parameters):
    """Q' lag behind I' at the trunks less 90 deg: the line's share and the limiters' AM-PM."""
    return line_quadrature_error_deg(parameters) + parameters.path_sep_deg - 90.0


# trunks and interpolators

def trunks(parameters):
    """Fundamental and third-harmonic phasors of I' and Q', I' fundamental = 1 at 0 deg."""
    delta = math.radians(quadrature_error_deg(parameters))
    i1 = 1.0 + 0j
    q1 = parameters.path_q_over_i * np.exp(-1j * (math.pi / 2 + delta))
    return {"i": (i1, third(i1, parameters.trunk_h3_i)), "q": (q1, third(q1, parameters.trunk_h3_q))}


def third(fundamental, shape):
    """Third-harmonic phasor of a wave whose harmonic, in its own time frame, is shape."""
    return shape * abs(fundamental) * np.exp(3j * np.angle(fundamental))


def effective_weights(parameters, cell):
    """Weights on A and B that give the cell's measured angle with B 90 deg behind A.

    pi22r is measured with A 90 deg behind B and its angle taken behind B.
    """
    a, b = WEIGHTS[cell]
    size = math.hypot(a, b)
    angle = math.radians(parameters.angles_deg[cell])
    if cell in ("pi22r", "pi24r"):
        return size * math.sin(angle), size * math.cos(angle)
    return size * math.cos(angle), size * math.sin(angle)


def interpolator_outputs(parameters):
    """Fundamental and third-harmonic phasors at each interpolator output."""
    trunk = trunks(parameters)
    outputs = []
    for cell, (name_a, sign_a), (name_b, sign_b) in WIRING:
        weight_a, weight_b = effective_weights(parameters, cell)
        a1, a3 = (sign_a * value for value in trunk[name_a])
        b1, b3 = (sign_b * value for value in trunk[name_b])
        y1 = weight_a * a1 + weight_b * b1
        y3 = parameters.pair_h3_gain * (weight_a * a3 + weight_b * b3) + third(y1, parameters.cell_h3[cell])
        outputs.append((y1, y3))
    return outputs


# crossings

def rising_crossing_deg(y1, y3):
    """Phase of the rising zero crossing of Re(y1 e^jx + y3 e^3jx), in degrees behind x = -90."""
    start = -math.pi / 2 - np.angle(y1)
    x = start
    for _ in range(50):
        value = (y1 * np.exp(1j * x) + y3 * np.exp(3j * x)).real
        slope = (1j * y1 * np.exp(1j * x) + 3j * y3 * np.exp(3j * x)).real
        if slope <= 0:
            raise ParameterError("the third harmonic is too large for a single rising crossing")
        step = value / slope
        x -= step
        if abs(step) < 1e-13:
            break
    else:
        raise ParameterError("the crossing search did not converge")
    return math.degrees(x + math.pi / 2)


def core_phases(parameters):
    """The sixteen phases at the interpolator outputs, against output 0."""
    crossings = [rising_crossing_deg(y1, y3) for y1, y3 in interpolator_outputs(parameters)]
    theta = np.array(crossings + [value + 180.0 for value in crossings])
    return phase.slot(theta - theta[0], np.arange(OUTPUTS))


def output_phases(parameters):
    """The sixteen phases at the converter outputs, against output 0.

    The converter follows the fundamental and only part of the third harmonic, and its
    delay changes with the fundamental's amplitude. Both swapped converters see the
    same wave shifted by half a period, since only odd harmonics are modelled.
    """
    outputs = interpolator_outputs(parameters)
    full = abs(outputs[0][0])
    period_ps = 1e12 / parameters.fin_hz
    theta = []
    for y1, y3 in outputs:
        edge = rising_crossing_deg(y1, parameters.converter_h3_gain * y3)
        delay_ps = parameters.converter_delay_slope_ps * (1.0 - abs(y1) / full) / 0.2
        theta.append(edge + 360.0 * delay_ps / period_ps)
    theta = np.array(theta + [value + 180.0 for value in theta])
    return phase.slot(theta - theta[0], np.arange(OUTPUTS))


def figures(theta):
    step = phase.steps(theta)
    return {"step_err_deg": phase.step_error(step), "rms_err_deg": phase.rms_error(step), "inl_deg": phase.inl(theta)}


# ideal interpolation, for checks

def ideal_phases(weights, q_over_i=1.0, quadrature_error_deg=0.0, shape_i=0j, shape_q=0j):
    """Phases of the weighted sums a I + b Q for weights (a, b), I at 0 deg, Q lagging."""
    q1 = q_over_i * np.exp(-1j * (math.pi / 2 + math.radians(quadrature_error_deg)))
    i3, q3 = third(1.0, shape_i), third(q1, shape_q)
    return np.array([rising_crossing_deg(a + b * q1, a * i3 + b * q3) for a, b in weights])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase errors of the sixteen outputs from block parameters.")
    parser.add_argument("parameters", help="file of 'name = value' lines")
    args = parser.parse_args(argv)
    try:
        parameters = read_parameters(args.parameters)
        theta = output_phases(parameters)
        core = core_phases(parameters)
    except ParameterError as error:
        print(f"jewel_model.py: {error}", file=sys.stderr)
        return 1

    print(f"line_phase_deg = {line_phase_deg(parameters):.4f}")
    print(f"quadrature_error_deg = {quadrature_error_deg(parameters):.4f}")
    for prefix, values in (("core_", core), ("", theta)):
        for name, value in figures(values).items():
            print(f"{prefix}{name} = {value:.4f}")
    for k in range(OUTPUTS):
        print(f"phase_{k:02d}_deg = {theta[k]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
