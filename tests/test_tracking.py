import math

import numpy as np
import pytest

from girth import tracking
from girth.measure import MeasureError

ICP = 2.5e-6
KVCO = 5.11e9
RATIO = 24
R1 = 11e3
C1 = 70e-12
C2 = 5e-12


# -3 DB BANDWIDTH

@pytest.mark.parametrize("icp, kvco, ratio, r1, c1", [(2.5e-6, 5e9, 24, 11e3, 70e-12),
                                                      (1e-6, 2e9, 16, 30e3, 100e-12),
                                                      (10e-6, 8e9, 20, 2e3, 20e-12)])
def test_second_order_loop_has_the_closed_form(icp, kvco, ratio, r1, c1):
    natural = math.sqrt(icp * kvco / (ratio * c1))
    damping = r1 / 2 * math.sqrt(icp * kvco * c1 / ratio)
    spread = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    found = tracking.bandwidth_hz(icp, kvco, ratio, r1, c1, 0.0)
    assert found == pytest.approx(expected, rel=1e-6)
    closed = tracking.closed_loop(found, icp, kvco, ratio, r1, c1, 0.0)
    assert abs(closed) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_bandwidth_at_the_filter_phase_margin():
    margin = tracking.phase_margin_deg(ICP, KVCO, RATIO, R1, C1, C2)
    ratio = (tracking.bandwidth_hz(ICP, KVCO, RATIO, R1, C1, C2)
             / tracking.crossover_hz(ICP, KVCO, RATIO, R1))
    assert 60 < margin < 62
    assert 1.42 < ratio < 1.55


def test_twice_the_pump_current_moves_the_bandwidth():
    once = tracking.bandwidth_hz(ICP, KVCO, RATIO, R1, C1, C2)
    twice = tracking.bandwidth_hz(2 * ICP, KVCO, RATIO, R1, C1, C2)
    assert 1.6 < twice / once < 2.2
    assert tracking.bandwidth_hz(ICP, KVCO, 2 * RATIO, R1, C1, C2) < 0.7 * once


@pytest.mark.parametrize("index, value", [(0, -2.5e-6), (0, 0.0), (1, math.nan), (2, "24"),
                                          (2, None), (3, math.inf), (4, -70e-12), (5, -1e-12),
                                          (0, True), (1, "fast")])
def test_garbled_loop_values_fail(index, value):
    values = [ICP, KVCO, RATIO, R1, C1, C2]
    values[index] = value
    with pytest.raises(MeasureError):
        tracking.bandwidth_hz(*values)


# WORST CASE

def test_worst_bandwidth_picks_the_highest_kvco_in_both_orders():
    icp = {16: (1.7e-6, 1.7e-6), 24: (2.5e-6, 2.5e-6)}
    worst, rows = tracking.worst_bandwidth(icp, {16: (4e9, 4.4e9), 24: (4.9e9, 5.2e9)},
                                           R1, C1, C2)
    assert (worst["ratio"], worst["vctrl"]) == (24, 0.45)
    assert len(rows) == 4
    worst, _ = tracking.worst_bandwidth(icp, {16: (4e9, 4.4e9), 24: (5.2e9, 4.9e9)}, R1, C1, C2)
    assert (worst["ratio"], worst["vctrl"]) == (24, 0.20)
    worst, _ = tracking.worst_bandwidth({16: (2.5e-6, 2.5e-6), 24: (1.7e-6, 1.7e-6)},
                                        {16: (5.2e9, 4.9e9), 24: (4e9, 4.4e9)}, R1, C1, C2)
    assert (worst["ratio"], worst["vctrl"]) == (16, 0.20)
    assert worst["bw_hz"] == pytest.approx(tracking.bandwidth_hz(2.5e-6, 5.2e9, 16, R1, C1, C2))


