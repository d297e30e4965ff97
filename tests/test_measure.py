import math
from pathlib import Path

import numpy as np
import pytest

from girth import measure
from girth.measure import (MeasureError, average_power, counts_per_cycle, crossings,
                           mean_frequency, period_spread, read_wrdata, spur_dbc, spur_lines,
                           time_average, timing_error)

CASES = Path(__file__).parent / "cases"
FOUT = 6.0e9
FREF = 250e6
N = 24


def grid_edges(cycles, error=None, fout=FOUT, start=37e-12):
    k = np.arange(cycles * N)
    edges = start + k / fout
    if error is not None:
        edges = edges + error(k, edges)
    return edges


# WRDATA FILES

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_sine.txt", ["v(a)", "I(V1)"])
    assert set(data) == {"time", "v(a)", "I(V1)"}
    assert data["time"].size == 30
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(a)"].max() == pytest.approx(0.499985788)
    assert data["time"][np.argmax(data["v(a)"])] == pytest.approx(2.512e-10)
    np.testing.assert_allclose(data["I(V1)"], -data["v(a)"] / 1e3, rtol=1e-6, atol=1e-18)


def test_read_wrdata_falling_edge_of_file():
    data = read_wrdata(CASES / "wrdata_sine.txt", ["v(a)"])
    falls = crossings(data["time"], data["v(a)"], 0.0, "fall")
    rises = crossings(data["time"], data["v(a)"], 0.0, "rise")
    assert falls.size == 1 and falls[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert rises.size == 0


@pytest.mark.parametrize("name, names", [
    ("wrdata_missing.txt", ["v(a)"]),
    ("wrdata_sine.txt", ["v(b)"]),
    ("wrdata_garbled.txt", ["v(a)"]),
    ("wrdata_short_line.txt", ["v(a)"]),
    ("wrdata_one_row.txt", ["v(a)"]),
    ("wrdata_time_back.txt", ["v(a)"]),
])
def test_read_wrdata_rejects(name, names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, names)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# CROSSINGS

def test_crossings_rise_and_fall_of_sine():
    time = np.arange(0, 3001) * 1e-12
    value = np.sin(2 * np.pi * 1e9 * (time - 0.1e-9))
    rises = crossings(time, value, 0.5, "rise")
    falls = crossings(time, value, 0.5, "fall")
    np.testing.assert_allclose(rises, 0.1e-9 + np.arange(3) * 1e-9 + 1e-9 / 12, atol=2e-15)
    np.testing.assert_allclose(falls, 0.1e-9 + np.arange(3) * 1e-9 + 5e-9 / 12, atol=2e-15)


def test_crossings_interpolates_between_samples():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    value = np.array([0.0, 0.7, 0.7, 0.0])
    assert crossings(time, value, 0.35, "rise") == pytest.approx([5e-12])
    assert crossings(time, value, 0.175, "fall") == pytest.approx([27.5e-12])


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_rejects_edge(edge):
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, edge)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [0]),
    ([0, 1, 2], [0, float("nan"), 0]),
])
def test_crossings_rejects_bad_series(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "rise")


# COUNTS AND TIMING ERROR

def test_counts_per_cycle_half_open():
    ref = np.array([0, 4, 8, 12]) * 1e-9
    edges = np.array([0, 1, 2, 3, 4, 5, 9, 10, 11, 11.9, 12.5]) * 1e-9
    assert counts_per_cycle(ref, edges).tolist() == [4, 2, 4]
    assert counts_per_cycle(ref, edges[::-1]).tolist() == [4, 2, 4]


def test_counts_per_cycle_rejects():
    with pytest.raises(MeasureError):
        counts_per_cycle([0.0], [0.5e-9])
    with pytest.raises(MeasureError):
        counts_per_cycle([4e-9, 0.0], [0.5e-9])


def test_mean_frequency_of_a_steady_clock():
    edges = grid_edges(3, fout=5.9e9)
    assert mean_frequency(edges, 0.3e-9, 0.3e-9 + 2 / FREF) == pytest.approx(5.9e9, rel=1e-9)


