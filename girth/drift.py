import math
import os
import re
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

from girth import measure, spice

TARGET = 6.0e9
WINDOW = (0.20, 0.45)
MIDDLE = 0.325
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
HOT = 125.0
COLD = -40.0
BANDS = 32

# RUN TIMING
# The bias and the band capacitor plates settle within about 2 ns of the supply ramp, and
# the window that follows holds at least three periods of the slowest band.
SETTLE = 2.5e-9
MEASURE = 1.6e-9
# The runs take 3 ps steps, as the loop bench's band search does, and each frequency is brought
# to a run at the loop's 2 ps step by the trapezoidal rule's warp (0.06% at 6 GHz). That leaves
# it within 0.03% of a 2 ps run (loop bench, ff, bands 15 to 23), 0.4 mV of VCTRL at 6 GHz.
STEP = 3e-12
REFERENCE_STEP = 2e-12
# One simulation at a time: the sign-off runs eight benches at once on eight cores, and more
# simulations than cores cost each of them CPU time (44% more each with sixteen on eight).
WORKERS = 1
# ROUGH READINGS
# A band search trial pauses after ROUGH_POINTS time points (2.31 ns) and reads the rises from
# ROUGH_START on. That reading was within 1.1% of the whole run at mid-window at every corner, so
# a trial more than ROUGH_EXIT from the target stops there, and a search decision within
# ROUGH_SPREAD of turning is made again on whole runs. A trial that resumes gives the whole run's
# waveform exactly.
ROUGH_POINTS = 790
ROUGH_START = 1.4e-9
ROUGH_EXIT = 0.03
ROUGH_SPREAD = 0.015


# MEASUREMENTS

