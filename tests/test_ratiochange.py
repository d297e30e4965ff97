import numpy as np
import pytest

from girth import ratiochange
from girth.measure import MeasureError

SUPPLY = 0.7
PERIOD = 250e-12
EDGE = 10e-12
STEP = 1e-12
RISES = 110
FIRST_WINDOW = 17


def square(time, rises, width=PERIOD / 2):
    """A signal at the supply for width after each rise time, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        value += up - down
    return SUPPLY * np.clip(value, 0, 1)


def waves(window_rises, change=None, divclk_shift=13):
    """NODE at PERIOD, WIN open around the given NODE rise numbers, DIVCLK rising
    divclk_shift periods after each window, and NSEL2 rising at change."""
    time = np.arange(0, (RISES + 1) * PERIOD, STEP)
    node_rises = PERIOD * (np.arange(RISES) + 0.5)
    node = square(time, node_rises)
    win = square(time, node_rises[window_rises] - PERIOD / 2, width=PERIOD)
    divclk = square(time, node_rises[window_rises] + divclk_shift * PERIOD)
    if change is None:
        change = node_rises[FIRST_WINDOW] + 100e-12
    nsel = SUPPLY * np.clip((time - change) / EDGE + 0.5, 0, 1)
    return {"time": time, "v(node)": node, "v(win)": win, "v(divclk)": divclk, "v(nsel2)": nsel}


def windows(first, spacings):
    found = [first]
    index = 0
    while True:
        following = found[-1] + spacings[index % len(spacings)]
        if following >= RISES - 1:
            return np.array(found)
        found.append(following)
        index += 1


# A LEGAL CHANGE AND A FALSE CYCLE

def test_legal_change_has_no_period_off():
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    off, landing = ratiochange.case_figures(waves(legal), SUPPLY, shift=0)
    assert off == 0
    assert landing == pytest.approx(100e-12, abs=2e-12)


def test_false_cycle_counts_every_short_period():
    false = windows(FIRST_WINDOW, [4, 10, 10])
    off, _ = ratiochange.case_figures(waves(false), SUPPLY, shift=0)
    # From 12 periods after the change to the last NODE rise, WIN rises 10 times (9 periods)
    # and DIVCLK 11 times (10 periods), none of them 24 long
    assert off == 19


def test_window_at_twice_the_period_counts_missing_edges():
    slow = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 48, [48])))
    off, _ = ratiochange.case_figures(waves(slow), SUPPLY, shift=0)
    assert off >= 2


def test_periods_off_counts_each_wrong_period():
    edges = PERIOD * np.array([0, 24, 48, 58, 62, 72])
    assert ratiochange.periods_off(edges, 0, 72 * PERIOD, PERIOD) == 3
    assert ratiochange.periods_off(edges[:3], 0, 48 * PERIOD, PERIOD) == 0
    assert ratiochange.periods_off(edges[:3], 0, 96 * PERIOD, PERIOD) == 1


# NSEL LANDING

def test_landing_in_a_later_state():
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    shifted = waves(legal, change=PERIOD * (FIRST_WINDOW + 0.5) + 100e-12 + 2 * 3 * PERIOD)
    off, landing = ratiochange.case_figures(shifted, SUPPLY, shift=3)
    assert off == 0
    assert landing == pytest.approx(100e-12 + 6 * PERIOD, abs=2e-12)
    with pytest.raises(MeasureError):
        ratiochange.case_figures(shifted, SUPPLY, shift=0)


@pytest.mark.parametrize("late", [20e-12, 200e-12])
def test_landing_outside_the_state_fails(late):
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    early = waves(legal, change=PERIOD * (FIRST_WINDOW + 0.5) + late)
    with pytest.raises(MeasureError):
        ratiochange.case_figures(early, SUPPLY, shift=0)


def test_falling_nsel_fails():
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    signals = waves(legal)
    signals["v(nsel2)"] = SUPPLY - signals["v(nsel2)"]
    with pytest.raises(MeasureError):
        ratiochange.case_figures(signals, SUPPLY, shift=0)


def test_short_run_fails():
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    signals = waves(legal)
    keep = signals["time"] < 60 * PERIOD
    with pytest.raises(MeasureError):
        ratiochange.case_figures({name: value[keep] for name, value in signals.items()},
                                 SUPPLY, shift=0)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        ratiochange.measure_cases(tmp_path, SUPPLY, ratiochange.CASES)


def test_missing_column_fails(tmp_path):
    (tmp_path / ratiochange.data_name(16, 0)).write_text("time v(node) v(win)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(MeasureError):
        ratiochange.measure_cases(tmp_path, SUPPLY, [(16, 0)])


def test_post_script_prints_every_case(tmp_path, monkeypatch, capsys):
    legal = np.concatenate(([FIRST_WINDOW], windows(FIRST_WINDOW + 24, [24])))
    signals = waves(legal)
    columns = ["time", *ratiochange.COLUMNS]
    table = np.column_stack([signals[name] for name in columns])
    for ratio, shift in ratiochange.CASES:
        np.savetxt(tmp_path / ratiochange.data_name(ratio, shift), table,
                   header=" ".join(columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert ratiochange.main([]) == 0
    printed = capsys.readouterr().out
    assert "periods_off = 0" in printed
    assert "periods_off_n16 = 0" in printed and "periods_off_n18 = 0" in printed


# SWEEP DECK

DECK = """title
.include cells.spice
.control
compose case_ratio values 16 18
compose case_freq values 4e9 4.5e9
compose case_shift values 0 0
let cases = length(case_ratio)
quit 0
.endc
"""


def test_case_deck_sets_one_case():
    text = ratiochange.case_deck(DECK, "/cells.spice", 18, 5)
    assert "compose case_ratio values 18 18" in text
    assert "compose case_freq values 4.5e+09 4.5e+09" in text
    assert "compose case_shift values 5 5" in text
    assert "let cases = 1" in text
    assert ".include /cells.spice" in text
    assert 'echo "DONE"' in text


def test_case_deck_needs_its_case_lines():
    with pytest.raises(Exception):
        ratiochange.case_deck(DECK.replace("compose case_shift values 0 0\n", ""), "/c", 16, 0)


def test_sweep_table_counts_failing_cases():
    results = {(16, 0): (14, 99.6e-12), (16, 1): (0, 599.6e-12), (18, 4): (13, 1877.4e-12)}
    table = ratiochange.sweep_table("tt", results, "abc1234")
    assert "| 16 | 0 | 99.6 | 14 |" in table
    assert "| 18 | 4 | 1877.4 | 13 |" in table
    assert "2 of 3 cases leave a period off 24." in table
    assert "revision abc1234" in table
