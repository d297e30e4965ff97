import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from girth import drift, noise
from girth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CARRIER = 6e9
PERIOD = 1 / CARRIER
GRID = (np.arange(400) + 0.5) / 400


def flat(level_dbc, band=(1e3, 1e9), points=200):
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    return frequency, np.full(points, float(level_dbc))


# INTEGRATED JITTER

def test_flat_spectrum_gives_known_jitter():
    frequency, level = flat(-120)
    expected = math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.3751e-12, rel=1e-3)


def test_halving_the_band_moves_the_jitter():
    frequency, level = flat(-120)
    whole = noise.integrated_jitter(frequency, level, CARRIER)
    half = noise.integrated_jitter(frequency, level, CARRIER, band=(10e3, 50e6))
    assert half / whole == pytest.approx(math.sqrt((50e6 - 10e3) / (100e6 - 10e3)), rel=1e-9)


def test_three_db_more_is_root_two_more_jitter():
    frequency, level = flat(-120)
    ratio = (noise.integrated_jitter(frequency, level + 10 * math.log10(2), CARRIER)
             / noise.integrated_jitter(frequency, level, CARRIER))
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)


def test_power_law_integrates_exactly():
    frequency = np.logspace(3, 9, 13)  # two points a decade
    power = 1e-2 / frequency ** 2
    expected = 1e-2 * (1 / 10e3 - 1 / 100e6)
    assert noise.integrated_power(frequency, power) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, level", [
    (np.logspace(4.5, 9, 50), np.full(50, -120.0)),  # starts above the band
    (np.logspace(3, 7.5, 50), np.full(50, -120.0)),  # stops below the band
    (np.logspace(3, 9, 50)[::-1], np.full(50, -120.0)),
    (np.logspace(3, 9, 50), np.append(np.full(49, -120.0), np.nan)),
    (np.logspace(3, 9, 50), np.full(49, -120.0)),
    (np.logspace(3, 9, 1), np.full(1, -120.0)),
])
def test_garbled_spectrum_fails(frequency, level):
    with pytest.raises(MeasureError):
        noise.integrated_jitter(frequency, level, CARRIER)


def test_bad_carrier_fails():
    with pytest.raises(MeasureError):
        noise.integrated_jitter(*flat(-120), 0.0)


# INJECTION AND TRACKING LOOP

def test_injection_corner():
    corner = noise.injection_corner(0.28)
    assert corner == pytest.approx(-math.log(0.72) * 250e6 / (2 * math.pi), rel=1e-12)
    assert corner == pytest.approx(13.07e6, rel=1e-3)
    assert noise.injection_shaping(corner, 0.28) == pytest.approx(0.5, rel=1e-12)
    assert noise.injection_shaping(corner / 10, 0.28) == pytest.approx(1 / 101, rel=1e-9)
    assert noise.injection_shaping(corner * 10, 0.28) == pytest.approx(100 / 101, rel=1e-9)


def test_stronger_injection_has_higher_corner():
    assert noise.injection_corner(0.44) > noise.injection_corner(0.28) * 1.7


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1, 1.5])
def test_injection_needs_beta_between_0_and_1(beta):
    with pytest.raises(MeasureError):
        noise.injection_corner(beta)


def loop(icp=2.5e-6, beta=0.28):
    return noise.Loop(beta, 5.11e9, icp, 11e3, 70e-12, 5e-12)


def test_ring_transfer_without_loop_is_injection_alone():
    frequency = noise.offsets()
    shaped = np.abs(loop(icp=1e-18).ring(frequency)) ** 2
    assert np.allclose(shaped, noise.injection_shaping(frequency, 0.28), rtol=1e-6)


def test_tracking_loop_takes_out_more_at_low_offsets():
    low = 10e3
    assert abs(loop().ring(low)) ** 2 < 0.5 * noise.injection_shaping(low, 0.28)
    high = 50e6
    assert abs(loop().ring(high)) ** 2 == pytest.approx(noise.injection_shaping(high, 0.28),
                                                        rel=0.01)


def test_reference_is_n_squared_within_the_injection_band():
    reference = loop(icp=1e-18)
    assert abs(reference.reference(10e3)) ** 2 == pytest.approx(24 ** 2, rel=1e-3)
    corner = noise.injection_corner(0.28)
    assert abs(reference.reference(corner)) ** 2 == pytest.approx(24 ** 2 / 2, rel=1e-3)


