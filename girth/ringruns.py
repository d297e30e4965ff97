import math
import os
import re
import sys
import threading

import numpy as np

from girth import drift, loopbench, measure, spice

BANDS = drift.BANDS
LEVELS = (0.20, 0.325, 0.45)
MIDDLE = LEVELS[1]
TARGETS = (6.0e9, 4.0e9)

# SUPPLY RAMP AND DRIVERS
RAMP = 100e-12
EN_RISE = 150e-12
EDGE = 20e-12
VCTRL_EDGE = 50e-12
WIRE_LOAD = "{1f*cscale*wirescale}"

# BAND RUNS
# After the supply ramp the band capacitor plates settle slowest at the high bands: read at
# 1.6 ns, band 30 at 0.20 V ran 0.6% fast, and 0.07% at 2.0 ns (tt). A VCTRL step of 0.125 V
# leaves 0.3% after 0.5 ns and within 0.07% after 1.0 ns (tt and ff, seven bands), because
# the bias charges the ring's large VBN gate load from a small diode current. Each level is
# read over whole periods from the first NODE rise after its settling time.
BAND_STEP = 3e-12
# Below 0 C the kit's models can return NaN inside the ring's taps at 3 ps (ff, -40 C, band 24
# at 0.325 V stalled 0.73 ns into the ramp), so the runs take 2.5 ps there, as the ring bench did.
COLD_BAND_STEP = 2.5e-12
REFERENCE_STEP = drift.REFERENCE_STEP
RAMP_SETTLE = 2.2e-9
LEVEL_SETTLE = 1.0e-9
# At 3 ps steps single periods scatter by about 0.06%, so two are averaged.
MEASURE_PERIODS = 2
# Each stretch is cut from the band below, which is slower, with this share of its frequency.
# A run whose stretches hold too few rises is run again once, cut for a ring this slow.
ESTIMATE_MARGIN = 0.95
SLOWEST = 1.5e9

# SINGLE INJECTIONS
# The pulse generator's replica lines settle later than the ring: a REF edge at 1.8 ns gives a
# pulse 1.7% narrower than at 2.9 ns, at 2.2 ns 0.25% (tt, 6 GHz). INJECT puts every REF edge of
# the sweep after 2.2 ns. The corrections need 2 ps steps: at 2.5 and 3 ps beta moved by up to
# 7.5% from the 2 ps runs (tt and ff).
INJECTION_STEP = 2e-12
INJECT = 2.6e-9
FREE_RISES = 6
PLACEMENT_TOLERANCE = 0.02  # of a period, PREF against its planned time in the first run
COARSE_STEP = 0.1
COARSE_RUNS = 5
FIT_REACH = 0.1
# Fine points from the coarse zero, in periods: 0.02 apart up to 0.01 late, 0.03 beyond.
FINE_OFFSETS = tuple(-0.13 + 0.02 * k for k in range(8)) + tuple(
    0.01 + 0.03 * k for k in range(1, 7))
# The two points that straddle the coarse zero first, then the late side, then the early side.
FINE_ORDER = tuple(range(6, 14)) + tuple(range(5, -1, -1))
# Reach points on each side, outermost first: the next is run only where one fails to restore.
REACH_OFFSETS = (0.3, 0.2)

# One simulation at a time: the sign-off runs benches side by side on every core.
WORKERS = 1
SLOTS = threading.BoundedSemaphore(WORKERS)


# RING DECK

def vctrl_source(levels):
    """PWL points of VCTRL from (start, volts) levels, each held until the next starts."""
    points = []
    for index, (start, volts) in enumerate(levels):
        if index:
            points.append(f"{start:.6e} {levels[index - 1][1]:.6f}")
            start += VCTRL_EDGE
        points.append(f"{start:.6e} {volts:.6f}")
    return " ".join(points)


