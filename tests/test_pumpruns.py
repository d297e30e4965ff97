import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from girth import offset, pumpruns, spice, tracking
from girth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
HEADER = (CASES / "pumpruns_header.spice").read_text()
CORNER = SimpleNamespace(header=Path("corner/header.spice"), netlist=Path("corner/cells.spice"),
                         vdd=VDD)


# CODES

@pytest.mark.parametrize("ratio, code", [(16, 0), (18, 1), (20, 2), (22, 3), (24, 4)])
def test_code_of_ratio(ratio, code):
    assert pumpruns.code_of(ratio) == code


@pytest.mark.parametrize("ratio", [17, 26, 14, True, "24", None, 24.0])
def test_code_of_rejects_other_ratios(ratio):
    with pytest.raises(MeasureError):
        pumpruns.code_of(ratio)


def test_code_levels_set_the_bits():
    assert pumpruns.code_levels(4) == {"icp0": 0, "icp1": 0, "icp2": 1}
    assert pumpruns.code_levels(3) == {"icp0": 1, "icp1": 1, "icp2": 0}
    for code in (8, -1, 4.0):
        with pytest.raises(MeasureError):
            pumpruns.code_levels(code)


# FILTER VALUES

def test_filter_values_at_the_corner_scales():
    netlist = (CASES / "pumpruns_filter.spice").read_text()
    r1, c1, c2 = pumpruns.filter_values(netlist, HEADER)
    assert r1 == pytest.approx(13.2e3)
    assert c1 == pytest.approx(84e-12, rel=1e-9, abs=0)
    assert c2 == pytest.approx(6e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["pumpruns_filter_garbled.spice", "pumpruns_filter_no_c2.spice"])
def test_filter_values_reject_a_garbled_filter(name):
    with pytest.raises(MeasureError):
        pumpruns.filter_values((CASES / name).read_text(), HEADER)


def test_filter_values_need_the_corner_parameters():
    netlist = (CASES / "pumpruns_filter.spice").read_text()
    with pytest.raises(MeasureError):
        pumpruns.filter_values(netlist, "* nokit\n.temp 25\n")


# PUMP CURRENTS

def test_pump_requests_cover_every_code_and_level():
    requests = pumpruns.pump_requests((0, 4), (0.2, 0.45))
    assert len(requests) == 2 * 2 * 2 + 4
    assert requests["i_down_c4_l1"] == (4, 0.45, "down", 0)
    assert requests["i_up_fast"] == (4, 0.325, "up", 1)
    assert requests["i_up_slow"] == (4, 0.325, "up", 0)


def test_pump_case_sets_the_code_before_its_run():
    text = pumpruns.pump_case("i_up_c3_l0", 3, 0.2, "up", 0)
    lines = text.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    for line in ("alter eicp0 gain=1", "alter eicp1 gain=1", "alter eicp2 gain=0"):
        assert lines.index(line) < tran
    assert "meas tran i_up_c3_l0 avg i(vhold)" in text


def held_values(codes, levels):
    values = {}
    for code in codes:
        for index, _ in enumerate(levels):
            values[f"i_up_c{code}_l{index}"] = (1.8 + 0.2 * code + 0.01 * index) * 1e-6
            values[f"i_down_c{code}_l{index}"] = -(1.7 + 0.2 * code + 0.02 * index) * 1e-6
    values |= {"i_up_slow": 2.6e-6, "i_down_slow": -2.5e-6, "i_up_fast": 9.6e-6,
               "i_down_fast": -9.4e-6}
    return values


def test_currents_from_held_readings():
    found = pumpruns.currents_from(held_values((0, 4), (0.2, 0.45)), (0, 4), (0.2, 0.45))
    assert found["up"][4][0.45] == pytest.approx(2.61e-6)
    assert found["down"][0][0.2] == pytest.approx(1.7e-6)
    assert found["fast_gain"] == pytest.approx(19.0 / 5.1)


