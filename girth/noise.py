import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from girth import drift, measure, offset, spice

FREF = 250e6
BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
OFFSETS_PER_DECADE = 40
REFERENCE_DBC = -150.0
SOURCES = ("ring", "pump", "filter", "bias", "reference")

# KICKED RING RUN
# The kicks start where the drift bench starts to read the frequency. The period is then
# within 0.05 ps of its final value (ss; 0.01 ps at tt and ff), and the fit takes out the
# rest of its settling. Every other kick carries half the charge, so that the two halves of
# the ISF check that the phase shift is linear in the charge.
STEPS_PER_CYCLE = 200
KICKS = 20
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 3  # periods from one kick to the next
KICK_START = drift.SETTLE
FIT_LEAD = 2  # unkicked periods read before the first kick
# A kick disturbs the bias lines and the swing as well as the phase, and the edges keep moving
# for a few periods after it, by about half of what is left each period. Edges within GUARD
# periods of a kick are not read, and the fit carries a tail that decays by DECAY a period.
# Kicks 7 periods apart put the decay at 0.55 (tt). Kicks 3 periods apart can't tell 0.5
# from 0.8 by the residual, and at 0.5 their ISF rms lies within 2% of that of the 7-period
# kicks (tt) and of the shifts read against an unkicked run (ss, ff).
GUARD = 1.0
DECAY = 0.5
# The rest of the settling goes as exp(-t/tau) with tau near 0.3 ns at tt.
SETTLING = (0.1e-9, 0.15e-9, 0.2e-9, 0.3e-9, 0.4e-9, 0.6e-9, 0.9e-9, 1.4e-9)
# Ten samples of either charge give an ISF rms within 6% of the twenty together.
HALVING_TOLERANCE = 0.1
EDGES = tuple((node, edge) for node in ("a", "b", "c") for edge in ("rise", "fall"))
REFERENCE_EDGE = ("a", "rise")
# The three stages are drawn alike (same stack, band bank and one tap each), so node A stands
# for all of them and its phase noise counts three times.
STAGES = 3

# HELD RUNS
PHASE_POINTS = 12
SWEEP = (10, 1e3, 30e9)  # points a decade, first and last frequency
# Device flicker has died out by 100 MHz, and from there to 6 GHz the white floor of the
# held ring stays flat within 4% at every corner.
WHITE_FREQUENCY = 2e9
# Locked, the pump conducts only for the PFD reset pulse each reference cycle. That pulse is
# held within 20 to 40 ps, and the top of the range is taken.
PUMP_ON = 40e-12


class NoiseError(measure.MeasureError):
    pass


# INTEGRATION

def _spectrum(frequency, level):
    frequency = measure._increasing("frequency", frequency)
    level = measure._series("phase noise", level)
    if level.size != frequency.size:
        raise NoiseError(f"{frequency.size} frequencies but {level.size} phase noise values")
    if frequency[0] <= 0:
        raise NoiseError("frequencies must be positive")
    return frequency, level


def integrated_power(frequency, power, band=BAND):
    """Integral of a one-sided spectrum over band, exact for a power law between points."""
    frequency, power = _spectrum(frequency, power)
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {band!r}")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not the band {low:.4g} to {high:.4g} Hz")
    if np.any(power <= 0):
        raise NoiseError("a spectrum value is not positive")
    logs = np.log(frequency)
    edges = np.log([low, high])
    inside = (logs > edges[0]) & (logs < edges[1])
    log_f = np.concatenate(([edges[0]], logs[inside], [edges[1]]))
    log_p = np.interp(log_f, logs, np.log(power))
    total = 0.0
    for f1, f2, p1, p2 in zip(log_f[:-1], log_f[1:], log_p[:-1], log_p[1:]):
        slope = (p2 - p1) / (f2 - f1)
        start = math.exp(p1 + f1)
        if abs(slope + 1) < 1e-9:
            total += start * (f2 - f1)
        else:
            total += start / (slope + 1) * math.expm1((slope + 1) * (f2 - f1))
    return total


def integrated_jitter(frequency, l_dbc, carrier, band=BAND):
    """RMS jitter (s) of a carrier from its single-sideband phase noise L(f) in dBc/Hz."""
    if not (carrier > 0 and math.isfinite(carrier)):
        raise NoiseError(f"carrier {carrier!r}")
    frequency, l_dbc = _spectrum(frequency, l_dbc)
    power = integrated_power(frequency, 10 ** (l_dbc / 10), band)
    return math.sqrt(2 * power) / (2 * math.pi * carrier)


def offsets(band=BAND, per_decade=OFFSETS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]),
                       int(round(decades * per_decade)) + 1)


def dbc(power):
    power = np.asarray(power, dtype=float)
    return 10 * np.log10(np.maximum(power, 1e-300))


