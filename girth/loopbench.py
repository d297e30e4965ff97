"""Closed-loop benches of girth-lock at one corner.

The whole transistor loop costs about 13 s of CPU for each reference cycle, so the balance
search and the 128-cycle step response (about 360 cycles) would take over an hour a corner.
The loop bench therefore uses the two-run arrangement: a settling run with a behavioural ring
and dividers fitted at the corner, and ten reference cycles on transistors alone after a phase
step, started at the balance that the settling run found with the window on the injected edge.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from girth import measure, spice

FREF = 250e6
TREF = 1 / FREF
RATIO = 24
NSEL = (RATIO - 16) // 2
FOUT = RATIO * FREF
TOUT = 1 / FOUT

# RUN LENGTHS IN REFERENCE CYCLES
SETTLE_CYCLES = 6
TRIAL_CYCLES = 30
STEP_CYCLES = 128
LOCK_COUNT_CYCLES = 64
LOCK_ERROR_CYCLES = 32
TRANSISTOR_CYCLES = 10
INJECTION_CYCLES = 14
LOCK_ERROR_LIMIT = 10e-12
BALANCE_RESOLUTION = 1e-3
PHASE_STEP = 0.2 * TOUT
DETUNE = 1e-3

# LOOP FILTER BEFORE CSCALE
C1 = 70e-12
C2 = 5e-12
C1_NODE = "xcore.xfilter.zero"

FIRST_EDGE = 0.5e-9
EDGE = 20e-12
# Steps of 3 ps stall the transistor loop with "timestep too small", so it runs at 2 ps. The
# settling run stalls at 4 ps too, even with backward-Euler damping, so it also runs at 2 ps.
# A run that stalls is rerun at half the step.
MAX_STEP = 2e-12
SETTLING_STEP = 2e-12
SETTLING_OPTIONS = ""
WORKERS = 3

SETTLING_CELLS = {"ring_osc": "ring_osc_beh", "tspc_div2": "tspc_div2_beh",
                  "counter": "counter_beh"}


def controls(band, inj=1, track_at=None, rstn_at=0.0):
    """Logic levels as the logic holds them during a run, each behind 1 kOhm."""
    levels = {"EN": 1, "INJ": inj, "FAST": 0, "PRESET": 0, "PD": 0}
    for bit in range(5):
        levels[f"BAND{bit}"] = (band >> bit) & 1
    for bit in range(3):
        levels[f"NSEL{bit}"] = (NSEL >> bit) & 1
        levels[f"ICP{bit}"] = (NSEL >> bit) & 1
    lines = [f"v{name.lower()} {name.lower()}_drive 0 {{{level}*vdd}}"
             for name, level in levels.items()]
    for name, at in (("TRACK", track_at), ("RSTN", rstn_at)):
        if at is None:
            lines.append(f"v{name.lower()} {name.lower()}_drive 0 0")
        else:
            lines.append(f"v{name.lower()} {name.lower()}_drive 0 "
                         f"pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {{vdd}})")
        levels[name] = None
    lines += [f"r{name.lower()} {name.lower()}_drive {name.lower()} 1k" for name in levels]
    return "\n".join(lines)


def reference(cycles, step_at_cycle=None):
    """The 250 MHz reference as PWL edges, with an optional phase step."""
    points = ["0 0"]
    for k in range(cycles + 1):
        shift = PHASE_STEP if step_at_cycle is not None and k >= step_at_cycle else 0.0
        rise = FIRST_EDGE + k * TREF + shift
        fall = rise + TREF / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "vref ref_drive 0 pwl(" + " ".join(points) + ")"


def settling_core(ring):
    """girth_core with the behavioural ring and dividers, the ring fitted at the corner."""
    text = (spice.ROOT / "spice/girth_core.sp").read_text()
    text = text.replace(".subckt girth_core ", ".subckt girth_core_settling ")
    text = text.replace(".ends girth_core", ".ends girth_core_settling")
    ring_params = " ".join(f"{key}={value:.6g}" for key, value in ring.items())
    for cell, model in SETTLING_CELLS.items():
        extra = f" {ring_params} hstep={SETTLING_STEP:.1e}" if cell == "ring_osc" else ""
        text, count = re.subn(rf" {cell}$", f" {model}{extra}", text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"girth_core has {count} instances of {cell}")
    return text


def deck(corner, title, band, vctrl, cycles, probes, ring=None, step_at_cycle=None, **options):
    stop = FIRST_EDGE + (cycles + 0.5) * TREF
    core, extra, step, damping = "girth_core", "", MAX_STEP, ""
    if ring is not None:
        core, step, damping = "girth_core_settling", SETTLING_STEP, SETTLING_OPTIONS
        extra = f".include {spice.ROOT / 'spice/behavioural.sp'}\n{settling_core(ring)}"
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
{reference(cycles + 1, step_at_cycle)}
rref ref_drive ref_source 1k
xref1 ref_source ref_inverted vdd_bench 0 bench_inverter
xref2 ref_inverted ref vdd_bench 0 bench_inverter

* LOGIC LEVELS
{controls(band, **options)}

* CORE AND CLOCK-TREE LOAD
xcore ref en inj band0 band1 band2 band3 band4 nsel0 nsel1 nsel2 icp0 icp1 icp2 fast
+ track preset pd rstn clkout divclk state0 state1 state2 vdd 0 {core}
cload clkout 0 {{50f*cscale}}

.ic v(xcore.vctrl)={vctrl:.6f} v({C1_NODE})={vctrl:.6f}
.options method=trap reltol=1e-3 {damping}
.tran 1p {stop:.6e} 0 {step:.1e} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat {' '.join(probes)}
echo DONE
.endc
.end
"""


