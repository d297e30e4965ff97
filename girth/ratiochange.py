import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from girth import measure, spice

# RATIO CHANGE TO N = 24
# Each case starts at N = 16 or 18, and NSEL moves to code 4 with no divider reset, shift counter
# states after the windowed NODE rise. The counter is given SETTLE ring periods, and then every
# WIN and DIVCLK period inside the rest of the run must be exactly TARGET NODE periods.
TARGET = 24
SETTLE = 12
JUDGED = 2.5
LANDING = (50e-12, 150e-12)
CASES = [(16, 0), (18, 0)]
FREQUENCY = {16: 4.0e9, 18: 4.5e9}
COLUMNS = ["v(node)", "v(win)", "v(divclk)", "v(nsel2)"]


def data_name(ratio, shift):
    return f"ratio_change_n{ratio}_s{shift}.txt"


def change_time(time, nsel, supply):
    """Time (s) of the one NSEL2 rise, at half the supply."""
    rises = measure.crossings(time, nsel, supply / 2, "rise")
    falls = measure.crossings(time, nsel, supply / 2, "fall")
    if rises.size != 1 or falls.size != 0:
        raise measure.MeasureError(
            f"NSEL2 rises {rises.size} and falls {falls.size} times, one rise expected")
    return float(rises[0])


def windowed_rises(rises, time, win, supply):
    """The NODE rise times (s) at which WIN is high."""
    return rises[np.interp(rises, time, win) > supply / 2]


def periods_off(edges, start, stop, period, ratio=TARGET):
    """Periods between edges inside [start, stop] that are not ratio NODE periods long, with
    every edge missing from the count that the span must hold added."""
    inside = edges[(edges >= start) & (edges <= stop)]
    lengths = np.diff(inside) / period
    off = int(np.sum(np.abs(lengths - ratio) > 0.25))
    expected = math.floor((stop - start) / (ratio * period))
    return off + max(0, expected - inside.size)


def case_figures(waves, supply, shift):
    """Periods off N = 24 and the NSEL landing (s) after the windowed rise, for one case."""
    time = waves["time"]
    node = waves["v(node)"]
    rises = measure.crossings(time, node, supply / 2, "rise")
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} NODE rises in the run")
    period = float(np.median(np.diff(rises)))
    change = change_time(time, waves["v(nsel2)"], supply)
    windows = windowed_rises(rises, time, waves["v(win)"], supply)
    before = windows[windows < change]
    if before.size == 0:
        raise measure.MeasureError("no windowed NODE rise before NSEL moves")
    landing = change - before[-1] - 2 * shift * period
    if not LANDING[0] <= landing <= LANDING[1]:
        raise measure.MeasureError(
            f"NSEL moves {landing * 1e12:.1f} ps into counter state {shift} after the windowed "
            f"rise, outside {LANDING[0] * 1e12:.0f} to {LANDING[1] * 1e12:.0f} ps")
    start = change + SETTLE * period
    stop = rises[-1]
    if stop - start < JUDGED * TARGET * period * 0.99:
        raise measure.MeasureError(
            f"the run ends {(stop - start) / period:.1f} periods after the settling time, "
            f"{JUDGED * TARGET:.0f} needed")
    win_rises = measure.crossings(time, waves["v(win)"], supply / 2, "rise")
    divclk_rises = measure.crossings(time, waves["v(divclk)"], supply / 2, "rise")
    off = (periods_off(win_rises, start, stop, period)
           + periods_off(divclk_rises, start, stop, period))
    return off, change - before[-1]


def measure_cases(folder, supply, cases):
    """Figures of every case, by (ratio, shift)."""
    results = {}
    for ratio, shift in cases:
        waves = measure.read_wrdata(Path(folder) / data_name(ratio, shift), COLUMNS)
        results[(ratio, shift)] = case_figures(waves, supply, shift)
    return results


# SWEEP OF EVERY COUNTER STATE
# Reruns the deck of an earlier sign-off run of this bench with NSEL moving in every counter
# state after the windowed rise, one ngspice run per case.
def every_state():
    return [(ratio, shift) for ratio in (16, 18) for shift in range(ratio // 2)]


def case_deck(run_deck, cells, ratio, shift):
    """The run's deck with its case lines set to one case."""
    text = run_deck.replace(".include cells.spice", f".include {cells}")
    # ngspice cannot index a vector of one value, so each list holds the case twice and the
    # loop runs once.
    lines = {
        r"compose case_ratio values .*": f"compose case_ratio values {ratio} {ratio}",
        r"compose case_freq values .*": f"compose case_freq values {FREQUENCY[ratio]:g} "
                                        f"{FREQUENCY[ratio]:g}",
        r"compose case_shift values .*": f"compose case_shift values {shift} {shift}",
        r"let cases = length\(case_ratio\)": "let cases = 1",
    }
    for pattern, line in lines.items():
        text, count = re.subn(rf"^{pattern}$", line, text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"the deck has {count} lines '{pattern}', one expected")
    if f".include {cells}" not in text:
        raise spice.SimulationError("the deck does not include cells.spice")
    return text.replace("quit 0\n.endc", 'echo "DONE"\nquit 0\n.endc')


def sweep(run, folder, supply, workers):
    run = Path(run)
    deck = (run / "run.sp").read_text()
    cells = (run / "cells.spice").resolve()
    cases = every_state()

    def one(case):
        ratio, shift = case
        name = f"n{ratio}_s{shift}"
        place, _ = spice.run_deck(folder, name, case_deck(deck, cells, ratio, shift))
        return measure_cases(place, supply, [case])[case]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(cases, pool.map(one, cases)))


def sweep_table(corner, results, revision):
    lines = [f"The divider ratio change from N = 16 and 18 to 24 with no divider reset, with NSEL "
             f"moving in every counter state after the windowed NODE rise, at {corner}, on the "
             f"schematic transistors of revision {revision}. This file is written by "
             f"`make ratio-states CORNER={corner}` (`girth/ratiochange.py`).",
             "",
             "| From N | Counter state | NSEL after the windowed rise (ps) | Periods off 24 |",
             "|---|---|---|---|"]
    for (ratio, shift), (off, landing) in sorted(results.items()):
        lines.append(f"| {ratio} | {shift} | {landing * 1e12:.1f} | {off} |")
    failed = sum(off > 0 for off, _ in results.values())
    lines += ["", f"{failed} of {len(results)} cases leave a period off 24."]
    return "\n".join(lines) + "\n"


USAGE = "usage: python3 -m girth.ratiochange [states CORNER RUN_FOLDER VDD REVISION OUTPUT]"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if not arguments:
            folder = Path(os.environ["SIGNOFF_DIR"])
            supply = float(os.environ["SIGNOFF_VDD"])
            results = measure_cases(folder, supply, CASES)
        elif arguments[0] == "states" and len(arguments) == 6:
            corner, run, supply, revision, output = arguments[1:]
            folder = Path("build/ratio_states") / corner / "cases"
            results = sweep(run, folder, float(supply), workers=int(os.environ.get("WORKERS", "4")))
            Path(output).write_text(sweep_table(corner, results, revision))
            print(Path(output).read_text())
            return 0
        else:
            print(USAGE)
            return 2
    except (KeyError, ValueError, spice.SimulationError) as problem:
        print(f"ratio change bench: {problem}")
        return 1
    for (ratio, _), (off, landing) in results.items():
        print(f"periods_off_n{ratio} = {off}")
        print(f"nsel_after_window_ps_n{ratio} = {landing * 1e12:.2f}")
    print(f"periods_off = {sum(off for off, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
