import importlib.util
from pathlib import Path

import pytest

from pcl import kit, loop, mismatch
from pcl.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "mc_cells_madeup.sp").read_text()
SHOW = (CASES / "mc_show_madeup.txt").read_text()
SPEC = importlib.util.spec_from_file_location("tuning_mc_bench", ROOT / "benches" / "tuning_mc.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# NETLIST REWRITE

def test_every_device_draws_and_every_other_line_stays():
    text, devices = mismatch.rewrite(CELLS)
    lines = text.split("\n")
    assert devices == 3
    assert mismatch.DRAW == "+ delvtrand={agauss(0, 0.02, 3)}"
    assert [line for line in lines if line != mismatch.DRAW] == CELLS.split("\n")

    # The draw follows each device's last physical line, after its continuations.
    follows = [lines[index - 1] for index, line in enumerate(lines) if line == mismatch.DRAW]
    assert follows == ["N1 a b vss vss nmos_rvt l=20n nfin=2 $x=0.071 $y=0.027",
                       "+ pmos_lvt l=20n nfin=4",
                       "Nslow out in vss vss nmos_slvt l=20n nfin=8"]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends pair\n", ""), "no .ends"),
    (lambda text: ".ends\n" + text, ".ends without"),
    (lambda text: "+ nfin=2\n" + text, "nothing to continue"),
    (lambda text: text.replace("nmos_slvt ", ""), "not a transistor"),
    (lambda text: text.replace("nmos_slvt", "nfet_01v8"), "not a transistor"),
    (lambda text: text.replace("N1 a b vss vss", "N1 a b vss"), "not a transistor"),
    (lambda text: text.replace("nfin=8", "nfin=8 delvtrand=0"), "already carries"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith(("N", "+"))), "no transistor"),
])
def test_garbled_netlist_fails(garble, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.rewrite(garble(CELLS))


def test_header_keeps_our_seed_alone():
    header = "* ff\n.include models.pm\n.option seed=1 \n.options klu seed = 7 reltol=1e-4\n.temp 25\n"
    lines = mismatch.seeded_header(header, 303).split("\n")
    assert lines[0] == ".option seed=303"
    assert not any("seed" in line for line in lines[1:])
    assert [line.split() for line in lines[1:5]] == [["*", "ff"], [".include", "models.pm"],
                                                     [".options", "klu", "reltol=1e-4"], [".temp", "25"]]


@pytest.mark.parametrize("seed", [0, -4, 2.5])
def test_bad_seed_fails(seed):
    with pytest.raises(MismatchError, match="seed"):
        mismatch.seeded_header(".temp 25\n", seed)


# DRAWS

def test_show_tables_are_read():
    assert mismatch.parse_show(SHOW) == {"n.x2.n2": 0.0105273, "n.x2.n1": -0.000452627, "n.x1.n2": 0.0144092,
                                         "n.x1.n1": 0.00232359}


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("             0.0144092", ""), "3 devices and 2 values"),
    (lambda text: text.replace("0.00232359", "0.0023x"), "not a number"),
    (lambda text: text.replace("n.x1.n1", "n.x2.n2"), "listed twice"),
    (lambda text: text.replace("delvtrand", "u0mult"), "no delvtrand"),
])
def test_garbled_show_fails(garble, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.parse_show(garble(SHOW))


def test_spread_holds_sigma_and_catches_twice_it():
    sigma = mismatch.SIGMA
    alternating = [sigma, -sigma] * 50
    mean, deviation, _ = mismatch.spread(alternating)
    assert mean == pytest.approx(0, abs=1e-15)
    assert deviation == pytest.approx(sigma * (100 / 99) ** 0.5)
    with pytest.raises(MismatchError, match="deviation"):
        mismatch.spread([2 * value for value in alternating])
    with pytest.raises(MismatchError, match="deviation"):
        mismatch.spread([value / 2 for value in alternating])
    with pytest.raises(MismatchError, match="mean"):
        mismatch.spread([value + sigma for value in alternating])
    with pytest.raises(MismatchError, match="at least 30"):
        mismatch.spread(alternating[:20])


# WORST OVER SEEDS

def test_worst_seed_in_both_orders():
    low, high = {"overlap_min_pct": 48.2, "gain_ratio_max": 1.41}, {"overlap_min_pct": 55.0, "gain_ratio_max": 1.22}
    for figures in ({101: low, 202: high}, {101: high, 202: low}):
        worst = next(seed for seed, found in figures.items() if found is low)
        assert mismatch.worst_seed(figures, "overlap_min_pct") == (worst, 48.2)
        assert mismatch.worst_seed(figures, "gain_ratio_max", largest=True) == (worst, 1.41)


@pytest.mark.parametrize("figures", [{}, {101: {"gain_ratio_max": 1.3}}, {101: {"overlap_min_pct": float("nan")}}])
def test_worst_seed_without_a_figure_fails(figures):
    with pytest.raises(MismatchError):
        mismatch.worst_seed(figures, "overlap_min_pct")


# ON NGSPICE

DRAW_DECK = """* two instances of the made-up chain
.include {header}
.include {netlist}
.param wire=1
vtile vtile 0 0.7
vin in1 0 0.35
x1 in1 out1 vtile 0 chain
x2 in1 out2 vtile 0 chain
.control
op
.endc
.end
"""


def made_up_run(tmp_path):
    (tmp_path / "header.spice").write_text(kit.header("tt"))
    (tmp_path / "cells.spice").write_text(CELLS)
    return loop.Setup("tt", 0.7, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_each_instance_draws_its_own_and_a_seed_repeats(tmp_path):
    run = made_up_run(tmp_path)

    def drawn(seed, name):
        seeded = mismatch.mismatched(run, seed)
        return mismatch.draws(seeded, DRAW_DECK.format(header=seeded.header, netlist=seeded.netlist), name)

    first = drawn(101, "first")
    assert len(first) == 10 and len(set(first.values())) == 10
    assert all(0 < abs(value) < 5 * mismatch.SIGMA for value in first.values())
    assert first["n.x1.x1.n1"] != first["n.x1.x2.n1"] != first["n.x2.x1.n1"]
    assert drawn(101, "again") == first
    assert drawn(202, "other") != first


def test_delvtrand_acts_as_a_raised_gate_overdrive(tmp_path):
    currents = mismatch.response(made_up_run(tmp_path))
    for found in currents.values():
        assert found["zero"] == found["plain"]
        assert found["drawn"] == pytest.approx(found["raised"], rel=1e-6)
        assert found["drawn"] / found["plain"] > 1.05


def test_bench_refuses_a_response_of_the_wrong_sign(tmp_path, monkeypatch):
    right = {"plain": 4.2e-6, "zero": 4.2e-6, "drawn": 4.8e-6, "raised": 4.8e-6}
    wrong = {"plain": 4.2e-6, "zero": 4.2e-6, "drawn": 3.7e-6, "raised": 4.8e-6}
    monkeypatch.setattr(mismatch, "response", lambda run: {"n": right, "p": right})
    bench.check_response(None)
    for order in ({"n": right, "p": wrong}, {"n": wrong, "p": right}):
        monkeypatch.setattr(mismatch, "response", lambda run, order=order: order)
        with pytest.raises(bench.BenchError, match="threshold shift"):
            bench.check_response(None)
