import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
RUN = Path("ihp-sg13g2/jwl_tm_counter/base")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

DRC_ENTRY = """violation type: Metal Spacing
\tsrcs: net:clknet_0_RCLK
\tbbox = (55.5800, 58.1050) - (55.7500, 58.2350) on Layer Metal2
"""


def write_run(work, slow=("-0.1618", "0.2952"), fast=("0.3195", "0.1234"), drc=0, listed=None,
              antenna=0):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        text = "Startpoint: x\nworst setup slack {}\nworst hold slack {}\n".format(setup, hold)
        (reports / f"7_{corner}.rpt").write_text(text)
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * (drc if listed is None else listed))
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 13,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
        "detailedroute__antenna__violating__pins": antenna,
    }
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return work


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True,
                            text=True)
    return result.returncode, dict(FIGURE.findall(result.stdout))


def test_worst_of_both_corners(tmp_path):
    status, figures = run(write_run(tmp_path))
    assert status == 0
    assert figures == {"setup_slack_ns": "-0.1618", "hold_slack_ns": "0.1234", "violations": "0"}


def test_drc_and_antenna_add_up(tmp_path):
    status, figures = run(write_run(tmp_path, drc=2, antenna=3))
    assert status == 0
    assert figures["violations"] == "5"


@pytest.mark.parametrize("damage", ["missing_report", "missing_metrics", "unparsed_slack",
                                    "no_path", "twice", "drc_mismatch", "metric_absent"])
def test_damaged_run_prints_no_figure(tmp_path, damage):
    work = write_run(tmp_path, drc=1, listed=None if damage != "drc_mismatch" else 0)
    reports = work / "reports" / RUN
    metrics_file = work / "logs" / RUN / "5_2_route.json"
    if damage == "missing_report":
        (reports / "7_fast.rpt").unlink()
    elif damage == "missing_metrics":
        metrics_file.unlink()
    elif damage == "unparsed_slack":
        (reports / "7_slow.rpt").write_text("worst setup slack -\nworst hold slack 0.3\n")
    elif damage == "no_path":
        (reports / "7_slow.rpt").write_text("worst setup slack 1e+30\nworst hold slack 0.3\n")
    elif damage == "twice":
        (reports / "7_slow.rpt").write_text("worst setup slack 0.1\n" * 2 + "worst hold slack 0.3\n")
    elif damage == "metric_absent":
        metrics = json.loads(metrics_file.read_text())
        del metrics["detailedroute__antenna__violating__nets"]
        metrics_file.write_text(json.dumps(metrics))
    status, figures = run(work)
    assert status != 0
    assert figures == {}
