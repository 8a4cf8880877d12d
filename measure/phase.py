#!/usr/bin/env python3
import argparse
import os
import re
import sys
import warnings

# keep numpy to one thread, because this runs beside single-threaded simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

OUTPUTS = 16
SLOT = 360.0 / OUTPUTS
SETTLED_DEG = 0.2
PERIODS = 3


class RecordError(Exception):
    pass


# edges

def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, linearly interpolated between samples."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float) - level
    if not rising:
        wave = -wave
    i = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
    return time[i] - wave[i] * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def differential_crossings(time, positive, negative, rising=True):
    return crossings(time, np.asarray(positive, float) - np.asarray(negative, float), 0.0, rising)


# phase figures

def slot(theta, k):
    """theta modulo 360, placed in [k*22.5 - 180, k*22.5 + 180)."""
    low = SLOT * np.asarray(k) - 180.0
    return (np.asarray(theta) - low) % 360.0 + low


def phases(edges, period):
    """Delay of each output's rising edge after the first output's, in degrees."""
    edges = np.asarray(edges, float)
    return slot(360.0 * (edges - edges[0]) / period, np.arange(edges.size))


def steps(theta):
    """theta[i+1] - theta[i] - 22.5, the last one wrapping from output 15 to output 0."""
    theta = np.asarray(theta, float)
    return np.diff(np.append(theta, theta[0] + 360.0)) - SLOT


def step_error(step):
    return float(np.max(np.abs(step)))


def rms_error(step):
    """RMS of the steps 0->1 to 14->15, the wrap excluded."""
    return float(np.sqrt(np.mean(np.square(step[:-1]))))


def inl(theta):
    """Largest distance of a phase from the least-squares line through all of them."""
    theta = np.asarray(theta, float)
    k = np.arange(theta.size)
    slope, offset = np.polyfit(k, theta, 1)
    return float(np.max(np.abs(theta - (offset + slope * k))))


def duty_deviation(high_time, period):
    return float(np.max(np.abs(100.0 * np.asarray(high_time, float) / period - 50.0)))


# record

