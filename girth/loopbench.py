import contextlib
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from girth import loopmodel, measure, pumpruns, ringruns, spice

FREF = 250e6
TREF = 1 / FREF
RATIO = 24
NSEL = (RATIO - 16) // 2
FOUT = RATIO * FREF
TOUT = 1 / FOUT

# RUN LENGTHS IN REFERENCE CYCLES
# Settling trials of 12 cycles resolve the charge to the settling run's 1 mV: 0.13 fC per mV at
# ss, and the same three trials balance 0.07 mV from where 16 cycles put them.
TRIAL_CYCLES = 12
TRANSISTOR_TRIAL_CYCLES = 12
# The settling run's error comes within 2.5 ps of its final value 8 cycles after the phase
# step at every corner, and within 0.1 ps 16 cycles after it at tt and ss, so the lock window
# follows the step by 8 cycles and its spur carries that last settling.
STEP_CYCLES = 40
LOCK_ERROR_CYCLES = 32
# A lock run that is also a secant step starts from the trials' phase, whose first error lands
# about 5 ps early of the settled one, and needs up to 7 cycles to settle, so 15 cycles come
# before the step.
SPUR_SPAN = 14
SPUR_MIN_CYCLES = 8
SPUR_HARMONICS = RATIO // 2
TRANSISTOR_CYCLES = 10

# LIMITS AND RESOLUTIONS
LOCK_ERROR_LIMIT = 10e-12
BALANCE_RESOLUTION = 1e-3
TRANSISTOR_RESOLUTION = 0.2e-3
SETTLED_CORRECTION = 0.4e-12
PHASE_STEP = 0.2 * TOUT
FIT_REACH = 0.1 * TOUT

# Presets of the first two trials differ by this drift a cycle, and every secant estimate must
# stay within BALANCE_REACH of drift from the guess.
TRIAL_DRIFT = 2e-12
BALANCE_REACH = 40e-12
BALANCE_TRIALS = 6
TRANSISTOR_TRIALS = 5

# LOOP FILTER BEFORE CSCALE
C1 = 70e-12
C2 = 5e-12
C1_NODE = "xcore.xfilter.zero"

# STIMULUS TIMING
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
PRERUN = 0.8e-9
RELEASE_AT = 2.0e-9
RSTN_LEAD = 1.0e-9
EN_LEAD = 0.2e-9
KICK_SPAN = 1.5e-9
SETTLE = 1.0e-9  # ring and bias after EN
BAND_SPAN = 2.0e-9
WIRE_LOAD = "{1f*cscale*wirescale}"

# The replica stages kick about 4.3 fC into BAND4 on every REF edge, so BAND is driven
# through the logic's buffer. The output pair of BUFx2_ASAP7_75t_R (two 3-fin RVT devices
# each way) reads 1.34 kOhm pulling up and 0.97 kOhm pulling down at the rail (tt, 0.7 V,
# 25 C), and every bit takes the larger.
BAND_DRIVE = "1.34k"
LEVEL_DRIVE = "1k"

# The transistor ring's period moves with the time step: at 2.5 ps a trial's charge is 0.23 fC
# (0.4 mV of balance) away from a 2 ps run, and at 3 ps the loop stalls at ff. The settling
# ring is pre-warped for its step. At 3 ps the pulse generator and the pump move a settling
# trial's charge by 0.04 fC (0.23 mV of balance, ff) from a 2 ps run, inside the settling run's
# 1 mV. A run that stalls is repeated once at half the step.
MAX_STEP = 2e-12
SETTLING_STEP = 3e-12
RETRIES = 1

# The band search holds REF still and runs at 3 ps, since at 4 ps it stalls on the EN edges
# at ff. The trapezoidal rule slows a ring by (w*h)^2/12 at step h, 0.07 to 0.12% at 3 ps
# against 2 ps (ff, bands 15 to 23), so its frequencies are brought to the 2 ps step by that
# factor, which leaves them within 0.03% of a 2 ps run.
BAND_STEP = 3e-12

# Simulations of one bench that may run at once, one ngspice thread each. The sign-off runs
# eight benches at once on eight cores, and each simulation beyond one a bench takes CPU time
# from the others: sixteen copies of a 9.5 ns loop run on eight cores took 41 s of CPU each,
# against 28.5 s alone and 31 s for eight copies. The settling step and the transistor loop run
# outside the slots, so the first pair of transistor trials and the settling step run at once.
# They come after the other benches of a sign-off have mostly finished, and set this bench's
# wall time.
WORKERS = int(os.environ.get("GIRTH_WORKERS", "1"))
SLOTS = threading.BoundedSemaphore(WORKERS)

SETTLING_CELLS = {"ring_osc": "ring_osc_beh", "tspc_div2": "tspc_div2_beh",
                  "counter": "counter_beh"}
LOGIC_INPUTS = ["divclk", "state0", "state1", "state2"]


# DECK TEXT

def controls(band, inj=0, track=0):
    """Logic levels as the logic drives them, onto a wire load.

    BAND comes through the pull-up of the logic's buffer, and every other level through
    1 kOhm.

    EN rises at RELEASE_AT, once the bias has settled. RSTN rises RSTN_LEAD before it, while
    the ring is still stopped, so the dynamic stages of the divider hold their reset state
    for the same time in every run. EN is also high for the first PRERUN, so that the ring
    clocks every dynamic node of the divider into its reset state. A node left at its uic
    value opened WIN as RSTN rose at ff and passed the first NODE rise after EN.
    """
    levels = {"INJ": inj, "TRACK": track, "FAST": 0, "PRESET": 0, "PD": 0}
    for bit in range(5):
        levels[f"BAND{bit}"] = (band >> bit) & 1
    for bit in range(3):
        levels[f"NSEL{bit}"] = (NSEL >> bit) & 1
        levels[f"ICP{bit}"] = (NSEL >> bit) & 1
    lines = [f"v{name.lower()} {name.lower()}_drive 0 {{{level}*vdd}}"
             for name, level in levels.items()]
    lines.append(f"ven en_drive 0 pwl(0 {{vdd}} {PRERUN:.6e} {{vdd}} {PRERUN + EDGE:.6e} 0 "
                 f"{RELEASE_AT:.6e} 0 {RELEASE_AT + EDGE:.6e} {{vdd}})")
    rstn = RELEASE_AT - RSTN_LEAD
    lines.append(f"vrstn rstn_drive 0 pwl(0 0 {rstn:.6e} 0 {rstn + EDGE:.6e} {{vdd}})")
    levels["EN"] = levels["RSTN"] = None
    lines += [f"r{name.lower()} {name.lower()}_drive {name.lower()} "
              f"{BAND_DRIVE if name.startswith('BAND') else LEVEL_DRIVE}" for name in levels]
    lines += [f"cw_{name.lower()} {name.lower()} 0 {WIRE_LOAD}" for name in levels]
    return "\n".join(lines)


