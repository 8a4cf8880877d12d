#!/usr/bin/env python3
"""Watch ngspice processes and report the CPU time of the longest one.

Run it in the background during a sign-off run; it polls /proc, so a run is
seen to within one polling interval.
"""
import argparse
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def ngspice_times():
    times = {}
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/stat") as handle:
                fields = handle.read().rsplit(")", 1)
            with open(f"/proc/{pid}/cmdline", "rb") as handle:
                command = handle.read().split(b"\0")
        except OSError:
            continue
        if not fields[0].endswith("(ngspice"):
            continue
        stat = fields[1].split()
        deck = next((part.decode() for part in command if part.endswith(b".sp")), "?")
        times[(int(pid), deck)] = (int(stat[11]) + int(stat[12])) / TICK
    return times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--interval", type=float, default=0.5)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    longest = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        for key, seconds in ngspice_times().items():
            longest[key] = max(seconds, longest.get(key, 0.0))
        time.sleep(args.interval)

    with open(args.output, "w") as handle:
        for (pid, deck), seconds in sorted(longest.items(), key=lambda item: -item[1]):
            handle.write(f"{seconds:10.1f} s  {deck}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