@pytest.mark.parametrize("depth", [0.06, -0.06])
def test_mean_frequency_over_whole_reference_cycles(depth):
    """A ring kicked at every reference edge: the first part of each cycle fast or slow."""
    def kick(k, t):
        phase = (t * FREF) % 1
        return -depth / FOUT * np.where(phase < 0.25, phase / 0.25, 1 - (phase - 0.25) / 0.75)

    edges = grid_edges(4, kick)
    whole = mean_frequency(edges, 1.3e-9, 1.3e-9 + 2 / FREF)
    assert whole == pytest.approx(FOUT, rel=2e-5)
    part = mean_frequency(edges, 1 / FREF, 1.25 / FREF)
    assert np.sign(part - FOUT) == np.sign(depth)
    assert abs(part / FOUT - 1) > 0.1 * abs(depth)


def test_mean_frequency_rejects():
    edges = grid_edges(2)
    with pytest.raises(MeasureError):
        mean_frequency(edges, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, 2e-9, 1e-9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, edges[0] - 1e-12, 1e-9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, 1e-9, edges[-1] + 1e-12)
    with pytest.raises(MeasureError):
        mean_frequency(edges[::-1], 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        mean_frequency([1e-9], 1e-9, 2e-9)


def test_timing_error_sign_and_size():
    shift = {N: 3e-12, 2 * N: -2e-12}
    edges = grid_edges(4, lambda k, t: np.array([shift.get(int(i), 0.0) for i in k]), start=0.0)
    ref = np.arange(3) / FREF
    np.testing.assert_allclose(timing_error(edges, ref), [0.0, 3e-12, -2e-12], atol=1e-16)


def test_timing_error_takes_early_edge():
    period = 1 / FOUT
    edges = np.arange(100) * period
    ref = np.array([10.4, 20.6]) * period
    np.testing.assert_allclose(timing_error(edges, ref), [-0.4 * period, 0.4 * period],
                               rtol=1e-9)


def test_timing_error_rejects_missing_edge():
    edges = np.arange(24) / FOUT
    with pytest.raises(MeasureError):
        timing_error(edges, [0.0, 1 / FREF])
    with pytest.raises(MeasureError):
        timing_error([1e-9], [0.0])


# SPUR

def sideband(amplitude, fout=FOUT):
    return 20 * math.log10(math.pi * fout * amplitude)


@pytest.mark.parametrize("drift", [1e-12, 2e-12, 4.2e-12])
def test_spur_of_sawtooth(drift):
    edges = grid_edges(20, lambda k, t: drift * (k % N) / N)
    assert spur_lines(edges, FREF, 1)[0] == pytest.approx(20 * math.log10(FOUT * drift), abs=0.5)


@pytest.mark.parametrize("fout", [FOUT, 6.003e9])
def test_spur_of_sine(fout):
    amplitude = 1e-12
    edges = grid_edges(16, lambda k, t: amplitude * np.sin(2 * np.pi * FREF * t + 0.3), fout=fout)
    assert spur_dbc(edges, FREF, 1) == pytest.approx(sideband(amplitude, fout), abs=0.3)


def test_spur_lines_apart():
    edges = grid_edges(16, lambda k, t: 1e-12 * np.sin(2 * np.pi * 2 * FREF * t))
    lines = spur_lines(edges, FREF, 3)
    assert lines[0] < -80 and lines[2] < -80
    assert lines[1] == pytest.approx(sideband(1e-12), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.91e-12, 1.84e-12), (1.84e-12, 0.91e-12)])