def simulate(corner, name, text, probes, retries=2):
    """Run a deck, halving its maximum step each time the transient stalls."""
    for attempt in range(retries + 1):
        try:
            folder, _ = spice.run_deck(corner.folder, name, text)
            return measure.read_wrdata(folder / "waves.dat", probes)
        except spice.StepError:
            if attempt == retries:
                raise
            print(f"{name}: the transient stalled, rerun at half the step")
            text = halve_step(text)
            name = f"{name}_half"


def halve_step(text):
    def half(match):
        return f"{match.group(1)}{float(match.group(2)) / 2:.2e}{match.group(3)}"

    text, count = re.subn(r"^(\.tran 1p \S+ 0 )(\S+)( uic)$", half, text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError("the deck has no .tran line to change")
    return re.sub(r"(hstep=)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.2e}", text)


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
    return measure.timing_error(windowed_rises(waves, vdd), pref[pref >= ref[0]])


# RING AT THE CORNER

def free_running(corner, band, vctrl, ring=None):
    """Free-running frequency and VBN of the ring in the loop, injection off, filter held."""
    probes = ["v(xcore.node)", "v(xcore.vbn)"]
    kind = "ring" if ring is None else "model"
    waves = simulate(corner, f"{kind}_b{band:02d}_{vctrl * 1e3:.1f}mv",
                     deck(corner, "girth-lock free-running ring", band, vctrl, 1, probes,
                          ring=ring, inj=0, rstn_at=None), probes)
    edges = rises(waves, "v(xcore.node)", corner.vdd)
    edges = edges[edges > FIRST_EDGE + 1e-9]
    if len(edges) < 8:
        raise measure.MeasureError(f"band {band} at {vctrl:.3f} V: {len(edges)} ring edges")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    vbn = float(np.interp(edges[-1], waves["time"], waves["v(xcore.vbn)"]))
    return frequency, vbn


def ring_preset(corner, window=(0.20, 0.45)):
    """Band and VCTRL for a free-running 6.0 GHz, and the ring's gain against VBN there."""
    middle = sum(window) / 2
    low, high = 0, 31
    frequencies = {}
    while low < high:
        band = (low + high) // 2
        frequencies[band] = free_running(corner, band, middle)[0]
        if frequencies[band] < FOUT:
            low = band + 1
        else:
            high = band
    band = low
    if band not in frequencies:
        frequencies[band] = free_running(corner, band, middle)[0]
    if band > 0 and frequencies[band] > FOUT:
        if band - 1 not in frequencies:
            frequencies[band - 1] = free_running(corner, band - 1, middle)[0]
        if abs(frequencies[band - 1] - FOUT) < abs(frequencies[band] - FOUT):
            band -= 1

    points = [(middle, *free_running(corner, band, middle))]
    vctrl = middle
    for _ in range(3):
        other = vctrl + (0.02 if vctrl < middle + 0.05 else -0.02)
        points.append((other, *free_running(corner, band, other)))
        (v1, f1, _), (v2, f2, _) = points[-2], points[-1]
        if f2 == f1:
            raise measure.MeasureError("the ring frequency does not move with VCTRL")
        vctrl = v1 + (FOUT - f1) * (v2 - v1) / (f2 - f1)
        if not window[0] - 0.05 <= vctrl <= window[1] + 0.05:
            raise measure.MeasureError(f"band {band} reaches 6.0 GHz only at {vctrl:.3f} V")
        points.append((vctrl, *free_running(corner, band, vctrl)))
        if abs(points[-1][1] - FOUT) < 2e-4 * FOUT:
            break
    (v1, f1, n1), (v2, f2, n2) = points[-2], points[-1]
    return {"band": band, "vctrl": v2, "frequency": f2, "vbn": n2,
            "kvco": (f2 - f1) / (v2 - v1), "kvbn": (f2 - f1) / (n2 - n1)}


def injection_fit(corner, preset):
    """Correction per injection against timing error, on transistors.

    The ring runs detuned by DETUNE each way with injection on and the filter held, so each
    reference cycle moves the error by the drift d less the injector's correction c(e).
    Both runs give samples of c(e) = d - (e(k+1) - e(k)). The zero of c is the injector's
    balance against PREF, and its slope on each side is beta.
    """
    probes = ["v(xcore.pref)", "v(xcore.node)", "v(xcore.pulse)"]

    def detuned(sign):
        vctrl = preset["vctrl"] - sign * DETUNE * FOUT / preset["kvco"]
        return simulate(corner, f"inject{'_slow' if sign > 0 else '_fast'}",
                        deck(corner, "girth-lock injection fit", preset["band"], vctrl,
                             INJECTION_CYCLES, probes, rstn_at=None), probes)

    samples = []
    centres = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(detuned, (+1, -1)))
    for sign, waves in zip((+1, -1), runs):
        pref = rises(waves, "v(xcore.pref)", corner.vdd)
        error = measure.timing_error(rises(waves, "v(xcore.node)", corner.vdd), pref)
        drift = sign * DETUNE * TREF
        samples += [(e, drift - step) for e, step in zip(error[1:-1], np.diff(error[1:]))]
        opens = rises(waves, "v(xcore.pulse)", corner.vdd)
        closes = measure.crossings(waves["time"], waves["v(xcore.pulse)"], corner.vdd / 2, "fall")
        last = opens[-1]
        centres.append((last + closes[closes > last][0]) / 2 - pref[pref <= last + TOUT][-1])
    return injection_shape(samples) | {"pulse_centre": float(np.mean(centres))}


