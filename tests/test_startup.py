import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "startup.py"

PERIOD = 1e-9
VDD = 1.2
EDGE = 40e-12
RAMP = 20e-9
STOP = 150e-9
HELD = 30e-9
STEP = 5e-12
VBN = 0.6
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NAMES = ["time", "v(vdd)", "v(phase)", "v(xdut.vbn)"] + [f"v(out{k})" for k in range(16)]


def square(time, delay):
    tau = (time - delay + EDGE / 2) % PERIOD
    return np.interp(tau, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, 1, 1, 0, 0])


def place(k):
    return 0.3e-9 + k * PERIOD / 16 + (k % 4) * 0.4e-12


def startup_waves(time, error_ps=10.0, tau=10e-9, bias_tau=5e-9, offset_ps=0.0, stuck=None):
    """Ramp, clock, VBN settling with bias_tau, and outputs whose phase errors decay with tau."""
    after = np.clip(time - RAMP, 0, None)
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    vbn = VBN * (1 - np.exp(-time / bias_tau))
    columns = [vdd, square(time, 0.0), vbn]
    for k in range(16):
        error = (k % 3) / 2 * error_ps * 1e-12 * np.exp(-after / tau) + (k == 5) * offset_ps * 1e-12
        out = vdd * square(time, place(k) + error)
        columns.append(np.zeros_like(time) if k == stuck else out)
    return columns


def steady_waves(time, noise_ps=0.0, drift_ps=0.0):
    """Full supply from the start, outputs in their places with a scatter and a drift on OUT9."""
    scatter = np.random.default_rng(3).normal(0.0, noise_ps * 1e-12, 16)
    columns = [np.full_like(time, VDD), square(time, 0.0), np.full_like(time, VBN)]
    for k in range(16):
        wobble = scatter[k] * np.sin(2 * np.pi * time / (3.3 * PERIOD)) + (k == 9) * drift_ps * 1e-12 * time / HELD
        columns.append(VDD * square(time, place(k) + wobble))
    return columns


def write(path, time, columns, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns]), fmt="%.9e")
    return path


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def bench(folder, startup=None, steady=None):
    time = np.arange(0, STOP + STEP / 2, STEP)
    held = np.arange(0, HELD + STEP / 2, STEP)
    write(folder / "startup.txt", time, startup or startup_waves(time))
    write(folder / "steady.txt", held, steady or steady_waves(held))
    return run(folder)


@pytest.fixture
def time():
    return np.arange(0, STOP + STEP / 2, STEP)


# known answers: the worst output's 3.6 deg decays below 0.5 deg 19.7 ns after the ramp,
# and VBN enters 1 % of its final value 5 ln 100 ns after zero, 3 ns after the ramp

def test_settling_time(tmp_path):
    result, figures = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phases_ns"] == pytest.approx(10 * np.log(3.6 / 0.5), abs=1.0)
    assert figures["bias_ns"] == pytest.approx(5 * np.log(100) - 20, abs=1.0)
    assert figures["time_ns"] == figures["phases_ns"]
    assert figures["noise_deg"] < 0.01


def test_slower_settling_reads_longer(tmp_path, time):
    _, fast = bench(tmp_path)
    _, slow = bench(tmp_path, startup_waves(time, tau=20e-9))
    assert slow["time_ns"] == pytest.approx(2 * fast["time_ns"], abs=1.5)


def test_later_bias_sets_the_time(tmp_path, time):
    result, figures = bench(tmp_path, startup_waves(time, bias_tau=15e-9))
    assert result.returncode == 0, result.stderr
    assert figures["bias_ns"] == pytest.approx(15 * np.log(100) - 20, abs=1.0)
    assert figures["bias_ns"] > figures["phases_ns"]
    assert figures["time_ns"] == figures["bias_ns"]


# runs that must give no figure

def test_stuck_output_is_rejected(tmp_path, time):
    result, figures = bench(tmp_path, startup_waves(time, stuck=7))
    assert result.returncode == 0
    assert "time_ns" not in figures
    assert "OUT7" in result.stdout


def test_unsettled_end_is_rejected(tmp_path, time):
    result, figures = bench(tmp_path, startup_waves(time, error_ps=40.0, tau=200e-9))
    assert "time_ns" not in figures
    assert "not settled" in result.stdout


def test_other_end_state_is_rejected(tmp_path, time):
    # 0.8 ps (0.29 deg) stays inside the 0.5 deg band but misses the steady phases by 0.1 deg
    result, figures = bench(tmp_path, startup_waves(time, offset_ps=0.8))
    assert "time_ns" not in figures
    assert "away from the steady phases" in result.stdout


def test_slow_bias_is_rejected(tmp_path, time):
    result, figures = bench(tmp_path, startup_waves(time, bias_tau=60e-9))
    assert "time_ns" not in figures
    assert "not settled" in result.stdout


def test_late_bias_without_hold_is_rejected(tmp_path, time):
    result, figures = bench(tmp_path, startup_waves(time, bias_tau=30e-9))
    assert "time_ns" not in figures
    assert "less than 20 periods" in result.stdout


def test_noisy_steady_run_is_rejected(tmp_path):
    held = np.arange(0, HELD + STEP / 2, STEP)
    result, figures = bench(tmp_path, steady=steady_waves(held, noise_ps=1.0))
    assert "time_ns" not in figures
    assert "scatter" in result.stdout


def test_drifting_steady_run_is_rejected(tmp_path):
    held = np.arange(0, HELD + STEP / 2, STEP)
    result, figures = bench(tmp_path, steady=steady_waves(held, drift_ps=1.0))
    assert "time_ns" not in figures
    assert "still move" in result.stdout


# garbled input

def test_missing_column_fails(tmp_path, time):
    write(tmp_path / "startup.txt", time, startup_waves(time)[:-1], NAMES[:-1])
    held = np.arange(0, HELD + STEP / 2, STEP)
    write(tmp_path / "steady.txt", held, steady_waves(held))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_garbled_number_fails(tmp_path):
    bench(tmp_path)
    path = tmp_path / "steady.txt"
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_missing_steady_record_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "steady.txt").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures
