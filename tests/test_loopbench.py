import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from girth.loopbench import (C1, C1_NODE, C2, EDGE, EN_LEAD, FIRST_EDGE, FIT_REACH, FOUT, FREF,
                             LOCK_ERROR_CYCLES, PHASE_STEP, PRERUN, RATIO, RELEASE_AT, RSTN_LEAD,
                             SETTLE, SETTLED_CORRECTION, SPUR_MIN_CYCLES, SPUR_SPAN, STEP_CYCLES,
                             STEP_PROBES, TOUT, TRANSISTOR_CYCLES, TRANSISTOR_TRIAL_CYCLES, TREF,
                             BAND_STEP, MAX_STEP, Loop,
                             Calibration, free_running, model_parameters, at_loop_step, behavioural_ring, calibration_from,
                             controls, deck, filter_charge, injection_balance,
                             injection_samples, injection_shape, nominal_drift, reference,
                             reference_start, run_profile, secant_balance, settled_from,
                             settling_figures, single_injections, step_beta,
                             step_error_pct, transient, transistor_figures)
from girth import loopmodel, pumpruns
from girth.measure import MeasureError, crossings
from girth.spice import SimulationError

VDD = 0.7
CORNER = SimpleNamespace(vdd=VDD, cscale=1.0)
CASES = Path(__file__).parent / "cases"
RAMP = 2e-12
PREF_DELAY = 60e-12
CLKOUT_DELAY = 25e-12
SETTLING_EDGES = STEP_CYCLES + 3
STEP_EDGE = 1 + SPUR_SPAN
TRANSISTOR_EDGES = STEP_EDGE + TRANSISTOR_CYCLES + 1


# SYNTHETIC WAVEFORMS

def pulses(rises, widths):
    """Corner points of pulses with 2 ps edges that cross VDD/2 exactly at the given rises."""
    rises = np.asarray(rises, dtype=float)
    widths = np.broadcast_to(widths, rises.shape)
    times = np.column_stack([rises - RAMP / 2, rises + RAMP / 2,
                             rises + widths - RAMP / 2, rises + widths + RAMP / 2]).ravel()
    return times, np.tile([0.0, VDD, VDD, 0.0], rises.size)


def square(rises, period):
    rises = np.sort(np.asarray(rises, dtype=float))
    gaps = np.diff(rises, append=np.inf)
    return pulses(rises, np.minimum(period / 2, gaps / 2))


def sample(signals, stop):
    """Waveform dict on one shared time axis, as read_wrdata returns it."""
    time = np.unique(np.concatenate([[0.0, stop], *(t for t, _ in signals.values())]))
    waves = {name: np.interp(time, t, v) for name, (t, v) in signals.items()}
    waves["time"] = time
    return waves


def flat(level, stop):
    return np.array([0.0, stop]), np.array([level, level])


def ring_edges(ref, error, period=TOUT):
    """24 NODE rises a reference cycle, the first on each injected edge."""
    injected = np.asarray(ref, dtype=float) + PREF_DELAY + np.asarray(error, dtype=float)
    return (injected[:, None] + np.arange(RATIO) * period).ravel()


def loop_waves(ref, error, win_shift=0, clkout=None, c1_slope=0.0, current=None,
               pref_count=None, node=None):
    """REF, PREF, NODE, WIN and CLKOUT of a locked loop with a given error per reference edge.

    WIN opens and closes while NODE is low around the edge win_shift ring periods from the
    injected one.
    """
    ref = np.asarray(ref, dtype=float)
    pref = ref + PREF_DELAY
    injected = pref + np.asarray(error, dtype=float)
    if node is None:
        node = ring_edges(ref, error)
    windowed = injected + win_shift * TOUT
    if clkout is None:
        clkout = node + CLKOUT_DELAY
    stop = ref[-1] + TREF
    if current is None:
        current = flat(-5e-3, stop)
    if pref_count is not None:
        pref = pref[:pref_count]
    signals = {
        "v(ref)": square(ref, TREF),
        "v(xcore.pref)": square(pref, TREF),
        "v(xcore.node)": square(node, TOUT),
        "v(xcore.win)": pulses(windowed - TOUT / 4, TOUT),
        "v(clkout)": square(clkout, TOUT),
        "v(xcore.vctrl)": flat(0.32, stop),
        f"v({C1_NODE})": (np.array([0.0, stop]), 0.32 + c1_slope * np.array([0.0, stop])),
        "i(vcore)": current,
    }
    assert set(signals) == set(STEP_PROBES)
    return sample(signals, stop)


def reference_edges(count, step_at=None, start=FIRST_EDGE):
    k = np.arange(count)
    shift = PHASE_STEP * (k >= step_at) if step_at is not None else 0.0
    return start + k * TREF + shift


def clock_edges(ref, error):
    return ring_edges(ref, error) + CLKOUT_DELAY


