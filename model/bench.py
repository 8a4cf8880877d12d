#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import phase  # noqa: E402
from model import jewel_model as model  # noqa: E402

DECKS = ROOT / "model" / "decks"
BROKEN = re.compile(r"^(?:error\b.*|.*timestep too small.*|.*simulation aborted.*|.*no data written.*)$",
                    re.IGNORECASE | re.MULTILINE)
MEASURED_PERIODS = 2
HARMONIC = 0.05


class BenchError(Exception):
    pass


# simulation

class Simulator:
    def __init__(self, folder, header, netlist, fin, vdd, btrim):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.fin = fin
        self.vdd = vdd
        self.btrim = btrim
        self.cpu_s = {}

    def deck(self, name, parameters=None, body=None, includes=()):
        """Writes a deck from the header, the cells and a body, runs it and returns its log."""
        body = body if body is not None else (DECKS / f"{name}.sp").read_text()
        title, rest = body.split("\n", 1)
        bits = {"b2": self.btrim >> 2 & 1, "b1": self.btrim >> 1 & 1, "b0": self.btrim & 1}
        values = {"fin": self.fin, **bits, **(parameters or {})}
        lines = [title, f".include {self.header}",
                 ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
                 f".include {self.netlist}"]
        lines += [f".include {ROOT / path}" for path in includes]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + rest)

        log = self.folder / f"{name}.log"
        started = os.times()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        finished = os.times()
        self.cpu_s[name] = finished.children_user + finished.children_system - started.children_user \
            - started.children_system
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        if broken := BROKEN.findall(text):
            raise BenchError(f"{name}: {broken[0].strip()} (see {log})")
        return text

    def record(self, name):
        return read_record(self.folder / f"{name}.txt")


def read_record(path):
    """Time and the named columns of a wrdata file with one time scale."""
    try:
        names, data = phase.read_table(path)
    except phase.RecordError as error:
        raise BenchError(str(error))
    if len(names) < 2 or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 100:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns under {names}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} holds a value that is not finite or a time that does not increase")
    return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i}


# waveform figures

def fourier(time, wave, fin, harmonic=1):
    """Phasor V of harmonic n over the last periods, so that wave ~ Re(V exp(j n w t))."""
    start = time[-1] - MEASURED_PERIODS / fin
    if time[0] > start:
        raise BenchError("the record is shorter than the measured periods")
    inside = time >= start
    t, v = time[inside], wave[inside] * np.exp(-2j * math.pi * harmonic * fin * time[inside])
    return 2.0 / (t[-1] - t[0]) * np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))


def lag_deg(phasor):
    """Phase behind cos(w t), in degrees."""
    return -math.degrees(np.angle(phasor))


def shape(time, wave, fin):
    """Third harmonic in the wave's own time frame: V3 |V1|^2 / V1^3."""
    v1, v3 = fourier(time, wave, fin), fourier(time, wave, fin, 3)
    return v3 * abs(v1) ** 2 / v1 ** 3


def edge_lag_deg(time, wave, level, fin):
    """Lag behind cos(w t) of the last rising crossing of level."""
    edges = phase.crossings(time, wave, level)
    edges = edges[edges >= time[-1] - MEASURED_PERIODS / fin]
    if edges.size == 0:
        raise BenchError("no rising crossing in the measured periods")
    return wrap(360.0 * fin * edges[-1] + 90.0)


def wrap(angle, centre=0.0):
    return (angle - centre + 180.0) % 360.0 - 180.0 + centre


# block benches