def reference(first_edge, cycles, step_at_cycle=None):
    """The 250 MHz reference as PWL edges from first_edge on, with an optional phase step."""
    points = ["0 0"]
    for k in range(cycles + 1):
        shift = PHASE_STEP if step_at_cycle is not None and k >= step_at_cycle else 0.0
        rise = first_edge + k * TREF + shift
        fall = rise + TREF / 2
        points += [f"{rise:.9e} 0", f"{rise + EDGE:.9e} {{vdd}}",
                   f"{fall:.9e} {{vdd}}", f"{fall + EDGE:.9e} 0"]
    return "vref ref_drive 0 pwl(" + " ".join(points) + ")"


def settling_core(ring):
    """girth_core with the behavioural ring and dividers, the ring fitted at the corner."""
    text = (spice.ROOT / "spice/girth_core.sp").read_text()
    text = text.replace(".subckt girth_core ", ".subckt girth_core_settling ")
    text = text.replace(".ends girth_core", ".ends girth_core_settling")
    ring_params = " ".join(f"{key}={value:.6g}" for key, value in ring.items())
    for cell, model in SETTLING_CELLS.items():
        extra = f" {ring_params} hstep={SETTLING_STEP:.2e}" if cell == "ring_osc" else ""
        text, count = re.subn(rf" {cell}$", f" {model}{extra}", text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"girth_core has {count} instances of {cell}")
    return text


def deck(corner, title, band, vctrl, stop, probes, ring=None, first_edge=FIRST_EDGE,
         step_at_cycle=None, kick=0.0, clocked=True, step=None, **levels):
    core, extra, default = "girth_core", "", MAX_STEP
    if ring is not None:
        core, default = "girth_core_settling", SETTLING_STEP
        extra = f".include {spice.ROOT / 'spice/behavioural.sp'}\n{settling_core(ring)}"
    cycles = int(np.ceil((stop - first_edge) / TREF)) + 1
    loads = "\n".join(f"cw_{net} {net} 0 {WIRE_LOAD}" for net in LOGIC_INPUTS)
    source = reference(first_edge, cycles, step_at_cycle) if clocked else "vref ref_drive 0 0"
    return f"""{title}
{corner.preamble()}
{extra}

* SUPPLIES
vcore vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* REFERENCE THROUGH TWO INVERTERS
.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter
{source}
rref ref_drive ref_source 1k
xref1 ref_source ref_inverted vdd_bench 0 bench_inverter
xref2 ref_inverted ref vdd_bench 0 bench_inverter
cw_ref_source ref_source 0 {WIRE_LOAD}
cw_ref_inverted ref_inverted 0 {WIRE_LOAD}
cw_ref ref 0 {WIRE_LOAD}

* LOGIC LEVELS
{controls(band, **levels)}

* CORE, CLOCK-TREE LOAD AND LOGIC INPUTS
xcore ref en inj band0 band1 band2 band3 band4 nsel0 nsel1 nsel2 icp0 icp1 icp2 fast
+ track preset pd rstn clkout divclk state0 state1 state2 vdd 0 {core}
cload clkout 0 {{50f*cscale}}
{loads}

.ic v(xcore.vctrl)={vctrl - kick:.7f} v({C1_NODE})={vctrl:.7f} v(xcore.cpout)={vctrl - kick:.7f}
.options method=trap reltol=1e-3
.tran 1p {stop:.6e} 0 {step or default:.2e} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat {' '.join(probes)}
rusage trantime tranpoints
echo DONE
.endc
.end
"""


def simulate(corner, name, text, probes, retries=RETRIES, with_step=False, slotted=True):
    """Run a deck, halving its maximum step if the transient stalls."""
    for attempt in range(retries + 1):
        try:
            with SLOTS if slotted else contextlib.nullcontext():
                folder, log = spice.run_deck(corner.folder, name, text)
            print(run_profile(name, text, log), flush=True)
            waves = measure.read_wrdata(folder / "waves.dat", probes)
            return (waves, transient(text)[1]) if with_step else waves
        except spice.StepError:
            if attempt == retries:
                raise
            print(f"{name}: the transient stalled, rerun at half the step")
            text = halve_step(text)
            name = f"{name}_half"


def transient(text):
    """Stop time and maximum step of a deck's .tran line."""
    tran = re.search(r"^\.tran 1p (\S+) 0 (\S+) uic$", text, re.MULTILINE)
    if tran is None:
        raise spice.SimulationError("the deck has no .tran line")
    return tuple(float(value) for value in tran.groups())


def run_profile(name, text, log):
    """One line for a finished run: simulated time, maximum step, time points, CPU and the
    elapsed time that ngspice reports as its transient time."""
    stop, step = transient(text)
    elapsed = re.search(r"^Transient analysis time\s*=\s*(\S+)", log, re.MULTILINE)
    points = re.search(r"^Transient timepoints\s*=\s*(\S+)", log, re.MULTILINE)
    if elapsed is None or points is None:
        raise spice.SimulationError(f"{name}: no transient time in the log")
    return (f"run {name}: {stop * 1e9:.1f} ns at {step * 1e12:.2f} ps, "
            f"{int(points.group(1))} points, {spice.run_cpu(log):.1f} s CPU, "
            f"{float(elapsed.group(1)):.1f} s elapsed")