def injection_shape(samples, reach=40e-12):
    """Zero and the slope on each side of sampled corrections c(e)."""
    samples = sorted(samples)
    errors = np.array([e for e, _ in samples])
    corrections = np.array([c for _, c in samples])
    crossing = np.nonzero(np.diff(np.sign(corrections)) > 0)[0]
    if len(crossing) == 0:
        raise measure.MeasureError("the injector's correction never changes sign")
    k = crossing[0]
    zero = errors[k] - corrections[k] * (errors[k + 1] - errors[k]) / (
        corrections[k + 1] - corrections[k])
    slopes = {}
    near = np.abs(errors - zero) < reach
    for side, pick in (("late", near & (errors > zero)), ("early", near & (errors < zero))):
        offsets = errors[pick] - zero
        if len(offsets) == 0:
            raise measure.MeasureError(f"no sample of the correction on the {side} side")
        slopes[side] = float(np.sum(offsets * corrections[pick]) / np.sum(offsets * offsets))
    if min(slopes.values()) <= 0:
        raise measure.MeasureError(f"the injector does not restore: slopes {slopes}")
    return {"beta_late": slopes["late"], "beta_early": slopes["early"], "zero": float(zero)}


def behavioural_ring(corner, preset, injection):
    """Parameters of ring_osc_beh fitted to the transistor ring at this corner.

    The transistor ring pulls VBN a few millivolts below the value that the bias gives into
    the behavioural ring's small load, so f0 is corrected by one free-running run of the
    settling deck at the preset VCTRL.
    """
    ring = {"f0": preset["frequency"], "bandref": preset["band"], "bandstep": 0,
            "kvco": preset["kvbn"], "vmid": preset["vbn"],
            "beta": injection["beta_late"],
            "early": injection["beta_early"] / injection["beta_late"],
            "zero": injection["zero"] - injection["pulse_centre"]}
    frequency, _ = free_running(corner, preset["band"], preset["vctrl"], ring)
    ring["f0"] -= frequency - preset["frequency"]
    return ring


