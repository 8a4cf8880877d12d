#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) += +(\S+)", re.MULTILINE)
PHASES_OK = re.compile(r"^phases_ok = \d+$", re.MULTILINE)
BROKEN = re.compile(r"^(?:error\b.*|.*timestep too small.*|.*simulation aborted.*)$",
                    re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")


def result(folder):
    """Figures of the one run under folder, or RunError when the run did not work."""
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise RunError(f"{folder} holds {len(runs)} runs, one expected")
    run = runs[0]

    log = read(run / "run.log")
    if "Doing analysis" not in log:
        raise RunError(f"{run / 'run.log'} shows no analysis")
    if broken := BROKEN.findall(log):
        raise RunError(f"{run / 'run.log'}: {broken[0].strip()}")

    post = read(run / "post.log")
    if not PHASES_OK.search(post):
        raise RunError(f"{run / 'post.log'} holds no phases_ok")
    deck = [f"{name} = {value}" for name, value in FIGURE.findall(log)]
    return run.name, deck, post.strip().splitlines()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phases and steps of one top run, and whether it worked.")
    parser.add_argument("folder", help="the top bench's folder under build/signoff")
    args = parser.parse_args(argv)
    try:
        name, deck, post = result(args.folder)
    except RunError as error:
        print(f"top_result.py: the run did not work: {error}", file=sys.stderr)
        return 1
    print(f"\n{name}")
    print("\n".join(deck + post))
    return 0


if __name__ == "__main__":
    sys.exit(main())
