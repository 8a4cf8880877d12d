import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "phase.py"
sys.path.insert(0, str(ROOT))

from measure import phase  # noqa: E402

FIN = 1e9
PERIOD = 1 / FIN
VDD = 1.2
EDGE = 40e-12
OFFSET = 0.37e-9
WEIGHTS = [(24, 0), (22, 9), (17, 17), (9, 22), (0, 24)]
IDEAL_WEIGHTS = [(np.cos(np.radians(22.5 * k)), np.sin(np.radians(22.5 * k))) for k in range(5)]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# synthetic records

def uneven_time(periods=4.4):
    step = np.random.default_rng(7).uniform(0.5e-12, 4e-12, int(periods * PERIOD / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(step)])
    return time[time <= periods * PERIOD]


def square(time, delay, duty=0.5):
    tau = (time - delay + EDGE / 2) % PERIOD
    high = duty * PERIOD
    return VDD * np.interp(tau, [0, EDGE, high, high + EDGE, PERIOD], [0, 1, 1, 0, 0])


def sixteen(time, shift_deg=None, duty=None, order=1):
    shift_deg = shift_deg or {}
    duty = duty or {}
    return [square(time, OFFSET + (order * k / 16 + shift_deg.get(k, 0) / 360) * PERIOD, duty.get(k, 0.5))
            for k in range(16)]


def interpolated(time, i_wave, q_wave, weights=WEIGHTS):
    first = [a * i_wave + b * q_wave for a, b in weights[:4]]
    second = [a * q_wave - b * i_wave for a, b in weights[:4]]
    waves = first + second + [-w for w in first + second]
    scale = max(np.max(np.abs(w)) for w in waves)
    return [VDD / 2 + 0.4 * VDD * w / scale for w in waves]


