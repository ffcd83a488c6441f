#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pcl import kit, loads, loop, measure, ngspice, ring  # noqa: E402
from pcl.johnson import start_levels  # noqa: E402

TARGET_HZ = 4.0e9
STEP = "5p"
OPTIONS = "method=trap rshunt=1e10"  # the closed loop's tolerances, without KLU
TIGHT_OPTIONS = "method=trap trtol=1 chgtol=1e-16 rshunt=1e10"
SUPPLY_RESISTANCE = 0.5
SOURCE_RESISTANCE = 100
REF_PERIOD_NS = 4.0
REF_DELAY_NS = 0.03
CLEAR_OF_REF_NS = 1.0
CYCLES = 32  # four prescaler cycles and two reference cycles at 4 GHz
RAILS = ("vtile", "vring")
RAIL_PROBES = {"vtile": "v(vtile)", "vring": "v(xana.vring)"}

GROUPS = {
    "ring": ("xring.x1", "xring.x2", "xring.x3", "xring.xb1", "xring.xb2", "xring.xb3"),
    "taps": ("xring.xdiv", "xring.xgate", "xring.xout", "xring.xdummy"),
    "dac": ("xdac",),
    "offset": ("xoff",),
    "codes": tuple(f"xbinv{i}" for i in range(5)) + tuple(f"xfbuf{i}" for i in range(6)) + ("xenbuf",),
    "prescaler": ("xpre",),
    "sampler": ("xsamp",),
    "reference": ("xref",),
}


