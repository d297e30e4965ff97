import shutil
from pathlib import Path

import numpy as np
import pytest

from girth import spread
from girth.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SUPPLY = 0.7
PERIOD = 166e-12
TREF = 4e-9


def pattern(short_at=0, long_at=12):
    """Periods of one reference cycle: 160 ps at short_at, 171 ps at long_at, 166 ps elsewhere."""
    periods = np.full(spread.POSITIONS, PERIOD)
    periods[short_at] = 160e-12
    periods[long_at] = 171e-12
    return periods


def edges(periods, cycles=5, lead=10e-12):
    """NODE rises repeating periods, and REF rises lead before the first rise of each cycle."""
    start = 1e-9 + np.arange(cycles) * periods.sum()
    node = np.concatenate([s + np.concatenate(([0.0], np.cumsum(periods)[:-1])) for s in start])
    return np.append(node, start[-1] + periods.sum()), start - lead


def waves(periods, cycles=5):
    """NODE as a sine through the given rises, and REF high for the first half of each cycle."""
    node_rises, ref_rises = edges(periods, cycles)
    time = np.arange(0.0, node_rises[-1] + 0.5e-9, 1e-12)
    count = np.interp(time, node_rises, np.arange(node_rises.size))
    node = SUPPLY / 2 * (1 + np.sin(2 * np.pi * count))
    phase = np.interp(time, ref_rises, np.arange(ref_rises.size), left=-1)
    ref = np.where((phase >= 0) & (phase % 1 < 0.5), SUPPLY, 0.0)
    return time, node, ref


# POSITIONS

def test_known_pattern():
    periods = spread.position_periods(*edges(pattern()))
    assert periods[0] == pytest.approx(160e-12, abs=1e-16)
    assert periods[12] == pytest.approx(171e-12, abs=1e-16)
    assert periods.max() - periods.min() == pytest.approx(11e-12, abs=1e-16)


def test_longest_before_shortest():
    periods = spread.position_periods(*edges(pattern(short_at=20, long_at=3)))
    assert np.argmin(periods) == 20 and np.argmax(periods) == 3
    assert periods.max() - periods.min() == pytest.approx(11e-12, abs=1e-16)


def test_positions_count_from_the_rise_after_ref():
    node, ref = edges(pattern(), lead=-10e-12)
    periods = spread.position_periods(node, ref)
    assert periods[23] == pytest.approx(160e-12, abs=1e-16)


def test_first_cycle_left_out():
    node, ref = edges(pattern(), cycles=4)
    node[1] += 30e-12
    periods = spread.position_periods(node, ref)
    assert periods[0] == pytest.approx(160e-12, abs=1e-16)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError):
        spread.position_periods(*edges(pattern(), cycles=3))


def test_rises_out_of_order_fail():
    node, ref = edges(pattern())
    with pytest.raises(MeasureError):
        spread.position_periods(node[::-1], ref)


# WAVEFORMS

def test_spread_from_rising_ref_edges():
    periods, width = spread.spread_from_waves(*waves(pattern()), SUPPLY)
    assert width == pytest.approx(11e-12, abs=0.05e-12)
    assert np.argmin(periods) == 0 and np.argmax(periods) == 12


def test_main_prints_the_spread(tmp_path, capsys):
    time, node, ref = waves(pattern(short_at=5, long_at=17))
    rows = "\n".join(f"{t:.6e} {n:.6e} {r:.6e}" for t, n, r in zip(time, node, ref))
    (tmp_path / spread.DATA).write_text("time v(node) v(ref)\n" + rows + "\n")
    assert spread.main(tmp_path, SUPPLY) == 0
    printed = capsys.readouterr().out
    assert "period_spread_inj_low_ps = 11" in printed
    assert "period_shortest_position = 5" in printed
    assert "period_longest_position = 17" in printed


def test_main_fails_without_data(tmp_path, capsys):
    assert spread.main(tmp_path, SUPPLY) == 1
    assert "no such file" in capsys.readouterr().out


def test_main_fails_on_garbled_data(tmp_path, capsys):
    shutil.copy(CASES / "spread_garbled.txt", tmp_path / spread.DATA)
    assert spread.main(tmp_path, SUPPLY) == 1
    assert "not a number" in capsys.readouterr().out
