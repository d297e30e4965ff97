from pathlib import Path

import numpy as np
import pytest

from girth import restart
from girth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SUPPLY = 0.7
RELEASE = 10e-9
FINAL = 5.8e9


def ring(time, release=RELEASE, early=FINAL, settled_after=5e-9, final=FINAL):
    """NODE of a ring that runs at early until release + settled_after, then at final.

    The ring is stopped (low) until release.
    """
    frequency = np.where(time < release + settled_after, early, final)
    frequency = np.where(time < release, 0.0, frequency)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    node = SUPPLY / 2 - SUPPLY / 2 * np.cos(2 * np.pi * phase)
    return np.where(time < release, 0.0, node)


def power_down(time, release=RELEASE):
    return np.where(time < release, SUPPLY, 0.0) * np.clip((time - 0.1e-9) / 0.1e-9 + 1, 0, 1)


TIME = np.linspace(0, 26.1e-9, 52201)


# RELEASE EDGE

def test_release_time_of_one_fall():
    pd = np.where(TIME < 10e-9, SUPPLY, 0.0)
    assert restart.release_time(TIME, pd, SUPPLY) == pytest.approx(10e-9, abs=1e-12)


def test_release_time_needs_one_fall():
    with pytest.raises(MeasureError):
        restart.release_time(TIME, np.full(TIME.size, SUPPLY), SUPPLY)
    twice = np.where((TIME < 10e-9) | ((TIME > 20e-9) & (TIME < 30e-9)), SUPPLY, 0.0)
    with pytest.raises(MeasureError):
        restart.release_time(TIME, twice, SUPPLY)


def test_release_time_rejects_pd_rising_again():
    again = np.where((TIME > 5e-9) & (TIME < 10e-9), 0.0, SUPPLY)
    with pytest.raises(MeasureError):
        restart.release_time(TIME, again, SUPPLY)


# RESTART ERROR

def test_settled_ring_has_no_error():
    error, final = restart.restart_error_pct(TIME, ring(TIME), SUPPLY, RELEASE)
    assert error == pytest.approx(0.0, abs=2e-3)
    assert final == pytest.approx(FINAL, rel=1e-5)


@pytest.mark.parametrize("offset", [+0.01, -0.004])
def test_unsettled_ring_error_and_sign(offset):
    node = ring(TIME, early=FINAL * (1 + offset), settled_after=12e-9)
    error, final = restart.restart_error_pct(TIME, node, SUPPLY, RELEASE)
    assert error == pytest.approx(100 * offset, rel=0.02)
    assert final == pytest.approx(FINAL, rel=1e-5)


def test_error_is_taken_before_the_check_time():
    late = ring(TIME, early=FINAL * 1.01, settled_after=12e-9)
    early = ring(TIME, early=FINAL * 1.01, settled_after=11e-9)
    assert restart.restart_error_pct(TIME, late, SUPPLY, RELEASE)[0] == pytest.approx(1.0, rel=0.02)
    assert restart.restart_error_pct(TIME, early, SUPPLY, RELEASE)[0] == pytest.approx(0.0, abs=2e-3)


def test_stopped_ring_fails():
    node = ring(TIME, release=30e-9)
    with pytest.raises(MeasureError):
        restart.restart_error_pct(TIME, node, SUPPLY, RELEASE)


def test_short_run_fails():
    time = TIME[TIME < 24.5e-9]
    with pytest.raises(MeasureError):
        restart.restart_error_pct(time, ring(time), SUPPLY, RELEASE)


# SETTLED FREQUENCY

def test_settled_frequency_of_even_rises():
    edges = 1e-9 + np.arange(30) / FINAL
    assert restart.settled_frequency(edges) == pytest.approx(FINAL, rel=1e-9)


def test_settled_frequency_is_not_thrown_by_the_end_rises():
    edges = 1e-9 + np.arange(25) / FINAL
    edges[0] += 20e-15
    edges[-1] -= 20e-15
    span = (edges.size - 1) / (edges[-1] - edges[0])
    assert span / FINAL - 1 > 9e-6
    assert restart.settled_frequency(edges) / FINAL - 1 == pytest.approx(0, abs=4e-6)


def test_settled_frequency_rejects_falling_times():
    with pytest.raises(MeasureError):
        restart.settled_frequency(1e-9 - np.arange(10) / FINAL)


# DRAW WHILE POWERED DOWN

def test_draw_of_a_constant_current():
    current = np.where(TIME < RELEASE, -2e-6, -40e-6)
    assert restart.power_down_draw(TIME, current, SUPPLY, RELEASE) == pytest.approx(1.4e-6, rel=1e-6)


def test_draw_needs_a_window():
    with pytest.raises(MeasureError):
        restart.power_down_draw(TIME, np.full(TIME.size, -1e-6), SUPPLY, 5.2e-9)


# WHOLE POST SCRIPT

def write_waves(path, node, pd, current):
    columns = np.column_stack([TIME, node, pd, current])
    lines = [" time v(node) v(pd) i(vbias)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in columns[::4]]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    node = ring(TIME, early=FINAL * 0.995, settled_after=12e-9)
    current = np.where(TIME < RELEASE, -3e-6, -40e-6)
    write_waves(tmp_path / restart.DATA, node, power_down(TIME), current)
    assert restart.main(tmp_path, SUPPLY) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["restart_shift_pct"]) == pytest.approx(-0.5, rel=0.03)
    assert float(figures["restart_error_pct"]) == pytest.approx(0.5, rel=0.03)
    assert float(figures["restart_f_ghz"]) == pytest.approx(5.8, rel=1e-4)
    assert float(figures["bias_pd_uw"]) == pytest.approx(2.1, rel=1e-3)


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert restart.main(tmp_path, SUPPLY) == 1
    assert "no such file" in capsys.readouterr().out


def test_main_fails_on_garbled_file(tmp_path):
    garbled = tmp_path / restart.DATA
    garbled.write_text((CASES / "wrdata_garbled.txt").read_text())
    assert restart.main(tmp_path, SUPPLY) == 1


def test_main_fails_on_missing_column(tmp_path):
    (tmp_path / restart.DATA).write_text(" time v(node) v(pd)\n 0 0 0.7\n 1e-9 0 0.7\n")
    assert restart.main(tmp_path, SUPPLY) == 1
