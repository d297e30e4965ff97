import math

import pytest

from girth import spurterms
from girth.spurterms import (PulseCharge, TermError, charge_gain, largest_error, leakage_phase,
                             leakage_time, mismatch_phase, mismatch_time, predict,
                             predict_tails, tail_charge, tail_time)

TREF = 4e-9


# KNOWN ANSWERS

def test_leakage_line_of_the_budget():
    assert leakage_time(0.45e-9, 2.5e-6, TREF) == pytest.approx(0.72e-12, rel=1e-12)
    assert leakage_phase(0.45e-9, 2.5e-6) == pytest.approx(2 * math.pi * 1.8e-4, rel=1e-12)


def test_mismatch_line():
    assert mismatch_time(30e-12, 0.10, TREF) == pytest.approx(3e-12, rel=1e-12)
    assert mismatch_phase(30e-12, 0.10, TREF) == pytest.approx(2 * math.pi * 7.5e-4, rel=1e-12)


def test_the_reference_period_is_250_mhz():
    assert spurterms.TREF == pytest.approx(4e-9, rel=1e-12)
    assert leakage_time(0.45e-9, 2.5e-6) == pytest.approx(0.72e-12, rel=1e-12)


@pytest.mark.parametrize("leak, current, period, expected", [
    (0.9e-9, 2.5e-6, TREF, 1.44e-12), (0.45e-9, 5e-6, TREF, 0.36e-12),
    (0.45e-9, 2.5e-6, 8e-9, 1.44e-12), (-0.45e-9, 2.5e-6, TREF, -0.72e-12)])
def test_leakage_scales_and_keeps_its_sign(leak, current, period, expected):
    assert leakage_time(leak, current, period) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("on_time, mismatch, expected", [
    (60e-12, 0.10, 6e-12), (30e-12, 0.20, 6e-12), (30e-12, -0.10, -3e-12), (0.0, 0.3, 0.0)])
def test_mismatch_scales_and_keeps_its_sign(on_time, mismatch, expected):
    assert mismatch_time(on_time, mismatch, TREF) == pytest.approx(expected, abs=1e-24)


def test_phase_and_time_agree():
    assert leakage_time(0.3e-9, 2e-6, TREF) == pytest.approx(
        leakage_phase(0.3e-9, 2e-6) * TREF / (2 * math.pi), rel=1e-12)
    assert mismatch_time(40e-12, 0.07, TREF) == pytest.approx(
        mismatch_phase(40e-12, 0.07, TREF) * TREF / (2 * math.pi), rel=1e-12)


# BALANCE

def test_prediction_known_answer():
    terms = predict(0.45e-9, 2.75e-6, 2.25e-6, 30e-12, TREF)
    assert terms.leakage == pytest.approx(0.72e-12, rel=1e-12)
    assert terms.mismatch == pytest.approx(6e-12, rel=1e-12)
    assert terms.on_difference == pytest.approx(-6.72e-12, rel=1e-12)


def test_prediction_swaps_with_the_currents():
    terms = predict(0.45e-9, 2.25e-6, 2.75e-6, 30e-12, TREF)
    assert terms.mismatch == pytest.approx(-6e-12, rel=1e-12)
    assert terms.on_difference == pytest.approx(5.28e-12, rel=1e-12)


def test_leakage_into_the_output_shortens_up():
    assert predict(1e-9, 2.5e-6, 2.5e-6, 30e-12, TREF).on_difference == pytest.approx(-1.6e-12)
    assert predict(-1e-9, 2.5e-6, 2.5e-6, 30e-12, TREF).on_difference == pytest.approx(1.6e-12)


@pytest.mark.parametrize("leak, up, down, on_time", [
    (0.45e-9, 2.75e-6, 2.25e-6, 30e-12), (-2e-9, 1.5e-6, 3.1e-6, 45e-12),
    (0.0, 4.0e-6, 1.0e-6, 20e-12)])
def test_prediction_balances_the_charge(leak, up, down, on_time):
    difference = predict(leak, up, down, on_time, TREF).on_difference
    charge = (up * (on_time + difference / 2) - down * (on_time - difference / 2)
              + leak * TREF)
    assert charge == pytest.approx(0.0, abs=1e-30)


# TAIL TERMS

def linear_pulse(current, tail, slope=None, widths=(26e-12, 34e-12)):
    """Pulse charge Qtail + I*t, or one with its own slope that passes Qtail + I*t at 30 ps."""
    slope = current if slope is None else slope
    return PulseCharge(widths, tuple(tail + current * 30e-12 + slope * (width - 30e-12)
                                     for width in widths))


