"""ARONA trim search benches."""

import re
import subprocess
import sys
from pathlib import Path

RUNNER = Path(__file__).resolve().parent / "logic" / "run.py"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)}


def test_logic_benches(tmp_path):
    print(f"running {RUNNER} in {tmp_path}")
    result = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "logic")],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    found = figures(result.stdout)
    assert found.get("failures") == 0, result.stdout
    assert found.get("unknown_outputs") == 0, result.stdout
