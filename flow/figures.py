import json
import math
import re
import sys
from pathlib import Path

RUN = Path("ihp-sg13g2/jwl_tm_counter/base")


def slack(report, kind):
    matches = re.findall(rf"^worst {kind} slack (\S+)$", report.read_text(), re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"{report}: {len(matches)} lines of worst {kind} slack")

    # the timer gives a huge slack where no path is checked at all
    value = float(matches[0])
    if not math.isfinite(value) or abs(value) > 1e3:
        raise ValueError(f"{report}: worst {kind} slack {matches[0]}, no path checked")
    return value


def listed_violations(report):
    return len(re.findall(r"^violation type: ", report, re.MULTILINE))


def count(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is {value!r} in the detailed route's metrics")
    return value


def figures(work):
    reports = work / "reports" / RUN
    corners = [reports / f"7_{corner}.rpt" for corner in ("slow", "fast")]
    setup = min(slack(report, "setup") for report in corners)
    hold = min(slack(report, "hold") for report in corners)

    # The detailed router's DRC report lists one entry per violation and is empty when
    # clean, so it is checked against the count in the metrics rather than read alone.
    metrics = json.loads((work / "logs" / RUN / "5_2_route.json").read_text())
    drc = count(metrics, "detailedroute__route__drc_errors")
    listed = listed_violations((reports / "5_route_drc.rpt").read_text())
    if listed != drc:
        raise ValueError(f"DRC report lists {listed} violations, metrics say {drc}")
    antenna = count(metrics, "detailedroute__antenna__violating__nets")
    return setup, hold, drc + antenna


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/flow")
    try:
        setup, hold, violations = figures(work)
    except (OSError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
