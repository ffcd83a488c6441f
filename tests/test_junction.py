import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pcl import kit
from pcl.junction import device_terms
from pcl.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FIN_WIDTH = 6.5e-9  # tfin of the kit's cards
DIFFUSION_LENGTH = 54e-9 - 20e-9  # gate pitch less gate length


def netlist(schematic, folder):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = f"{schematic.stem}.spice"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.ROOT / "xschemrc"),
                    "--tcl", "set undo_type memory", "-o", str(folder), "-N", name, str(schematic)],
                   check=True, capture_output=True, env={**os.environ, "HOME": str(home)}, cwd=kit.ROOT)
    return (folder / name).read_text()


# KNOWN ANSWER

def test_eight_fins_give_eight_diffusions(tmp_path):
    terms = device_terms(netlist(CASES / "junction_probe.sch", tmp_path))
    area, perimeter = 8 * FIN_WIDTH * DIFFUSION_LENGTH, 8 * 2 * (FIN_WIDTH + DIFFUSION_LENGTH)
    assert terms["N1"]["asej"] == pytest.approx(area, rel=1e-6, abs=0) and terms["N1"]["adej"] == pytest.approx(area, rel=1e-6, abs=0)
    assert terms["N1"]["psej"] == pytest.approx(perimeter) and terms["N1"]["pdej"] == pytest.approx(perimeter)


def test_shared_diffusion_counts_once(tmp_path):
    terms = device_terms(netlist(CASES / "junction_probe.sch", tmp_path))
    whole = 8 * FIN_WIDTH * DIFFUSION_LENGTH
    assert terms["N2"]["adej"] + terms["N3"]["asej"] == pytest.approx(whole, rel=1e-6, abs=0)
    assert terms["N2"]["asej"] == pytest.approx(whole, rel=1e-6, abs=0) and terms["N3"]["adej"] == pytest.approx(whole, rel=1e-6, abs=0)


# EVERY DEVICE OF OURS

@pytest.mark.parametrize("schematic", sorted((kit.ROOT / "cells").glob("pcl_*.sch")), ids=lambda path: path.stem)
def test_every_transistor_carries_its_junctions(schematic, tmp_path):
    text = netlist(schematic, tmp_path)
    devices = sum(1 for line in text.splitlines() if line[:1] in "Nn" and "mos_" in line)
    if schematic.stem == "pcl_offset_div":
        assert devices == 0
        return
    terms = device_terms(text)
    assert len(terms) == devices
    for name, found in terms.items():
        unit_area = found["asej"] / found["nfin"]
        assert unit_area in (pytest.approx(FIN_WIDTH * DIFFUSION_LENGTH, rel=1e-6, abs=0), pytest.approx(FIN_WIDTH * DIFFUSION_LENGTH / 2, rel=1e-6, abs=0)), name
        assert found["psej"] / found["asej"] == pytest.approx(2 * (FIN_WIDTH + DIFFUSION_LENGTH) / (FIN_WIDTH * DIFFUSION_LENGTH)), name
        assert found["pdej"] / found["adej"] == pytest.approx(2 * (FIN_WIDTH + DIFFUSION_LENGTH) / (FIN_WIDTH * DIFFUSION_LENGTH)), name


# MISSING AND GARBLED

def test_transistor_without_terms_fails():
    with pytest.raises(MeasureError, match="N7 carries no asej"):
        device_terms("N7 d g s b nmos_rvt l=20n nfin=4 adej=1e-16 psej=1e-8 pdej=1e-8\n")


def test_garbled_term_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        device_terms("N7 d g s b nmos_rvt l=20n nfin=4 asej={4 * *} adej=1e-16 psej=1e-8 pdej=1e-8\n")


def test_no_transistor_fails():
    with pytest.raises(MeasureError, match="no transistor"):
        device_terms("R1 a b 1k\n")
