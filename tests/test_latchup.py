import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "latchup.py"


def test_missing_layout_fails(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={tmp_path / 'none.gds'}", "-r", str(SCRIPT)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "far part" not in result.stdout