def halve_step(text):
    def half(match):
        return f"{match.group(1)}{float(match.group(2)) / 2:.2e}{match.group(3)}"

    text, count = re.subn(r"^(\.tran 1p \S+ 0 )(\S+)( uic)$", half, text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("the deck has no .tran line to change")
    return re.sub(r"(hstep=)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.2e}", text)


# EDGES

def rises(waves, probe, vdd):
    return measure.crossings(waves["time"], waves[probe], vdd / 2, "rise")


def windowed_rises(waves, vdd):
    gated = np.minimum(waves["v(xcore.node)"], waves["v(xcore.win)"])
    return measure.crossings(waves["time"], gated, vdd / 2, "rise")


def errors_from(waves, vdd, ref):
    """Error of the windowed NODE edge against PREF in each cycle from ref[0] on.

    Every cycle must hold exactly one PREF edge, so a PREF that stops is never judged
    on old edges.
    """
    pref = rises(waves, "v(xcore.pref)", vdd)
    bounds = np.append(ref, ref[-1] + TREF)
    counts = measure.counts_per_cycle(bounds, pref)
    if np.any(counts != 1):
        raise measure.MeasureError(f"PREF edges per reference cycle: {counts.tolist()}")
    pref = pref[(pref >= bounds[0]) & (pref < bounds[-1])]
    return measure.timing_error(windowed_rises(waves, vdd), pref)


def output_counts(waves, vdd, ref):
    """CLKOUT rises in each cycle of ref, between boundaries half a period from every rise.

    A CLKOUT rise can fall within a few picoseconds of the REF input edge or of the injected
    NODE edge (1.4 ps after it at tt), so a count between either flips with the smallest
    phase move. The boundaries follow the injected edges, moved by the mean phase of CLKOUT
    against them plus half an output period.
    """
    injected = windowed_rises(waves, vdd)
    index = np.searchsorted(injected, ref - TREF / 2)
    if index[-1] >= len(injected) or np.any(np.diff(index) != 1):
        raise measure.MeasureError("a reference cycle has no injected edge of its own")
    injected = injected[index]
    out = rises(waves, "v(clkout)", vdd)
    inside = out[(out >= injected[0]) & (out < injected[-1])]
    if inside.size == 0:
        raise measure.MeasureError("no CLKOUT rise between the injected edges")
    owner = injected[np.searchsorted(injected, inside, side="right") - 1]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - owner) / TOUT)))
    return measure.counts_per_cycle(injected + (phase / (2 * np.pi) + 0.5) * TOUT, out)


# START IN PHASE

@dataclass
class Calibration:
    """Free-running ring after EN rises, with the counter already released."""

    vctrl: float
    frequency: float
    vbn: float
    window_delay: float  # from EN to the first NODE rise that passes WIN
    pref_delay: float  # from the ideal REF edge to PREF
    pulse_centre: float | None = None  # centre of PULSE after PREF, runs with INJ high


CALIBRATION_PROBES = ["v(xcore.node)", "v(xcore.win)", "v(xcore.pref)", "v(xcore.vbn)"]


def calibration_from(waves, vdd, vctrl, release_at=RELEASE_AT):
    """Calibration from a free-running run with REF on.

    The frequency and VBN are averaged over the last whole reference cycle of the run, so
    that any movement of the period within a reference cycle averages out.
    """
    node = rises(waves, "v(xcore.node)", vdd)
    node = node[node > release_at]
    if len(node) < 2 or node[-1] - TREF < release_at + SETTLE:
        raise measure.MeasureError(
            f"{len(node)} ring edges after EN, no whole reference cycle after the ring settles")
    start, stop = node[-1] - TREF, node[-1]
    frequency = measure.mean_frequency(node, start, stop)
    windowed = windowed_rises(waves, vdd)
    windowed = windowed[windowed > release_at]
    if len(windowed) == 0:
        raise measure.MeasureError("no NODE rise passed WIN after EN")
    pref = rises(waves, "v(xcore.pref)", vdd)
    pref = pref[pref > release_at]
    if len(pref) == 0:
        raise measure.MeasureError("no PREF edge after EN")
    ideal = FIRST_EDGE + np.round((pref - FIRST_EDGE) / TREF) * TREF
    vbn = measure.time_average(waves["time"], waves["v(xcore.vbn)"], start, stop)
    centre = pulse_centre(waves, vdd, pref) if "v(xcore.pulse)" in waves else None
    return Calibration(vctrl=vctrl, frequency=frequency, vbn=vbn,
                       window_delay=float(windowed[0] - release_at),
                       pref_delay=float(np.median(pref - ideal)), pulse_centre=centre)


def pulse_centre(waves, vdd, pref):
    """Centre of the last whole injection pulse against the last PREF within a period of its
    leading edge."""
    opens = rises(waves, "v(xcore.pulse)", vdd)
    closes = measure.crossings(waves["time"], waves["v(xcore.pulse)"], vdd / 2, "fall")
    whole = [edge for edge in opens if np.any(closes > edge)]
    if not whole:
        raise measure.MeasureError("no whole injection pulse")
    last = whole[-1]
    before = pref[pref <= last + TOUT]
    if before.size == 0:
        raise measure.MeasureError("no PREF edge near the last injection pulse")
    return float((last + closes[closes > last][0]) / 2 - before[-1])


def ring_frequency(calibration, kvco, vctrl):
    frequency = calibration.frequency + kvco * (vctrl - calibration.vctrl)
    if not frequency > 0:
        raise measure.MeasureError(f"no ring frequency at {vctrl:.4f} V")
    return frequency


def nominal_drift(calibration, kvco, vctrl):
    """Drift of the free-running ring in one reference cycle at vctrl, positive when slow."""
    return RATIO / ring_frequency(calibration, kvco, vctrl) - TREF


def reference_start(calibration, kvco, vctrl, error):
    """Time of the first reference edge for a start with the given error against PREF.

    REF starts with the edge of the first injection, and the ring starts when EN rises at
    RELEASE_AT. RSTN rises while the ring is still stopped, so the windowed NODE rise is
    always the same rise after EN, and the reference phase sets both the window and the
    start error. The delay scales with the ring's period at this VCTRL.
    """
    frequency = ring_frequency(calibration, kvco, vctrl)
    edge = (RELEASE_AT + calibration.window_delay * calibration.frequency / frequency
            - calibration.pref_delay - error)
    if edge < RELEASE_AT + EN_LEAD:
        raise measure.MeasureError("the window opens too soon after EN for a start in phase")
    return edge


# RING AT THE CORNER

