import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
COSIM = ROOT / "build" / "cosim" / "pcl_cosim.so"


def make(target, timeout):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-f", str(ROOT / "rtl" / "rtl.mk"), target], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)


# LOGIC BENCH

def test_logic_bench():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = make("logic-test", timeout=900)
    found = SUMMARY.findall(result.stdout)
    assert found, f"no summary line from the logic bench:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    passed, failed = map(int, found[-1])
    misses = [line for line in result.stdout.splitlines() if line.startswith(("FAIL", "miss"))]
    assert failed == 0, "logic bench misses:\n" + "\n".join(misses[:40])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert passed >= 10000, f"only {passed} checks ran"


def test_summary_pattern_needs_whole_line():
    assert SUMMARY.findall("12 passed, 0 failed\n") == [("12", "0")]
    assert SUMMARY.findall("12 passed, 3 failed") == [("12", "3")]
    assert not SUMMARY.findall("passed, failed\n")
    assert not SUMMARY.findall("x 12 passed, 0 failed\n")


# CO-SIMULATION LIBRARY
# One deck drives a fixed ring state and a 562.5 MHz div_clk into the library, cold start at
# N = 9; the band search must then move the band outputs. Without a full preset file the
# run must end with an error.

DECK = """* pcl_cosim load check
.model to_logic adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model control d_cosim(simulation="{library}")
vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vdiv div 0 pulse(0 0.7 0.5n 20p 20p 0.87n 1.78n)
vrst rst 0 pwl(0 0 6n 0 6.02n 0.7)
abin [ref div rst 0 0 0 0] [dref ddiv drst ds3 ds2 ds1 ds0] to_logic
actrl [dref ddiv drst ds3 ds2 ds1 ds0] [db4 db3 db2 db1 db0 df5 df4 df3 df2 df1 df0 dlock dlol dfail dlong dtoggle dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dq3 dq2 dq1 dq0] control
about [db4 db3 db2 db1 db0 df5 df4 df3 df2 df1 df0 dlock dlol dfail] [b4 b3 b2 b1 b0 f5 f4 f3 f2 f1 f0 lock lol fail] from_logic
.tran 20p 200n
.control
run
wrdata codes.txt v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


@pytest.fixture(scope="module")
def library():
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        pytest.fail("ngspice or verilator is not installed")
    result = make("cosim", timeout=900)
    assert result.returncode == 0 and COSIM.is_file(), result.stdout[-3000:] + result.stderr[-3000:]
    return COSIM


def run_deck(folder, library, preset):
    folder.mkdir()
    (folder / "load.cir").write_text(DECK.format(library=library))
    if preset is not None:
        (folder / "pcl_preset.hex").write_text(preset)
    return subprocess.run(["ngspice", "-b", "load.cir"], cwd=folder, capture_output=True, text=True, timeout=120)


def band_codes(path):
    codes = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 10:
            bits = [float(value) > 0.35 for value in fields[1::2]]
            codes.append(sum(bit << (4 - index) for index, bit in enumerate(bits)))
    return codes


def test_cosim_responds(library, tmp_path):
    result = run_deck(tmp_path / "cold", library, "0\n90\n0\n2000\n0\n")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    codes = band_codes(tmp_path / "cold" / "codes.txt")
    assert codes and codes[0] == 0, "band must start at 0"
    assert 16 in codes, "the band search must try band 16"
    assert len(set(codes)) >= 3, f"band took only {sorted(set(codes))}"


@pytest.mark.parametrize("preset", [None, "1\n90\n", "7\n90\n0\n0\n0\n"], ids=["missing", "short", "bad_mode"])
def test_cosim_refuses_preset(library, tmp_path, preset):
    result = run_deck(tmp_path / "refused", library, preset)
    assert result.returncode != 0
    assert "pcl_cosim:" in result.stdout + result.stderr
