import math
import os
import sys
from pathlib import Path

import numpy as np

from girth import measure

# PERIOD SPREAD
# Positions are counted from the first NODE rise after each REF rise, so a kick at either REF
# edge lands on the same position in every cycle. The first REF rise follows the supply ramp
# closely and its cycle is left out.
POSITIONS = 24
SKIP = 1
LEAST = 3
DATA = "spread.txt"


def position_periods(node_rises, ref_rises, positions=POSITIONS, skip=SKIP, least=LEAST):
    """Mean NODE period (s) at each position of a reference cycle."""
    return measure.position_periods(node_rises, ref_rises, positions, least, skip)


def spread_from_waves(time, node, ref, supply):
    """Mean period at each position (s) and their spread, largest minus smallest (s)."""
    periods = position_periods(measure.crossings(time, node, supply / 2, "rise"),
                               measure.crossings(time, ref, supply / 2, "rise"))
    return periods, float(periods.max() - periods.min())


def main(folder=None, supply=None):
    try:
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
        supply = float(supply if supply is not None else os.environ["SIGNOFF_VDD"])
        waves = measure.read_wrdata(folder / DATA, ["v(node)", "v(ref)"])
        periods, spread = spread_from_waves(waves["time"], waves["v(node)"], waves["v(ref)"],
                                            supply)
    except (KeyError, ValueError) as problem:
        print(f"ring bench, period spread: {problem}")
        return 1
    if not math.isfinite(spread):
        print("ring bench, period spread: the spread is not finite")
        return 1
    print("period_inj_low_ps: " + " ".join(f"{period * 1e12:.2f}" for period in periods))
    print(f"period_spread_inj_low_ps = {spread * 1e12:.4g}")
    print(f"period_shortest_position = {int(np.argmin(periods))}")
    print(f"period_longest_position = {int(np.argmax(periods))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