# METERED NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def metered(text, subckt, rails=RAILS, skip=("xsupply",)):
    """The subcircuit with each instance's supply pins fed through zero-volt sources of their own.

    A pin on vtile is metered as the instance's name, a pin on another rail as the name and the
    rail. The ring supply's switches pass vring's current, so they are left out. Returns (text,
    meter names)."""
    out, names, inside = [], [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[:1] and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX" and words[0] not in skip:
            name = words[0]
            for rail in rails:
                if rail not in words[1:-1]:
                    continue
                meter = name if rail == "vtile" else f"{name}_{rail}"
                words = [word if word != rail else f"{rail}_{name}" for word in words]
                out.append(f"vmeter_{meter} {rail} {rail}_{name} 0")
                names.append(meter)
            line = " ".join(words)
        out.append(line)
    if not names:
        raise RuntimeError(f"no instance on {' or '.join(rails)} found in subcircuit {subckt}")
    return "\n".join(out) + "\n", names


def meter_rail(meter):
    """The rail of a meter name from metered."""
    name = meter.rpartition(".")[2]
    return next((rail for rail in RAILS if rail != "vtile" and name.endswith(f"_{rail}")), "vtile")


def meter_instance(meter):
    rail = meter_rail(meter)
    return meter if rail == "vtile" else meter[:-len(rail) - 1]


def meter_names(folder):
    analog, top = metered((kit.ROOT / "spice" / "pcl_analog.sp").read_text(), "pcl_analog")
    oscillator, inner = metered((kit.ROOT / "spice" / "pcl_ring.sp").read_text(), "pcl_ring")
    (folder / "pcl_analog_metered.sp").write_text(analog)
    (folder / "pcl_ring_metered.sp").write_text(oscillator)
    meters = [name for name in top if meter_instance(name) != "xring"] + [f"xring.{name}" for name in inner]
    grouped = set(sum(GROUPS.values(), ()))
    instances = {meter_instance(meter) for meter in meters}
    missing, unlisted = sorted(grouped - instances), sorted(instances - grouped)
    if missing or unlisted:
        raise RuntimeError(f"supply meters and groups differ: missing {missing}, not grouped {unlisted}")
    return meters


def analog_nodes(text, subckt):
    """(ports, names used inside) of the subcircuit."""
    found, inside = None, False
    used = set()
    for line in logical_lines(text):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == subckt
            if inside:
                found = set(words[2:])
        elif words[:1] and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and not words[0].startswith("*"):
            used.update(words)
    if found is None:
        raise RuntimeError(f"no subcircuit {subckt}")
    return found, used


def low_phase_state(run, band, code, settled):
    """The settled ring's state a quarter period into a low phase of ring_clk.

    The counters can only be held at rest while their clock is low, so the whole deck starts
    there."""
    period = 1 / settled.hertz
    name = "power_start"
    probes = [f"v({node})" for node in settled.state]
    text = ring.deck(run, band, code, 2.5 * period * 1e9, name=name, start=settled.state, kick=False, probes=probes)
    ngspice.run(text, run.folder, name)
    time, columns = measure.read_wrdata(run.folder / f"{name}.txt", probes)
    falls = measure.crossings(time, columns["v(ring_clk)"], run.vdd / 2, "fall")
    if falls.size == 0 or falls[0] + period / 4 > time[-1]:
        raise measure.MeasureError(f"{name}: no low phase of ring_clk inside the run")
    pick = falls[0] + period / 4
    return {node: float(np.interp(pick, time, columns[f"v({node})"])) for node in settled.state}


def whole_deck_names(volts, ports, used):
    mapped = {}
    for node, value in volts.items():
        if node in ports:
            mapped[node] = value
        elif node in used or node.split(".")[0] in used:
            mapped[f"xana.{node}"] = value
        else:
            raise RuntimeError(f"ring deck node {node} has no place in pcl_analog")
    return mapped


def probe(meter):
    path, _, name = meter.rpartition(".")
    return f"i(v.xana.{path + '.' if path else ''}vmeter_{name})"


# DECK

def deck(run, band, code, volts, stop_ns, meters, options=OPTIONS):
    vdd = run.vdd
    codes = [(f"band{i}", (band >> i) & 1) for i in range(5)] + [(f"fine{i}", (code >> i) & 1) for i in range(6)]
    codes.append(("clk_en", 1))
    sources = "".join(f"v{net} {net}_source 0 {bit * vdd}\nr{net} {net}_source {net} {SOURCE_RESISTANCE}\n"
                      for net, bit in codes)

    levels = start_levels(0, "xana.xpre.", ["xana.j0", "xana.j1", "xana.j2", "div_clk"])
    levels.update({f"s{k}": 0 for k in range(4)})
    levels.update({f"xana.xsamp.xsample{k}.qn": 1 for k in range(4)})
    volts = dict(volts, **{node: level * vdd for node, level in levels.items()})
    probes = (["v(vtile)", "i(vsupply)", "v(vclk)", "i(vclock)", "v(xana.vring)", "v(xana.ring_clk)", "v(ref_clk)"]
              + [probe(meter) for meter in meters])
    fallback = vdd if getattr(run, "mode", "adaptive") == "fallback" else 0
    half = REF_PERIOD_NS / 2
    return f"""* peptileclock whole analog at band {band} fine {code}
.include {run.header}
.include {run.netlist}
.include {kit.ROOT / 'spice' / 'pcl_prescaler.sp'}
.include {kit.ROOT / 'spice' / 'pcl_sampler.sp'}
.include {run.folder / 'pcl_ring_metered.sp'}
.include {run.folder / 'pcl_analog_metered.sp'}
.param wire=1
* The prescaler's off stacks float at -40 C.
.option {options}

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vtile {SUPPLY_RESISTANCE}
vclock clock_supply 0 {vdd}
rclock clock_supply vclk {SUPPLY_RESISTANCE}
vground vss 0 0
vdigital vdigital 0 {vdd}
vfallback fallback_source 0 {fallback}
rfallback fallback_source fallback {SOURCE_RESISTANCE}

* REFERENCE AND CODES
vref ref_source 0 pulse(0 {vdd} 20p 20p 20p {half - 0.02:g}n {REF_PERIOD_NS:g}n)
rref ref_source ref_in {SOURCE_RESISTANCE}
{sources}
xana ref_in band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fallback
+ clk_en ref_clk div_clk s0 s1 s2 s3 clk_out vtile vclk vss pcl_analog

* LOADS
cspine clk_out vss {{20f*cscale}}
* The logic's first cells run from their own supply, so their current stays out of the analog's.
{loads.logic_loads("vdigital")}
* START
* The ring starts from a settled state with ring_clk low, the prescaler at 0000 and the sampler
* holding 0, all held through the operating point. A uic start is not used: its first point
* drops v_fine by 0.17 V, and the DAC takes tens of nanoseconds to bring it back.
.ic {' '.join(f"v({node})={value:.6f}" for node, value in volts.items())}

.save {' '.join(probes)}
.tran {STEP} {stop_ns:.4f}n
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage everything
wrdata power.txt {' '.join(probes)}
.endc
.end
""", probes


def main():
    parser = argparse.ArgumentParser(description="supply power of the whole analog at the 4.0 GHz codes")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", type=Path, help="run folder when run outside the sign-off command")
    parser.add_argument("--fallback", action="store_true", help="ring core on vclk, codes from a search in fallback")
    args = parser.parse_args()
    bench = "power_fallback" if args.fallback else "power"
    run = loop.setup(args.corner, (args.folder or kit.ROOT / "build" / bench / args.corner).resolve())
    run.mode = "fallback" if args.fallback else "adaptive"

    # CODES AND START
    band, fine, per_code = ring.search(run, TARGET_HZ)
    code = int(fine)  # the logic truncates its fine word to the DAC's code
    settled = ring.settled(run, band, code)
    print(f"corner {run.corner}, {run.mode} mode: band {band}, fine {fine:.3f} ({per_code / 1e6:.2f} MHz a code), "
          f"DAC at code {code}, ring deck settled at {settled.hertz / 1e9:.4f} GHz")

    # WHOLE ANALOG
    meters = meter_names(run.folder)
    window_ns = CYCLES / settled.hertz * 1e9
    # The window opens a nanosecond after the first reference edge, so its ends stay clear of
    # every reference edge.
    after_s = (REF_DELAY_NS + CLEAR_OF_REF_NS) * 1e-9
    ports, used = analog_nodes((kit.ROOT / "spice" / "pcl_analog.sp").read_text(), "pcl_analog")
    volts = whole_deck_names(low_phase_state(run, band, code, settled), ports, used)
    stop_ns = after_s * 1e9 + 1.1 * window_ns + 0.3
    try:
        text, probes = deck(run, band, code, volts, stop_ns, meters, OPTIONS)
        log = ngspice.run(text, run.folder, "power")
    except ngspice.SimulationError as error:
        if not loop.TOO_SMALL.search(str(error)):
            raise
        (run.folder / "power.log").rename(run.folder / "power.loose.log")
        print(f"power: timestep too small at the default tolerances, run again with {TIGHT_OPTIONS}")
        text, probes = deck(run, band, code, volts, stop_ns, meters, TIGHT_OPTIONS)
        log = ngspice.run(text, run.folder, "power")
    if "non-existent" in log:
        raise ngspice.SimulationError("power: an initial condition names a node the deck lacks")
    time, columns = measure.read_wrdata(run.folder / "power.txt", probes)

    # AVERAGES OVER WHOLE CYCLES
    half = run.vdd / 2
    start_s, stop_s = measure.whole_cycles(time, columns["v(xana.ring_clk)"], half, after_s, CYCLES)
    refs = measure.crossings(time, columns["v(ref_clk)"], half, "rise")
    inside = int(((refs > start_s) & (refs < stop_s)).sum())
    ring_hz = CYCLES / (stop_s - start_s)
    def pins(start, stop):
        return [measure.average_power(time, columns[f"v({rail})"], -columns[f"i({source})"], start, stop)
                for rail, source in (("vtile", "vsupply"), ("vclk", "vclock"))]

    tile, clock = pins(start_s, stop_s)
    total = tile + clock
    middle = measure.whole_cycles(time, columns["v(xana.ring_clk)"], half, start_s, CYCLES // 2)[1]
    halves = [(sum(pins(a, b)), CYCLES / 2 / (b - a)) for a, b in ((start_s, middle), (middle, stop_s))]
    blocks = {meter: measure.average_power(time, columns[RAIL_PROBES[meter_rail(meter)]], columns[probe(meter)],
                                           start_s, stop_s) for meter in meters}
    shares = {group: sum(watts for meter, watts in blocks.items() if meter_instance(meter) in members)
              for group, members in GROUPS.items()}
    drop = measure.window_mean(time, columns["v(vclk)" if run.mode == "fallback" else "v(vtile)"], start_s, stop_s)
    drop -= measure.window_mean(time, columns["v(xana.vring)"], start_s, stop_s)

    print(f"averaged over {CYCLES} ring cycles from {start_s * 1e9:.3f} to {stop_s * 1e9:.3f} ns "
          f"({ring_hz / 1e9:.4f} GHz, {100 * (ring_hz / settled.hertz - 1):+.3f}% from the ring deck, "
          f"{inside} reference edges inside)")
    print("halves of the window: " + " and ".join(f"{watts * 1e3:.4f} mW at {hertz / 1e9:.4f} GHz"
                                                  for watts, hertz in halves))
    for group, watts in shares.items():
        print(f"  {group}: {watts * 1e6:.2f} uW, {100 * watts / total:.1f}%")
    print(f"  not metered (the ring supply's switches and drivers): {(total - sum(shares.values())) * 1e6:.2f} uW")
    print(f"vtile {tile * 1e3:.4f} mW, vclk {clock * 1e3:.4f} mW, mean drop to vring {drop * 1e3:.3f} mV")
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.findall(r"Transient timepoints = (\d+)", log)
    if seconds and points:
        print(f"whole deck: {float(seconds[-1]):.1f} s for {int(points[-1])} time points")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"ring_mw = {shares['ring'] * 1e3:.4f}")
    print(f"ring_share_pct = {100 * shares['ring'] / total:.1f}")
    print(f"dac_uw = {shares['dac'] * 1e6:.2f}")
    print(f"dac_share_pct = {100 * shares['dac'] / total:.2f}")
    print(f"vring_drop_mv = {drop * 1e3:.3f}")
    print(f"analog_mw = {total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