def free_running(corner, band, vctrl, ring=None, calibrate=False, pulse=False):
    """Free-running ring in the loop, filter held, injection off unless pulse is set.

    A calibration runs REF and returns a Calibration. The band search holds REF still, so
    its short runs see no kick from the pulse generator, and returns the frequency alone.
    With pulse set, INJ is high, so that the calibration also times PULSE, and the ring must
    then be one that PULSE does not move.
    """
    kind = "ring" if ring is None else "model"
    stop = FIRST_EDGE + 2.25 * TREF if calibrate else RELEASE_AT + SETTLE + BAND_SPAN
    name = f"{kind}{'_cal' if calibrate else ''}_b{band:02d}_{vctrl * 1e3:.2f}mv"
    probes = CALIBRATION_PROBES + (["v(xcore.pulse)"] if pulse else [])
    text = deck(corner, "girth-lock free-running ring", band, vctrl, stop, probes,
                ring=ring, clocked=calibrate, step=None if calibrate else BAND_STEP,
                inj=int(pulse))
    waves, step = simulate(corner, name, text, probes, with_step=True)
    if calibrate:
        return calibration_from(waves, corner.vdd, vctrl)
    edges = rises(waves, "v(xcore.node)", corner.vdd)
    edges = edges[edges > RELEASE_AT + SETTLE]
    if len(edges) < 3:
        raise measure.MeasureError(f"band {band} at {vctrl:.3f} V: {len(edges)} ring edges")
    return at_loop_step((len(edges) - 1) / (edges[-1] - edges[0]), step)


def at_loop_step(frequency, step):
    """A ring frequency run at one maximum step, as a run at MAX_STEP would give it."""
    return measure.at_step(frequency, step, MAX_STEP)


def calibrations(corner, band, presets):
    with ThreadPoolExecutor(max_workers=len(presets)) as pool:
        return list(pool.map(lambda vctrl: free_running(corner, band, vctrl, calibrate=True),
                             presets))


def ring_preset(corner, window=(0.20, 0.45), steps=3, tolerance=3e-4):
    """Band and VCTRL for a free-running 6.0 GHz, and the ring's gains there.

    The band is searched at mid-window with REF held still. VCTRL is then found by the
    secant from mid-window and a second point 20 mV towards 6.0 GHz, every point a
    calibration with REF on, and the last serves as the preset once the ring is within
    tolerance of 6.0 GHz.
    """
    middle = sum(window) / 2
    low, high = 0, 31
    runs = {}
    while low < high:
        band = (low + high) // 2
        runs[band] = free_running(corner, band, middle)
        if runs[band] < FOUT:
            low = band + 1
        else:
            high = band
    band = low
    if band not in runs:
        runs[band] = free_running(corner, band, middle)
    if band > 0 and runs[band] > FOUT:
        if band - 1 not in runs:
            runs[band - 1] = free_running(corner, band - 1, middle)
        if abs(runs[band - 1] - FOUT) < abs(runs[band] - FOUT):
            band -= 1

    other = middle + (0.02 if runs[band] < FOUT else -0.02)
    points = calibrations(corner, band, [middle, other])
    for _ in range(steps):
        first, second = points[-2], points[-1]
        if second.frequency == first.frequency:
            raise measure.MeasureError("the ring frequency does not move with VCTRL")
        vctrl = second.vctrl + (FOUT - second.frequency) * (second.vctrl - first.vctrl) / (
            second.frequency - first.frequency)
        if not window[0] - 0.05 <= vctrl <= window[1] + 0.05:
            raise measure.MeasureError(f"band {band} reaches 6.0 GHz only at {vctrl:.3f} V")
        points += calibrations(corner, band, [vctrl])
        if abs(points[-1].frequency - FOUT) < tolerance * FOUT:
            break
    else:
        raise measure.MeasureError(f"band {band}: VCTRL for 6.0 GHz not found in {steps} runs")
    vctrl, frequency, vbn = (np.array([getattr(point, key) for point in points])
                             for key in ("vctrl", "frequency", "vbn"))
    return {"band": band, "vctrl": points[-1].vctrl,
            "kvco": float(np.polyfit(vctrl, frequency, 1)[0]),
            "kvbn": float(np.polyfit(vbn, frequency, 1)[0]), "calibration": points[-1]}


def injection_samples(error, drift):
    """Samples (e, c(e)) from the errors of successive injected edges and the drift of the
    free-running ring in each cycle between them."""
    error = np.asarray(error, dtype=float)
    drift = np.broadcast_to(np.asarray(drift, dtype=float), (max(error.size - 1, 0),))
    return list(zip(error[:-1], drift - np.diff(error)))


def injection_shape(samples, reach=FIT_REACH, least=2):
    """Zero e0 of the correction c(e) and its least-squares slope on each side of e0.

    beta_late takes the samples with 0 < e - e0 <= reach and beta_early those with
    -reach <= e - e0 < 0.
    """
    samples = sorted(samples)
    errors = np.array([e for e, _ in samples])
    corrections = np.array([c for _, c in samples])
    if errors.size < 2 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(corrections)):
        raise measure.MeasureError("too few finite samples of the correction")
    crossing = np.nonzero((corrections[:-1] < 0) & (corrections[1:] >= 0))[0]
    if len(crossing) == 0:
        raise measure.MeasureError("the injector's correction never changes sign")
    k = crossing[0]
    zero = errors[k] - corrections[k] * (errors[k + 1] - errors[k]) / (
        corrections[k + 1] - corrections[k])
    slopes = {}
    offsets = errors - zero
    for side, pick in (("late", (offsets > 0) & (offsets <= reach)),
                       ("early", (offsets < 0) & (offsets >= -reach))):
        if np.count_nonzero(pick) < least:
            raise measure.MeasureError(
                f"{np.count_nonzero(pick)} samples of the correction on the {side} side "
                f"within {reach * 1e12:.1f} ps of its zero")
        slopes[side] = float(np.sum(offsets[pick] * corrections[pick])
                             / np.sum(offsets[pick] ** 2))
    if min(slopes.values()) <= 0:
        raise measure.MeasureError(f"the injector does not restore: slopes {slopes}")
    return {"beta_late": slopes["late"], "beta_early": slopes["early"], "zero": float(zero)}


