#!/usr/bin/env python3
import argparse
import os
import sys
import warnings

# keep numpy to one thread, because this runs beside single-threaded simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

OUTPUTS = 16
BIAS_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 0.5
END_ERROR_DEG = 0.1
STEADY_PERIODS = 10
STEADY_DRIFT_DEG = 0.05
NOISE_SHARE = 0.25
HOLD_PERIODS = 20
END_PERIODS = 10
COLUMNS = ["time", "v(vdd)", "v(phase)", "v(xdut.vbn)"] + [f"v(out{k})" for k in range(OUTPUTS)]


class RecordError(Exception):
    pass


def read_record(path):
    """Columns of a wrdata file by name; the names in COLUMNS must all be there."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore")
            names = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise RecordError(f"garbled data in {path}: {error}")

    missing = [name for name in COLUMNS if name not in names]
    if missing or len(set(names)) != len(names):
        raise RecordError(f"header of {path} lacks {' '.join(missing) or 'unique names'}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise RecordError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"time in {path} does not increase")
    return {name: data[:, names.index(name)] for name in names}


# edges and phases

def crossings(time, wave, rising=True):
    """Times at which wave crosses zero, linearly interpolated between samples."""
    if not rising:
        wave = -wave
    i = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    return time[i] - wave[i] * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def period_means(time, wave, edges):
    """Mean of wave over each interval between successive edges, by the trapezoid rule."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    at = np.interp(edges, time, area)
    return np.diff(at) / np.diff(edges)