def line_bench(sim):
    sim.deck("line", includes=["cells/jwl_line.spice"])
    time, wave = sim.record("line")
    fin = sim.fin
    taps = [fourier(time, wave[name], fin) for name in ("va", "vt1", "vt2", "vb")]
    lags = np.unwrap([-np.angle(tap) for tap in taps])
    delays_ps = [1e12 * (lags[k + 1] - lags[k]) / (2 * math.pi * fin) for k in range(3)]
    if min(delays_ps) <= 0:
        raise BenchError(f"line: unit delays {delays_ps} ps")
    i0, q0 = fourier(time, wave["vi0"], fin), fourier(time, wave["vq0"], fin)
    return {
        "unit_delays_ps": delays_ps,
        "b_over_a": abs(taps[3]) / abs(taps[0]),
        "a_amp_v": abs(taps[0]),
        "a_cm_v": float(np.mean(wave["vcm"][time >= time[-1] - MEASURED_PERIODS / fin])),
        "limit_cm_v": float(np.mean(wave["vcml"][time >= time[-1] - MEASURED_PERIODS / fin])),
        "qs_sep_deg": wrap(lag_deg(q0) - lag_deg(i0), 90.0),
        "qs_i_over_q": abs(i0) / abs(q0),
    }


def path_bench(sim, line):
    phase_deg = 360.0 * sim.fin * sum(line["unit_delays_ps"]) * 1e-12
    sim.deck("path", {"amp": line["a_amp_v"], "cm": line["a_cm_v"], "phase": phase_deg})
    time, wave = sim.record("path")
    fin = sim.fin
    i_trunk, q_trunk = fourier(time, wave["vit"], fin), fourier(time, wave["vqt"], fin)
    i_in, q_in = fourier(time, wave["vi0"], fin), fourier(time, wave["vq0"], fin)
    i_lim, q_lim = fourier(time, wave["vi5"], fin), fourier(time, wave["vq5"], fin)
    return {
        "sep_deg": wrap(lag_deg(q_trunk) - lag_deg(i_trunk), 90.0),
        "in_sep_deg": wrap(lag_deg(q_in) - lag_deg(i_in), 90.0),
        "in_i_over_q": abs(i_in) / abs(q_in),
        "limited_q_over_i": abs(q_lim) / abs(i_lim),
        "q_over_i": abs(q_trunk) / abs(i_trunk),
        "h3_i": shape(time, wave["vit"], fin),
        "h3_q": shape(time, wave["vqt"], fin),
        "trunk_amp_v": (abs(i_trunk) + abs(q_trunk)) / 2,
        "trunk_cm_v": float(np.mean(wave["vcm"][time >= time[-1] - MEASURED_PERIODS / fin])),
    }


def interpolator_bench(sim, path):
    sim.deck("pi", {"amp": path["trunk_amp_v"], "cm": path["trunk_cm_v"], "harmonic": HARMONIC})
    time, wave = sim.record("pi")
    fin = sim.fin
    half = sim.vdd / 2
    out = {name: fourier(time, wave[f"v{name}"], fin) for name in ("k24", "k22", "k17", "k17m", "k22r", "kh1", "kh2", "kl")}
    cells_h3 = {name: shape(time, wave[f"v{name}"], fin) for name in ("k24", "k22", "k17", "k22r", "kh1", "kh2")}
    inputs_h3 = {name: shape(time, wave[f"v{name}"], fin) for name in ("h1", "h2")}
    stage = (lag_deg(out["k17"]) + wrap(lag_deg(out["k17m"]), lag_deg(out["k17"]) - 90.0)) / 2

    def angle(name):
        return wrap(lag_deg(out[name]) - stage)

    def crossing_angle(name):
        return edge_lag_deg(time, wave[f"v{name}"], 0.0, fin)

    # response of pair and load to an input harmonic, from the two injected cases
    gains = [(cells_h3[f"kh{n}"] - cells_h3["k24"]) / inputs_h3[f"h{n}"] for n in (1, 2)]

    # converter: edge against the interpolator output's fundamental
    def converter_lag(name):
        return wrap(edge_lag_deg(time, wave[f"o{name}"], half, fin) - lag_deg(out[name]), 180.0)

    base = converter_lag("k24")
    moved = [math.radians(converter_lag(f"kh{n}") - base) for n in (1, 2)]
    change = [cells_h3[f"kh{n}"] - cells_h3["k24"] for n in (1, 2)]
    matrix = np.array([[change[0].imag, change[0].real], [change[1].imag, change[1].real]])
    real, imaginary = np.linalg.solve(matrix, moved)
    return {
        "angles_deg": {"pi24": angle("k24"), "pi22": angle("k22"), "pi17": angle("k17"), "pi22r": angle("k22r")},
        "crossing_angles_deg": {name.replace("k", "pi"): wrap(crossing_angle(name) - (edge_lag_deg(time, wave["vk17"], 0.0, fin) + wrap(
            edge_lag_deg(time, wave["vk17m"], 0.0, fin), edge_lag_deg(time, wave["vk17"], 0.0, fin) - 90.0)) / 2)
            for name in ("k24", "k22", "k17", "k22r")},
        "cell_h3": {"pi24": cells_h3["k24"], "pi22": cells_h3["k22"], "pi17": cells_h3["k17"], "pi22r": cells_h3["k22r"]},
        "pair_h3_gain": complex(np.mean(gains)),
        "converter_h3_gain": complex(real, imaginary),
        "converter_delay_ps": 1e12 * base / 360.0 / fin,
        "converter_delay_slope_ps": 1e12 * (converter_lag("kl") - base) / 360.0 / fin,
        "output_amp_v": abs(out["k24"]),
        "output_cm_v": float(np.mean(wave["vcmk"][time >= time[-1] - MEASURED_PERIODS / fin])),
    }