def miscount(clkout, ref, cycle, extra):
    """CLKOUT with one edge added to or removed from reference cycle [ref[cycle], ref[cycle+1])."""
    inside = np.flatnonzero((clkout >= ref[cycle]) & (clkout < ref[cycle] + TREF))
    pick = inside[len(inside) // 2]
    if extra:
        return np.sort(np.append(clkout, clkout[pick] + TOUT / 2))
    return np.delete(clkout, pick)


# INJECTION SHAPE

def correction(errors, zero, late, early):
    offsets = np.asarray(errors, dtype=float) - zero
    return np.where(offsets > 0, late, early) * offsets


def shape_samples(zero, late, early, low=-15e-12, high=15e-12, count=29):
    errors = zero + np.linspace(low, high, count) + 0.05e-12
    return list(zip(errors, correction(errors, zero, late, early)))


@pytest.mark.parametrize("zero, late, early", [(-5e-12, 0.23, 0.12), (-5e-12, 0.12, 0.23),
                                               (7e-12, 0.30, 0.15), (0.0, 0.705, 0.12)])
def test_injection_shape_recovers_zero_and_slopes(zero, late, early):
    shape = injection_shape(shape_samples(zero, late, early))
    assert shape["zero"] == pytest.approx(zero, abs=0.25e-12)
    assert shape["beta_late"] == pytest.approx(late, rel=0.03)
    assert shape["beta_early"] == pytest.approx(early, rel=0.03)


def test_injection_shape_with_noise():
    rng = np.random.default_rng(7)
    samples = [(e, c + rng.normal(0, 0.05e-12))
               for e, c in shape_samples(-5e-12, 0.23, 0.12, count=60)]
    shape = injection_shape(samples)
    assert shape["zero"] == pytest.approx(-5e-12, abs=1e-12)
    assert shape["beta_late"] == pytest.approx(0.23, rel=0.05)
    assert shape["beta_early"] == pytest.approx(0.12, rel=0.05)


def test_injection_shape_ignores_order():
    samples = shape_samples(-5e-12, 0.23, 0.12)
    rng = np.random.default_rng(3)
    shuffled = [samples[i] for i in rng.permutation(len(samples))]
    assert injection_shape(shuffled) == pytest.approx(injection_shape(samples), rel=1e-12)
    assert injection_shape(samples[::-1]) == pytest.approx(injection_shape(samples), rel=1e-12)


def test_injection_shape_zero_on_a_sample():
    samples = [(e * 1e-12, 0.2 * (e + 5) * 1e-12) for e in range(-20, 11, 5)]
    shape = injection_shape(samples)
    assert shape["zero"] == pytest.approx(-5e-12, abs=1e-16)
    assert shape["beta_late"] == pytest.approx(0.2)
    assert shape["beta_early"] == pytest.approx(0.2)


def test_injection_shape_reach_is_a_tenth_of_the_period():
    assert FIT_REACH == pytest.approx(TOUT / 10)
    zero = 2e-12
    inside = shape_samples(zero, 0.25, 0.1, low=-0.99 * FIT_REACH, high=0.99 * FIT_REACH)
    outside = [(zero + 1.01 * FIT_REACH, 0.5 * 1.01 * FIT_REACH),
               (zero + 1.5 * FIT_REACH, 0.5 * 1.5 * FIT_REACH),
               (zero - 1.01 * FIT_REACH, -0.4 * 1.01 * FIT_REACH),
               (zero - 2.0 * FIT_REACH, -0.4 * 2.0 * FIT_REACH)]
    shape = injection_shape(inside + outside)
    assert shape["beta_late"] == pytest.approx(0.25, rel=0.02)
    assert shape["beta_early"] == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("side", ["late", "early"])
def test_injection_shape_needs_both_sides_within_reach(side):
    zero = 0.0
    samples = shape_samples(zero, 0.2, 0.1)
    sign = 1 if side == "late" else -1
    samples = [(e, c) for e, c in samples if sign * (e - zero) <= 0]
    samples.append((zero + sign * 3 * FIT_REACH, sign * 0.2 * 3 * FIT_REACH))
    samples.append((zero + sign * 0.5 * FIT_REACH, 0.15 * sign * 0.5 * FIT_REACH))
    with pytest.raises(MeasureError, match=side):
        injection_shape(samples)


@pytest.mark.parametrize("samples", [
    [(e * 1e-12, 3e-12) for e in range(-20, 21, 5)],
    [(e * 1e-12, -3e-12) for e in range(-20, 21, 5)],
    [(e * 1e-12, -0.2e-12 * e) for e in range(-20, 21, 5)],
    [(-15e-12, 3e-12), (-10e-12, 2e-12), (-5e-12, -0.5e-12), (0.0, 1e-12), (5e-12, 2e-12)],
    [(-60e-12, -10e-12), (-50e-12, -8e-12), (0.0, 1e-12), (10e-12, 2e-12)],
    [(-10e-12, 0.0), (0.0, 1e-12), (10e-12, 2e-12)],
    [(0.0, float("nan")), (1e-12, 1e-12)],
    [],
])
def test_injection_shape_rejects(samples):
    with pytest.raises(MeasureError):
        injection_shape(samples)


def injected_errors(start, drift, zero, late, early, cycles=10):
    errors = [start]
    for _ in range(cycles):
        errors.append(errors[-1] + drift - correction(errors[-1], zero, late, early))
    return np.array(errors)


@pytest.mark.parametrize("late, early", [(0.23, 0.09), (0.09, 0.23)])
def test_injection_samples_of_two_detuned_runs(late, early):
    zero = 3e-12
    slow = injected_errors(zero - 0.12 * TOUT, 2.4e-12, zero, late, early)
    fast = injected_errors(zero + 0.12 * TOUT, -5.8e-12, zero, late, early)
    samples = injection_samples(slow, 2.4e-12) + injection_samples(fast, np.full(10, -5.8e-12))
    assert len(samples) == 20
    for e, c in samples:
        assert c == pytest.approx(correction(e, zero, late, early), abs=1e-18)
    shape = injection_shape(samples)
    assert shape["zero"] == pytest.approx(zero, abs=0.4e-12)
    assert shape["beta_late"] == pytest.approx(late, rel=0.05)
    assert shape["beta_early"] == pytest.approx(early, rel=0.05)


def test_injection_samples_use_each_cycle_drift():
    errors = np.array([0.0, 1e-12, 3e-12, 2e-12])
    drift = np.array([2e-12, 2e-12, -1e-12])
    corrections = [c for _, c in injection_samples(errors, drift)]
    np.testing.assert_allclose(corrections, [1e-12, 0.0, 0.0], atol=1e-24)
    with pytest.raises(ValueError):
        injection_samples(errors, drift[:2])


# FREE-RUNNING DRIFT

@pytest.mark.parametrize("offset, drift", [(0.0, 0.0), (-1e-3, 4.004004e-12),
                                           (1e-3, -3.996004e-12)])
def test_nominal_drift(offset, drift):
    vctrl = CALIBRATION.vctrl + offset * CALIBRATION.frequency / 3.5e9
    assert nominal_drift(CALIBRATION, 3.5e9, vctrl) == pytest.approx(drift, abs=1e-17)


def test_nominal_drift_of_calibration_off_target():
    calibration = Calibration(vctrl=0.31, frequency=6.006e9, vbn=0.43, window_delay=4.07e-9,
                              pref_delay=54e-12)
    assert nominal_drift(calibration, 3.5e9, 0.31) == pytest.approx(-3.996004e-12, abs=1e-17)
    assert nominal_drift(calibration, -3.5e9, 0.31) == pytest.approx(-3.996004e-12, abs=1e-17)


def test_nominal_drift_rejects_stopped_ring():
    with pytest.raises(MeasureError):
        nominal_drift(CALIBRATION, 3.5e9, CALIBRATION.vctrl - 2.0)


# SETTLED CYCLES

@pytest.mark.parametrize("error, first", [
    ([30e-12, 20e-12, 12e-12, 11.7e-12, 11.5e-12, 11.4e-12], 2),
    ([-30e-12, -20e-12, -12e-12, -11.7e-12, -11.5e-12, -11.4e-12], 2),
    ([5e-12, 5.1e-12, 5.3e-12, 5.2e-12], 0),
    ([5e-12, 5.1e-12, 5.3e-12, 6e-12], 3),
    ([5e-12, 5.1e-12, 9e-12, 9.2e-12, 9.1e-12], 2),
])
def test_settled_from(error, first):
    assert settled_from(error) == first


def test_settled_from_limit():
    assert SETTLED_CORRECTION == pytest.approx(0.4e-12)
    assert settled_from([0.0, 0.39e-12, 0.78e-12]) == 0
    assert settled_from([0.0, 0.41e-12, 0.82e-12]) == 2


@pytest.mark.parametrize("error", [[1e-12], [], [1e-12, float("nan"), 1e-12]])
def test_settled_from_rejects(error):
    with pytest.raises(MeasureError):
        settled_from(error)


# SETTLING FIGURES

def settling(error=0.0, **options):
    ref = reference_edges(SETTLING_EDGES, start=4e-9)
    error = np.broadcast_to(error, ref.shape)
    return loop_waves(ref, error, **options), ref


def test_settling_clean_lock():
    waves, ref = settling(3e-12)
    figures = settling_figures(waves, CORNER)
    assert figures["locked"] == 1
    assert figures["error_ps"] == pytest.approx(3.0, abs=1e-3)
    np.testing.assert_allclose(figures["error"], 3e-12, atol=1e-16)
    assert figures["error"].size == STEP_CYCLES
    assert figures["counts"].tolist() == [RATIO] * STEP_CYCLES
    assert figures["drift_uv_per_cycle"] == pytest.approx(0.0, abs=1e-9)
    assert figures["spur_dbc"] < -100


@pytest.mark.parametrize("error", [4e-12, -4e-12])
def test_settling_error_sign(error):
    figures = settling_figures(settling(error)[0], CORNER)
    np.testing.assert_allclose(figures["error"], error, atol=1e-16)
    assert figures["error_ps"] == pytest.approx(4.0, abs=1e-3)


def test_settling_error_per_cycle():
    error = 1e-12 * np.sin(np.arange(SETTLING_EDGES) * 0.7) * np.arange(SETTLING_EDGES) / 10
    figures = settling_figures(settling(error)[0], CORNER)
    np.testing.assert_allclose(figures["error"], error[-STEP_CYCLES - 1:-1], atol=1e-16)
    late = error[-LOCK_ERROR_CYCLES - 1:-1]
    assert figures["error_ps"] == pytest.approx(np.max(np.abs(late)) * 1e12, abs=1e-4)


@pytest.mark.parametrize("size, locked", [(9e-12, 1), (-9e-12, 1), (11e-12, 0), (-11e-12, 0)])
def test_settling_error_limit(size, locked):
    error = np.zeros(SETTLING_EDGES)
    error[-5] = size
    figures = settling_figures(settling(error)[0], CORNER)
    assert figures["locked"] == locked
    assert figures["error_ps"] == pytest.approx(abs(size) * 1e12, abs=1e-3)


@pytest.mark.parametrize("cycle, locked", [(-LOCK_ERROR_CYCLES - 2, 1),
                                           (-LOCK_ERROR_CYCLES - 1, 0), (-2, 0), (-1, 1)])
def test_settling_error_window(cycle, locked):
    error = np.zeros(SETTLING_EDGES)
    error[cycle] = -25e-12
    assert settling_figures(settling(error)[0], CORNER)["locked"] == locked


@pytest.mark.parametrize("extra", [True, False])
@pytest.mark.parametrize("cycle, locked", [
    (SETTLING_EDGES - STEP_CYCLES - 2, 1),
    (SETTLING_EDGES - STEP_CYCLES - 1, 0),
    (SETTLING_EDGES - 10, 0),
    (SETTLING_EDGES - 2, 0),
])
def test_settling_count(extra, cycle, locked):
    ref = reference_edges(SETTLING_EDGES, start=4e-9)
    clkout = miscount(clock_edges(ref, np.zeros(ref.size)), ref, cycle, extra)
    figures = settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=clkout), CORNER)
    assert figures["locked"] == locked


@pytest.mark.parametrize("shift", [1, -1])
def test_settling_uses_window(shift):
    figures = settling_figures(settling(2e-12, win_shift=shift)[0], CORNER)
    assert figures["locked"] == 0
    np.testing.assert_allclose(figures["error"], 2e-12 + shift * TOUT, atol=1e-15)


@pytest.mark.parametrize("uv_per_cycle", [2.0, -5.0])
def test_settling_drift(uv_per_cycle):
    waves, _ = settling(c1_slope=uv_per_cycle * 1e-6 / TREF)
    figures = settling_figures(waves, CORNER)
    assert figures["drift_uv_per_cycle"] == pytest.approx(uv_per_cycle, rel=1e-6)


def test_settling_spur_of_last_cycles():
    amplitude = 1e-12
    ref = reference_edges(SETTLING_EDGES, start=4e-9)
    clkout = clock_edges(ref, np.zeros(ref.size))
    late = clkout >= ref[-LOCK_ERROR_CYCLES - 1]
    quiet = settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=clkout), CORNER)
    early_spur = clkout + ~late * 5e-12 * np.sin(2 * np.pi * FREF * clkout)
    assert settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=early_spur),
                            CORNER)["spur_dbc"] == pytest.approx(quiet["spur_dbc"], abs=1e-6)
    late_spur = clkout + late * amplitude * np.sin(2 * np.pi * FREF * clkout)
    figures = settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=late_spur), CORNER)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi / TOUT * amplitude), abs=0.3)