# INJECTION AND TRACKING LOOP

def injection_corner(beta, fref=FREF):
    """Corner (Hz) of the injection's high-pass on the ring's own phase noise.

    An error e before an injection leaves (1 - beta)e after it, so the error decays at
    -ln(1 - beta) a reference cycle.
    """
    if not 0 < beta < 1:
        raise NoiseError(f"beta {beta!r} must lie between 0 and 1")
    return -math.log(1 - beta) * fref / (2 * math.pi)


def filter_impedance(frequency, r1, c1, c2):
    """Impedance (ohm) of R1 in series with C1, C2 across them, into the pump output."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


@dataclass
class Loop:
    """The injection-locked ring with its tracking loop at one corner, SI units."""

    beta: float
    kvco: float  # Hz/V
    icp: float
    r1: float
    c1: float
    c2: float
    ratio: int = 24
    fref: float = FREF

    def __post_init__(self):
        for name in ("kvco", "icp", "r1", "c1", "c2", "fref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise NoiseError(f"{name} = {value!r} must be a positive number")
        if isinstance(self.ratio, bool) or self.ratio not in (16, 18, 20, 22, 24):
            raise NoiseError(f"ratio {self.ratio!r} is not one of 16, 18, 20, 22, 24")
        injection_corner(self.beta, self.fref)

    @property
    def carrier(self):
        return self.ratio * self.fref

    def denominator(self, frequency):
        """s + wc + A(s): the output phase of every source divides by it.

        wc is the injection's pull-in rate and A(s) = Kvco*Icp*Z(s)/N the tracking loop,
        whose pump sees the error that injection leaves.
        """
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        pull_in = 2 * math.pi * injection_corner(self.beta, self.fref)
        loop = self.kvco * self.icp * filter_impedance(frequency, self.r1, self.c1, self.c2)
        return s + pull_in + loop / self.ratio

    def ring(self, frequency):
        """Output phase over the free-running ring's phase."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return s / self.denominator(frequency)

    def frequency_noise(self, frequency):
        """Output phase (rad) over a free-running frequency deviation (Hz)."""
        return 2 * math.pi / self.denominator(frequency)

    def pump(self, frequency):
        """Output phase (rad) over a current (A) into the filter."""
        impedance = filter_impedance(frequency, self.r1, self.c1, self.c2)
        return self.kvco * impedance * self.frequency_noise(frequency)

    def resistor(self, frequency):
        """Output phase (rad) over a voltage (V) in series with R1."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        divider = (1 / (s * self.c2)) / (self.r1 + 1 / (s * self.c1) + 1 / (s * self.c2))
        return self.kvco * divider * self.frequency_noise(frequency)

    def reference(self, frequency):
        """Output phase over the reference phase, N times the low-pass of injection and loop."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        denominator = self.denominator(frequency)
        return self.ratio * (denominator - s) / denominator


def injection_shaping(frequency, beta, fref=FREF):
    """|H|^2 of injection alone on the ring's phase noise: a first-order high-pass."""
    corner = injection_corner(beta, fref)
    ratio = (np.asarray(frequency, dtype=float) / corner) ** 2
    return ratio / (1 + ratio)


# CHARGE KICKS

@dataclass(frozen=True)
class Kick:
    time: float
    charge: float
    phase: float  # planned share of a period, counted from the first kick


def kick_schedule(period, count=KICKS, charge=KICK_CHARGE, start=KICK_START,
                  spacing=KICK_SPACING):
    """Kicks at count phases spread over the cycle in rising order, spacing periods apart,
    with the full charge and half of it in turn."""
    if count < 4 or count % 2:
        raise NoiseError(f"{count} kicks: an even number of at least 4 is needed")
    return [Kick(start + (index * spacing + index / count) * period,
                 charge if index % 2 == 0 else charge / 2, index / count)
            for index in range(count)]


def kick_source(kicks, node="xring.a", width=KICK_WIDTH):
    """Current source that puts each kick's charge into node as a triangle of width."""
    points = ["0 0"]
    last = 0.0
    for kick in kicks:
        rise = kick.time - width / 2
        if rise <= last:
            raise NoiseError(f"kicks overlap near {kick.time:.4e} s")
        points += [f"{rise:.6e} 0", f"{kick.time:.6e} {2 * kick.charge / width:.6e}",
                   f"{kick.time + width / 2:.6e} 0"]
        last = kick.time + width / 2
    return f"ikick 0 {node} pwl({' '.join(points)})"