def parameters_from(fin, line, path, pi):
    return model.Parameters(
        fin_hz=fin,
        unit_delays_ps=line["unit_delays_ps"],
        b_over_a=line["b_over_a"],
        path_sep_deg=path["sep_deg"],
        path_q_over_i=path["q_over_i"],
        trunk_h3_i=path["h3_i"],
        trunk_h3_q=path["h3_q"],
        angles_deg=pi["angles_deg"] | {"pi24r": 90.0 + pi["angles_deg"]["pi24"]},
        cell_h3=pi["cell_h3"] | {"pi24r": pi["cell_h3"]["pi24"]},
        pair_h3_gain=pi["pair_h3_gain"],
        converter_h3_gain=pi["converter_h3_gain"],
        converter_delay_slope_ps=pi["converter_delay_slope_ps"],
    )


# jitter, estimated from .noise at each stage's crossing

BOLTZMANN = 1.380649e-23

# stage, multiplicity along the path to one output, noise name, record and slope wave
STAGES = [
    ("mux and line units", 6, "noise_unit_v", "line", "va"),
    ("quadrature stage and low-pass", 1, "noise_quadrature_v", "line", "vi0"),
    ("limiters", 6, "noise_limiter_v", "line", "vi1"),
    ("pre-drivers and low-pass", 1, "noise_predriver_v", "path", "vi4"),
    ("drivers onto the trunk", 1, "noise_driver_v", "path", "vit"),
    ("interpolator", 1, "noise_interpolator_v", "pi", "vk22"),
    ("converter preamplifier", 1, "noise_converter_v", "pi", "vpre"),
]


def slope_at_crossing(time, wave, fin):
    """dV/dt at the last rising crossing of the wave's mid-level, in V/s."""
    inside = time >= time[-1] - MEASURED_PERIODS / fin
    t, v = time[inside], wave[inside]
    level = (np.max(v) + np.min(v)) / 2
    edges = phase.crossings(t, v, level)
    if edges.size == 0:
        raise BenchError("no rising crossing to take a slope from")
    return float(np.interp(edges[-1], t, np.gradient(v, t)))