# LOOP RUNS

def align_window(corner, band, vctrl, ring=None, attempts=3):
    """Release time of RSTN that puts WIN on the injected NODE edge."""
    rstn_at = FIRST_EDGE + 1.25 * TREF
    probes = ["v(xcore.pref)", "v(xcore.node)", "v(xcore.win)"]
    name = "settling" if ring is not None else "transistor"
    for attempt in range(attempts):
        waves = simulate(corner, f"align_{name}{attempt}",
                         deck(corner, "girth-lock window alignment", band, vctrl, 4, probes,
                              ring=ring, rstn_at=rstn_at), probes)
        pref = rises(waves, "v(xcore.pref)", corner.vdd)[-1]
        node = rises(waves, "v(xcore.node)", corner.vdd)
        windowed = windowed_rises(waves, corner.vdd)
        windowed = windowed[windowed > pref - TREF / 2]
        if len(windowed) == 0:
            raise measure.MeasureError("no NODE edge passed WIN in the last reference cycle")
        injected = node[np.argmin(np.abs(node - pref))]
        period = np.median(np.diff(node[-RATIO:]))
        shift = int(round((windowed[0] - injected) / period))
        if shift == 0:
            return rstn_at
        rstn_at -= shift * period
        while rstn_at < FIRST_EDGE + 0.75 * TREF:
            rstn_at += TREF
    raise measure.MeasureError("WIN could not be put on the injected edge")


