import re
import shutil

import numpy as np
import pytest

from girth import loopmodel, spice, tracking

TYPICAL = loopmodel.ROOT / "tests/cases/model_tt.txt"
STEP = 20e-12


def typical(**changes):
    params = loopmodel.read_params(TYPICAL)
    params.update(changes)
    return params


LAWS = {"pulse_up": ("icp_up", False), "pulse_dn": ("icp_dn", False),
        "pulse_up_fast": ("icp_up", True), "pulse_dn_fast": ("icp_dn", True)}


def law(params, key):
    """A pulse key as the Python law, at the code 4 current that the model scales it by."""
    currents, fast = LAWS[key]
    values = params[key]
    current = params[currents][4] * (params["fast_gain"] if fast else 1.0)
    return tracking.PulseLaw(values[0::2], values[1::2], current)


def switched(**changes):
    """The typical set with ideal switched currents, Q = I*w, in every pulse law."""
    params = typical(**changes)
    for key in LAWS:
        current = law(params, key).current
        params[key] = [value for width in params[key][0::2] for value in (width, current * width)]
    return params


# Free-running errors of a made-up injection table, ps against the zero, 5 ps apart
SPAN = np.linspace(-77.5, 77.5, loopmodel.INJECTION_POINTS)


def table(correction, advance=lambda x: 0.0 * x, tag="", span=SPAN):
    """Injection table keys with correction(x) and the injected rise at x + advance(x), in ps."""
    points = [(x * 1e-12, (x + a) * 1e-12, c * 1e-12)
              for x, a, c in zip(span, advance(span), correction(span))]
    return loopmodel.injection_table(points, 0.0, tag)


def with_curve(correction, advance=lambda x: 0.0 * x, correction_4g=None, **changes):
    """Typical parameters with a made-up table at 6 GHz, repeated at 4 GHz unless given."""
    return typical(**table(correction, advance),
                   **table(correction_4g or correction, advance, "_4g"), **changes)


def linear(late, early):
    return lambda x: np.where(x > 0, late, early) * x


def ratios(response):
    """Each cycle's error against the settled one, over the cycle before's."""
    moved = [error - response.settled for error in response]
    return [after / before for before, after in zip(moved, moved[1:])]


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    params = typical()
    assert len(params["band_f"]) == 32 and len(params["band_f"][0]) == 3
    path = loopmodel.write_params(params, tmp_path / "params.txt")
    again = loopmodel.read_params(path)
    assert again == params
    assert again["band_f"][25][1] == pytest.approx(5.96795e9)
    assert len(again["pulse_dn_fast"]) == 14
    assert again["pulse_up_fast"][:2] == pytest.approx([25.4417e-12, 275.7e-18], rel=1e-9, abs=0)


def test_unmeasured_bands_round_trip(tmp_path):
    params = typical()
    params["band_f"] = [[0.0] * 3 if band % 2 else row for band, row in enumerate(params["band_f"])]
    again = loopmodel.read_params(loopmodel.write_params(params, tmp_path / "params.txt"))
    assert again == params
    assert again["band_f"][1] == [0.0] * 3


def test_missing_key_fails_in_python():
    params = typical()
    del params["leak_a"]
    with pytest.raises(loopmodel.ModelError, match="leak_a"):
        loopmodel.params_text(params)


