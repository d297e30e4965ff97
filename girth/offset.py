import itertools
import math
import os
import re
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from girth import measure, spice, spurterms

FREF = 250e6
TREF = 1 / FREF
FOUT = 6e9
TOUT = 1 / FOUT
ICP_CODE = 4
BAND_6G = 24
LEVELS = (0.20, 0.45)
SEEDS = tuple(range(1, 21))
BETA = 0.5  # top of the injection strength range

# Threshold offset sigma of one fin at minimum length, scaled as 1/sqrt(nfin*L/Lmin)
SIGMA_UNIT = 30e-3
LENGTH_MIN = 20e-9

# STIMULUS
RAMP = 100e-12
FIRST_EDGE = 1.5e-9
EDGE = 20e-12
BURST = (-2, -1, 0, 1)
# The first PREF comes up to 42 ps late while the pulse generator's replica settles (tt). A
# warm-up NODE placed at the balance then falls before it, UP stays set for the whole next
# cycle, and the next PREF is lost in the PFD reset. Half an output period late, the warm-up
# NODE always follows the first PREF and leaves the PFD reset.
WARM_UP_LAG = TOUT / 2
# With the default charge tolerance a step above 2 ps lands on the edges of the pulse
# generator's small SLVT nodes and stops the run with "timestep too small" at ff. At 1e-17 C
# the step control follows those edges, so the quiet part of each cycle can run longer steps.
# A run from the supply ramp still stalls at 10 ps within 0.45 ns of the start, where the
# pulse generator's replica and PREF stages first switch (ff, and four tt decks of 62), so the
# ramp runs at 10 ps at tt and ss and 5 ps at ff, and a deck that stalls runs again at 5 ps.
MAX_STEP = 5e-12
RAMP_STEPS = {"tt": 10e-12, "ss": 10e-12, "ff": 5e-12}
CHARGE_TOLERANCE = 1e-17

# START FROM THE RECORDED STATE
# Only the placement at each level starts from the supply ramp. It records every node of the
# nominal chain when REF is low and the chain is quiet, STATE_PHASE after its measured REF
# rise, and every later deck at that level starts there, with the operating point solved for
# the devices' internal nodes. The warm-up cycle then settles a seed's own mismatch. Without
# the ramp's start-up no deck has stalled at 40 ps, and the quiet part of a cycle costs little.
STATE_PHASE = 3.4e-9
STATE_FIRST_EDGE = TREF - STATE_PHASE
STATE_STEP = 40e-12

# SEARCH
BRACKET = 8e-12
SEARCH_ROUNDS = 5

# TRANSFER AT THE NOMINAL SEED
TRANSFER_POINTS = 21
FINE_REACH = 6e-12
FINE_STEP = 1e-12
END_SEGMENTS = 2

# A locked ring's edges hardly move with the corner, while a fixed inverter's spread about
# 2.2 times, so the tap stand-ins take their fins from the process to stay within 12 to 25 ps.
TAP_FINS = {"tt": 2, "ss": 3, "ff": 1}

CHAIN_CELLS = (("xpulse", "pulse_gen"), ("xpfd", "pfd"), ("xpump", "charge_pump"),
               ("xfilter", "loop_filter"), ("xbias", "bias"))
HELD_CELLS = (("xpump", "charge_pump"), ("xbias", "bias"))
# Leakage while tracking is read in the chain decks at the balance. The held deck stops 1.5 ns
# after its supply ramp, while VPRE is still rising and the pump's source nodes still move
# its output current by nanoamperes. Each switch is read at its terminal on the node that it
# leaks into (current into the device): the drains of the pump's off switches, and the preset
# switches' sources on VCTRL and C1.
SWITCH_PROBES = {"up": "@n.xpump.n8[ideff]", "down": "@n.xpump.n10[ideff]",
                 "preset_vctrl": "@n.xfilter.npreset_vctrl[iseff]",
                 "preset_c1": "@n.xfilter.npreset_c1[iseff]"}
CHAIN_PROBES = ["v(pref)", "v(node)", "v(win)", "v(up)", "v(dn)", "i(vsense)",
                *SWITCH_PROBES.values()]
# The switch currents are read this far either side of PREF, away from the pulses
QUIET_GUARD = 0.5e-9


# NETLIST AND MISMATCH