def test_worst_bandwidth_rejects_missing_values():
    with pytest.raises(MeasureError):
        tracking.worst_bandwidth({16: (1e-6, 1e-6)}, {18: (4e9, 4e9)}, R1, C1, C2)
    with pytest.raises(MeasureError):
        tracking.worst_bandwidth({16: (1e-6,)}, {16: (4e9, 4e9)}, R1, C1, C2)
    with pytest.raises(MeasureError):
        tracking.worst_bandwidth({}, {}, R1, C1, C2)
    with pytest.raises(MeasureError):
        tracking.worst_bandwidth({16: (1e-6, -1e-6)}, {16: (4e9, 4e9)}, R1, C1, C2)


def test_end_slopes_of_a_parabola():
    def frequency(vctrl):
        return 5e9 + 4e9 * (vctrl - 0.2) + 2e9 * (vctrl - 0.2) ** 2

    low, high = tracking.end_slopes([(v, frequency(v)) for v in (0.45, 0.2, 0.325)])
    assert low == pytest.approx(4e9, rel=1e-9)
    assert high == pytest.approx(4e9 + 4e9 * 0.25, rel=1e-9)


@pytest.mark.parametrize("points", [[(0.2, 5e9), (0.45, 6e9)],
                                    [(0.2, 6e9), (0.325, 5.5e9), (0.45, 5e9)],
                                    [(0.2, 5e9), (0.325, math.nan), (0.45, 6e9)],
                                    [(0.2, 5e9), (0.2, 5.5e9), (0.45, 6e9)]])
def test_end_slopes_reject_bad_points(points):
    with pytest.raises(MeasureError):
        tracking.end_slopes(points)


# PUMP PATH

def close(value):
    return pytest.approx(value, rel=1e-9, abs=0)


# A law with a turn-on deficit and a tail, at 10 uA
LAW_CURRENT = 10e-6
LAW = tracking.PulseLaw((25e-12, 50e-12, 200e-12), (300e-18, 450e-18, 1900e-18), LAW_CURRENT)


@pytest.mark.parametrize("width, charge", [(25e-12, 300e-18), (200e-12, 1900e-18),
                                           (37.5e-12, 375e-18), (100e-12, 933.333e-18),
                                           (12.5e-12, 150e-18), (0.0, 0.0),
                                           (300e-12, 2900e-18)])
def test_pulse_law_of_a_known_table(width, charge):
    assert LAW.charge(width) == pytest.approx(charge, rel=1e-6, abs=1e-24)


def test_pulse_law_scales_with_the_current():
    assert LAW.charge(75e-12, 2 * LAW_CURRENT) == close(2 * LAW.charge(75e-12))
    assert LAW.charge(300e-12, LAW_CURRENT / 4) == close(725e-18)
    switched = tracking.PulseLaw.switched(8e-6)
    for width in (0.0, 0.5e-12, 30e-12, 5e-9):
        assert switched.charge(width) == pytest.approx(8e-6 * width, rel=1e-9, abs=1e-30)


def test_cycle_charge_of_switched_currents_and_of_a_law():
    up, down = tracking.PulseLaw.switched(10e-6), tracking.PulseLaw.switched(8e-6)
    assert tracking.cycle_charge(up, down, 100e-12, 50e-12) == close(0.6e-15)
    assert tracking.cycle_charge(up, down, 50e-12, 100e-12) == close(-0.3e-15)
    # The law's 300 aC at 25 ps is 50 aC over I*w, so a balanced cycle is no longer zero
    assert tracking.cycle_charge(LAW, up, 25e-12, 25e-12) == close(50e-18)
    assert tracking.cycle_charge(up, LAW, 25e-12, 25e-12) == close(-50e-18)
    assert tracking.cycle_charge(LAW, down, 50e-12, 25e-12) == close(250e-18)
    assert tracking.cycle_charge(down, LAW, 25e-12, 50e-12) == close(-250e-18)