def test_currents_from_reject_a_wrong_sign_or_a_missing_reading():
    values = held_values((0,), (0.2,))
    values["i_down_c0_l0"] = 1.7e-6
    with pytest.raises(MeasureError):
        pumpruns.currents_from(values, (0,), (0.2,))
    values = held_values((0,), (0.2,))
    del values["i_up_fast"]
    with pytest.raises(MeasureError):
        pumpruns.currents_from(values, (0,), (0.2,))
    with pytest.raises(MeasureError):
        pumpruns.currents_from(held_values((0,), (0.2,)), (0, 1), (0.2,))


# HELD LEAKAGE

def test_leakage_deck_holds_each_level():
    netlist = (CASES / "pumpruns_filter.spice").read_text()
    text = pumpruns.leakage_deck(CORNER, netlist, (0.2, 0.45))
    assert "vheld0 held0 0 0.2000" in text
    assert "vheld1 held1 0 0.4500" in text
    assert "v(xfilter0.zero)=0.2000" in text and "v(cpout1)=0.4500" in text
    assert "let hold1_wave = @n.xfilter1.nhold[ideff]" in text
    assert "let total0_wave = -i(vheld0)" in text
    assert "xbias0 input0 pd fast icp0 icp1 icp2" in text
    assert "epd pd_drive 0 vdd 0 1" in text and "etrack track_drive 0 vdd 0 0" in text
    assert "epreset preset_drive 0 vdd 0 0" in text


def leakage_values(totals):
    values = {}
    for index, total in enumerate(totals):
        values |= {f"hold{index}": total - 3e-12, f"preset_vctrl{index}": 1e-12,
                   f"preset_c1{index}": 1e-12, f"bias{index}": 0.5e-12, f"total{index}": total,
                   f"cpout{index}": 0.3, f"vpre{index}": 0.2}
    return values


def test_leakage_droop_and_worst_level_in_both_orders():
    found = pumpruns.leakage_from(leakage_values([0.6e-9, -2e-9]), (0.2, 0.45), 70e-12, 5e-12)
    assert found["vctrl"] == 0.45
    assert found["leak_a"] == pytest.approx(-2e-9)
    assert found["droop_mv"] == pytest.approx(-2e-9 * 10e-6 / 75e-12 * 1e3)
    assert found["rows"][0]["other"] == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    found = pumpruns.leakage_from(leakage_values([-2e-9, 0.6e-9]), (0.2, 0.45), 70e-12, 5e-12)
    assert found["vctrl"] == 0.2


def test_leakage_rejects_a_missing_reading():
    values = leakage_values([1e-9, 2e-9])
    del values["bias1"]
    with pytest.raises(MeasureError):
        pumpruns.leakage_from(values, (0.2, 0.45), 70e-12, 5e-12)
    values = leakage_values([1e-9])
    values["total0"] = math.nan
    with pytest.raises(MeasureError):
        pumpruns.leakage_from(values, (0.2,), 70e-12, 5e-12)


# BIAS RESTART

def test_restart_deck_reuses_the_bench_circuit():
    bench = (spice.ROOT / "benches/bias_restart.sp").read_text()
    text = pumpruns.restart_deck(CORNER, bench)
    assert text.splitlines()[0] == bench.splitlines()[0]
    assert ".include corner/header.spice" in text and "$ROOT" not in text
    assert "Xbias vctrl pd fast" in text
    assert len([line for line in text.splitlines() if line.startswith("tran ")]) == 1
    assert "wrdata restart.txt v(node) v(pd) i(vbias)" in text and "echo DONE" in text


@pytest.mark.parametrize("change", [lambda text: text.replace(".control", "* control"),
                                    lambda text: text.replace("tran 2p", "tran 2p 1n\ntran 2p"),
                                    lambda text: text.replace(".include $ROOT/spice/globals.sp",
                                                              "")])
def test_restart_deck_rejects_a_changed_bench(change):
    bench = (spice.ROOT / "benches/bias_restart.sp").read_text()
    with pytest.raises(MeasureError):
        pumpruns.restart_deck(CORNER, change(bench))


