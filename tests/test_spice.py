import sys

import pytest

from girth import spice

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"


def test_timed_run_counts_the_child_cpu(tmp_path):
    log, status, cpu = spice.timed_run([sys.executable, "-c", BUSY + "print('busy')"], tmp_path)
    assert status == 0 and "busy" in log
    assert 0.25 < cpu < 1.0


def test_timed_run_does_not_count_waiting(tmp_path):
    _, status, cpu = spice.timed_run([sys.executable, "-c", "import time; time.sleep(0.4)"],
                                     tmp_path)
    assert status == 0 and cpu < 0.15


def test_timed_run_keeps_both_streams_and_the_status(tmp_path):
    script = "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"
    log, status, _ = spice.timed_run([sys.executable, "-c", script], tmp_path)
    assert status == 3 and log.split() == ["out", "err"]


def fake_run(monkeypatch, log, status=0, cpu=1.25):
    monkeypatch.setattr(spice, "timed_run", lambda command, folder: (log, status, cpu))
    monkeypatch.setattr(spice, "RUNS", [])


def test_run_deck_records_each_run(monkeypatch, tmp_path):
    fake_run(monkeypatch, "value = 1\nDONE\n")
    folder, log = spice.run_deck(tmp_path, "held", "deck\n.end\n")
    assert folder == tmp_path / "held" and (folder / "held.log").read_text() == log
    assert spice.RUNS == [("held", 1.25)]


@pytest.mark.parametrize("log, status, failure", [
    ("doAnalyses: TRAN:  Timestep too small; time = 3.4e-10\nDONE\n", 0, spice.StepError),
    ("DONE\n", 1, spice.SimulationError),
    ("Error: no such vector v(pref)\nDONE\n", 0, spice.SimulationError),
    ("value = 1\n", 0, spice.SimulationError),
])
def test_run_deck_fails_a_short_run_and_still_counts_it(monkeypatch, tmp_path, log, status,
                                                       failure):
    fake_run(monkeypatch, log, status)
    with pytest.raises(failure):
        spice.run_deck(tmp_path, "seed01_200mv_round0", "deck\n.end\n")
    assert spice.RUNS == [("seed01_200mv_round0", 1.25)]


def test_run_deck_puts_the_run_cpu_in_its_log(monkeypatch, tmp_path):
    fake_run(monkeypatch, "value = 1\nDONE\n", cpu=4.25)
    folder, log = spice.run_deck(tmp_path, "trial", "deck\n.end\n")
    assert spice.run_cpu(log) == pytest.approx(4.25)
    assert spice.run_cpu((folder / "trial.log").read_text()) == pytest.approx(4.25)


@pytest.mark.parametrize("log", [
    "Transient analysis time = 9.50\nDONE\n",
    "ngspice process CPU seconds = fast\n",
    "",
])
def test_run_cpu_rejects_a_missing_or_garbled_line(log):
    with pytest.raises(spice.SimulationError):
        spice.run_cpu(log)