@pytest.mark.parametrize("widths, charges, current", [
    ((50e-12, 25e-12), (300e-18, 450e-18), 10e-6),
    ((25e-12, 50e-12), (450e-18, 300e-18), 10e-6),
    ((0.0, 50e-12), (0.0, 450e-18), 10e-6),
    ((25e-12, 50e-12), (-300e-18, 450e-18), 10e-6),
    ((25e-12, math.nan), (300e-18, 450e-18), 10e-6),
    ((25e-12,), (300e-18,), 10e-6),
    ((25e-12, 50e-12, 75e-12), (300e-18, 450e-18), 10e-6),
    ((25e-12, 50e-12), (300e-18, 450e-18), 0.0),
    ((25e-12, 50e-12), (300e-18, 450e-18), True),
    ((25e-12, 50e-12), (300e-18, 450e-18), "10u")])
def test_pulse_law_rejects_a_garbled_table(widths, charges, current):
    with pytest.raises(MeasureError):
        tracking.PulseLaw(widths, charges, current)


def test_cycle_charge_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        tracking.cycle_charge(10e-6, LAW, 50e-12, 100e-12)
    with pytest.raises(MeasureError):
        tracking.cycle_charge(LAW, LAW, math.nan, 100e-12)
    with pytest.raises(MeasureError):
        tracking.cycle_charge(LAW, LAW, 50e-12, -1e-12)
    with pytest.raises(MeasureError):
        LAW.charge(50e-12, -1e-6)


def test_filter_response_of_one_charge():
    charge = 1e-13
    constant = R1 * C1 * C2 / (C1 + C2)
    times = [1e-12, constant, 100 * constant]
    found = tracking.filter_response([charge], [0.0], times, 0.3, 0.3, R1, C1, C2)
    mean = 0.3 + charge / (C1 + C2)
    kick = charge / C2
    assert found[0] == pytest.approx(0.3 + kick, rel=1e-4)
    assert found[1] == pytest.approx(mean + C1 / (C1 + C2) * kick * math.exp(-1), rel=1e-9)
    assert found[2] == pytest.approx(mean, rel=1e-9)


def test_filter_response_keeps_the_charge_and_its_sign():
    charges = [2e-15, -1e-15, 3e-15]
    found = tracking.filter_response(charges, [0.0, 4e-9, 8e-9], [1e-6], 0.3, 0.31, R1, C1, C2)
    expected = (C1 * 0.31 + C2 * 0.3 + sum(charges)) / (C1 + C2)
    assert found[0] == pytest.approx(expected, rel=1e-9)
    falling = tracking.filter_response([-c for c in charges], [0.0, 4e-9, 8e-9], [1e-6], 0.3,
                                       0.31, R1, C1, C2)
    assert falling[0] < (C1 * 0.31 + C2 * 0.3) / (C1 + C2) < found[0]


@pytest.mark.parametrize("charges, charge_times, samples", [
    ([1e-15, 1e-15], [0.0], [1e-9]),
    ([1e-15, 1e-15], [4e-9, 0.0], [1e-8]),
    ([1e-15], [1e-9], [0.0]),
    ([math.nan], [0.0], [1e-9]),
    ([], [], [1e-9])])
def test_filter_response_rejects_garbled_sequences(charges, charge_times, samples):
    with pytest.raises(MeasureError):
        tracking.filter_response(charges, charge_times, samples, 0.3, 0.3, R1, C1, C2)


def test_path_error_is_a_share_of_the_change():
    transistors = np.array([0.300, 0.302, 0.304, 0.310])
    model = np.array([0.300, 0.303, 0.304, 0.309])
    assert tracking.path_error_pct(model, transistors) == pytest.approx(10.0)
    assert tracking.path_error_pct(transistors[::-1], transistors[::-1]) == 0.0
    with pytest.raises(MeasureError):
        tracking.path_error_pct(model, np.full(4, 0.3))
    with pytest.raises(MeasureError):
        tracking.path_error_pct(model[:3], transistors)
