import re

from .area import evaluate
from .measure import MeasureError

TERMS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"(?i)^n\S*\s+(?:\S+\s+){4}[np]mos_\w+\b(.*)$")
SETTING = re.compile(r"(?i)\b(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def device_terms(netlist_text):
    """{device: {term: value}} for every transistor line of the netlist, nfin included.

    A transistor that lacks a junction term, or whose term cannot be read, is an error."""
    found = {}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name = line.split()[0]
        settings = {key.lower(): value for key, value in SETTING.findall(match[1])}
        missing = [term for term in ("nfin",) + TERMS if term not in settings]
        if missing:
            raise MeasureError(f"{name} carries no {', '.join(missing)}")
        found[name] = {term: evaluate(settings[term], {})[0] for term in ("nfin",) + TERMS}
    if not found:
        raise MeasureError("the netlist holds no transistor")
    return found
