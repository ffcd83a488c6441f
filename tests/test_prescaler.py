import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_prescaler_leaves_illegal_cycle(tmp_path):
    # 0101 lies on the second closed cycle of a plain Johnson counter.
    done = subprocess.run([sys.executable, "benches/prescaler.py", "--state", "0101", "--freq", "4e9", "--corner", "tt",
                           "--jobs", "1", "--run-dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    line = next(line for line in done.stdout.splitlines() if line.startswith("0101:"))
    assert line.split()[1] == "pass", line
    assert "failures = 0" in done.stdout
