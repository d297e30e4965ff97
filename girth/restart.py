import math
import os
import sys
from pathlib import Path

import numpy as np

from girth import measure

# RESTART TIMING
# The ring frequency is checked three reference cycles after PD falls and compared with the
# frequency it settles to, fitted to every NODE rise from the check to the end of the run, which
# leaves at least SPAN of rises. Fits over 3 ns stretches from 7 to 26 ns after the fall stay
# within 0.003% of a fit over 12 to 26 ns at every corner, and the fit over 12 to 16 ns within
# 0.001%, so the run ends 16 ns after the fall.
CHECK = 12e-9
FINAL = 12e-9
SPAN = 3e-9
PERIODS = 4
SETTLE = 5e-9
MARGIN = 0.5e-9
DATA = "restart.txt"


def release_time(time, pd, supply):
    """Time (s) of the one falling PD edge, at half the supply."""
    falls = measure.crossings(time, pd, supply / 2, "fall")
    rises = measure.crossings(time, pd, supply / 2, "rise")
    if falls.size != 1:
        raise measure.MeasureError(f"PD falls {falls.size} times, exactly once expected")
    if np.any(rises > falls[0]):
        raise measure.MeasureError("PD rises again after it falls")
    return float(falls[0])


def restart_error_pct(time, node, supply, release, check=CHECK, final=FINAL, periods=PERIODS,
                      span=SPAN):
    """Signed frequency error (%) of the ring check after release, against its settled frequency.

    The error is taken over the last whole periods that end at or before release + check, so
    a ring that is still settling is never judged on the later, better cycles.
    """
    edges = measure.crossings(time, node, supply / 2, "rise")
    early = edges[(edges > release) & (edges <= release + check)]
    if early.size < periods + 1:
        raise measure.MeasureError(
            f"{early.size} NODE rises between PD falling and {check:.3e} s later, "
            f"at least {periods + 1} needed")
    early = early[-(periods + 1):]
    late = edges[edges >= release + final]
    if late.size < 2 or late[-1] - late[0] < span:
        raise measure.MeasureError(
            f"NODE rises from {final:.3e} s after PD falls span less than {span:.3e} s")
    early_frequency = periods / (early[-1] - early[0])
    final_frequency = settled_frequency(late)
    return 100.0 * (early_frequency / final_frequency - 1.0), final_frequency


def settled_frequency(edges):
    """Frequency (Hz) of a least-squares line through the rise times against their count.

    Unlike the span from the first rise to the last, the fit is not thrown by the interpolation
    error of the two end rises on the fixed step grid.
    """
    period = np.polyfit(np.arange(edges.size, dtype=float), edges, 1)[0]
    if not period > 0:
        raise measure.MeasureError(f"NODE rises give a period of {period:.3e} s")
    return 1.0 / period


def power_down_draw(time, current, supply, release, settle=SETTLE, margin=MARGIN):
    """Mean power (W) from the bias supply while PD is high, after the supply has settled."""
    if not release - margin > settle:
        raise measure.MeasureError(
            f"PD falls at {release:.3e} s, before the draw window from {settle:.3e} s can close")
    return measure.average_power(time, current, supply, settle, release - margin)


def main(folder=None, supply=None):
    try:
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
        supply = float(supply if supply is not None else os.environ["SIGNOFF_VDD"])
        waves = measure.read_wrdata(folder / DATA, ["v(node)", "v(pd)", "i(vbias)"])
        time = waves["time"]
        release = release_time(time, waves["v(pd)"], supply)
        error, final = restart_error_pct(time, waves["v(node)"], supply, release)
        draw = power_down_draw(time, waves["i(vbias)"], supply, release)
    except (KeyError, ValueError) as problem:
        print(f"restart bench: {problem}")
        return 1
    if not all(math.isfinite(value) for value in (error, final, draw)):
        print("restart bench: a figure is not finite")
        return 1
    print(f"restart_shift_pct = {error:.6g}")
    print(f"restart_error_pct = {abs(error):.6g}")
    print(f"restart_f_ghz = {final / 1e9:.5f}")
    print(f"bias_pd_uw = {draw * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
