#!/usr/bin/env python3
import argparse
import os
import re
import sys
import warnings

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

OUTPUTS = 16
BIAS_TOLERANCE = 0.01
BIAS_DRIFT = 0.001
PHASE_TOLERANCE_DEG = 0.5
DRIFT_DEG = 0.1
DRIFT_PERIODS = 10
FINAL_PERIODS = 3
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


def settle_time(times, values, final, tolerance):
    """Time of the first sample after which every value stays within tolerance of final."""
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        return None
    return times[outside[-1] + 1]


def wrapped(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def measure(record):
    """Start-up times in seconds after the end of the ramp, and the problems found."""
    time = record["time"]
    vdd = record["v(vdd)"]
    final_vdd = vdd[-1]
    ramp_end = time[np.argmax(vdd >= final_vdd * (1 - 1e-6))]

    clock = crossings(time, record["v(phase)"] - 0.5)
    if clock.size < DRIFT_PERIODS + FINAL_PERIODS + 2:
        raise RecordError(f"the record holds {clock.size} input clock edges")
    period = float(np.median(np.diff(clock)))
    problems = []

    # bias, averaged over each input period so that the tails' ripple does not count
    vbn = period_means(time, record["v(xdut.vbn)"], clock)
    bias_final = vbn[-1]
    if abs(vbn[-1] - vbn[-1 - DRIFT_PERIODS]) > BIAS_DRIFT * bias_final:
        problems.append(f"VBN still moves by {1e3 * (vbn[-1] - vbn[-1 - DRIFT_PERIODS]):.2f} mV over the last {DRIFT_PERIODS} periods")
    bias_time = settle_time(clock[1:], vbn, bias_final, BIAS_TOLERANCE * bias_final)

    # rising edges of every output, each against the latest input edge, in degrees
    edges = [crossings(time, record[f"v(out{k})"] - vdd / 2) for k in range(OUTPUTS)]
    for k, found in enumerate(edges):
        if found.size < FINAL_PERIODS + 1 or found[-1] < time[-1] - 1.5 * period:
            problems.append(f"OUT{k} does not toggle at the end")
    if problems:
        return None, problems

    # phases of the sixteen outputs against OUT0, period by period, from the last output edge back
    reference = edges[0]
    theta = []
    for k in range(OUTPUTS):
        later = np.searchsorted(edges[k], reference)
        valid = later < edges[k].size
        delay = np.full(reference.size, np.nan)
        delay[valid] = edges[k][later[valid]] - reference[valid]
        theta.append(360.0 * delay / period)
    theta = np.array(theta)
    complete = np.all(np.isfinite(theta), axis=0)
    theta, reference = theta[:, complete], reference[complete]
    if theta.shape[1] < DRIFT_PERIODS + FINAL_PERIODS:
        raise RecordError(f"the record holds {theta.shape[1]} periods with every output toggling")
    final = theta[:, -1]

    # a slow drift stays close to its own end, so the end itself is checked against
    # the mean of the same periods ten periods earlier
    late = np.mean(wrapped(theta[:, -FINAL_PERIODS:] - final[:, None]), axis=1)
    early = np.mean(wrapped(theta[:, -FINAL_PERIODS - DRIFT_PERIODS:-DRIFT_PERIODS] - final[:, None]), axis=1)
    moved = np.max(np.abs(late - early))
    if moved > DRIFT_DEG:
        problems.append(f"a phase moved by {moved:.3f} deg over the last {DRIFT_PERIODS} periods")

    # every output edge in its place, and no period missed by any output after that
    deviation = np.max(np.abs(wrapped(theta - final[:, None])), axis=0)
    phase_time = settle_time(reference, deviation, 0.0, PHASE_TOLERANCE_DEG)
    for k, found in enumerate(edges):
        late = found[found > (phase_time or 0.0)]
        if late.size and np.max(np.diff(late), initial=0.0) > 1.5 * period:
            problems.append(f"OUT{k} misses a period after its phase settled")

    # rail to rail over the last periods
    recent = time >= time[-1] - FINAL_PERIODS * period
    for k in range(OUTPUTS):
        wave = record[f"v(out{k})"][recent]
        if wave.max() < 0.9 * final_vdd or wave.min() > 0.1 * final_vdd:
            problems.append(f"OUT{k} does not swing rail to rail at the end")

    if bias_time is None or phase_time is None:
        problems.append("bias or phases are not settled at the end")
    if problems:
        return None, problems
    times = {"bias": bias_time - ramp_end, "phases": phase_time - ramp_end}
    return times, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up time from a wrdata record of the start-up bench.")
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.txt)")
    args = parser.parse_args(argv)
    try:
        if args.record is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise RecordError("no record given and SIGNOFF_DIR is not set")
            args.record = os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt")
        times, problems = measure(read_record(args.record))
    except RecordError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    if problems:
        print("run rejected: " + "; ".join(problems))
        return 0
    print(f"bias_ns = {1e9 * times['bias']:.2f}")
    print(f"phases_ns = {1e9 * times['phases']:.2f}")
    print(f"time_ns = {1e9 * max(times.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
