import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from girth import ringruns, spice
from girth.measure import MeasureError
from girth.ringruns import (BANDS, FIT_REACH, LEVELS, band_figures, band_table, deck, fine_pct,
                            first_zero, injection_figures, injection_point, level_frequency,
                            nearest_mid_window, overlap_pct, restoring_reach, schedule,
                            vctrl_source, waves_of)
from girth.spice import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 1 / 6e9
PS = 1e-12


def geometric_table(start=3.0e9, ratio=1.04, middle=1.08, top=1.17):
    low = start * ratio ** np.arange(BANDS)
    return np.column_stack([low, low * middle, low * top])


# BAND TABLE

def test_overlap_of_a_geometric_table():
    # Band b+1 is the wider one: (1.17 - 1.04) / (0.17 * 1.04)
    assert overlap_pct(geometric_table()) == pytest.approx(100 * 0.13 / (0.17 * 1.04))


def test_overlap_takes_the_wider_band_of_a_pair():
    table = geometric_table()
    table[10, 2] = table[10, 0] * 1.30  # band 10 wider than both neighbours
    # Band 9 against the wider band 10; the narrower band or the band below would give 76.5%
    assert overlap_pct(table) == pytest.approx(100 * (1.17 - 1.04) / (1.30 * 1.04 - 1.04))


@pytest.mark.parametrize("pair", [3, 27])
def test_overlap_picks_the_least_pair(pair):
    table = geometric_table()
    table[pair + 1] *= 1.10  # band pair+1 moves up by 10%, a gap of less overlap below it
    low, high = table[:, 0], table[:, 2]
    expected = 100 * (high[pair] - low[pair + 1]) / max(high[pair] - low[pair],
                                                         high[pair + 1] - low[pair + 1])
    assert overlap_pct(table) == pytest.approx(expected)
    assert expected < 100 * 0.13 / (0.17 * 1.04) / 2


def test_overlap_is_negative_for_a_gap():
    table = geometric_table(ratio=1.25)
    assert overlap_pct(table) < 0


def test_fine_range_against_the_middle():
    assert fine_pct(geometric_table()) == pytest.approx(np.full(BANDS, 100 * 0.17 / 1.08))


@pytest.mark.parametrize("band", [0, 19])
def test_fine_minimum_is_the_narrowest_band(band):
    table = geometric_table()
    table[band, 2] = table[band, 0] * 1.12
    figures = band_figures(table)
    assert figures["fine_min_pct"] == pytest.approx(100 * 0.12 / 1.08)


def test_band_ends_are_lowest_low_and_highest_high():
    figures = band_figures(geometric_table())
    assert figures["fmin_ghz"] == pytest.approx(3.0)
    assert figures["fmax_ghz"] == pytest.approx(3.0 * 1.04 ** 31 * 1.17)


def test_band_table_refuses_a_swapped_pair():
    table = geometric_table()
    table[7, [0, 2]] = table[7, [2, 0]]
    with pytest.raises(MeasureError, match="band 7"):
        band_table(table)


@pytest.mark.parametrize("change", ["short", "nan", "zero"])
def test_band_table_refuses_a_bad_table(change):
    table = geometric_table()
    if change == "short":
        table = table[:-1]
    elif change == "nan":
        table[4, 1] = np.nan
    else:
        table[0] = [0.0, 1e9, 2e9]
    with pytest.raises(MeasureError):
        band_table(table)


# BAND FOR A TARGET

def two_band_table(lower_middle, upper_middle):
    """Bands 10 and 11 reach 6 GHz; the rest lie far below or above it."""
    table = geometric_table(start=1.0e9, ratio=1.0001)
    table[12:] *= 3.0
    table[10] = [5.0e9, lower_middle, 6.5e9]
    table[11] = [5.5e9, upper_middle, 7.0e9]
    return table


@pytest.mark.parametrize("lower_middle, upper_middle, band", [
    (5.9e9, 6.4e9, 10), (5.6e9, 6.05e9, 11)])
def test_band_whose_vctrl_lies_nearest_mid_window(lower_middle, upper_middle, band):
    chosen, vctrl, kvco = nearest_mid_window(two_band_table(lower_middle, upper_middle), 6.0e9)
    assert chosen == band
    if band == 10:
        assert kvco == pytest.approx((6.5e9 - 5.9e9) / 0.125)
        assert vctrl == pytest.approx(0.325 + 0.1e9 / kvco)
    else:
        assert kvco == pytest.approx((6.05e9 - 5.5e9) / 0.125)
        assert vctrl == pytest.approx(0.2 + 0.5e9 / kvco)