def deck(corner, title, band, stop, step, levels, probes, reference_edge=None):
    """The ring with its bias, pulse generator, buffer and loads, started from a supply ramp.

    REF rises once at reference_edge, or stays low.
    """
    ramp = f"0 0 {RAMP:.3e} {{vdd}}"
    bands = "\n".join(f"vband{bit} band{bit} 0 pwl(0 0 {RAMP:.3e} {{vdd*{(band >> bit) & 1}}})"
                      for bit in range(5))
    if reference_edge is None:
        reference = "vref ref_source 0 0"
    else:
        reference = (f"vref ref_source 0 pwl(0 0 {reference_edge:.9e} 0 "
                     f"{reference_edge + EDGE:.9e} {{vdd}})")
    nets = ["vctrl", "vbn", "vbp", "vbnr", "vbpr", "iref", "vpre", "ref_drive", "ref_inverted",
            "ref", "inj", "pulse", "pref", "en", "node", "clk", "out", "half", "half_b", "win",
            "divclk", "up", "up_b", "dn", "dn_b"]
    wires = "\n".join(f"cwire_{net} {net} 0 {WIRE_LOAD}" for net in nets)
    return f"""{title}
{corner.preamble()}

* SUPPLIES
vring vddr 0 pwl({ramp})
vbias vddb 0 pwl({ramp})
vbuffer vddo 0 pwl({ramp})
vdrivers vdda 0 pwl({ramp})
vgenerator vddg 0 pwl({ramp})
vloads vddd 0 pwl({ramp})

* CONTROLS
vctrl vctrl_source 0 pwl({vctrl_source(levels)})
rctrl vctrl_source vctrl 1k
vpd pd 0 0
vfast fast 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
{bands}

* DRIVERS
.subckt ring_driver a y vdd vss nn=3 np=3
Nn y a vss vss nmos_rvt l=20n nfin={{nn}}
Np y a vdd vdd pmos_rvt l=20n nfin={{np}}
C1 y vss {WIRE_LOAD}
.ends ring_driver
ven en_source 0 pwl(0 0 {EN_RISE:.3e} 0 {EN_RISE + 15e-12:.3e} {{vdd}})
xen1 en_source en_inverted vdda 0 ring_driver nn=2 np=2
xen2 en_inverted en vdda 0 ring_driver nn=4 np=6
{reference}
rref ref_source ref_drive 1k
xref1 ref_drive ref_inverted vdda 0 ring_driver nn=4 np=4
xref2 ref_inverted ref vdda 0 ring_driver nn=4 np=4
vinj inj_source 0 pwl(0 0 {EDGE:.3e} {{vdd}})
rinj inj_source inj 1k

* RING, BIAS, PULSE GENERATOR AND BUFFER
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vddb 0 bias
xpulse ref en inj vbnr vbpr band0 band1 band2 band3 band4 pulse pref vddg 0 pulse_gen
xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vddr 0 ring_osc
xbuffer clk en out vddo 0 out_buffer
Niref iref iref iref_switch 0 nmos_rvt l=80n nfin=12
Niref_switch iref_switch vdda 0 0 nmos_rvt l=20n nfin=4
ctree out 0 {{50f*cscale}}

* LOADS
* The divider and the counter are held in reset, and WIN stays low, so the PFD loads NODE and
* PREF through its gates.
vrstn rstn 0 0
vnsel0 nsel0 0 0
vnsel1 nsel1 0 0
vnsel2 nsel2 0 pwl({ramp})
xdivider clk rstn half half_b vddd 0 tspc_div2
xcounter half nsel0 nsel1 nsel2 rstn node win divclk state0 state1 state2 vddd 0 counter
xpfd pref node win en up up_b dn dn_b vddd 0 pfd

* WIRES BETWEEN BLOCKS
{wires}

.options method=trap klu
.tran {step:.3e} {stop:.6e} 0 {step:.3e} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat {' '.join(probes)}
echo DONE
.endc
.end
"""


def waves_of(folder, probes, stop):
    """Waveforms of a finished run; a missing, garbled or short file fails the run."""
    try:
        waves = measure.read_wrdata(folder / "waves.dat", probes)
    except measure.MeasureError as problem:
        raise spice.SimulationError(f"{folder.name}: {problem}") from None
    if waves["time"][-1] < (1 - 1e-3) * stop:
        raise spice.SimulationError(
            f"{folder.name}: the run ended at {waves['time'][-1]:.4e} s, not at {stop:.4e} s")
    return waves


def simulate(corner, name, text, probes, stop):
    with SLOTS:
        folder, log = spice.run_deck(corner.folder, name, text)
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temps != {corner.temp}:
        raise spice.SimulationError(f"{name}: ran at {sorted(temps)} C, not at {corner.temp:g} C")
    return waves_of(folder, probes, stop)


# BAND RUNS

