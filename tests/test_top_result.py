import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "top_result.py"

LOG = """Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
power_mw            =  2.412345e+01
"""
POST = "phases_ok = 16\nstep_err_deg = 0.7100\nphase_01_deg = 22.9000\n"


def run_folder(tmp_path, log=LOG, post=POST, runs=1):
    for index in range(runs):
        run = tmp_path / f"tt_fin_1e9_{index}"
        run.mkdir()
        if log is not None:
            (run / "run.log").write_text(log)
        if post is not None:
            (run / "post.log").write_text(post)
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_worked_run_prints_its_figures(tmp_path):
    result = run(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "power_mw = 2.412345e+01" in result.stdout
    assert "step_err_deg = 0.7100" in result.stdout
    assert "phase_01_deg = 22.9000" in result.stdout


def test_missed_figures_still_worked(tmp_path):
    post = "phases_ok = 11\nrun rejected: OUT3 unsettled (moved 0.400 deg between the last two periods)\n"
    result = run(run_folder(tmp_path, post=post))
    assert result.returncode == 0
    assert "run rejected" in result.stdout


def test_ngspice_error_fails(tmp_path):
    log = LOG + "Error: doAnalyses: TRAN:  Timestep too small; time = 3.2e-09\n"
    assert run(run_folder(tmp_path, log=log)).returncode != 0


def test_no_analysis_fails(tmp_path):
    assert run(run_folder(tmp_path, log="Circuit: * run at tt\n")).returncode != 0


def test_missing_post_fails(tmp_path):
    assert run(run_folder(tmp_path, post=None)).returncode != 0


def test_garbled_post_fails(tmp_path):
    assert run(run_folder(tmp_path, post="phases_ok = sixteen\n")).returncode != 0


def test_two_runs_fail(tmp_path):
    assert run(run_folder(tmp_path, runs=2)).returncode != 0


def test_no_folder_fails(tmp_path):
    assert run(tmp_path / "none").returncode != 0
