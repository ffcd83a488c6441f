import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench(tmp_path, *options):
    command = [sys.executable, "benches/prescaler.py", "--corner", "tt", "--folder", str(tmp_path), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_illegal_states_rejoin_at_the_fastest_band(tmp_path):
    # 0101 lies on the second closed cycle of a plain Johnson counter; 1001 is one of the two slowest.
    done = bench(tmp_path, "--state", "0101", "--state", "1001", "--freq", "6.3e9")
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    lines = {line[:4]: line for line in done.stdout.splitlines() if line[:4] in ("0101", "1001")}
    assert "pass, in the count after 3 cycles" in lines["0101"]
    assert "pass, in the count after 5 cycles" in lines["1001"]
    assert "worst_recovery_cycles = 5" in done.stdout.splitlines()


def test_clock_the_counter_cannot_follow_fails(tmp_path):
    done = bench(tmp_path, "--state", "0000", "--freq", "60e9")
    assert done.returncode != 0
    assert "worst_recovery_cycles" not in done.stdout