def behavioural_ring(corner, preset, injection):
    """Parameters of ring_osc_beh fitted to the transistor ring at this corner, and the
    calibration of the settling deck with them.

    The transistor ring pulls VBN a few millivolts below the value that the bias gives into
    the behavioural ring's small load, so f0 is corrected by one free-running run of the
    settling deck at the preset VCTRL. The model's frequency is linear in f0, so that run
    also gives the corrected deck's calibration, its window delay scaled to the new period.
    The behavioural ring pulls toward the centre of the PULSE that it sees, so that run has
    INJ high with the ring's beta at 0, and the injector's zero after PREF is placed from the
    centre that it times.
    """
    calibration = preset["calibration"]
    ring = {"f0": calibration.frequency, "bandref": preset["band"], "bandstep": 0,
            "kvco": preset["kvbn"], "vmid": calibration.vbn,
            "beta": 0.0, "early": injection["beta_early"] / injection["beta_late"], "zero": 0.0}
    model = free_running(corner, preset["band"], calibration.vctrl, ring, calibrate=True,
                         pulse=True)
    if model.pulse_centre is None:
        raise measure.MeasureError("the settling ring's calibration did not time PULSE")
    shift = model.frequency - calibration.frequency
    ring["f0"] -= shift
    ring["beta"] = injection["beta_late"]
    ring["zero"] = injection["zero"] - model.pulse_centre
    settling = Calibration(vctrl=model.vctrl, frequency=model.frequency - shift, vbn=model.vbn,
                           window_delay=model.window_delay * model.frequency
                           / (model.frequency - shift),
                           pref_delay=model.pref_delay, pulse_centre=model.pulse_centre)
    return ring, settling


# BALANCE

def injection_balance(calibration, kvco, injection):
    """VCTRL at which the injector, with NODE on PREF, takes out the free-running drift.

    The PFD balances with the windowed NODE edge near PREF, where the injector corrects by
    beta times the distance to its zero, so the ring must drift by that much a cycle. With
    beta and the zero from single injections this lands 0.8 mV below the settling balance at
    tt.
    """
    zero = injection["zero"]
    beta = injection["beta_early"] if zero > 0 else injection["beta_late"]
    frequency = RATIO / (TREF - beta * zero)
    return calibration.vctrl + (frequency - calibration.frequency) / kvco


def secant_balance(charges_at, first, resolution, reach, trials):
    """VCTRL at which the net charge is zero, by the secant on the charge.

    charges_at(presets) runs trials side by side and returns their charges, which must fall
    as VCTRL rises. The first two presets run together. Each estimate comes from the nearest
    trial on each side of the zero once the trials bracket it, else from the two trials with
    the least charge. The search ends when an estimate lies within resolution of a trial.
    """
    guess = sum(first) / 2
    points = list(zip(first, charges_at(list(first))))
    while True:
        positive = [p for p in points if p[1] > 0]
        negative = [p for p in points if p[1] <= 0]
        if positive and negative:
            pair = [min(positive, key=lambda p: p[1]), max(negative, key=lambda p: p[1])]
        else:
            pair = sorted(points, key=lambda p: abs(p[1]))[:2]
        (v1, q1), (v2, q2) = pair
        slope = (q2 - q1) / (v2 - v1)
        if not slope < 0:
            raise measure.MeasureError(
                f"the net charge does not fall with VCTRL ({q1 * 1e15:+.3f} fC at "
                f"{v1:.4f} V, {q2 * 1e15:+.3f} fC at {v2:.4f} V)")
        estimate = v1 - q1 / slope
        if abs(estimate - guess) > reach:
            raise measure.MeasureError(
                f"no sign change of the net charge within {reach * 1e3:.1f} mV of "
                f"{guess:.4f} V (secant at {estimate:.4f} V)")
        if min(abs(estimate - v) for v, _ in points) <= resolution:
            return estimate, points
        if len(points) >= trials:
            raise measure.MeasureError(f"the balance did not converge in {trials} trials")
        points += list(zip([estimate], charges_at([estimate])))


# LOOP RUNS

TRIAL_PROBES = ["v(ref)", "v(xcore.pref)", "v(xcore.node)", "v(xcore.win)",
                "v(xcore.vctrl)", f"v({C1_NODE})"]
STEP_PROBES = ["v(ref)", "v(xcore.pref)", "v(xcore.node)", "v(xcore.win)", "v(clkout)",
               "v(xcore.vctrl)", f"v({C1_NODE})", "i(vcore)"]


def filter_charge(waves, cscale, start, stop):
    """Charge into C1 and C2 between two instants."""
    charge = 0.0
    for probe, capacitance in ((f"v({C1_NODE})", C1), ("v(xcore.vctrl)", C2)):
        values = np.interp([start, stop], waves["time"], waves[probe])
        charge += capacitance * cscale * (values[1] - values[0])
    return charge


