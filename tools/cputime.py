#!/usr/bin/env python3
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
        deck = b" ".join(part for part in command if part).decode(errors="replace")
        times[(int(pid), deck)] = (int(stat[11]) + int(stat[12])) / TICK
    return times


# polls /proc, so a run's cpu time is seen to within one interval
def main():
    parser = argparse.ArgumentParser(description="CPU time of every ngspice run while this runs.")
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