RELEASE = 10e-9
TIME = np.arange(0, 26.1e-9, 1e-12)


def ring(early, settled_after, final=5.8e9, time=TIME):
    """NODE of a ring stopped until RELEASE that runs at early until settled_after later."""
    frequency = np.where(time < RELEASE + settled_after, early, final)
    frequency = np.where(time < RELEASE, 0.0, frequency)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                             * np.diff(time))))
    return VDD / 2 - VDD / 2 * np.cos(2 * np.pi * phase)


@pytest.mark.parametrize("early", [5.8e9 * 1.01, 5.8e9 * 0.99])
def test_settling_time_of_a_ring_that_settles(early):
    found = pumpruns.settling_time(TIME, ring(early, 3e-9), VDD, RELEASE)
    assert 3e-9 + 3 / 5.8e9 < found <= 3e-9 + 6 / 5.8e9


def test_settling_time_of_a_settled_ring_is_its_first_reading():
    found = pumpruns.settling_time(TIME, ring(5.8e9, 0.0), VDD, RELEASE)
    assert 4 / 5.8e9 < found <= 5 / 5.8e9
    near = pumpruns.settling_time(TIME, ring(5.8e9 * 1.0004, 3e-9), VDD, RELEASE)
    assert near == pytest.approx(found)
    single = pumpruns.settling_time(TIME, ring(5.8e9 * 1.01, 3e-9), VDD, RELEASE, periods=1)
    assert 3e-9 < single <= 3e-9 + 2 / 5.8e9


def test_settling_time_rejects_a_ring_still_moving_late():
    with pytest.raises(MeasureError):
        pumpruns.settling_time(TIME, ring(5.8e9 * 1.01, 13e-9), VDD, RELEASE)
    with pytest.raises(MeasureError):
        pumpruns.settling_time(TIME[TIME < 24e-9], ring(5.8e9, 0.0, time=TIME[TIME < 24e-9]),
                               VDD, RELEASE)


# PFD AND PUMP WAVES

R1, C1, C2 = 11e3, 70e-12, 5e-12
UP, DOWN = 10e-6, 9e-6
SWITCHED_UP, SWITCHED_DOWN = tracking.PulseLaw.switched(UP), tracking.PulseLaw.switched(DOWN)
# Laws with a turn-on deficit on UP and a tail on DN, about as the pump has them at FAST
TAILED_UP = tracking.PulseLaw((25e-12, 50e-12, 100e-12, 200e-12),
                              (280e-18, 450e-18, 920e-18, 1880e-18), UP)
TAILED_DOWN = tracking.PulseLaw((25e-12, 50e-12, 100e-12, 200e-12),
                                (310e-18, 510e-18, 960e-18, 1860e-18), DOWN)
ZERO = "v(xfilter.zero)"
EDGE = 10e-12
DELAY = 20e-12
RESET = 60e-12


def pulses(time, rises, widths):
    value = np.zeros_like(time)
    for rise, width in zip(rises, np.broadcast_to(widths, np.shape(rises))):
        value += (np.clip((time - rise + EDGE / 2) / EDGE, 0, 1)
                  - np.clip((time - rise - width + EDGE / 2) / EDGE, 0, 1))
    return VDD * value


