import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic_cases import common, expectations, rails, supply  # noqa: E402
from logic_cases.tally import Tally  # noqa: E402
from pcl import model  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "pcl_cosim.so"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def make(target, timeout):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-f", str(ROOT / "rtl" / "rtl.mk"), target], cwd=ROOT,
                          capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def fit():
    table, _ = logic.load_table(model.TYPICAL_FIT)
    return table


# LOGIC BENCH CASES

@pytest.mark.parametrize("name", sorted(logic.CASES))
def test_logic_case(name, fit):
    tally = Tally(echo=False)
    logic.run_case(name, fit, tally)
    assert tally.passed > 0, f"{name} made no checks"
    assert tally.failed == 0, "\n".join(tally.lines[-40:] + [f"{miss}: {count}" for miss, count in tally.misses.items()])


def test_bench_prints_its_figures():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--case", "registers"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = SUMMARY.findall(result.stdout)
    assert len(found) == 1 and int(found[0][0]) > 20
    assert re.search(r"(?m)^failures = (\d+)$", result.stdout)


# RECORD CHECKS
# One locked loop at N = 10 11/16, with single records altered afterwards.

@pytest.fixture
def locked_loop(fit):
    tally = Tally(echo=False)
    loop = tally.loop(fit, 123.4, "altered")
    assert common.cold_start(tally, loop, 171) is not None
    loop.run(80)
    return tally, loop


def windows_of(loop, long_window):
    return [record for record in loop.records if record.window_done and record.window_long == long_window]


def test_record_checks_pass_untouched(locked_loop):
    tally, loop = locked_loop
    tally.check_records()
    assert tally.failed == 0 and tally.windows > 20


@pytest.mark.parametrize("change", [1, -1, 8, -8])
def test_window_check_catches_a_wrong_count(locked_loop, change):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].window_count += change
    tally.check_records()
    assert tally.misses["window_count"] == 1
    assert set(tally.misses) <= {"window_count", "fine_law", "rail_rule", "hold_rule"}


@pytest.mark.parametrize("change", [2, -2, 40])
def test_fine_law_catches_a_wrong_fine_step(locked_loop, change):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].fine_word += change
    tally.check_records()
    assert tally.misses == {"fine_law": 1}


def test_fine_law_allows_one_lsb(locked_loop):
    tally, loop = locked_loop
    windows_of(loop, True)[-1].fine_word += 1
    tally.check_records()
    assert tally.failed == 0


@pytest.mark.parametrize("scale", [-1, 2])
def test_fine_law_catches_a_swapped_or_doubled_step(locked_loop, scale):
    tally, loop = locked_loop
    record = next(r for r in reversed(windows_of(loop, False))
                  if r.state == loop.records[r.cycle - 1].state == model.FINE_SHORT
                  and abs(r.fine_word - loop.records[r.cycle - 1].fine_word) >= 8)
    before = loop.records[record.cycle - 1]
    record.fine_word = before.fine_word + scale * (record.fine_word - before.fine_word)
    tally.check_records()
    assert tally.misses.get("fine_law", 0) >= 1


def test_search_rule_catches_a_wrong_trial(locked_loop):
    tally, loop = locked_loop
    trial = next(record for record in loop.records
                 if record.window_done and loop.records[record.cycle - 1].state == model.BAND_SEARCH)
    trial.band ^= 1 << 3
    tally.check_records()
    assert tally.misses["search_rule"] >= 1


def test_lock_span_check_catches_an_early_lock(locked_loop):
    tally, loop = locked_loop
    rise = next(record for record in loop.records if record.lock)
    loop.records[rise.cycle - 1].lock = 1
    tally.check_records()
    assert tally.misses["lock_span"] == 1


def test_lock_span_check_catches_a_span_off_target(locked_loop):
    tally, loop = locked_loop
    rise = next(record for record in loop.records if record.lock)
    _, error = expectations.span_error(loop, rise.cycle)
    loop.records[rise.cycle].window_count += 2 if error >= 0 else -2
    tally.check_records()
    assert tally.misses["lock_span"] == 1


@pytest.mark.parametrize("band, fine, ok", [(31, 63, True), (0, 0, True), (31, 0, False), (0, 63, False),
                                            (17, 63, False)])
def test_fail_code_check(locked_loop, band, fine, ok):
    tally, loop = locked_loop
    record = loop.records[-1]
    record.cal_fail, record.state, record.band, record.fine = 1, model.FAIL, band, fine
    tally.check_records()
    assert (tally.misses.get("cal_fail_cause", 0) == 0) == ok


def test_lol_rule_waits_for_the_hold(fit):
    tally = Tally(echo=False)
    loop = tally.loop(fit, 9.0, "lol")
    last = supply.droop_after_lock(tally, loop, 256, supply.LOL_SLOWDOWN / fit.supply_sensitivity(4e9), 800)
    assert last is not None and last.lol and tally.failed == 0
    rose = next(record.cycle for record in loop.records if record.lol)
    tally.check_records()
    assert tally.failed == 0

    # One window early
    for record in loop.records[rose - 16:rose]:
        record.lol = 1
    early = Tally(echo=False)
    early.loops = [loop]
    early.check_records()
    assert early.misses["lol_rule"] >= 1

    # Never raised
    for record in loop.records[rose - 16:]:
        record.lol = 0
    missed = Tally(echo=False)
    missed.loops = [loop]
    missed.check_records()
    assert missed.misses["lol_rule"] >= 1