def kicked_deck(corner, band, vctrl, kicks, period):
    """The drift bench's ring deck at the 6 GHz point, with the kicks, at 200 steps a period."""
    text = drift.deck(corner, band, vctrl, corner.vdd, corner.temp)
    marker = "\n.options method=trap\n"
    if text.count(marker) != 1:
        raise spice.SimulationError("the ring deck has no single .options line after its "
                                    "circuit, so the kicks cannot be added")
    step = period / STEPS_PER_CYCLE
    stop = kicks[-1].time + KICK_SPACING * period
    probes = " ".join(f"v(xring.{node})" for node in ("a", "b", "c"))
    return f"""{text[:text.index(marker)]}

* CHARGE KICKS INTO NODE A
{kick_source(kicks)}

.options method=trap
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata kicked.dat {probes} v(vbn) v(vbp)
echo DONE
.endc
.end
"""


def ring_edges(waves, supply):
    """Crossings of half the supply by the three ring nodes, each way."""
    return {(node, edge): measure.crossings(waves["time"], waves[f"v(xring.{node})"],
                                            supply / 2, edge)
            for node, edge in EDGES}


# PHASE SHIFTS

@dataclass
class Shifts:
    shifts: np.ndarray  # s, positive is later, one for each kick
    phases: np.ndarray  # share of the period after the unkicked reference edge
    period: float
    decay: float
    residual: float  # rms of the fit (s)


def _counted(name, times, period, start):
    times = measure._increasing(f"edges {name}", times)
    times = times[times >= start]
    if times.size < 3:
        raise NoiseError(f"edges {name}: {times.size} after {start:.4e} s")
    gaps = np.diff(times) / period
    if np.any(gaps < 0.5) or np.any(gaps > 1.5):
        bad = int(np.flatnonzero((gaps < 0.5) | (gaps > 1.5))[0])
        raise NoiseError(f"edges {name}: a gap of {gaps[bad]:.3f} periods after "
                         f"{times[bad]:.4e} s, an edge is missing or doubled")
    return times


def phase_shifts(edges, kick_times, period, start, guard=GUARD, decays=(DECAY,),
                 settling=SETTLING, reference=REFERENCE_EDGE):
    """Lasting shift of the edges that each kick makes, by one least-squares fit to them all.

    Each kind of edge has its own offset, and all share the period, a settling term
    exp(-(t - start)/tau) and, after each kick, a step and a tail that decays by a ratio a
    period. Edges within guard periods after a kick are not read. The time constant (one of
    settling) and the ratio (one of decays) are those that fit best; a ratio of 0 means no
    tail.
    """
    if not (period > 0 and math.isfinite(period)):
        raise NoiseError(f"period {period!r}")
    kicks = measure._increasing("kick times", kick_times, minimum=1)
    if reference not in edges:
        raise NoiseError(f"no {reference} edges")
    names = sorted(edges)
    counted = {name: _counted(name, edges[name], period, start) for name in names}
    if kicks[0] < start or kicks[-1] > max(times[-1] for times in counted.values()):
        raise NoiseError("the kicks do not lie within the edges read")

    rows = []
    for index, name in enumerate(names):
        times = counted[name]
        count = np.arange(times.size, dtype=float)
        since = times[:, None] - kicks[None, :]
        guarded = np.any((since > 0) & (since < guard * period), axis=1)
        rows += [(index, count[k], times[k]) for k in np.flatnonzero(~guarded)]
    kinds = np.array([row[0] for row in rows])
    counts = np.array([row[1] for row in rows])
    times = np.array([row[2] for row in rows])

    bounds = np.append(kicks, np.inf)
    for number in range(kicks.size):
        read = np.count_nonzero((times > kicks[number]) & (times < bounds[number + 1]))
        if read < 3:
            raise NoiseError(f"kick {number} at {kicks[number]:.4e} s: {read} edges read "
                             "before the next kick, at least 3 needed")

    base = [(kinds == index).astype(float) for index in range(len(names))]
    base.append(counts)
    since = times[:, None] - kicks[None, :]
    after = (since > 0).astype(float)

    best = None
    for constant in settling:
        for decay in decays:
            columns = base + [np.exp(-(times - start) / constant)] + list(after.T)
            if decay > 0:
                columns += list((after * decay ** (np.maximum(since, 0) / period)).T)
            matrix = np.column_stack(columns)
            solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
            if rank < matrix.shape[1]:
                continue
            residual = float(np.sqrt(np.mean((times - matrix @ solution) ** 2)))
            if best is None or residual < best[0]:
                best = (residual, constant, decay, solution)
    if best is None:
        raise NoiseError("the edges do not determine the kicks' shifts")
    residual, constant, decay, solution = best

    kinds_found = len(names)
    offsets_found = solution[:kinds_found]
    fitted_period = float(solution[kinds_found])
    settling_term = solution[kinds_found + 1]
    steps = solution[kinds_found + 2:kinds_found + 2 + kicks.size]
    tails = solution[kinds_found + 2 + kicks.size:] if decay > 0 else np.zeros(kicks.size)

    # Phase of each kick against the reference edges as they would run unkicked up to it
    reference_offset = offsets_found[names.index(reference)]
    phases = []
    for number, kick in enumerate(kicks):
        earlier = kick - kicks[:number]
        moved = np.sum(steps[:number] + tails[:number] * decay ** (earlier / period))
        slow = settling_term * math.exp(-(kick - start) / constant)
        phases.append(((kick - reference_offset - slow - moved) / fitted_period) % 1.0)
    return Shifts(np.asarray(steps), np.asarray(phases), fitted_period, float(decay), residual)


