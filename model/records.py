#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SETTING = re.compile(r"(btrim|fin)_([0-9.e+]+)")
COLUMNS = ["model_step_err_deg", "rms_model_deg", "model_core_rms_deg"]


def runs(folder):
    """Corner, settings and figures of every model run under a signoff sim folder."""
    found = []
    for log in sorted(Path(folder).glob("spec/model/*/command.log")):
        name = log.parent.name
        corner = name.split("_btrim_")[0].split("_fin_")[0].split("_noise_")[0].split("_top_")[0]
        settings = dict(SETTING.findall(name))
        text = log.read_text(errors="replace")
        figures = dict(FIGURE.findall(text))
        if all(column in figures for column in COLUMNS):
            outcome = ""
        else:
            errors = [line for line in text.splitlines() if line.startswith("model bench:")]
            outcome = errors[-1] if errors else "no figures in the log"
        found.append((corner, float(settings.get("fin", 1e9)), int(float(settings.get("btrim", 4))), figures, outcome))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of a long model record from its signoff sim folder.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    found = runs(args.folder)
    if not found:
        print(f"records.py: no model run under {args.folder}", file=sys.stderr)
        return 1

    # a run without a frequency is at 1.0 GHz, so two rows can ask for the same point;
    # a point is printed once, failed if any of its runs failed
    points = {}
    for corner, fin, btrim, figures, outcome in found:
        kept = points.setdefault((corner, fin, btrim), (figures, outcome))
        if outcome and not kept[1]:
            points[(corner, fin, btrim)] = (figures, outcome)
        elif not outcome and not kept[1] and any(figures[name] != kept[0][name] for name in COLUMNS):
            points[(corner, fin, btrim)] = (figures, "two runs of this point differ")

    print("corner fin_ghz btrim " + " ".join(COLUMNS) + " outcome")
    for (corner, fin, btrim), (figures, outcome) in sorted(points.items()):
        values = " ".join(figures.get(column, "-") for column in COLUMNS)
        print(f"{corner} {fin / 1e9:.3f} {btrim:03b} {values} {outcome or 'ok'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