class Loop:
    """The loop at N = 24 with injection on: settling (ring given) or transistors alone."""

    def __init__(self, corner, band, ring=None):
        self.corner = corner
        self.band = band
        self.ring = ring
        self.name = "settling" if ring is not None else "transistor"
        self.rstn_at = None
        self.trials = []

    def align(self, vctrl):
        self.rstn_at = align_window(self.corner, self.band, vctrl, self.ring)

    def run(self, label, vctrl, cycles, probes, step_at_cycle=None):
        text = deck(self.corner, f"girth-lock {self.name} {label}", self.band, vctrl, cycles,
                    probes, ring=self.ring, step_at_cycle=step_at_cycle,
                    track_at=FIRST_EDGE + (SETTLE_CYCLES - 1.5) * TREF, rstn_at=self.rstn_at)
        return simulate(self.corner, f"{self.name}_{label}", text, probes)

    def trial(self, vctrl, index):
        """Net charge into the filter through the hold switch over one trial."""
        probes = ["v(xcore.vctrl)", f"v({C1_NODE})"]
        waves = self.run(f"trial{index:02d}", vctrl, SETTLE_CYCLES + TRIAL_CYCLES, probes)
        start = FIRST_EDGE + (SETTLE_CYCLES - 0.5) * TREF
        window = [start, start + TRIAL_CYCLES * TREF]
        charge = 0.0
        for probe, capacitance in ((f"v({C1_NODE})", C1), ("v(xcore.vctrl)", C2)):
            values = np.interp(window, waves["time"], waves[probe])
            charge += capacitance * self.corner.cscale * (values[1] - values[0])
        return charge

    def trials_at(self, presets):
        """Trials run side by side, one ngspice each."""
        first = len(self.trials)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            charges = list(pool.map(self.trial, presets, range(first, first + len(presets))))
        self.trials += list(zip(presets, charges))
        return charges

    def find_balance(self, guess, half_width=8e-3):
        """Bisect the VCTRL preset by the sign of the net charge, to BALANCE_RESOLUTION.

        Each round tries three points inside the bracket at once, so the bracket shrinks by
        four a round for the wall time of one trial.
        """
        low, high = guess - half_width, guess + half_width
        low_charge, high_charge = self.trials_at([low, high])
        widenings = 0
        while (low_charge > 0) == (high_charge > 0):
            widenings += 1
            if widenings > 3:
                raise measure.MeasureError("no sign change of the net charge near the preset")
            width = high - low
            if low_charge > 0:
                low, low_charge = high, high_charge
                high = low + 2 * width
                (high_charge,) = self.trials_at([high])
            else:
                high, high_charge = low, low_charge
                low = high - 2 * width
                (low_charge,) = self.trials_at([low])
        if not low_charge > 0 >= high_charge:
            raise measure.MeasureError("the net charge rises with VCTRL: the loop sign is wrong")
        while high - low > BALANCE_RESOLUTION * (1 + 1e-6):
            points = [low + (high - low) * k / 4 for k in (1, 2, 3)]
            charges = self.trials_at(points)
            for point, charge in zip(points, charges):
                if charge > 0:
                    low = point
            for point, charge in zip(reversed(points), reversed(charges)):
                if charge <= 0:
                    high = point
            if high < low:
                raise measure.MeasureError("the net charge changes sign more than once")
        return (low + high) / 2


STEP_PROBES = ["v(ref)", "v(xcore.pref)", "v(xcore.node)", "v(xcore.win)", "v(clkout)",
               "v(xcore.vctrl)", f"v({C1_NODE})", "i(vcore)"]


def output_counts(waves, vdd, ref):
    """CLKOUT rises between successive injected edges, one count for each cycle of ref.

    A CLKOUT rise can fall within a few picoseconds of the REF input edge, so a count
    between REF edges flips with the smallest phase move. The injected NODE edge that
    passes WIN comes from the same ring and is never near a CLKOUT rise.
    """
    injected = windowed_rises(waves, vdd)
    index = np.searchsorted(injected, ref - TREF / 2)
    if index[-1] >= len(injected) or np.any(np.diff(index) != 1):
        raise measure.MeasureError("a reference cycle has no injected edge of its own")
    return measure.counts_per_cycle(injected[index], rises(waves, "v(clkout)", vdd))


def settling_figures(waves, corner):
    """Lock, timing error, spur and drift over the end of the settling run."""
    ref = rises(waves, "v(ref)", corner.vdd)
    last = ref[-(LOCK_COUNT_CYCLES + 1):]
    if len(last) < LOCK_COUNT_CYCLES + 1:
        raise measure.MeasureError("the run has fewer reference cycles than the lock window")
    out = rises(waves, "v(clkout)", corner.vdd)
    counts = output_counts(waves, corner.vdd, last)
    error = errors_from(waves, corner.vdd, ref[SETTLE_CYCLES:])
    late = error[-LOCK_ERROR_CYCLES:]
    locked = int(np.all(counts == RATIO) and np.max(np.abs(late)) <= LOCK_ERROR_LIMIT)
    c1 = np.interp([last[0], last[-1]], waves["time"], waves[f"v({C1_NODE})"])
    return {
        "locked": locked,
        "error_ps": float(np.max(np.abs(late)) * 1e12),
        "spur_dbc": measure.spur_dbc(out[(out >= last[0]) & (out < last[-1])], FREF),
        "drift_uv_per_cycle": (c1[1] - c1[0]) / LOCK_COUNT_CYCLES * 1e6,
        "error": error,
    }


