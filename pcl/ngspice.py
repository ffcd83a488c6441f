import os
import re
import subprocess
from pathlib import Path

from . import kit

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to open|undefined parameter|"
                    r"^\s*\S+\s*=\s*failed\b|measure.*failed")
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
    """Write deck as folder/name.sp, run it, and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    found = ERRORS.search(done.stdout)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {path} failed: {reason}")
    return done.stdout


def values(text):
    """{name: last value} of every 'name = number' line."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}