@pytest.mark.parametrize("change, message", [
    ({"icp_up": [1e-6] * 4}, "icp_up has 4 values"),
    ({"pulse_dn": [[30e-12, 160e-18]] * 6}, "pulse_dn has 12 values"),
    ({"r1": "eleven"}, "not a number"),
    ({"c2": float("nan")}, "not finite"),
    ({"rscale": 1.0}, "unknown parameters: rscale"),
    ({"corner": "t t"}, "one word"),
    ({"vpre": 0.46}, "vpre = 0.46 V lies outside the VCTRL window"),
    ({"vpre": 0.0}, "vpre = 0.0 V lies outside the VCTRL window"),
])
def test_bad_parameter_fails_in_python(change, message):
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.params_text(typical(**change))


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^leak_a .*\n", "", text, flags=re.M), "leak_a"),
    (lambda text: text + "leak_a 1e-9\n", "twice"),
    (lambda text: text.replace("icp_dn ", "icp_dn 1e-6 ", 1), "icp_dn has 6"),
    (lambda text: re.sub(r"^pulse_up_fast .*\n", "", text, flags=re.M), "pulse_up_fast"),
    (lambda text: re.sub(r"^(pulse_dn .*) \S+$", r"\1", text, flags=re.M), "pulse_dn has 13"),
    (lambda text: text + "rscale 1\n", "unknown parameter rscale"),
    (lambda text: re.sub(r"^vpre .*\n", "", text, flags=re.M), "vpre"),
    (lambda text: re.sub(r"^vpre .*$", "vpre 0.5", text, flags=re.M), "outside the VCTRL window"),
])
def test_bad_file_fails_to_read(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    path.write_text(edit(TYPICAL.read_text()))
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.read_params(path)


# The model's own reader must stop the simulation on the same faults.
STEP_RUN = ["+band=25", "+vctrl_uv=331266", "+step_fs=10000", "+cycles=4"]


def test_model_reads_a_good_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(loopmodel.params_text(typical()))
    log = loopmodel.run_file("loop_step", path, tmp_path, "good_file", STEP_RUN)
    assert len(loopmodel.response(log, 4)) == 4


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^leak_a .*\n", "", text, flags=re.M), "parameter leak_a missing"),
    (lambda text: re.sub(r"^r1 .*$", "r1 abc", text, flags=re.M), "value 1 of r1"),
    (lambda text: re.sub(r"^(band_f .*) \S+$", r"\1", text, flags=re.M), "value 96 of band_f"),
    (lambda text: re.sub(r"^pulse_dn_fast .*\n", "", text, flags=re.M),
     "parameter pulse_dn_fast missing"),
    (lambda text: re.sub(r"^(pulse_up .*) \S+$", r"\1", text, flags=re.M), "value 14 of pulse_up"),
    (lambda text: text + "rscale 1\n", "unknown parameter rscale"),
    (lambda text: text + "leak_a 1e-9\n", "given twice"),
    (lambda text: re.sub(r"^vpre .*\n", "", text, flags=re.M), "parameter vpre missing"),
    (lambda text: re.sub(r"^(inj_error_s .*) \S+$", r"\1", text, flags=re.M),
     "value 32 of inj_error_s"),
    (lambda text: re.sub(r"^(inj_free_4g_s) (\S+) (\S+)", r"\1 \3 \2", text, flags=re.M),
     "4 GHz injection table does not rise at point 2"),
])
def test_model_stops_on_a_bad_file(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    text = loopmodel.params_text(typical())
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.run_file("loop_step", path, tmp_path, "bad_file", STEP_RUN)


# INJECTION TABLE

MEASURED = [(-20e-12, -21e-12, -6e-12), (10e-12, 5e-12, 2e-12), (0.0, -4e-12, -1e-12)]


def test_injection_table_keeps_the_measured_curve():
    keys = loopmodel.injection_table(MEASURED, 2e-12, "_4g")
    assert sorted(keys) == ["inj_correction_4g_s", "inj_error_4g_s", "inj_free_4g_s"]
    free = np.array(keys["inj_free_4g_s"])
    assert free.size == loopmodel.INJECTION_POINTS and np.all(np.diff(free) > 0)
    # Every point kept, against the zero 2 ps after PREF
    rows = list(zip(free, keys["inj_error_4g_s"], keys["inj_correction_4g_s"]))
    for f, e, c in MEASURED:
        assert (f - 2e-12, e - 2e-12, c) in [pytest.approx(row, abs=1e-18) for row in rows]
    # and the same lines between them
    x = np.linspace(-22e-12, 8e-12, 61)
    measured = sorted(MEASURED)
    np.testing.assert_allclose(np.interp(x, free, keys["inj_correction_4g_s"]),
                               np.interp(x + 2e-12, [p[0] for p in measured],
                                         [p[2] for p in measured]), atol=1e-18)


@pytest.mark.parametrize("points, zero, tag, message", [
    (MEASURED + [(10e-12, 4e-12, 1e-12)], 0.0, "", "two single injections at one"),
    ([(k * 1e-12, k * 1e-12, 0.0) for k in range(33)], 0.0, "", "33 single injections"),
    (MEASURED[:1], 0.0, "", "1 single injections"),
    (MEASURED + [(30e-12, 1e-12)], 0.0, "", "is not"),
    (MEASURED + [30e-12], 0.0, "", "is not"),
    (None, 0.0, "", "not a list"),
    (MEASURED + [(30e-12, "abc", 1e-12)], 0.0, "", "not a number"),
    (MEASURED + [(30e-12, float("nan"), 1e-12)], 0.0, "", "not finite"),
    (MEASURED, float("inf"), "", "not finite"),
    (MEASURED, 0.0, "_5g", "no injection table"),
])
def test_bad_injection_table_fails(points, zero, tag, message):
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.injection_table(points, zero, tag)


def test_falling_injection_table_fails():
    params = typical()
    params["inj_free_s"] = params["inj_free_s"][::-1]
    with pytest.raises(loopmodel.ModelError, match="inj_free_s does not rise"):
        loopmodel.params_text(params)


def test_falling_injection_table_fails_to_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(re.sub(r"^(inj_free_4g_s) (\S+) (\S+)", r"\1 \3 \2", TYPICAL.read_text(),
                           flags=re.M))
    with pytest.raises(loopmodel.ModelError, match="inj_free_4g_s does not rise"):
        loopmodel.read_params(path)


# RUN OUTPUT

def test_figure_and_response_read_a_clean_log():
    log = "settled_s = 3.8e-12\nresponse 1 = -2.9e-11\nresponse 2 = -1.5e-11\ndone\n"
    loopmodel.check_log(log, "clean")
    assert loopmodel.figure(log, "settled_s") == pytest.approx(3.8e-12, rel=1e-9, abs=0)
    assert loopmodel.response(log, 2) == pytest.approx([-2.9e-11, -1.5e-11], rel=1e-9, abs=0)


@pytest.mark.parametrize("log", [
    "ERROR: model/ring_osc.sv:163: ring_osc: injection beyond its reach\ndone\n",
    "FATAL: tb/loop_run.sv:10: stop\ndone\n",
    "VVP ERROR: %cmp/u operand width mismatch\ndone\n",
    "cold_lock_us = 3.2\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.check_log(log, "garbled")


@pytest.mark.parametrize("log", ["", "cold_lock_us = \n", "cold_lock_us = abc\n",
                                 "cold_lock_us = 1\ncold_lock_us = 2\n", "cold_lock_us=3\n",
                                 "cold_lock_us = inf\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.figure(log, "cold_lock_us")


@pytest.mark.parametrize("log", ["response 1 = 1e-12\n",
                                 "response 2 = 1e-12\nresponse 1 = 1e-12\n",
                                 "response 1 = 1e-12\nresponse 2 = x\n",
                                 "response 1 = 1e-12\nresponse 2 = 1e-12\nresponse 3 = 1e-12\n"])
def test_garbled_response_fails(log):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.response(log, 2)


# BAND FOR A TARGET

def test_band_and_vctrl_for_a_target():
    params = typical()
    assert loopmodel.band_for(params, 6e9) == (25, pytest.approx(0.33127, abs=1e-5))
    band, vctrl = loopmodel.band_for(params, 4e9)
    assert band == 14 and vctrl == pytest.approx(0.31575, abs=1e-5)
    with pytest.raises(loopmodel.ModelError, match="no band reaches"):
        loopmodel.band_for(params, 9e9)


# STEP RESPONSE

def test_linear_table_halves_the_error(tmp_path):
    response = loopmodel.step_response(with_curve(linear(0.5, 0.5)), STEP, 8, tmp_path)
    assert len(response) == 8
    # The early edge right after the step is not moved by its own injection
    assert response[0] - response.settled == pytest.approx(-STEP, abs=0.3e-12)
    assert ratios(response)[:3] == pytest.approx([0.5] * 3, abs=0.03)


@pytest.mark.parametrize("late, early", [(0.5, 0.2), (0.2, 0.5)])
def test_late_and_early_corrections_act_on_their_own_side(tmp_path, late, early):
    params = with_curve(linear(late, early))
    delayed = loopmodel.step_response(params, STEP, 6, tmp_path / "delayed")
    advanced = loopmodel.step_response(params, -STEP, 6, tmp_path / "advanced")
    # REF delayed leaves NODE early, REF advanced leaves it late
    assert delayed[0] < delayed.settled < advanced[0]
    # The settled edge lies a picosecond or so early of the zero, so the late side's ratios
    # drift from 1 - late as the error shrinks
    assert ratios(delayed)[:2] == pytest.approx([1 - early] * 2, abs=0.05)
    assert ratios(advanced)[0] == pytest.approx(1 - late, abs=0.05)
    assert advanced[0] - advanced.settled == pytest.approx(STEP, abs=0.3e-12)


def test_correction_is_held_beyond_the_table(tmp_path):
    # Measured to 30 ps either side, so a 40 ps step is corrected as one of 30 ps
    span = np.linspace(-30.0, 30.0, loopmodel.INJECTION_POINTS)
    params = typical(**table(linear(0.5, 0.5), span=span),
                     **table(linear(0.5, 0.5), tag="_4g", span=span), inj_reach_s=80e-12)
    response = loopmodel.step_response(params, 40e-12, 3, tmp_path)
    assert response[1] - response.settled == pytest.approx(-25e-12, abs=0.5e-12)


def test_advance_moves_the_injected_rise_itself(tmp_path):
    # 4 ps in lock, none 17.5 ps or more early of the zero
    params = with_curve(linear(0.5, 0.5), lambda x: -4.0 * np.clip((x + 17.5) / 10.0, 0.0, 1.0))
    response = loopmodel.step_response(params, STEP, 3, tmp_path)
    assert response.settled == pytest.approx(params["inj_zero_s"] - 4e-12, abs=0.5e-12)
    assert response[0] - response.settled == pytest.approx(-STEP + 4e-12, abs=0.3e-12)


@pytest.mark.parametrize("step, moved", [(35e-12, True), (45e-12, False)])
def test_a_rise_before_the_pulse_keeps_its_place(tmp_path, step, moved):
    # The pulse opens a quarter period, 41.7 ps, before the zero
    params = with_curve(linear(0.5, 0.5), lambda x: -4.0 + 0.0 * x, inj_reach_s=80e-12)
    response = loopmodel.step_response(params, step, 2, tmp_path)
    assert response[0] - response.settled == pytest.approx(-step + (0.0 if moved else 4e-12),
                                                           abs=0.3e-12)


def test_each_ratio_takes_its_own_table(tmp_path):
    params = with_curve(linear(0.5, 0.5), correction_4g=linear(0.2, 0.2))
    six = loopmodel.step_response(params, STEP, 4, tmp_path / "six")
    four = loopmodel.step_response(params, STEP, 4, tmp_path / "four", ratio=16)
    assert ratios(six)[:2] == pytest.approx([0.5] * 2, abs=0.03)
    assert ratios(four)[:2] == pytest.approx([0.8] * 2, abs=0.03)


@pytest.mark.parametrize("zero", [4.15e-12, -3.0e-12])
def test_settled_edge_sits_on_the_injectors_zero(tmp_path, zero):
    response = loopmodel.step_response(typical(inj_zero_s=zero), STEP, 2, tmp_path)
    assert response.settled == pytest.approx(zero, abs=0.5e-12)


def test_step_beyond_reach_fails(tmp_path):
    # The ring starts a sixth of a period late, 23.6 ps from the zero, and the first injection
    # moves that rise to 19.4 ps
    params = typical(inj_reach_s=25e-12)
    loopmodel.step_response(params, 20e-12, 4, tmp_path / "inside")
    with pytest.raises(loopmodel.ModelError, match="beyond its reach"):
        loopmodel.step_response(params, 30e-12, 4, tmp_path / "outside")


@pytest.mark.parametrize("step, cycles, ratio", [(0.0, 4, 24), (2e-9, 4, 24), (1e-11, 0, 24),
                                                 (1e-11, 4, 17), (1e-11, 4, 26)])
def test_bad_step_settings_fail(tmp_path, step, cycles, ratio):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.step_response(typical(), step, cycles, tmp_path, ratio=ratio)


# LOCK AND RELOCK WITH THE LOGIC

def test_cold_lock_within_reason(tmp_path):
    # A wide reach keeps this run on the logic's sequence alone
    value = loopmodel.cold_lock_us(typical(inj_reach_s=80e-12), 24, tmp_path)
    assert 1.5 < value < 6.0


def without_bands(params, bands):
    """The parameters with the rows of some bands at 0 Hz, bands not measured."""
    return params | {"band_f": [[0.0] * 3 if band in bands else row
                                for band, row in enumerate(params["band_f"])]}


def test_cold_lock_stops_at_a_band_not_measured(tmp_path):
    # At N = 24 the search counts bands 16 and 24 below 6 GHz, and then band 28
    params = typical(inj_reach_s=80e-12)
    assert 1.5 < loopmodel.cold_lock_us(params, 24, tmp_path / "full") < 6.0
    log = (tmp_path / "full/cold_n24/cold_n24.log").read_text()
    assert "not measured" not in log
    with pytest.raises(loopmodel.BandNotMeasured, match="band 28 not measured") as stop:
        loopmodel.cold_lock_us(without_bands(params, range(28, 32)), 24, tmp_path / "cut")
    assert stop.value.band == 28
    log = (tmp_path / "cut/cold_n24/cold_n24.log").read_text()
    assert log.startswith("band 28 not measured\n")


def test_relock_stops_at_a_band_not_measured(tmp_path):
    params = typical()
    band, _ = loopmodel.band_for(params, 6e9)
    with pytest.raises(loopmodel.BandNotMeasured) as stop:
        loopmodel.relock_cycles(without_bands(params, [band]), 24, tmp_path, band=band)
    assert stop.value.band == band


def test_search_counts_at_vpre(tmp_path):
    # Counted at the top of the window, the bands run faster than at its foot, so the search
    # ends lower
    bands = []
    for vpre in (0.20, 0.45):
        params = typical(inj_reach_s=80e-12, vpre=vpre)
        loopmodel.cold_lock_us(params, 24, tmp_path / f"{vpre}")
        log = (tmp_path / f"{vpre}/cold_n24/cold_n24.log").read_text()
        bands.append(int(loopmodel.figure(log, "band")))
    assert bands[0] > bands[1]


def test_relock_droop_follows_the_leakage(tmp_path, monkeypatch):
    monkeypatch.setattr(loopmodel, "SETTLE_CYCLES", 2500)
    # After 2500 cycles the measured pulse laws leave VCTRL 0.16 mV short of its settled value,
    # which puts the release edge near the 10 ps limit, so the count here rests on ideal pulses.
    # 0.33 mV is 1.1 ps of drift a cycle, well inside the 3.2 ps that the injector's late side
    # holds at most
    params = switched(inj_reach_s=80e-12, leak_a=2.5e-9)
    cycles = loopmodel.relock_cycles(params, 24, tmp_path)
    assert 0 < cycles <= 40
    log = (tmp_path / "relock_n24/relock_n24.log").read_text()
    charge = [params["c1"] * loopmodel.figure(log, f"vc1_{when}_v")
              + params["c2"] * loopmodel.figure(log, f"vctrl_{when}_v")
              for when in ("standby", "release")]
    # 2.5 nA for 10 us on C1 + C2 = 75 pF
    assert (charge[0] - charge[1]) / (params["c1"] + params["c2"]) == pytest.approx(0.333e-3,
                                                                                    rel=0.02)


def test_relock_settings_fail(tmp_path):
    with pytest.raises(loopmodel.ModelError, match="ratio"):
        loopmodel.relock_cycles(typical(), 15, tmp_path)
    with pytest.raises(loopmodel.ModelError, match="shorter"):
        loopmodel.relock_cycles(typical(), 24, tmp_path, standby_s=1e-9)


# PULSE LAW OF THE MODEL'S PUMP
# Single pulses through the model's charge pump alone, each charge against the Python law.
PULSE_BENCH = loopmodel.ROOT / "tests/cases/pumpruns_pulse_law_bench.sv"


def pulse_charges(params, pulses, folder):
    """Charge (C) of each pulse (u or d, FAST, code, bias level, width in s), and the faults."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise loopmodel.ModelError("Icarus Verilog (iverilog, vvp) is not installed")
    image = folder / "pulse_law.vvp"
    log, status, _ = spice.timed_run(["iverilog", "-g2012", "-o", str(image),
                                      "model/charge_pump.sv", str(PULSE_BENCH)], loopmodel.ROOT)
    assert status == 0, log
    values = [*params["icp_up"], *params["icp_dn"], params["fast_gain"],
              *(value for key in LAWS for value in params[key])]
    lines = [" ".join(repr(float(value)) for value in values)]
    lines += [f"{state} {fast} {code} {level!r} {width * 1e12!r}"
              for state, fast, code, level, width in pulses]
    (folder / "pulses.txt").write_text("\n".join(lines) + "\n")
    log, status, _ = spice.timed_run(["vvp", "-n", str(image), "+pulses=pulses.txt"], folder)
    assert status == 0 and re.search(r"^done$", log, re.M), log
    charges = [float(value) for value in re.findall(r"^charge = (\S+)$", log, re.M)]
    assert len(charges) == len(pulses), log
    return charges, int(re.search(r"^faults = (\d+)$", log, re.M).group(1))


def test_model_pump_follows_the_measured_law(tmp_path):
    params = typical()
    pulses = [("u", 0, 4, 1.0, width) for width in (12e-12, 25.4886e-12, 30e-12, 75e-12, 300e-12)]
    pulses += [("d", 1, 4, 1.0, 27.43e-12), ("u", 1, 4, 1.0, 73.89e-12),
               ("d", 0, 4, 1.0, 52.6e-12)]
    charges, faults = pulse_charges(params, pulses, tmp_path)
    assert faults == 0
    for (state, fast, _, _, width), charge in zip(pulses, charges):
        key = ("pulse_up" if state == "u" else "pulse_dn") + ("_fast" if fast else "")
        sign = 1 if state == "u" else -1
        # The bench's delays fall on its 1 fs grid
        width = round(width * 1e15) * 1e-15
        assert charge == pytest.approx(sign * law(params, key).charge(width), rel=1e-6, abs=0)
    # A 30 ps UP pulse at FAST low carries twice I*w, and a 300 ps one 7% more than I*w
    assert charges[2] / (params["icp_up"][4] * 30e-12) == pytest.approx(2.09, abs=0.01)
    assert charges[4] / (params["icp_up"][4] * 300e-12) == pytest.approx(1.047, abs=0.005)


def test_model_pump_scales_the_law_with_the_current(tmp_path):
    params = typical()
    pulses = [("u", 1, 4, 1.0, 60e-12), ("u", 1, 4, 0.5, 60e-12), ("u", 1, 0, 1.0, 60e-12),
              ("d", 0, 4, 1.0, 60e-12), ("d", 0, 4, 2.0, 60e-12)]
    charges, faults = pulse_charges(params, pulses, tmp_path)
    assert faults == 0
    assert charges[1] == pytest.approx(charges[0] / 2, rel=1e-9, abs=0)
    assert charges[2] == pytest.approx(charges[0] * params["icp_up"][0] / params["icp_up"][4],
                                       rel=1e-9, abs=0)
    assert charges[4] == pytest.approx(2 * charges[3], rel=1e-9, abs=0)
    assert charges[3] < 0 < charges[0]


def test_model_pump_keeps_up_and_down_laws_apart(tmp_path):
    params = typical()
    # UP takes twice its law, so only UP pulses may move
    params["pulse_up"] = [value * (2 if index % 2 else 1)
                          for index, value in enumerate(params["pulse_up"])]
    pulses = [("u", 0, 4, 1.0, 40e-12), ("d", 0, 4, 1.0, 40e-12), ("u", 1, 4, 1.0, 40e-12)]
    charges, faults = pulse_charges(params, pulses, tmp_path)
    original, _ = pulse_charges(typical(), pulses, tmp_path)
    assert faults == 0
    assert charges[0] == pytest.approx(2 * original[0], rel=1e-9, abs=0)
    assert charges[1:] == pytest.approx(original[1:], rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    lambda values: [values[2], values[3], values[0], values[1], *values[4:]],
    lambda values: [values[0], values[3], values[2], values[1], *values[4:]],
    lambda values: [0.0, *values[1:]],
])
def test_model_pump_counts_a_garbled_law_as_a_fault(tmp_path, change):
    params = typical()
    params["pulse_dn_fast"] = change(params["pulse_dn_fast"])
    charges, faults = pulse_charges(params, [("u", 0, 4, 1.0, 40e-12)], tmp_path)
    assert faults > 0


def test_relock_on_an_overridden_band_skips_the_search(tmp_path):
    # The ring runs on band 16 only until the override lands
    params = loopmodel.read_params(TYPICAL)
    band, _ = loopmodel.band_for(params, 6e9)
    both = without_bands(params, set(range(loopmodel.BANDS)) - {band, 16})
    cycles = loopmodel.relock_cycles(both, 24, tmp_path, band=band)
    log = (tmp_path / "relock_n24" / "relock_n24.log").read_text()
    assert f"band = {band}\n" in log
    assert 0 < cycles <= 16
