import subprocess

import pytest

from girth import spice

PAUSED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
doAnalyses: pause requested
run simulation interrupted
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
DONE
"""


def fake_ngspice(monkeypatch, log, code=0):
    def run(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, code, stdout=log, stderr="")

    monkeypatch.setattr(spice.subprocess, "run", run)


def test_own_pause_passes_when_allowed(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, PAUSED)
    folder, log = spice.run_deck(tmp_path, "paused", "title\n.end\n", pauses=True)
    assert folder == tmp_path / "paused"
    assert (folder / "paused.log").read_text() == PAUSED


def test_pause_fails_when_not_allowed(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, PAUSED)
    with pytest.raises(spice.SimulationError):
        spice.run_deck(tmp_path, "paused", "title\n.end\n")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "Error: measure  rough_last  when(WHEN) : out of interval",
    "tran simulation(s) aborted",
])
def test_other_stops_fail_with_pauses_allowed(monkeypatch, tmp_path, line):
    fake_ngspice(monkeypatch, PAUSED.replace("DONE", line + "\nDONE"))
    with pytest.raises(spice.SimulationError):
        spice.run_deck(tmp_path, "paused", "title\n.end\n", pauses=True)


def test_paused_deck_that_never_ends_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, PAUSED.replace("DONE\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.run_deck(tmp_path, "paused", "title\n.end\n", pauses=True)