@pytest.mark.parametrize("first, second", [(0.5e-12, 1e-12), (1e-12, 0.5e-12)])
def test_settling_spur_at_every_harmonic(first, second):
    ref = reference_edges(SETTLING_EDGES, start=4e-9)
    clkout = clock_edges(ref, np.zeros(ref.size))
    modulated = clkout + (first * np.sin(2 * np.pi * 3 * FREF * clkout)
                          + second * np.cos(2 * np.pi * 7 * FREF * clkout))
    figures = settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=modulated), CORNER)
    expected = 20 * np.log10(np.pi / TOUT * max(first, second))
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.1)


def test_settling_rejects_short_run():
    ref = reference_edges(STEP_CYCLES, start=4e-9)
    with pytest.raises(MeasureError):
        settling_figures(loop_waves(ref, np.zeros(ref.size)), CORNER)


def test_settling_rejects_dead_clock():
    waves, _ = settling()
    waves["v(clkout)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        settling_figures(waves, CORNER)


def test_settling_rejects_node_that_stops():
    waves, ref = settling()
    waves["v(xcore.node)"][waves["time"] > ref[-3]] = 0.0
    with pytest.raises(MeasureError):
        settling_figures(waves, CORNER)


@pytest.mark.parametrize("probe", ["v(ref)", "v(xcore.node)", "v(clkout)"])
def test_settling_rejects_garbled(probe):
    waves, _ = settling()
    waves[probe][len(waves["time"]) // 2] = np.nan
    with pytest.raises(MeasureError):
        settling_figures(waves, CORNER)


def test_settling_rejects_pref_that_stops():
    waves, _ = settling(pref_count=SETTLING_EDGES - 13)
    with pytest.raises(MeasureError):
        settling_figures(waves, CORNER)


# TRANSISTOR FIGURES

def lock_then_step(settle_error, ratio=0.8, steady=2e-12, first=-30e-12, pull_in=0):
    """Errors of the transistor run: pull-in over pull_in cycles, then the phase step."""
    k = np.arange(TRANSISTOR_EDGES)
    before = steady + settle_error * 0.5 ** k
    before[pull_in:] = steady
    after = first * ratio ** np.maximum(k - STEP_EDGE, 0)
    return np.where(k >= STEP_EDGE, after, before)


FREE_RUN = (Calibration(vctrl=0.32, frequency=FOUT, vbn=0.43, window_delay=4.07e-9,
                        pref_delay=54e-12), 3.5e9)


def transistor(error, **options):
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    return loop_waves(ref, error, **options), ref


def test_transistor_step_edges():
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE)
    steps = np.diff(ref)
    assert steps[STEP_EDGE - 1] == pytest.approx(TREF + PHASE_STEP, abs=1e-16)
    assert np.count_nonzero(np.abs(steps - TREF) > 1e-15) == 1


def test_transistor_correction():
    error = lock_then_step(0.0)
    figures = transistor_figures(transistor(error)[0], CORNER, *FREE_RUN)
    assert figures["correction_ok"] == 1
    assert figures["count_ok"] == 1
    assert figures["error_ps"] == pytest.approx(30 * 0.8 ** 9, abs=1e-3)
    np.testing.assert_allclose(figures["error"], error[STEP_EDGE:-1], atol=1e-16)
    assert figures["counts"].tolist() == [RATIO] * TRANSISTOR_CYCLES
    assert figures["spur_cycles"] == STEP_EDGE
    assert figures["drift_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["charge_fc_per_cycle"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, ratio", [(30e-12, 0.8), (-30e-12, 1.0), (-30e-12, 1.05),
                                          (-30e-12, 0.8 ** 0.5), (-5e-12, 0.8)])
def test_transistor_correction_fails(first, ratio):
    figures = transistor_figures(transistor(lock_then_step(0.0, ratio, first=first))[0],
                                 CORNER, *FREE_RUN)
    assert figures["correction_ok"] == 0


@pytest.mark.parametrize("steady, first, ok", [
    (2e-12, -17e-12, 1), (2e-12, -6.0e-12, 0), (2e-12, -6.7e-12, 1),
    (-2e-12, -10.0e-12, 0), (-2e-12, -10.7e-12, 1), (-5e-12, -10e-12, 0), (6e-12, -1e-12, 0)])
def test_transistor_step_seen_through_the_first_injection(steady, first, ok):
    """The step is 33.3 ps, and the first error after it must lie at least 8.3 ps below the
    last error before it, and below zero."""
    error = lock_then_step(0.0, 0.5, steady=steady, first=first)
    figures = transistor_figures(transistor(error)[0], CORNER, *FREE_RUN)
    assert figures["correction_ok"] == ok


def test_transistor_fast_correction():
    figures = transistor_figures(transistor(lock_then_step(0.0, 0.5))[0], CORNER, *FREE_RUN)
    assert figures["correction_ok"] == 1


@pytest.mark.parametrize("settle_error, pull_in, settled", [
    (8e-12, 13, 4), (-8e-12, 13, 4), (8e-12, 3, 3), (0.3e-12, 3, 0)])
def test_transistor_discards_pull_in(settle_error, pull_in, settled):
    error = lock_then_step(settle_error, pull_in=pull_in)
    figures = transistor_figures(transistor(error)[0], CORNER, *FREE_RUN)
    assert figures["spur_cycles"] == STEP_EDGE - settled


def test_transistor_rejects_short_settled_span():
    error = lock_then_step(8e-12, pull_in=STEP_EDGE)
    error[STEP_EDGE - SPUR_MIN_CYCLES] += 1e-12
    with pytest.raises(MeasureError, match="settled cycles"):
        transistor_figures(transistor(error)[0], CORNER, *FREE_RUN)


def test_transistor_spur_window():
    amplitude = 1e-12
    error = lock_then_step(8e-12, pull_in=3)
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    clkout = clock_edges(ref, error)
    inside = (clkout >= ref[3]) & (clkout < ref[STEP_EDGE])
    modulated = clkout + inside * amplitude * np.sin(2 * np.pi * FREF * clkout)
    modulated += ~inside * 10 * amplitude * np.cos(2 * np.pi * FREF * clkout)
    figures = transistor_figures(loop_waves(ref, error, clkout=modulated), CORNER, *FREE_RUN)
    assert figures["spur_cycles"] == STEP_EDGE - 3
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi / TOUT * amplitude), abs=0.3)


@pytest.mark.parametrize("first, second", [(0.91e-12, 1.84e-12), (1.84e-12, 0.91e-12)])
def test_transistor_spur_at_every_harmonic(first, second):
    error = lock_then_step(0.0)
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    clkout = clock_edges(ref, error)
    inside = clkout < ref[STEP_EDGE]
    modulated = clkout + inside * (first * np.sin(2 * np.pi * FREF * clkout)
                                   + second * np.sin(2 * np.pi * 2 * FREF * clkout + 1.0))
    figures = transistor_figures(loop_waves(ref, error, clkout=modulated), CORNER, *FREE_RUN)
    lines = figures["spur_lines"]
    assert len(lines) == RATIO // 2
    assert lines[0] == pytest.approx(20 * np.log10(np.pi / TOUT * first), abs=0.2)
    assert lines[1] == pytest.approx(20 * np.log10(np.pi / TOUT * second), abs=0.2)
    assert max(lines[2:]) < -60
    assert figures["spur_dbc"] == max(lines)