def test_no_band_reaches_the_target():
    with pytest.raises(MeasureError, match="no band"):
        nearest_mid_window(geometric_table(), 50e9)


def test_band_figures_name_both_targets():
    table = geometric_table(start=2.5e9, ratio=1.045)
    figures = band_figures(table)
    for tag in ("6g", "4g"):
        band, vctrl, kvco = nearest_mid_window(table, float(tag[0]) * 1e9)
        assert figures[f"band_{tag}"] == band
        assert figures[f"vctrl_{tag}"] == vctrl
        assert figures[f"kvco_{tag}_hz_per_v"] == kvco
    assert len(figures["band_f"]) == BANDS


# BAND RUN TIMING AND READING

def test_schedule_steps_after_each_reading():
    plan, stop = schedule([2e9, 3e9, 4e9])
    assert plan[0][:2] == (0.0, ringruns.RAMP_SETTLE)
    for (start, reading, end), (next_start, next_reading, _) in zip(plan, plan[1:]):
        assert start < reading < end == next_start
        assert next_reading == pytest.approx(end + ringruns.VCTRL_EDGE + ringruns.LEVEL_SETTLE)
    assert stop == plan[-1][2]


def test_schedule_refuses_a_bad_estimate():
    with pytest.raises(MeasureError):
        schedule([2e9, 0.0, 4e9])


def test_level_frequency_of_known_rises():
    rises = 1.0e-9 + np.arange(12) * PERIOD
    assert level_frequency(rises, 1.05e-9, 3e-9, step=ringruns.REFERENCE_STEP) == pytest.approx(
        6e9, rel=1e-12)


def test_level_frequency_ignores_rises_outside_its_reading():
    early = 1.0e-9 + np.arange(4) * 100 * PS
    late = 2.0e-9 + np.arange(6) * PERIOD
    rises = np.concatenate([early, late])
    assert level_frequency(rises, 1.9e-9, 3e-9, step=ringruns.REFERENCE_STEP) == pytest.approx(
        6e9, rel=1e-12)


def test_level_frequency_brings_a_coarse_step_to_the_reference():
    rises = 1.0e-9 + np.arange(12) * PERIOD
    coarse = level_frequency(rises, 1.05e-9, 3e-9, step=3e-12)
    assert coarse == pytest.approx(6e9 * (1 + (2 * np.pi * 6e9 * 3e-12) ** 2 / 12)
                                   / (1 + (2 * np.pi * 6e9 * 2e-12) ** 2 / 12))


def test_level_frequency_needs_whole_periods():
    rises = 1.0e-9 + np.arange(12) * PERIOD
    with pytest.raises(MeasureError):
        level_frequency(rises, 2.9e-9, 3.1e-9, periods=2)


# DECK

def test_vctrl_levels_hold_until_the_next():
    assert vctrl_source([(0.0, 0.2), (3e-9, 0.325)]) == (
        "0.000000e+00 0.200000 3.000000e-09 0.200000 3.050000e-09 0.325000")


def test_deck_sets_the_band_bits_and_one_reference_edge():
    corner = SimpleNamespace(preamble=lambda: "* corner")
    text = deck(corner, "girth-lock ring, band 21", 21, 3e-9, 2e-12, [(0.0, 0.325)],
                ["v(node)"], reference_edge=2.5e-9)
    assert text.splitlines()[0] == "girth-lock ring, band 21"
    bits = {int(bit): int(level) for bit, level in
            re.findall(r"^vband(\d) band\d 0 pwl\(0 0 \S+ \{vdd\*(\d)\}\)$", text, re.M)}
    assert bits == {0: 1, 1: 0, 2: 1, 3: 0, 4: 1}
    assert "vref ref_source 0 pwl(0 0 2.500000000e-09 0 2.520000000e-09 {vdd})" in text
    assert re.search(r"^\.tran 2\.000e-12 3\.000000e-09 0 2\.000e-12 uic$", text, re.M)


