from pathlib import Path

import numpy as np
import pytest

from girth import standby
from girth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SUPPLY = 0.735
TREF = 4e-9


def crowded_time(stop=0.4e-6):
    """Time points that crowd around every reference edge, as a transient's do."""
    even = np.linspace(0, stop, 4001)
    edges = np.arange(TREF / 2, stop, TREF / 2)
    dense = (edges[:, None] + np.linspace(0, 0.1e-9, 50)[None, :]).ravel()
    return np.unique(np.concatenate([even, dense[dense < stop]]))


# SLOPE

def test_slope_of_a_ramp():
    time = crowded_time()
    assert standby.slope(time, 0.45 - 14.0 * time, 0.3e-6, 0.4e-6) == pytest.approx(-14.0, rel=1e-6)


def test_slope_is_not_pulled_by_crowded_points():
    time = crowded_time()
    # a ripple that is high just after each reference edge, where the points crowd
    ripple = 2e-6 * (np.mod(time, TREF / 2) < 0.1e-9)
    value = 0.45 - 14.0 * time + ripple
    assert standby.slope(time, value, 0.3e-6, 0.4e-6) == pytest.approx(-14.0, rel=0.02)


def test_slope_window_outside_the_data_fails():
    time = crowded_time(0.35e-6)
    with pytest.raises(MeasureError):
        standby.slope(time, 0.45 - 14.0 * time, 0.3e-6, 0.4e-6)
    with pytest.raises(MeasureError):
        standby.slope(time, 0.45 - 14.0 * time, 0.3e-6, 0.3e-6)


# DROOP

@pytest.mark.parametrize("slopes", [[-8.0, -14.0], [-14.0, -8.0]])
def test_droop_takes_the_steeper_slope(slopes):
    assert standby.droop_mv(slopes) == pytest.approx(0.14)


def test_droop_counts_a_rise_too():
    assert standby.droop_mv([25.0, -14.0]) == pytest.approx(0.25)


@pytest.mark.parametrize("slopes", [[], [float("nan"), -14.0]])
def test_droop_needs_finite_slopes(slopes):
    with pytest.raises(MeasureError):
        standby.droop_mv(slopes)


# WHOLE POST SCRIPT

def write_waves(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def standby_columns(time, vctrl_slope=-9.0, c1_slope=-14.0):
    return {
        "v(vdd)": np.full(time.size, SUPPLY),
        "i(vcore)": np.where(np.mod(time, TREF) < 0.1e-9, -20e-6, -6.8e-6),
        "v(xcore.vctrl)": 0.45 + vctrl_slope * time,
        "v(xcore.xfilter.zero)": 0.45 + c1_slope * time,
        "v(xcore.vpre)": np.full(time.size, 0.1965),
        "v(xcore.cpout)": 0.28 + 0.25 * time / time[-1],
        "hold_leak": np.full(time.size, 0.62e-9),
        "preset_vctrl_leak": np.full(time.size, 0.107e-9),
        "preset_c1_leak": np.full(time.size, 0.112e-9),
    }


def test_main_prints_figures(tmp_path, capsys):
    time = np.linspace(0, 0.4e-6, 40001)
    write_waves(tmp_path / standby.DATA, time, standby_columns(time))
    assert standby.main(tmp_path) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    current = 6.8e-6 + 13.2e-6 * 0.1e-9 / TREF
    assert figures["standby_mw"] == pytest.approx(SUPPLY * current * 1e3, rel=2e-3)
    assert figures["vctrl_slope_v_per_s"] == pytest.approx(-9.0, rel=1e-4)
    assert figures["c1_slope_v_per_s"] == pytest.approx(-14.0, rel=1e-4)
    assert figures["droop_mv_10us"] == pytest.approx(0.14, rel=1e-4)
    assert figures["vpre_v"] == pytest.approx(0.1965)
    assert figures["cpout_v"] == pytest.approx(0.28 + 0.25 * 0.875, rel=1e-4)
    assert figures["hold_leak_na"] == pytest.approx(0.62)
    assert figures["preset_vctrl_leak_na"] == pytest.approx(0.107)
    assert figures["preset_c1_leak_na"] == pytest.approx(0.112)


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert standby.main(tmp_path) == 1
    assert "no such file" in capsys.readouterr().out


def test_main_fails_on_garbled_file(tmp_path):
    (tmp_path / standby.DATA).write_text((CASES / "wrdata_garbled.txt").read_text())
    assert standby.main(tmp_path) == 1


def test_main_fails_on_missing_column(tmp_path):
    time = np.linspace(0, 0.4e-6, 401)
    columns = standby_columns(time)
    del columns["preset_c1_leak"]
    write_waves(tmp_path / standby.DATA, time, columns)
    assert standby.main(tmp_path) == 1


def test_main_fails_on_short_run(tmp_path):
    time = np.linspace(0, 0.05e-6, 401)
    write_waves(tmp_path / standby.DATA, time, standby_columns(time))
    assert standby.main(tmp_path) == 1