def write_record(path, time, waves, names=None):
    names = names or ["time"] + [f"v(out{k})" for k in range(16)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time, *waves]), fmt="%.8e")
    return path


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT, env=env)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def measure(path):
    result, figures = run(path, "--fin", FIN, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    return figures


@pytest.fixture
def record(tmp_path):
    return lambda waves, time=None: write_record(tmp_path / "outputs.txt", uneven_time() if time is None else time, waves)


# known answers

def test_ideal_phases(record):
    figures = measure(record(sixteen(uneven_time())))
    assert figures["phases_ok"] == 16
    for k in range(16):
        assert figures[f"phase_{k:02d}_deg"] == pytest.approx(22.5 * k, abs=1e-3)
    for name in ("step_err_deg", "rms_err_deg", "inl_deg", "duty_dev_pct"):
        assert figures[name] == pytest.approx(0, abs=1e-3)


def test_planted_step(record):
    figures = measure(record(sixteen(uneven_time(), shift_deg={5: 3.0})))
    assert figures["phases_ok"] == 16
    assert figures["step_err_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["step_04_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["step_05_deg"] == pytest.approx(-3.0, abs=0.01)
    assert figures["rms_err_deg"] == pytest.approx(np.sqrt(18 / 15), abs=0.01)


def test_duty(record):
    figures = measure(record(sixteen(uneven_time(), duty={9: 0.46})))
    assert figures["duty_dev_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["step_err_deg"] == pytest.approx(0, abs=1e-3)


def test_differential_crossings():
    time = uneven_time()
    wave = 0.2 * np.sin(2 * np.pi * FIN * (time - OFFSET))
    edges = phase.differential_crossings(time, 0.9 + wave, 0.9 - wave)
    assert edges == pytest.approx(OFFSET + PERIOD * np.arange(5), abs=1e-14)
    falling = phase.differential_crossings(time, 0.9 + wave, 0.9 - wave, rising=False)
    assert falling == pytest.approx(OFFSET + PERIOD * (np.arange(4) + 0.5), abs=1e-14)


# swapped edges and sign

def test_swapped_outputs_fail(record):
    waves = sixteen(uneven_time())
    waves[3], waves[4] = waves[4], waves[3]
    assert measure(record(waves))["phases_ok"] == 14


def test_reversed_order_fails(record):
    figures = measure(record(sixteen(uneven_time(), order=-1)))
    assert figures["phases_ok"] < 16
    assert figures["phase_01_deg"] == pytest.approx(-22.5, abs=1e-3)


def test_lead_is_negative(record):
    figures = measure(record(sixteen(uneven_time(), shift_deg={1: -32.5})))
    assert figures["phase_01_deg"] == pytest.approx(-10.0, abs=1e-3)
    assert figures["phases_ok"] == 15
    assert phase.phases([2e-9, 2e-9 - PERIOD / 36], PERIOD)[1] == pytest.approx(-10.0)


# worst case at either end

@pytest.mark.parametrize("first, last", [(3.0, 1.5), (1.5, 3.0)])
def test_worst_step_at_either_end(record, first, last):
    figures = measure(record(sixteen(uneven_time(), shift_deg={1: first, 15: last})))
    assert figures["step_err_deg"] == pytest.approx(3.0, abs=0.01)
    assert abs(figures["step_00_deg"]) == pytest.approx(first, abs=0.01)
    assert abs(figures["step_15_deg"]) == pytest.approx(last, abs=0.01)


def test_worst_inl_at_either_end(record):
    results = []
    for bump in ({1: 2.0, 14: 1.0}, {1: 1.0, 14: 2.0}):
        results.append(measure(record(sixteen(uneven_time(), shift_deg=bump)))["inl_deg"])
    theta = 22.5 * np.arange(16)
    theta[1] += 2.0
    theta[14] += 1.0
    fit = np.polyval(np.polyfit(np.arange(16), theta, 1), np.arange(16))
    assert results == pytest.approx([np.max(np.abs(theta - fit))] * 2, abs=0.01)

    bump = np.zeros(16)
    bump[[0, 15]] = 2.0, 1.0
    assert phase.inl(bump) == pytest.approx(phase.inl(bump[::-1]))


@pytest.mark.parametrize("first, last", [(0.46, 0.48), (0.48, 0.46)])
def test_worst_duty_at_either_end(record, first, last):
    figures = measure(record(sixteen(uneven_time(), duty={0: first, 15: last})))
    assert figures["duty_dev_pct"] == pytest.approx(4.0, abs=0.01)


def test_step_error_picks_either_end():
    step = np.zeros(16)
    step[[0, 15]] = -3.0, 1.5
    assert phase.step_error(step) == phase.step_error(step[::-1]) == 3.0


# quadrature error and I/Q ratio

def quadrature_waves(time, delta=0.0, ratio=1.0, weights=WEIGHTS):
    angle = 2 * np.pi * FIN * (time - OFFSET)
    return interpolated(time, ratio * np.cos(angle), np.cos(angle - np.radians(90 + delta)), weights)


def phasor_figures(delta=0.0, ratio=1.0, weights=WEIGHTS):
    i, q = ratio, np.exp(-1j * np.radians(90 + delta))
    half = [a * i + b * q for a, b in weights[:4]] + [a * q - b * i for a, b in weights[:4]]
    lag = -np.degrees(np.angle(half + [-p for p in half]))
    k = np.arange(16)
    theta = (lag - lag[0] - 22.5 * k + 180) % 360 - 180 + 22.5 * k
    step = np.diff(np.append(theta, theta[0] + 360)) - 22.5
    fit = np.polyval(np.polyfit(k, theta, 1), k)
    return {"step_err_deg": np.max(np.abs(step)),
            "rms_err_deg": np.sqrt(np.mean(step[:15] ** 2)),
            "inl_deg": np.max(np.abs(theta - fit))}


@pytest.mark.parametrize("delta, ratio", [(4.0, 1.0), (0.0, 1.05)])
def test_matches_phasors(record, delta, ratio):
    time = uneven_time()
    figures = measure(record(quadrature_waves(time, delta, ratio), time))
    assert figures["phases_ok"] == 16
    for name, value in phasor_figures(delta, ratio).items():
        assert figures[name] == pytest.approx(value, abs=0.01)


@pytest.mark.xfail(strict=True, reason="the 22:9 weight adds its own 0.25 deg, so delta = 4 deg "
                   "with the 24:0 to 0:24 weights gives a step error of 1.71 deg, not about 1.46")
def test_quadrature_error_size(record):
    time = uneven_time()
    assert measure(record(quadrature_waves(time, delta=4.0), time))["step_err_deg"] == pytest.approx(1.46, rel=0.05)


@pytest.mark.xfail(strict=True, reason="the 22:9 weight adds its own 0.25 deg, so a 1.05 ratio "
                   "with the 24:0 to 0:24 weights gives a step error of 1.21 deg, not about 1.0")
def test_ratio_step_size(record):
    time = uneven_time()
    assert measure(record(quadrature_waves(time, ratio=1.05), time))["step_err_deg"] == pytest.approx(1.0, rel=0.05)


@pytest.mark.xfail(strict=True, reason="a 1.05 ratio with the 24:0 to 0:24 weights gives an INL of 1.61 deg, "
                   "just outside 1.4 to 1.6")
def test_ratio_inl_size(record):
    time = uneven_time()
    assert 1.4 <= measure(record(quadrature_waves(time, ratio=1.05), time))["inl_deg"] <= 1.6


def test_error_sizes_with_exact_weights(record):
    time = uneven_time()
    quadrature = measure(record(quadrature_waves(time, delta=4.0, weights=IDEAL_WEIGHTS), time))
    assert quadrature["step_err_deg"] == pytest.approx(1.46, rel=0.05)
    ratio = measure(record(quadrature_waves(time, ratio=1.05, weights=IDEAL_WEIGHTS), time))
    assert ratio["step_err_deg"] == pytest.approx(1.0, rel=0.05)
    assert 1.4 <= ratio["inl_deg"] <= 1.6


# third harmonic

def test_third_harmonic(record):
    time = uneven_time()
    harmonic = 10 ** (-30 / 20)

    def shape(angle):
        return np.cos(angle) + harmonic * np.cos(3 * angle + np.radians(45))

    angle = 2 * np.pi * FIN * (time - OFFSET)
    figures = measure(record(interpolated(time, shape(angle), shape(angle - np.pi / 2)), time))
    assert figures["phases_ok"] == 16
    assert 2.2 <= figures["step_err_deg"] <= 3.0


# unsettled and missing outputs

def test_missing_output_rejects_run(record):
    waves = sixteen(uneven_time())
    waves[6] = np.zeros_like(waves[6])
    result, figures = run(record(waves), "--fin", FIN, "--vdd", VDD)
    assert result.returncode == 0
    assert figures == {"phases_ok": 15}
    assert "OUT6 missing" in result.stdout


def test_drifting_output_rejects_run(record):
    time = uneven_time()
    waves = sixteen(time)
    waves[3] = square(time, OFFSET + (3 / 16 + 0.5 / 360 * time / PERIOD) * PERIOD)
    result, figures = run(record(waves), "--fin", FIN, "--vdd", VDD)
    assert result.returncode == 0
    assert figures == {"phases_ok": 15}
    assert "OUT3 unsettled" in result.stdout


def test_environment(record):
    path = record(sixteen(uneven_time()))
    env = dict(os.environ, SIGNOFF_DIR=str(path.parent), SIGNOFF_FIN="1000000000.0", SIGNOFF_VDD=str(VDD))
    result, figures = run(env=env)
    assert result.returncode == 0, result.stderr
    assert figures["phases_ok"] == 16


# bad input

def garble(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "outputs.txt", "--fin", FIN, "--vdd", VDD)
    assert result.returncode != 0 and not figures and result.stderr


@pytest.mark.parametrize("case", ["text", "short row", "fifteen outputs", "header", "time", "few periods"])
def test_garbled_file(tmp_path, case):
    path = write_record(tmp_path / "outputs.txt", uneven_time(), sixteen(uneven_time()))
    lines = path.read_text().splitlines()
    if case == "text":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif case == "short row":
        lines[40] = lines[40].rsplit(" ", 1)[0]
    elif case == "fifteen outputs":
        lines = [line.rsplit(" ", 1)[0] for line in lines]
    elif case == "header":
        lines[0] = lines[0].replace("v(out7)", "v(clk)")
    elif case == "time":
        lines[40], lines[41] = lines[41], lines[40]
    elif case == "few periods":
        lines = lines[:len(lines) * 6 // 10]
    result, figures = run(garble(path, lines), "--fin", FIN, "--vdd", VDD)
    assert result.returncode != 0 and not figures and result.stderr


def test_missing_frequency(record):
    path = record(sixteen(uneven_time()))
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_FIN"}
    result, figures = run(path, "--vdd", VDD, env=env)
    assert result.returncode != 0 and not figures and result.stderr


# interpolator outputs

def pairs(time, shift_deg=None, offset=0.0):
    shift_deg = shift_deg or {}
    waves = []
    for k in range(8):
        angle = 2 * np.pi * FIN * (time - OFFSET) - np.radians(22.5 * k + shift_deg.get(k, 0))
        swing = 0.15 * np.sin(angle)
        waves += [VDD - 0.2 + swing + offset / 2, VDD - 0.2 - swing - offset / 2]
    return waves


def interpolator_record(path, time, waves):
    names = ["time"] + [f"v(xdut.p{k}{side})" for k in range(8) for side in "pn"]
    return write_record(path, time, waves, names)


def test_interpolator_phases(tmp_path):
    time = uneven_time()
    path = interpolator_record(tmp_path / "interpolators.txt", time, pairs(time))
    phases_ok, problems, figures = phase.measure_interpolators(*phase.read_interpolators(path), FIN)
    assert phases_ok == 16 and not problems
    assert figures["step_err_deg"] < 0.01
    assert figures["phase_09_deg"] == pytest.approx(202.5, abs=0.01)


def test_interpolator_shift_moves_both_edges(tmp_path):
    time = uneven_time()
    path = interpolator_record(tmp_path / "interpolators.txt", time, pairs(time, {3: 2.0}))
    _, _, figures = phase.measure_interpolators(*phase.read_interpolators(path), FIN)
    assert figures["phase_03_deg"] == pytest.approx(69.5, abs=0.02)
    assert figures["phase_11_deg"] == pytest.approx(249.5, abs=0.02)


def test_interpolator_offset_splits_edges(tmp_path):
    # a dc offset of 0.15 * sin(1 deg) moves the rising crossing late and the falling one early
    time = uneven_time()
    offset = 2 * 0.15 * np.sin(np.radians(1.0))
    waves = pairs(time)
    waves[2 * 5] += offset / 2
    waves[2 * 5 + 1] -= offset / 2
    path = interpolator_record(tmp_path / "interpolators.txt", time, waves)
    _, _, figures = phase.measure_interpolators(*phase.read_interpolators(path), FIN)
    assert figures["phase_05_deg"] == pytest.approx(112.5 - 1.0, abs=0.02)
    assert figures["phase_13_deg"] == pytest.approx(292.5 + 1.0, abs=0.02)


def test_interpolator_record_needs_every_pair(tmp_path):
    time = uneven_time()
    waves = pairs(time)[:-2]
    names = ["time"] + [f"v(xdut.p{k}{side})" for k in range(7) for side in "pn"]
    path = write_record(tmp_path / "interpolators.txt", time, waves, names)
    with pytest.raises(phase.RecordError):
        phase.read_interpolators(path)


def test_converter_skew():
    outputs = {f"phase_{k:02d}_deg": 22.5 * k + (3.0 if k == 6 else 0.0) for k in range(16)}
    core = {f"phase_{k:02d}_deg": 22.5 * k for k in range(16)}
    worst, spread = phase.converter_skew(outputs, core)
    assert worst == pytest.approx(3.0 * 15 / 16)
    assert spread == pytest.approx(3.0 * np.sqrt(15) / 16)


def test_core_only_command(tmp_path):
    time = uneven_time()
    path = interpolator_record(tmp_path / "interpolators.txt", time, pairs(time, {2: 1.0}))
    result = subprocess.run([sys.executable, str(SCRIPT), "--core-only", "--interpolators", str(path),
                             "--fin", str(FIN)], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(FIGURE.findall(result.stdout))
    assert float(figures["step_err_deg"]) == pytest.approx(1.0, abs=0.02)
    assert "core_" not in result.stdout