def sensitivity(shifts, charges, period):
    """Phase change per injected charge (rad/C), positive where the charge advances the edges."""
    shifts = measure._series("shifts", shifts, minimum=1)
    charges = measure._series("charges", charges, minimum=1)
    if shifts.size != charges.size or np.any(charges == 0):
        raise NoiseError("each shift needs a nonzero charge")
    return -2 * math.pi * shifts / (period * charges)


def halving(phases, values, charges, grid):
    """ISF rms from the half-charge kicks over that from the full-charge kicks."""
    charges = np.asarray(charges, dtype=float)
    full = np.isclose(charges, charges.max(), rtol=1e-6, atol=0)
    half = np.isclose(charges, charges.max() / 2, rtol=1e-6, atol=0)
    if np.count_nonzero(full) < 3 or np.count_nonzero(half) < 3:
        raise NoiseError("the halving check needs at least 3 kicks of either charge")
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    rms = [np.sqrt(np.mean(periodic(phases[chosen], values[chosen], grid) ** 2))
           for chosen in (full, half)]
    if rms[0] == 0:
        raise NoiseError("the full-charge kicks move no phase")
    return float(rms[1] / rms[0])


def periodic(phases, values, grid):
    """Values at phases (shares of a period) taken onto grid, linear and wrapping round."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two points share a phase")
    wrapped = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    ends = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(grid) % 1.0, wrapped, ends)


# HELD RUNS

def noisy_elements(netlist, instance, cell):
    """Flattened names of every FinFET and resistor under an instance of cell."""
    cells = offset.subcircuits(netlist)
    found = []

    def walk(prefix, name, depth):
        if name not in cells:
            raise NoiseError(f"the netlist has no subcircuit {name}")
        if depth > 8:
            raise NoiseError(f"subcircuit {name} nests too deep")
        for words in cells[name].body:
            kind = words[0][0].lower()
            if kind == "x":
                nets = [word for word in words[1:] if "=" not in word]
                walk(f"{prefix}.{words[0].lower()}", nets[-1].lower(), depth + 1)
            elif kind in "nr":
                found.append(f"{kind}{prefix}.{words[0].lower()}")

    walk(f".{instance}", cell, 0)
    if not found:
        raise NoiseError(f"no FinFET or resistor under {instance}")
    return found


def sweep_line(output, source, sweep=SWEEP):
    per_decade, first, last = sweep
    return f"noise {output} {source} dec {per_decade} {first:g} {last:g} 1"


def held_points(waves, supply, first_kick, points=PHASE_POINTS):
    """Ring node voltages at points phases of the last unkicked cycle, and the bias lines'
    means over it."""
    time = waves["time"]
    rises = measure.crossings(time, waves["v(xring.a)"], supply / 2, "rise")
    rises = rises[rises < first_kick - 0.1 * (rises[-1] - rises[-2])]
    if rises.size < 2:
        raise NoiseError("no whole unkicked cycle before the first kick")
    start, stop = rises[-2], rises[-1]
    moments = start + np.arange(points) / points * (stop - start)
    nodes = np.column_stack([np.interp(moments, time, waves[f"v(xring.{node})"])
                             for node in ("a", "b", "c")])
    lines = tuple(measure.time_average(time, waves[f"v({line})"], start, stop)
                  for line in ("vbn", "vbp"))
    return nodes, lines


def held_ring_deck(corner, band, lines, nodes, elements):
    """The ring alone with its three nodes held at each point of the cycle in turn.

    VBN and VBP are held at the bias's own values from the kicked run, so that the current
    into node A carries the ring's noise alone; the bias's noise comes from its own deck.
    One small-signal run gives the transconductance from either line into node A, as the
    real and the imaginary part, because VBP is driven a quarter cycle after VBN.
    """
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)} | {"pulse": 0, "en": 1}
    vectors = " ".join(["onoise_spectrum"] + [f"onoise_{name}" for name in elements])
    steps = []
    for index, point in enumerate(nodes):
        steps += [f"alter vhold_{node} dc={value:.6f}" for node, value in zip("abc", point)]
        steps += ["ac lin 1 1k 1k",
                  f"let gain_n_{index} = real(i(vhold_a))",
                  f"let gain_p_{index} = imag(i(vhold_a))",
                  f"print gain_n_{index} gain_p_{index}",
                  sweep_line("v(sense)", "vhold_n"), "setplot previous",
                  "let time = frequency", "setscale time", f"wrdata ring_{index}.dat {vectors}"]
    wires = "\n".join(f"cwire_{net} {net} 0 {{1f*cscale*wirescale}}"
                      for net in ("vbn", "vbp", "node", "clk", "out"))
    control = "\n".join(steps)
    return f"""girth-lock ring held at {len(nodes)} points of its cycle, band {band}
{corner.preamble()}

