import math
from pathlib import Path

import numpy as np
import pytest

from girth.drift import (Ring, calibrate_and_check, choose_band, deck, margin_mv,
                         pushing_pct_per_v, ring_frequency, vctrl_for)
from girth.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"


def table(start=3.0e9, ratio=1.04, bands=32):
    return {band: start * ratio ** band for band in range(bands)}


# RING FREQUENCY

def test_ring_frequency_of_square_wave():
    time = np.linspace(0, 4e-9, 8001)
    node = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 5.2e9 * time + 0.3))
    assert ring_frequency(time, node, 0.7, start=1e-9) == pytest.approx(5.2e9, rel=2e-3)


def test_ring_frequency_ignores_the_start_up():
    time = np.linspace(0, 4e-9, 8001)
    fast = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 9e9 * time))
    slow = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 4e9 * time))
    node = np.where(time < 1.5e-9, fast, slow)
    assert ring_frequency(time, node, 0.7, start=1.6e-9) == pytest.approx(4e9, rel=5e-3)


def test_ring_frequency_from_file():
    data = read_wrdata(CASES / "drift_node.txt", ["v(node)"])
    assert ring_frequency(data["time"], data["v(node)"], 0.7, start=0.5e-9) == pytest.approx(
        6.0e9, rel=1e-3)


def test_ring_frequency_needs_edges():
    time = np.linspace(0, 4e-9, 4001)
    node = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    with pytest.raises(MeasureError):
        ring_frequency(time, node, 0.7, start=2.5e-9)


def test_ring_frequency_rejects_garbled_time():
    time = np.array([0, 1e-10, 0.5e-10, 2e-10])
    with pytest.raises(MeasureError):
        ring_frequency(time, np.zeros(4), 0.7, start=0)


# BAND CHOICE

def test_choose_band_nearer_from_below():
    frequencies = table()
    target = frequencies[20] * 1.01
    band, seen = choose_band(frequencies.__getitem__, target)
    assert band == 20
    assert 21 in seen


def test_choose_band_nearer_from_above():
    frequencies = table()
    target = frequencies[21] / 1.01
    band, _ = choose_band(frequencies.__getitem__, target)
    assert band == 21


def test_choose_band_at_the_ends():
    frequencies = table()
    assert choose_band(frequencies.__getitem__, 1e9)[0] == 0
    assert choose_band(frequencies.__getitem__, 50e9)[0] == 31


def test_choose_band_uses_few_runs():
    calls = []

    def frequency_of(band):
        calls.append(band)
        return table()[band]

    choose_band(frequency_of, table()[13] * 1.005)
    assert len(calls) == len(set(calls)) <= 7


def rough_table(error=0.01):
    """Rough readings off by error, upwards on even bands and downwards on odd ones."""
    return {band: value * (1 + error * (-1) ** band) for band, value in table().items()}


@pytest.mark.parametrize("target", [table()[13] * 1.005, table()[13] * 1.035, table()[20] / 1.02])
def test_choose_band_on_rough_readings_matches_whole_runs(target):
    whole_calls = []

    def frequency_of(band, exact=False):
        if exact:
            whole_calls.append(band)
            return table()[band]
        return rough_table()[band]

    band, seen = choose_band(frequency_of, target, spread=0.015)
    assert band == choose_band(table().__getitem__, target)[0]
    assert {trial for trial in seen if abs(table()[trial] / target - 1) <= 0.015} <= set(
        whole_calls)
    assert all(abs(table()[trial] / target - 1) < 0.06 for trial in whole_calls)
    assert all(seen[trial] == table()[trial] for trial in whole_calls)


def test_choose_band_takes_whole_runs_where_rough_readings_would_turn_it():
    whole_calls = []

    def frequency_of(band, exact=False):
        if exact:
            whole_calls.append(band)
            return table()[band]
        return 0.98 * table()[band]

    target = table()[13] / (1 - 0.019)
    assert choose_band(lambda band: 0.98 * table()[band], target)[0] == 14
    assert choose_band(frequency_of, target, spread=0.025)[0] == 13
    assert {13, 14} <= set(whole_calls)


def test_choose_band_rejects_falling_frequency():
    frequencies = table()
    with pytest.raises(MeasureError):
        choose_band(lambda band: frequencies[31 - band], frequencies[15])


def test_choose_band_rejects_garbled_frequency():
    with pytest.raises(MeasureError):
        choose_band(lambda band: math.nan, 6e9)


# VCTRL FOR THE TARGET

def test_vctrl_for_inside():
    points = [(0.2, 5.5e9), (0.325, 5.875e9), (0.45, 6.5e9)]
    assert vctrl_for(points, 6.0e9) == pytest.approx(0.35, abs=1e-9)
    assert vctrl_for(points, 5.6e9) == pytest.approx(0.2 + 0.125 * 0.1 / 0.375, abs=1e-9)


def test_vctrl_for_either_order():
    points = [(0.2, 5.6e9), (0.325, 5.9e9), (0.45, 6.3e9)]
    assert vctrl_for(points) == pytest.approx(vctrl_for(points[::-1]))
    assert vctrl_for(points) == pytest.approx(0.325 + 0.125 * 0.1 / 0.4)


def test_vctrl_for_outside_extrapolates():
    points = [(0.2, 5.0e9), (0.325, 5.25e9), (0.45, 5.5e9)]
    assert vctrl_for(points, 6.0e9) == pytest.approx(0.70)
    assert vctrl_for(points, 4.5e9) == pytest.approx(-0.05)


