import math
import numbers
from dataclasses import dataclass

import numpy as np

from girth import drift, measure

FREF = 250e6
RATIOS = (16, 18, 20, 22, 24)
WINDOW = drift.WINDOW
MIDDLE = drift.MIDDLE
HALF_POWER = 1 / math.sqrt(2)

# FREQUENCY SEARCH
# The closed loop is searched on a grid over six decades around the natural frequency, then
# bisected to a part in 1e9 between the last grid point above half power and the next.
GRID_DECADES = 3
GRID_POINTS = 601
BISECTIONS = 60


# INPUT CHECKS

def positive(name, value, zero=False):
    """A finite number above zero (or at zero where allowed), else MeasureError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise measure.MeasureError(f"{name} is {value!r}, not a number")
    number = float(value)
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero):
        raise measure.MeasureError(f"{name} is {number!r}, a positive number is needed")
    return number


def filter_values(r1, c1, c2):
    return positive("r1", r1), positive("c1", c1), positive("c2", c2, zero=True)


# LOOP TRANSFER
# Type-II charge-pump loop with injection off: the pump gives Icp/(2*pi) per radian, the
# filter R1 in series with C1, both across C2, and the ring 2*pi*Kvco per volt (Kvco in Hz/V).

def filter_impedance(s, r1, c1, c2):
    total = c1 + c2
    return (1 + s * r1 * c1) / (s * total * (1 + s * r1 * c1 * c2 / total))


def open_loop(frequency, icp, kvco, ratio, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * filter_impedance(s, r1, c1, c2) / (ratio * s)


def closed_loop(frequency, icp, kvco, ratio, r1, c1, c2):
    """Output phase over N times the reference phase."""
    gain = open_loop(frequency, icp, kvco, ratio, r1, c1, c2)
    return gain / (1 + gain)


def crossover_hz(icp, kvco, ratio, r1):
    """The hand estimate Icp*R1*Kvco/(2*pi*N)."""
    return icp * r1 * kvco / (2 * math.pi * ratio)


def natural_hz(icp, kvco, ratio, c1, c2):
    return math.sqrt(icp * kvco / (ratio * (c1 + c2))) / (2 * math.pi)


def bandwidth_hz(icp, kvco, ratio, r1, c1, c2):
    """-3 dB bandwidth (Hz) of the closed-loop phase transfer, FAST low and injection off."""
    icp = positive("icp", icp)
    kvco = positive("kvco", kvco)
    ratio = positive("ratio", ratio)
    r1, c1, c2 = filter_values(r1, c1, c2)

    def magnitude(frequency):
        return np.abs(closed_loop(frequency, icp, kvco, ratio, r1, c1, c2))

    centre = natural_hz(icp, kvco, ratio, c1, c2)
    grid = centre * np.logspace(-GRID_DECADES, GRID_DECADES, GRID_POINTS)
    above = np.flatnonzero(magnitude(grid) >= HALF_POWER)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise measure.MeasureError(
            f"no half-power point within {GRID_DECADES} decades of {centre:.4g} Hz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= HALF_POWER:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(icp, kvco, ratio, r1, c1, c2):
    """Phase margin at the frequency where the open-loop gain is one."""
    icp, kvco, ratio = positive("icp", icp), positive("kvco", kvco), positive("ratio", ratio)
    r1, c1, c2 = filter_values(r1, c1, c2)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, ratio, r1, c1, c2)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(open_loop(low, icp, kvco, ratio, r1, c1, c2)))


# WORST CASE OVER RATIOS AND WINDOW ENDS

def worst_bandwidth(icp, kvco, r1, c1, c2, ends=WINDOW):
    """Largest -3 dB bandwidth over every ratio and both window ends.

    icp and kvco map each ratio to a pair of values, at the low and the high window end. The
    result is the worst row and every row, each a dict of ratio, vctrl, icp, kvco, bw_hz,
    crossover_hz and margin_deg. The first of equal rows is the worst.
    """
    if not icp or set(icp) != set(kvco):
        raise measure.MeasureError(
            f"pump currents for ratios {sorted(icp)} but Kvco for {sorted(kvco)}")
    if len(ends) != 2:
        raise measure.MeasureError(f"{len(ends)} window ends, 2 expected")
    rows = []
    for ratio in sorted(icp):
        currents, gains = list(icp[ratio]), list(kvco[ratio])
        if len(currents) != 2 or len(gains) != 2:
            raise measure.MeasureError(f"ratio {ratio}: a value at each window end is needed")
        for vctrl, current, gain in zip(ends, currents, gains):
            rows.append({"ratio": ratio, "vctrl": vctrl, "icp": current, "kvco": gain,
                         "bw_hz": bandwidth_hz(current, gain, ratio, r1, c1, c2),
                         "crossover_hz": crossover_hz(current, gain, ratio, r1),
                         "margin_deg": phase_margin_deg(current, gain, ratio, r1, c1, c2)})
    worst = rows[0]
    for row in rows[1:]:
        if row["bw_hz"] > worst["bw_hz"]:
            worst = row
    return worst, rows


def end_slopes(points):
    """Slope (Hz/V) at each end of the parabola through three (vctrl, frequency) points."""
    vctrl, frequency = drift.rising_points(points, 3, 3)
    slope = np.polyder(np.polyfit(vctrl, frequency, 2))
    return float(np.polyval(slope, vctrl[0])), float(np.polyval(slope, vctrl[-1]))


# PUMP PATH
# The model's pump path: each reference cycle puts Qup(tup) - Qdn(tdn) on C2 at once, and
# between those kicks C2 shares its charge with C1 through R1.
#
# A pulse of a few tens of picoseconds is far from I times its width: the output current
# ramps up over the pulse, the mirror's source node empties into the output after it, and a DN
# pulse pulls the UP mirror's bias. Each switch's charge per reference cycle is therefore a
# measured table against the PFD's pulse width, taken at one current I0 and scaled by I/I0:
#   Q(w) = (I/I0) * Qtable(w)
# linear between the points, on the line through zero below the first point, and rising
# at I beyond the last one, where the current has settled.

@dataclass(frozen=True)
class PulseLaw:
    widths: tuple     # pulse widths, rising (s)
    charges: tuple    # charge of one reference cycle with one pulse of each width (C)
    current: float    # current I0 at which the table was measured (A)

    def __post_init__(self):
        widths = np.asarray(self.widths, dtype=float)
        charges = np.asarray(self.charges, dtype=float)
        if widths.ndim != 1 or widths.shape != charges.shape or widths.size < 2:
            raise measure.MeasureError(
                f"a pulse law needs two or more widths with a charge each, not {self.widths!r} "
                f"and {self.charges!r}")
        if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
            raise measure.MeasureError("a pulse width or charge is not finite")
        if widths[0] <= 0 or np.any(np.diff(widths) <= 0):
            raise measure.MeasureError(f"the pulse widths {widths.tolist()} do not rise from zero")
        if charges[0] <= 0 or np.any(np.diff(charges) <= 0):
            raise measure.MeasureError(
                f"the pulse charges {charges.tolist()} do not rise with the width")
        object.__setattr__(self, "widths", tuple(widths.tolist()))
        object.__setattr__(self, "charges", tuple(charges.tolist()))
        object.__setattr__(self, "current", positive("current", self.current))

    @classmethod
    def switched(cls, current):
        """The ideal switched current, Q(w) = I*w."""
        current = positive("current", current)
        return cls((1e-12, 1e-9), (current * 1e-12, current * 1e-9), current)

    def charge(self, width, current=None):
        width = positive("pulse width", width, zero=True)
        scale = 1.0 if current is None else positive("current", current) / self.current
        widths, charges = self.widths, self.charges
        if width <= widths[0]:
            found = charges[0] * width / widths[0]
        elif width >= widths[-1]:
            found = charges[-1] + self.current * (width - widths[-1])
        else:
            found = float(np.interp(width, widths, charges))
        return scale * found


def cycle_charge(up_law, down_law, up_time, down_time):
    """Net charge (C) into the filter in one cycle, Qup(tup) - Qdn(tdn)."""
    for name, law in (("UP", up_law), ("DN", down_law)):
        if not isinstance(law, PulseLaw):
            raise measure.MeasureError(f"the {name} law is {law!r}, not a pulse law")
    return up_law.charge(up_time) - down_law.charge(down_time)


def filter_response(charges, charge_times, sample_times, vctrl, zero, r1, c1, c2):
    """VCTRL (V) at each sample time, with each charge placed on C2 at its time.

    vctrl and zero are the C2 and C1 voltages at the first charge time.
    """
    r1, c1, c2 = filter_values(r1, c1, c2)
    if c2 == 0:
        raise measure.MeasureError("the pump path needs C2")
    charges = np.asarray(charges, dtype=float)
    charge_times = np.asarray(charge_times, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if charges.shape != charge_times.shape or charges.ndim != 1 or charges.size == 0:
        raise measure.MeasureError("one time is needed for each charge")
    for name, array in (("charges", charges), ("charge times", charge_times),
                        ("sample times", sample_times)):
        if not np.all(np.isfinite(array)):
            raise measure.MeasureError(f"the {name} hold a value that is not finite")
    if np.any(np.diff(charge_times) <= 0) or np.any(np.diff(sample_times) <= 0):
        raise measure.MeasureError("charge and sample times must rise")
    if sample_times.size and sample_times[0] < charge_times[0]:
        raise measure.MeasureError("a sample comes before the first charge")
    total = c1 + c2
    constant = r1 * c1 * c2 / total
    mean = (c1 * zero + c2 * vctrl) / total
    difference = vctrl - zero
    now = charge_times[0]
    events = sorted([(time, 0, index) for index, time in enumerate(charge_times)]
                    + [(time, 1, index) for index, time in enumerate(sample_times)])
    samples = np.empty(sample_times.size)
    for time, kind, index in events:
        difference *= math.exp(-(time - now) / constant)
        now = time
        if kind == 0:
            mean += charges[index] / total
            difference += charges[index] / c2
        else:
            samples[index] = mean + c1 / total * difference
    return samples


def path_error_pct(model, transistors):
    """Worst difference of the model's samples from the transistors', as a share (%) of the
    transistors' whole change from their first sample to their last."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or transistors.ndim != 1 or transistors.size < 2:
        raise measure.MeasureError("the model and the transistors need the same samples")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise measure.MeasureError("a sample is not finite")
    change = transistors[-1] - transistors[0]
    if change == 0:
        raise measure.MeasureError("the transistor run does not move")
    return float(np.max(np.abs(model - transistors)) / abs(change) * 100)