def wrapped(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def settle_time(times, inside):
    """Time of the first entry after which every entry is inside; None if the last one is not."""
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        return None
    return times[outside[-1] + 1]


class Run:
    """Clock period, output edges and per-period phases of one record."""

    def __init__(self, record, name):
        self.name = name
        self.time = record["time"]
        self.vdd = record["v(vdd)"]
        self.clock = crossings(self.time, record["v(phase)"] - 0.5)
        if self.clock.size < STEADY_PERIODS + 2:
            raise RecordError(f"the {name} run holds {self.clock.size} input clock edges")
        self.period = float(np.median(np.diff(self.clock)))
        self.vbn = period_means(self.time, record["v(xdut.vbn)"], self.clock)
        self.vbn_start = record["v(xdut.vbn)"][0]
        self.edges = [crossings(self.time, record[f"v(out{k})"] - self.vdd / 2) for k in range(OUTPUTS)]
        self.waves = [record[f"v(out{k})"] for k in range(OUTPUTS)]

    def problems(self):
        """Outputs that stop toggling or no longer swing rail to rail at the end."""
        found = []
        recent = self.time >= self.time[-1] - 3 * self.period
        for k in range(OUTPUTS):
            if self.edges[k].size < 4 or self.edges[k][-1] < self.time[-1] - 1.5 * self.period:
                found.append(f"OUT{k} does not toggle at the end of the {self.name} run")
            elif self.waves[k][recent].max() < 0.9 * self.vdd[-1] or self.waves[k][recent].min() > 0.1 * self.vdd[-1]:
                found.append(f"OUT{k} does not swing rail to rail at the end of the {self.name} run")
        return found

    def phases(self):
        """Phase of every output behind OUT0 in each period, degrees, and the OUT0 edge times."""
        reference = self.edges[0]
        theta = []
        for k in range(OUTPUTS):
            later = np.searchsorted(self.edges[k], reference)
            valid = later < self.edges[k].size
            delay = np.full(reference.size, np.nan)
            delay[valid] = self.edges[k][later[valid]] - reference[valid]
            theta.append(360.0 * delay / self.period)
        theta = np.array(theta)
        complete = np.all(np.isfinite(theta), axis=0)
        return theta[:, complete], reference[complete]


def steady_state(run):
    """Phases of the run held at full supply, and their spread over its last periods."""
    theta, _ = run.phases()
    if theta.shape[1] < STEADY_PERIODS:
        raise RecordError(f"the steady run holds {theta.shape[1]} periods with every output toggling")
    window = theta[:, -STEADY_PERIODS:]
    phases = np.mean(window, axis=1)
    noise = float(np.max(np.abs(window - phases[:, None])))
    half = STEADY_PERIODS // 2
    drift = float(np.max(np.abs(np.mean(window[:, -half:], axis=1) - np.mean(window[:, :half], axis=1))))
    problems = []
    if drift > STEADY_DRIFT_DEG:
        problems.append(f"the steady run's phases still move by {drift:.3f} deg")
    if noise > NOISE_SHARE * PHASE_TOLERANCE_DEG:
        problems.append(f"the steady run's phases scatter by {noise:.3f} deg, too close to the {PHASE_TOLERANCE_DEG} deg tolerance")
    return phases, noise, problems


def measure(startup, steady):
    """Start-up figures in seconds and degrees, and the problems found."""
    ramp = Run(startup, "start-up")
    held = Run(steady, "steady")
    problems = ramp.problems() + held.problems()
    if problems:
        return None, problems
    phases, noise, problems = steady_state(held)
    ramp_end = ramp.time[np.argmax(ramp.vdd >= ramp.vdd[-1] * (1 - 1e-6))]

    # VBN, averaged over each input period so that the tails' ripple does not count, against
    # its operating point at full supply. The steady run's own VBN would read low, because the
    # clock's start pulls it down by up to 0.35 % and the loop takes over 100 ns to recover.
    bias = held.vbn_start
    bias_time = settle_time(ramp.clock[1:], np.abs(ramp.vbn - bias) <= BIAS_TOLERANCE * bias)

    # every output against its place in the steady run, period by period
    theta, reference = ramp.phases()
    if theta.shape[1] < HOLD_PERIODS:
        raise RecordError(f"the start-up run holds {theta.shape[1]} periods with every output toggling")
    error = np.abs(wrapped(theta - phases[:, None]))
    phase_time = settle_time(reference, np.max(error, axis=0) <= PHASE_TOLERANCE_DEG)
    end_error = float(np.max(np.abs(np.mean(wrapped(theta[:, -END_PERIODS:] - phases[:, None]), axis=1))))

    if bias_time is None or phase_time is None:
        problems.append("bias or phases are not settled at the end of the start-up run")
    elif np.count_nonzero(reference >= max(phase_time, bias_time)) < HOLD_PERIODS:
        problems.append(f"bias and phases settled less than {HOLD_PERIODS} periods before the end")
    else:
        for k, found in enumerate(ramp.edges):
            late = found[found > phase_time]
            if late.size and np.max(np.diff(late), initial=0.0) > 1.5 * ramp.period:
                problems.append(f"OUT{k} misses a period after the phases settled")
    if end_error > END_ERROR_DEG:
        problems.append(f"the start-up run ends {end_error:.3f} deg away from the steady phases")
    if problems:
        return None, problems
    return {"bias": bias_time - ramp_end, "phases": phase_time - ramp_end, "noise": noise, "end_error": end_error}, []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up time from the records of the start-up bench.")
    parser.add_argument("folder", nargs="?", help="folder with startup.txt and steady.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RecordError("no folder given and SIGNOFF_DIR is not set")
        figures, problems = measure(read_record(os.path.join(folder, "startup.txt")),
                                    read_record(os.path.join(folder, "steady.txt")))
    except RecordError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    if problems:
        print("run rejected: " + "; ".join(problems))
        return 0
    print(f"noise_deg = {figures['noise']:.4f}")
    print(f"end_error_deg = {figures['end_error']:.4f}")
    print(f"bias_ns = {1e9 * figures['bias']:.2f}")
    print(f"phases_ns = {1e9 * figures['phases']:.2f}")
    print(f"time_ns = {1e9 * max(figures['bias'], figures['phases']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