def ring_frequency(time, node, supply, start=SETTLE, minimum_edges=4):
    """Mean frequency (Hz) of the NODE rises after start, at half the supply."""
    edges = measure.crossings(time, node, supply / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < minimum_edges:
        raise measure.MeasureError(
            f"{edges.size} NODE rises after {start:.3e} s, at least {minimum_edges} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(frequency_of, target=TARGET, bands=BANDS, spread=0.0):
    """Band that the band search picks for target: successive approximation, then the
    neighbour across the target, the nearer of the two winning.

    frequency_of(band) gives the ring frequency at mid-window and must rise with the band.
    With a spread, it may give a rough reading within spread of the whole run that
    frequency_of(band, exact=True) gives, and every decision that the spread could turn is
    made on whole runs.
    """
    bits = int(math.log2(bands))
    if 2 ** bits != bands:
        raise measure.MeasureError(f"{bands} bands is not a power of two")
    seen = {}
    exact = set()

    def measured(band, whole=False):
        if band not in seen or (whole and band not in exact):
            value = float(frequency_of(band, exact=True) if whole else frequency_of(band))
            if not (math.isfinite(value) and value > 0):
                raise measure.MeasureError(f"band {band}: frequency {value!r}")
            seen[band] = value
            if whole or not spread:
                exact.add(band)
        return seen[band]

    def below(band):
        if abs(measured(band) - target) <= spread * target:
            measured(band, whole=True)
        return measured(band) <= target

    def nearer(band, other):
        rough = [trial for trial in (band, other) if trial not in exact]
        gap = abs(abs(measured(band) - target) - abs(measured(other) - target))
        if gap <= spread * sum(measured(trial) for trial in rough):
            for trial in rough:
                measured(trial, whole=True)
        return abs(measured(band) - target) < abs(measured(other) - target)

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if below(trial):
            code = trial
    neighbour = code + 1 if below(code) else code - 1
    if 0 <= neighbour < bands and nearer(neighbour, code):
        code = neighbour
    ordered = sorted(seen)
    values = [seen[band] for band in ordered]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise measure.MeasureError(f"frequency does not rise with the band: {seen}")
    return code, seen


def rising_points(points, least=2, most=None):
    """(vctrl, frequency) points sorted by VCTRL as two arrays, checked to be finite and
    rising together."""
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < least or (most is not None and len(points) > most):
        needed = least if most is None or most == least else f"{least} to {most}"
        raise measure.MeasureError(f"{len(points)} points, {needed} needed")
    vctrl = np.array([v for v, _ in points])
    frequency = np.array([f for _, f in points])
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError("a point is not finite")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"frequency must rise with VCTRL: {points}")
    return vctrl, frequency


def vctrl_for(points, target=TARGET):
    """VCTRL (V) at which the frequency reaches target, from (vctrl, frequency) points.

    Linear between the two points that bracket the target, and linear from the nearest
    end pair outside them.
    """
    vctrl, frequency = rising_points(points)
    index = int(np.searchsorted(frequency, target))
    index = min(max(index, 1), vctrl.size - 1)
    v1, v2 = vctrl[index - 1], vctrl[index]
    f1, f2 = frequency[index - 1], frequency[index]
    return float(v1 + (target - f1) * (v2 - v1) / (f2 - f1))


def margin_mv(vctrls, window=WINDOW):
    """Least distance (mV) of the VCTRLs inside the window, negative outside it."""
    vctrls = [float(v) for v in vctrls]
    if not vctrls or not all(math.isfinite(v) for v in vctrls):
        raise measure.MeasureError(f"VCTRLs {vctrls!r}")
    low, high = window
    if not high > low:
        raise measure.MeasureError(f"window {window!r}")
    return 1e3 * min(min(v - low, high - v) for v in vctrls)


def pushing_pct_per_v(frequency_low, frequency_high, supply_low=SUPPLY_LOW,
                      supply_high=SUPPLY_HIGH, reference=TARGET):
    """Frequency change per volt of supply, in % of the reference frequency."""
    values = [frequency_low, frequency_high, supply_low, supply_high, reference]
    if not all(math.isfinite(v) for v in values) or frequency_low <= 0 or frequency_high <= 0:
        raise measure.MeasureError(f"pushing from {values!r}")
    if not supply_high > supply_low:
        raise measure.MeasureError(f"supplies {supply_low} and {supply_high} V")
    return 100 * (frequency_high - frequency_low) / reference / (supply_high - supply_low)


# RING DECK

def deck(corner, band, vctrl, supply, temp, rough=False):
    """The ring with its bias, buffer and loads at a supply and temperature of its own.

    The header's .temp is overridden by the later .temp line, and the supply comes from the
    parameter supply, not from the header's vdd. A rough deck stops at its rough reading when
    that is more than ROUGH_EXIT from the target, and otherwise runs on as the whole deck does.
    """
    bits = [(band >> bit) & 1 for bit in range(5)]
    stop = SETTLE + MEASURE
    ramp = "0 0 100p {supply}"
    bands = "\n".join(f"vband{bit} band{bit} 0 pwl(0 0 100p {{supply*{level}}})"
                      for bit, level in enumerate(bits))
    return f"""girth-lock ring, band {band}, VCTRL {vctrl:.4f} V, {supply} V, {temp:g} C
{corner.preamble()}
.temp {temp:g}
.param supply={supply}

* SUPPLIES
vring vddr 0 pwl({ramp})
vbias vddb 0 pwl({ramp})
vbuffer vddo 0 pwl({ramp})
vdrivers vdda 0 pwl({ramp})
vloads vddd 0 pwl({ramp})

* CONTROLS
vctrl vctrl_source 0 {vctrl:.6f}
rctrl vctrl_source vctrl 1k
vpd pd 0 0
vfast fast 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
{bands}

* DRIVERS
.subckt drift_inverter a y vdd vss nn=3 np=3
Nn y a vss vss nmos_rvt l=20n nfin={{nn}}
Np y a vdd vdd pmos_rvt l=20n nfin={{np}}
C1 y vss {{0.5f*cscale*wirescale}}
.ends drift_inverter
ven en_source 0 pwl(0 0 150p 0 165p {{supply}})
xen1 en_source en_inverted vdda 0 drift_inverter nn=2 np=2
xen2 en_inverted en vdda 0 drift_inverter nn=4 np=6
vpulse pulse_source 0 0
xpulse1 pulse_source pulse_inverted vdda 0 drift_inverter nn=2 np=3
xpulse2 pulse_inverted pulse vdda 0 drift_inverter nn=4 np=6

* RING, BIAS AND BUFFER
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vddb 0 bias
xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vddr 0 ring_osc
xbuffer clk en out vddo 0 out_buffer
Niref iref iref iref_switch 0 nmos_rvt l=80n nfin=12
Niref_switch iref_switch vdda 0 0 nmos_rvt l=20n nfin=4
ctree out 0 {{50f*cscale}}

* LOADS
* The divider and the counter are held in reset, as in the ring bench.
vrstn rstn 0 0
vnsel0 nsel0 0 0
vnsel1 nsel1 0 0
vnsel2 nsel2 0 pwl({ramp})
vpref pref 0 0
xdivider clk rstn half half_b vddd 0 tspc_div2
xcounter half nsel0 nsel1 nsel2 rstn node win divclk state0 state1 state2 vddd 0 counter
xpfd pref node win en up up_b dn dn_b vddd 0 pfd

* WIRES BETWEEN BLOCKS
{wires()}

.options method=trap
.tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e} uic

.control
{rough_reading(supply) if rough else "run"}
set wr_singlescale
set wr_vecnames
wrdata node.dat v(node)
echo DONE
.endc
.end
"""


def rough_reading(supply):
    """Control lines that pause the run for its rough reading and stop it there if far off."""
    rise = f"when v(node)={supply / 2:.4f} td={ROUGH_START:.2e}"
    return f"""stop after {ROUGH_POINTS}
run
meas tran rough_first {rise} rise=1
meas tran rough_second {rise} rise=2
meas tran rough_last {rise} rise=last
let rough_span = rough_last - rough_first
let rough_periods = floor(rough_span / (rough_second - rough_first) + 0.5)
if abs(rough_periods / rough_span / {TARGET:.3e} - 1) > {ROUGH_EXIT}
  set wr_singlescale
  set wr_vecnames
  wrdata node.dat v(node)
  echo "rough = 1"
  echo DONE
  quit
end
resume"""


def wires():
    nets = ["vctrl", "vbn", "vbp", "vbnr", "vbpr", "iref", "vpre", "pulse", "en", "node", "clk",
            "out", "half", "half_b", "win", "divclk", "up", "up_b", "dn", "dn_b"]
    return "\n".join(f"cwire_{net} {net} 0 {{1f*cscale*wirescale}}" for net in nets)


class Ring:
    """Ring runs at one corner, each simulated once however many searches ask for it.

    A rough request takes a whole run if one is there, and a rough deck that runs on to its end
    stands as the whole run.
    """

    def __init__(self, corner):
        self.corner = corner
        self.runs = {}
        self.lock = threading.Lock()

    def frequency(self, band, vctrl, supply, temp, rough=False):
        key = (band, round(vctrl, 6), supply, temp)
        with self.lock:
            whole = self.runs.get(("whole", key))
        if rough and whole is None:
            value, exact = self.once(("rough", key), lambda: self.simulate(*key, rough=True))
            if not exact:
                return value
            with self.lock:
                self.runs.setdefault(("whole", key), self.runs[("rough", key)])
        return self.once(("whole", key), lambda: self.simulate(*key))[0]

    def once(self, name, run):
        with self.lock:
            future = self.runs.get(name)
            owner = future is None
            if owner:
                future = self.runs[name] = Future()
        if owner:
            try:
                future.set_result(run())
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def simulate(self, band, vctrl, supply, temp, rough=False):
        """Frequency (Hz) at the loop's step, and whether it comes from the whole run."""
        name = f"b{band:02d}_{vctrl * 1e3:.1f}mv_{supply * 1e3:.0f}mv_{temp:+.0f}c"
        if rough:
            name += "_rough"
        text = deck(self.corner, band, vctrl, supply, temp, rough)
        folder, log = spice.run_deck(self.corner.folder, name, text, pauses=rough)
        temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
        if temps != {float(temp)}:
            raise spice.SimulationError(f"{name}: ran at {sorted(temps)} C, not at {temp:g} C")
        waves = measure.read_wrdata(folder / "node.dat", ["v(node)"])
        stopped = re.search(r"^rough = 1$", log, re.MULTILINE) is not None
        if stopped:
            frequency = ring_frequency(waves["time"], waves["v(node)"], supply, ROUGH_START, 3)
        else:
            frequency = ring_frequency(waves["time"], waves["v(node)"], supply)
        return measure.at_step(frequency, STEP, REFERENCE_STEP), not stopped


# SEARCHES

def calibrate_and_check(ring, calibration, check):
    """Band chosen at one supply and temperature, VCTRL for the target at the other.

    Only the window end on the target's side of mid-window is run, because the interpolation
    never reaches past the pair of points on either side of the target.
    """
    def trial_frequency(trial, exact=False):
        return ring.frequency(trial, MIDDLE, *calibration, rough=not exact)

    band, _ = choose_band(trial_frequency, spread=ROUGH_SPREAD)
    points = {MIDDLE: ring.frequency(band, MIDDLE, *check)}
    end = WINDOW[1] if points[MIDDLE] < TARGET else WINDOW[0]
    points[end] = ring.frequency(band, end, *check)
    estimate = vctrl_for(points.items())
    refine = min(max(estimate, WINDOW[0] - 0.1), WINDOW[1] + 0.1)
    if all(abs(refine - v) > 2e-3 for v in points):
        points[refine] = ring.frequency(band, refine, *check)
    return band, vctrl_for(points.items())


def pushing(ring):
    """Pushing at the 6 GHz point of the corner's own supply and temperature."""
    nominal = (ring.corner.vdd, ring.corner.temp)
    band, vctrl = calibrate_and_check(ring, nominal, nominal)
    low = ring.frequency(band, vctrl, SUPPLY_LOW, ring.corner.temp)
    high = ring.frequency(band, vctrl, SUPPLY_HIGH, ring.corner.temp)
    return band, vctrl, pushing_pct_per_v(low, high)


def main():
    try:
        ring = Ring(spice.Corner())
        low_hot = (SUPPLY_LOW, HOT)
        high_cold = (SUPPLY_HIGH, COLD)
        with ThreadPoolExecutor(WORKERS) as pool:
            hot_first = pool.submit(calibrate_and_check, ring, low_hot, high_cold)
            cold_first = pool.submit(calibrate_and_check, ring, high_cold, low_hot)
            nominal = pool.submit(pushing, ring)
            band_hot, vctrl_cold = hot_first.result()
            band_cold, vctrl_hot = cold_first.result()
            band_6g, vctrl_6g, push = nominal.result()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"drift bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")
        return 1
    print(f"band_low_hot = {band_hot}")
    print(f"vctrl_high_cold = {vctrl_cold:.4f}")
    print(f"band_high_cold = {band_cold}")
    print(f"vctrl_low_hot = {vctrl_hot:.4f}")
    print(f"band_6g = {band_6g}")
    print(f"vctrl_6g = {vctrl_6g:.4f}")
    print(f"margin_mv = {margin_mv([vctrl_cold, vctrl_hot]):.2f}")
    print(f"pushing_pct_per_v = {push:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