def noise_bench(sim, line, path, pi, temperature):
    log = sim.deck("noise", {"unitcm": line["a_cm_v"], "limitcm": line["limit_cm_v"],
                             "trunkcm": path["trunk_cm_v"], "picm": pi["output_cm_v"]})
    if "Using SPARSE 1.3 as Direct Linear Solver" not in log or re.search(r"\bKLU\b", log):
        raise BenchError("noise: the log does not show the Sparse 1.3 solver")
    values = {}
    for name in [stage[2] for stage in STAGES] + ["noise_rppd_v", "rppd_ohm"]:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise BenchError(f"noise: no value for {name}")
        if not values[name] > 0:
            raise BenchError(f"noise: {name} = {values[name]}")

    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * values["rppd_ohm"] * 0.9e9)
    rppd_ratio = values["noise_rppd_v"] / expected
    if not 0.8 < rppd_ratio < 1.25:
        raise BenchError(f"noise: the rppd resistor gives {rppd_ratio:.3f} of its 4kTR noise")

    records = {name: sim.record(name) for name in ("line", "path", "pi")}
    stages = []
    for label, count, name, record, wave in STAGES:
        time, waves = records[record]
        slope = slope_at_crossing(time, waves[wave], sim.fin)
        if slope <= 0:
            raise BenchError(f"noise: {label} has no rising slope")
        stages.append((label, count, values[name], slope, values[name] / slope))
    jitter_s = math.sqrt(sum(count * each ** 2 for _, count, _, _, each in stages))
    return {"stages": stages, "jitter_fs": 1e15 * jitter_s, "rppd_ratio": rppd_ratio}


# whole circuit

def top_bench(sim):
    body = (ROOT / "benches" / "top.sp").read_text()
    kept = [line for line in body.splitlines()
            if not re.match(r"\.include\s+(sg13g2_stdcell\.spice|cells/jwl_(core|line|top)\.spice)\s*$", line)]
    if len(kept) != len(body.splitlines()) - 4:
        raise BenchError("benches/top.sp does not include the four files that the model bench replaces")
    sim.deck("top", body="\n".join(kept) + "\n", includes=["cells/jwl_line.spice", "cells/jwl_core.spice",
                                                           "cells/jwl_top.spice"])
    try:
        time, waves = phase.read_outputs(sim.folder / "outputs.txt")
        phases_ok, problems, figures = phase.measure(time, waves, sim.fin, sim.vdd)
        core_time, pairs = phase.read_interpolators(sim.folder / "interpolators.txt")
        core_ok, core_problems, core_figures = phase.measure_interpolators(core_time, pairs, sim.fin)
    except phase.RecordError as error:
        raise BenchError(f"top: {error}")
    # as in the top bench, figures stand whenever every phase settled, even out of its slot
    if problems or core_problems:
        listed = ", ".join(f"OUT{k} {reason}" for k, reason in sorted(problems.items()))
        listed += ", ".join(f"interpolator output {k} {reason}" for k, reason in sorted(core_problems.items()))
        raise BenchError(f"top: run rejected, {listed}")
    theta = np.array([figures[f"phase_{k:02d}_deg"] for k in range(phase.OUTPUTS)])
    core = np.array([core_figures[f"phase_{k:02d}_deg"] for k in range(phase.OUTPUTS)])
    return {"figures": figures, "core_figures": core_figures, "theta": theta, "core": core, "phases_ok": phases_ok}


# report

def environment_number(name, default=None):
    text = os.environ.get(name, "")
    if text == "":
        if default is None:
            raise BenchError(f"{name} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number")


def run(args):
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", ""))
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not folder.is_dir() or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's folder and files")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    # without a frequency the rows judge the specification's centre, 1.0 GHz
    fin = args.fin or environment_number("SIGNOFF_FIN", 1e9)
    vdd = environment_number("SIGNOFF_VDD")
    temperature = environment_number("SIGNOFF_TEMP")
    btrim = args.btrim if args.btrim is not None else int(environment_number("SIGNOFF_BTRIM", 4))
    if not 0 <= btrim <= 7:
        raise BenchError(f"BTRIM code {btrim} is not 0 to 7")

    sim = Simulator(folder, header, netlist, fin, vdd, btrim)
    line = line_bench(sim)
    path = path_bench(sim, line)
    pi = interpolator_bench(sim, path)
    parameters = parameters_from(fin, line, path, pi)
    model.write_parameters(parameters, folder / "model_parameters.txt")
    theta = model.output_phases(parameters)
    model_figures = model.figures(theta)
    core_figures = model.figures(model.core_phases(parameters))

    # the long records (make model-records) leave out the top run and the noise
    no_top = args.no_top or environment_number("SIGNOFF_TOP", 1) == 0
    no_noise = args.no_noise or environment_number("SIGNOFF_NOISE", 1) == 0
    noise = None if no_noise else noise_bench(sim, line, path, pi, temperature)
    top = None if no_top else top_bench(sim)
    return {"fin": fin, "btrim": btrim, "line": line, "path": path, "pi": pi, "parameters": parameters,
            "theta": theta, "model": model_figures, "model_core": core_figures, "noise": noise, "top": top,
            "cpu_s": sim.cpu_s}