def test_vctrl_for_rejects_falling_or_short():
    with pytest.raises(MeasureError):
        vctrl_for([(0.2, 6.5e9), (0.45, 5.5e9)])
    with pytest.raises(MeasureError):
        vctrl_for([(0.2, 6.5e9)])
    with pytest.raises(MeasureError):
        vctrl_for([(0.2, 5.5e9), (0.45, math.inf)])


# SEARCH AT TWO CONDITIONS

class Model:
    """Ring frequencies that rise with band and VCTRL and bend over the window."""

    def __init__(self, scale):
        self.scale = scale
        self.runs = []

    def frequency(self, band, vctrl, supply, temp, rough=False):
        self.runs.append((band, vctrl, supply, temp))
        exact = self.scale[(supply, temp)] * table()[band] * (1 + 1.2 * vctrl - 0.9 * vctrl ** 2)
        return exact * (1.01 if rough else 1)


@pytest.mark.parametrize("check_scale, end", [(0.985, 0.45), (1.03, 0.2)])
def test_calibrate_and_check_runs_the_end_on_the_target_side(check_scale, end):
    calibration, check = (0.665, 125.0), (0.735, -40.0)
    model = Model({calibration: 1.0, check: check_scale})
    band, vctrl = calibrate_and_check(model, calibration, check)
    checked = [v for b, v, *condition in model.runs if tuple(condition) == check]
    other = 0.2 if end == 0.45 else 0.45
    assert band == 11
    assert len(checked) == 3 and checked[:2] == [0.325, end] and other not in checked
    everywhere = [(v, model.frequency(band, v, *check)) for v in (0.2, 0.325, 0.45, checked[2])]
    assert vctrl == vctrl_for(everywhere)
    assert model.frequency(band, vctrl, *check) == pytest.approx(6.0e9, rel=5e-4)


# RUNS SHARED BETWEEN SEARCHES

class Runs(Ring):
    """Ring whose decks are replaced by a record of what was run."""

    def __init__(self, runs_on):
        super().__init__(corner=None)
        self.runs_on = runs_on
        self.decks = []

    def simulate(self, band, vctrl, supply, temp, rough=False):
        self.decks.append((band, rough))
        whole = 5e9 + 1e8 * band
        if rough and band not in self.runs_on:
            return whole * 1.01, False
        return whole, True


class Corner:
    def preamble(self):
        return "* corner"


def test_rough_deck_differs_from_the_whole_deck_only_in_its_control_lines():
    whole = deck(Corner(), 25, 0.325, 0.7, 25.0)
    rough = deck(Corner(), 25, 0.325, 0.7, 25.0, rough=True)
    assert whole.split(".control")[0] == rough.split(".control")[0]
    assert "stop after 790" in rough and "v(node)=0.3500" in rough
    assert rough.split(".control")[1].count("resume") == 1
    assert "stop" not in whole.split(".control")[1]


def test_rough_reading_then_whole_run():
    ring = Runs(runs_on={})
    assert ring.frequency(3, 0.325, 0.7, 25.0, rough=True) == pytest.approx(5.3e9 * 1.01)
    assert ring.frequency(3, 0.325, 0.7, 25.0) == pytest.approx(5.3e9)
    assert ring.frequency(3, 0.325, 0.7, 25.0, rough=True) == pytest.approx(5.3e9)
    assert ring.decks == [(3, True), (3, False)]


def test_rough_deck_that_runs_on_stands_as_the_whole_run():
    ring = Runs(runs_on={4})
    assert ring.frequency(4, 0.325, 0.7, 25.0, rough=True) == pytest.approx(5.4e9)
    assert ring.frequency(4, 0.325, 0.7, 25.0) == pytest.approx(5.4e9)
    assert ring.frequency(4, 0.3250001, 0.7, 25.0, rough=True) == pytest.approx(5.4e9)
    assert ring.decks == [(4, True)]


def test_whole_run_serves_a_rough_request():
    ring = Runs(runs_on={})
    ring.frequency(5, 0.325, 0.7, 25.0)
    assert ring.frequency(5, 0.325, 0.7, 25.0, rough=True) == pytest.approx(5.5e9)
    assert ring.decks == [(5, False)]


# MARGIN AND PUSHING

def test_margin_takes_the_worst_in_either_order():
    assert margin_mv([0.25, 0.43]) == pytest.approx(20.0)
    assert margin_mv([0.43, 0.25]) == pytest.approx(20.0)
    assert margin_mv([0.30, 0.21]) == pytest.approx(10.0)


def test_margin_is_negative_outside():
    assert margin_mv([0.30, 0.47]) == pytest.approx(-20.0)
    assert margin_mv([0.18, 0.30]) == pytest.approx(-20.0)


def test_margin_rejects_garbled():
    with pytest.raises(MeasureError):
        margin_mv([])
    with pytest.raises(MeasureError):
        margin_mv([0.3, math.nan])


def test_pushing_sign_and_size():
    assert pushing_pct_per_v(5.9e9, 6.1e9) == pytest.approx(100 * 0.2 / 6.0 / 0.07)
    assert pushing_pct_per_v(6.1e9, 5.9e9) == pytest.approx(-100 * 0.2 / 6.0 / 0.07)


def test_pushing_rejects_garbled():
    with pytest.raises(MeasureError):
        pushing_pct_per_v(math.nan, 6e9)
    with pytest.raises(MeasureError):
        pushing_pct_per_v(5.9e9, 6.1e9, 0.735, 0.665)


def test_vctrl_for_takes_points_from_an_iterator():
    points = zip((0.20, 0.325, 0.45), (5.4e9, 6.0e9, 6.6e9))
    assert vctrl_for(points, 6.3e9) == pytest.approx(0.3875, rel=1e-9)