def test_spur_takes_the_largest_line(first, second):
    def error(k, t):
        return (first * np.sin(2 * np.pi * FREF * t + 0.7)
                + second * np.cos(2 * np.pi * 2 * FREF * t - 0.2))

    # The grid's linear fit takes about 1% of a line at fref out of an 8-cycle record
    edges = grid_edges(8, error)
    lines = spur_lines(edges, FREF, N // 2)
    assert len(lines) == N // 2
    assert lines[0] == pytest.approx(sideband(first), abs=0.15)
    assert lines[1] == pytest.approx(sideband(second), abs=0.15)
    assert max(lines[2:]) < -70
    assert spur_dbc(edges, FREF, N // 2) == pytest.approx(sideband(max(first, second)), abs=0.15)


@pytest.mark.parametrize("phase, share", [(0.0, 1.0), (math.pi, 1.0), (math.pi / 3, 0.5)])
def test_spur_line_at_half_the_rate(phase, share):
    """At 12 fref each edge is one sample, so only the real part of the line is there."""
    amplitude = 1e-12
    edges = grid_edges(8, lambda k, t: amplitude * np.cos(np.pi * k + phase))
    lines = spur_lines(edges, FREF, N // 2)
    assert lines[-1] == pytest.approx(sideband(share * amplitude), abs=0.05)
    assert max(lines[:-1]) < -80
    assert spur_dbc(edges, FREF, N // 2) == lines[-1]


def test_spur_without_modulation():
    assert spur_dbc(grid_edges(8), FREF, N // 2) < -150


def test_spur_rejects_short_record():
    with pytest.raises(MeasureError):
        spur_dbc(grid_edges(1)[:30], FREF, 1)
    with pytest.raises(MeasureError):
        spur_dbc(grid_edges(4)[::-1], FREF, 1)
    with pytest.raises(MeasureError):
        spur_dbc(grid_edges(4), 0.0, 1)
    with pytest.raises(MeasureError):
        spur_dbc([], FREF, 1)


def test_spur_rejects_garbled_record():
    edges = grid_edges(4)
    edges[40] = np.nan
    with pytest.raises(MeasureError):
        spur_lines(edges, FREF, N // 2)
    with pytest.raises(MeasureError):
        spur_lines(np.stack([grid_edges(4)] * 2), FREF, N // 2)


@pytest.mark.parametrize("harmonics", [N // 2 + 1, 0, -1, 2.0, True, None])
def test_spur_rejects_harmonics(harmonics):
    with pytest.raises(MeasureError):
        spur_lines(grid_edges(4), FREF, harmonics)


# PERIOD SPREAD

def patterned_edges(deviation, cycles=8, lead=139e-12, wobble=0.0):
    """Clock edges with a given period deviation at each position of a reference cycle.

    The first edge of each cycle comes lead after its reference edge. wobble moves position 5
    against position 6, with the sign alternating cycle by cycle.
    """
    deviation = np.asarray(deviation, dtype=float)
    assert deviation.size == N and abs(deviation.sum()) < 1e-18
    ref = 1e-9 + np.arange(cycles + 1) / FREF
    edges = []
    for cycle in range(cycles + 1):
        periods = 1 / FOUT + deviation.copy()
        periods[5] += wobble * (-1) ** cycle
        periods[6] -= wobble * (-1) ** cycle
        edges.append(ref[cycle] + lead + np.concatenate(([0.0], np.cumsum(periods[:-1]))))
    return np.concatenate(edges), ref


def step_pattern():
    deviation = np.zeros(N)
    deviation[[11, 12, 23]] = [-3.3e-12, 2.4e-12, 0.9e-12]
    return deviation


def test_period_spread_of_a_pattern():
    edges, ref = patterned_edges(step_pattern(), wobble=1e-12)
    assert period_spread(edges, ref, N) == pytest.approx(5.7e-12, abs=1e-15)


def test_period_spread_in_both_orders():
    edges, ref = patterned_edges(step_pattern()[::-1])
    assert period_spread(edges, ref, N) == pytest.approx(5.7e-12, abs=1e-15)
    edges, ref = patterned_edges(-step_pattern())
    assert period_spread(edges, ref, N) == pytest.approx(5.7e-12, abs=1e-15)


@pytest.mark.parametrize("lead", [0.5e-12, 166e-12])
def test_period_spread_counts_from_the_edge_after_ref(lead):
    edges, ref = patterned_edges(step_pattern(), lead=lead)
    assert period_spread(edges, ref, N) == pytest.approx(5.7e-12, abs=1e-15)


def test_period_spread_of_a_steady_clock():
    edges, ref = patterned_edges(np.zeros(N))
    assert period_spread(edges, ref, N) == pytest.approx(0.0, abs=1e-16)


def test_position_periods_skip_and_partial_cycle():
    edges, ref = patterned_edges(step_pattern())
    edges = edges.copy()
    edges[1] += 20e-12
    means = measure.position_periods(edges[:-5], ref, N, skip=1)
    assert means[11] - means[12] == pytest.approx(-5.7e-12, abs=1e-15)
    assert np.argmin(means) == 11 and np.argmax(means) == 12
    with pytest.raises(MeasureError, match="at least 9 needed"):
        measure.position_periods(edges, ref, N, least=9, skip=1)


def test_period_spread_rejects_too_few_cycles():
    edges, ref = patterned_edges(step_pattern())
    with pytest.raises(MeasureError):
        period_spread(edges, ref[:2], N)
    with pytest.raises(MeasureError):
        period_spread(edges[:-N], ref, N)


def test_period_spread_rejects_a_miscount():
    edges, ref = patterned_edges(step_pattern())
    with pytest.raises(MeasureError):
        period_spread(np.delete(edges, 50), ref, N)
    with pytest.raises(MeasureError):
        period_spread(edges, ref, N - 1)


@pytest.mark.parametrize("ratio", [1, 24.0, None])
def test_period_spread_rejects_ratio(ratio):
    edges, ref = patterned_edges(step_pattern())
    with pytest.raises(MeasureError):
        period_spread(edges, ref, ratio)


def test_period_spread_rejects_garbled_edges():
    edges, ref = patterned_edges(step_pattern())
    edges[30] = np.nan
    with pytest.raises(MeasureError):
        period_spread(edges, ref, N)
    with pytest.raises(MeasureError):
        period_spread(edges[::-1], ref, N)
    with pytest.raises(MeasureError):
        period_spread([], ref, N)


# POWER

def test_time_average_of_a_ramp():
    time = np.array([0, 1, 3, 4, 10]) * 1e-9
    value = 0.3 + 0.01 * time / 1e-9
    assert time_average(time, value, 0.5e-9, 7.5e-9) == pytest.approx(0.34, rel=1e-12)
    assert time_average(time, -value, 2e-9, 3e-9) == pytest.approx(-0.325, rel=1e-12)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (3e-9, 3e-9),
                                             (5e-9, 4e-9)])
def test_time_average_rejects_window(t_start, t_stop):
    with pytest.raises(MeasureError):
        time_average(np.arange(11) * 1e-9, np.ones(11), t_start, t_stop)


def test_average_power_of_sine_ripple():
    time = np.arange(0, 10001) * 1e-12
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time))
    assert average_power(time, current, 0.7, 2e-9, 7e-9) == pytest.approx(0.7e-3, rel=1e-6)


def test_average_power_window_between_samples():
    time = np.array([0, 1, 3, 4, 10]) * 1e-9
    current = -(1e-3 + 0.1e-3 * time / 1e-9)
    assert average_power(time, current, 0.7, 0.5e-9, 7.5e-9) == pytest.approx(0.98e-3, rel=1e-9)


def test_average_power_sign():
    time = np.array([0.0, 1e-9, 2e-9])
    assert average_power(time, [2e-3, 2e-3, 2e-3], 0.7, 0.0, 2e-9) == pytest.approx(-1.4e-3)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (3e-9, 3e-9),
                                             (5e-9, 2e-9)])
def test_average_power_rejects_window(t_start, t_stop):
    time = np.arange(11) * 1e-9
    with pytest.raises(MeasureError):
        average_power(time, -np.ones(11) * 1e-3, 0.7, t_start, t_stop)


def test_average_power_rejects_length():
    with pytest.raises(MeasureError):
        average_power([0, 1e-9, 2e-9], [1e-3, 1e-3], 0.7, 0.0, 1e-9)


def test_read_wrdata_repeated_time_keeps_last():
    plain = read_wrdata(CASES / "wrdata_sine.txt", ["v(a)"])
    repeated = read_wrdata(CASES / "wrdata_repeated_time.txt", ["v(a)"])
    np.testing.assert_array_equal(repeated["time"], plain["time"])
    np.testing.assert_array_equal(repeated["v(a)"], plain["v(a)"])


def test_frequency_at_another_step():
    # 6 GHz at 3 ps: (w*h)^2/12 is 1.066e-3, at 2 ps 0.474e-3, so the run reads 0.059% slow
    assert measure.at_step(6.0e9, 3e-12, 2e-12) == pytest.approx(6.0e9 * 1.0005918, rel=2e-7)
    assert measure.at_step(6.0e9, 2e-12, 3e-12) == pytest.approx(6.0e9 / 1.0005918, rel=2e-7)
    assert measure.at_step(6.0e9, 2e-12, 2e-12) == 6.0e9
    assert measure.at_step(2.5e9, 3e-12, 2e-12) / 2.5e9 - 1 == pytest.approx(1.03e-4, rel=0.01)
