import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import phase  # noqa: E402
from model import bench  # noqa: E402
from model import jewel_model as model  # noqa: E402

EXACT_ANGLES = {"pi24": 0.0, "pi22": 22.5, "pi17": 45.0, "pi22r": 67.5, "pi24r": 90.0}
TARGET = 22.5 * np.arange(16)


def exact(**changes):
    """No error anywhere: exact weights, B a delayed copy of A, equal trunks, no harmonic."""
    parameters = model.Parameters(fin_hz=1e9, unit_delays_ps=[80.0, 85.0, 95.0], b_over_a=1.0,
                                  path_sep_deg=90.0, path_q_over_i=1.0, angles_deg=dict(EXACT_ANGLES),
                                  pair_h3_gain=1.0 + 0j, converter_h3_gain=1.0 + 0j, converter_delay_slope_ps=0.0)
    return replace(parameters, **changes)


def errors(theta):
    return (np.asarray(theta) - TARGET + 180.0) % 360.0 - 180.0


# known answers

def test_exact_weights_give_no_step_error():
    for theta in (model.output_phases(exact()), model.core_phases(exact())):
        assert np.max(np.abs(errors(theta))) < 1e-9
        assert model.figures(theta)["step_err_deg"] < 1e-9


def test_equal_ends_give_quadrature_at_any_line_phase():
    for delays in ([50.0, 50.0, 50.0], [110.0, 100.0, 120.0]):
        assert abs(model.line_quadrature_error_deg(exact(unit_delays_ps=delays))) < 1e-9


@pytest.mark.parametrize("delta", [0.4, -0.7])
def test_quadrature_error_gives_delta_sin_squared(delta):
    theta = model.output_phases(exact(path_sep_deg=90.0 + delta))
    angle = np.radians(TARGET)
    expected = delta * np.sin(angle) ** 2
    assert np.max(np.abs(errors(theta) - expected)) < 0.01 * abs(delta)
    assert np.max(np.abs(errors(theta))) > 0.9 * abs(delta)


@pytest.mark.parametrize("epsilon", [0.02, -0.03])
def test_amplitude_ratio_gives_half_epsilon_sin_two_theta(epsilon):
    theta = model.output_phases(exact(path_q_over_i=1.0 + epsilon))
    expected = np.degrees(epsilon / 2 * np.sin(2 * np.radians(TARGET)))
    assert np.max(np.abs(errors(theta) - expected)) < 0.03 * np.max(np.abs(expected))


def test_unequal_line_ends_give_the_quadrature_error_of_their_phasors():
    parameters = exact(b_over_a=0.95, unit_delays_ps=[100.0, 100.0, 100.0])
    phi = math.radians(108.0)
    i, q = 1 + 0.95 * np.exp(-1j * phi), 0.95 * np.exp(-1j * phi) - 1
    assert model.line_quadrature_error_deg(parameters) == pytest.approx(
        math.degrees(np.angle(i) - np.angle(q)) - 90.0, abs=1e-9)
    assert abs(model.line_quadrature_error_deg(parameters)) > 0.5


def synthetic_interpolators(fin, shape, periods=4.2, step=0.5e-12):
    """The eight interpolator outputs as phase.py reads them, from trunks with a third harmonic."""
    time = np.arange(0.0, periods / fin, step)
    omega = 2 * math.pi * fin
    magnitude, angle = abs(shape), np.angle(shape)

    def trunk(delay):
        x = omega * (time - delay)
        return np.cos(x) + magnitude * np.cos(3 * x + angle)

    i_wave, q_wave = trunk(0.0), trunk(0.25 / fin)
    pairs = []
    for k in range(8):
        a, b = math.cos(math.radians(22.5 * k)), math.sin(math.radians(22.5 * k))
        out = a * i_wave + b * q_wave
        pairs += [1.0 + 0.1 * out, 1.0 - 0.1 * out]
    return time, np.array(pairs)


@pytest.mark.parametrize("shape", [0.04 * np.exp(1j * 0.3), 0.02 * np.exp(-2.0j), 0.05j])
def test_third_harmonic_matches_the_phase_measurement(shape):
    fin = 1e9
    time, pairs = synthetic_interpolators(fin, shape)
    phases_ok, problems, figures = phase.measure_interpolators(time, pairs, fin)
    assert phases_ok == 16 and not problems
    measured = np.array([figures[f"phase_{k:02d}_deg"] for k in range(16)])

    theta = model.core_phases(exact(trunk_h3_i=shape, trunk_h3_q=shape))
    assert np.max(np.abs(theta - measured)) < 0.005
    assert figures["step_err_deg"] > 0.5


def test_converter_that_ignores_the_harmonic_follows_the_fundamental():
    parameters = exact(trunk_h3_i=0.05j, trunk_h3_q=0.05j, converter_h3_gain=0j)
    assert np.max(np.abs(errors(model.output_phases(parameters)))) < 1e-9
    assert np.max(np.abs(errors(model.core_phases(parameters)))) > 1.0


def test_parameter_file_round_trip(tmp_path):
    parameters = exact(trunk_h3_i=0.03 * np.exp(0.5j), path_sep_deg=88.7, b_over_a=0.97)
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters, path)
    read = model.read_parameters(path)
    assert np.allclose(model.output_phases(read), model.output_phases(parameters), atol=1e-3)


# broken inputs

def written(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    model.write_parameters(exact(), path)
    path.write_text(edit(path.read_text()))
    return path


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("path_sep_deg")),
    lambda text: text.replace("b_over_a = 1.000000", "b_over_a = one"),
    lambda text: text.replace("b_over_a = 1.000000", "b_over_a = nan"),
    lambda text: text.replace("trunk_h3_i = 0, 0.0000", "trunk_h3_i = 0"),
    lambda text: text + "b_over_a = 1.0\n",
    lambda text: text + "gain_extra = 2\n",
    lambda text: text.replace("unit_delays_ps = ", "unit_delays_ps = -5, "),
    lambda text: text + "this line has no value\n",
])
def test_missing_or_garbled_parameters_fail(tmp_path, edit):
    path = written(tmp_path, edit)
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "jewel_model.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "rms_err_deg" not in result.stdout


def test_missing_parameter_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "jewel_model.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_model_prints_its_figures(tmp_path):
    path = written(tmp_path, lambda text: text)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "jewel_model.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "rms_err_deg = 0.0000" in result.stdout


@pytest.mark.parametrize("content", ["", "time va\n", "time va vb\n0 1\n", "time va\n0 x\n1 2\n"])
def test_broken_bench_record_fails(tmp_path, content):
    path = tmp_path / "line.txt"
    path.write_text(content)
    with pytest.raises(bench.BenchError):
        bench.read_record(path)


def test_bench_without_its_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "none")})
    assert result.returncode == 1
    assert "agree_deg" not in result.stdout and "jitter_fs" not in result.stdout