def transistor_figures(waves, corner):
    """Count, sign of the correction and power over the ten cycles after the phase step.

    The step delays REF, so the first error after it must be negative (NODE early against
    PREF) and must shrink back within the lock limit.
    """
    ref = rises(waves, "v(ref)", corner.vdd)
    cycles = ref[-(TRANSISTOR_CYCLES + 1):]
    if len(cycles) < TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError("the transistor run has too few reference cycles")
    counts = output_counts(waves, corner.vdd, cycles)
    after = errors_from(waves, corner.vdd, cycles)
    right_sign = after[0] < -PHASE_STEP / 2
    settles = abs(after[-1]) < abs(after[0]) and abs(after[-1]) <= LOCK_ERROR_LIMIT
    return {
        "counts": counts,
        "error": after,
        "count_ok": int(np.all(counts == RATIO)),
        "correction_ok": int(right_sign and settles),
        "error_ps": float(abs(after[-1]) * 1e12),
        "power_mw": measure.average_power(waves["time"], waves["i(vcore)"], corner.vdd,
                                          cycles[0], cycles[-1]) * 1e3,
    }


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        print("usage: python3 -m girth.loopbench loop|model", file=sys.stderr)
        return 2
    corner = spice.Corner()

    # RING AT THE CORNER, ON TRANSISTORS
    preset = ring_preset(corner)
    injection = injection_fit(corner, preset)
    show("band_6g", preset["band"])
    show("vctrl_6g", preset["vctrl"])
    show("kvco_ghz_per_v", preset["kvco"] / 1e9)
    show("beta_late", injection["beta_late"])
    show("beta_early", injection["beta_early"])
    show("inj_zero_ps", injection["zero"] * 1e12)
    if argv[1] == "model":
        raise spice.SimulationError("the behavioural model of the loop is not built yet")

    # SETTLING RUN WITH BEHAVIOURAL RING AND DIVIDERS, TEN CYCLES ON TRANSISTORS
    settling = Loop(corner, preset["band"], behavioural_ring(corner, preset, injection))
    settling.align(preset["vctrl"])
    balance = settling.find_balance(preset["vctrl"])
    for index, (vctrl, charge) in enumerate(settling.trials):
        print(f"settling trial {index}: {vctrl:.4f} V, {charge * 1e15:+.4f} fC")
    show("vctrl_balance", balance)
    transistor = Loop(corner, preset["band"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_step = pool.submit(settling.run, "step", balance, SETTLE_CYCLES + STEP_CYCLES,
                                    STEP_PROBES, SETTLE_CYCLES)
        transistor.align(balance)
        checked = transistor_figures(
            transistor.run("lock", balance, SETTLE_CYCLES + TRANSISTOR_CYCLES, STEP_PROBES,
                           SETTLE_CYCLES), corner)
        settled = settling_figures(settling_step.result(), corner)
    print("transistor counts: " + " ".join(str(count) for count in checked["counts"]))
    print("transistor error ps: " + " ".join(f"{e * 1e12:.2f}" for e in checked["error"]))

    show("locked_settling", settled["locked"])
    show("error_settling_ps", settled["error_ps"])
    show("vctrl_drift_uv_per_cycle", settled["drift_uv_per_cycle"])
    show("count_transistor", checked["count_ok"])
    show("correction_transistor", checked["correction_ok"])
    show("error_transistor_ps", checked["error_ps"])
    show("locked", int(settled["locked"] and checked["count_ok"] and checked["correction_ok"]))
    show("spur_dbc", settled["spur_dbc"])
    show("power_mw", checked["power_mw"])
    show("cpu_s", spice.cpu_seconds(), 5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