def report(result):
    parameters = result["parameters"]
    print(f"model parameters from the block benches (fin {result['fin'] / 1e9:.3f} GHz, BTRIM {result['btrim']:03b}):")
    print(f"  line phase {model.line_phase_deg(parameters):.2f} deg, unit delays "
          + ", ".join(f"{delay:.2f}" for delay in parameters.unit_delays_ps) + " ps")
    print(f"  quadrature error {model.quadrature_error_deg(parameters):.3f} deg "
          f"(line {model.line_quadrature_error_deg(parameters):.3f}, limiter paths {parameters.path_sep_deg - 90:.3f})")
    print(f"  limiter input I/Q {result['path']['in_i_over_q']:.4f}, trunk Q'/I' {parameters.path_q_over_i:.4f}")
    print(f"  trunk third harmonic {20 * math.log10(abs(parameters.trunk_h3_i)):.2f} dBc")
    print("  interpolator angles " + ", ".join(f"{name} {value:.3f}" for name, value in result["pi"]["angles_deg"].items())
          + " deg")
    print("  interpolator angles by crossing " + ", ".join(
        f"{name} {value:.3f}" for name, value in result["pi"]["crossing_angles_deg"].items()) + " deg")
    print(f"  converter third-harmonic share {abs(parameters.converter_h3_gain):.3f}, "
          f"delay {result['pi']['converter_delay_ps']:.1f} ps")
    print("model phases: " + " ".join(f"{value:.2f}" for value in result["theta"]))
    print(f"model_step_err_deg = {result['model']['step_err_deg']:.4f}")
    print(f"model_core_rms_deg = {result['model_core']['rms_err_deg']:.4f}")
    if result["noise"]:
        print("jitter estimate from .noise (ngspice has no periodic noise analysis), Sparse 1.3 solver:")
        for label, count, noise_v, slope, each in result["noise"]["stages"]:
            print(f"  {label}: {count} x {1e6 * noise_v:.1f} uV over {slope * 1e-9:.3f} mV/ps = {1e15 * each:.1f} fs")
        print(f"  rppd noise against 4kTR: {result['noise']['rppd_ratio']:.3f}")
    if result["top"]:
        top = result["top"]
        print("top phases:   " + " ".join(f"{value:.2f}" for value in top["theta"]))
        print(f"top_phases_ok = {top['phases_ok']}")
        print(f"top_step_err_deg = {top['figures']['step_err_deg']:.4f}")
        print(f"top_core_rms_deg = {top['core_figures']['rms_err_deg']:.4f}")
    print("cpu time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in result["cpu_s"].items()))

    # the judged figures, last
    print(f"rms_model_deg = {result['model']['rms_err_deg']:.4f}")
    if result["top"]:
        rms_top = result["top"]["figures"]["rms_err_deg"]
        print(f"rms_top_deg = {rms_top:.4f}")
        print(f"agree_deg = {abs(result['model']['rms_err_deg'] - rms_top):.4f}")
    if result["noise"]:
        print(f"jitter_fs = {result['noise']['jitter_fs']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block benches, the model, one top run and a jitter estimate.")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--fin", type=float, help="input frequency in Hz (default $SIGNOFF_FIN, else 1e9)")
    parser.add_argument("--btrim", type=int, help="BTRIM code, 0 to 7 (default 4, code 100)")
    parser.add_argument("--no-top", action="store_true", help="block benches and the model alone")
    parser.add_argument("--no-noise", action="store_true", help="leave out the jitter estimate")
    args = parser.parse_args(argv)
    try:
        result = run(args)
    except (BenchError, model.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
