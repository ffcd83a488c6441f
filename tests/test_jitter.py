import math
from pathlib import Path

import numpy as np
import pytest

from pcl import jitter
from pcl.measure import MeasureError

PERIOD = 250e-12
CASES = Path(__file__).parent / "cases"


def ring_edges(cycles, shifts_at=()):
    """Edge table of a three-node ring, each kick (time, shift) moving every later edge."""
    table = {}
    for node in range(3):
        for edge, offset in (("rise", 0.0), ("fall", 0.5)):
            times = (np.arange(cycles) + offset + node / 3) * PERIOD + 10e-12
            for time, shift in shifts_at:
                times = np.where(times > time, times + shift, times)
            table[(f"v(n{node})", edge)] = times
    return table


# KICK SHIFTS

def test_kick_shifts_return_each_kick_with_its_sign():
    kicks = [(3.2 * PERIOD, 0.4e-12), (4.5 * PERIOD, -0.7e-12), (5.9 * PERIOD, 0.1e-12)]
    shifts = jitter.kick_shifts(ring_edges(10), ring_edges(10, kicks), [time for time, _ in kicks], PERIOD)
    assert shifts == pytest.approx([0.4e-12, -0.7e-12, 0.1e-12], abs=1e-16)


def test_kick_shifts_swapped_runs_flip_the_sign():
    kicks = [(3.2 * PERIOD, 0.4e-12), (4.5 * PERIOD, -0.7e-12)]
    shifts = jitter.kick_shifts(ring_edges(10, kicks), ring_edges(10), [time for time, _ in kicks], PERIOD)
    assert shifts == pytest.approx([-0.4e-12, 0.7e-12], abs=1e-16)


def test_kick_shifts_fail_on_missing_or_unordered_input():
    base = ring_edges(10)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(base, {}, [3e-10], PERIOD)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(base, base, [9e-10, 3e-10], PERIOD)
    short = {key: edges[:3] for key, edges in base.items()}
    with pytest.raises(MeasureError):
        jitter.kick_shifts(base, short, [3e-10], PERIOD)


def test_own_phases_count_from_the_kicked_node():
    rises = [np.arange(5) * PERIOD, np.arange(5) * PERIOD + PERIOD / 3]
    phases = jitter.own_phases(rises, [1.25 * PERIOD, 1.25 * PERIOD], [0, 1], PERIOD)
    assert phases == pytest.approx([0.25, 0.25 - 1 / 3 + 1])


# CYCLE INTEGRALS AND PHASE NOISE

def test_white_variance_of_a_flat_isf_and_density():
    phases = np.linspace(0, 1, 8, endpoint=False)
    variance = jitter.white_variance(PERIOD, phases, np.full(8, 1e3), phases, np.full(8, 4e-23))
    assert variance == pytest.approx(PERIOD * 4e-23 / 2 * 1e6, rel=1e-9, abs=0)


def test_flicker_weight_cancels_over_a_sine():
    phases = np.linspace(0, 1, 40, endpoint=False)
    isf = 1e3 * np.sin(2 * np.pi * phases)
    assert abs(jitter.flicker_weight(phases, isf, phases, np.full(40, 1e-16))) < 1e-3 * 1e3 * 1e-8
    assert jitter.flicker_weight(phases, isf + 500, phases, np.full(40, 1e-16)) == pytest.approx(500 * 1e-8, rel=1e-3)


def test_white_phase_noise_integrates_back_to_its_period_variance():
    f0, variance = 4e9, (0.3e-12) ** 2
    found = jitter.jitter_from_phase_noise(lambda f: jitter.white_phase_noise(f, f0, variance), f0)
    assert found == pytest.approx(variance, rel=0.02, abs=0)


def test_phase_noise_must_be_finite():
    with pytest.raises(MeasureError):
        jitter.jitter_from_phase_noise(lambda f: np.full_like(f, np.nan), 4e9)


def test_measured_period_jitter_of_a_known_walk():
    rng = np.random.default_rng(3)
    periods = PERIOD + rng.normal(0, 1e-12, 4000)
    sigma, error = jitter.measured_period_jitter(np.concatenate(([0.0], np.cumsum(periods))))
    assert sigma == pytest.approx(1e-12, rel=0.05, abs=0)
    assert error == pytest.approx(1e-12 / math.sqrt(2 * 3999), rel=0.05, abs=0)
    with pytest.raises(MeasureError):
        jitter.measured_period_jitter([0.0, 1e-10, 2e-10])