class Loop:
    """The loop at N = 24 with injection on: settling (ring given) or transistors alone.

    Every run starts the ring in phase with the window on the injected edge, and the hold
    switch is closed from the start.
    """

    def __init__(self, corner, band, calibration, kvco, ring=None, cycles=TRIAL_CYCLES,
                 slotted=True):
        self.corner = corner
        self.slotted = slotted
        self.band = band
        self.calibration = calibration
        self.kvco = kvco
        self.ring = ring
        self.cycles = cycles
        self.name = "settling" if ring is not None else "transistor"
        self.start_error = 0.0
        self.kick = 0.0
        self.trials = []
        self.locks = {}

    def measure_kick(self, vctrl):
        """Step of VCTRL as the deck starts with the hold switch closed.

        A uic start with the hold switch closed lifts VCTRL above C1 while the bias and the
        pump come up, by about 1.2 mV within the first nanosecond (tt), and C2 would share
        it with C1 over many reference cycles. Every run therefore presets VCTRL and CPOUT
        lower by this step, so that VCTRL and C1 start equal.
        """
        probes = ["v(xcore.vctrl)", f"v({C1_NODE})"]
        text = deck(self.corner, f"girth-lock {self.name} start", self.band, vctrl, KICK_SPAN,
                    probes, ring=self.ring, inj=1, track=1)
        waves = simulate(self.corner, f"{self.name}_start", text, probes)
        self.kick = float(waves["v(xcore.vctrl)"][-1] - waves[f"v({C1_NODE})"][-1])
        return self.kick

    def run(self, label, vctrl, cycles, probes, step_at_cycle=None, slotted=None):
        edge = reference_start(self.calibration, self.kvco, vctrl, self.start_error)
        text = deck(self.corner, f"girth-lock {self.name} {label}", self.band, vctrl,
                    edge + (cycles + 0.25) * TREF, probes, ring=self.ring, first_edge=edge,
                    step_at_cycle=step_at_cycle, kick=self.kick, inj=1, track=1)
        return simulate(self.corner, f"{self.name}_{label}", text, probes,
                        slotted=self.slotted if slotted is None else slotted)

    def trial(self, vctrl, index):
        """Net charge through the hold switch over the trial, and the last timing error."""
        waves = self.run(f"trial{index:02d}", vctrl, self.cycles - 0.4, TRIAL_PROBES)
        return self.trial_figures(waves)

    def trial_figures(self, waves, last=None):
        ref = rises(waves, "v(ref)", self.corner.vdd)[:last]
        start = ref[0] - TREF / 2
        charge = filter_charge(waves, self.corner.cscale, start, start + self.cycles * TREF)
        error = errors_from(waves, self.corner.vdd, ref)
        return charge, float(np.mean(error[-3:]))

    def lock(self, vctrl):
        """Run with no step for the spur, then the phase step, from the trials' phase."""
        return self.run("lock", vctrl, 1 + SPUR_SPAN + TRANSISTOR_CYCLES, STEP_PROBES,
                        1 + SPUR_SPAN)

    def lock_trial(self, vctrl, index):
        """A secant step on the transistors that is run on as the lock run.

        The step comes after the trial's cycles, and every trial starts from the same phase,
        so the cycles before the step are a trial like the others.
        """
        waves = self.lock(vctrl)
        self.locks[vctrl] = waves
        return self.trial_figures(waves, self.cycles)

    def trials_at(self, presets):
        first = len(self.trials)
        run = self.trial
        if self.ring is None and first >= 2 and len(presets) == 1:
            run = self.lock_trial
        with ThreadPoolExecutor(max_workers=len(presets)) as pool:
            results = list(pool.map(run, presets, range(first, first + len(presets))))
        self.trials += [(v, charge, error) for v, (charge, error) in zip(presets, results)]
        return [charge for charge, _ in results]

    def lock_at(self, balance, resolution):
        """The lock run nearest the balance, run again there if none lies within resolution."""
        near = [v for v in self.locks if abs(v - balance) <= resolution]
        if near:
            vctrl = min(near, key=lambda v: abs(v - balance))
            return vctrl, self.locks[vctrl]
        return balance, self.lock(balance)

    def drift_step(self, drift):
        """VCTRL change that moves the ring by the given drift a reference cycle."""
        return drift * FOUT / (self.kvco * TREF)

    def find_balance(self, first, resolution, trials):
        reach = self.drift_step(BALANCE_REACH)
        balance, _ = secant_balance(self.trials_at, first, resolution, reach, trials)
        return balance

    def error_at(self, vctrl):
        """Settled error at a preset, interpolated between the two trials nearest to it."""
        nearest = sorted(self.trials, key=lambda trial: abs(trial[0] - vctrl))[:2]
        (v1, _, e1), (v2, _, e2) = nearest
        return e1 + (e2 - e1) * (vctrl - v1) / (v2 - v1)


# MODEL AT THIS CORNER

def single_injections(corner, preset):
    """Injection strength, zero and reach at the 6 GHz point, from single injections into the
    free-running ring: the model's own definition of beta."""
    found = ringruns.injections(corner, preset["band"], preset["vctrl"], FOUT)
    keys = ("beta_late", "beta_early", "inj_zero_s", "inj_reach_s")
    missing = [key for key in keys + ("curve",) if key not in found]
    if missing:
        raise measure.MeasureError(f"single injections gave no {', '.join(missing)}")
    values = {key: float(found[key]) for key in keys}
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError(f"single injections gave a value not finite: {values}")
    return values | {"curve": [tuple(float(value) for value in point)
                               for point in found["curve"]]}


def model_parameters(corner, preset, single, pump, loop_filter, laws):
    """Parameters of the loop model from what this bench measures at its 6 GHz point.

    The band at the preset carries the ring's line through the preset calibration with the
    preset's Kvco, and every other band is left at 0 Hz, so that the model runs at this band.
    The bench runs at 6 GHz only, so the 4 GHz keys repeat the 6 GHz ones, which the model
    weighs by how far the ring lies below 6 GHz. The pump at the ratio's code is measured and
    the other codes follow 2.5 uA*N/24 from it. The step response runs with the hold switch
    closed and the bias settled, so the held leakage is left at 0 and the restart time at
    three reference cycles. The pump's pulse laws come from the same deck as the model bench's.
    The step run never closes the preset switches, so VPRE is left at mid-window.
    """
    calibration, kvco = preset["calibration"], preset["kvco"]
    law = [calibration.frequency + kvco * (v - calibration.vctrl) for v in loopmodel.WINDOW]
    band_f = [law if band == preset["band"] else [0.0] * 3 for band in range(loopmodel.BANDS)]
    code = pumpruns.code_of(RATIO)
    middle = pumpruns.MIDDLE
    scale = [(16 + 2 * k) / RATIO for k in pumpruns.CODES]
    r1, c1, c2 = loop_filter
    return {
        "corner": corner.name, "temp": corner.temp, "vdd": corner.vdd,
        "vpre": loopmodel.WINDOW[1], "fref": FREF, "r1": r1, "c1": c1, "c2": c2, "band_f": band_f,
        "icp_up": [pump["up"][code][middle] * k for k in scale],
        "icp_dn": [pump["down"][code][middle] * k for k in scale],
        "fast_gain": pump["fast_gain"],
        "beta_late": single["beta_late"], "beta_early": single["beta_early"],
        "beta_late_4g": single["beta_late"], "beta_early_4g": single["beta_early"],
        "inj_reach_s": single["inj_reach_s"], "inj_zero_s": single["inj_zero_s"],
        "inj_zero_4g_s": single["inj_zero_s"], "leak_a": 0.0, "bias_restart_s": 3 * TREF,
        **loopmodel.injection_table(single["curve"], single["inj_zero_s"]),
        **loopmodel.injection_table(single["curve"], single["inj_zero_s"], "_4g"),
        **pumpruns.law_parameters(laws),
    }


# FIGURES

