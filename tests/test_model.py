from pathlib import Path
from types import SimpleNamespace

import pytest

from girth import loopmodel, model, pumpruns

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("folder, extra", [("tt", False), ("ss", False), ("tt_temp_-40", True),
                                           ("ss_temp_125", True)])
def test_extra_temperature_runs_are_told_by_their_folder(folder, extra):
    corner = SimpleNamespace(name=folder.split("_")[0], folder=Path("/runs") / folder)
    assert model.extra_temperature(corner) is extra


def test_a_loop_that_does_not_lock_gives_the_bound(capsys):
    def fails():
        raise loopmodel.ModelError("cold_n20: FATAL: loop_run: the output was not held within "
                                   "10 ps of its ideal edge in 5000 cycles")
    assert model.bounded(fails, 20.0, "cold lock at N = 20") == 20.0
    assert "figure set to the run's limit 20" in capsys.readouterr().out


@pytest.mark.parametrize("message", ["girth_loop: parameter leak_a missing from p.txt",
                                     "cold_n20: the bench did not reach its end"])
def test_a_model_that_cannot_run_still_fails(message):
    def fails():
        raise loopmodel.ModelError(message)
    with pytest.raises(loopmodel.ModelError):
        model.bounded(fails, 20.0, "cold lock")


def test_bounded_passes_a_figure_through():
    assert model.bounded(lambda: 3.25, 20.0, "cold lock") == 3.25


def test_parameters_fill_every_model_key(monkeypatch):
    monkeypatch.setattr(pumpruns, "corner_filter", lambda corner: (11e3, 70e-12, 5e-12))
    typical = loopmodel.read_params(CASES / "model_tt.txt")
    corner = SimpleNamespace(name="tt", temp=25.0, vdd=0.7)
    curve = [(-30e-12, -31e-12, -4e-12), (5e-12, 4e-12, 0.5e-12), (40e-12, 38e-12, 2e-12)]
    six = {"beta_late": 0.28, "beta_early": 0.44, "inj_reach_s": 44e-12, "inj_zero_s": 4.1e-12,
           "curve": curve}
    four = six | {"beta_late": 0.26, "beta_early": 0.33, "inj_zero_s": -3.6e-12}
    codes = pumpruns.CODES
    currents = {"up": {code: {model.MIDDLE: (1.8 + 0.2 * code) * 1e-6} for code in codes},
                "down": {code: {model.MIDDLE: (1.7 + 0.2 * code) * 1e-6} for code in codes},
                "fast_gain": 3.6}
    laws = {name: SimpleNamespace(widths=[30e-12 + 25e-12 * k for k in range(7)],
                                  charges=[2.6e-6 * (30e-12 + 25e-12 * k) for k in range(7)])
            for name in pumpruns.LAW_KEYS}
    params = model.parameters(corner, typical["band_f"], {24: six, 16: four}, currents, laws,
                              {"leak_a": 0.5e-9}, 3.1e-9)
    assert sorted(params) == sorted(loopmodel.KEYS)
    assert loopmodel.params_text(params).startswith("corner tt\n")
    assert params["icp_up"] == [currents["up"][code][model.MIDDLE] for code in codes]
    assert params["icp_dn"][4] == pytest.approx(2.5e-6, rel=1e-12)
    assert (params["beta_late"], params["beta_late_4g"]) == (0.28, 0.26)
    assert (params["inj_zero_s"], params["inj_zero_4g_s"]) == (4.1e-12, -3.6e-12)
    assert (params["leak_a"], params["bias_restart_s"]) == (0.5e-9, 3.1e-9)
