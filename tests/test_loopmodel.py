import re

import pytest

from girth import loopmodel

TYPICAL = loopmodel.ROOT / "tests/cases/model_tt.txt"
STEP = 20e-12


def typical(**changes):
    params = loopmodel.read_params(TYPICAL)
    params.update(changes)
    return params


def with_beta(late, early):
    return typical(beta_late=late, beta_early=early, beta_late_4g=late, beta_early_4g=early)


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


def test_missing_key_fails_in_python():
    params = typical()
    del params["leak_a"]
    with pytest.raises(loopmodel.ModelError, match="leak_a"):
        loopmodel.params_text(params)


@pytest.mark.parametrize("change, message", [
    ({"icp_up": [1e-6] * 4}, "icp_up has 4 values"),
    ({"r1": "eleven"}, "not a number"),
    ({"c2": float("nan")}, "not finite"),
    ({"rscale": 1.0}, "unknown parameters: rscale"),
    ({"corner": "t t"}, "one word"),
])
def test_bad_parameter_fails_in_python(change, message):
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.params_text(typical(**change))


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^leak_a .*\n", "", text, flags=re.M), "leak_a"),
    (lambda text: text + "leak_a 1e-9\n", "twice"),
    (lambda text: text.replace("icp_dn ", "icp_dn 1e-6 ", 1), "icp_dn has 6"),
    (lambda text: text + "rscale 1\n", "unknown parameter rscale"),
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
    (lambda text: text + "rscale 1\n", "unknown parameter rscale"),
    (lambda text: text + "leak_a 1e-9\n", "given twice"),
])
def test_model_stops_on_a_bad_file(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    text = loopmodel.params_text(typical())
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.run_file("loop_step", path, tmp_path, "bad_file", STEP_RUN)


# RUN OUTPUT

def test_figure_and_response_read_a_clean_log():
    log = "settled_s = 3.8e-12\nresponse 1 = -2.9e-11\nresponse 2 = -1.5e-11\ndone\n"
    loopmodel.check_log(log, "clean")
    assert loopmodel.figure(log, "settled_s") == pytest.approx(3.8e-12)
    assert loopmodel.response(log, 2) == pytest.approx([-2.9e-11, -1.5e-11])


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

def test_beta_half_halves_the_error(tmp_path):
    response = loopmodel.step_response(with_beta(0.5, 0.5), STEP, 8, tmp_path)
    assert len(response) == 8
    # The early edge right after the step has passed before the injection
    assert response[0] - response.settled == pytest.approx(-STEP, abs=0.3e-12)
    assert ratios(response)[:3] == pytest.approx([0.5] * 3, abs=0.03)


@pytest.mark.parametrize("late, early", [(0.5, 0.2), (0.2, 0.5)])
def test_late_and_early_beta_act_on_their_own_side(tmp_path, late, early):
    params = with_beta(late, early)
    delayed = loopmodel.step_response(params, STEP, 6, tmp_path / "delayed")
    advanced = loopmodel.step_response(params, -STEP, 6, tmp_path / "advanced")
    # REF delayed leaves NODE early, REF advanced leaves it late
    assert delayed[0] < delayed.settled < advanced[0]
    # The settled edge lies a fraction of a picosecond early of the zero, so the late side's
    # ratios drift from 1 - beta as the error shrinks
    assert ratios(delayed)[:2] == pytest.approx([1 - early] * 2, abs=0.05)
    assert ratios(advanced)[:2] == pytest.approx([1 - late] * 2, abs=0.05)
    # A late edge is pulled in at its own injection
    assert advanced[0] - advanced.settled == pytest.approx(STEP * (1 - late), abs=0.5e-12)


@pytest.mark.parametrize("zero", [4.15e-12, -3.0e-12])
def test_settled_edge_sits_on_the_injectors_zero(tmp_path, zero):
    response = loopmodel.step_response(typical(inj_zero_s=zero), STEP, 2, tmp_path)
    assert response.settled == pytest.approx(zero, abs=0.5e-12)


def test_step_beyond_reach_fails(tmp_path):
    # The ring starts a sixth of a period late, 23.6 ps from the zero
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


def test_relock_droop_follows_the_leakage(tmp_path, monkeypatch):
    monkeypatch.setattr(loopmodel, "SETTLE_CYCLES", 2500)
    params = typical(inj_reach_s=80e-12, leak_a=7.5e-9)
    cycles = loopmodel.relock_cycles(params, 24, tmp_path)
    assert 0 < cycles <= 40
    log = (tmp_path / "relock_n24/relock_n24.log").read_text()
    charge = [params["c1"] * loopmodel.figure(log, f"vc1_{when}_v")
              + params["c2"] * loopmodel.figure(log, f"vctrl_{when}_v")
              for when in ("standby", "release")]
    # 7.5 nA for 10 us on C1 + C2 = 75 pF
    assert (charge[0] - charge[1]) / (params["c1"] + params["c2"]) == pytest.approx(1.0e-3, rel=0.02)


def test_relock_settings_fail(tmp_path):
    with pytest.raises(loopmodel.ModelError, match="ratio"):
        loopmodel.relock_cycles(typical(), 15, tmp_path)
    with pytest.raises(loopmodel.ModelError, match="shorter"):
        loopmodel.relock_cycles(typical(), 24, tmp_path, standby_s=1e-9)