def test_pulse_charge_slope_and_reading():
    pulse = PulseCharge((30e-12, 40e-12), (150e-18, 170e-18))
    assert pulse.slope == pytest.approx(2e-6, rel=1e-12)
    assert pulse.at(35e-12) == pytest.approx(160e-18, rel=1e-12)
    assert pulse.at(45e-12) == pytest.approx(180e-18, rel=1e-12)
    assert pulse.at(30e-12) == pytest.approx(150e-18, rel=1e-12)


def test_tail_charge_known_answers():
    pulse = PulseCharge((30e-12, 40e-12), (150e-18, 170e-18))
    assert tail_charge(pulse, 2.5e-6, 35e-12) == pytest.approx(72.5e-18, rel=1e-12)
    assert tail_charge(pulse, 5e-6, 35e-12) == pytest.approx(-15e-18, rel=1e-12)
    assert tail_charge(pulse, 2.5e-6, 30e-12) == pytest.approx(75e-18, rel=1e-12)


def test_tail_time_keeps_its_sign():
    assert tail_time(80e-18, 60e-18, 2.5e-6) == pytest.approx(8e-12, rel=1e-12)
    assert tail_time(60e-18, 80e-18, 2.5e-6) == pytest.approx(-8e-12, rel=1e-12)
    assert tail_time(80e-18, 60e-18, 5e-6) == pytest.approx(4e-12, rel=1e-12)


def test_charge_gain_is_the_mean_slope_over_the_current():
    up = PulseCharge((30e-12, 40e-12), (150e-18, 165e-18))
    down = PulseCharge((30e-12, 40e-12), (150e-18, 175e-18))
    assert charge_gain(up, down, 2.5e-6) == pytest.approx(0.8, rel=1e-12)
    assert charge_gain(down, up, 2.5e-6) == pytest.approx(0.8, rel=1e-12)
    assert charge_gain(up, down, 1.25e-6) == pytest.approx(1.6, rel=1e-12)


def test_prediction_with_tails_known_answer():
    up = linear_pulse(2.75e-6, 90e-18, slope=1.5e-6)
    down = linear_pulse(2.25e-6, 100e-18, slope=2.5e-6)
    terms = predict_tails(0.45e-9, 2.75e-6, 2.25e-6, 30e-12, up, down, TREF)
    assert terms.leakage == pytest.approx(0.72e-12, rel=1e-9)
    assert terms.mismatch == pytest.approx(6e-12, rel=1e-9)
    assert terms.tail == pytest.approx(-4e-12, rel=1e-9)
    assert terms.gain == 1.0
    assert terms.on_difference == pytest.approx(-2.72e-12, rel=1e-9)
    gained = predict_tails(0.45e-9, 2.75e-6, 2.25e-6, 30e-12, up, down, TREF, gain=True)
    assert gained.gain == pytest.approx(0.8, rel=1e-12)
    assert gained.on_difference == pytest.approx(-3.4e-12, rel=1e-9)


def test_prediction_with_tails_swaps_with_the_switches():
    up = linear_pulse(2.25e-6, 100e-18, slope=2.5e-6)
    down = linear_pulse(2.75e-6, 90e-18, slope=1.5e-6)
    terms = predict_tails(0.0, 2.25e-6, 2.75e-6, 30e-12, up, down, TREF)
    assert terms.tail == pytest.approx(4e-12, rel=1e-9)
    assert terms.on_difference == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("leak, up, down, on_time, slopes", [
    (0.45e-9, 2.75e-6, 2.25e-6, 30e-12, (1.5e-6, 2.5e-6)),
    (-2e-9, 1.5e-6, 3.1e-6, 33e-12, (1.0e-6, 2.0e-6)),
    (0.0, 4.0e-6, 1.0e-6, 28e-12, (3.0e-6, 0.6e-6))])
def test_prediction_with_gain_balances_the_pulse_charges(leak, up, down, on_time, slopes):
    pulses = (linear_pulse(up, 85e-18, slopes[0]), linear_pulse(down, 97e-18, slopes[1]))
    difference = predict_tails(leak, up, down, on_time, *pulses, TREF, gain=True).on_difference
    charge = (pulses[0].at(on_time + difference / 2) - pulses[1].at(on_time - difference / 2)
              + leak * TREF)
    assert charge == pytest.approx(0.0, abs=1e-30)