def test_deck_holds_ref_low_without_an_edge():
    corner = SimpleNamespace(preamble=lambda: "* corner")
    text = deck(corner, "girth-lock ring, band 3", 3, 3e-9, 2e-12, [(0.0, 0.2)], ["v(node)"])
    assert re.search(r"^vref ref_source 0 0$", text, re.M)


# WAVE FILES

def waves_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "waves.dat")
    return tmp_path


def test_waves_of_a_whole_run(tmp_path):
    waves = waves_of(waves_folder(tmp_path, "ringruns_waves.txt"),
                     ringruns.INJECTION_PROBES, 1.4e-9)
    assert waves["time"][-1] == pytest.approx(1.4e-9)


def test_waves_of_a_short_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="ended"):
        waves_of(waves_folder(tmp_path, "ringruns_waves.txt"), ringruns.INJECTION_PROBES,
                 2.0e-9)


def test_waves_of_a_garbled_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="not a number"):
        waves_of(waves_folder(tmp_path, "ringruns_waves_garbled.txt"),
                 ringruns.INJECTION_PROBES, 1.4e-9)


def test_waves_of_a_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        waves_of(tmp_path, ringruns.INJECTION_PROBES, 1.4e-9)


def test_waves_of_a_missing_probe_fails(tmp_path):
    with pytest.raises(SimulationError, match="no column"):
        waves_of(waves_folder(tmp_path, "ringruns_waves.txt"), ["v(node)", "i(vring)"], 1.4e-9)


def test_a_run_at_another_temperature_fails(tmp_path, monkeypatch):
    waves_folder(tmp_path, "ringruns_waves.txt")
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nDONE\n"
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: (tmp_path, log))
    corner = SimpleNamespace(folder=tmp_path, temp=-40.0)
    with pytest.raises(SimulationError, match="not at -40 C"):
        ringruns.simulate(corner, "cold", "", ringruns.INJECTION_PROBES, 1.4e-9)
    corner.temp = 25.0
    assert ringruns.simulate(corner, "warm", "", ringruns.INJECTION_PROBES, 1.4e-9)


# SINGLE INJECTION POINT

def test_injection_point_from_a_file(tmp_path):
    # NODE rises every period from 200 ps on, PREF at 500 ps and a 27 ps pulse from 490 ps.
    waves = waves_of(waves_folder(tmp_path, "ringruns_waves.txt"),
                     ringruns.INJECTION_PROBES, 1.4e-9)
    rises = 0.2e-9 + PERIOD * np.arange(7)
    free = rises + np.array([0, 0, 0, 0, 1.5, 2.5, 0]) * PS  # free ring later than the run
    point = injection_point(waves, VDD, 0.45e-9, free[:6], PERIOD)
    assert point["pref"] == pytest.approx(0.5e-9)
    assert point["error"] == pytest.approx(rises[2] - 0.5e-9)
    assert point["width"] == pytest.approx(27 * PS)
    # PREF lies nearest the free rise at index 2, so rises 4 and 5 give the correction
    assert point["correction"] == pytest.approx(2.0 * PS)