def test_frequency_noise_below_the_corner_is_held_by_injection():
    free = loop(icp=1e-18)
    corner = noise.injection_corner(0.28)
    assert abs(free.frequency_noise(1e4)) == pytest.approx(1 / corner, rel=1e-3)
    assert abs(free.frequency_noise(100 * corner)) == pytest.approx(1 / (100 * corner),
                                                                     rel=1e-3)


def test_resistor_noise_reaches_vctrl_through_the_filter():
    free = loop(icp=1e-18)
    divider = 31831.0 / math.hypot(11000.0, 34105.0)  # 1 MHz: 1/wC2, R1 and 1/wC1 + 1/wC2
    expected = 5.11e9 * divider * abs(free.frequency_noise(1e6))
    assert abs(free.resistor(1e6)) == pytest.approx(expected, rel=1e-3)


def test_filter_impedance_ends():
    assert abs(noise.filter_impedance(1.0, 11e3, 70e-12, 5e-12)) == pytest.approx(
        1 / (2 * math.pi * 75e-12), rel=1e-3)
    assert abs(noise.filter_impedance(10e9, 11e3, 70e-12, 5e-12)) == pytest.approx(
        1 / (2 * math.pi * 10e9 * 5e-12), rel=1e-3)


@pytest.mark.parametrize("change", [{"icp": -1e-6}, {"kvco": 0.0}, {"r1": math.nan},
                                    {"ratio": 25}, {"ratio": True}, {"beta": 1.2}])
def test_loop_rejects_bad_parameters(change):
    values = dict(beta=0.28, kvco=5.11e9, icp=2.5e-6, r1=11e3, c1=70e-12, c2=5e-12) | change
    with pytest.raises(MeasureError):
        noise.Loop(**values)


# KICKS

def test_kick_schedule():
    kicks = noise.kick_schedule(PERIOD)
    assert len(kicks) == 20
    assert [kick.phase for kick in kicks] == pytest.approx(np.arange(20) / 20)
    assert [kick.charge for kick in kicks[:4]] == pytest.approx([0.5e-15, 0.25e-15] * 2)
    gaps = np.diff([kick.time for kick in kicks]) / PERIOD
    assert gaps == pytest.approx(np.full(19, 3.05))
    assert kicks[0].time == pytest.approx(drift.SETTLE)


def test_kick_schedule_needs_an_even_count():
    with pytest.raises(MeasureError):
        noise.kick_schedule(PERIOD, count=21)


def test_kick_source_carries_the_charge():
    kick = noise.Kick(3e-9, 0.5e-15, 0.0)
    line = noise.kick_source([kick], width=2e-12)
    assert line.startswith("ikick 0 xring.a pwl(")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(0.5e-15, rel=1e-6)
    assert times[np.argmax(currents)] == pytest.approx(3e-9)


def test_overlapping_kicks_fail():
    kicks = [noise.Kick(3e-9, 0.5e-15, 0.0), noise.Kick(3.001e-9, 0.5e-15, 0.1)]
    with pytest.raises(MeasureError):
        noise.kick_source(kicks)


def corner_stub():
    return SimpleNamespace(preamble=lambda: "* preamble", vdd=0.7, temp=25.0, name="tt")


def test_kicked_deck_reuses_the_ring_deck():
    kicks = noise.kick_schedule(PERIOD)
    text = noise.kicked_deck(corner_stub(), 25, 0.331, kicks, PERIOD)
    ring = drift.deck(corner_stub(), 25, 0.331, 0.7, 25.0)
    assert text.startswith(ring[:ring.index("\n.options method=trap\n")])
    assert "ikick 0 xring.a pwl(" in text
    assert f".tran {PERIOD / 200:.4e} " in text
    assert "wrdata kicked.dat" in text


def test_kicked_deck_fails_on_a_changed_ring_deck(monkeypatch):
    monkeypatch.setattr(drift, "deck", lambda *arguments: "title\n.end\n")
    with pytest.raises(Exception, match="kicks cannot be added"):
        noise.kicked_deck(corner_stub(), 25, 0.331, noise.kick_schedule(PERIOD), PERIOD)


# PHASE SHIFTS FROM EDGES

OFFSETS = {("a", "rise"): 0.0, ("a", "fall"): 0.48, ("b", "rise"): 1 / 6, ("b", "fall"): 0.65,
           ("c", "rise"): 0.83, ("c", "fall"): 0.31}
