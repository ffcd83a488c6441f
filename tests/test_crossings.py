import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings_droop_log_madeup.txt"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = {
    "droop.stretch_2g_pct": [dict(name="droop_stretch_2g", figure="droop.stretch_2g_pct", min=2.5, unit="%")],
    "droop.stretch_4g_pct": [dict(name="droop_stretch_4g", figure="droop.stretch_4g_pct", min=2.5, unit="%")],
    "power.analog_mw": [dict(name="analog_power", figure="power.analog_mw", max=1.2, unit="mW", corners=["tt"])],
    "dac.ripple_lsb": [dict(name="dac_ripple_lsb", figure="dac.ripple_lsb", max=1.0, unit="LSB")],
}
CASES = ["slow_cold", "fast_hot_low"]


def record(bench, case="slow_cold", status="ran", reason="", figures=(), garbled=()):
    return dict(case=case, bench=bench, status=status, reason=reason, figures=list(figures),
                garbled=list(garbled), cpu_s=10.0)


def verdicts(found):
    return {name: verdict for name, _, _, verdict in found}


# JUDGING

@pytest.mark.parametrize("value, verdict", [(2.6, "met"), (2.4, "missed"), (1.25, "missed")])
def test_lower_limit(value, verdict):
    assert crossings.judge(value, ROWS["droop.stretch_2g_pct"][0], "slow_cold") == verdict


@pytest.mark.parametrize("value, verdict", [(0.9, "met"), (1.1, "missed"), (2.0, "missed")])
def test_upper_limit(value, verdict):
    assert crossings.judge(value, ROWS["dac.ripple_lsb"][0], "slow_cold") == verdict


def test_row_of_another_corner_gates_nothing():
    verdict = crossings.judge(1.5, ROWS["power.analog_mw"][0], "slow_cold")
    assert verdict == "missed, binds at tt only"
    assert not crossings.binding_miss(verdict)
    assert crossings.judge(1.5, ROWS["power.analog_mw"][0], "tt") == "missed"


def test_stretch_row_gates_nothing():
    row = dict(name="period_jitter_stretch", figure="jitter.period_jitter_ps", max=0.8, stretch=True)
    assert crossings.judge(1.0, row, "slow_cold") == "stretch, missed"
    assert not crossings.binding_miss("stretch, missed")


def test_met_and_missed_figures_from_a_log():
    values, garbled = crossings.figures(CASE.read_text())
    assert values == [("band_2g", 14.0), ("stretch_2g_pct", 3.1), ("stretch_4g_pct", 2.4), ("cpu_s", 12.5)]
    assert garbled == []
    found = crossings.lines(record("droop", figures=values), ROWS)
    assert verdicts(found) == {"band_2g": "no row", "stretch_2g_pct": "met", "stretch_4g_pct": "missed",
                               "cpu_s": "no row"}
    assert crossings.misses(found) == 1


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_every_printed_value_is_judged(order):
    found = crossings.lines(record("dac", figures=[("ripple_lsb", value) for value in order]), ROWS)
    assert sorted(verdict for *_, verdict in found) == ["met", "missed"]
    assert crossings.misses(found) == 1


# FAILURES

def test_missing_figure_is_a_miss():
    found = crossings.lines(record("droop", figures=[("stretch_2g_pct", 3.0)]), ROWS)
    assert verdicts(found)["stretch_4g_pct"] == "missing"
    assert crossings.misses(found) == 1


def test_garbled_figure_is_a_miss():
    values, garbled = crossings.figures("ripple_lsb = 0.4x\nstretch = nan\nband = 3\n")
    assert values == [("band", 3.0)]
    assert garbled == [("ripple_lsb", "0.4x"), ("stretch", "nan")]
    found = crossings.lines(record("dac", figures=values, garbled=garbled), ROWS)
    assert [verdict for name, _, _, verdict in found if name == "ripple_lsb"] == ["garbled"]
    assert crossings.misses(found) == 2


def test_crashed_bench_is_a_failure_with_its_reason():
    output = ("droop slow_cold: the command of bench droop exited with 1: droop bench failed: "
              "timestep too small; see build/x/command.log\n")
    reason = crossings.failure_reason(output, "", 1)
    assert reason.startswith("the command of bench droop exited with 1")
    crashed = record("droop", status="failed", reason=reason)
    found = crossings.lines(crashed, ROWS)
    assert found[0][3].startswith("failed: the command of bench droop exited with 1")
    assert crossings.misses(found) == 3


def test_reason_from_the_log_when_the_command_says_none():
    assert crossings.failure_reason("", "x = 1\nTraceback\nValueError: no band\n", 1) == "ValueError: no band"
    assert crossings.failure_reason("", "", 2) == "signoff sim exited with 2"


# TABLE

def test_table_lists_every_case_and_bench():
    records = [record("droop", figures=[("stretch_2g_pct", 3.1), ("stretch_4g_pct", 2.6)]),
               record("dac", case="fast_hot_low", status="failed", reason="no | band")]
    text = crossings.table(records, ROWS, CASES, ["dac", "droop"])
    assert "| slow_cold | droop | ran | 0 | 10 |" in text
    assert "| slow_cold | dac | not run | 1 |  |" in text
    assert "| fast_hot_low | dac | failed | 2 | 10 |" in text
    assert "| fast_hot_low | dac |  |  |  | failed: no \\| band | 10 |" in text
    assert "| slow_cold | droop | stretch_4g_pct | 2.6 | >= 2.5 % (droop_stretch_4g) | met | 10 |" in text
    assert crossings.total_misses(records, ROWS, CASES, ["dac", "droop"]) == 1 + 0 + 2 + 1


def test_project_rows_are_read():
    found = crossings.rows()
    assert found["droop.stretch_4g_pct"][0]["min"] == 2.5
    assert found["prescaler.worst_recovery_cycles"][0]["max"] == 5
    assert crossings.cases() == ["slow_cold", "fast_hot_low", "slow_passives_low", "fast_passives_high"]


def test_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "dac.x"\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.rows([path])
