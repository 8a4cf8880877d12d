import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "cputime.py"
sys.path.insert(0, str(ROOT / "tools"))

import cputime  # noqa: E402

TREE = "import subprocess; subprocess.Popen(['sleep', '37']).wait()"


def wait_for(condition, tries=200):
    for _ in range(tries):
        value = condition()
        if value:
            return value
        time.sleep(0.02)
    raise AssertionError("condition not reached")


def sleepers(root):
    return cputime.run_times(root, "sleep")


@pytest.fixture
def tree():
    """A python process with one sleep below it, and one sleep beside it that is not watched."""
    inside = subprocess.Popen([sys.executable, "-c", TREE])
    beside = subprocess.Popen(["sleep", "37"])
    yield inside, beside
    for pid in cputime.descendants(cputime.process_table(), inside.pid):
        os.kill(pid, signal.SIGKILL)
    inside.wait()
    beside.kill()
    beside.wait()


# known answer

def test_only_the_tree_is_listed(tree):
    inside, beside = tree
    found = wait_for(lambda: sleepers(inside.pid))
    (pid, command), = found
    assert command == "sleep 37"
    assert pid != beside.pid
    table = cputime.process_table()
    assert table[pid][1] == inside.pid


def test_descendants_of_a_made_up_table():
    table = {
        10: ("make", 1, 0.0),
        11: ("signoff", 10, 0.0),
        12: ("ngspice", 11, 3.0),
        13: ("ngspice", 12, 1.0),
        20: ("ngspice", 1, 9.0),
        21: ("ngspice", 20, 9.0),
    }
    assert cputime.descendants(table, 10) == {11, 12, 13}
    assert cputime.descendants(table, 20) == {21}
    assert cputime.descendants(table, 99) == set()


def test_command_line_output(tree, tmp_path):
    inside, beside = tree
    wait_for(lambda: sleepers(inside.pid))
    output = tmp_path / "cputime.txt"
    watcher = subprocess.Popen([sys.executable, str(SCRIPT), "--parent", str(inside.pid),
                                "--name", "sleep", "--interval", "0.05", "--output", str(output)])
    time.sleep(0.3)
    watcher.send_signal(signal.SIGTERM)
    assert watcher.wait() == 0
    lines = output.read_text().splitlines()
    assert len(lines) == 1
    assert lines[0].endswith(" s  sleep 37")


def test_stat_line():
    line = "4242 (ngspice) R 4000 4242 4000 0 -1 4194304 100 0 0 0 250 50 0 0 20 0 1 0 99 0 0"
    pid, name, parent, seconds = cputime.parse_stat(line)
    assert (pid, name, parent) == (4242, "ngspice", 4000)
    assert seconds == pytest.approx(300 / cputime.TICK)


def test_name_with_parenthesis():
    line = "7 (a) b) S 3 7 7 0 -1 0 0 0 0 0 4 6 0 0 20 0 1 0 9 0 0"
    assert cputime.parse_stat(line)[:3] == (7, "a) b", 3)


# garbled input

@pytest.mark.parametrize("line", [
    "",
    "4242 ngspice R 4000",
    "4242 (ngspice) R 4000 4242",
    "x42 (ngspice) R 4000 4242 4000 0 -1 4194304 100 0 0 0 250 50 0 0",
    "4242 (ngspice) R 4000 4242 4000 0 -1 4194304 100 0 0 0 2x0 50 0 0",
])
def test_garbled_stat_line_fails(line):
    with pytest.raises(ValueError):
        cputime.parse_stat(line)


def test_missing_parent_fails(tmp_path):
    gone = subprocess.Popen(["true"])
    gone.wait()
    result = subprocess.run([sys.executable, str(SCRIPT), "--parent", str(gone.pid),
                             "--output", str(tmp_path / "cputime.txt")], capture_output=True)
    assert result.returncode != 0


def test_garbled_parent_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--parent", "12ab",
                             "--output", str(tmp_path / "cputime.txt")], capture_output=True)
    assert result.returncode != 0