TRUE_PERIOD = 166.5e-12
ORIGIN = 1.9e-9


def synthetic_edges(kicks, shifts, tails=None, decay=0.5, settling=0.2e-12, constant=0.3e-9,
                    start=1.5e-9, stop=13e-9):
    tails = np.zeros(len(kicks)) if tails is None else np.asarray(tails)
    times = np.array([kick.time for kick in kicks])
    edges = {}
    for name, share in OFFSETS.items():
        nominal = ORIGIN + (share + np.arange(-5, 80)) * TRUE_PERIOD
        nominal = nominal[(nominal > start) & (nominal < stop)]
        since = nominal[:, None] - times[None, :]
        after = since > 0
        moved = after @ np.asarray(shifts) + (after * decay ** (np.maximum(since, 0)
                                                                / TRUE_PERIOD)) @ tails
        edges[name] = nominal + moved + settling * np.exp(-(nominal - start) / constant)
    return edges


def known_shifts(count=20):
    return 1e-12 * (np.sin(2 * np.pi * np.arange(count) / count + 0.4) + 0.3)


def test_phase_shifts_of_synthetic_edges():
    kicks = noise.kick_schedule(PERIOD)
    shifts = known_shifts()
    edges = synthetic_edges(kicks, shifts, tails=0.08 * shifts)
    times = np.array([kick.time for kick in kicks])
    fit = noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)
    assert fit.shifts == pytest.approx(shifts, abs=2e-15)
    assert fit.period == pytest.approx(TRUE_PERIOD, rel=1e-6)
    expected = []
    for number, time in enumerate(times):
        moved = np.sum(shifts[:number] + 0.08 * shifts[:number]
                       * 0.5 ** ((time - times[:number]) / TRUE_PERIOD))
        expected.append(((time - ORIGIN - moved) / TRUE_PERIOD) % 1.0)
    assert fit.phases == pytest.approx(np.array(expected), abs=1e-3)
    assert fit.residual < 1e-15


def test_phase_shift_signs_and_sizes_are_kept():
    kicks = noise.kick_schedule(PERIOD)
    shifts = known_shifts()
    shifts[3], shifts[4] = 2e-12, -0.5e-12
    edges = synthetic_edges(kicks, shifts)
    times = np.array([kick.time for kick in kicks])
    fit = noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)
    assert fit.shifts[3] == pytest.approx(2e-12, abs=2e-15)
    assert fit.shifts[4] == pytest.approx(-0.5e-12, abs=2e-15)


def test_sensitivity_sign_and_scale():
    # A positive charge that makes the edges 1 ps later retards the phase
    values = noise.sensitivity([1e-12, -2e-12], [0.5e-15, 0.25e-15], PERIOD)
    assert values[0] == pytest.approx(-2 * math.pi * 1e-12 / (PERIOD * 0.5e-15))
    assert values[1] == pytest.approx(4 * -values[0])


def test_missing_edge_fails():
    kicks = noise.kick_schedule(PERIOD)
    edges = synthetic_edges(kicks, known_shifts())
    edges[("b", "fall")] = np.delete(edges[("b", "fall")], 30)
    times = np.array([kick.time for kick in kicks])
    with pytest.raises(MeasureError, match="missing or doubled"):
        noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)


def test_doubled_edge_fails():
    kicks = noise.kick_schedule(PERIOD)
    edges = synthetic_edges(kicks, known_shifts())
    rises = edges[("a", "rise")]
    edges[("a", "rise")] = np.sort(np.append(rises, rises[20] + 1e-12))
    times = np.array([kick.time for kick in kicks])
    with pytest.raises(MeasureError):
        noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)


def test_kicks_beyond_the_edges_fail():
    kicks = noise.kick_schedule(PERIOD)
    edges = synthetic_edges(kicks, known_shifts(), stop=8e-9)
    times = np.array([kick.time for kick in kicks])
    with pytest.raises(MeasureError):
        noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)


def test_no_reference_edges_fail():
    kicks = noise.kick_schedule(PERIOD)
    edges = synthetic_edges(kicks, known_shifts())
    del edges[("a", "rise")]
    times = np.array([kick.time for kick in kicks])
    with pytest.raises(MeasureError):
        noise.phase_shifts(edges, times, PERIOD, times[0] - 2 * PERIOD)


# ISF AND HALVING