# TABLE LOOK-UPS

@pytest.mark.parametrize("band, hertz", [(16, 2.0e9), (28, 4.0e9)])
def test_code_at_hits_the_frequency(fit, band, hertz):
    code = rails.code_at(fit, band, hertz, fit.vdd)
    assert 0 < code < 63
    assert math.isclose(fit.frequency(band, code), hertz, rel_tol=1e-9)
    assert rails.code_at(fit, band, hertz, fit.vdd - 0.035) > code + 1


def test_code_at_reports_both_ends(fit):
    assert rails.code_at(fit, 0, fit.frequency(0, 0) * 0.99, fit.vdd) == -1.0
    assert rails.code_at(fit, 31, fit.frequency(31, 63) * 1.01, fit.vdd) == 64.0


def test_rail_setup_sits_near_the_rail(fit):
    for volts in (common.DROOP_V, -common.DROOP_V):
        n16, band = rails.rail_setup(fit, volts)
        start = rails.code_at(fit, band, n16 / 16 * model.F_REF, fit.vdd)
        assert (start >= 40) if volts > 0 else (start <= 23)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "typical_fit.json"
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text("{ not json")
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text('{"corner": "tt"}')
    with pytest.raises(model.FitError):
        logic.load_table(table)
    table.write_text(model.development_fit("ss").to_json())
    with pytest.raises(model.FitError, match="not at tt"):
        logic.load_table(table)
    table.write_text(model.development_fit("tt").to_json())
    assert logic.load_table(table)[1] == "typical table typical_fit.json"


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
actrl [dref ddiv drst ds3 ds2 ds1 ds0] [db4 db3 db2 db1 db0 df5 df4 df3 df2 df1 df0 dlock dlol dfail dlong dtoggle dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dq3 dq2 dq1 dq0 dfallback dgate] control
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


@pytest.mark.parametrize("slow_cycles, band_step, missed", [(1, 0, False), (1, 1, True), (10, 1, True)])
def test_rail_rule_in_lock_holds_small_errors(locked_loop, slow_cycles, band_step, missed):
    # A long window in lock with the code at its top rail and the ring slow: within the hold
    # threshold (N16 / 64 cycles) the code holds at the rail, and beyond it the window is held,
    # so the band steps in neither case.
    tally, loop = locked_loop
    record = windows_of(loop, True)[-1]
    before = loop.records[record.cycle - 1]
    assert before.state == model.LOCKED and before.band < 31
    before.fine, before.fine_word = 63, 16383
    record.window_count = loop.targets[record.cycle - 1] - slow_cycles
    record.band = before.band + band_step
    record.fine_word = 32 << 8 if band_step else 16383
    tally.check_records()
    assert bool({"rail_rule", "hold_rule"} & set(tally.misses)) == missed


# GATE CHECKS
# The locked loop's calibration with single records altered: the gate open during the band search,
# the supply changed behind an open gate, and the gate opened too soon after a change.

def test_gate_checks_pass_untouched(locked_loop):
    tally, loop = locked_loop
    tally.check_records()
    assert not {"gate_closed", "gate_supply", "gate_settle"} & set(tally.misses)


def test_gate_open_in_band_search_is_caught(locked_loop):
    tally, loop = locked_loop
    next(record for record in loop.records if record.state == model.BAND_SEARCH).clk_en = 1
    tally.check_records()
    assert tally.misses["gate_closed"] == 1


def test_supply_change_behind_an_open_gate_is_caught(locked_loop):
    tally, loop = locked_loop
    locked = next(record for record in loop.records if record.lock)
    for record in loop.records[locked.cycle:]:
        record.fallback = 1
    tally.check_records()
    assert tally.misses["gate_supply"] == 1


@pytest.mark.parametrize("before, missed", [(3, True), (7, True), (8, False), (20, False)])
def test_gate_opened_within_the_settling_time_is_caught(locked_loop, before, missed):
    tally, loop = locked_loop
    opened = next(record for record in loop.records[1:] if record.clk_en and not loop.records[record.cycle - 1].clk_en)
    for record in loop.records[opened.cycle - before:]:
        record.fallback = 1
    tally.check_records()
    assert (tally.misses.get("gate_settle", 0) == 1) == missed
    assert "gate_supply" not in tally.misses


def test_fallback_ring_ignores_vtile(fit):
    loop = model.Loop(fit, 12.0)
    loop.excursion(0.0, 1.0, -0.035)
    assert loop.ring_supply(1e-7) == pytest.approx(fit.vdd - 0.035, rel=1e-12)
    loop._ring_fallback = 1
    assert loop.ring_supply(1e-7) == fit.vdd
    assert loop.supply(1e-7) == pytest.approx(fit.vdd - 0.035, rel=1e-12)
