#!/usr/bin/env python3
import argparse
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def parse_stat(text):
    """Process id, command name, parent id and CPU seconds from one /proc/PID/stat line."""
    head, closing, tail = text.rpartition(")")
    pid, opening, name = head.partition(" (")
    fields = tail.split()
    if not closing or not opening or not pid.strip().isdigit() or len(fields) < 13:
        raise ValueError(f"unreadable stat line: {text[:80]!r}")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"unreadable stat line: {text[:80]!r}") from None
    return int(pid), name, parent, (user + system) / TICK


def process_table(proc="/proc"):
    table = {}
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            with open(os.path.join(proc, entry, "stat")) as handle:
                text = handle.read()
        except OSError:
            continue
        pid, name, parent, seconds = parse_stat(text)
        table[pid] = (name, parent, seconds)
    return table


def descendants(table, root):
    """Every process in table whose chain of parents reaches root."""
    found = set()
    for pid in table:
        chain = []
        node = pid
        while node in table and node not in found and node != root and node not in chain:
            chain.append(node)
            node = table[node][1]
        if node == root or node in found:
            found.update(chain)
    return found


def command_line(pid, proc="/proc"):
    try:
        with open(os.path.join(proc, str(pid), "cmdline"), "rb") as handle:
            parts = handle.read().split(b"\0")
    except OSError:
        return None
    return b" ".join(part for part in parts if part).decode(errors="replace")


def run_times(root, name, proc="/proc"):
    """CPU seconds of each process called name below root, keyed by id and command line."""
    table = process_table(proc)
    times = {}
    for pid in descendants(table, root):
        if table[pid][0] != name:
            continue
        # an exiting process shows an empty command line
        command = command_line(pid, proc)
        if command:
            times[(pid, command)] = table[pid][2]
    return times


# polls /proc, so a run's cpu time is seen to within one interval
def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the ngspice runs below one process.")
    parser.add_argument("--parent", type=int, required=True, help="process whose descendants are watched")
    parser.add_argument("--name", default="ngspice", help="command name of the watched runs")
    parser.add_argument("--interval", type=float, default=0.5)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    if not os.path.isdir(f"/proc/{args.parent}"):
        print(f"cputime.py: no process {args.parent}", file=sys.stderr)
        return 1

    longest = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        try:
            times = run_times(args.parent, args.name)
        except ValueError as error:
            print(f"cputime.py: {error}", file=sys.stderr)
            return 1
        for key, seconds in times.items():
            longest[key] = max(seconds, longest.get(key, 0.0))
        time.sleep(args.interval)

    with open(args.output, "w") as handle:
        for (pid, command), seconds in sorted(longest.items(), key=lambda item: -item[1]):
            handle.write(f"{seconds:10.1f} s  {command}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