def schedule(estimates):
    """Start of each VCTRL level, start and end of its reading, and the run's stop time.

    estimates gives a frequency no higher than the ring's at each level.
    """
    plan = []
    start, reading = 0.0, RAMP_SETTLE
    for estimate in estimates:
        if not (math.isfinite(estimate) and estimate > 0):
            raise measure.MeasureError(f"frequency estimate {estimate!r}")
        end = reading + (MEASURE_PERIODS + 1) / (ESTIMATE_MARGIN * estimate)
        plan.append((start, reading, end))
        start, reading = end, end + VCTRL_EDGE + LEVEL_SETTLE
    return plan, plan[-1][2]


def level_frequency(rises, reading, end, step=BAND_STEP, periods=MEASURE_PERIODS):
    """Frequency (Hz) over whole periods from the first NODE rise after reading, as a run at
    the reference step would give it."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= reading) & (rises < end)]
    if inside.size < periods + 1:
        raise measure.MeasureError(
            f"{inside.size} NODE rises from {reading:.4e} to {end:.4e} s, "
            f"{periods + 1} needed")
    frequency = periods / (inside[periods] - inside[0])
    return float(measure.at_step(frequency, step, REFERENCE_STEP))


def band_run(corner, band, levels, estimates, name=None):
    """Ring frequency (Hz) at each VCTRL level, in one run that steps through them in order."""
    plan, stop = schedule(estimates)
    name = name or f"band{band:02d}"
    step = band_step(corner.temp)
    text = deck(corner, f"girth-lock ring, band {band}", band, stop, step,
                [(start, level) for (start, _, _), level in zip(plan, levels)], ["v(node)"])
    waves = simulate(corner, name, text, ["v(node)"], stop)
    rises = measure.crossings(waves["time"], waves["v(node)"], corner.vdd / 2, "rise")
    return [level_frequency(rises, reading, end, step) for _, reading, end in plan]


def band_step(temp):
    return COLD_BAND_STEP if temp < 0 else BAND_STEP


def ring_frequency(corner, band, vctrl, estimate=None):
    """Free-running ring frequency (Hz) at one band and VCTRL, from one short run.

    The run is cut for estimate, which should not lie above the ring's frequency, and is run
    again once for the slowest ring where it holds too few NODE rises.
    """
    name = f"ring_b{band:02d}_{vctrl * 1e3:.1f}mv"
    try:
        return band_run(corner, band, [vctrl], [estimate or SLOWEST], name)[0]
    except measure.MeasureError:
        if estimate is None or estimate <= SLOWEST:
            raise
    return band_run(corner, band, [vctrl], [SLOWEST], f"{name}_long")[0]


def search_band(corner, target, vctrl=MIDDLE):
    """Band that the band search picks for target at vctrl, and the frequencies it ran."""
    return drift.choose_band(lambda band: ring_frequency(corner, band, vctrl, target / 2),
                             target, BANDS)


# BAND FIGURES

def band_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, len(LEVELS)) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"band table of shape {table.shape}, {BANDS} finite rows "
                                   f"of {len(LEVELS)} needed")
    if np.any(table <= 0):
        raise measure.MeasureError("a band frequency is not positive")
    falling = np.flatnonzero(np.any(np.diff(table, axis=1) <= 0, axis=1))
    if falling.size:
        raise measure.MeasureError(f"band {falling[0]}: the frequency does not rise with VCTRL")
    return table


def overlap_pct(table):
    """Least overlap of adjacent bands, in % of the wider of the two."""
    table = band_table(table)
    low, high = table[:, 0], table[:, -1]
    width = high - low
    return float(np.min(100 * (high[:-1] - low[1:]) / np.maximum(width[:-1], width[1:])))


def fine_pct(table):
    """Fine range of each band over the window, in % of its mid-window frequency."""
    table = band_table(table)
    return 100 * (table[:, -1] - table[:, 0]) / table[:, 1]


def nearest_mid_window(table, target):
    """Band whose VCTRL for target lies nearest mid-window, that VCTRL, and Kvco (Hz/V) there.

    VCTRL is linear between the two levels on either side of the target.
    """
    table = band_table(table)
    levels = np.array(LEVELS)
    best = None
    for band, row in enumerate(table):
        if not row[0] <= target <= row[-1]:
            continue
        segment = min(max(int(np.searchsorted(row, target)), 1), len(levels) - 1)
        slope = (row[segment] - row[segment - 1]) / (levels[segment] - levels[segment - 1])
        vctrl = levels[segment - 1] + (target - row[segment - 1]) / slope
        if best is None or abs(vctrl - MIDDLE) < abs(best[1] - MIDDLE):
            best = (band, float(vctrl), float(slope))
    if best is None:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz inside the window")
    return best


def band_figures(table):
    table = band_table(table)
    figures = {
        "band_f": table.tolist(),
        "fmin_ghz": float(table[0, 0]) / 1e9,
        "fmax_ghz": float(table[-1, -1]) / 1e9,
        "overlap_pct": overlap_pct(table),
        "fine_min_pct": float(np.min(fine_pct(table))),
    }
    for target in TARGETS:
        band, vctrl, kvco = nearest_mid_window(table, target)
        tag = f"{target / 1e9:.0f}g"
        figures[f"band_{tag}"] = band
        figures[f"vctrl_{tag}"] = vctrl
        figures[f"kvco_{tag}_hz_per_v"] = kvco
        figures[f"fine_{tag}_pct"] = float(fine_pct(table)[band])
    return figures


def band_sweep(corner):
    """Every band at the three VCTRL levels, one run a band, and the band figures.

    Each band's run is cut from the band below, so the bands run in order.
    """
    table = []
    estimates = [SLOWEST] * len(LEVELS)
    for band in range(BANDS):
        try:
            estimates = band_run(corner, band, LEVELS, estimates)
        except measure.MeasureError:
            estimates = band_run(corner, band, LEVELS, [SLOWEST] * len(LEVELS),
                                 f"band{band:02d}_long")
        table.append(estimates)
    return band_figures(table)


# SINGLE INJECTIONS

def injection_point(waves, supply, source_edge, free_rises, period):
    """Timing error e and correction c (s) of one single injection, with its pulse width.

    e is the first NODE rise from half a period before PREF on, less PREF, and free the
    free-running rise nearest PREF, less PREF, where that rise would fall without the
    injection. c is the mean lead of the third and fourth NODE rises from there over the
    free-running rises that they replace, so a late edge pulled in gives a positive c.
    """
    half = supply / 2
    time = waves["time"]
    pref = measure.crossings(time, waves["v(pref)"], half, "rise")
    pref = pref[pref > source_edge]
    if pref.size == 0:
        raise measure.MeasureError("no PREF rise after the REF edge")
    pref = float(pref[0])
    free_rises = np.asarray(free_rises, dtype=float)
    which = int(np.argmin(np.abs(free_rises - pref)))
    if which + 3 >= free_rises.size:
        raise measure.MeasureError("PREF lies beyond the stored free-running NODE rises")
    node = measure.crossings(time, waves["v(node)"], half, "rise")
    node = node[node > pref - period / 2]
    opens = measure.crossings(time, waves["v(pulse)"], half, "rise")
    opens = opens[opens > source_edge]
    closes = measure.crossings(time, waves["v(pulse)"], half, "fall")
    if node.size < 4 or opens.size == 0 or not np.any(closes > opens[0]):
        raise measure.MeasureError("the run ended before its NODE rises or its pulse")
    correction = (free_rises[which + 2] - node[2] + free_rises[which + 3] - node[3]) / 2
    return {"error": float(node[0] - pref), "free": float(free_rises[which] - pref),
            "correction": float(correction),
            "width": float(closes[closes > opens[0]][0] - opens[0]), "pref": pref}


def restoring_reach(points, zero):
    """Largest distance from the zero, late and early, out to which every point run on that
    side corrects with a restoring sign (s).

    A point restores when its correction has the sign of its error from the zero.
    """
    reach = {}
    for side, sign in (("late", 1.0), ("early", -1.0)):
        distances = sorted((sign * (e - zero), sign * c) for e, c in points
                           if sign * (e - zero) > 0)
        reach[side] = 0.0
        for distance, correction in distances:
            if correction <= 0:
                break
            reach[side] = distance
    return reach["late"], reach["early"]


def injection_figures(fine, extra, period):
    """Figures from the fine points and every other point run, each (e, c, width) in s.

    The zero is the first crossing of c from negative to positive, and each beta is the
    least-squares slope through the zero over FIT_REACH of a period on its side, both from the
    fine points alone.
    """
    shape = loopbench.injection_shape([(e, c) for e, c, _ in fine], FIT_REACH * period)
    zero = shape["zero"]
    width = min(fine, key=lambda point: abs(point[0] - zero))[2]
    late, early = restoring_reach([(e, c) for e, c, _ in list(fine) + list(extra)], zero)
    return {"beta_late": shape["beta_late"], "beta_early": shape["beta_early"],
            "inj_zero_s": zero, "pulse_share": width / period, "inj_reach_s": min(late, early),
            "inj_reach_late_s": late, "inj_reach_early_s": early}


INJECTION_PROBES = ["v(node)", "v(pref)", "v(pulse)"]
FREE_PROBES = ["v(node)", "v(pref)", "i(vring)", "i(vbias)", "i(vbuffer)"]


class Injections:
    """Single injections from pulse_gen into the free-running ring at one band and VCTRL.

    Every injection run repeats the free run up to its own REF edge, so its NODE rises are
    compared with the free run's.
    """

    def __init__(self, corner, band, vctrl, target):
        self.corner = corner
        self.band = band
        self.vctrl = vctrl
        self.tag = f"{target / 1e9:.2f}g".replace(".", "p")
        self.period = 1 / target
        self.runs = 0
        self.pref_delay = None
        self.free_rises = None

    def deck(self, title, stop, reference_edge, probes):
        return deck(self.corner, title, self.band, stop, INJECTION_STEP, [(0.0, self.vctrl)],
                    probes, reference_edge)

    def free_run(self):
        """Free-running rises, period, PREF delay and supply powers over four periods."""
        anchor = INJECT - 1.5 * self.period
        mark = INJECT + 4.6 * self.period
        stop = mark + 0.25 * self.period + 210e-12
        text = self.deck(f"girth-lock ring, band {self.band}, free run", stop, mark,
                         FREE_PROBES)
        waves = simulate(self.corner, f"free_{self.tag}", text, FREE_PROBES, stop)
        half = self.corner.vdd / 2
        rises = measure.crossings(waves["time"], waves["v(node)"], half, "rise")
        rises = rises[rises > anchor][:FREE_RISES]
        if rises.size < FREE_RISES or rises[-1] > mark:
            raise measure.MeasureError(
                f"{rises.size} free-running NODE rises before the REF edge, {FREE_RISES} needed")
        pref = measure.crossings(waves["time"], waves["v(pref)"], half, "rise")
        pref = pref[pref > mark]
        if pref.size == 0:
            raise measure.MeasureError("no PREF rise after the free run's REF edge")
        self.free_rises = rises
        self.period = float(rises[5] - rises[1]) / 4
        self.pref_delay = float(pref[0] - mark)
        power = {supply: measure.average_power(waves["time"], waves[f"i({supply})"],
                                               self.corner.vdd, rises[1], rises[5])
                 for supply in ("vring", "vbias", "vbuffer")}
        return {"f_free": 1 / self.period, "ring_power_w": power["vring"],
                "bias_power_w": power["vbias"], "buffer_power_w": power["vbuffer"]}

    def inject(self, offset):
        """One single injection with PREF offset periods ahead of the free NODE rise."""
        source_edge = self.free_rises[1] - offset * self.period - self.pref_delay
        stop = source_edge + self.pref_delay + 3.75 * self.period
        self.runs += 1
        text = self.deck(f"girth-lock ring, band {self.band}, single injection", stop,
                         source_edge, INJECTION_PROBES)
        waves = simulate(self.corner, f"inject_{self.tag}_{self.runs:02d}", text,
                         INJECTION_PROBES, stop)
        point = injection_point(waves, self.corner.vdd, source_edge, self.free_rises,
                                self.period)
        missed = point["pref"] - source_edge - self.pref_delay
        self.pref_delay = point["pref"] - source_edge
        return point, missed

    def coarse_zero(self):
        """Offset of the zero from coarse steps away from PREF until c changes sign."""
        offset = 0.0
        point, missed = self.inject(offset)
        if abs(missed) > PLACEMENT_TOLERANCE * self.period:
            point, _ = self.inject(offset)
        points = [point]
        direction = -1.0 if point["correction"] > 0 else 1.0
        for _ in range(COARSE_RUNS):
            previous = points[-1]
            offset += COARSE_STEP * direction
            point, _ = self.inject(offset)
            points.append(point)
            if previous["correction"] * point["correction"] <= 0:
                share = previous["correction"] / (previous["correction"] - point["correction"])
                return offset - COARSE_STEP * direction * (1 - share), points
        raise measure.MeasureError(
            f"no zero of the injector's correction within {COARSE_RUNS * COARSE_STEP:.1f} T "
            "of PREF")

    def fine_sweep(self, centre):
        """Fine points outward from the coarse zero; a side stops at its first point beyond
        FIT_REACH of the zero so far."""
        taken = {}
        done = {"late": False, "early": False}
        for k in FINE_ORDER:
            if (k >= 8 and done["late"]) or (k <= 5 and done["early"]):
                continue
            taken[k] = self.inject(centre + FINE_OFFSETS[k])[0]
            ordered = [taken[key] for key in sorted(taken)]
            zero = first_zero([(p["error"], p["correction"]) for p in ordered])
            if zero is None:
                continue
            if k >= 7 and taken[k]["error"] - zero > FIT_REACH * self.period:
                done["late"] = True
            if k <= 6 and taken[k]["error"] - zero < -FIT_REACH * self.period:
                done["early"] = True
        return [taken[key] for key in sorted(taken)]

    def reach_points(self, centre, zero):
        points = []
        for sign in (1.0, -1.0):
            for offset in REACH_OFFSETS:
                point = self.inject(centre + sign * offset)[0]
                points.append(point)
                if point["correction"] * (point["error"] - zero) > 0:
                    break
        return points

    def sweep(self):
        figures = self.free_run()
        centre, coarse = self.coarse_zero()
        fine = self.fine_sweep(centre)
        fine_points = [(p["error"], p["correction"], p["width"]) for p in fine]
        zero = injection_figures(fine_points, [], self.period)["inj_zero_s"]
        others = coarse + self.reach_points(centre, zero)
        result = injection_figures(
            fine_points, [(p["error"], p["correction"], p["width"]) for p in others], self.period)
        points = sorted((p["error"], p["correction"]) for p in fine + others)
        curve = sorted((p["free"], p["error"], p["correction"]) for p in fine + others)
        return figures | result | {"period_s": self.period, "pref_delay_s": self.pref_delay,
                                   "points": points, "curve": curve, "runs": self.runs + 1}


def first_zero(points):
    """First crossing of c from negative to positive, in the order given, or None."""
    for (e0, c0), (e1, c1) in zip(points, points[1:]):
        if c0 < 0 <= c1:
            return e0 - c0 * (e1 - e0) / (c1 - c0)
    return None


def injections(corner, band, vctrl, target_hz):
    """beta on each side of the injector's zero, the zero after PREF, the pulse width as a
    share of the period, the restoring reach and the supply powers, at one band and VCTRL."""
    return Injections(corner, band, vctrl, target_hz).sweep()


# DEVELOPMENT DRIVER

def cpu_since(mark):
    return sum(cpu for _, cpu in spice.RUNS[mark:])


def main():
    try:
        corner = spice.Corner()
        mark = len(spice.RUNS)
        bands = band_sweep(corner)
        print(f"band sweep: {cpu_since(mark):.1f} s CPU")
        results = {}
        for target in TARGETS:
            tag = f"{target / 1e9:.0f}g"
            mark = len(spice.RUNS)
            results[tag] = injections(corner, bands[f"band_{tag}"], bands[f"vctrl_{tag}"],
                                      target)
            print(f"injections at {tag}: {results[tag]['runs']} runs, "
                  f"{cpu_since(mark):.1f} s CPU")
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"ring runs at {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")
        return 1
    for band, row in enumerate(bands["band_f"]):
        print(f"band {band}: " + " ".join(f"{f / 1e9:.5f}" for f in row) + " GHz")
    for key, value in bands.items():
        if key != "band_f":
            print(f"{key} = {value:.6g}")
    for tag, result in results.items():
        for key, value in result.items():
            if key not in ("points", "curve"):
                print(f"{key}_{tag} = {value:.6g}")
        for free, e, c in result["curve"]:
            print(f"point {tag}: free {free * 1e12:.3f} ps, e {e * 1e12:.3f} ps, "
                  f"c {c * 1e12:.4f} ps")
    print(f"cpu_s = {spice.cpu_seconds():.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