def pfd_waves(deltas, up_law=SWITCHED_UP, down_law=SWITCHED_DOWN):
    """PFD and pump waves, a warm-up cycle at the first delta and then one cycle at each, with
    each pulse's current set so that it carries its law's charge. The output devices carry
    the current into their drains, out of the output for UP."""
    deltas = np.array([deltas[0], *deltas])
    pref = offset.reference_rises(deltas.size)
    node = pref + deltas
    time = np.arange(0, pref[-1] + offset.TREF / 2 + 0.5e-9, 0.5e-12)
    off = np.maximum(pref, node) + DELAY + RESET
    up_times, down_times = off - pref - DELAY, off - node - DELAY
    up_charges = np.array([up_law.charge(width) for width in up_times])
    down_charges = np.array([down_law.charge(width) for width in down_times])
    waves = {"time": time,
             "v(pref)": pulses(time, pref, offset.TREF / 2),
             "v(node)": pulses(time, node, offset.TOUT / 2),
             "v(win)": pulses(time, node - offset.TOUT / 4, offset.TOUT),
             "v(up)": pulses(time, pref + DELAY, up_times),
             "v(dn)": pulses(time, node + DELAY, down_times)}
    up_current = np.zeros_like(time)
    down_current = np.zeros_like(time)
    for rise, width, charge in zip(pref + DELAY, up_times, up_charges):
        up_current += pulses(time, [rise], width) / VDD * charge / width
    for rise, width, charge in zip(node + DELAY, down_times, down_charges):
        down_current += pulses(time, [rise], width) / VDD * charge / width
    waves[offset.OUTPUT_PROBES["up"]] = -up_current
    waves[offset.OUTPUT_PROBES["down"]] = down_current
    waves["i(vsense)"] = up_current - down_current
    return waves, pref + DELAY, up_charges - down_charges


def path_waves(cycles, delta, start=0.3, up_law=SWITCHED_UP, down_law=SWITCHED_DOWN):
    """PFD, pump and filter waves with every cycle's charge put on C2 as UP rises."""
    waves, kicks, charges = pfd_waves([delta] * cycles, up_law, down_law)
    time = waves["time"]
    after = time >= kicks[0]
    vctrl = np.full(time.size, start)
    vctrl[after] = tracking.filter_response(charges, kicks, time[after], start, start, R1, C1, C2)
    waves["v(vctrl)"] = vctrl
    placed = np.searchsorted(kicks, time, side="right")
    mean = start + np.concatenate(([0.0], np.cumsum(charges)))[placed] / (C1 + C2)
    waves[ZERO] = ((C1 + C2) * mean - C2 * vctrl) / C1
    return waves


# PUMP PATH

def test_pump_path_follows_a_model_run():
    found = pumpruns.pump_path(path_waves(5, 30e-12), VDD, 5, SWITCHED_UP, SWITCHED_DOWN,
                               R1, C1, C2, ZERO)
    assert tracking.path_error_pct(found["model"], found["transistors"]) < 0.2
    assert found["transistors"][-1] > found["transistors"][0]
    assert np.allclose(found["phase_errors"], 30e-12, atol=0.05e-12)
    assert np.allclose(found["model_charges"], UP * 90e-12 - DOWN * 60e-12, rtol=1e-3,
                       atol=0)
    assert np.allclose(found["transistor_charges"], found["model_charges"], rtol=1e-2,
                       atol=0)


def test_pump_path_sees_twice_the_current_and_swapped_currents():
    waves = path_waves(5, 30e-12)
    twice = pumpruns.pump_path(waves, VDD, 5, tracking.PulseLaw.switched(2 * UP),
                               tracking.PulseLaw.switched(2 * DOWN), R1, C1, C2, ZERO)
    assert tracking.path_error_pct(twice["model"], twice["transistors"]) > 50
    swapped = pumpruns.pump_path(waves, VDD, 5, SWITCHED_DOWN, SWITCHED_UP, R1, C1, C2, ZERO)
    assert tracking.path_error_pct(swapped["model"], swapped["transistors"]) > 30


@pytest.mark.parametrize("delta", [30e-12, -30e-12])
def test_pump_path_follows_the_pulse_laws_in_both_directions(delta):
    waves = path_waves(5, delta, up_law=TAILED_UP, down_law=TAILED_DOWN)
    found = pumpruns.pump_path(waves, VDD, 5, TAILED_UP, TAILED_DOWN, R1, C1, C2, ZERO)
    assert tracking.path_error_pct(found["model"], found["transistors"]) < 0.2
    up_time, down_time = (90e-12, 60e-12) if delta > 0 else (60e-12, 90e-12)
    assert np.allclose(found["model_charges"],
                       TAILED_UP.charge(up_time) - TAILED_DOWN.charge(down_time), rtol=1e-3,
                       atol=0)
    assert (found["transistors"][-1] > found["transistors"][0]) == (delta > 0)
    ideal = pumpruns.pump_path(waves, VDD, 5, SWITCHED_UP, SWITCHED_DOWN, R1, C1, C2, ZERO)
    assert tracking.path_error_pct(ideal["model"], ideal["transistors"]) > 10
    swapped = pumpruns.pump_path(waves, VDD, 5, TAILED_DOWN, TAILED_UP, R1, C1, C2, ZERO)
    assert tracking.path_error_pct(swapped["model"], swapped["transistors"]) > 10


