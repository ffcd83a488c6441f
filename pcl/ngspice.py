import os
import re
import subprocess
from pathlib import Path

from . import kit

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to open|undefined parameter|"
                    r"^\s*\S+\s*=\s*failed\b|measure.*failed")
OP_FAILED = re.compile(r"(?i)transient op failed|dc solution failed")
KLU = re.compile(r"(?im)^(\.options?\b.*?)\s+klu\b")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env or not Path(env["SPICE_USERINIT_DIR"], ".spiceinit").is_file():
        init = kit.ROOT / "build" / "spiceinit"
        if not (init / ".spiceinit").is_file():
            raise SimulationError("no .spiceinit: run `make spiceinit` first")
        env["SPICE_USERINIT_DIR"] = str(init)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name):
    """Write deck as folder/name.sp, run it, and return the log's text.

    KLU finds the operating point singular at some codes and corners (ff, band 21, code 31) where
    the default solver converges, so a deck with klu whose operating point fails is run once more
    without it. The first log is kept as name.klu.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = simulate(deck, folder, name)
    if OP_FAILED.search(text) and KLU.search(deck):
        (folder / f"{name}.log").rename(folder / f"{name}.klu.log")
        text = simulate(KLU.sub(lambda match: match[1], deck), folder, name)
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"ngspice run {folder / name}.sp failed: {found[0].strip()}")
    return text


def simulate(deck, folder, name):
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0 and not ERRORS.search(done.stdout):
        raise SimulationError(f"ngspice run {path} failed: exit code {done.returncode}")
    return done.stdout


def values(text):
    """{name: last value} of every 'name = number' line."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}
