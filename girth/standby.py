import math
import os
import sys
from pathlib import Path

import numpy as np

from girth import measure

# STANDBY WINDOW
# VCTRL settles through R1 and C2 for about 0.3 us after the start, so the draw, the droop and
# the leakage are taken over the last 0.1 us of the run, which holds 25 whole reference cycles.
WINDOW = 0.1e-6
STANDBY = 10e-6
POINTS = 1001
DATA = "standby.txt"
LEAKS = ("hold_leak", "preset_vctrl_leak", "preset_c1_leak")


def slope(time, value, start, stop, points=POINTS):
    """Least-squares slope (V/s) of value over [start, stop], on an even grid.

    The samples are taken on an even grid first, because the time steps crowd around the
    reference edges and would otherwise weight the fit towards them.
    """
    time, value = measure._pair(time, value)
    if not stop > start:
        raise measure.MeasureError(f"empty window: {start:.6e} to {stop:.6e} s")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(
            f"window {start:.6e} to {stop:.6e} s is outside the data "
            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    grid = np.linspace(start, stop, points)
    return float(np.polyfit(grid - start, np.interp(grid, time, value), 1)[0])


def droop_mv(slopes, standby=STANDBY):
    """Droop (mV) over the standby time at the steeper of the filter node slopes (V/s)."""
    slopes = [float(value) for value in slopes]
    if not slopes or not all(math.isfinite(value) for value in slopes):
        raise measure.MeasureError(f"slopes must be finite numbers, got {slopes!r}")
    return max(abs(value) for value in slopes) * standby * 1e3


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    time, value = measure._pair(time, value)
    grid = np.linspace(start, stop, POINTS)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise measure.MeasureError(f"window {start:.6e} to {stop:.6e} s is outside the data")
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def figures(waves, window=WINDOW):
    time = waves["time"]
    stop = float(time[-1])
    start = stop - window
    supply = window_mean(time, waves["v(vdd)"], start, stop)
    power = measure.average_power(time, waves["i(vcore)"], supply, start, stop)
    vctrl_slope = slope(time, waves["v(xcore.vctrl)"], start, stop)
    c1_slope = slope(time, waves["v(xcore.xfilter.zero)"], start, stop)
    result = {
        "standby_mw": power * 1e3,
        "vctrl_slope_v_per_s": vctrl_slope,
        "c1_slope_v_per_s": c1_slope,
        "droop_mv_10us": droop_mv([vctrl_slope, c1_slope]),
        "vpre_v": window_mean(time, waves["v(xcore.vpre)"], start, stop),
        "cpout_v": window_mean(time, waves["v(xcore.cpout)"], start, stop),
    }
    for name in LEAKS:
        result[f"{name}_na"] = window_mean(time, waves[name], start, stop) * 1e9
    return result


def main(folder=None):
    names = ["v(vdd)", "i(vcore)", "v(xcore.vctrl)", "v(xcore.xfilter.zero)", "v(xcore.vpre)",
             "v(xcore.cpout)", *LEAKS]
    try:
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
        result = figures(measure.read_wrdata(folder / DATA, names))
    except (KeyError, ValueError) as problem:
        print(f"standby bench: {problem}")
        return 1
    if not all(math.isfinite(value) for value in result.values()):
        print("standby bench: a figure is not finite")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