def test_prediction_without_gain_balances_fixed_tails():
    pulses = (linear_pulse(2.75e-6, 85e-18), linear_pulse(2.25e-6, 97e-18))
    terms = predict_tails(0.45e-9, 2.75e-6, 2.25e-6, 31e-12, *pulses, TREF)
    difference = terms.on_difference
    charge = (pulses[0].at(31e-12 + difference / 2) - pulses[1].at(31e-12 - difference / 2)
              + 0.45e-9 * TREF)
    assert charge == pytest.approx(0.0, abs=1e-30)
    gained = predict_tails(0.45e-9, 2.75e-6, 2.25e-6, 31e-12, *pulses, TREF, gain=True)
    assert gained.on_difference == pytest.approx(difference, rel=1e-9)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "1e-9"])
@pytest.mark.parametrize("position", range(4))
def test_prediction_rejects_a_missing_or_non_finite_input(value, position):
    arguments = [0.45e-9, 2.75e-6, 2.25e-6, 30e-12]
    arguments[position] = value
    with pytest.raises(TermError):
        predict(*arguments, TREF)


@pytest.mark.parametrize("arguments", [(0.45e-9, 0.0, 2.25e-6, 30e-12),
                                       (0.45e-9, 2.75e-6, -2.25e-6, 30e-12),
                                       (0.45e-9, 2.75e-6, 2.25e-6, -1e-12)])
def test_prediction_rejects_a_current_or_on_time_below_zero(arguments):
    with pytest.raises(TermError):
        predict(*arguments, TREF)


@pytest.mark.parametrize("period", [0.0, -4e-9, math.nan, None])
def test_terms_reject_a_period(period):
    with pytest.raises(TermError):
        leakage_time(0.45e-9, 2.5e-6, period)
    with pytest.raises(TermError):
        mismatch_time(30e-12, 0.1, period)


def test_leakage_rejects_a_missing_current():
    with pytest.raises(TermError):
        leakage_phase(0.45e-9, None)


# WORST PICK

def test_largest_error_in_both_orders():
    errors = {(3, 0.2): 1.0e-12, (4, 0.2): -2.5e-12, (7, 0.45): 2.4e-12}
    assert largest_error(errors) == ((4, 0.2), -2.5e-12)
    assert largest_error(dict(reversed(list(errors.items())))) == ((4, 0.2), -2.5e-12)


def test_largest_error_keeps_the_first_of_a_tie():
    assert largest_error({"a": 2e-12, "b": -2e-12}) == ("a", 2e-12)
    assert largest_error({"b": -2e-12, "a": 2e-12}) == ("b", -2e-12)


@pytest.mark.parametrize("errors", [{}, {"a": 1e-12, "b": math.nan}, {"a": None}])
def test_largest_error_rejects_nothing_or_a_missing_error(errors):
    with pytest.raises(TermError):
        largest_error(errors)


@pytest.mark.parametrize("widths, charges", [
    ((30e-12, 30e-12), (150e-18, 170e-18)), ((40e-12, 30e-12), (170e-18, 150e-18)),
    ((30e-12, 40e-12), (170e-18, 150e-18)), ((0.0, 40e-12), (150e-18, 170e-18)),
    ((30e-12, 40e-12), (150e-18, math.nan)), ((30e-12, None), (150e-18, 170e-18)),
    ((30e-12, 35e-12, 40e-12), (150e-18, 160e-18, 170e-18)), ((30e-12,), (150e-18,))])
def test_pulse_charge_rejects_widths_or_charges(widths, charges):
    with pytest.raises(TermError):
        PulseCharge(widths, charges)


def test_pulse_charge_rejects_a_missing_width():
    with pytest.raises(TermError):
        PulseCharge((30e-12, 40e-12), (150e-18, 170e-18)).at(math.nan)


@pytest.mark.parametrize("current, on_time", [(0.0, 30e-12), (-2.5e-6, 30e-12),
                                              (2.5e-6, 0.0), (None, 30e-12)])
def test_tail_charge_rejects_a_current_or_on_time(current, on_time):
    with pytest.raises(TermError):
        tail_charge(PulseCharge((30e-12, 40e-12), (150e-18, 170e-18)), current, on_time)


@pytest.mark.parametrize("arguments", [(math.nan, 60e-18, 2.5e-6), (80e-18, None, 2.5e-6),
                                       (80e-18, 60e-18, 0.0)])
def test_tail_time_rejects_bad_inputs(arguments):
    with pytest.raises(TermError):
        tail_time(*arguments)


def test_charge_gain_rejects_a_current():
    pulse = PulseCharge((30e-12, 40e-12), (150e-18, 170e-18))
    with pytest.raises(TermError):
        charge_gain(pulse, pulse, 0.0)


@pytest.mark.parametrize("gain", [0.0, -0.8, math.nan])
def test_prediction_rejects_a_gain(gain):
    with pytest.raises(TermError):
        spurterms.Prediction(0.72e-12, 6e-12, -4e-12, gain)
