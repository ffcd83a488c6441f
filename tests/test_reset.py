import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402

UNRESET_FLOP = ROOT / "tests" / "cases" / "reset_unreset_flop.patch"
UNMASKED_POINT = ROOT / "tests" / "cases" / "reset_unmasked_point.patch"


def rtl_copy(folder):
    copy = folder / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    return copy


def test_unreset_flop_is_counted(tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    rtl_copy(tmp_path)
    applied = subprocess.run(["git", "apply", str(UNRESET_FLOP)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures, notes = reset.run_reset(tmp_path / "rtl", tmp_path / "run")
    assert figures["unknown_outputs"] == 7, notes
    assert all("at address 12" in line for line in notes if line.startswith("unknown read"))
    assert sorted(int(line.split("[")[1].split("]")[0]) for line in notes if line.startswith("unknown read")) \
        == list(range(7))


def test_unmasked_point_read_is_counted(tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    rtl_copy(tmp_path)
    applied = subprocess.run(["git", "apply", str(UNMASKED_POINT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures, notes = reset.run_reset(tmp_path / "rtl", tmp_path / "run")
    assert figures["unknown_outputs"] == 10 + 15 + 14, notes
    unknown = {(int(line.split("address ")[1]), int(line.split("[")[1].split("]")[0]))
               for line in notes if line.startswith("unknown read")}
    assert unknown == {(6, bit) for bit in (*range(9), 14)} | {(7, bit) for bit in range(15)} \
        | {(8, bit) for bit in range(14)}


def test_missing_source_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    (copy / "pcl_divider.sv").unlink()
    with pytest.raises(reset.ResetError, match="missing sources"):
        reset.run_reset(copy, tmp_path / "run")


def test_garbled_source_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    (copy / "pcl_regs.sv").write_text("module pcl_regs (\n  input logic clk\n  garbled\n")
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.run_reset(copy, tmp_path / "run")


def test_early_end_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    divider = copy / "pcl_divider.sv"
    text = divider.read_text()
    divider.write_text(text.replace("endmodule", "  initial #100000 $finish;\n\nendmodule", 1))
    with pytest.raises(reset.ResetError, match="ended before its report"):
        reset.run_reset(copy, tmp_path / "run")


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stdout
    assert "unknown_outputs" not in result.stdout