@dataclass(frozen=True)
class Device:
    path: str
    nfin: float
    length: float

    @property
    def sigma(self):
        return SIGMA_UNIT / math.sqrt(self.nfin * self.length / LENGTH_MIN)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise measure.MeasureError(f"not a plain number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


@dataclass
class Subcircuit:
    ports: list
    body: list


def joined_lines(text):
    """Lines of a netlist with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every .subckt, by lower-case name, continuations joined."""
    cells, name = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise measure.MeasureError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            cells[name] = Subcircuit([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if name is None:
                raise measure.MeasureError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name].body.append(words)
    if name is not None:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")
    return cells


def devices(text, instances):
    """Every FinFET under the given instances, with its flattened ngspice name."""
    cells = subcircuits(text)
    found = []

    def walk(prefix, cell, depth):
        if cell not in cells:
            raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
        if depth > 8:
            raise measure.MeasureError(f"subcircuit {cell} nests too deep")
        for words in cells[cell].body:
            kind = words[0][0].lower()
            if kind == "x":
                nets = [word for word in words[1:] if "=" not in word]
                walk(f"{prefix}.{words[0].lower()}", nets[-1].lower(), depth + 1)
            elif kind == "n":
                options = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
                if "nfin" not in options or "l" not in options:
                    raise measure.MeasureError(f"{cell}: {words[0]} has no nfin or l")
                found.append(Device(f"n{prefix}.{words[0].lower()}",
                                    spice_number(options["nfin"]), spice_number(options["l"])))
            elif kind == "m":
                raise measure.MeasureError(f"{cell}: {words[0]} is not a kit FinFET")

    for instance, cell in instances:
        walk(f".{instance}", cell, 0)
    if not found:
        raise measure.MeasureError("no FinFET found under " + ", ".join(i for i, _ in instances))
    return found


def threshold_offsets(devices, seed):
    """Offset of each device for one seed; seed 0 is the nominal circuit.

    Each device draws from its own generator keyed by the seed and its name, so adding a
    device to a cell leaves the offsets of the others unchanged.
    """
    if seed == 0:
        return {device.path: 0.0 for device in devices}
    return {device.path: device.sigma * np.random.default_rng(
        [seed, zlib.crc32(device.path.encode())]).standard_normal() for device in devices}


def alter_lines(offsets):
    # The kit's OSDI BSIM-CMG takes delvtrand as an instance parameter, and alter reaches it
    # through the flattened name. A positive value lowers |Vth| for both polarities.
    return "\n".join(f"alter @{path}[delvtrand]={value:.6e}" for path, value in offsets.items())


# DECKS

def preamble(corner):
    return "\n".join(f".include {path}" for path in
                     (corner.header, corner.netlist, spice.ROOT / "spice/globals.sp"))


def rising_pulses(rises, width, edge=EDGE, inverted=False):
    """PWL corner points of pulses that cross mid-level at each rise and width later.

    width is one for every pulse or one for each rise. Inverted pulses are low from each rise
    for their width and high between.
    """
    widths = np.broadcast_to(np.asarray(width, dtype=float), np.shape(rises))
    points = [(0.0, 0)]
    for rise, high in sorted(zip(rises, widths)):
        for time, level in ((rise - edge / 2, 0), (rise + edge / 2, 1),
                            (rise + high - edge / 2, 1), (rise + high + edge / 2, 0)):
            if time <= points[-1][0]:
                raise measure.MeasureError(f"pulses overlap near {rise:.4e} s")
            points.append((time, level))
    return " ".join(f"{time:.6e} {{{1 - level if inverted else level}*vdd}}"
                    for time, level in points)


def reference_rises(cycles, first=FIRST_EDGE):
    return first + np.arange(cycles) * TREF


def node_rises(shifts, first=FIRST_EDGE):
    """Target NODE rise of each cycle, the first cycle being a warm-up that lags the first shift."""
    shifts = [shifts[0] + WARM_UP_LAG, *shifts]
    return reference_rises(len(shifts), first) + np.array(shifts)


def logic_levels(levels):
    lines = []
    for name, level in levels.items():
        lines += [f"e{name} {name}_drive 0 vdd 0 {level}",
                  f"r{name} {name}_drive {name} 1k",
                  f"cw_{name} {name} 0 {{1f*cscale*wirescale}}"]
    return "\n".join(lines)


def chain_levels():
    levels = {"en": 1, "inj": 1, "track": 1, "preset": 0, "pd": 0, "fast": 0}
    levels |= {f"icp{bit}": (ICP_CODE >> bit) & 1 for bit in range(3)}
    levels |= {f"band{bit}": (BAND_6G >> bit) & 1 for bit in range(5)}
    return levels


def element_nets(words):
    """Nets of one element line, and the subcircuit it places (or None)."""
    kind = words[0][0].lower()
    if kind in "rclvi":
        return [word.lower() for word in words[1:3]], None
    if kind in "egn":
        return [word.lower() for word in words[1:5]], None
    if kind == "x":
        nets = [word.lower() for word in words[1:] if "=" not in word]
        return nets[:-1], nets[-1]
    raise measure.MeasureError(f"no nets known for the element {words[0]}")


def deck_nodes(netlist, deck):
    """Every node of a deck, its subcircuits flattened, less ground and the nodes of sources.

    The deck's first line is its title, and its control section is left out.
    """
    cells = subcircuits(netlist + "\n" + deck)
    top, inside, control = [], False, False
    for line in joined_lines(deck)[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif not (control or inside or keyword.startswith(".")):
            top.append(words)

    nodes, driven = [], set()

    def walk(prefix, body, outside, depth):
        if depth > 8:
            raise measure.MeasureError(f"{prefix} nests too deep")
        for words in body:
            nets, cell = element_nets(words)
            nets = [outside.get(net, net if not prefix else f"{prefix}.{net}") for net in nets]
            if cell is None:
                if words[0][0].lower() in "ve":
                    driven.update(nets)
                nodes.extend(net for net in nets if net not in nodes)
                continue
            if cell not in cells:
                raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
            if len(cells[cell].ports) != len(nets):
                raise measure.MeasureError(f"{words[0]} gives {cell} {len(nets)} nets, "
                                           f"it has {len(cells[cell].ports)} ports")
            name = words[0].lower() if not prefix else f"{prefix}.{words[0].lower()}"
            walk(name, cells[cell].body, dict(zip(cells[cell].ports, nets)), depth + 1)

    walk("", top, {"0": "0", "gnd": "0"}, 0)
    return [node for node in nodes if node != "0" and node not in driven]


def recorded_state(log, nodes):
    """Node voltages that a deck printed as state0, state1 and so on."""
    return {node: spice.echoed(log, f"state{index}") for index, node in enumerate(nodes)}


def capacitor_nodes(text, cell, instance, ports):
    """Nets of a cell's capacitors as the top level names them, ground left out."""
    found = subcircuits(text).get(cell)
    if found is None:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    if len(found.ports) != len(ports):
        raise measure.MeasureError(f"{cell} has {len(found.ports)} ports, {len(ports)} given")
    outside = dict(zip(found.ports, ports))
    nodes = []
    for words in found.body:
        if words[0][0].lower() != "c":
            continue
        for net in (word.lower() for word in words[1:3]):
            net = outside.get(net, f"{instance}.{net}")
            if net not in ("0", "vss") and net not in nodes:
                nodes.append(net)
    return nodes


BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter"""


def driver_subcircuits(tap_fins):
    """The bench inverter and the inverter that stands in for the ring's tap."""
    return f"""{BENCH_INVERTER}
.subckt tap_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin={tap_fins}
Np y a vdd vdd pmos_rvt l=20n nfin={tap_fins}
.ends tap_inverter"""


def chain_deck(corner, netlist, level, shifts, offsets, step=MAX_STEP, tap_fins=2, state=None,
               record=None):
    """Chain deck from the supply ramp, or from a recorded state (node to voltage).

    record, for a deck from the ramp, lists the nodes whose voltages the deck prints as
    state0, state1 and so on at STATE_PHASE after its last REF rise.
    """
    first = FIRST_EDGE if state is None else STATE_FIRST_EDGE
    rises = node_rises(shifts, first)
    burst = (rises[:, None] + np.array(BURST) * TOUT).ravel()
    stop = rises[-1] + TREF / 2 + 0.2e-9
    filter_ports = ["cpin", "vctrl", "track", "preset", "vpre", "0"]
    held = capacitor_nodes(netlist, "loop_filter", "xfilter", filter_ports)
    initial = " ".join(f"v({node})={level:.4f}" for node in held)
    recording = []
    if record:
        if state is not None:
            raise measure.MeasureError("a deck from a recorded state records no state")
        at = reference_rises(len(rises), first)[-1] + STATE_PHASE
        stop = max(stop, at + 0.1e-9)
        recording = [f"meas tran state{index} find v({node}) at={at:.6e}"
                     for index, node in enumerate(record)]
    if state is None:
        supply = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
        start = "uic"
    else:
        # The filter keeps its level
        supply = "{vdd}"
        start = ""
        initial += "".join(f"\n+ v({node})={value:.6f}" for node, value in state.items()
                           if node not in held)
    return f"""girth-lock offset bench, PFD and pump chain at VCTRL {level:.3f} V
{preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 {supply}
{logic_levels(chain_levels())}

* BENCH DRIVERS
{driver_subcircuits(tap_fins)}

* REFERENCE THROUGH TWO INVERTERS
vref ref_drive 0 pwl({rising_pulses(reference_rises(len(rises), first), TREF / 2)})
rref ref_drive ref_source 1k
xref1 ref_source ref_inverted vdd 0 bench_inverter
xref2 ref_inverted ref vdd 0 bench_inverter
cw_ref_source ref_source 0 {{1f*cscale*wirescale}}
cw_ref_inverted ref_inverted 0 {{1f*cscale*wirescale}}
cw_ref ref 0 {{1f*cscale*wirescale}}

* RING TAP AND WINDOW STAND-INS
vnode node_drive 0 pwl({rising_pulses(burst, TOUT / 2)})
rnode node_drive node_source 1k
xnode1 node_source node_inverted vdd 0 tap_inverter
xnode2 node_inverted node vdd 0 tap_inverter
vwin win_drive 0 pwl({rising_pulses(rises - TOUT / 4, TOUT)})
rwin win_drive win_source 1k
xwin1 win_source win_inverted vdd 0 tap_inverter
xwin2 win_inverted win vdd 0 tap_inverter
cw_node_source node_source 0 {{1f*cscale*wirescale}}
cw_node_inverted node_inverted 0 {{1f*cscale*wirescale}}
cw_win_source win_source 0 {{1f*cscale*wirescale}}
cw_win_inverted win_inverted 0 {{1f*cscale*wirescale}}

* CHAIN
xpulse ref en inj vbnr vbpr band0 band1 band2 band3 band4 pulse pref vdd 0 pulse_gen
xpfd pref node win en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref cpout vdd 0 charge_pump
vsense cpout cpin 0
xfilter cpin vctrl track preset vpre 0 loop_filter
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
.ic {initial}

* INJECTOR LOAD
Ninjector vdd pulse 0 0 nmos_rvt l=20n nfin=8

* WIRE LOADS BETWEEN BLOCKS
{chr(10).join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" for net in
              ("pulse", "pref", "node", "win", "up", "upb", "dn", "dnb", "iref", "cpout", "vctrl",
               "vpre", "vbn", "vbp", "vbnr", "vbpr"))}

.options method=trap chgtol={CHARGE_TOLERANCE:.0e}
.control
{alter_lines(offsets)}
save all {' '.join(SWITCH_PROBES.values())}
tran 1p {stop:.6e} 0 {step:.1e} {start}
set wr_singlescale
set wr_vecnames
wrdata waves.dat {' '.join(CHAIN_PROBES)}
{chr(10).join(recording)}
echo DONE
.endc
.end
"""


# MEASUREMENTS

@dataclass
class Cycle:
    delta: float      # windowed NODE rise less PREF rise (s)
    charge: float     # net charge into the filter over one reference period (C)
    up_time: float
    down_time: float
    leak: float = math.nan     # into the pump output through its off switches (A)
    preset: float = math.nan   # into VCTRL and C1 through the preset switches (A)

    @property
    def on_difference(self):
        return self.up_time - self.down_time

    @property
    def on_time(self):
        return (self.up_time + self.down_time) / 2


def integral(time, value, start, stop):
    """Trapezoidal integral of a sampled value from start to stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(
            f"integral from {start:.6e} to {stop:.6e} s is outside the run "
            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def one_edge(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size != 1:
        raise measure.MeasureError(
            f"{inside.size} {what} edges from {start:.4e} to {stop:.4e} s, one expected")
    return float(inside[0])


def quiet_mean(time, value, rise, guard=QUIET_GUARD):
    """Mean of a sampled value over the period centred on rise, less guard either side of it."""
    inside = (integral(time, value, rise - TREF / 2, rise - guard)
              + integral(time, value, rise + guard, rise + TREF / 2))
    return inside / (TREF - 2 * guard)


def cycle_figures(waves, vdd, reference, on_times=True, leakage=False):
    """Phase error, net charge, UP and DN on-times and leakage in each reference cycle.

    A cycle belongs to each reference time given, and spans half a period either side of it.
    The charge is taken over one whole period centred on the PREF rise, so the pump's tails
    and its leakage count once each. The leakage is the mean of the switch currents over the
    same period, less QUIET_GUARD either side of the PREF rise.
    """
    time = waves["time"]
    half = vdd / 2
    pref = measure.crossings(time, waves["v(pref)"], half, "rise")
    gated = np.minimum(waves["v(node)"], waves["v(win)"])
    windowed = measure.crossings(time, gated, half, "rise")
    pulses = {name: (measure.crossings(time, waves[f"v({name})"], half, "rise"),
                     measure.crossings(time, waves[f"v({name})"], half, "fall"))
              for name in ("up", "dn")}
    cycles = []
    for centre in reference:
        start, stop = centre - TREF / 2, centre + TREF / 2
        rise = one_edge(pref, start, stop, "PREF")
        node = one_edge(windowed, start, stop, "windowed NODE")
        times = {}
        if on_times:
            for name, (rises, falls) in pulses.items():
                opened = one_edge(rises, start, stop, f"{name.upper()} rising")
                closed = falls[falls > opened]
                if closed.size == 0 or closed[0] >= stop:
                    raise measure.MeasureError(f"{name.upper()} does not fall after {opened:.4e} s")
                times[name] = float(closed[0] - opened)
        charge = integral(time, waves["i(vsense)"], rise - TREF / 2, rise + TREF / 2)
        leaks = {}
        if leakage:
            leaks = {name: quiet_mean(time, waves[probe], rise)
                     for name, probe in SWITCH_PROBES.items()}
            leaks = {"leak": -leaks["up"] - leaks["down"],
                     "preset": -leaks["preset_vctrl"] - leaks["preset_c1"]}
        cycles.append(Cycle(node - rise, charge, times.get("up", math.nan),
                            times.get("dn", math.nan), **leaks))
    return cycles


def edge_times(time, value, vdd):
    """Median 10 to 90% rise and 90 to 10% fall times of a logic wave."""
    low, high = 0.1 * vdd, 0.9 * vdd
    result = []
    for start, stop, edge in ((low, high, "rise"), (high, low, "fall")):
        begins = measure.crossings(time, value, start, edge)
        ends = measure.crossings(time, value, stop, edge)
        pairs = [(begin, ends[ends > begin][0]) for begin in begins if np.any(ends > begin)]
        durations = [end - begin for begin, end in pairs
                     if not np.any((begins > begin) & (begins < end))]
        if not durations:
            raise measure.MeasureError(f"no whole {edge} edge")
        result.append(float(np.median(durations)))
    return tuple(result)


# BALANCE SEARCH

@dataclass
class Balance:
    delta: float
    on_difference: float
    shift: float
    slope: float      # charge per second of phase error (A)
    rounds: int
    on_time: float    # mean of the UP and DN on-times
    leak: float = math.nan
    preset: float = math.nan


def find_balance(evaluate, guess, spacing=BRACKET, rounds=SEARCH_ROUNDS, first_round=3):
    """Phase error at which the net charge per cycle is zero, by secant on the NODE shift.

    evaluate(shifts) runs one deck with a cycle at each NODE shift and returns its Cycle
    list. The first round brackets the guess with three shifts a spacing apart, or with two
    half a spacing either side. A round that finds no sign change steps out along the secant,
    and a bracket wider than the spacing is narrowed around the secant root. The result is
    interpolated between the two neighbours that bracket zero.
    """
    points = []
    if first_round == 3:
        shifts = [guess - spacing, guess, guess + spacing]
    elif first_round == 2:
        shifts = [guess - spacing / 2, guess + spacing / 2]
    else:
        raise measure.MeasureError(f"the first round takes 2 or 3 shifts, not {first_round}")
    for round_number in range(1, rounds + 1):
        cycles = evaluate(shifts)
        if len(cycles) != len(shifts):
            raise measure.MeasureError(f"{len(cycles)} cycles measured for {len(shifts)} shifts")
        points = sorted(points + list(zip(shifts, cycles)), key=lambda point: point[0])
        charges = np.array([cycle.charge for _, cycle in points])
        positive = charges > 0
        changes = np.flatnonzero(positive[1:] != positive[:-1])
        if changes.size > 1 or (changes.size == 1 and positive[0]):
            raise measure.MeasureError(
                "the net charge does not rise through zero once with the NODE delay: "
                + " ".join(f"{shift * 1e12:.2f} ps {cycle.charge * 1e18:+.2f} aC"
                           for shift, cycle in points))
        if changes.size == 1:
            (low, below), (high, above) = points[changes[0]], points[changes[0] + 1]
            slope = (above.charge - below.charge) / (above.delta - below.delta)
            fraction = -below.charge / (above.charge - below.charge)
            if high - low <= spacing * (1 + 1e-9):
                def between(value):
                    return value(below) + fraction * (value(above) - value(below))
                return Balance(between(lambda cycle: cycle.delta),
                               between(lambda cycle: cycle.on_difference),
                               low + fraction * (high - low), slope, round_number,
                               between(lambda cycle: cycle.on_time),
                               between(lambda cycle: cycle.leak),
                               between(lambda cycle: cycle.preset))
            root = low + fraction * (high - low)
            shifts = [root - spacing / 4, root + spacing / 4]
            continue
        (first, one), (second, two) = (points[:2] if positive[0] else points[-2:])
        slope = (two.charge - one.charge) / (second - first)
        if slope <= 0:
            raise measure.MeasureError("the net charge falls as NODE comes later: the sign is wrong")
        nearest, charge = (first, one.charge) if positive[0] else (second, two.charge)
        step = float(np.clip(-charge / slope, -4 * spacing, 4 * spacing))
        shifts = [nearest + step - spacing / 2, nearest + step + spacing / 2]
    raise measure.MeasureError(f"no balance within {rounds} rounds")


# TRANSFER FIGURES

def transfer_errors(period=TOUT, points=TRANSFER_POINTS, reach=FINE_REACH, step=FINE_STEP,
                    segments=END_SEGMENTS):
    """Phase errors of the transfer: even steps over the whole period outside the fine grid,
    and the fine grid near zero.

    Of the even steps only those that a figure reads are kept, the middle half of the period
    for the middle slope and the end segments at each side.
    """
    coarse = np.linspace(-period / 2, period / 2, points)
    ends = period / 2 - segments * period / (points - 1) - period * 1e-9
    read = (np.abs(coarse) <= period / 4 * (1 + 1e-9)) | (np.abs(coarse) >= ends)
    fine = np.arange(-reach, reach + step / 2, step)
    return coarse[read & (np.abs(coarse) > reach + step / 2)], fine


def middle_slope(errors, charges, period=TOUT):
    errors, charges = np.asarray(errors), np.asarray(charges)
    middle = np.abs(errors) <= period / 4
    if np.count_nonzero(middle) < 3:
        raise measure.MeasureError("fewer than three transfer points within a quarter period")
    slope = np.polyfit(errors[middle], charges[middle], 1)[0]
    if slope <= 0:
        raise measure.MeasureError(f"the transfer slope is {slope:.3e} A, not positive")
    return float(slope)


def dead_zone(errors, charges, reach=FINE_REACH, period=TOUT):
    """Width (s) of the steps near zero error over which the charge moves at under half the
    middle slope."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    slope = middle_slope(errors, charges, period)
    near = np.abs(errors) <= reach + FINE_STEP / 2
    if np.count_nonzero(near) < 5:
        raise measure.MeasureError("fewer than five transfer points near zero error")
    steps = np.diff(errors[near])
    local = np.diff(charges[near]) / steps
    return float(np.sum(steps[local < slope / 2]))


def end_slope_ratio(errors, charges, period=TOUT, segments=END_SEGMENTS):
    """Least slope over the outer segments at each end of the transfer, against the middle."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if errors[0] > -0.49 * period or errors[-1] < 0.49 * period:
        raise measure.MeasureError("the transfer does not reach half a period each way")
    slope = middle_slope(errors, charges, period)
    local = np.diff(charges) / np.diff(errors)
    ends = np.concatenate([local[:segments], local[-segments:]])
    return float(np.min(np.abs(ends)) / slope)


# MISMATCH FIGURES

def worst(results):
    """The result with the largest |delta|; the first one on a tie."""
    if not results:
        raise measure.MeasureError("no mismatch results")
    return max(results, key=lambda result: abs(result["delta"]))


def spur_dbc(delta, beta=BETA, fout=FOUT):
    """Reference spur of the sawtooth left by a static offset, with drift beta*delta/(1 - beta)."""
    if not 0 < beta < 1:
        raise measure.MeasureError(f"beta {beta} is outside (0, 1)")
    drift = beta * abs(delta) / (1 - beta)
    if drift == 0:
        return -math.inf
    return 20 * math.log10(fout * drift)


def mismatch_check(measured, expected, low=0.5, high=2.0):
    """Ratio of the measured spread over the seeds to the spread expected from sensitivities.

    A mismatch that does nothing, or lands on the wrong devices, gives a ratio far from one.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.size < 5:
        raise measure.MeasureError(f"{measured.size} seeds, at least 5 needed for a spread")
    if not expected > 0:
        raise measure.MeasureError("the threshold offsets do not move the pump currents")
    ratio = float(np.std(measured, ddof=1)) / expected
    if not low <= ratio <= high:
        raise measure.MeasureError(
            f"the spread of di/I over the seeds is {ratio:.2f} times the expected one")
    return ratio


# WORST SEED BY DEVICE GROUP
# The worst seed runs again at its level with its own offsets on one group of devices at a
# time and none on the others. Every device outside the named groups falls in the last group.
GROUPS = (("mirrors", r"n\.xpump\.n(1|3|5|7|9)"),
          ("switches", r"n\.xpump\.n(2|4|6|8|10)"),
          ("gate_pair", r"n\.xpfd\.x(up|dn)_and\.\w+"),
          ("flops", r"n\.xpfd\.x(up|dn)\.\w+"),
          ("iref", r"n\.xbias\.n([1-5]|2[7-9]|3\d|4[01])"))
REST = "rest"


def device_groups(found, groups=GROUPS):
    """Flattened device names of each group, and every other device in REST.

    A group that matches no device, or a device that two groups claim, fails.
    """
    chosen = {}
    for name, pattern in groups:
        chosen[name] = [device.path for device in found if re.fullmatch(pattern, device.path)]
        if not chosen[name]:
            raise measure.MeasureError(f"no device in the group {name}")
    claimed = [path for paths in chosen.values() for path in paths]
    if len(claimed) != len(set(claimed)):
        raise measure.MeasureError("a device falls in two groups")
    chosen[REST] = [device.path for device in found if device.path not in claimed]
    if not chosen[REST]:
        raise measure.MeasureError(f"no device in the group {REST}")
    return chosen


def group_offsets(drawn, members):
    """A seed's offsets on the members only, zero on every other device."""
    missing = set(members) - set(drawn)
    if missing:
        raise measure.MeasureError(f"no offset drawn for {sorted(missing)[0]}")
    chosen = set(members)
    return {path: value if path in chosen else 0.0 for path, value in drawn.items()}


# HELD PUMP CURRENTS

STATES = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
          "down": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
# The held pump has no pulse generator in it and settles to 0.1% within 1 ns at every corner.
HELD_STOP = 1.5e-9
HELD_AVERAGE = 0.5e-9
HELD_MAX_STEP = 10e-12


def held_case(name, level, state, fast, offsets, output=None, probes=None):
    """Control lines of one held run; its current is printed as name.

    The output is held at output, or at the level when none is given, and each probe (name to
    expression) is averaged over the same stretch as the current.
    """
    lines = [alter_lines(offsets)] if offsets else []
    lines += [f"alter vhold dc={level if output is None else output:.4f}",
              f"alter vctrl dc={level:.4f}", f"alter efast gain={fast}"]
    lines += [f"alter e{pin} gain={value}" for pin, value in STATES[state].items()]
    lines += [f"tran 1p {HELD_STOP:.3e} 0 {HELD_MAX_STEP:.1e} uic"]
    # meas takes vector names only, so every probe becomes a vector of its own first
    waves = {name: "i(vhold)"}
    for label, expression in (probes or {}).items():
        lines.append(f"let {label}_wave = {expression}")
        waves[label] = f"{label}_wave"
    for label, wave in waves.items():
        lines.append(f"meas tran {label} avg {wave} from={HELD_STOP - HELD_AVERAGE:.3e} "
                     f"to={HELD_STOP:.3e}")
    return "\n".join(lines)


def saved_vectors(cases):
    """Save line that keeps every device quantity the cases read, with all nodes and currents.

    A transient keeps no device quantity unless it is named before the run.
    """
    found = sorted(set(re.findall(r"@[\w.]+\[\w+\]", "\n".join(cases))))
    return "save all " + " ".join(found) if found else ""


def held_deck(corner, cases):
    levels = chain_levels()
    for name in ("en", "inj", "track", "preset") + tuple(f"band{bit}" for bit in range(5)):
        levels.pop(name)
    levels |= {pin: 0 for pin in ("up", "upb", "dn", "dnb")}
    return f"""girth-lock offset bench, pump currents into a held output
{preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})
{logic_levels(levels)}

* PUMP AND BIAS
vctrl vctrl 0 0
vhold cpout 0 0
xpump up upb dn dnb iref cpout vdd 0 charge_pump
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
cw_iref iref 0 {{1f*cscale*wirescale}}
cw_vbn vbn 0 {{1f*cscale*wirescale}}
cw_vbp vbp 0 {{1f*cscale*wirescale}}
cw_vbnr vbnr 0 {{1f*cscale*wirescale}}
cw_vbpr vbpr 0 {{1f*cscale*wirescale}}
cw_vpre vpre 0 {{1f*cscale*wirescale}}

.options method=trap
.control
{saved_vectors(cases)}
{chr(10).join(cases)}
echo DONE
.endc
.end
"""


def held_currents(corner, folder_name, requests):
    """Held pump currents (A, positive into the output) for each request.

    requests maps a name to (level, state, fast, offsets). Altered offsets persist from one
    run of the deck to the next, so each request gives the offset of every device.
    """
    cases = [held_case(name, *request) for name, request in requests.items()]
    _, log = spice.run_deck(corner.folder, folder_name, held_deck(corner, cases))
    names = list(requests)
    for request in requests.values():
        if len(request) > 5:
            names += list(request[5])
    return {name: spice.echoed(log, name) for name in names}


def held_requests(offsets, held, pump):
    """Held runs for every seed and window end, FAST at the nominal seed, and one run for each
    pump device offset by its own sigma alone."""
    requests = {}
    for seed, drawn in offsets.items():
        chosen = {device.path: drawn[device.path] for device in held}
        for index, level in enumerate(LEVELS):
            for state in STATES:
                requests[f"i_{state}_s{seed}_l{index}"] = (level, state, 0, chosen)
                if seed == 0:
                    requests[f"i_{state}_fast_l{index}"] = (level, state, 1, chosen)
    for number, device in enumerate(pump):
        chosen = {other.path: 0.0 for other in held} | {device.path: device.sigma}
        for index, level in enumerate(LEVELS):
            for state in STATES:
                requests[f"i_{state}_d{number}_l{index}"] = (level, state, 0, chosen)
    return requests


# Output mirror of each pump state: device, and the nets above and below it
OUTPUT_MIRRORS = {"up": ("n.xpump.n7", "xpump.psource", "cpout"),
                  "down": ("n.xpump.n9", "cpout", "xpump.nsource")}
# Output resistance from the held current with the output this far either side of the level
RESISTANCE_STEP = 10e-3


def operating_requests(held):
    """Held runs at the nominal seed for each output mirror's saturation margin at each window
    end, in tracking and in FAST, and for its output resistance in tracking."""
    zero = {device.path: 0.0 for device in held}
    requests = {}
    for index, level in enumerate(LEVELS):
        for state, (device, high, low) in OUTPUT_MIRRORS.items():
            for fast, tag in ((0, ""), (1, "fast_")):
                probes = {f"vds_{state}_{tag}l{index}": f"v({high})-v({low})",
                          f"vdsat_{state}_{tag}l{index}": f"abs(@{device}[vdssat])"}
                requests[f"i_{state}_op_{tag}l{index}"] = (level, state, fast, zero, None, probes)
            for side, sign in (("below", -1), ("above", 1)):
                requests[f"i_{state}_{side}_l{index}"] = (
                    level, state, 0, zero, level + sign * RESISTANCE_STEP)
    return requests


def saturation_margin(values, state, index, fast=False):
    """Vds less Vdsat of a state's output mirror (V)."""
    tag = "fast_" if fast else ""
    return values[f"vds_{state}_{tag}l{index}"] - values[f"vdsat_{state}_{tag}l{index}"]


def output_resistance(values, state, index, step=RESISTANCE_STEP):
    """Output resistance of a state's mirror from the held current either side of the level."""
    change = values[f"i_{state}_above_l{index}"] - values[f"i_{state}_below_l{index}"]
    if not change < 0:
        raise measure.MeasureError(f"the {state} current does not fall as the output rises: "
                                   f"{change:.3e} A over {2 * step * 1e3:.0f} mV")
    return 2 * step / -change


# HELD PUMP PULSES
# UPB and DN pulse together from bench inverters into the held output, first at the nominal
# on-time to settle, then PULSE_STEP shorter and longer. The pulses come a reference period
# apart, so each mirror's source node starts every pulse from the level it decays to in the
# chain, and each pulse's charge is read over the period centred on it, as in the chain.
# The pulse charges are not read in the chain decks, because at the balance they add up to the
# chain's own net charge and would give back its on-time difference whatever the terms are.
PULSE_STEP = 4e-12
PULSE_FIRST = 1e-9
# A 40 ps step reads every pulse charge within 0.25 aC of a 10 ps step (ss, seed 12)
PULSE_MAX_STEP = 40e-12
# The source edges are half the chain's, because the shortened pulse at ff is only about 16 ps
# wide; the two bench inverters shape the edges that reach the switches.
PULSE_EDGE = EDGE / 2
OUTPUT_PROBES = {state: f"@{device}[ideff]" for state, (device, _, _) in OUTPUT_MIRRORS.items()}
PULSE_PROBES = ["v(upb)", "v(dn)", *OUTPUT_PROBES.values(), SWITCH_PROBES["up"],
                SWITCH_PROBES["down"]]


def pulse_rises():
    return PULSE_FIRST + np.arange(3) * TREF


def pulse_widths(width, step=PULSE_STEP):
    if not width > step:
        raise measure.MeasureError(f"a pulse of {width!r} s is too short to shorten by {step} s")
    return [width, width - step, width + step]


def pulse_case(name, level, offsets):
    """Control lines of one pulse run, whose waves go to name.dat."""
    stop = pulse_rises()[-1] + TREF / 2 + 0.1e-9
    lines = [alter_lines(offsets)] if offsets else []
    lines += [f"alter vhold dc={level:.4f}", f"alter vctrl dc={level:.4f}",
              f"tran 1p {stop:.6e} 0 {PULSE_MAX_STEP:.1e} uic",
              f"wrdata {name}.dat {' '.join(PULSE_PROBES)}"]
    return "\n".join(lines)


def pulse_deck(corner, cases, width):
    levels = chain_levels()
    for name in ("en", "inj", "track", "preset") + tuple(f"band{bit}" for bit in range(5)):
        levels.pop(name)
    levels |= {"up": 0, "dnb": 1}
    rises, widths = pulse_rises(), pulse_widths(width)
    drivers = []
    for name, inverted in (("upb", True), ("dn", False)):
        pulses = rising_pulses(rises, widths, edge=PULSE_EDGE, inverted=inverted)
        drivers += [f"v{name} {name}_drive 0 pwl({pulses})",
                    f"r{name} {name}_drive {name}_source 1k",
                    f"x{name}1 {name}_source {name}_inverted vdd 0 bench_inverter",
                    f"x{name}2 {name}_inverted {name} vdd 0 bench_inverter",
                    *(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}"
                      for net in (f"{name}_source", f"{name}_inverted", name))]
    return f"""girth-lock offset bench, pump pulses into a held output
{preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})
{logic_levels(levels)}

* SWITCH DRIVERS
{BENCH_INVERTER}
{chr(10).join(drivers)}

* PUMP AND BIAS
vctrl vctrl 0 0
vhold cpout 0 0
xpump up upb dn dnb iref cpout vdd 0 charge_pump
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
{chr(10).join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" for net in
              ("iref", "vbn", "vbp", "vbnr", "vbpr", "vpre"))}

.options method=trap chgtol={CHARGE_TOLERANCE:.0e}
.control
{saved_vectors(cases)}
set wr_singlescale
set wr_vecnames
{chr(10).join(cases)}
echo DONE
.endc
.end
"""


def pulse_charges(waves, vdd, rises, period=TREF):
    """Width and charge of each switch's pulses after the first, as a PulseCharge.

    UP is read on the low pulse of UPB, which drives its switch. A pulse's charge is the output
    mirror's current over the period centred on its start, less the switch's own leakage over
    that period (its quiet mean, as in the chain).
    """
    time = waves["time"]
    half = vdd / 2
    edges = {"up": ("v(upb)", "fall", "rise"), "down": ("v(dn)", "rise", "fall")}
    found = {}
    for state, (probe, opening, closing) in edges.items():
        opens = measure.crossings(time, waves[probe], half, opening)
        closes = measure.crossings(time, waves[probe], half, closing)
        # current into each device at the output: out of the UP mirror, into the DN mirror
        sign = -1 if state == "up" else 1
        widths, charges = [], []
        for rise in rises[1:]:
            start, stop = rise - period / 2, rise + period / 2
            opened = one_edge(opens, start, stop, f"{state} switch opening")
            closed = closes[closes > opened]
            if closed.size == 0 or closed[0] >= stop:
                raise measure.MeasureError(
                    f"the {state} switch does not close after {opened:.4e} s")
            widths.append(float(closed[0] - opened))
            output = integral(time, waves[OUTPUT_PROBES[state]], start, stop)
            leak = quiet_mean(time, waves[SWITCH_PROBES[state]], rise) * period
            charges.append(sign * (output - leak))
        found[state] = spurterms.PulseCharge(tuple(widths), tuple(charges))
    return found


def pulse_requests(offsets, held):
    """A pulse run for every seed at each window end, with the held devices' offsets."""
    return {f"pulses_s{seed}_l{index}": (level, {device.path: drawn[device.path]
                                                 for device in held})
            for seed, drawn in offsets.items() for index, level in enumerate(LEVELS)}


def held_pulses(corner, folder_name, requests, width):
    """Pulse charges of each switch for each request (name to level and offsets)."""
    cases = [pulse_case(name, *request) for name, request in requests.items()]
    folder, _ = spice.run_deck(corner.folder, folder_name, pulse_deck(corner, cases, width))
    return {name: pulse_charges(measure.read_wrdata(folder / f"{name}.dat", PULSE_PROBES),
                                corner.vdd, pulse_rises())
            for name in requests}


def expected_spread(currents, index, count):
    """Sigma of di/I that the pump devices' own sigmas give, summed in power."""
    def mismatch(tag):
        return relative_difference(currents[f"i_up_{tag}_l{index}"],
                                   -currents[f"i_down_{tag}_l{index}"])

    base = mismatch("s0")
    return math.sqrt(sum((mismatch(f"d{number}") - base) ** 2 for number in range(count)))


# BENCH

class Chain:
    """The PFD and pump chain at one corner, run with a cycle at each NODE shift.

    The placement at each level runs from the supply ramp at ramp_step and records the state
    that every later deck at that level starts from.
    """

    def __init__(self, corner, netlist, tap_fins, ramp_step=MAX_STEP, step=STATE_STEP):
        self.corner = corner
        self.netlist = netlist
        self.tap_fins = tap_fins
        self.ramp_step = ramp_step
        self.step = step
        self.devices = devices(netlist, CHAIN_CELLS)
        self.states = {}
        self.folders = {}
        self.reruns = []

    def deck(self, level, shifts, offsets, step, record=None):
        return chain_deck(self.corner, self.netlist, level, shifts, offsets, step=step,
                          tap_fins=self.tap_fins, state=self.states.get(level), record=record)

    def simulate(self, name, level, shifts, offsets, record=None):
        """Folder and log of one deck; a deck that stalls runs again at MAX_STEP."""
        step = self.step if level in self.states else self.ramp_step
        try:
            return spice.run_deck(self.corner.folder, name,
                                  self.deck(level, shifts, offsets, step, record))
        except spice.StepError:
            if step <= MAX_STEP:
                raise
            print(f"{name}: stalled at {step * 1e12:.0f} ps, run again at "
                  f"{MAX_STEP * 1e12:.0f} ps", flush=True)
            self.reruns.append(name)
            return spice.run_deck(self.corner.folder, f"{name}_{MAX_STEP * 1e12:.0f}ps",
                                  self.deck(level, shifts, offsets, MAX_STEP, record))

    def run(self, name, level, shifts, offsets, on_times=True):
        first = STATE_FIRST_EDGE if level in self.states else FIRST_EDGE
        folder, _ = self.simulate(name, level, shifts, offsets)
        self.folders[name] = folder
        waves = measure.read_wrdata(folder / "waves.dat", CHAIN_PROBES)
        return cycle_figures(waves, self.corner.vdd,
                             reference_rises(len(shifts) + 1, first)[1:], on_times, on_times)

    def balance(self, label, level, offsets, guess, first_round=3):
        rounds = itertools.count()
        return find_balance(
            lambda shifts: self.run(f"{label}_{level * 1e3:.0f}mv_round{next(rounds)}",
                                    level, shifts, offsets), guess, first_round=first_round)

    def placement(self, level, offsets):
        """Shift at which the balance search starts, from one cycle at no shift.

        The PREF delay of the pulse generator moves with its design and the corner, so the
        search starts where the windowed NODE rise meets PREF rather than at the reference edge.
        The run starts from the supply ramp and records the state for the level.
        """
        if level in self.states:
            raise measure.MeasureError(f"the state at {level:.2f} V is recorded already")
        name = f"placement_{level * 1e3:.0f}mv"
        nodes = deck_nodes(self.netlist, self.deck(level, [0.0], offsets, self.ramp_step))
        folder, log = self.simulate(name, level, [0.0], offsets, record=nodes)
        self.folders[name] = folder
        waves = measure.read_wrdata(folder / "waves.dat", CHAIN_PROBES)
        cycles = cycle_figures(waves, self.corner.vdd, reference_rises(2)[1:], on_times=False)
        self.states[level] = recorded_state(log, nodes)
        return aligned_shift(0.0, cycles[-1])

    def transfer(self, level, offsets, nominal):
        """One run that sweeps the phase error over a whole output period around zero."""
        start = nominal.shift - nominal.delta
        errors = np.sort(np.concatenate(transfer_errors()))
        return self.run(f"transfer_{level * 1e3:.0f}mv", level, list(start + errors), offsets,
                        on_times=False)


def relative_difference(up, down):
    return (up - down) / ((up + down) / 2)


def aligned_shift(shift, cycle):
    """NODE shift that puts the windowed NODE rise on the PREF rise, from a cycle run at shift."""
    aligned = shift - cycle.delta
    if not math.isfinite(aligned):
        raise measure.MeasureError(f"no aligned NODE shift from a phase error of {cycle.delta!r}")
    return aligned


def seed_guess(nominal, mismatch, nominal_mismatch):
    """NODE shift at which a seed should balance, from its held pump current mismatch.

    A stronger UP current must run for a shorter time, so a rise in (Iup - Idn)/I moves the
    balance earlier by that rise times the pump on-time.
    """
    guess = nominal.shift - nominal.on_time * (mismatch - nominal_mismatch)
    if not math.isfinite(guess):
        raise measure.MeasureError("the held currents give no balance guess")
    return guess


# A seed's PREF path moves its balance from the nominal one about 1.6 times as far at 0.20 V
# as at 0.45 V (1.61 at tt and 1.52 at ff over the 20 seeds). The ratio is fitted over the
# seeds already run, and this one serves until three have run.
PATH_RATIO = 1.6
PATH_FIT_SEEDS = 3
# A pair's linear interpolation moves by up to 0.4 ps with where the pair falls on the
# transfer (seed 4 at ff, 0.20 V, where the slope runs from 1.0 to 1.75 aC/ps within 4 ps), so
# the second level keeps the held currents' pair wherever the carried balance lies at least
# this far inside it, and the carried balance only moves the pairs that would miss.
CARRY_MARGIN = 1e-12


def path_shift(found, nominal):
    """How far a seed's PREF path moves its balance shift from the nominal one."""
    return (found.shift - found.delta) - (nominal.shift - nominal.delta)


def path_ratio(pairs):
    """Ratio of the second level's path shift to the first's, fitted through zero over pairs."""
    if len(pairs) < PATH_FIT_SEEDS:
        return PATH_RATIO
    first, second = np.array(pairs, dtype=float).T
    spread = float(first @ first)
    if not spread > len(pairs) * 1e-24:
        return PATH_RATIO
    return float(first @ second) / spread


def carried_guess(found, nominal_found, nominal, ratio):
    """NODE shift at which a seed should balance at another level, from its balance at one.

    The seed's phase error keeps its distance from the nominal one, and its path shift scales
    by ratio.
    """
    guess = (nominal.shift + (found.delta - nominal_found.delta)
             + ratio * path_shift(found, nominal_found))
    if not math.isfinite(guess):
        raise measure.MeasureError("the first level gives no balance guess")
    return guess


def second_guess(held, carried, spacing=BRACKET, margin=CARRY_MARGIN):
    """First-round centre at the second level: the held currents' guess while the balance
    carried over from the first level falls well inside its pair, else the carried balance."""
    if not (math.isfinite(held) and math.isfinite(carried)):
        raise measure.MeasureError("no guess for the second level")
    return held if abs(carried - held) <= spacing / 2 - margin else carried


def chain_at_corner():
    corner = spice.Corner()
    process = os.environ.get("SIGNOFF_PROCESS", corner.name)
    if process not in TAP_FINS or process not in RAMP_STEPS:
        raise spice.SimulationError(f"no tap stand-in or ramp step for process {process}")
    netlist = corner.netlist.read_text()
    return corner, netlist, Chain(corner, netlist, TAP_FINS[process], RAMP_STEPS[process])


def bench():
    corner, netlist, chain = chain_at_corner()
    pump = devices(netlist, (("xpump", "charge_pump"),))
    held = devices(netlist, HELD_CELLS)
    seeds = (0, *SEEDS)
    offsets = {seed: threshold_offsets(chain.devices, seed) for seed in seeds}
    print(f"mismatch: delvtrand on {len(chain.devices)} FinFETs, sigma 30 mV/sqrt(nfin*L/20 nm), "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}")
    print(f"placements from the supply ramp at {chain.ramp_step * 1e12:.0f} ps, other chain "
          f"decks from the recorded state at {chain.step * 1e12:.0f} ps, again at "
          f"{MAX_STEP * 1e12:.0f} ps where one stalls")

    # One simulation at a time: the sign-off runs eight benches at once on eight cores, and
    # more simulations than cores cost each of them CPU time.

    # HELD CURRENTS, STATE AND NOMINAL BALANCE
    currents = held_currents(corner, "held",
                             held_requests(offsets, held, pump) | operating_requests(held))
    nominal = {level: chain.balance("nominal", level, offsets[0],
                                    chain.placement(level, offsets[0])) for level in LEVELS}

    # HELD PUMP PULSES
    # The pulses are centred on the nominal on-time, mean of the two window ends
    pulses = held_pulses(corner, "held_pulses", pulse_requests(offsets, held),
                         float(np.mean([nominal[level].on_time for level in LEVELS])))

    # TRANSFER
    transfers = {level: chain.transfer(level, offsets[0], nominal[level]) for level in LEVELS}

    # SEEDS
    # The first round of a seed is a pair around its guess from the held currents. At 0.20 V
    # the seed's own balance at 0.45 V moves the pair where it would miss.
    mismatch = {(seed, index): relative_difference(currents[f"i_up_s{seed}_l{index}"],
                                                   -currents[f"i_down_s{seed}_l{index}"])
                for seed in seeds for index in range(len(LEVELS))}
    first, second = len(LEVELS) - 1, 0
    balances, paths = {}, []
    for seed in SEEDS:
        guess = seed_guess(nominal[LEVELS[first]], mismatch[(seed, first)], mismatch[(0, first)])
        upper = chain.balance(f"seed{seed:02d}", LEVELS[first], offsets[seed], guess, 2)
        carried = carried_guess(upper, nominal[LEVELS[first]], nominal[LEVELS[second]],
                                path_ratio(paths))
        guess = second_guess(seed_guess(nominal[LEVELS[second]], mismatch[(seed, second)],
                                        mismatch[(0, second)]), carried)
        lower = chain.balance(f"seed{seed:02d}", LEVELS[second], offsets[seed], guess, 2)
        balances[(seed, LEVELS[first])], balances[(seed, LEVELS[second])] = upper, lower
        paths.append((path_shift(upper, nominal[LEVELS[first]]),
                      path_shift(lower, nominal[LEVELS[second]])))

    # TAP STAND-IN EDGES
    waves = measure.read_wrdata(
        chain.folders[f"placement_{LEVELS[0] * 1e3:.0f}mv"] / "waves.dat", ["v(node)"])
    rise, fall = edge_times(waves["time"], waves["v(node)"], corner.vdd)
    show("node_rise_ps", rise * 1e12)
    show("node_fall_ps", fall * 1e12)

    # PUMP CURRENTS
    results = []
    print("seed  vctrl_v  delta_ps  dton_ps  iup_ua  idn_ua  di_pct")
    for seed in seeds:
        for index, level in enumerate(LEVELS):
            up, down = currents[f"i_up_s{seed}_l{index}"], -currents[f"i_down_s{seed}_l{index}"]
            found = nominal[level] if seed == 0 else balances[(seed, level)]
            result = {"seed": seed, "level": level, "delta": found.delta,
                      "dton": found.on_difference, "dii": relative_difference(up, down)}
            if seed:
                results.append(result)
            print(f"{seed:4d}  {level:7.2f}  {found.delta * 1e12:8.2f}  "
                  f"{found.on_difference * 1e12:7.2f}  {up * 1e6:6.3f}  {down * 1e6:6.3f}  "
                  f"{result['dii'] * 100:6.2f}")

    for index, level in enumerate(LEVELS):
        tag = f"{level * 1e3:.0f}mv"
        show(f"iup_{tag}_ua", currents[f"i_up_s0_l{index}"] * 1e6)
        show(f"idn_{tag}_ua", -currents[f"i_down_s0_l{index}"] * 1e6)
        show(f"iup_fast_{tag}_ua", currents[f"i_up_fast_l{index}"] * 1e6)
        show(f"idn_fast_{tag}_ua", -currents[f"i_down_fast_l{index}"] * 1e6)
        for state in OUTPUT_MIRRORS:
            show(f"margin_{state}_{tag}_mv", saturation_margin(currents, state, index) * 1e3)
            show(f"margin_{state}_fast_{tag}_mv",
                 saturation_margin(currents, state, index, fast=True) * 1e3)
            show(f"ro_{state}_{tag}_mohm", output_resistance(currents, state, index) * 1e-6)
        show(f"di_nominal_{tag}_pct", mismatch[(0, index)] * 100)
        show(f"offset_nominal_{tag}_ps", nominal[level].delta * 1e12)
        show(f"dton_nominal_{tag}_ps", nominal[level].on_difference * 1e12)
        show(f"charge_slope_{tag}_ua", nominal[level].slope * 1e6)

    # TRANSFER
    dead, ends = [], []
    for level, cycles in transfers.items():
        cycles = sorted(cycles, key=lambda cycle: cycle.delta)
        errors = [cycle.delta for cycle in cycles]
        charges = [cycle.charge for cycle in cycles]
        print(f"transfer at {level:.2f} V: " + " ".join(
            f"{error * 1e12:.1f}:{charge * 1e18:.1f}" for error, charge in zip(errors, charges))
            + " (ps:aC)")
        dead.append(dead_zone(errors, charges))
        ends.append(end_slope_ratio(errors, charges))
    show("dead_zone_ps", max(dead) * 1e12)
    show("end_slope_ratio", min(ends))

    # MISMATCH CHECK AND FIGURES
    for index, level in enumerate(LEVELS):
        expected = expected_spread(currents, index, len(pump))
        measured = [result["dii"] for result in results if result["level"] == level]
        ratio = mismatch_check(measured, expected)
        tag = f"{level * 1e3:.0f}mv"
        show(f"di_sigma_{tag}_pct", float(np.std(measured, ddof=1)) * 100)
        show(f"di_expected_{tag}_pct", expected * 100)
        show(f"di_spread_ratio_{tag}", ratio)
        show(f"offset_sigma_{tag}_ps", float(np.std(
            [result["delta"] for result in results if result["level"] == level], ddof=1)) * 1e12)
    highest = worst(results)
    show("worst_seed", highest["seed"])
    show("worst_vctrl_v", highest["level"])
    show("worst_delta_ps", highest["delta"] * 1e12)
    show("offset_ps", abs(highest["delta"]) * 1e12)
    show("spur_dbc", spur_dbc(highest["delta"]))

    # SPUR TERMS
    # By charge balance the pump terms set tup - tdn at the balance, so they are judged against
    # dton. The offset also holds the PFD's own delays from PREF and NODE to UP and DN, which
    # no pump term carries (the flip-flops make the worst seed), so the offset comparison is
    # printed beside it. The preset switches leak into the filter beyond the sense source, so
    # their line is printed and is not in this bench's balance.
    # The row judges the specification's two terms, so terms_error_ps compares those alone. The
    # held pump's tail charges and charge gain are lines that neither term holds, measured apart
    # from the chain. The comparisons that add them, the tails alone over I and the tails with
    # the charge per second of on-time g in place of I, are printed as terms_tail_error_ps and
    # terms_gain_error_ps to show how much of the miss they carry; neither is the row's figure.
    print("spur terms at each balance: terms = -(Tref*Ileak + ton*di)/I against dton, "
          "pfd = delta - dton")
    print("seed  vctrl_v  ton_ps  leak_pa  leak_ps  mismatch_ps  terms_ps  dton_ps  error_ps  "
          "delta_ps  pfd_ps  offset_error_ps  preset_pa  preset_ps")
    errors, offset_errors = {}, {}
    for seed in seeds:
        for index, level in enumerate(LEVELS):
            found = nominal[level] if seed == 0 else balances[(seed, level)]
            up, down = currents[f"i_up_s{seed}_l{index}"], -currents[f"i_down_s{seed}_l{index}"]
            terms = spurterms.predict(found.leak, up, down, found.on_time, TREF)
            preset = spurterms.leakage_time(found.preset, (up + down) / 2, TREF)
            errors[(seed, level)] = found.on_difference - terms.on_difference
            offset_errors[(seed, level)] = found.delta - terms.on_difference
            print(f"{seed:4d}  {level:7.2f}  {found.on_time * 1e12:6.2f}  "
                  f"{found.leak * 1e12:7.2f}  {terms.leakage * 1e12:7.3f}  "
                  f"{terms.mismatch * 1e12:11.2f}  {terms.on_difference * 1e12:8.2f}  "
                  f"{found.on_difference * 1e12:7.2f}  {errors[(seed, level)] * 1e12:8.2f}  "
                  f"{found.delta * 1e12:8.2f}  {(found.delta - found.on_difference) * 1e12:6.2f}  "
                  f"{offset_errors[(seed, level)] * 1e12:15.2f}  {found.preset * 1e12:9.2f}  "
                  f"{preset * 1e12:9.3f}")
    print("spur terms with the held pump's tail charges: tail = (Qtail,up - Qtail,dn)/I, "
          "Qtail = Q(ton) - I*ton")
    print("seed  vctrl_v  qup_ac  qdn_ac  tail_up_ac  tail_dn_ac  tail_ps  tail_terms_ps  "
          "tail_error_ps  gain  gain_terms_ps  gain_error_ps")
    tail_errors, gain_errors = {}, {}
    for seed in seeds:
        for index, level in enumerate(LEVELS):
            found = nominal[level] if seed == 0 else balances[(seed, level)]
            up, down = currents[f"i_up_s{seed}_l{index}"], -currents[f"i_down_s{seed}_l{index}"]
            pulse = pulses[f"pulses_s{seed}_l{index}"]
            terms = spurterms.predict_tails(found.leak, up, down, found.on_time, pulse["up"],
                                            pulse["down"], TREF)
            tails = [spurterms.tail_charge(pulse[state], current, found.on_time)
                     for state, current in (("up", up), ("down", down))]
            gained = spurterms.predict_tails(found.leak, up, down, found.on_time, pulse["up"],
                                             pulse["down"], TREF, gain=True)
            tail_errors[(seed, level)] = found.on_difference - terms.on_difference
            gain_errors[(seed, level)] = found.on_difference - gained.on_difference
            print(f"{seed:4d}  {level:7.2f}  {pulse['up'].at(found.on_time) * 1e18:6.1f}  "
                  f"{pulse['down'].at(found.on_time) * 1e18:6.1f}  {tails[0] * 1e18:10.2f}  "
                  f"{tails[1] * 1e18:10.2f}  {terms.tail * 1e12:7.2f}  "
                  f"{terms.on_difference * 1e12:13.2f}  {tail_errors[(seed, level)] * 1e12:13.2f}  "
                  f"{gained.gain:4.2f}  {gained.on_difference * 1e12:13.2f}  "
                  f"{gain_errors[(seed, level)] * 1e12:13.2f}")
    for index, level in enumerate(LEVELS):
        tag = f"{level * 1e3:.0f}mv"
        for state in ("up", "down"):
            show(f"pulse_slope_{state}_{tag}_ua", pulses[f"pulses_s0_l{index}"][state].slope * 1e6)

    (seed, level), error = spurterms.largest_error(errors)
    show("terms_worst_seed", seed)
    show("terms_worst_vctrl_v", level)
    show("terms_error_ps", abs(error) * 1e12)
    (seed, level), error = spurterms.largest_error(offset_errors)
    show("terms_offset_worst_seed", seed)
    show("terms_offset_worst_vctrl_v", level)
    show("terms_offset_error_ps", abs(error) * 1e12)
    (seed, level), error = spurterms.largest_error(tail_errors)
    show("terms_tail_worst_seed", seed)
    show("terms_tail_worst_vctrl_v", level)
    show("terms_tail_error_ps", abs(error) * 1e12)
    (seed, level), error = spurterms.largest_error(gain_errors)
    show("terms_gain_worst_seed", seed)
    show("terms_gain_worst_vctrl_v", level)
    show("terms_gain_error_ps", abs(error) * 1e12)

    show("chain_reruns", len(chain.reruns))
    show_cpu(spice.RUNS)
    show("cpu_s", spice.cpu_seconds(), 5)
    return 0


# GROUP STUDY
# The study runs apart from the bench, on the worst seed that an offset run printed, with its
# own placement and nominal balance at that seed's level.

def logged_worst(log):
    """Worst seed, its level and its offset (s) from the printed figures of an offset run."""
    seed = spice.echoed(log, "worst_seed")
    level = spice.echoed(log, "worst_vctrl_v")
    delta = spice.echoed(log, "worst_delta_ps") * 1e-12
    if not math.isfinite(delta):
        raise measure.MeasureError(f"the worst offset is {delta}")
    if seed not in SEEDS:
        raise measure.MeasureError(f"worst seed {seed:g} is not one of the bench's seeds")
    levels = [known for known in LEVELS if math.isclose(known, level, abs_tol=1e-6)]
    if not levels:
        raise measure.MeasureError(f"worst level {level:g} V is not a window end of the bench")
    return int(seed), levels[0], delta


def group_study(log_path):
    log = Path(log_path)
    if not log.is_file():
        raise measure.MeasureError(f"no offset run log {log}")
    seed, level, delta = logged_worst(log.read_text())
    corner, netlist, chain = chain_at_corner()
    held = devices(netlist, HELD_CELLS)
    held_paths = {device.path for device in held}
    nominal_offsets = threshold_offsets(chain.devices, 0)
    drawn = threshold_offsets(chain.devices, seed)
    alone = {name: group_offsets(drawn, members)
             for name, members in device_groups(chain.devices).items()}
    print(f"worst seed {seed} at {level:.2f} V from {log}, mismatch on one group alone")
    for name, members in device_groups(chain.devices).items():
        print(f"{name}: " + (f"{len(members)} devices" if name == REST else " ".join(members)))

    requests = {f"i_{state}_s0": (level, state, 0, {path: 0.0 for path in held_paths})
                for state in STATES}
    requests |= {f"i_{state}_{name}": (level, state, 0, {path: value for path, value in
                                                         chosen.items() if path in held_paths})
                 for name, chosen in alone.items() for state in STATES}
    currents = held_currents(corner, "held_groups", requests)
    nominal = chain.balance("nominal", level, nominal_offsets,
                            chain.placement(level, nominal_offsets))
    nominal_sum = currents["i_up_s0"] - currents["i_down_s0"]
    nominal_mismatch = relative_difference(currents["i_up_s0"], -currents["i_down_s0"])

    print("group  delta_ps  di_pct  i_pct")
    for name, chosen in alone.items():
        up, down = currents[f"i_up_{name}"], -currents[f"i_down_{name}"]
        found = chain.balance(f"worst_{name}", level, chosen,
                              seed_guess(nominal, relative_difference(up, down),
                                         nominal_mismatch), 2)
        print(f"{name}  {found.delta * 1e12:.2f}  {relative_difference(up, down) * 100:.2f}  "
              f"{((up + down) / nominal_sum - 1) * 100:.2f}")
        show(f"worst_{name}_ps", found.delta * 1e12)
    show("worst_delta_ps", delta * 1e12)
    show("offset_nominal_ps", nominal.delta * 1e12)
    show("chain_reruns", len(chain.reruns))
    show_cpu(spice.RUNS)
    show("cpu_s", spice.cpu_seconds(), 5)
    return 0


USAGE = "usage: python3 -m girth.offset [groups OFFSET_RUN_LOG]"


def main(arguments):
    if not arguments:
        return bench()
    if arguments[0] == "groups" and len(arguments) == 2:
        return group_study(arguments[1])
    print(USAGE, file=sys.stderr)
    return 2


# CPU OF THE RUNS

RUN_KINDS = (("held currents", r"held(_groups)?"),
             ("held pulses", r"held_pulses"),
             ("placement", r"placement_\d+mv"),
             ("nominal balance", r"nominal_\d+mv_round\d+"),
             ("seed first round", r"seed\d+_\d+mv_round0"),
             ("seed later rounds", r"seed\d+_\d+mv_round[1-9]\d*"),
             ("transfer", r"transfer_\d+mv"),
             ("worst seed by group", r"worst_[a-z_]+_\d+mv_round\d+"))


def run_kind(name):
    """Kind of a bench run from its folder name; a stalled deck's rerun is a kind of its own."""
    if re.fullmatch(r".+_\d+ps", name):
        return "stall rerun"
    for kind, pattern in RUN_KINDS:
        if re.fullmatch(pattern, name):
            return kind
    raise measure.MeasureError(f"no kind for the run {name!r}")


def cpu_by_kind(runs):
    """Number of runs and CPU seconds of each kind, in the order of first appearance."""
    totals = {}
    for name, cpu in runs:
        count, seconds = totals.get(run_kind(name), (0, 0.0))
        totals[run_kind(name)] = (count + 1, seconds + cpu)
    return totals


def show_cpu(runs):
    print("run  cpu_s")
    for name, cpu in runs:
        print(f"{name}  {cpu:.2f}")
    print("kind  runs  cpu_s")
    for kind, (count, seconds) in cpu_by_kind(runs).items():
        print(f"{kind}  {count}  {seconds:.1f}")
    print(f"all runs  {len(runs)}  {sum(cpu for _, cpu in runs):.1f}")


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, measure.MeasureError, spurterms.TermError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