def test_white_current_has_its_density():
    times, amps = jitter.white_current(1e-22, 1e-12, 4e-8, seed=5)
    assert np.var(amps) * 2 * 1e-12 == pytest.approx(1e-22, rel=0.05, abs=0)
    with pytest.raises(ValueError):
        jitter.white_current(-1.0, 1e-12, 1e-9, seed=5)


# NOISE FILES

def test_noise_file_gives_white_and_flicker_by_device(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_n.xring.x1.n3 onoise_n.xring.x1.n3_1overf "
                    "onoise_n.xring.x1.n3_id onoise_n.xring.x1.n3_id\n"
                    " 1e8 6e-12 5e-12 3e-12 1e-12 1e-12\n")
    found = jitter.device_densities(jitter.read_noise(path), "n.xring")
    assert list(found) == ["n.xring.x1.n3"]
    white, coefficient = found["n.xring.x1.n3"]
    assert white == pytest.approx(16e-24, rel=1e-9, abs=0)
    assert coefficient == pytest.approx(9e-24 * 1e8, rel=1e-9, abs=0)


def test_held_node_noise_keeps_the_chosen_devices_at_their_row(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_n.xring.x1.n3 onoise_n.xring.x1.n3_1overf onoise_r.xoff.r1\n"
                    " 1e8 6e-12 5e-12 3e-12 2e-12\n 4e9 5e-12 4e-12 0.5e-12 2e-12\n")
    table = jitter.read_noise(path)
    white, coefficient = jitter.node_noise(table, jitter.ring_device, jitter.WHITE_ROW)["n.xring.x1.n3"]
    assert white == pytest.approx((16e-24 - 0.25e-24) / jitter.SENSE_OHMS ** 2, rel=1e-9, abs=0)
    assert coefficient == pytest.approx(0.25e-24 * 4e9 / jitter.SENSE_OHMS ** 2, rel=1e-9, abs=0)
    assert list(jitter.node_noise(table, jitter.ring_device)) == ["n.xring.x1.n3"]
    with pytest.raises(MeasureError):
        jitter.node_noise(table, lambda device: device.startswith("n.xdac"))


def test_garbled_noise_file_fails():
    with pytest.raises(MeasureError):
        jitter.read_noise(CASES / "jitter_noise_garbled.txt")
    with pytest.raises(MeasureError):
        jitter.read_noise(CASES / "no_such_noise_file.txt")


# POWER AND FIGURE OF MERIT

