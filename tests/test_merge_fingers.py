import subprocess
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from merge_fingers import merge  # noqa: E402

HEAD = ".subckt cell A B VDD VSS\n"
FINGER = "sg13_lv_nmos ad=57f as=57f l=0.13u pd=0.68u ps=0.68u w=0.3u"


def devices(text):
    return [line.split() for line in text.splitlines() if line.split()[-1].startswith("m=")]


def test_parallel_fingers_become_one_device():
    text, before, after = merge(HEAD + f"X1 A B n1 VSS {FINGER}\nX2 A B n1 VSS {FINGER}\n"
                                f"X3 A B n1 VSS {FINGER}\n.ends\n")
    assert (before, after) == (3, 1)
    [device] = devices(text)
    assert device[0] == "X1" and device[-1] == "m=3"


def test_swapped_drain_and_source_swap_junctions():
    swapped = "sg13_lv_nmos ad=0.1p as=0.2p l=0.13u pd=1u ps=2u w=0.3u"
    mirrored = "sg13_lv_nmos ad=0.2p as=0.1p l=0.13u pd=2u ps=1u w=0.3u"
    text, _, after = merge(HEAD + f"X1 n1 B A VSS {swapped}\nX2 A B n1 VSS {mirrored}\n.ends\n")
    assert after == 1
    assert "m=2" in text


def test_unequal_junctions_stay_apart():
    edge = "sg13_lv_nmos ad=57f as=0.1p l=0.13u pd=0.68u ps=1.2u w=0.3u"
    _, _, after = merge(HEAD + f"X1 A B n1 VSS {FINGER}\nX2 A B n1 VSS {edge}\n.ends\n")
    assert after == 2


def test_other_nets_or_types_stay_apart():
    pmos = FINGER.replace("nmos", "pmos")
    _, _, after = merge(HEAD + f"X1 A B n1 VSS {FINGER}\nX2 A B n2 VSS {FINGER}\n"
                        f"X3 A B n1 VDD {pmos}\n.ends\n")
    assert after == 3


def test_other_lines_are_copied():
    body = "X5 VDD A VSS rppd l=5u w=1u b=0\nC1 A VSS 1.5f\nC2 A B 0.3f\n"
    text, before, _ = merge(HEAD + body + f"X1 A B n1 VSS {FINGER}\n.ends\n")
    assert before == 1
    for line in body.splitlines():
        assert line in text.splitlines()


def run_tool(*paths):
    return subprocess.run([sys.executable, "tools/merge_fingers.py", *map(str, paths)],
                          cwd=Path(__file__).resolve().parents[1], capture_output=True)


def test_garbled_device_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + "X1 A B n1 VSS sg13_lv_nmos w=0.3u l\n.ends\n")
    assert run_tool(source, tmp_path / "out.spice").returncode != 0


def test_missing_input_fails(tmp_path):
    assert run_tool(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0
    assert not (tmp_path / "out.spice").exists()