def settling_figures(waves, corner):
    """Lock, timing error, spur and drift over the STEP_CYCLES after the phase step."""
    ref = rises(waves, "v(ref)", corner.vdd)
    after = ref[-(STEP_CYCLES + 1):]
    if len(ref) < STEP_CYCLES + 2:
        raise measure.MeasureError("the run has fewer reference cycles than the lock window")
    out = rises(waves, "v(clkout)", corner.vdd)
    counts = output_counts(waves, corner.vdd, after)
    error = errors_from(waves, corner.vdd, after[:-1])
    late = error[-LOCK_ERROR_CYCLES:]
    window = after[-(LOCK_ERROR_CYCLES + 1):]
    locked = int(np.all(counts == RATIO) and np.max(np.abs(late)) <= LOCK_ERROR_LIMIT)
    c1 = np.interp([window[0], window[-1]], waves["time"], waves[f"v({C1_NODE})"])
    return {
        "locked": locked,
        "counts": counts,
        "error_ps": float(np.max(np.abs(late)) * 1e12),
        "spur_dbc": measure.spur_dbc(out[(out >= window[0]) & (out < window[-1])], FREF,
                                     SPUR_HARMONICS),
        "drift_uv_per_cycle": (c1[1] - c1[0]) / LOCK_ERROR_CYCLES * 1e6,
        "error": error,
    }


def settled_from(error, limit=SETTLED_CORRECTION):
    """First cycle from which every change of the error to the next cycle is within limit.

    In lock the error changes by the injector's correction less the drift, which is
    beta times the error still to be pulled in.
    """
    steps = np.abs(np.diff(np.asarray(error, dtype=float)))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise measure.MeasureError("too few timing errors to find the settled cycles")
    unsettled = np.flatnonzero(steps > limit)
    return 0 if unsettled.size == 0 else int(unsettled[-1] + 1)


def transistor_figures(waves, corner, calibration, kvco):
    """Spur, period spread, drift and power in lock, then count and correction after the
    phase step.

    The run injects from the first reference edge on, and REF steps at edge 1 + SPUR_SPAN.
    Cycles are discarded until the injector's correction settles, and at least
    SPUR_MIN_CYCLES whole cycles before the step must remain. The step delays REF, so the
    first error after it must be negative (NODE early against PREF) and must shrink back
    within the lock limit. The first error after the step already carries one injection,
    which takes back beta of the step, so the step must move the error by at least a quarter
    of its size (beta up to 0.75). The drift is the free-running ring's at the mean VCTRL of
    the spur cycles, which the injector removes in every cycle. The settled error is the mean
    error over the last SPUR_MIN_CYCLES cycles before the step.
    """
    ref = rises(waves, "v(ref)", corner.vdd)
    step = 1 + SPUR_SPAN
    if len(ref) < step + TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError("the transistor run has too few reference cycles")
    error = errors_from(waves, corner.vdd, ref[:step + TRANSISTOR_CYCLES])
    before, after = error[:step], error[step:]
    settled = settled_from(before)
    if step - settled < SPUR_MIN_CYCLES:
        raise measure.MeasureError(
            f"only {step - settled} settled cycles before the step, {SPUR_MIN_CYCLES} needed")
    span = np.append(ref[settled:step], ref[step - 1] + TREF)
    out = rises(waves, "v(clkout)", corner.vdd)
    vctrl = measure.time_average(waves["time"], waves["v(xcore.vctrl)"], span[0], span[-1])
    cycles = ref[step:step + TRANSISTOR_CYCLES + 1]
    counts = output_counts(waves, corner.vdd, cycles)
    lines = measure.spur_lines(out[(out >= span[0]) & (out < span[-1])], FREF, SPUR_HARMONICS)
    right_sign = after[0] < 0 and after[0] - before[-1] < -PHASE_STEP / 4
    settles = abs(after[-1]) < abs(after[0]) and abs(after[-1]) <= LOCK_ERROR_LIMIT
    return {
        "spur_dbc": max(lines),
        "spur_lines": lines,
        "period_spread_ps": measure.period_spread(out, span, RATIO) * 1e12,
        "spur_cycles": len(span) - 1,
        "drift_ps": nominal_drift(calibration, kvco, vctrl) * 1e12,
        "power_mw": measure.average_power(waves["time"], waves["i(vcore)"], corner.vdd,
                                          span[0], span[-1]) * 1e3,
        "charge_fc_per_cycle": filter_charge(waves, corner.cscale, span[0], span[-1])
        / (len(span) - 1) * 1e15,
        "counts": counts,
        "error": after,
        "settled_error": float(np.mean(before[-SPUR_MIN_CYCLES:])),
        "count_ok": int(np.all(counts == RATIO)),
        "correction_ok": int(right_sign and settles),
        "error_ps": float(abs(after[-1]) * 1e12),
    }


def step_beta(error, drift, zero, reach=FIT_REACH):
    """Slope of the transistor loop's correction against its error after the phase step,
    through the injector's zero.

    The step leaves NODE early, so the samples (e, c(e)) of the cycles after it lie on the
    early side, and those within reach of the zero give the slope, as injection_shape takes
    beta_early. The loop's slope also carries the pump's share of the correction.
    """
    samples = injection_samples(error, drift)
    offsets = np.array([e for e, _ in samples]) - zero
    corrections = np.array([c for _, c in samples])
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(corrections))):
        raise measure.MeasureError("an error after the step is not finite")
    pick = (offsets < 0) & (offsets >= -reach)
    if np.count_nonzero(pick) < 2:
        raise measure.MeasureError(
            f"{np.count_nonzero(pick)} cycles after the step within {reach * 1e12:.1f} ps "
            "early of the injector's zero, 2 needed")
    return float(np.sum(offsets[pick] * corrections[pick]) / np.sum(offsets[pick] ** 2))