def test_cycle_power_averages_whole_cycles_only():
    time = np.linspace(0, 10 * PERIOD, 20001)
    watts = 1e-3 * (1 + np.sin(2 * np.pi * time / PERIOD)) + 1e-3 * (time > 9.5 * PERIOD)
    rises = (np.arange(1, 9) + 0.25) * PERIOD
    assert jitter.cycle_power(time, watts, rises) == pytest.approx(1e-3, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        jitter.cycle_power(time, watts, rises[:2])
    with pytest.raises(MeasureError):
        jitter.cycle_power(time, -watts, rises)
    with pytest.raises(MeasureError):
        jitter.cycle_power(time, watts, rises + 5 * PERIOD)


def test_metered_ring_meters_the_stages_and_banks_alone(tmp_path):
    text = jitter.metered_ring(tmp_path).read_text()
    meters = [line.split() for line in text.splitlines() if line.startswith("vmeter_")]
    assert [words[0] for words in meters] == [f"vmeter_{name}" for name in jitter.CORE]
    for name in jitter.CORE:
        line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        assert f" vring_{name} " in line and " vring " not in line
    assert any(line.startswith("xdiv ") and " vring " in line for line in text.splitlines())


def test_figure_of_merit_of_a_known_white_variance():
    f0, watts = 4e9, 0.5e-3
    expected = 10 * math.log10(f0 * 1e-26 * 0.5)
    assert jitter.figure_of_merit(f0, 1e-26, watts) == pytest.approx(expected, abs=1e-9)
    assert jitter.figure_of_merit(f0, 1e-26, watts, offset=1e5) == pytest.approx(expected, abs=1e-9)
    assert jitter.figure_of_merit(f0, 2e-26, watts) - expected == pytest.approx(3.0103, abs=1e-4)
    assert jitter.limit_figure_of_merit(300.0) == pytest.approx(-165.18, abs=0.01)
    assert jitter.limit_figure_of_merit(398.15) - jitter.limit_figure_of_merit(298.15) == pytest.approx(
        10 * math.log10(398.15 / 298.15), abs=1e-9)


def test_header_temperature_in_kelvin(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.temp -40\n.param vdd=0.735\n")
    assert jitter.header_kelvin(header) == pytest.approx(233.15, abs=1e-9)
    header.write_text(".include models.pm\n.param vdd=0.735\n")
    with pytest.raises(MeasureError):
        jitter.header_kelvin(header)


def test_stage_noise_ratio_of_a_resistor_stage_is_two(tmp_path):
    from types import SimpleNamespace

    from pcl import kit

    (tmp_path / "header.spice").write_text(kit.header("tt"))
    (tmp_path / "cells.spice").write_text(".subckt pcl_ring_inv in out vtile vss\nr1 out vtile 10k\n.ends\n")
    run = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path,
                          vdd=0.7)
    ratios, _ = jitter.stage_noise_ratio(run)
    assert ratios == {"p": pytest.approx(2.0, rel=1e-3), "n": pytest.approx(2.0, rel=1e-3)}


# KNOWN ANSWER

RING_PROBES = ["v(n1)", "v(n2)", "v(n3)"]
RING_NODES = ("n1", "n2", "n3")
LEAD = 5  # cycles of start-up from uic
KICKS = 24
KICK_CHARGE = 0.05e-15
DIRECT_CYCLES = 300  # the simulated jitter's standard error is 1/sqrt(2 * 300), 4.1%
NOISE_STEPS = 100  # noise samples a cycle, flat to 10 f0; the PWL's cost grows faster than its length
INJECTED = 6e-23  # A^2/Hz into n1, for about 1 ps rms
BOLTZMANN = 1.380649e-23
RESISTOR_OHMS = 820.0  # as in jitter_ring_resistors.sp, 2e-23 A^2/Hz into each node at 25 C
RESISTOR_BOUND = 0.10  # on period jitter, where half and twice the variance read -29% and +41%
BIAS_PHASES = (0.0, 1 / 3, 2 / 3)


def small_ring(run_folder, name, extra, stop, step, cases=("jitter_ring.sp",)):
    from pcl import kit, ngspice
    from pcl.measure import read_wrdata

    includes = "".join(f".include {CASES / case}\n" for case in cases)
    deck = (f"* known-answer ring\n.include {run_folder / 'header.spice'}\n{includes}"
            f"{extra}.tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p uic\n.control\nrun\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
            f"wrdata {name}.txt {' '.join(RING_PROBES)}\nrusage everything\n.endc\n.end\n")
    (run_folder / "header.spice").write_text(kit.header("tt"))
    ngspice.run(deck, run_folder, name)
    return read_wrdata(run_folder / f"{name}.txt", RING_PROBES)


def white_sources(densities, step, stop, seed):
    """One seeded PWL current source a node, each with its own density in A^2/Hz and its own seed."""
    text = ""
    for index, (node, density) in enumerate(densities.items()):
        times, amps = jitter.white_current(density, step, stop, seed=seed + index)
        points = [f"{time:.6e} {amp:.6e}" for time, amp in zip(times, amps)]
        text += (f"inoise{index + 1} 0 {node} pwl(" + "\n+ ".join(" ".join(points[i:i + 8])
                                                          for i in range(0, len(points), 8)) + ")\n")
    return text


def simulated_jitter(folder, name, densities, period, seed, cases=("jitter_ring.sp",)):
    from pcl.measure import crossings

    step = period / jitter.STEPS_PER_CYCLE
    stop = (LEAD + DIRECT_CYCLES + 1) * period
    sources = white_sources(densities, period / NOISE_STEPS, stop, seed)
    time, columns = small_ring(folder, name, sources, stop, step, cases)
    rises = crossings(time, columns["v(n1)"], 0.35, "rise")
    return jitter.measured_period_jitter(rises[rises > LEAD * period])


@pytest.fixture(scope="module")
def small_ring_isf(tmp_path_factory):
    """(Sensitivity, unkicked run) of n1 from kicks; by the ring's symmetry it serves every node."""
    from pcl.measure import crossings

    folder = tmp_path_factory.mktemp("small_ring")
    time, columns = small_ring(folder, "start", "", 8 * 200e-12, 1e-12)
    rises = crossings(time, columns["v(n1)"], 0.35, "rise")
    period = float(np.diff(rises[-4:]).mean())
    first = rises[rises > LEAD * 0.9 * period][0]
    kicks = [first + (index + (index + 0.5) / KICKS) * period for index in range(KICKS)]
    stop = kicks[-1] + 3 * period
    edges, runs = {}, {}
    for scale, name in ((0.0, "unkicked"), (1.0, "kicked")):
        source = jitter.kick_source("ikick", "n1", kicks, KICK_CHARGE * scale)
        runs[name] = small_ring(folder, name, source, stop, period / jitter.STEPS_PER_CYCLE)
        edges[name] = jitter.edge_table(*runs[name], 0.35, RING_PROBES)
    shifts = jitter.kick_shifts(edges["unkicked"], edges["kicked"], kicks, period)
    phases = jitter.own_phases([edges["unkicked"][("v(n1)", "rise")]], kicks, [0] * KICKS, period)
    isf = jitter.Sensitivity(period, phases, np.zeros(KICKS, dtype=int), shifts / KICK_CHARGE)
    return isf, runs["unkicked"], edges["unkicked"]


def test_method_predicts_the_jitter_of_an_injected_white_current(small_ring_isf, tmp_path):
    isf = small_ring_isf[0]
    predicted = math.sqrt(jitter.white_variance(isf.period, isf.phases, isf.isf, np.array([0.0, 0.5]),
                                                np.full(2, INJECTED)))
    simulated, error = simulated_jitter(tmp_path, "direct", {"n1": INJECTED}, isf.period, seed=11)
    assert error < 0.05 * simulated
    assert predicted == pytest.approx(simulated, rel=0.2, abs=0)


def held_ring_noise(folder, held, hertz, name):
    """The known-answer ring with its resistors, every node held at held's volts, through the method's
    hold sources and .noise; returns one noise table a node."""
    from pcl import ngspice

    control = "".join(jitter.noise_analysis(f"v(sense{index})", f"{name}_n{index}", jitter.noise_sweep(hertz))
                      for index in range(1, len(RING_NODES) + 1))
    deck = (f"* held known-answer ring\n.include {folder / 'header.spice'}\n.include {CASES / 'jitter_ring.sp'}\n"
            f".include {CASES / 'jitter_ring_resistors.sp'}\n" + "\n".join(jitter.hold_sources(RING_NODES, held))
            + "\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n" + control + ".endc\n.end\n")
    ngspice.run(deck, folder, name)
    return [jitter.read_noise(folder / f"{name}_n{index}.txt") for index in range(1, len(RING_NODES) + 1)]


def resistor(device):
    return device.startswith("rnoise")


def test_method_predicts_the_jitter_of_resistor_noise_through_noise_analysis(small_ring_isf, tmp_path):
    from pcl import kit

    isf, (time, columns), edges = small_ring_isf
    period = isf.period
    (tmp_path / "header.spice").write_text(kit.header("tt"))

    # Resistor noise into each held node at bias points of the cycle
    start = edges[("v(n1)", "rise")][1]
    rises = [edges[(f"v({node})", "rise")] for node in RING_NODES]
    white = [np.zeros(len(BIAS_PHASES)) for _ in RING_NODES]
    phases = [np.zeros(len(BIAS_PHASES)) for _ in RING_NODES]
    for point, share in enumerate(BIAS_PHASES):
        instant = start + share * period
        held = {node: float(np.interp(instant, time, columns[f"v({node})"])) for node in RING_NODES}
        for index, table in enumerate(held_ring_noise(tmp_path, held, 1 / period, f"held_p{point}")):
            kept = jitter.node_noise(table, resistor, jitter.WHITE_ROW)
            white[index][point] = sum(density for density, _ in kept.values())
            phases[index][point] = ((instant - rises[index][rises[index] <= instant][-1]) / period) % 1.0
    predicted = math.sqrt(jitter.ring_white_variance(isf, jitter.DeviceNoise(phases, white, {})))

    # Direct run with a seeded white current of 4kT/R into each node
    density = 4 * BOLTZMANN * (kit.corners()["tt"]["temp"] + 273.15) / RESISTOR_OHMS
    assert np.concatenate(white) == pytest.approx(density, rel=1e-3, abs=0)
    simulated, error = simulated_jitter(tmp_path, "resistors", dict.fromkeys(RING_NODES, density), period, seed=31,
                                        cases=("jitter_ring.sp", "jitter_ring_resistors.sp"))
    assert error < 0.05 * simulated
    assert abs(predicted / simulated - 1) < RESISTOR_BOUND
    for factor in (0.5, 2.0):
        assert abs(math.sqrt(factor) * predicted / simulated - 1) > RESISTOR_BOUND
