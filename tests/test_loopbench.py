import re
from types import SimpleNamespace

import numpy as np
import pytest

from girth.loopbench import (BALANCE_RESOLUTION, C1_NODE, EDGE, FIRST_EDGE, FREF, LOCK_COUNT_CYCLES,
                             LOCK_ERROR_CYCLES, PHASE_STEP, RATIO, SETTLE_CYCLES, STEP_PROBES,
                             TOUT, TRANSISTOR_CYCLES, TREF, Loop, controls, injection_shape,
                             reference, settling_figures, transistor_figures)
from girth.measure import MeasureError, crossings

VDD = 0.7
CORNER = SimpleNamespace(vdd=VDD, cscale=1.0)
RAMP = 2e-12
PREF_DELAY = 60e-12
CLKOUT_DELAY = 25e-12
SETTLING_EDGES = LOCK_COUNT_CYCLES + 6
TRANSISTOR_EDGES = SETTLE_CYCLES + TRANSISTOR_CYCLES + 1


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


def loop_waves(ref, error, win_shift=0, clkout=None, c1_slope=0.0, current=None,
               pref_count=None):
    """REF, PREF, NODE, WIN and CLKOUT of a locked loop with a given error per reference edge.

    Each reference cycle owns 24 NODE edges around its injected edge, and WIN opens and
    closes while NODE is low around the edge win_shift ring periods from the injected one.
    """
    ref = np.asarray(ref, dtype=float)
    pref = ref + PREF_DELAY
    injected = pref + np.asarray(error, dtype=float)
    node = (injected[:, None] + np.arange(-RATIO // 2, RATIO // 2) * TOUT).ravel()
    windowed = injected + win_shift * TOUT
    if clkout is None:
        clkout = node + CLKOUT_DELAY
    stop = ref[-1] + TREF / 2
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


def reference_edges(count, step_at=None):
    k = np.arange(count)
    shift = PHASE_STEP * (k >= step_at) if step_at is not None else 0.0
    return FIRST_EDGE + k * TREF + shift


def clock_edges(ref, error):
    ref = np.asarray(ref, dtype=float)
    injected = ref + PREF_DELAY + np.asarray(error, dtype=float)
    return (injected[:, None] + np.arange(-RATIO // 2, RATIO // 2) * TOUT).ravel() + CLKOUT_DELAY


def miscount(clkout, ref, cycle, extra):
    """CLKOUT with one edge added to or removed from reference cycle [ref[cycle], ref[cycle+1])."""
    inside = np.flatnonzero((clkout >= ref[cycle]) & (clkout < ref[cycle] + TREF))
    pick = inside[len(inside) // 2]
    if extra:
        return np.sort(np.append(clkout, clkout[pick] + TOUT / 2))
    return np.delete(clkout, pick)


# INJECTION SHAPE

def shape_samples(zero, late, early, low=-35e-12, high=35e-12, count=29):
    errors = zero + np.linspace(low, high, count) + 0.05e-12
    corrections = np.where(errors > zero, late, early) * (errors - zero)
    return list(zip(errors, corrections))


@pytest.mark.parametrize("zero, late, early", [(-5e-12, 0.23, 0.12), (-5e-12, 0.12, 0.23),
                                               (7e-12, 0.30, 0.15)])
def test_injection_shape_recovers_zero_and_slopes(zero, late, early):
    shape = injection_shape(shape_samples(zero, late, early))
    assert shape["zero"] == pytest.approx(zero, abs=0.1e-12)
    assert shape["beta_late"] == pytest.approx(late, rel=0.03)
    assert shape["beta_early"] == pytest.approx(early, rel=0.03)


def test_injection_shape_with_noise():
    rng = np.random.default_rng(7)
    samples = [(e, c + rng.normal(0, 0.1e-12))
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
    samples = [(e * 1e-12, 0.2 * (e + 5) * 1e-12) for e in range(-25, 16, 5)]
    shape = injection_shape(samples)
    assert shape["zero"] == pytest.approx(-5e-12, abs=1e-16)
    assert shape["beta_late"] == pytest.approx(0.2)
    assert shape["beta_early"] == pytest.approx(0.2)


def test_injection_shape_early_reach():
    samples = shape_samples(-5e-12, 0.23, 0.12)
    samples += [(-80e-12, 20e-12), (-70e-12, 20e-12)]
    assert injection_shape(samples)["beta_early"] == pytest.approx(0.12, rel=0.03)


@pytest.mark.parametrize("samples", [
    [(e * 1e-12, 3e-12) for e in range(-20, 21, 5)],
    [(e * 1e-12, -3e-12) for e in range(-20, 21, 5)],
    [(e * 1e-12, -0.2e-12 * e) for e in range(-20, 21, 5)],
    [(-30e-12, 3e-12), (-20e-12, 2e-12), (-10e-12, -0.5e-12), (0.0, 1e-12), (10e-12, 2e-12)],
    [(-60e-12, -10e-12), (-50e-12, -8e-12), (0.0, 1e-12), (10e-12, 2e-12)],
    [(-10e-12, 0.0), (0.0, 1e-12), (10e-12, 2e-12)],
])
def test_injection_shape_rejects(samples):
    with pytest.raises(MeasureError):
        injection_shape(samples)


# SETTLING FIGURES

def settling(error=0.0, **options):
    ref = reference_edges(SETTLING_EDGES)
    error = np.broadcast_to(error, ref.shape)
    return loop_waves(ref, error, **options), ref


def test_settling_clean_lock():
    waves, ref = settling(3e-12)
    figures = settling_figures(waves, CORNER)
    assert figures["locked"] == 1
    assert figures["error_ps"] == pytest.approx(3.0, abs=1e-3)
    np.testing.assert_allclose(figures["error"], 3e-12, atol=1e-16)
    assert figures["error"].size == ref.size - SETTLE_CYCLES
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
    np.testing.assert_allclose(figures["error"], error[SETTLE_CYCLES:], atol=1e-16)
    late = error[-LOCK_ERROR_CYCLES:]
    assert figures["error_ps"] == pytest.approx(np.max(np.abs(late)) * 1e12, abs=1e-4)


@pytest.mark.parametrize("size, locked", [(9e-12, 1), (-9e-12, 1), (11e-12, 0), (-11e-12, 0)])
def test_settling_error_limit(size, locked):
    error = np.zeros(SETTLING_EDGES)
    error[-5] = size
    figures = settling_figures(settling(error)[0], CORNER)
    assert figures["locked"] == locked
    assert figures["error_ps"] == pytest.approx(abs(size) * 1e12, abs=1e-3)


@pytest.mark.parametrize("cycle, locked", [(-LOCK_ERROR_CYCLES - 1, 1), (-LOCK_ERROR_CYCLES, 0),
                                           (-1, 0)])
def test_settling_error_window(cycle, locked):
    error = np.zeros(SETTLING_EDGES)
    error[cycle] = -25e-12
    assert settling_figures(settling(error)[0], CORNER)["locked"] == locked


@pytest.mark.parametrize("extra", [True, False])
@pytest.mark.parametrize("cycle, locked", [
    (SETTLING_EDGES - LOCK_COUNT_CYCLES - 2, 1),
    (SETTLING_EDGES - LOCK_COUNT_CYCLES - 1, 0),
    (SETTLING_EDGES - 10, 0),
    (SETTLING_EDGES - 2, 0),
    (SETTLING_EDGES - 1, 1),
])
def test_settling_count(extra, cycle, locked):
    ref = reference_edges(SETTLING_EDGES)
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


def test_settling_spur_of_clkout():
    amplitude = 1e-12
    ref = reference_edges(SETTLING_EDGES)
    clkout = clock_edges(ref, np.zeros(ref.size))
    clkout = clkout + amplitude * np.sin(2 * np.pi * FREF * clkout)
    figures = settling_figures(loop_waves(ref, np.zeros(ref.size), clkout=clkout), CORNER)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi / TOUT * amplitude), abs=0.3)
    assert figures["locked"] == 1


def test_settling_rejects_short_run():
    ref = reference_edges(LOCK_COUNT_CYCLES)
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
    waves, _ = settling(pref_count=30)
    with pytest.raises(MeasureError):
        settling_figures(waves, CORNER)


# TRANSISTOR FIGURES

def transistor(error, **options):
    ref = reference_edges(TRANSISTOR_EDGES, SETTLE_CYCLES)
    return loop_waves(ref, error, **options), ref


def step_error(first, ratio):
    """Zero before the step, first at the step edge, then shrinking by ratio each cycle."""
    k = np.arange(TRANSISTOR_EDGES) - SETTLE_CYCLES
    return np.where(k >= 0, first * ratio ** np.maximum(k, 0), 0.0)


def test_transistor_step_edges():
    ref = reference_edges(TRANSISTOR_EDGES, SETTLE_CYCLES)
    steps = np.diff(ref)
    assert steps[SETTLE_CYCLES - 1] == pytest.approx(TREF + PHASE_STEP, abs=1e-16)
    assert np.count_nonzero(np.abs(steps - TREF) > 1e-15) == 1


def test_transistor_correction():
    figures = transistor_figures(transistor(step_error(-30e-12, 0.8))[0], CORNER)
    assert figures["correction_ok"] == 1
    assert figures["count_ok"] == 1
    assert figures["error_ps"] == pytest.approx(30 * 0.8 ** 10, abs=1e-3)
    np.testing.assert_allclose(figures["error"], step_error(-30e-12, 0.8)[SETTLE_CYCLES:],
                               atol=1e-16)
    assert figures["counts"].tolist() == [RATIO] * TRANSISTOR_CYCLES


@pytest.mark.parametrize("first, ratio", [(30e-12, 0.8), (-30e-12, 1.0), (-30e-12, 1.05),
                                          (-30e-12, 0.91), (-10e-12, 0.8)])
def test_transistor_correction_fails(first, ratio):
    figures = transistor_figures(transistor(step_error(first, ratio))[0], CORNER)
    assert figures["correction_ok"] == 0


def test_transistor_fast_correction():
    figures = transistor_figures(transistor(step_error(-30e-12, 0.5))[0], CORNER)
    assert figures["correction_ok"] == 1


@pytest.mark.parametrize("extra", [True, False])
@pytest.mark.parametrize("cycle, ok", [(SETTLE_CYCLES - 1, 1), (SETTLE_CYCLES, 0),
                                       (TRANSISTOR_EDGES - 2, 0), (TRANSISTOR_EDGES - 1, 1)])
def test_transistor_count(extra, cycle, ok):
    ref = reference_edges(TRANSISTOR_EDGES, SETTLE_CYCLES)
    error = step_error(-30e-12, 0.8)
    clkout = miscount(clock_edges(ref, error), ref, cycle, extra)
    figures = transistor_figures(loop_waves(ref, error, clkout=clkout), CORNER)
    assert figures["count_ok"] == ok
    assert figures["correction_ok"] == 1
    expected = [RATIO] * TRANSISTOR_CYCLES
    if not ok:
        expected[cycle - SETTLE_CYCLES] += 1 if extra else -1
    assert figures["counts"].tolist() == expected


def test_transistor_power():
    ref = reference_edges(TRANSISTOR_EDGES, SETTLE_CYCLES)
    change = ref[SETTLE_CYCLES] - 1e-9
    stop = ref[-1] + TREF / 2
    current = (np.array([0.0, change, change + 1e-12, stop]),
               np.array([-20e-3, -20e-3, -5e-3, -5e-3]))
    figures = transistor_figures(loop_waves(ref, step_error(-30e-12, 0.8), current=current), CORNER)
    assert figures["power_mw"] == pytest.approx(3.5, rel=1e-9)


def test_transistor_power_sign():
    ref = reference_edges(TRANSISTOR_EDGES, SETTLE_CYCLES)
    current = flat(5e-3, ref[-1] + TREF / 2)
    figures = transistor_figures(loop_waves(ref, step_error(-30e-12, 0.8), current=current), CORNER)
    assert figures["power_mw"] == pytest.approx(-3.5, rel=1e-9)


def test_transistor_rejects_short_run():
    ref = reference_edges(TRANSISTOR_CYCLES)
    with pytest.raises(MeasureError):
        transistor_figures(loop_waves(ref, np.zeros(ref.size)), CORNER)


@pytest.mark.parametrize("probe", ["v(xcore.node)", "v(xcore.win)", "v(xcore.pref)"])
def test_transistor_rejects_dead_probe(probe):
    waves, _ = transistor(step_error(-30e-12, 0.8))
    waves[probe] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        transistor_figures(waves, CORNER)


def test_transistor_rejects_garbled_current():
    waves, _ = transistor(step_error(-30e-12, 0.8))
    waves["i(vcore)"] = waves["i(vcore)"][:-1]
    with pytest.raises(MeasureError):
        transistor_figures(waves, CORNER)


# BALANCE SEARCH

def balance_loop(charge):
    loop = Loop(CORNER, band=16)
    indices = []

    def trial(vctrl, index):
        indices.append(index)
        return charge(vctrl)

    loop.trial = trial
    return loop, indices


GUESS = 0.32


@pytest.mark.parametrize("offset", [0.0, 3.3e-3, -7.9e-3, 7.99e-3, 8e-3, 20e-3, -20e-3, 0.1,
                                    -0.1, 0.2, -0.2])
def test_find_balance(offset):
    balance = GUESS + offset
    loop, indices = balance_loop(lambda v: 2e-12 * (balance - v))
    found = loop.find_balance(GUESS)
    assert abs(found - balance) <= BALANCE_RESOLUTION / 2 + 1e-12
    assert sorted(indices) == list(range(len(loop.trials)))
    assert all(charge == 2e-12 * (balance - v) for v, charge in loop.trials)


@pytest.mark.parametrize("offset", [0.25, -0.25])
def test_find_balance_out_of_reach(offset):
    loop, _ = balance_loop(lambda v: 1e-12 * (GUESS + offset - v))
    with pytest.raises(MeasureError):
        loop.find_balance(GUESS)


@pytest.mark.parametrize("charge", [1e-15, -1e-15, 0.0])
def test_find_balance_no_sign_change(charge):
    loop, _ = balance_loop(lambda v: charge)
    with pytest.raises(MeasureError):
        loop.find_balance(GUESS)


@pytest.mark.parametrize("offset", [0.0, 3e-3, -6e-3])
def test_find_balance_rejects_reversed_sign(offset):
    loop, _ = balance_loop(lambda v: 1e-12 * (v - GUESS - offset))
    with pytest.raises(MeasureError):
        loop.find_balance(GUESS)


# DECK TEXT

def pwl(line):
    body = re.fullmatch(r"\S+ \S+ 0 pwl\((.*)\)", line).group(1).split()
    levels = body[1::2]
    assert set(levels) <= {"0", "{vdd}"}
    times = np.array(body[0::2], dtype=float)
    return times, np.array([VDD if level == "{vdd}" else 0.0 for level in levels])


@pytest.mark.parametrize("cycles", [3, 14])
def test_reference_without_step(cycles):
    times, values = pwl(reference(cycles))
    assert np.all(np.diff(times) > 0)
    rises = crossings(times, values, VDD / 2, "rise") - EDGE / 2
    falls = crossings(times, values, VDD / 2, "fall") - EDGE / 2
    np.testing.assert_allclose(rises, FIRST_EDGE + np.arange(cycles + 1) * TREF, atol=1e-14)
    np.testing.assert_allclose(falls - rises, TREF / 2, atol=1e-14)
    assert TREF == pytest.approx(4e-9)


@pytest.mark.parametrize("step_at_cycle", [0, 4, 9])
def test_reference_phase_step(step_at_cycle):
    cycles = 14
    times, values = pwl(reference(cycles, step_at_cycle))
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


def sources(text):
    drives, resistors = {}, {}
    for line in text.splitlines():
        name, plus, minus, value = line.split(" ", 3)
        if name.startswith("v"):
            assert plus == f"{name[1:]}_drive" and minus == "0"
            drives[name[1:]] = value
        else:
            assert name.startswith("r") and plus == f"{name[1:]}_drive" and minus == name[1:]
            assert value == "1k"
            resistors[name[1:]] = value
    assert drives.keys() == resistors.keys()
    return drives


@pytest.mark.parametrize("band, high", [(5, {0, 2}), (26, {1, 3, 4}), (16, {4}), (1, {0}),
                                        (0, set()), (31, {0, 1, 2, 3, 4})])
def test_controls_band(band, high):
    drives = sources(controls(band))
    for bit in range(5):
        assert drives[f"band{bit}"] == ("{1*vdd}" if bit in high else "{0*vdd}")


def test_controls_ratio_and_levels():
    drives = sources(controls(5))
    assert [drives[f"nsel{bit}"] for bit in range(3)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert [drives[f"icp{bit}"] for bit in range(3)] == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert drives["en"] == "{1*vdd}" and drives["inj"] == "{1*vdd}"
    assert drives["fast"] == drives["preset"] == drives["pd"] == "{0*vdd}"
    assert drives["track"] == "0"
    assert len(drives) == 18
    assert sources(controls(5, inj=0))["inj"] == "{0*vdd}"


def test_controls_release_times():
    drives = sources(controls(5, track_at=10.5e-9, rstn_at=None))
    assert drives["rstn"] == "0"
    times, values = pwl(f"vtrack track_drive 0 {drives['track']}")
    assert crossings(times, values, VDD / 2, "rise") == pytest.approx([10.5e-9 + EDGE / 2])
    assert values[0] == 0.0 and values[-1] == VDD