def test_pump_path_falls_with_an_early_node():
    found = pumpruns.pump_path(path_waves(5, -30e-12), VDD, 5, SWITCHED_UP, SWITCHED_DOWN,
                               R1, C1, C2, ZERO)
    assert found["transistors"][-1] < found["transistors"][0]
    assert tracking.path_error_pct(found["model"], found["transistors"]) < 0.2


def test_pump_path_rejects_a_missing_edge_or_a_short_run():
    waves = path_waves(5, 30e-12)
    lost = dict(waves)
    lost["v(up)"] = np.where(waves["time"] > offset.reference_rises(6)[3] - 1e-9, 0.0,
                             waves["v(up)"])
    with pytest.raises(MeasureError):
        pumpruns.pump_path(lost, VDD, 5, SWITCHED_UP, SWITCHED_DOWN, R1, C1, C2, ZERO)
    with pytest.raises(MeasureError):
        pumpruns.pump_path(waves, VDD, 6, SWITCHED_UP, SWITCHED_DOWN, R1, C1, C2, ZERO)


# PUMP PULSE LAW

def test_law_deck_drives_the_held_pump_from_the_pfd():
    text = pumpruns.law_deck(CORNER, 2, shifts=(-30e-12, 20e-12))
    lines = text.splitlines()
    assert "xpfd pref node win en up upb dn dnb vdd 0 pfd" in lines
    assert "vhold held 0 0.325" in lines and "vsense cpout held 0" in lines
    assert "ewin win_drive 0 vdd 0 1" in lines and "eicp2 icp2_drive 0 vdd 0 1" in lines
    runs = [line for line in lines if line.startswith(("alter efast", "tran ", "wrdata"))]
    assert [run.split()[0] for run in runs] == ["alter", "tran", "wrdata"] * 2
    assert runs[0] == "alter efast gain=0" and runs[3] == "alter efast gain=1"
    assert runs[2].startswith("wrdata slow.dat") and runs[5].startswith("wrdata fast.dat")
    assert "@n.xpump.n7[ideff]" in runs[2] and "@n.xpump.n9[ideff]" in runs[5]
    assert "save all @n.xpump.n7[ideff] @n.xpump.n9[ideff]" in lines
    node = next(line for line in lines if line.startswith("vnode node_drive"))
    # A warm-up edge and one for each shift
    assert node.count("{1*vdd}") == 2 * 3


LAW_DELTAS = [-150e-12, -60e-12, -35e-12, 40e-12, 80e-12, 150e-12]


def test_law_readings_of_known_pulses():
    waves, _, _ = pfd_waves(LAW_DELTAS, TAILED_UP, TAILED_DOWN)
    found = pumpruns.law_readings(waves, VDD, len(LAW_DELTAS))
    assert len(found) == len(LAW_DELTAS)
    for reading, delta in zip(found, LAW_DELTAS):
        up_time, down_time = RESET + max(delta, 0), RESET + max(-delta, 0)
        assert reading["up_width"] == pytest.approx(up_time, abs=0.05e-12)
        assert reading["down_width"] == pytest.approx(down_time, abs=0.05e-12)
        assert reading["up_charge"] == pytest.approx(TAILED_UP.charge(up_time), rel=2e-3, abs=0)
        assert reading["down_charge"] == pytest.approx(TAILED_DOWN.charge(down_time), rel=2e-3,
                                                       abs=0)


