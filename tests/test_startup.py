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
STOP = 120e-9
STEP = 5e-12
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NAMES = ["time", "v(vdd)", "v(phase)", "v(xdut.vbn)"] + [f"v(out{k})" for k in range(16)]


def square(time, delay):
    tau = (time - delay + EDGE / 2) % PERIOD
    return np.interp(tau, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, 1, 1, 0, 0])


def waves(time, error_ps=10.0, tau=10e-9, stuck=None):
    """Ramp, clock, VBN settling with 5 ns, and outputs whose phase errors decay with tau."""
    after = np.clip(time - RAMP, 0, None)
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    vbn = 0.6 * (1 - np.exp(-time / 5e-9))
    columns = [vdd, square(time, 0.0), vbn]
    for k in range(16):
        error = (k % 3) / 2 * error_ps * 1e-12 * np.exp(-after / tau)
        out = vdd * square(time, 0.3e-9 + k * PERIOD / 16 + error)
        columns.append(np.zeros_like(time) if k == stuck else out)
    return columns


def write(path, time, columns, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns]), fmt="%.9e")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture
def time():
    return np.arange(0, STOP + STEP / 2, STEP)


# known answer: the worst output's 3.6 deg decays below 0.5 deg 19.7 ns after the ramp

def test_settling_time(tmp_path, time):
    result, figures = run(write(tmp_path / "startup.txt", time, waves(time)))
    assert result.returncode == 0, result.stderr
    assert figures["phases_ns"] == pytest.approx(10 * np.log(3.6 / 0.5), abs=1.0)
    assert figures["bias_ns"] == pytest.approx(5 * np.log(100) - 20, abs=1.0)
    assert figures["time_ns"] == figures["phases_ns"]


def test_slower_settling_reads_longer(tmp_path, time):
    _, fast = run(write(tmp_path / "fast.txt", time, waves(time)))
    _, slow = run(write(tmp_path / "slow.txt", time, waves(time, tau=20e-9)))
    assert slow["time_ns"] == pytest.approx(2 * fast["time_ns"], abs=1.5)


# runs that must give no figure

def test_stuck_output_is_rejected(tmp_path, time):
    result, figures = run(write(tmp_path / "startup.txt", time, waves(time, stuck=7)))
    assert result.returncode == 0
    assert "time_ns" not in figures
    assert "OUT7" in result.stdout


def test_unsettled_end_is_rejected(tmp_path, time):
    result, figures = run(write(tmp_path / "startup.txt", time, waves(time, error_ps=40.0, tau=200e-9)))
    assert "time_ns" not in figures
    assert "run rejected" in result.stdout


# garbled input

def test_missing_column_fails(tmp_path, time):
    path = write(tmp_path / "startup.txt", time, waves(time)[:-1], NAMES[:-1])
    result, figures = run(path)
    assert result.returncode != 0
    assert not figures


def test_garbled_number_fails(tmp_path, time):
    path = write(tmp_path / "startup.txt", time, waves(time))
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert not figures