def read_table(path):
    """Header words and the numbers below them, from a wrdata file."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore")
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise RecordError(f"garbled data in {path}: {error}")
    return header, data


def read_record(path, names):
    """Time and the named voltages, in the order of names, from a wrdata file."""
    header, data = read_table(path)
    if len(header) < len(names) + 1:
        raise RecordError(f"{path} has {len(header)} columns, {len(names) + 1} expected")
    bare = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header[1:]]
    keys = [name.split(".")[-1] for name in bare]
    if header[0].lower() != "time" or any(keys.count(name) != 1 for name in names) or len(keys) != len(names):
        raise RecordError(f"header of {path} does not name {names[0]} to {names[-1]} once each: {' '.join(header)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise RecordError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not a finite number")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"time in {path} does not increase")
    waves = np.empty((len(names), time.size))
    waves[[keys.index(name) for name in names]] = data[:, 1:].T
    return time, waves


def read_outputs(path):
    """Time and the sixteen output voltages, in output order."""
    return read_record(path, [f"out{k}" for k in range(OUTPUTS)])


def read_interpolators(path):
    """Time and the eight interpolator outputs, each as the pair p, n."""
    names = [f"p{k}{side}" for k in range(OUTPUTS // 2) for side in "pn"]
    return read_record(path, names)


# measurement

def last_edges(edges, end, period):
    """Rising edges of the last two periods, or None and the reason they cannot be used."""
    recent = edges[edges >= end - PERIODS * period]
    if recent.size == 0:
        return None, "missing (no rising edge in the last three periods)"
    if recent[-1] < end - period:
        return None, "unsettled (no rising edge in the last period)"

    # A period is the interval of one T centred on the expected edge, not the fixed window,
    # so an edge that lands near a window boundary is not counted twice or lost.
    picked = []
    for centre in (recent[-1] - period, recent[-1]):
        inside = edges[(edges >= centre - period / 2) & (edges < centre + period / 2)]
        if inside.size != 1:
            return None, f"unsettled ({inside.size} rising edges in one period)"
        picked.append(inside[0])
    return np.array(picked), None


def measure_edges(rising, falling, end, fin):
    """phases_ok, the problems found, and the figures (empty unless every phase is settled)."""
    period = 1.0 / fin
    edges, problems = [], {}
    for k, wave_edges in enumerate(rising):
        picked, reason = last_edges(wave_edges, end, period)
        edges.append(picked)
        if reason:
            problems[k] = reason
    if edges[0] is None:
        problems[0] += ", so no phase can be measured"
        return 0, problems, {}

    # settling
    reference = edges[0]
    drift = 360.0 * (reference[1] - reference[0] - period) / period
    if abs(drift) > SETTLED_DEG:
        problems[0] = f"unsettled (moved {drift:.3f} deg against the input period)"
    theta = np.zeros(OUTPUTS)
    for k in range(1, OUTPUTS):
        if edges[k] is None:
            continue
        before, theta[k] = slot(360.0 * (edges[k] - reference) / period, k)
        moved = (theta[k] - before + 180.0) % 360.0 - 180.0
        if abs(moved) > SETTLED_DEG:
            problems[k] = f"unsettled (moved {moved:.3f} deg between the last two periods)"

    within = np.abs(theta - SLOT * np.arange(OUTPUTS)) <= SLOT / 2
    phases_ok = sum(1 for k in range(OUTPUTS) if k not in problems and within[k])
    if problems:
        return phases_ok, problems, {}

    # duty from the latest complete high pulse
    high = []
    for k in range(OUTPUTS):
        start = edges[k][1] if falling[k][-1] > edges[k][1] else edges[k][0]
        high.append(falling[k][falling[k] > start][0] - start)

    step = steps(theta)
    figures = {
        "step_err_deg": step_error(step),
        "rms_err_deg": rms_error(step),
        "inl_deg": inl(theta),
        "duty_dev_pct": duty_deviation(high, period),
    }
    figures.update({f"phase_{k:02d}_deg": theta[k] for k in range(OUTPUTS)})
    figures.update({f"step_{k:02d}_deg": step[k] for k in range(OUTPUTS)})
    return phases_ok, problems, figures


def measure(time, waves, fin, vdd):
    """Figures of the sixteen outputs, from their rising and falling VDD/2 crossings."""
    check_length(time, fin)
    rising = [crossings(time, wave, vdd / 2.0) for wave in waves]
    falling = [crossings(time, wave, vdd / 2.0, rising=False) for wave in waves]
    return measure_edges(rising, falling, time[-1], fin)


def measure_interpolators(time, pairs, fin):
    """Figures of the sixteen phases at the interpolator outputs.

    Output k and output k + 8 are the rising and falling differential crossings of
    interpolator k, which is what the two converters of each pair see.
    """
    check_length(time, fin)
    rising, falling = [], []
    for k in range(OUTPUTS):
        positive, negative = pairs[2 * (k % 8)], pairs[2 * (k % 8) + 1]
        if k >= 8:
            positive, negative = negative, positive
        rising.append(differential_crossings(time, positive, negative))
        falling.append(differential_crossings(time, positive, negative, rising=False))
    return measure_edges(rising, falling, time[-1], fin)


def check_length(time, fin):
    if time[-1] - time[0] < PERIODS / fin * (1 - 1e-9):
        raise RecordError(f"the record holds {(time[-1] - time[0]) * fin:.2f} periods, {PERIODS} needed")


def converter_skew(output_figures, core_figures):
    """Spread of the converter delays, from the phases at the outputs and at the interpolators."""
    skew = [output_figures[f"phase_{k:02d}_deg"] - core_figures[f"phase_{k:02d}_deg"] for k in range(OUTPUTS)]
    skew = np.asarray(skew) - np.mean(skew)
    return float(np.max(np.abs(skew))), float(np.std(skew))


def report(phases_ok, problems, figures, prefix="", label="OUT"):
    print(f"{prefix}phases_ok = {phases_ok}")
    if problems:
        listed = ", ".join(f"{label}{k} {reason}" for k, reason in sorted(problems.items()))
        print(f"run rejected: {listed}")
    for name, value in figures.items():
        print(f"{prefix}{name} = {round(value, 4) + 0.0:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase figures of the sixteen outputs from wrdata records.")
    parser.add_argument("record", nargs="?", help="wrdata file of the outputs (default: $SIGNOFF_DIR/outputs.txt)")
    parser.add_argument("--interpolators", nargs="?", const="", default=None,
                        help="wrdata file of the interpolator outputs (default with no value: "
                             "$SIGNOFF_DIR/interpolators.txt); with no output record, only these are measured")
    parser.add_argument("--core-only", action="store_true", help="measure the interpolator outputs alone")
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"), help="input frequency in Hz")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in V")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if args.interpolators == "":
            if not folder:
                raise RecordError("no interpolator record given and SIGNOFF_DIR is not set")
            args.interpolators = os.path.join(folder, "interpolators.txt")
        if args.record is None and not args.core_only:
            if not folder:
                raise RecordError("no record given and SIGNOFF_DIR is not set")
            args.record = os.path.join(folder, "outputs.txt")
        if args.core_only and args.interpolators is None:
            raise RecordError("--core-only needs an interpolator record")
        if args.fin is None or not args.fin > 0:
            raise RecordError("the input frequency is not known (SIGNOFF_FIN or --fin)")
        if not args.core_only and (args.vdd is None or not args.vdd > 0):
            raise RecordError("the supply is not known (SIGNOFF_VDD or --vdd)")

        results = {}
        if not args.core_only:
            time, waves = read_outputs(args.record)
            results[""] = measure(time, waves, args.fin, args.vdd)
        if args.interpolators is not None:
            time, pairs = read_interpolators(args.interpolators)
            results["core_" if not args.core_only else ""] = measure_interpolators(time, pairs, args.fin)
    except RecordError as error:
        print(f"phase.py: {error}", file=sys.stderr)
        return 1

    for prefix, (phases_ok, problems, figures) in results.items():
        report(phases_ok, problems, figures, prefix, "OUT" if prefix == "" and not args.core_only else "phase ")
    if "" in results and "core_" in results and results[""][2] and results["core_"][2]:
        worst, spread = converter_skew(results[""][2], results["core_"][2])
        print(f"converter_skew_deg = {worst:.4f}")
        print(f"converter_spread_deg = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