def test_injection_point_needs_the_pulse(tmp_path):
    waves = waves_of(waves_folder(tmp_path, "ringruns_waves.txt"),
                     ringruns.INJECTION_PROBES, 1.4e-9)
    waves["v(pulse)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="pulse"):
        injection_point(waves, VDD, 0.45e-9, 0.2e-9 + PERIOD * np.arange(6), PERIOD)


def test_injection_point_needs_free_rises_beyond_pref(tmp_path):
    waves = waves_of(waves_folder(tmp_path, "ringruns_waves.txt"),
                     ringruns.INJECTION_PROBES, 1.4e-9)
    with pytest.raises(MeasureError, match="beyond"):
        injection_point(waves, VDD, 0.45e-9, 0.2e-9 + PERIOD * np.arange(4), PERIOD)


# ZERO, SLOPES AND REACH

def kinked(errors, zero=4 * PS, late=0.3, early=0.45):
    errors = np.asarray(errors, dtype=float)
    return np.where(errors >= zero, late, early) * (errors - zero)


def points_of(errors, corrections, width=27 * PS):
    return [(float(e), float(c), width) for e, c in zip(errors, corrections)]


def test_slopes_and_zero_of_known_points():
    errors = 4 * PS + np.array([-15, -10, -5, 0, 4, 9, 14]) * PS
    figures = injection_figures(points_of(errors, kinked(errors)), [], PERIOD)
    assert figures["inj_zero_s"] == pytest.approx(4 * PS)
    assert figures["beta_late"] == pytest.approx(0.3)
    assert figures["beta_early"] == pytest.approx(0.45)
    assert figures["pulse_share"] == pytest.approx(27 * PS / PERIOD)


def test_slopes_leave_out_points_beyond_their_reach():
    errors = 4 * PS + np.array([-15, -10, -5, 0, 4, 9, 14, 30, 40]) * PS
    corrections = kinked(errors)
    corrections[-2:] = -5 * PS  # beyond 0.1 T, so these must not move the late slope
    assert 30 * PS > FIT_REACH * PERIOD
    figures = injection_figures(points_of(errors, corrections), [], PERIOD)
    assert figures["beta_late"] == pytest.approx(0.3)


def test_slopes_leave_out_the_extra_points():
    errors = 4 * PS + np.array([-15, -10, -5, 0, 4, 9, 14]) * PS
    extra = points_of([5 * PS, 8 * PS], [-3 * PS, 9 * PS])
    figures = injection_figures(points_of(errors, kinked(errors)), extra, PERIOD)
    assert figures["beta_late"] == pytest.approx(0.3)
    assert figures["inj_zero_s"] == pytest.approx(4 * PS)


def test_a_correction_with_the_wrong_sign_fails():
    errors = 4 * PS + np.array([-15, -10, -5, 0, 4, 9, 14]) * PS
    with pytest.raises(MeasureError):
        injection_figures(points_of(errors, -kinked(errors)), [], PERIOD)


def test_too_few_points_on_a_side_fail():
    errors = 4 * PS + np.array([-15, -10, -5, 0, 9]) * PS
    with pytest.raises(MeasureError, match="late"):
        injection_figures(points_of(errors, kinked(errors)), [], PERIOD)


def test_first_zero_in_sweep_order():
    assert first_zero([(0.0, -2.0), (1.0, 2.0), (2.0, -1.0), (3.0, 1.0)]) == pytest.approx(0.5)
    assert first_zero([(0.0, 1.0), (1.0, 2.0)]) is None


@pytest.mark.parametrize("late_first", [True, False])
def test_reach_is_the_nearer_side_out_to_its_first_wrong_sign(late_first):
    zero = 4 * PS
    late = [(zero + d * PS, c * PS) for d, c in ((5, 1.5), (20, 3.0), (30, -0.5), (40, 1.0))]
    early = [(zero - d * PS, c * PS) for d, c in ((5, -2.0), (25, -4.0), (35, -3.0))]
    if not late_first:
        late, early = ([(2 * zero - e, -c) for e, c in early],
                       [(2 * zero - e, -c) for e, c in late])
    assert restoring_reach(late + early, zero) == pytest.approx(
        (20 * PS, 35 * PS) if late_first else (35 * PS, 20 * PS))
    errors = 4 * PS + np.array([-15, -10, -5, 0, 4, 9, 14]) * PS
    figures = injection_figures(points_of(errors, kinked(errors)),
                                [(e, c, 0.0) for e, c in late + early], PERIOD)
    assert figures["inj_reach_s"] == pytest.approx(20 * PS)


def test_reach_is_nothing_when_the_nearest_point_does_not_restore():
    zero = 4 * PS
    points = [(zero + 3 * PS, -0.1 * PS), (zero + 20 * PS, 2 * PS), (zero - 5 * PS, -1 * PS)]
    assert restoring_reach(points, zero) == (0.0, 5 * PS)


# SWEEP ON A MODEL INJECTOR

class ModelInjections(ringruns.Injections):
    """The sweep's placement and stop rules on an injector whose correction is known."""

    def __init__(self, correction, zero_offset=0.03):
        super().__init__(None, 25, 0.33, 6e9)
        self.correction = correction
        self.zero_offset = zero_offset
        self.offsets = []

    def free_run(self):
        self.free_rises = 2.5e-9 + PERIOD * np.arange(6)
        self.pref_delay = 160 * PS
        return {"f_free": 1 / self.period}

    def inject(self, offset):
        self.runs += 1
        self.offsets.append(offset)
        error = (offset - self.zero_offset) * PERIOD + 4 * PS
        return {"error": error, "free": error + 5 * PS, "correction": self.correction(error),
                "width": 27 * PS, "pref": 0.0}, 0.0


def test_sweep_finds_the_zero_and_slopes_of_a_model_injector():
    model = ModelInjections(lambda e: float(kinked([e])[0]))
    found = model.sweep()
    # The zero is interpolated across the kink, so it and the slopes through it lie close to
    # the model's, not on them.
    assert found["inj_zero_s"] == pytest.approx(4 * PS, abs=0.1 * PS)
    assert found["beta_late"] == pytest.approx(0.3, rel=0.02)
    assert found["beta_early"] == pytest.approx(0.45, rel=0.02)
    # coarse points at 0 and 0.1 T, then the fine points, then one reach point on each side
    assert model.offsets[:2] == [0.0, pytest.approx(0.1)]
    assert found["inj_reach_s"] == pytest.approx(0.3 * PERIOD, rel=0.05)
    assert found["runs"] == model.runs + 1


def test_sweep_steps_the_reach_in_where_the_outer_point_fails():
    def correction(error):
        x = error - 4 * PS
        return float(kinked([error])[0]) if x < 0.25 * PERIOD else -1 * PS

    model = ModelInjections(correction)
    found = model.sweep()
    assert found["inj_reach_late_s"] == pytest.approx(0.2 * PERIOD, rel=0.05)
    assert found["inj_reach_early_s"] == pytest.approx(0.3 * PERIOD, rel=0.05)
    assert found["inj_reach_s"] == found["inj_reach_late_s"]


def test_sweep_searches_the_other_way_for_an_early_zero():
    model = ModelInjections(lambda e: float(kinked([e])[0]), zero_offset=-0.07)
    found = model.sweep()
    assert model.offsets[1] == pytest.approx(-0.1)
    assert found["inj_zero_s"] == pytest.approx(4 * PS, abs=0.1 * PS)


def test_sweep_fails_without_a_zero():
    model = ModelInjections(lambda e: 1 * PS)
    with pytest.raises(MeasureError, match="no zero"):
        model.sweep()


# BAND SEARCH AND SINGLE READINGS

def test_search_band_runs_the_band_search_at_mid_window(monkeypatch):
    table = geometric_table()
    calls = []

    def reading(corner, band, vctrl, estimate=None):
        calls.append((band, vctrl, estimate))
        return table[band, 1]

    monkeypatch.setattr(ringruns, "ring_frequency", reading)
    band, seen = ringruns.search_band(None, table[20, 1] * 1.01)
    assert band == 20
    assert all(vctrl == 0.325 for _, vctrl, _ in calls)
    assert set(seen) == {b for b, _, _ in calls}


def test_ring_frequency_reads_a_slow_ring_again(monkeypatch):
    estimates = []

    def run(corner, band, levels, guesses, name=None):
        estimates.append(guesses[0])
        if guesses[0] > slowest:
            raise MeasureError("1 NODE rises")
        return [2.0e9]

    slowest = ringruns.SLOWEST
    monkeypatch.setattr(ringruns, "band_run", run)
    assert ringruns.ring_frequency(None, 0, 0.2, 5e9) == 2.0e9
    assert estimates == [5e9, ringruns.SLOWEST]
    slowest = 0.0
    with pytest.raises(MeasureError):
        ringruns.ring_frequency(None, 0, 0.2)
    assert estimates[2:] == [ringruns.SLOWEST]


def test_band_sweep_cuts_each_run_from_the_band_below(monkeypatch):
    table = geometric_table()
    calls = []

    def run(corner, band, levels, estimates, name=None):
        calls.append((band, list(estimates), name))
        if band == 9 and name is None:
            raise MeasureError("2 NODE rises")
        return list(table[band])

    monkeypatch.setattr(ringruns, "band_run", run)
    figures = ringruns.band_sweep(None)
    assert np.allclose(figures["band_f"], table)
    assert calls[0][1] == [ringruns.SLOWEST] * 3
    assert calls[5][1] == pytest.approx(list(table[4]))
    retry = [call for call in calls if call[2] is not None]
    assert retry == [(9, [ringruns.SLOWEST] * 3, "band09_long")]


def test_band_step_is_finer_below_freezing():
    assert ringruns.band_step(-40.0) == 2.5e-12
    assert ringruns.band_step(25.0) == ringruns.band_step(125.0) == 3e-12
