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
    params = model.parameters(corner, 0.311, typical["band_f"], {24: six, 16: four}, currents,
                              laws, {"leak_a": 0.5e-9}, 3.1e-9)
    assert sorted(params) == sorted(loopmodel.KEYS)
    assert loopmodel.params_text(params).startswith("corner tt\n")
    assert params["icp_up"] == [currents["up"][code][model.MIDDLE] for code in codes]
    assert params["icp_dn"][4] == pytest.approx(2.5e-6, rel=1e-12)
    assert (params["beta_late"], params["beta_late_4g"]) == (0.28, 0.26)
    assert (params["inj_zero_s"], params["inj_zero_4g_s"]) == (4.1e-12, -3.6e-12)
    assert (params["leak_a"], params["bias_restart_s"]) == (0.5e-9, 3.1e-9)
    assert params["vpre"] == 0.311


# BANDS MEASURED AS THE MODEL ASKS

def test_table_rows_leave_unmeasured_bands_at_zero():
    rows = model.table_rows({3: [4.0e9, 4.3e9, 4.6e9]})
    assert len(rows) == loopmodel.BANDS
    assert rows[3] == [4.0e9, 4.3e9, 4.6e9]
    assert rows[2] == rows[31] == [0.0, 0.0, 0.0]


def test_each_asked_band_is_measured_once(monkeypatch):
    measured = []

    def measure(corner, table, band):
        measured.append(band)
        return [1e9 * band, 1.1e9 * band, 1.2e9 * band]
    monkeypatch.setattr(model, "measure_band", measure)
    asks = iter([16, 8, 4])
    params = {}

    def run():
        band = next(asks, None)
        if band is not None:
            raise loopmodel.BandNotMeasured(band, "cold_n16")
        return sum(1 for row in params["band_f"] if row[0] > 0)
    table = {25: [5.9e9, 6.2e9, 6.5e9]}
    assert model.on_measured_bands(None, params, table, run) == 4
    assert measured == [16, 8, 4]
    assert sorted(table) == [4, 8, 16, 25]


def test_a_band_asked_again_fails(monkeypatch):
    monkeypatch.setattr(model, "measure_band", lambda corner, table, band: [1.0, 2.0, 3.0])

    def run():
        raise loopmodel.BandNotMeasured(7, "cold_n16")
    with pytest.raises(loopmodel.BandNotMeasured):
        model.on_measured_bands(None, {}, {7: [1.0, 2.0, 3.0]}, run)


@pytest.mark.parametrize("table, expected", [
    ({2: [3.0e9, 3.2e9, 3.4e9], 9: [5.0e9, 5.3e9, 5.6e9]}, [3.0e9, 3.2e9, 3.4e9]),
    ({9: [5.0e9, 5.3e9, 5.6e9], 2: [3.0e9, 3.2e9, 3.4e9]}, [3.0e9, 3.2e9, 3.4e9]),
    ({9: [5.0e9, 5.3e9, 5.6e9]}, [2.5e9, 2.65e9, 2.8e9]),
    ({9: [2.0e9, 2.4e9, 3.6e9]}, [1.5e9, 1.5e9, 1.8e9]),
])
def test_band_runs_are_cut_from_the_nearest_band_below(monkeypatch, table, expected):
    cut = []
    monkeypatch.setattr(model.ringruns, "band_run",
                        lambda corner, band, levels, estimates, name=None:
                        cut.append(list(estimates)) or [4e9, 4.2e9, 4.4e9])
    model.measure_band(None, table, 5)
    assert cut == [pytest.approx(expected)]


LOCK_LOG = "searched_band = 0\nratio = 16\ncold_lock_us = 3.5\nband = 0\nvctrl_v = 0.242000\ndone\n"


def test_lock_point_from_the_log(capsys):
    model.show_lock_point(LOCK_LOG, 16)
    printed = capsys.readouterr().out
    assert "search_band_n16 = 0" in printed
    assert "lock_vctrl_n16 = 0.242" in printed


def test_failed_search_prints_no_band(capsys):
    model.show_lock_point("search_failed\n", 16)
    printed = capsys.readouterr().out
    assert "search_band_n16 = -1" in printed
    assert "lock_vctrl" not in printed