def test_law_readings_reject_swapped_or_garbled_currents():
    waves, _, _ = pfd_waves(LAW_DELTAS, TAILED_UP, TAILED_DOWN)
    swapped = dict(waves)
    swapped[offset.OUTPUT_PROBES["up"]] = waves[offset.OUTPUT_PROBES["down"]]
    swapped[offset.OUTPUT_PROBES["down"]] = waves[offset.OUTPUT_PROBES["up"]]
    with pytest.raises(MeasureError):
        pumpruns.law_readings(swapped, VDD, len(LAW_DELTAS))
    doubled = dict(waves)
    doubled[offset.OUTPUT_PROBES["down"]] = 2 * waves[offset.OUTPUT_PROBES["down"]]
    with pytest.raises(MeasureError):
        pumpruns.law_readings(doubled, VDD, len(LAW_DELTAS))
    lost = dict(waves)
    lost["v(dn)"] = np.where(waves["time"] > offset.reference_rises(7)[4] - 1e-9, 0.0,
                             waves["v(dn)"])
    with pytest.raises(MeasureError):
        pumpruns.law_readings(lost, VDD, len(LAW_DELTAS))


def reading(up_width, down_width):
    return {"up_width": up_width, "down_width": down_width,
            "up_charge": TAILED_UP.charge(up_width) + up_width * 1e-7 * (down_width > up_width),
            "down_charge": TAILED_DOWN.charge(down_width)}