def test_periodic_wraps_round():
    values = noise.periodic([0.9, 0.1, 0.5], [1.0, 3.0, 0.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([2.0, 1.5, 1.5])


def test_periodic_rejects_a_repeated_phase():
    with pytest.raises(MeasureError):
        noise.periodic([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], GRID)


def test_halving_of_a_linear_ring_is_one():
    phases = np.arange(20) / 20
    values = np.sin(2 * np.pi * phases) + 0.2
    charges = np.tile([0.5e-15, 0.25e-15], 10)
    assert noise.halving(phases, values, charges, GRID) == pytest.approx(1.0, abs=0.05)
    bent = np.where(charges < 0.5e-15, 2 * values, values)
    assert noise.halving(phases, bent, charges, GRID) == pytest.approx(2.0, abs=0.05)


def test_halving_needs_both_charges():
    with pytest.raises(MeasureError):
        noise.halving(np.arange(20) / 20, np.ones(20), np.full(20, 0.5e-15), GRID)


# PHASE NOISE OF THE RING

POINTS = np.arange(100) / 100


def test_white_noise_weighs_with_the_isf_rms():
    isf = 1e14 * np.sin(2 * np.pi * GRID)
    white = np.full(POINTS.size, 4e-23)
    targets = np.array([1e4, 1e6])
    level, white_term, flicker_term = noise.ring_phase_noise(targets, GRID, isf, POINTS, white,
                                                             {})
    assert white_term == pytest.approx(3 * 4e-23 * 1e28 / 2, rel=1e-6)
    assert level == pytest.approx(white_term / (2 * (2 * math.pi * targets) ** 2), rel=1e-9)
    assert flicker_term == pytest.approx([0.0, 0.0])


def test_flicker_weighs_with_the_isf_mean():
    isf = 1e14 * (0.2 + np.sin(2 * np.pi * GRID))
    targets = np.array([1e4, 1e6])
    flicker = {"n1": np.tile([1e-21, 1e-23], (POINTS.size, 1))}
    _, _, term = noise.ring_phase_noise(targets, GRID, isf, POINTS, np.zeros(POINTS.size),
                                        flicker)
    assert term == pytest.approx(3 * (0.2e14) ** 2 * np.array([1e-21, 1e-23]), rel=1e-3)


def test_flicker_of_a_device_on_one_lobe_does_not_cancel():
    # A device that conducts only while the ISF is positive adds its flicker even though the
    # ISF's mean is zero; two devices on opposite lobes add in power.
    isf = 1e14 * np.sin(2 * np.pi * GRID)
    lobe = np.maximum(np.sin(2 * np.pi * POINTS), 0) ** 2
    flicker = {"up": np.outer(lobe, [1e-21]), "down": np.outer(np.roll(lobe, 50), [1e-21])}
    _, _, term = noise.ring_phase_noise(np.array([1e4]), GRID, isf, POINTS,
                                        np.zeros(POINTS.size), flicker)
    assert term[0] == pytest.approx(2 * 3 * (1e14 * math.sqrt(1e-21) / 4) ** 2, rel=0.01)


def test_frequency_weights():
    isf = 1e14 * (1 + np.sin(2 * np.pi * GRID))
    weights = noise.frequency_weights(isf, GRID, POINTS, np.full(POINTS.size, -1e-3),
                                      np.full(POINTS.size, -2e-3))
    assert weights == pytest.approx((3 * 1e14 * -1e-3 / (2 * math.pi),
                                     3 * 1e14 * -2e-3 / (2 * math.pi)), rel=1e-6)


# NOISE SPECTRA

ELEMENTS = ["n.xring.n11", "n.xring.n13"]


def test_spectra_from_file():
    frequency, power = noise.spectra(CASES / "noise_spectrum.txt", ELEMENTS)
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e10, rel=1e-6)
    assert power["total"][0] == pytest.approx(6.25600748e-11 ** 2)
    assert power["n.xring.n11"][0] == pytest.approx(1.47620719e-11 ** 2)
    floor, rise = noise.split(frequency, power["n.xring.n11"], [1e4, 1e8])
    assert floor == pytest.approx(float(noise.at_frequency(frequency, power["n.xring.n11"],
                                                           2e9)[0]))
    assert rise[0] > 10 * rise[1] > 0


def test_garbled_spectrum_file_fails():
    with pytest.raises(MeasureError):
        noise.spectra(CASES / "noise_spectrum_garbled.txt", ELEMENTS)


def test_spectrum_without_an_element_fails():
    with pytest.raises(MeasureError):
        noise.spectra(CASES / "noise_spectrum.txt", ELEMENTS + ["n.xring.n99"])


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.spectra(tmp_path / "ring_0.dat", ELEMENTS)


def test_spectrum_read_outside_its_sweep_fails():
    frequency, power = noise.spectra(CASES / "noise_spectrum.txt", ELEMENTS)
    with pytest.raises(MeasureError):
        noise.at_frequency(frequency, power["total"], 100e9)


def test_noisy_elements():
    netlist = (CASES / "noise_cells.spice").read_text()
    assert noise.noisy_elements(netlist, "xchain", "chain") == [
        "n.xchain.x1.n1", "n.xchain.x1.n2", "r.xchain.x1.r1",
        "n.xchain.x2.n1", "n.xchain.x2.n2", "r.xchain.x2.r1", "r.xchain.rload"]
    with pytest.raises(MeasureError):
        noise.noisy_elements(netlist, "xring", "ring_osc")


# HELD DECKS

def test_held_ring_deck():
    nodes = np.tile([0.35, 0.6, 0.1], (12, 1))
    text = noise.held_ring_deck(corner_stub(), 25, (0.377, 0.433), nodes, ELEMENTS)
    assert text.count("alter vhold_a dc=") == 12
    assert ".options sparse" in text and "klu" not in text.lower().replace("klu breaks", "")
    assert "vhold_p vbp 0 dc 0.433000 ac 1 90" in text
    assert "let gain_p_11 = imag(i(vhold_a))" in text
    assert "eband3 band3_drive 0 vdd 0 1" in text and "eband2 band2_drive 0 vdd 0 0" in text


def test_bias_pump_deck_sets_the_pump_code_and_probe():
    text = noise.bias_pump_deck(corner_stub(), 0.331, 24, (2e10, -6e10), ["n.xbias.n1"],
                                ["n.xpump.n7"])
    assert "eicp2 icp2_drive 0 vdd 0 1" in text and "eicp0 icp0_drive 0 vdd 0 0" in text
    assert "eprobe probe probe_n vbp 0 -6.000000e+10" in text
    assert "noise v(pump_current) vctrl dec" in text
    text = noise.bias_pump_deck(corner_stub(), 0.331, 16, (2e10, -6e10), [], [])
    assert "eicp2 icp2_drive 0 vdd 0 0" in text


# SAVED BUDGET AND PLOT

def budget():
    frequency, level = flat(-110, band=(10e3, 100e6), points=41)
    result = {"corner": "tt", "frequency": frequency.tolist(), "l_total": level.tolist(),
              "l_ring_free": (level + 20).tolist(), "injection_corner_hz": 13e6,
              "rj_ps": 1.0}
    for source in noise.SOURCES:
        result[f"l_{source}"] = (level - 10).tolist()
        result[f"rj_{source}_ps"] = 0.3
    return result


def test_plot_from_a_saved_budget(tmp_path):
    (tmp_path / noise.RESULT).write_text(json.dumps(budget()))
    output = tmp_path / "phase_noise.png"
    assert noise.main(["plot", str(tmp_path), str(output), "test"]) == 0
    assert output.stat().st_size > 1000


def test_missing_budget_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.load(tmp_path)
    assert noise.main(["plot", str(tmp_path), str(tmp_path / "x.png"), "test"]) == 1


def test_garbled_budget_fails(tmp_path):
    (tmp_path / noise.RESULT).write_text((CASES / "noise_budget_garbled.json").read_text())
    with pytest.raises(MeasureError):
        noise.load(tmp_path)


def test_budget_without_a_source_fails(tmp_path):
    result = budget()
    del result["l_bias"]
    (tmp_path / noise.RESULT).write_text(json.dumps(result))
    with pytest.raises(MeasureError, match="l_bias"):
        noise.load(tmp_path)


def test_bench_fails_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["25", "0.331", "0.279", "5.11e9", "2.5e-6", "11e3", "70e-12",
                       "5e-12"]) == 1
    assert noise.main(["25", "0.331"]) == 2


def test_point_outside_the_supply_fails():
    with pytest.raises(MeasureError):
        noise._check_point(corner_stub(), 25, 0.8)
    with pytest.raises(MeasureError):
        noise._check_point(corner_stub(), 32, 0.33)