def step_error_pct(transistor_errors, model_errors, step, transistor_settled, model_settled):
    """Largest distance of the model's phase-step response from the transistors', in percent of
    the step.

    The response of each loop is its timing error of the injected edge in every cycle after
    the step, less its own settled error before the step, so that a static offset that the two
    loops hold apart does not count. The figure is the largest difference between the two
    responses over the cycles, taken cycle by cycle, as a share of the step's size. Both
    sequences must hold the same cycles, from the first after the step.
    """
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        if errors.ndim != 1 or errors.size == 0:
            raise measure.MeasureError(f"the {name} step response holds no cycles")
        if not np.all(np.isfinite(errors)):
            raise measure.MeasureError(f"the {name} step response holds a value not finite")
    if transistor_errors.size != model_errors.size:
        raise measure.MeasureError(
            f"{transistor_errors.size} transistor cycles against {model_errors.size} of the model")
    if not np.all(np.isfinite([transistor_settled, model_settled])):
        raise measure.MeasureError("a settled error before the step is not finite")
    if not (np.isfinite(step) and step > 0):
        raise measure.MeasureError(f"the phase step must be positive, not {step!r}")
    difference = (model_errors - model_settled) - (transistor_errors - transistor_settled)
    return float(np.max(np.abs(difference)) / step * 100)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        print("usage: python3 -m girth.loopbench loop|model", file=sys.stderr)
        return 2
    corner = spice.Corner()

    # RING AT THE CORNER, ON TRANSISTORS
    preset = ring_preset(corner)
    kvco = preset["kvco"]
    show("band_6g", preset["band"])
    show("vctrl_6g", preset["vctrl"], 6)
    show("kvco_ghz_per_v", kvco / 1e9)

    # SINGLE INJECTIONS AND THE PUMP
    single = single_injections(corner, preset)
    pump = pumpruns.pump_currents(corner, codes=(pumpruns.code_of(RATIO),),
                                  levels=(pumpruns.MIDDLE,))
    show("beta_late_single", single["beta_late"])
    show("beta_early_single", single["beta_early"])
    show("inj_zero_single_ps", single["inj_zero_s"] * 1e12)
    show("inj_reach_single_ps", single["inj_reach_s"] * 1e12)
    if argv[1] == "model":
        raise spice.SimulationError("the behavioural model of the loop is not built yet")
    injection = {"beta_late": single["beta_late"], "beta_early": single["beta_early"],
                 "zero": single["inj_zero_s"]}

    # SETTLING RUN WITH BEHAVIOURAL RING AND DIVIDERS
    ring, calibration = behavioural_ring(corner, preset, injection)
    show("pulse_centre_ps", calibration.pulse_centre * 1e12)
    # The loop holds the windowed edge where the PFD balances, near PREF, wherever the
    # injector's zero lies, so the trials start there.
    settling = Loop(corner, preset["band"], calibration, kvco, ring)
    settling.measure_kick(preset["vctrl"])
    step = settling.drift_step(TRIAL_DRIFT)
    guess = injection_balance(preset["calibration"], kvco, injection)
    show("vctrl_guess", guess, 6)
    balance = settling.find_balance((guess - step / 2, guess + step / 2), BALANCE_RESOLUTION,
                                    BALANCE_TRIALS)
    for index, (vctrl, charge, error) in enumerate(settling.trials):
        print(f"settling trial {index}: {vctrl:.5f} V, {charge * 1e15:+.4f} fC, "
              f"error {error * 1e12:+.2f} ps")
    show("vctrl_balance", balance, 6)
    show("vctrl_start_step_uv", settling.kick * 1e6)
    settling.start_error = settling.error_at(balance)

    # TRANSISTORS ALONE, STARTED IN THE SETTLING RUN'S PHASE
    transistor = Loop(corner, preset["band"], preset["calibration"], kvco,
                      cycles=TRANSISTOR_TRIAL_CYCLES, slotted=False)
    transistor.start_error = settling.start_error
    transistor.measure_kick(balance)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_step = pool.submit(settling.run, "step", balance, 2 + STEP_CYCLES, STEP_PROBES,
                                    2, slotted=False)
        refined = transistor.find_balance((balance - step / 2, balance + step / 2),
                                          TRANSISTOR_RESOLUTION, TRANSISTOR_TRIALS)
        locked_at, waves = transistor.lock_at(refined, TRANSISTOR_RESOLUTION)
        checked = transistor_figures(waves, corner, preset["calibration"], kvco)
        settled = settling_figures(settling_step.result(), corner)
    for index, (vctrl, charge, error) in enumerate(transistor.trials):
        print(f"transistor trial {index}: {vctrl:.5f} V, "
              f"{charge / TRANSISTOR_TRIAL_CYCLES * 1e15:+.4f} fC per cycle, "
              f"error {error * 1e12:+.2f} ps")
    print("transistor counts: " + " ".join(str(count) for count in checked["counts"]))
    print("transistor error ps: " + " ".join(f"{e * 1e12:.2f}" for e in checked["error"]))

    show("locked_settling", settled["locked"])
    show("error_settling_ps", settled["error_ps"])
    show("spur_settling_dbc", settled["spur_dbc"])
    show("vctrl_drift_uv_per_cycle", settled["drift_uv_per_cycle"])
    show("vctrl_balance_transistor", refined, 6)
    show("vctrl_transistor", locked_at, 6)
    show("count_transistor", checked["count_ok"])
    show("correction_transistor", checked["correction_ok"])
    show("error_transistor_ps", checked["error_ps"])
    show("locked", int(settled["locked"] and checked["count_ok"] and checked["correction_ok"]))
    show("spur_cycles", checked["spur_cycles"])
    show("drift_ps", checked["drift_ps"])
    show("charge_fc_per_cycle", checked["charge_fc_per_cycle"])
    for harmonic, line in enumerate(checked["spur_lines"], start=1):
        show(f"spur_k{harmonic}_dbc", line)
    show("spur_dbc", checked["spur_dbc"])
    show("period_spread_ps", checked["period_spread_ps"])
    show("power_mw", checked["power_mw"])
    show("beta_early_step", step_beta(checked["error"], checked["drift_ps"] * 1e-12,
                                      single["inj_zero_s"]))

    # MODEL ON THE SAME PHASE STEP
    laws = pumpruns.pulse_laws(corner, pump)
    params = model_parameters(corner, preset, single, pump, pumpruns.corner_filter(corner), laws)
    model = loopmodel.step_response(params, PHASE_STEP, TRANSISTOR_CYCLES,
                                    corner.folder / "model", ratio=RATIO)
    print("model error ps: " + " ".join(f"{e * 1e12:.2f}" for e in model))
    show("icp_up_ua", params["icp_up"][pumpruns.code_of(RATIO)] * 1e6)
    show("icp_dn_ua", params["icp_dn"][pumpruns.code_of(RATIO)] * 1e6)
    show("settled_transistor_ps", checked["settled_error"] * 1e12)
    show("settled_model_ps", model.settled * 1e12)
    show("step_error_pct", step_error_pct(checked["error"], model, PHASE_STEP,
                                          checked["settled_error"], model.settled))
    show("cpu_s", spice.cpu_seconds(), 5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