def test_transistor_spur_at_half_the_output_rate():
    amplitude = 1e-12
    error = lock_then_step(0.0)
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    clkout = clock_edges(ref, error)
    inside = clkout < ref[STEP_EDGE]
    alternating = np.where(np.arange(clkout.size) % 2 == 0, amplitude, -amplitude)
    figures = transistor_figures(loop_waves(ref, error, clkout=clkout + inside * alternating),
                                 CORNER, *FREE_RUN)
    expected = 20 * np.log10(np.pi / TOUT * amplitude)
    assert figures["spur_lines"][-1] == pytest.approx(expected, abs=0.05)
    assert figures["spur_dbc"] == figures["spur_lines"][-1]
    assert figures["period_spread_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("position, move", [(12, 1.5e-12), (3, -1.5e-12)])
def test_transistor_period_spread(position, move):
    error = lock_then_step(8e-12, pull_in=3)
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    clkout = clock_edges(ref, error)
    inside = (clkout >= ref[3]) & (clkout < ref[STEP_EDGE])
    moved = clkout + inside * (np.arange(clkout.size) % RATIO == position) * move
    moved += ~inside * (np.arange(clkout.size) % RATIO == 7) * 10e-12
    figures = transistor_figures(loop_waves(ref, error, clkout=moved), CORNER, *FREE_RUN)
    assert figures["spur_cycles"] == STEP_EDGE - 3
    assert figures["period_spread_ps"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("drift", [1.5e-12, -3e-12])
def test_transistor_residual_drift(drift):
    """VCTRL of the synthetic run is 0.32 V, and the calibration is off by the drift."""
    calibration, kvco = FREE_RUN
    slow = Calibration(vctrl=0.30, frequency=RATIO / (TREF + drift) - kvco * 0.02,
                       vbn=0.43, window_delay=4.07e-9, pref_delay=54e-12)
    figures = transistor_figures(transistor(lock_then_step(0.0))[0], CORNER, slow, kvco)
    assert figures["drift_ps"] == pytest.approx(drift * 1e12, abs=1e-6)


@pytest.mark.parametrize("steady", [3.8e-12, -2e-12])
def test_transistor_settled_error_before_the_step(steady):
    error = lock_then_step(8e-12, steady=steady, pull_in=4)
    error[STEP_EDGE - SPUR_MIN_CYCLES - 1] = steady + 0.3e-12
    error[STEP_EDGE - 1] = steady + 0.16e-12
    figures = transistor_figures(transistor(error)[0], CORNER, *FREE_RUN)
    assert figures["settled_error"] == pytest.approx(steady + 0.02e-12, abs=1e-16)


@pytest.mark.parametrize("step", [1.5e-3, -1.5e-3])
def test_transistor_drift_at_mean_vctrl(step):
    waves, ref = transistor(lock_then_step(0.0))
    waves["v(xcore.vctrl)"] = np.where(waves["time"] < ref[STEP_EDGE], 0.32 + step,
                                       0.32 + 5 * step)
    figures = transistor_figures(waves, CORNER, *FREE_RUN)
    frequency = FOUT + FREE_RUN[1] * step
    assert figures["drift_ps"] == pytest.approx((RATIO / frequency - TREF) * 1e12, abs=1e-6)
    assert np.sign(figures["drift_ps"]) == -np.sign(step)


@pytest.mark.parametrize("extra", [True, False])
@pytest.mark.parametrize("cycle, ok", [(STEP_EDGE, 0), (TRANSISTOR_EDGES - 2, 0),
                                       (TRANSISTOR_EDGES - 1, 1)])
def test_transistor_count(extra, cycle, ok):
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    error = lock_then_step(0.0)
    clkout = miscount(clock_edges(ref, error), ref, cycle, extra)
    figures = transistor_figures(loop_waves(ref, error, clkout=clkout), CORNER, *FREE_RUN)
    assert figures["count_ok"] == ok
    assert figures["correction_ok"] == 1
    expected = [RATIO] * TRANSISTOR_CYCLES
    if not ok:
        expected[cycle - STEP_EDGE] += 1 if extra else -1
    assert figures["counts"].tolist() == expected


@pytest.mark.parametrize("extra", [True, False])
@pytest.mark.parametrize("cycle", [STEP_EDGE - 1, STEP_EDGE - SPUR_MIN_CYCLES])
def test_transistor_rejects_miscount_in_spur_cycles(extra, cycle):
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    error = lock_then_step(0.0)
    clkout = miscount(clock_edges(ref, error), ref, cycle, extra)
    with pytest.raises(MeasureError):
        transistor_figures(loop_waves(ref, error, clkout=clkout), CORNER, *FREE_RUN)


@pytest.mark.parametrize("offset, move", [(1.4e-12, -15e-12), (-1.4e-12, 15e-12)])
def test_transistor_count_with_clkout_on_the_injected_edge(offset, move):
    """One cycle's CLKOUT rises cross the injected edge, as after a phase step."""
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    error = lock_then_step(0.0)
    moved = error.copy()
    moved[STEP_EDGE + 2] += move
    clkout = ring_edges(ref, moved) + offset
    figures = transistor_figures(loop_waves(ref, error, clkout=clkout), CORNER, *FREE_RUN)
    assert figures["counts"].tolist() == [RATIO] * TRANSISTOR_CYCLES
    assert figures["count_ok"] == 1


@pytest.mark.parametrize("extra", [True, False])
def test_transistor_miscount_with_clkout_on_the_injected_edge(extra):
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    error = lock_then_step(0.0)
    clkout = miscount(ring_edges(ref, error) + 1.4e-12, ref, STEP_EDGE + 4, extra)
    figures = transistor_figures(loop_waves(ref, error, clkout=clkout), CORNER, *FREE_RUN)
    assert figures["count_ok"] == 0
    expected = [RATIO] * TRANSISTOR_CYCLES
    expected[4] += 1 if extra else -1
    assert figures["counts"].tolist() == expected


def test_transistor_power_of_spur_cycles():
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    error = lock_then_step(8e-12, pull_in=3)
    change = ref[3] - 1e-9
    after = ref[STEP_EDGE] + 1e-9
    stop = ref[-1] + TREF
    current = (np.array([0.0, change, change + 1e-12, after, after + 1e-12, stop]),
               np.array([-20e-3, -20e-3, -5e-3, -5e-3, -30e-3, -30e-3]))
    figures = transistor_figures(loop_waves(ref, error, current=current), CORNER, *FREE_RUN)
    assert figures["power_mw"] == pytest.approx(3.5, rel=1e-9)


def test_transistor_power_sign():
    ref = reference_edges(TRANSISTOR_EDGES, STEP_EDGE, start=6e-9)
    current = flat(5e-3, ref[-1] + TREF)
    figures = transistor_figures(loop_waves(ref, lock_then_step(0.0), current=current), CORNER, *FREE_RUN)
    assert figures["power_mw"] == pytest.approx(-3.5, rel=1e-9)


@pytest.mark.parametrize("uv_per_cycle", [1.0, -3.0])
def test_transistor_charge_per_cycle(uv_per_cycle):
    waves, _ = transistor(lock_then_step(0.0), c1_slope=uv_per_cycle * 1e-6 / TREF)
    figures = transistor_figures(waves, CORNER, *FREE_RUN)
    assert figures["charge_fc_per_cycle"] == pytest.approx(C1 * uv_per_cycle * 1e-6 * 1e15,
                                                           rel=1e-6)


def test_transistor_rejects_short_run():
    ref = reference_edges(TRANSISTOR_EDGES - 1, STEP_EDGE)
    with pytest.raises(MeasureError):
        transistor_figures(loop_waves(ref, lock_then_step(0.0)[:-1]), CORNER, *FREE_RUN)


@pytest.mark.parametrize("probe", ["v(xcore.node)", "v(xcore.win)", "v(xcore.pref)"])
def test_transistor_rejects_dead_probe(probe):
    waves, _ = transistor(lock_then_step(0.0))
    waves[probe] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        transistor_figures(waves, CORNER, *FREE_RUN)


def test_transistor_rejects_garbled_current():
    waves, _ = transistor(lock_then_step(0.0))
    waves["i(vcore)"] = waves["i(vcore)"][:-1]
    with pytest.raises(MeasureError):
        transistor_figures(waves, CORNER, *FREE_RUN)


# BALANCE SEARCH

class Trials:
    """A charge against VCTRL that records how the search calls it."""

    def __init__(self, charge):
        self.charge = charge
        self.calls = []

    def __call__(self, presets):
        self.calls.append(list(presets))
        return [self.charge(v) for v in presets]


GUESS = 0.32
STEP = 1e-3
REACH = 20e-3


def linear(balance, slope=-1.2e-12):
    return lambda v: slope * (v - balance)


def curved(balance, slope=-1.2e-12):
    """Nearly linear near the balance, stiffer on one side, with a kink at the balance."""
    def charge(v):
        offset = v - balance
        return slope * offset * (1 + 20 * offset) * (1.3 if offset > 0 else 1.0)
    return charge


@pytest.mark.parametrize("offset", [0.0, 0.3e-3, -0.3e-3, 2.5e-3, -2.5e-3, 12e-3, -12e-3])
def test_secant_linear(offset):
    trials = Trials(linear(GUESS + offset))
    found, points = secant_balance(trials, (GUESS - STEP / 2, GUESS + STEP / 2), 1e-3, REACH, 6)
    assert found == pytest.approx(GUESS + offset, abs=1e-9)
    assert trials.calls[0] == [GUESS - STEP / 2, GUESS + STEP / 2]
    assert all(len(call) == 1 for call in trials.calls[1:])
    assert 2 <= len(points) <= 3


@pytest.mark.parametrize("offset", [0.0, 0.7e-3, -0.7e-3, 3e-3, -3e-3, 8e-3, -8e-3])
@pytest.mark.parametrize("resolution", [1e-3, 0.2e-3])
def test_secant_nonlinear(offset, resolution):
    trials = Trials(curved(GUESS + offset))
    found, points = secant_balance(trials, (GUESS - STEP / 2, GUESS + STEP / 2), resolution,
                                   REACH, 6)
    assert abs(found - (GUESS + offset)) <= resolution / 2
    assert len(points) <= (4 if abs(offset) <= 3e-3 else 5)


def test_secant_first_pair_one_sided():
    trials = Trials(linear(GUESS - 1e-3))
    found, points = secant_balance(trials, (GUESS, GUESS + 1e-3), 0.2e-3, REACH, 4)
    assert found == pytest.approx(GUESS - 1e-3, abs=1e-9)
    assert trials.calls[0] == [GUESS, GUESS + 1e-3]


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_secant_no_bracket_within_reach(offset):
    with pytest.raises(MeasureError, match="within"):
        secant_balance(Trials(linear(GUESS + offset)), (GUESS - STEP / 2, GUESS + STEP / 2),
                       1e-3, REACH, 6)


@pytest.mark.parametrize("charge", [lambda v: 1e-15, lambda v: -1e-15,
                                    lambda v: 1.2e-12 * (v - GUESS - 1e-3)])
def test_secant_rejects_charge_that_does_not_fall(charge):
    with pytest.raises(MeasureError, match="does not fall"):
        secant_balance(Trials(charge), (GUESS - STEP / 2, GUESS + STEP / 2), 1e-3, REACH, 6)


@pytest.mark.parametrize("charge, trials", [(linear(GUESS + 4e-3), 2),
                                            (curved(GUESS + 8e-3), 4)])
def test_secant_count_exhausted(charge, trials):
    calls = Trials(charge)
    with pytest.raises(MeasureError, match=f"did not converge in {trials}"):
        secant_balance(calls, (GUESS - STEP / 2, GUESS + STEP / 2), 0.2e-3, REACH, trials)
    assert sum(len(call) for call in calls.calls) == trials


# START IN PHASE

CALIBRATION = Calibration(vctrl=0.31, frequency=6.0e9, vbn=0.43, window_delay=4.07e-9,
                          pref_delay=54e-12)


@pytest.mark.parametrize("error", [0.0, 20e-12, -20e-12])
def test_reference_start_puts_window_on_pref(error):
    edge = reference_start(CALIBRATION, 3.5e9, CALIBRATION.vctrl, error)
    assert edge + CALIBRATION.pref_delay + error == pytest.approx(
        RELEASE_AT + CALIBRATION.window_delay, abs=1e-18)


def test_reference_start_scales_with_frequency():
    vctrl = CALIBRATION.vctrl + 6e-3 / 3.5
    edge = reference_start(CALIBRATION, 3.5e9, vctrl, 0.0)
    delay = CALIBRATION.window_delay * 6.0 / 6.006
    assert edge == pytest.approx(RELEASE_AT + delay - CALIBRATION.pref_delay, abs=1e-16)


def test_reference_start_rejects_early_window():
    early = Calibration(vctrl=0.31, frequency=6.0e9, vbn=0.43, window_delay=EN_LEAD,
                        pref_delay=54e-12)
    with pytest.raises(MeasureError):
        reference_start(early, 3.5e9, 0.31, 0.0)
    with pytest.raises(MeasureError):
        reference_start(CALIBRATION, 3.5e9, 0.31 - 6.0e9 / 3.5e9, 0.0)


def calibration_waves(start=0.4e-9, windowed=24, period=1 / 6.01e9, pref=54e-12, count=60,
                      kick=0.0, pulse=None):
    """Free-running NODE edges after EN, each reference cycle fast or slow at its start.

    VBN follows the kick, so its mean over a whole reference cycle is 0.43 V. pulse gives the
    leading edge and width of PULSE against every PREF edge, as lists over the edges.
    """
    node = RELEASE_AT + start + np.arange(count) * period
    phase = ((node - FIRST_EDGE) / TREF) % 1
    node = node - kick * np.where(phase < 0.25, phase / 0.25, (1 - phase) / 0.75)
    ref = FIRST_EDGE + np.arange(4) * TREF
    prefs = ref[ref + pref > RELEASE_AT] + pref
    stop = node[-1] + TOUT
    time = np.linspace(0.0, stop, 20001)
    vbn = 0.43 + 0.01 * np.cos(2 * np.pi * (time - FIRST_EDGE) / TREF)
    signals = {
        "v(xcore.node)": square(node, period),
        "v(xcore.win)": pulses([node[windowed] - period / 4], period),
        "v(xcore.pref)": square(prefs, TREF),
        "v(xcore.vbn)": (time, vbn),
    }
    if pulse is not None:
        leads, widths = (np.broadcast_to(value, prefs.shape) for value in pulse)
        signals["v(xcore.pulse)"] = pulses(prefs + leads, widths)
    return sample(signals, stop), node


def test_calibration_from():
    waves, node = calibration_waves()
    calibration = calibration_from(waves, VDD, 0.31)
    assert calibration.frequency == pytest.approx(6.01e9, rel=1e-9)
    assert calibration.window_delay == pytest.approx(node[24] - RELEASE_AT, abs=1e-16)
    assert calibration.pref_delay == pytest.approx(54e-12, abs=1e-16)
    assert calibration.vbn == pytest.approx(0.43, abs=1e-5)
    assert calibration.vctrl == 0.31


@pytest.mark.parametrize("kick", [12e-12, -12e-12])
def test_calibration_averages_a_whole_reference_cycle(kick):
    waves, node = calibration_waves(kick=kick)
    calibration = calibration_from(waves, VDD, 0.31)
    assert calibration.frequency == pytest.approx(6.01e9, rel=2e-5)
    late = node[node > node[-1] - TREF / 2]
    partial = (late.size - 1) / (late[-1] - late[0])
    assert abs(partial / 6.01e9 - 1) > 1e-3


def test_calibration_rejects_run_without_a_settled_cycle():
    waves, node = calibration_waves(windowed=10, count=24)
    assert node[-1] - TREF < RELEASE_AT + SETTLE
    with pytest.raises(MeasureError, match="whole reference cycle"):
        calibration_from(waves, VDD, 0.31)


@pytest.mark.parametrize("probe", ["v(xcore.win)", "v(xcore.pref)", "v(xcore.node)"])
def test_calibration_rejects_dead_probe(probe):
    waves, _ = calibration_waves()
    waves[probe] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        calibration_from(waves, VDD, 0.31)


@pytest.mark.parametrize("lead, width, centre", [(-10e-12, 27e-12, 3.5e-12),
                                                 (2e-12, 27e-12, 15.5e-12),
                                                 (-30e-12, 20e-12, -20e-12)])
def test_calibration_times_the_pulse(lead, width, centre):
    waves, _ = calibration_waves(pulse=(lead, width))
    calibration = calibration_from(waves, VDD, 0.31)
    assert calibration.pulse_centre == pytest.approx(centre, abs=1e-16)
    assert calibration.pref_delay == pytest.approx(54e-12, abs=1e-16)


def test_calibration_times_the_last_pulse():
    waves, _ = calibration_waves(pulse=([-10e-12, 4e-12, -6e-12], 27e-12))
    assert calibration_from(waves, VDD, 0.31).pulse_centre == pytest.approx(7.5e-12, abs=1e-16)


def test_calibration_without_the_pulse():
    waves, _ = calibration_waves()
    assert calibration_from(waves, VDD, 0.31).pulse_centre is None


def test_calibration_rejects_a_dead_pulse():
    waves, _ = calibration_waves(pulse=(-10e-12, 27e-12))
    waves["v(xcore.pulse)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="pulse"):
        calibration_from(waves, VDD, 0.31)


@pytest.mark.parametrize("pulse", [False, True])
def test_free_running_calibration_with_the_pulse(monkeypatch, pulse):
    runs = []

    def simulate(corner, name, text, probes, with_step=False):
        runs.append((text, probes))
        waves, _ = calibration_waves(pulse=(-10e-12, 27e-12) if pulse else None)
        return waves, transient(text)[1]

    monkeypatch.setattr("girth.loopbench.simulate", simulate)
    corner = SimpleNamespace(vdd=VDD, cscale=1.0, preamble=lambda: "* corner")
    calibration = free_running(corner, 7, 0.31, calibrate=True, pulse=pulse)
    (text, probes), = runs
    assert ("v(xcore.pulse)" in probes) == pulse
    assert re.search(r"^vinj inj_drive 0 \{(\d)\*vdd\}$", text, re.MULTILINE).group(1) == str(
        int(pulse))
    assert (calibration.pulse_centre is not None) == pulse


# FILTER CHARGE

def test_filter_charge():
    time = np.array([0.0, 10e-9, 20e-9])
    waves = {"time": time, f"v({C1_NODE})": np.array([0.30, 0.31, 0.33]),
             "v(xcore.vctrl)": np.array([0.30, 0.32, 0.34])}
    assert filter_charge(waves, 1.0, 5e-9, 15e-9) == pytest.approx(
        C1 * 0.015 + C2 * 0.02, rel=1e-9)
    assert filter_charge(waves, 1.2, 15e-9, 5e-9) == pytest.approx(
        -1.2 * (C1 * 0.015 + C2 * 0.02), rel=1e-9)


# DECK TEXT

def pwl(line):
    body = re.fullmatch(r"\S+ \S+ 0 pwl\((.*)\)", line).group(1).split()
    levels = body[1::2]
    assert set(levels) <= {"0", "{vdd}"}
    times = np.array(body[0::2], dtype=float)
    return times, np.array([VDD if level == "{vdd}" else 0.0 for level in levels])


@pytest.mark.parametrize("cycles, start", [(3, FIRST_EDGE), (14, 6.123e-9)])
def test_reference_without_step(cycles, start):
    times, values = pwl(reference(start, cycles))
    assert np.all(np.diff(times) > 0)
    rises = crossings(times, values, VDD / 2, "rise") - EDGE / 2
    falls = crossings(times, values, VDD / 2, "fall") - EDGE / 2
    np.testing.assert_allclose(rises, start + np.arange(cycles + 1) * TREF, atol=1e-14)
    np.testing.assert_allclose(falls - rises, TREF / 2, atol=1e-14)
    assert TREF == pytest.approx(4e-9)


@pytest.mark.parametrize("step_at_cycle", [0, 4, 9])
def test_reference_phase_step(step_at_cycle):
    cycles = 14
    times, values = pwl(reference(FIRST_EDGE, cycles, step_at_cycle))
    assert np.all(np.diff(times) > 0)
    rises = crossings(times, values, VDD / 2, "rise") - EDGE / 2
    assert rises.size == cycles + 1
    k = np.arange(cycles + 1)
    expected = FIRST_EDGE + k * TREF + np.where(k >= step_at_cycle, PHASE_STEP, 0.0)
    np.testing.assert_allclose(rises, expected, atol=1e-14)
    assert PHASE_STEP == pytest.approx(0.2 / 6e9, rel=1e-12)
    assert PHASE_STEP == pytest.approx(33.33e-12, abs=0.01e-12)
    if step_at_cycle > 0:
        assert rises[step_at_cycle] - rises[step_at_cycle - 1] == pytest.approx(
            TREF + PHASE_STEP, abs=2e-14)


def sources(text, resistors=None):
    drives, loads = {}, {}
    resistors = {} if resistors is None else resistors
    for line in text.splitlines():
        name, plus, minus, value = line.split(" ", 3)
        if name.startswith("v"):
            assert plus == f"{name[1:]}_drive" and minus == "0"
            drives[name[1:]] = value
        elif name.startswith("r"):
            assert plus == f"{name[1:]}_drive" and minus == name[1:]
            resistors[name[1:]] = value
        else:
            assert name.startswith("cw_") and plus == name[3:] and minus == "0"
            assert value == "{1f*cscale*wirescale}"
            loads[plus] = value
    assert drives.keys() == resistors.keys() == loads.keys()
    return drives


@pytest.mark.parametrize("band, high", [(5, {0, 2}), (26, {1, 3, 4}), (16, {4}), (1, {0}),
                                        (0, set()), (31, {0, 1, 2, 3, 4})])
def test_controls_band(band, high):
    drives = sources(controls(band))
    for bit in range(5):
        assert drives[f"band{bit}"] == ("{1*vdd}" if bit in high else "{0*vdd}")


def test_controls_band_through_the_logic_buffer():
    resistors = {}
    sources(controls(5), resistors)
    assert [resistors[f"band{bit}"] for bit in range(5)] == ["1.34k"] * 5
    others = {name: value for name, value in resistors.items() if not name.startswith("band")}
    assert len(others) == 13 and set(others.values()) == {"1k"}


def test_controls_ratio_and_levels():
    drives = sources(controls(5))
    assert [drives[f"nsel{bit}"] for bit in range(3)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert [drives[f"icp{bit}"] for bit in range(3)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert drives["inj"] == drives["track"] == "{0*vdd}"
    assert drives["fast"] == drives["preset"] == drives["pd"] == "{0*vdd}"
    assert len(drives) == 18
    on = sources(controls(5, inj=1, track=1))
    assert on["inj"] == on["track"] == "{1*vdd}"


def test_controls_release_times():
    drives = sources(controls(5))
    times, values = pwl(f"ven en_drive 0 {drives['en']}")
    assert crossings(times, values, VDD / 2, "fall") == pytest.approx([PRERUN + EDGE / 2])
    assert crossings(times, values, VDD / 2, "rise") == pytest.approx([RELEASE_AT + EDGE / 2])
    assert values[0] == VDD and values[-1] == VDD
    times, values = pwl(f"vrstn rstn_drive 0 {drives['rstn']}")
    assert crossings(times, values, VDD / 2, "rise") == pytest.approx(
        [RELEASE_AT - RSTN_LEAD + EDGE / 2])
    assert crossings(times, values, VDD / 2, "fall").size == 0
    assert values[0] == 0.0 and values[-1] == VDD
    assert PRERUN + EDGE < RELEASE_AT - RSTN_LEAD


DECK_CORNER = SimpleNamespace(vdd=VDD, cscale=1.0, preamble=lambda: "* corner files")


def test_deck_loads_every_driven_net():
    text = deck(DECK_CORNER, "girth-lock test deck", 5, 0.31, 20e-9, ["v(xcore.node)"])
    lines = text.splitlines()
    loads = {line.split()[1] for line in lines if line.startswith("cw_")}
    driven = {line.split()[2] for line in lines if re.match(r"r\w+ \w+_drive ", line)}
    assert driven == {"ref_source", "en", "inj", "track", "fast", "preset", "pd", "rstn",
                      "band0", "band1", "band2", "band3", "band4", "nsel0", "nsel1", "nsel2",
                      "icp0", "icp1", "icp2"}
    assert driven | {"ref_inverted", "ref", "divclk", "state0", "state1", "state2"} == loads
    assert all(line.endswith("{1f*cscale*wirescale}") for line in lines
               if line.startswith("cw_"))


@pytest.mark.parametrize("kick", [0.0, 246e-6, -450e-6])
def test_deck_presets_below_c1_by_the_start_step(kick):
    text = deck(DECK_CORNER, "girth-lock test deck", 5, 0.31, 20e-9, ["v(xcore.node)"],
                kick=kick)
    (line,) = [line for line in text.splitlines() if line.startswith(".ic ")]
    values = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", line))
    assert float(values["xcore.vctrl"]) == pytest.approx(0.31 - kick, abs=1e-7)
    assert float(values["xcore.cpout"]) == pytest.approx(0.31 - kick, abs=1e-7)
    assert float(values[C1_NODE]) == pytest.approx(0.31, abs=1e-7)


def test_deck_without_reference_edges():
    text = deck(DECK_CORNER, "girth-lock test deck", 5, 0.31, 5e-9, ["v(xcore.node)"],
                clocked=False)
    (line,) = [line for line in text.splitlines() if line.startswith("vref ")]
    assert line == "vref ref_drive 0 0"
    assert "rref ref_drive ref_source 1k" in text


def test_deck_reference_and_stop():
    text = deck(DECK_CORNER, "girth-lock test deck", 5, 0.31, 30.3e-9, ["v(xcore.node)"],
                first_edge=6.2e-9, step_at_cycle=3)
    (line,) = [line for line in text.splitlines() if line.startswith("vref ")]
    times, values = pwl(line)
    rises = crossings(times, values, VDD / 2, "rise") - EDGE / 2
    assert rises[0] == pytest.approx(6.2e-9, abs=1e-15)
    assert rises[3] - rises[2] == pytest.approx(TREF + PHASE_STEP, abs=1e-15)
    assert rises[-1] > 30.3e-9
    assert re.search(r"^\.tran 1p 3\.030000e-08 0 2\.00e-12 uic$", text, re.MULTILINE)


# RUN PROFILE

PROFILE_DECK = ".title x\n.tran 1p 5.320000e-08 0 2.00e-12 uic\n"
PROFILE_LOG = ("Transient timepoints = 26604\nTransient analysis time = 71.25\nDONE\n"
               "ngspice process CPU seconds = 35.500\n")


def test_run_profile_reads_stop_step_cpu_and_elapsed():
    line = run_profile("transistor_trial00", PROFILE_DECK, PROFILE_LOG)
    assert line == ("run transistor_trial00: 53.2 ns at 2.00 ps, 26604 points, 35.5 s CPU, "
                    "71.2 s elapsed")


@pytest.mark.parametrize("text, log", [
    (PROFILE_DECK, "Transient timepoints = 26604\nDONE\n"),
    (PROFILE_DECK, "DONE\n"),
    (PROFILE_DECK, "Transient timepoints = 26604\nTransient analysis time = 71.25\nDONE\n"),
    (PROFILE_DECK, PROFILE_LOG.replace("35.500", "")),
    (".title x\n", PROFILE_LOG),
])
def test_run_profile_rejects_missing_figures(text, log):
    with pytest.raises(SimulationError):
        run_profile("trial", text, log)


# BEHAVIOURAL RING

class Quiet:
    """free_running for the settling ring's calibration, which records how it was called."""

    def __init__(self, model):
        self.model = model
        self.calls = []

    def __call__(self, corner, band, vctrl, ring=None, **options):
        self.calls.append((band, vctrl, dict(ring), options))
        return self.model


def test_behavioural_ring_shifts_f0_and_calibration(monkeypatch):
    model = Calibration(vctrl=0.31, frequency=6.012e9, vbn=0.425, window_delay=4.0e-9,
                        pref_delay=50e-12, pulse_centre=2e-12)
    quiet = Quiet(model)
    monkeypatch.setattr("girth.loopbench.free_running", quiet)
    preset = {"band": 7, "kvbn": 9e9, "calibration": CALIBRATION}
    injection = {"beta_late": 0.4, "beta_early": 0.5, "zero": 12e-12}
    ring, settling = behavioural_ring(CORNER, preset, injection)
    assert ring["f0"] == pytest.approx(CALIBRATION.frequency - 12e6, rel=1e-12)
    assert ring["beta"] == pytest.approx(0.4)
    assert ring["early"] == pytest.approx(1.25)
    assert ring["zero"] == pytest.approx(10e-12)
    assert settling.frequency == pytest.approx(CALIBRATION.frequency, rel=1e-12)
    assert settling.window_delay == pytest.approx(4.0e-9 * 6.012 / 6.0, rel=1e-12)
    assert (settling.vctrl, settling.vbn, settling.pref_delay) == (0.31, 0.425, 50e-12)
    assert settling.pulse_centre == 2e-12


@pytest.mark.parametrize("centre, zero", [(2e-12, 10e-12), (-3e-12, 15e-12)])
def test_behavioural_ring_zero_from_the_pulse_it_sees(monkeypatch, centre, zero):
    model = Calibration(vctrl=0.31, frequency=6.0e9, vbn=0.425, window_delay=4.0e-9,
                        pref_delay=50e-12, pulse_centre=centre)
    quiet = Quiet(model)
    monkeypatch.setattr("girth.loopbench.free_running", quiet)
    preset = {"band": 7, "kvbn": 9e9, "calibration": CALIBRATION}
    ring, _ = behavioural_ring(CORNER, preset, {"beta_late": 0.4, "beta_early": 0.5,
                                                "zero": 12e-12})
    assert ring["zero"] == pytest.approx(zero)
    (band, vctrl, quiet_ring, options), = quiet.calls
    assert (band, vctrl) == (7, CALIBRATION.vctrl)
    assert quiet_ring["beta"] == 0
    assert options == {"calibrate": True, "pulse": True}


def test_behavioural_ring_needs_the_pulse(monkeypatch):
    model = Calibration(vctrl=0.31, frequency=6.0e9, vbn=0.425, window_delay=4.0e-9,
                        pref_delay=50e-12)
    monkeypatch.setattr("girth.loopbench.free_running", Quiet(model))
    preset = {"band": 7, "kvbn": 9e9, "calibration": CALIBRATION}
    with pytest.raises(MeasureError, match="PULSE"):
        behavioural_ring(CORNER, preset, {"beta_late": 0.4, "beta_early": 0.5, "zero": 0.0})


# BAND SEARCH STEP

def test_band_frequency_at_loop_step():
    assert at_loop_step(6.0e9, MAX_STEP) == 6.0e9
    warp = (1 + (2 * np.pi * 6.0e9 * 4e-12) ** 2 / 12) / (1 + (2 * np.pi * 6.0e9 * 2e-12) ** 2 / 12)
    assert at_loop_step(6.0e9, 4e-12) == pytest.approx(6.0e9 * warp, rel=1e-12)
    assert at_loop_step(6.0e9, 4e-12) / 6.0e9 - 1 == pytest.approx(1.42e-3, abs=0.01e-3)
    assert at_loop_step(6.0e9, 1e-12) < 6.0e9


def test_band_frequency_matches_a_two_picosecond_run():
    # band runs of the loop bench at 0.325 V: ss band 30 at 2 and 4 ps, ff band 19 at 2 and 3 ps
    assert at_loop_step(6.123342e9, 4e-12) == pytest.approx(6.132755e9, rel=1e-4)
    assert at_loop_step(6.272105e9, 3e-12) == pytest.approx(6.277239e9, rel=3e-4)
    assert at_loop_step(6.272105e9, 3e-12) / 6.277239e9 - 1 > -3e-4


def test_deck_takes_its_own_step():
    text = deck(DECK_CORNER, "girth-lock test deck", 5, 0.31, 5e-9, ["v(xcore.node)"],
                clocked=False, step=BAND_STEP)
    assert re.search(r"^\.tran 1p 5\.000000e-09 0 3\.00e-12 uic$", text, re.MULTILINE)
    assert transient(text) == (5e-9, 3e-12)
    with pytest.raises(SimulationError):
        transient(".title x\n.end\n")


# SETTLING START

INJECTION = {"beta_late": 0.3, "beta_early": 0.5, "zero": 10e-12}


def test_injection_balance_above_a_late_zero():
    calibration = Calibration(vctrl=0.3, frequency=6.0e9, vbn=0.4, window_delay=4e-9,
                              pref_delay=50e-12)
    vctrl = injection_balance(calibration, 5e9, INJECTION)
    assert vctrl - 0.3 == pytest.approx((24 / (TREF - 5e-12) - 6.0e9) / 5e9, rel=1e-9)
    assert vctrl - 0.3 == pytest.approx(1.502e-3, abs=0.001e-3)


def test_injection_balance_below_an_early_zero():
    calibration = Calibration(vctrl=0.3, frequency=6.0e9, vbn=0.4, window_delay=4e-9,
                              pref_delay=50e-12)
    vctrl = injection_balance(calibration, 5e9, INJECTION | {"zero": -10e-12})
    assert vctrl - 0.3 == pytest.approx(-0.8994e-3, abs=0.001e-3)


def test_injection_balance_from_an_off_target_calibration():
    calibration = Calibration(vctrl=0.3, frequency=6.003e9, vbn=0.4, window_delay=4e-9,
                              pref_delay=50e-12)
    vctrl = injection_balance(calibration, 5e9, INJECTION | {"zero": 0.0})
    assert vctrl == pytest.approx(0.3 - 0.6e-3, abs=1e-9)


# LOCK RUNS AS SECANT STEPS

class Stand(Loop):
    """The transistor loop with its runs replaced by a linear charge and a record of calls."""

    def __init__(self, balance, cycles=TRANSISTOR_TRIAL_CYCLES):
        corner = SimpleNamespace(vdd=0.7, cscale=1.0)
        super().__init__(corner, 25, CALIBRATION, 5.2e9, cycles=cycles, slotted=False)
        self.balance = balance
        self.calls = []

    def charge(self, vctrl):
        return -1.5e-17 * self.cycles * (vctrl - self.balance) / 1e-3

    def trial(self, vctrl, index):
        self.calls.append(("trial", vctrl))
        return self.charge(vctrl), 1e-12 * (self.balance - vctrl) / 1e-3

    def lock(self, vctrl):
        self.calls.append(("lock", vctrl))
        return {"vctrl": vctrl}

    def trial_figures(self, waves, last=None):
        assert last == self.cycles
        return self.charge(waves["vctrl"]), 0.0


@pytest.mark.parametrize("offset", [0.9e-3, -0.9e-3, 0.05e-3])
def test_lock_run_is_the_third_secant_step(offset):
    loop = Stand(GUESS + offset)
    found = loop.find_balance((GUESS - STEP / 2, GUESS + STEP / 2), 0.2e-3, 5)
    assert [kind for kind, _ in loop.calls[:2]] == ["trial", "trial"]
    assert all(kind == "lock" for kind, _ in loop.calls[2:])
    locked_at, waves = loop.lock_at(found, 0.2e-3)
    assert abs(locked_at - (GUESS + offset)) <= 0.2e-3
    assert waves["vctrl"] == locked_at
    assert sum(kind == "lock" for kind, _ in loop.calls) == len(loop.calls) - 2


def test_lock_run_again_when_no_lock_lies_near():
    loop = Stand(GUESS)
    loop.trials = [(GUESS - 0.5e-3, 1e-17, 1e-12), (GUESS + 0.5e-3, -1e-17, -1e-12)]
    loop.locks = {GUESS + 0.5e-3: {"vctrl": GUESS + 0.5e-3}}
    locked_at, waves = loop.lock_at(GUESS, 0.2e-3)
    assert locked_at == GUESS
    assert loop.calls == [("lock", GUESS)]


def test_lock_run_nearest_of_two():
    loop = Stand(GUESS)
    loop.locks = {GUESS + 0.15e-3: {"vctrl": GUESS + 0.15e-3},
                  GUESS - 0.05e-3: {"vctrl": GUESS - 0.05e-3}}
    locked_at, _ = loop.lock_at(GUESS, 0.2e-3)
    assert locked_at == GUESS - 0.05e-3
    assert loop.calls == []


def test_settling_trials_are_never_lock_runs():
    loop = Stand(GUESS + 0.9e-3)
    loop.ring = "ring_beh"
    loop.find_balance((GUESS - STEP / 2, GUESS + STEP / 2), 0.2e-3, 5)
    assert all(kind == "trial" for kind, _ in loop.calls)


def test_lock_run_keeps_the_trials_phase():
    loop = Stand(GUESS)
    loop.start_error = 1.5e-12
    loop.trials = [(GUESS - 0.5e-3, 1e-17, -4e-12), (GUESS + 0.5e-3, -1e-17, 6e-12)]
    seen = []
    loop.run = lambda label, vctrl, cycles, probes, step_at_cycle=None, slotted=None: seen.append(
        (label, cycles, step_at_cycle, loop.start_error))
    Loop.lock(loop, GUESS)
    assert seen == [("lock", 1 + SPUR_SPAN + TRANSISTOR_CYCLES, 1 + SPUR_SPAN, 1.5e-12)]
    assert SPUR_SPAN + 1 > TRANSISTOR_TRIAL_CYCLES


# MODEL AGAINST TRANSISTORS

def injected_response(beta, settled=0.0, cycles=TRANSISTOR_CYCLES):
    """Errors after the phase step of a loop whose injector takes back beta of the error each
    cycle; the first cycle already carries one injection."""
    return settled - PHASE_STEP * (1 - beta) ** np.arange(1, cycles + 1)


def test_step_error_of_a_known_pair():
    transistor = np.array([-20e-12, -10e-12, -5e-12])
    model = np.array([-18e-12, -13e-12, -5e-12])
    assert step_error_pct(transistor, model, 30e-12, 0.0, 0.0) == pytest.approx(10.0)


def test_step_error_of_equal_responses():
    response = injected_response(0.44)
    assert step_error_pct(response, response, PHASE_STEP, 0.0, 0.0) == pytest.approx(0.0)


def test_step_error_leaves_out_each_static_offset():
    transistor = injected_response(0.44, settled=3.6e-12)
    model = injected_response(0.44, settled=-1.5e-12)
    assert step_error_pct(transistor, model, PHASE_STEP, 3.6e-12, -1.5e-12) == pytest.approx(
        0.0, abs=1e-9)
    assert step_error_pct(transistor, model, PHASE_STEP, 0.0, 0.0) == pytest.approx(
        5.1e-12 / PHASE_STEP * 100)


@pytest.mark.parametrize("transistor_beta, model_beta", [(0.3, 0.6), (0.6, 0.3)])
def test_step_error_shows_a_factor_of_two_in_beta(transistor_beta, model_beta):
    figure = step_error_pct(injected_response(transistor_beta), injected_response(model_beta),
                            PHASE_STEP, 0.0, 0.0)
    assert figure == pytest.approx((0.7 ** 2 - 0.4 ** 2) * 100)


def test_step_error_within_limit_for_a_tenth_in_beta():
    figure = step_error_pct(injected_response(0.40), injected_response(0.44), PHASE_STEP,
                            0.0, 0.0)
    assert figure == pytest.approx(max(abs(0.56 ** k - 0.6 ** k) for k in range(1, 11)) * 100)
    assert figure < 20


def test_step_error_of_swapped_signs():
    response = injected_response(0.44)
    figure = step_error_pct(response, -response, PHASE_STEP, 0.0, 0.0)
    assert figure == pytest.approx(2 * 0.56 * 100)


@pytest.mark.parametrize("cycle", [0, TRANSISTOR_CYCLES - 1])
@pytest.mark.parametrize("move", [4e-12, -4e-12])
def test_step_error_takes_the_worst_cycle(cycle, move):
    transistor = injected_response(0.44)
    model = transistor.copy()
    model[cycle] += move
    model[(cycle + 5) % TRANSISTOR_CYCLES] -= move / 2
    for pair in ((transistor, model), (model, transistor)):
        assert step_error_pct(*pair, PHASE_STEP, 0.0, 0.0) == pytest.approx(
            4e-12 / PHASE_STEP * 100)


@pytest.mark.parametrize("model", [injected_response(0.44, cycles=9),
                                   injected_response(0.44, cycles=11), [],
                                   np.append(injected_response(0.44, cycles=9), np.nan),
                                   np.append(injected_response(0.44, cycles=9), np.inf),
                                   injected_response(0.44).reshape(2, 5)])
def test_step_error_rejects_model(model):
    with pytest.raises(MeasureError):
        step_error_pct(injected_response(0.44), model, PHASE_STEP, 0.0, 0.0)
    with pytest.raises(MeasureError):
        step_error_pct(model, injected_response(0.44), PHASE_STEP, 0.0, 0.0)


@pytest.mark.parametrize("step, transistor_settled, model_settled", [
    (0.0, 0.0, 0.0), (-PHASE_STEP, 0.0, 0.0), (np.nan, 0.0, 0.0), (PHASE_STEP, np.nan, 0.0),
    (PHASE_STEP, 0.0, np.inf)])
def test_step_error_rejects_step_and_settled(step, transistor_settled, model_settled):
    response = injected_response(0.44)
    with pytest.raises(MeasureError):
        step_error_pct(response, response, step, transistor_settled, model_settled)


# LOOP SLOPE AFTER THE STEP

def recovering(beta, zero=4e-12, drift=0.2e-12, first=-28e-12, cycles=TRANSISTOR_CYCLES):
    """Errors of a loop whose correction is beta times the distance to the zero."""
    error = [first]
    for _ in range(cycles - 1):
        error.append(error[-1] + drift - beta * (error[-1] - zero))
    return np.array(error)


@pytest.mark.parametrize("beta", [0.2, 0.4])
def test_step_beta_of_a_linear_loop(beta):
    error = recovering(beta, first=-12e-12)
    assert step_beta(error, 0.2e-12, 4e-12) == pytest.approx(beta, rel=1e-9)


def test_step_beta_takes_the_cycles_within_reach():
    error = recovering(0.3, first=-40e-12)
    error[1] = error[0] + 0.2e-12 - 5e-12
    for k in range(1, TRANSISTOR_CYCLES - 1):
        error[k + 1] = error[k] + 0.2e-12 - 0.3 * (error[k] - 4e-12)
    outside = error[:-1] - 4e-12 < -FIT_REACH
    assert 0 < np.count_nonzero(outside) < TRANSISTOR_CYCLES - 3
    assert step_beta(error, 0.2e-12, 4e-12) == pytest.approx(0.3, rel=1e-9)


def test_step_beta_leaves_out_late_cycles():
    error = [-12e-12]
    for _ in range(TRANSISTOR_CYCLES - 1):
        beta = 0.3 if error[-1] < 4e-12 else 0.9
        error.append(error[-1] + 3e-12 - beta * (error[-1] - 4e-12))
    assert np.count_nonzero(np.array(error[:-1]) > 4e-12) >= 3
    assert step_beta(error, 3e-12, 4e-12) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("error", [recovering(0.3, first=-40e-12, cycles=3), [-5e-12],
                                   [-8e-12, np.nan, -3e-12, -1e-12]])
def test_step_beta_rejects(error):
    with pytest.raises(MeasureError):
        step_beta(error, 0.2e-12, 4e-12)


# MODEL PARAMETERS

PRESET = {"band": 25, "vctrl": 0.3243, "kvco": 5.2e9,
          "calibration": Calibration(vctrl=0.3243, frequency=6.001e9, vbn=0.43,
                                     window_delay=4.07e-9, pref_delay=54e-12)}
SINGLE = {"beta_late": 0.28, "beta_early": 0.44, "inj_zero_s": 4.15e-12, "inj_reach_s": 38e-12,
          "curve": [(-30e-12, -30e-12, -4e-12), (8e-12, 3e-12, 0.0), (40e-12, 36e-12, 2e-12)]}
PUMP = {"up": {4: {0.325: 2.67e-6}}, "down": {4: {0.325: 2.59e-6}}, "fast_gain": 3.6}
MODEL_CORNER = SimpleNamespace(name="tt", temp=25.0, vdd=0.7)
LAWS = {name: SimpleNamespace(widths=[30e-12 + 25e-12 * k for k in range(7)],
                              charges=[2.6e-6 * (30e-12 + 25e-12 * k) for k in range(7)])
        for name in pumpruns.LAW_KEYS}


def test_model_parameters_hold_every_key():
    params = model_parameters(MODEL_CORNER, PRESET, SINGLE, PUMP, (11e3, 70e-12, 5e-12), LAWS)
    assert sorted(params) == sorted(loopmodel.KEYS)
    assert loopmodel.params_text(params).startswith("corner tt\n")
    assert (params["r1"], params["c1"], params["c2"]) == (11e3, 70e-12, 5e-12)
    assert (params["temp"], params["vdd"], params["fref"]) == (25.0, 0.7, FREF)


def test_model_parameters_put_the_ring_line_at_its_band():
    params = model_parameters(MODEL_CORNER, PRESET, SINGLE, PUMP, (11e3, 70e-12, 5e-12), LAWS)
    low, middle, high = params["band_f"][25]
    assert middle == pytest.approx(6.001e9 + 5.2e9 * (0.325 - 0.3243), rel=1e-12)
    assert (high - low) / 0.25 == pytest.approx(5.2e9, rel=1e-12)
    assert all(row == [0.0] * 3 for band, row in enumerate(params["band_f"]) if band != 25)
    band, vctrl = loopmodel.band_for(params, RATIO * FREF)
    assert band == 25
    assert vctrl == pytest.approx(0.3243 - 1e6 / 5.2e9, rel=1e-9)


def test_model_parameters_pump_from_the_ratio_code():
    params = model_parameters(MODEL_CORNER, PRESET, SINGLE, PUMP, (11e3, 70e-12, 5e-12), LAWS)
    assert params["icp_up"][4] == 2.67e-6 and params["icp_dn"][4] == 2.59e-6
    assert params["icp_up"][0] == pytest.approx(2.67e-6 * 16 / 24)
    assert params["icp_dn"][2] == pytest.approx(2.59e-6 * 20 / 24)
    assert params["fast_gain"] == 3.6


@pytest.mark.parametrize("late, early", [(0.28, 0.44), (0.44, 0.28)])
def test_model_parameters_injection_from_single_injections(late, early):
    single = SINGLE | {"beta_late": late, "beta_early": early}
    params = model_parameters(MODEL_CORNER, PRESET, single, PUMP, (11e3, 70e-12, 5e-12), LAWS)
    assert (params["beta_late"], params["beta_early"]) == (late, early)
    assert (params["beta_late_4g"], params["beta_early_4g"]) == (late, early)
    assert params["inj_zero_s"] == params["inj_zero_4g_s"] == 4.15e-12
    assert params["inj_reach_s"] == 38e-12


def test_single_injections(monkeypatch):
    calls = []

    def injections(corner, band, vctrl, target_hz):
        calls.append((band, vctrl, target_hz))
        return SINGLE | {"pulse_share": 0.16}

    monkeypatch.setattr("girth.ringruns.injections", injections)
    assert single_injections(None, PRESET) == SINGLE
    assert calls == [(25, 0.3243, FOUT)]


@pytest.mark.parametrize("found", [{key: value for key, value in SINGLE.items()
                                    if key != "inj_reach_s"},
                                   SINGLE | {"beta_early": float("nan")}])
def test_single_injections_reject(monkeypatch, found):
    monkeypatch.setattr("girth.ringruns.injections", lambda *args: found)
    with pytest.raises(MeasureError):
        single_injections(None, PRESET)


def recorded_step(path):
    """Errors (s) after the step and the settled error before it, by loop, from a case file."""
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *values = line.split()
            rows[name] = np.array([float(value) for value in values]) * 1e-12
    return rows


def test_step_error_of_the_tt_loop_bench():
    """The loop bench's own errors at tt: the model's response lies 6.89 ps from the
    transistors' in the third cycle after the step."""
    rows = recorded_step(CASES / "loop_step_tt.txt")
    figure = step_error_pct(rows["transistor"], rows["model"], PHASE_STEP,
                            rows["transistor_settled"][0], rows["model_settled"][0])
    assert figure == pytest.approx(6.891e-12 / PHASE_STEP * 100, rel=1e-9)
