import pytest

from pcl import ngspice

# A ring deck's option line, and the lines of a log whose operating point failed on KLU
OPTIONS = ".option method=trap rshunt=1e10 klu\n"
FAILED_LOG = """Warning: source stepping failed
Note: Transient op started
Warning: singular matrix:  check node n.xfbuf1.nm3#t
Error: Transient op failed, timestep too small
"""
DIVIDER = """* offset divider
vsupply vtile 0 0.7
r1 vtile mid 1k
r2 mid 0 1k
.option method=trap {options}
.op
.control
run
let middle = v(mid)
print middle
.endc
.end
"""


def test_klu_is_dropped_from_the_option_line_alone():
    deck = "* title\n" + OPTIONS + "x1 a b klu_cell\n"
    plain = ngspice.KLU.sub(lambda match: match[1], deck)
    assert ".option method=trap rshunt=1e10\n" in plain
    assert "klu_cell" in plain
    assert not ngspice.KLU.search(plain)


def test_failed_operating_point_is_recognised():
    assert ngspice.OP_FAILED.search(FAILED_LOG)
    assert not ngspice.OP_FAILED.search("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_deck_runs_with_and_without_klu(tmp_path):
    for options in ("klu", ""):
        text = ngspice.run(DIVIDER.format(options=options), tmp_path, f"divider_{options or 'sparse'}")
        assert ngspice.values(text)["middle"] == pytest.approx(0.35, rel=1e-6)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* garbled\nr1 a\n.tran 1p 1n\n.end\n", tmp_path, "garbled")


def test_failed_klu_operating_point_reruns_without_klu(tmp_path, monkeypatch):
    decks = []

    def simulate(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text("log")
        return FAILED_LOG if len(decks) == 1 else "found = 1.5\n"

    monkeypatch.setattr(ngspice, "simulate", simulate)
    text = ngspice.run("* title\n" + OPTIONS, tmp_path, "retry")
    assert len(decks) == 2 and "klu" in decks[0] and "klu" not in decks[1]
    assert ngspice.values(text) == {"found": 1.5}
    assert (tmp_path / "retry.klu.log").is_file()


def test_failed_operating_point_without_klu_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", lambda deck, folder, name: FAILED_LOG)
    with pytest.raises(ngspice.SimulationError, match="Transient op failed"):
        ngspice.run("* title\n.option method=trap\n", tmp_path, "sparse")
