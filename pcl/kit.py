import functools
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "peptileclock.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise RuntimeError("PDK_ROOT does not hold asap7")
    return Path(root)


def corners():
    """{name: {process, vdd, temp, params}} from the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner_name):
    corner = corners().get(corner_name)
    if corner is None:
        raise RuntimeError(f"no corner {corner_name!r} in {LIMITS.name}")
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def cell_netlist(names, library="R"):
    """The kit cells with the subcircuits they call, as ngspice on this kit wants them.

    ASAP7 devices are OSDI instances, so M becomes N, and the fin count alone sizes them."""
    text = library_text(library)
    blocks = {match[1]: match[0] for match in re.finditer(r"(?ms)^\.subckt (\S+).*?^\.ends", text)}
    wanted, out = list(dict.fromkeys(names)), []
    while wanted:
        name = wanted.pop(0)
        if name not in blocks:
            raise RuntimeError(f"the kit has no cell {name}")
        body = []
        for line in blocks.pop(name).split("\n"):
            line = re.sub(r"\s\$.*", "", line).rstrip()
            if not line or line.startswith("*"):
                continue
            if line[0] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            elif line[0] in "xX":
                called = line.split()[-1]
                if called in blocks and called not in wanted:
                    wanted.append(called)
            body.append(line)
        out.append("\n".join(body))
    return "\n\n".join(out) + "\n"


@functools.lru_cache(maxsize=None)
def library_text(library="R"):
    """The kit's cell netlist with continuation lines joined."""
    text = (pdk_root() / "asap7" / "netlist" / f"asap7sc7p5t_28_{library}.sp").read_text()
    return re.sub(r"\n\+", " ", text)


def ports(cell, library="R"):
    """The kit cell's pins in the order of its subcircuit line."""
    found = re.search(rf"(?m)^\.subckt {re.escape(cell)}\s+(.*)$", library_text(library))
    if not found:
        raise RuntimeError(f"the kit has no cell {cell}")
    return found[1].split()


def instance(name, cell, connections, library="R"):
    """An instance line of a kit cell with its pins connected by name, since the kit's cells
    differ in pin order (BUFx12f puts A after VSS VDD, BUFx16f before them)."""
    pins = ports(cell, library)
    missing = [pin for pin in pins if pin not in connections]
    unknown = [pin for pin in connections if pin not in pins]
    if missing or unknown:
        raise RuntimeError(f"{cell} pins {' '.join(pins)}: {'missing ' + ' '.join(missing) if missing else ''}"
                           f"{'; ' if missing and unknown else ''}{'no pin ' + ' '.join(unknown) if unknown else ''}")
    return f"{name} {' '.join(connections[pin] for pin in pins)} {cell}"


def bench_corners():
    """{name: {process, vdd, temp, scale}} for benches that write their own model line."""
    return {name: dict(process=entry["process"].upper(), vdd=entry["vdd"], temp=entry["temp"],
                       scale=entry["params"]["rscale"]) for name, entry in corners().items()}