LAW_READINGS = [reading(26e-12, 190e-12), reading(26.5e-12, 60e-12), reading(26.2e-12, 45e-12),
                reading(40e-12, 27e-12), reading(75e-12, 27.5e-12), reading(200e-12, 28e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_law_table_puts_the_reset_pulse_nearest_the_balance_first(order):
    readings = LAW_READINGS[::order]
    widths, charges = pumpruns.law_table(readings, "up", points=4)
    assert widths == pytest.approx([26.2e-12, 40e-12, 75e-12, 200e-12], rel=1e-9, abs=0)
    assert charges == pytest.approx([reading(26.2e-12, 45e-12)["up_charge"],
                                     *(TAILED_UP.charge(width) for width in widths[1:])],
                                    rel=1e-9, abs=0)
    widths, charges = pumpruns.law_table(readings, "down", points=4)
    assert widths == pytest.approx([27e-12, 45e-12, 60e-12, 190e-12], rel=1e-9, abs=0)
    assert charges == pytest.approx([TAILED_DOWN.charge(width) for width in widths], rel=1e-9,
                                    abs=0)


def test_law_table_rejects_a_balanced_cycle_or_a_wrong_count():
    with pytest.raises(MeasureError):
        pumpruns.law_table(LAW_READINGS + [reading(30e-12, 33e-12)], "up", points=4)
    with pytest.raises(MeasureError):
        pumpruns.law_table(LAW_READINGS, "up", points=5)
    with pytest.raises(MeasureError):
        pumpruns.law_table(LAW_READINGS[:3], "down", points=4)


def test_laws_take_the_model_currents_and_become_parameters():
    currents = {"up": {4: {0.325: 2.6e-6}}, "down": {4: {0.325: 2.5e-6}}, "fast_gain": 3.6}
    slow = [reading(26e-12, 190e-12), reading(26.5e-12, 60e-12), reading(26.2e-12, 45e-12),
            reading(40e-12, 27e-12), reading(75e-12, 27.5e-12), reading(200e-12, 28e-12)]
    laws = pumpruns.laws_from({0: slow, 1: slow[::-1]}, currents, points=4)
    assert laws["up"].current == pytest.approx(2.6e-6, rel=1e-9, abs=0)
    assert laws["down_fast"].current == pytest.approx(2.5e-6 * 3.6, rel=1e-9, abs=0)
    assert laws["up"].widths == pytest.approx((26.2e-12, 40e-12, 75e-12, 200e-12), rel=1e-9,
                                              abs=0)
    assert laws["down"].charges[0] == pytest.approx(TAILED_DOWN.charge(27e-12), rel=1e-9,
                                                    abs=0)
    params = pumpruns.law_parameters(laws)
    assert sorted(params) == ["pulse_dn", "pulse_dn_fast", "pulse_up", "pulse_up_fast"]
    assert params["pulse_dn"][1] == pytest.approx([45e-12, TAILED_DOWN.charge(45e-12)],
                                                  rel=1e-9, abs=0)
    assert len(pumpruns.law_lines(laws)) == 5


# TRACKING FIGURES

def banded_ring(band, vctrl):
    """A ring whose bands step by 3.5% and whose Kvco rises with VCTRL and with the band."""
    middle = 2.5e9 * 1.035 ** band
    slope = 0.8 + 0.002 * band + 0.4 * (vctrl - 0.325)
    return middle * (1 + slope * (vctrl - 0.325))


def test_tracking_figures_of_a_known_ring():
    corner = SimpleNamespace(netlist=CASES / "pumpruns_filter.spice",
                             header=CASES / "pumpruns_header.spice")
    calls = []

    def frequency(at, band, vctrl, estimate):
        assert at is corner
        assert 0 < estimate < banded_ring(band, vctrl)
        calls.append((band, vctrl))
        return banded_ring(band, vctrl)

    codes = {ratio: ratio // 2 - 8 for ratio in tracking.RATIOS}
    currents = {"up": {code: {0.20: (1.9 + 0.2 * code) * 1e-6, 0.45: (1.8 + 0.2 * code) * 1e-6}
                       for code in codes.values()},
                "down": {code: {0.20: (1.7 + 0.2 * code) * 1e-6, 0.45: (1.85 + 0.2 * code) * 1e-6}
                         for code in codes.values()}}
    found = pumpruns.tracking_figures(corner, frequency, currents)
    assert len(calls) == len(set(calls)) == found["runs"]
    bands = {row["ratio"]: row["band"] for row in found["rows"]}
    for ratio, band in bands.items():
        target = ratio * 250e6
        assert abs(banded_ring(band, 0.325) - target) <= abs(banded_ring(band + 1, 0.325) - target)
        assert abs(banded_ring(band, 0.325) - target) <= abs(banded_ring(band - 1, 0.325) - target)
    worst = found["worst"]
    assert (worst["ratio"], worst["vctrl"]) == (24, 0.45)
    band = bands[24]
    kvco = 2.5e9 * 1.035 ** band * (0.8 + 0.002 * band + 0.8 * 0.125)
    assert worst["kvco"] == pytest.approx(kvco, rel=1e-6)
    assert worst["icp"] == pytest.approx(2.65e-6)
    assert found["bw_mhz"] == pytest.approx(
        tracking.bandwidth_hz(2.65e-6, kvco, 24, 13.2e3, 84e-12, 6e-12) / 1e6, rel=1e-9)
    low = next(row for row in found["rows"] if row["ratio"] == 16 and row["vctrl"] == 0.20)
    assert low["icp"] == pytest.approx(1.9e-6)
    assert len(pumpruns.tracking_table(found)) == 11


# PRESET VOLTAGE

def test_settled_preset_is_the_later_reading():
    assert pumpruns.settled_preset(0.3441, 0.3444, 0.735) == pytest.approx(0.3444)


@pytest.mark.parametrize("early, late, supply", [
    (0.300, 0.344, 0.735),          # still rising
    (0.344, 0.300, 0.735),          # still falling
    (0.80, 0.80, 0.735),            # above the supply
    (-0.01, -0.01, 0.735),          # below ground
    (float("nan"), 0.344, 0.735),
])
def test_unsettled_or_impossible_preset_fails(early, late, supply):
    with pytest.raises(MeasureError):
        pumpruns.settled_preset(early, late, supply)


def test_preset_deck_ties_vctrl_to_vpre(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    deck = pumpruns.preset_deck(corner)
    assert "xbias vpre pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias" in deck
    assert "epd pd_drive 0 vdd 0 0" in deck
    assert "meas tran late avg v(vpre)" in deck and 'echo "late = $&late"' in deck