* SUPPLY AND LEVELS
vdd vdd 0 {{vdd}}
{offset.logic_levels(levels)}

* RING AND ITS LOADS
vhold_n vbn 0 dc {lines[0]:.6f} ac 1
vhold_p vbp 0 dc {lines[1]:.6f} ac 1 90
xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vdd 0 ring_osc
xbuffer clk en out vdd 0 out_buffer
ctree out 0 {{50f*cscale}}
{wires}

* HELD NODES
vhold_a xring.a 0 dc 0
vhold_b xring.b 0 dc 0
vhold_c xring.c 0 dc 0
hsense sense 0 vhold_a 1

* KLU breaks .noise. At -40 C the operating point fails on nodes held only by off devices,
* and a 10 GOhm shunt at every node (70 pA, its noise far below any device's) lets it converge.
* 1 TOhm was not enough for the bias and pump at ff (VCTRL 0.3306 V).
.options sparse rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
{control}
echo DONE
.endc
.end
"""


def bias_pump_deck(corner, vctrl, ratio, weights, bias_elements, pump_elements):
    """Bias and pump at VCTRL, the pump's switches both on into a held output.

    The probe is the ring frequency that VBN and VBP set, weighted by the ring's own
    sensitivity to each. The ring's starving gates load VBN and VBP with a pole above 1 GHz,
    far above the band, so they are left out.
    """
    code = ratio // 2 - 8
    levels = {"pd": 0, "fast": 0} | {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}
    levels |= {"up": 1, "upb": 0, "dn": 1, "dnb": 0}
    wires = "\n".join(f"cwire_{net} {net} 0 {{1f*cscale*wirescale}}"
                      for net in ("vctrl", "vbn", "vbp", "vbnr", "vbpr", "iref", "vpre", "cpout"))
    bias_vectors = " ".join(f"onoise_{name}" for name in bias_elements)
    pump_vectors = " ".join(f"onoise_{name}" for name in bias_elements + pump_elements)
    return f"""girth-lock bias and pump noise at VCTRL {vctrl:.4f} V, N = {ratio}
{corner.preamble()}

* SUPPLY AND LEVELS
vdd vdd 0 {{vdd}}
{offset.logic_levels(levels)}

* BIAS AND PUMP
vctrl vctrl_source 0 dc {vctrl:.6f} ac 1
rctrl vctrl_source vctrl 1k
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
xpump up upb dn dnb iref cpout vdd 0 charge_pump
vhold_pump cpout 0 dc {vctrl:.6f}
hpump pump_current 0 vhold_pump 1
{wires}

* RING FREQUENCY PROBE (HZ)
eprobe_n probe_n 0 vbn 0 {weights[0]:.6e}
eprobe probe probe_n vbp 0 {weights[1]:.6e}

* KLU breaks .noise. At -40 C the operating point fails on nodes held only by off devices,
* and a 10 GOhm shunt at every node (70 pA, its noise far below any device's) lets it converge.
* 1 TOhm was not enough for the bias and pump at ff (VCTRL 0.3306 V).
.options sparse rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let kvco_isf = real(v(probe))
print kvco_isf
{sweep_line("v(probe)", "vctrl")}
setplot previous
let time = frequency
setscale time
wrdata bias.dat onoise_spectrum {bias_vectors}
{sweep_line("v(pump_current)", "vctrl")}
setplot previous
let time = frequency
setscale time
wrdata pump.dat onoise_spectrum {pump_vectors}
echo DONE
.endc
.end
"""


def spectra(path, elements):
    """Noise power (unit^2/Hz) of each element and of the whole output, by frequency.

    wrdata heads the scale column with the scale's name and read_wrdata wants time, so the
    decks write the frequency as a scale named time.
    """
    names = ["onoise_spectrum"] + [f"onoise_{name}" for name in elements]
    columns = measure.read_wrdata(path, names)
    frequency = columns.pop("time")
    if frequency[0] <= 0:
        raise NoiseError(f"{path}: the first column is not a frequency")
    power = {name[len("onoise_"):]: columns[name] ** 2 for name in names[1:]}
    power["total"] = columns["onoise_spectrum"] ** 2
    return frequency, power


def at_frequency(frequency, power, targets):
    """A spectrum read at target frequencies, log-log between the swept points."""
    frequency = measure._increasing("frequency", frequency)
    targets = np.atleast_1d(np.asarray(targets, dtype=float))
    if targets.min() < frequency[0] * (1 - 1e-9) or targets.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{targets.min():.4g} to {targets.max():.4g} Hz is outside the sweep "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    floor = np.maximum(np.asarray(power, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(targets), np.log(frequency), np.log(floor)))


def split(frequency, power, targets, white=WHITE_FREQUENCY):
    """White floor (read at white) and flicker (what rises above it) of a spectrum."""
    floor = float(at_frequency(frequency, power, white)[0])
    return floor, np.maximum(at_frequency(frequency, power, targets) - floor, 0.0)


# PHASE NOISE OF THE SOURCES

def ring_phase_noise(targets, grid, isf, points, white, flicker, stages=STAGES):
    """Free-running L(f) of the ring from the ISF and the noise currents into node A.

    isf is the sensitivity (rad/C) on the phase grid, white[m] the white current noise
    (A^2/Hz) at held point m, and flicker[element][m] that element's flicker (A^2/Hz) at
    targets. White noise is uncorrelated from one moment to the next, so it weighs with the
    ISF's square (Gamma_rms); each element's flicker moves slowly with its bias over the cycle,
    so it weighs with the ISF's mean (Gamma_dc), element by element.
    """
    weight = periodic(points, np.sqrt(np.asarray(white, dtype=float)), grid) ** 2
    white_term = stages * np.mean(isf ** 2 * weight)
    flicker_term = np.zeros(len(targets))
    for levels in flicker.values():
        amplitude = np.sqrt(np.asarray(levels, dtype=float))  # points x targets
        mean = np.array([np.mean(isf * periodic(points, amplitude[:, k], grid))
                         for k in range(len(targets))])
        flicker_term += stages * mean ** 2
    omega = 2 * math.pi * np.asarray(targets, dtype=float)
    return (white_term + flicker_term) / (2 * omega ** 2), white_term, flicker_term


def frequency_weights(isf, grid, points, gains_n, gains_p, stages=STAGES):
    """Ring frequency change (Hz/V) for a change of VBN and of VBP, from the ISF and the held
    transconductances into node A."""
    weights = []
    for gains in (gains_n, gains_p):
        transfer = periodic(points, gains, grid)
        weights.append(stages * float(np.mean(isf * transfer)) / (2 * math.pi))
    return tuple(weights)


# BUDGET

GRID = 400
RESULT = "phase_noise.json"


def _check_point(corner, band, vctrl):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < 32:
        raise NoiseError(f"band {band!r} is not a code of 0 to 31")
    if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl)
            and 0 < vctrl < corner.vdd):
        raise NoiseError(f"VCTRL {vctrl!r} is not within the supply")


@dataclass
class Isf:
    grid: np.ndarray
    isf: np.ndarray  # rad/C on the grid
    fit: Shifts
    values: np.ndarray  # rad/C at each kick
    halved: float
    waves: dict


def kicked_isf(corner, band, vctrl, period):
    """The ring's ISF at node A from one transient of charge kicks."""
    kicks = kick_schedule(period)
    folder, log = spice.run_deck(corner.folder, "noise_kicked",
                                 kicked_deck(corner, band, vctrl, kicks, period))
    probes = [f"v(xring.{node})" for node in ("a", "b", "c")] + ["v(vbn)", "v(vbp)"]
    waves = measure.read_wrdata(folder / "kicked.dat", probes)
    if waves["time"][-1] < kicks[-1].time + (KICK_SPACING - 0.5) * period:
        raise spice.SimulationError(f"noise_kicked ended at {waves['time'][-1]:.4e} s")
    times = np.array([kick.time for kick in kicks])
    charges = [kick.charge for kick in kicks]
    fit = phase_shifts(ring_edges(waves, corner.vdd), times, period,
                       kicks[0].time - FIT_LEAD * period)
    values = sensitivity(fit.shifts, charges, fit.period)
    grid = (np.arange(GRID) + 0.5) / GRID
    halved = halving(fit.phases, values, charges, grid)
    if abs(halved - 1) > HALVING_TOLERANCE:
        raise NoiseError(f"the half-charge kicks give {halved:.3f} of the full kicks' ISF rms, "
                         f"beyond {HALVING_TOLERANCE:.0%}")
    result = Isf(grid, periodic(fit.phases, values, grid), fit, values, halved, waves)
    return result, log


def ring_noise(corner, band, found, netlist, targets):
    """Free-running L(f) of the ring and its frequency change for VBN and VBP (Hz/V)."""
    nodes, lines = held_points(found.waves, corner.vdd, KICK_START)
    points = np.arange(PHASE_POINTS) / PHASE_POINTS
    elements = noisy_elements(netlist, "xring", "ring_osc")
    folder, log = spice.run_deck(corner.folder, "noise_ring_held",
                                 held_ring_deck(corner, band, lines, nodes, elements))
    gains = {line: np.array([spice.echoed(log, f"gain_{line}_{index}")
                             for index in range(PHASE_POINTS)]) for line in ("n", "p")}
    white = []
    flicker = {name: [] for name in elements}
    for index in range(PHASE_POINTS):
        frequency, power = spectra(folder / f"ring_{index}.dat", elements)
        white.append(split(frequency, power["total"], targets)[0])
        for name in elements:
            flicker[name].append(split(frequency, power[name], targets)[1])
    flicker = {name: np.array(levels) for name, levels in flicker.items()}
    grid, isf = found.grid, found.isf
    free, white_term, flicker_term = ring_phase_noise(targets, grid, isf, points, white, flicker)
    weights = frequency_weights(isf, grid, points, gains["n"], gains["p"])
    return free, weights, {"white_term": float(white_term),
                           "flicker_term_first": float(flicker_term[0])}, log


def bias_and_pump_noise(corner, vctrl, ratio, weights, netlist, targets, fref=FREF):
    """Ring frequency noise from the bias (Hz^2/Hz) and pump current noise (A^2/Hz) at
    targets, and the ring's Kvco that the ISF gives through the bias."""
    bias_elements = noisy_elements(netlist, "xbias", "bias")
    pump_elements = noisy_elements(netlist, "xpump", "charge_pump")
    folder, log = spice.run_deck(
        corner.folder, "noise_bias_pump",
        bias_pump_deck(corner, vctrl, ratio, weights, bias_elements, pump_elements))
    frequency, power = spectra(folder / "bias.dat", bias_elements)
    bias = at_frequency(frequency, sum(power[name] for name in bias_elements), targets)
    # The pump's output carries the bias's IREF noise as well as its own.
    both = bias_elements + pump_elements
    frequency, power = spectra(folder / "pump.dat", both)
    floor, rise = split(frequency, sum(power[name] for name in both), targets)
    # Gated white noise keeps the duty's share of its power, slow flicker the duty's square.
    duty = PUMP_ON * fref
    return bias, duty * floor + duty ** 2 * rise, spice.echoed(log, "kvco_isf"), log


def jitter(corner, band, vctrl, beta, kvco, icp, r1, c1, c2, ratio=24):
    """Estimate of the integrated random jitter (10 kHz to 100 MHz) at N*fref, by source.

    ngspice devices make no noise in a transient, so this is an estimate from simulated
    sensitivities and device noise, not a measured jitter: the ring's impulse sensitivity
    from charge kicks in one transient of the ring deck at the band and VCTRL given, and the
    noise currents from .noise at held points of the cycle, then the bias, the pump and the
    loop filter through Kvco and the tracking loop, and the reference, all shaped by
    injection. beta is the injection strength (take the weaker side), kvco in Hz/V, icp in A,
    and r1, c1 and c2 the corner's filter. The result holds the jitter of each source (ps),
    their L(f) in dBc/Hz at the offsets, and the readings behind them.
    """
    loop = Loop(beta, kvco, icp, r1, c1, c2, ratio)
    _check_point(corner, band, vctrl)
    netlist = corner.netlist.read_text()
    targets = offsets()

    found, kicked_log = kicked_isf(corner, band, vctrl, 1 / loop.carrier)
    free, weights, terms, held_log = ring_noise(corner, band, found, netlist, targets)
    bias, pump, kvco_isf, bias_log = bias_and_pump_noise(corner, vctrl, ratio, weights,
                                                         netlist, targets, loop.fref)

    # OUTPUT PHASE NOISE
    kelvin = corner.temp + 273.15
    power = {
        "ring": free * np.abs(loop.ring(targets)) ** 2,
        "pump": 0.5 * np.abs(loop.pump(targets)) ** 2 * pump,
        "filter": 0.5 * np.abs(loop.resistor(targets)) ** 2 * 4 * BOLTZMANN * kelvin * r1,
        "bias": 0.5 * np.abs(loop.frequency_noise(targets)) ** 2 * bias,
        "reference": 10 ** (REFERENCE_DBC / 10) * np.abs(loop.reference(targets)) ** 2,
    }
    total = sum(power.values())

    result = {"corner": corner.name, "carrier_hz": loop.carrier, "band": int(band),
              "vctrl": vctrl, "beta": beta, "kvco": kvco, "icp": icp, "r1": r1, "c1": c1,
              "c2": c2, "ratio": ratio}
    result["rj_ps"] = integrated_jitter(targets, dbc(total), loop.carrier) * 1e12
    for source in SOURCES:
        result[f"rj_{source}_ps"] = integrated_jitter(targets, dbc(power[source]),
                                                      loop.carrier) * 1e12
    result |= {
        "frequency": targets.tolist(),
        "l_total": dbc(total).tolist(),
        "l_ring_free": dbc(free).tolist(),
        **{f"l_{source}": dbc(power[source]).tolist() for source in SOURCES},
        "injection_corner_hz": injection_corner(beta, loop.fref),
        "isf_rms": float(np.sqrt(np.mean(found.isf ** 2))),
        "isf_dc": float(np.mean(found.isf)),
        "isf_phases": found.fit.phases.tolist(),
        "isf_values": found.values.tolist(),
        "halving": found.halved,
        "fit_residual_s": found.fit.residual,
        "period_s": found.fit.period,
        **terms,
        "weights_hz_per_v": list(weights),
        "kvco_isf": kvco_isf,
        "pump_duty": PUMP_ON * loop.fref,
        "run_cpu_s": sum(spice.run_cpu(log) for log in (kicked_log, held_log, bias_log)),
    }
    (corner.folder / RESULT).write_text(json.dumps(result, indent=1))
    return result


def printed(result):
    """Lines a bench prints for the budget. Every jitter is an estimate, and says so."""
    lines = [f"rj_ps = {result['rj_ps']:.4f}"]
    lines += [f"rj_estimate_{source}_ps = {result[f'rj_{source}_ps']:.4f}"
              for source in SOURCES]
    lines += [
        f"estimate_injection_corner_mhz = {result['injection_corner_hz'] * 1e-6:.3f}",
        f"estimate_isf_rms_rad_per_fc = {result['isf_rms'] * 1e-15:.5f}",
        f"estimate_isf_dc_rad_per_fc = {result['isf_dc'] * 1e-15:.5f}",
        f"estimate_isf_halving = {result['halving']:.4f}",
        f"estimate_kvco_isf_ghz_per_v = {result['kvco_isf'] * 1e-9:.4f}",
        f"noise_cpu_s = {result['run_cpu_s']:.1f}",
    ]
    return lines


# PLOT

def load(run_folder):
    path = Path(run_folder) / RESULT
    if not path.is_file():
        raise NoiseError(f"{path}: no noise budget")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: {error}") from None
    needed = ["frequency", "l_total", "l_ring_free", "injection_corner_hz", "rj_ps", "corner"]
    needed += [f"l_{source}" for source in SOURCES] + [f"rj_{source}_ps" for source in SOURCES]
    missing = [key for key in needed if key not in result]
    if missing:
        raise NoiseError(f"{path}: no {missing[0]}")
    _spectrum(result["frequency"], result["l_total"])
    return result


def phase_noise_plot(result, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.asarray(result["frequency"])
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.semilogx(frequency, result["l_total"], "k", lw=2,
                  label=f"total, {result['rj_ps']:.2f} ps rms")
    for source in SOURCES:
        axis.semilogx(frequency, result[f"l_{source}"], lw=1,
                      label=f"{source}, {result[f'rj_{source}_ps']:.2f} ps")
    axis.semilogx(frequency, result["l_ring_free"], ":", lw=1, color="grey",
                  label="ring free-running")
    axis.axvline(result["injection_corner_hz"], color="grey", lw=0.8, ls="--")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    top = float(np.max(result["l_total"]))
    axis.set_ylim(top - 90, top + 10)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="lower left", fontsize=7)
    axis.set_title(title, fontsize=10)
    axis.text(0.99, 0.98, "estimate: impulse sensitivity and .noise,\n"
              "devices are silent in transient", transform=axis.transAxes, ha="right",
              va="top", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


USAGE = """usage: python3 -m girth.noise BAND VCTRL BETA KVCO ICP R1 C1 C2 [RATIO]
       python3 -m girth.noise plot RUN_FOLDER OUTPUT.png TITLE
SI units (V, Hz/V, A, ohm, F); the first form runs at the corner that signoff sets."""


def main(arguments):
    if arguments[:1] == ["plot"]:
        if len(arguments) != 4:
            print(USAGE, file=sys.stderr)
            return 2
        try:
            phase_noise_plot(load(arguments[1]), arguments[2], arguments[3])
        except NoiseError as error:
            print(f"phase noise plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) not in (8, 9):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        band = int(arguments[0])
        vctrl, beta, kvco, icp, r1, c1, c2 = (float(value) for value in arguments[1:8])
        ratio = int(arguments[8]) if len(arguments) == 9 else 24
        result = jitter(spice.Corner(), band, vctrl, beta, kvco, icp, r1, c1, c2, ratio)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"noise budget at {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")
        return 1
    print("rj_ps is an estimate from the impulse sensitivity function and .noise, "
          "because ngspice devices make no noise in a transient")
    print("\n".join(printed(result)))
    print(f"cpu_s = {spice.cpu_seconds():.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
