import math
import os
import re

import numpy as np

from girth import drift, measure, offset, restart, spice, tracking

CODES = (0, 1, 2, 3, 4)
LEVELS = (0.20, 0.325, 0.45)
MIDDLE = 0.325
FAST_CODE = 4


def code_of(ratio):
    """ICP code of a divide ratio, N/2 - 8."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in tracking.RATIOS:
        raise measure.MeasureError(f"no pump code for the ratio {ratio!r}")
    return ratio // 2 - 8


def code_levels(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in range(8):
        raise measure.MeasureError(f"ICP code {code!r} does not fit three bits")
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}


def process_of(corner):
    return os.environ.get("SIGNOFF_PROCESS", corner.name)


# LOOP FILTER VALUES

def header_parameters(text):
    """Values of the .param lines of a corner header, by lower-case name."""
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.I):
        found[name.lower()] = offset.spice_number(value)
    return found


def element_value(text, parameters):
    """Value of an element given as a number or a product such as {11k*rscale}."""
    factors = text.strip().strip("{}").split("*")
    value = 1.0
    for factor in factors:
        factor = factor.strip().lower()
        if factor in parameters:
            value *= parameters[factor]
        else:
            value *= offset.spice_number(factor)
    return value


def filter_values(netlist, header):
    """R1, C1 and C2 of the loop filter (Ohm, F) at the corner's rscale and cscale."""
    cell = offset.subcircuits(netlist).get("loop_filter")
    if cell is None:
        raise measure.MeasureError("the netlist has no loop_filter")
    parameters = header_parameters(header)
    values = {}
    for words in cell.body:
        name = words[0].lower()
        if name in ("r1", "c1", "c2"):
            if name in values or len(words) < 4:
                raise measure.MeasureError(f"loop_filter: {name.upper()} is garbled or repeated")
            values[name] = element_value(words[3], parameters)
    missing = {"r1", "c1", "c2"} - set(values)
    if missing:
        raise measure.MeasureError(f"loop_filter has no {', '.join(sorted(missing)).upper()}")
    return tracking.filter_values(values["r1"], values["c1"], values["c2"])


def corner_filter(corner):
    return filter_values(corner.netlist.read_text(), corner.header.read_text())


# PUMP CURRENTS
# Every case is a run of offset's held deck, with the ICP bits set before the case's run.

def pump_case(name, code, level, state, fast):
    lines = [f"alter e{pin} gain={value}" for pin, value in code_levels(code).items()]
    return "\n".join(lines + [offset.held_case(name, level, state, fast, {})])


def pump_requests(codes, levels):
    """Held cases (code, level, state, fast) by name: FAST low at every code and level, and
    FAST low and high at the FAST code and mid-window."""
    requests = {}
    for code in codes:
        code_levels(code)
        for index, level in enumerate(levels):
            for state in offset.STATES:
                requests[f"i_{state}_c{code}_l{index}"] = (code, level, state, 0)
    for state in offset.STATES:
        requests[f"i_{state}_slow"] = (FAST_CODE, MIDDLE, state, 0)
        requests[f"i_{state}_fast"] = (FAST_CODE, MIDDLE, state, 1)
    return requests


def currents_from(values, codes, levels):
    """UP and DN output currents (A, both as magnitudes) from the held cases' readings, which
    are positive into the output."""
    def magnitude(name):
        if name not in values:
            raise measure.MeasureError(f"no held current {name}")
        value = values[name] if name.startswith("i_up") else -values[name]
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} = {values[name]!r} A flows the wrong way")
        return value

    result = {"levels": tuple(levels)}
    for state in offset.STATES:
        result[state] = {code: {level: magnitude(f"i_{state}_c{code}_l{index}")
                                for index, level in enumerate(levels)} for code in codes}
        result[f"slow_{state}"] = magnitude(f"i_{state}_slow")
        result[f"fast_{state}"] = magnitude(f"i_{state}_fast")
    result["fast_gain"] = ((result["fast_up"] + result["fast_down"])
                           / (result["slow_up"] + result["slow_down"]))
    return result


def pump_currents(corner, codes=CODES, levels=LEVELS):
    """UP and DN currents at each ICP code and CPOUT level, FAST low, and the FAST gain at the
    FAST code and mid-window, all from one held deck."""
    requests = pump_requests(codes, levels)
    cases = [pump_case(name, *request) for name, request in requests.items()]
    _, log = spice.run_deck(corner.folder, "pump_currents", offset.held_deck(corner, cases))
    return currents_from({name: spice.echoed(log, name) for name in requests}, codes, levels)


# HELD FILTER LEAKAGE IN STANDBY
# The filter holds VCTRL with its hold switch and preset switches open and the bias and pump
# powered down, as standby leaves them. VCTRL is held by a source at each window end, and each
# path is averaged over the whole standby time, so the trapezoidal ringing of the currents
# cancels. CPOUT starts at VCTRL, where tracking left it, and drifts over microseconds; VPRE is
# left to float from the supply ramp and settles within 0.1 us. A 10 ns step reads every path
# within 0.03% of a 0.5 ns step (ff, 125 C).
STANDBY = 10e-6
STANDBY_START = 1e-9
LEAK_LEVELS = (0.20, 0.45)
LEAK_STEP = 10e-9
LEVEL_SPAN = 0.1e-6
LEAK_PATHS = {"hold": "@n.{filter}.nhold[ideff]",
              "preset_vctrl": "@n.{filter}.npreset_vctrl[iseff]",
              "preset_c1": "@n.{filter}.npreset_c1[iseff]",
              "bias": "i(vinput{index})",
              "total": "-i(vheld{index})"}
FILTER_PORTS = ("cpout{index}", "held{index}", "track", "preset", "vpre{index}", "0")


def standby_levels():
    levels = {"track": 0, "preset": 0, "pd": 1, "fast": 0} | code_levels(FAST_CODE)
    return levels | {"up": 0, "upb": 1, "dn": 0, "dnb": 1}


def leakage_deck(corner, netlist, levels=LEAK_LEVELS, standby=STANDBY, step=LEAK_STEP):
    blocks, initial, lines = [], [], []
    for index, level in enumerate(levels):
        filter_name = f"xfilter{index}"
        ports = [port.format(index=index) for port in FILTER_PORTS]
        for node in offset.capacitor_nodes(netlist, "loop_filter", filter_name, ports):
            if node != f"held{index}":
                initial.append(f"v({node})={level:.4f}")
        initial.append(f"v(cpout{index})={level:.4f}")
        wires = [f"{net}{index}" for net in
                 ("cpout", "input", "vbn", "vbp", "vbnr", "vbpr", "iref", "vpre")]
        blocks.append(f"""vheld{index} held{index} 0 {level:.4f}
{filter_name} {' '.join(ports)} loop_filter
vinput{index} held{index} input{index} 0
xbias{index} input{index} pd fast icp0 icp1 icp2 vbn{index} vbp{index} vbnr{index} vbpr{index}
+ iref{index} vpre{index} vdd 0 bias
xpump{index} up upb dn dnb iref{index} cpout{index} vdd 0 charge_pump
""" + "\n".join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" for net in wires))
        for path, probe in LEAK_PATHS.items():
            label = f"{path}{index}"
            lines.append(f"let {label}_wave = {probe.format(filter=filter_name, index=index)}")
            lines.append(f"meas tran {label} avg {label}_wave from={STANDBY_START:.3e} "
                         f"to={STANDBY_START + standby:.6e}")
        for net in ("cpout", "vpre"):
            lines.append(f"meas tran {net}{index} avg v({net}{index}) "
                         f"from={STANDBY_START + standby - LEVEL_SPAN:.6e} "
                         f"to={STANDBY_START + standby:.6e}")
    probes = " ".join(sorted(set(re.findall(r"@[\w.]+\[\w+\]", "\n".join(lines)))))
    held = ", ".join(f"{level:.3f}" for level in levels)
    return f"""girth-lock held loop filter in standby, VCTRL at {held} V
{offset.preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {offset.RAMP:.3e} {{vdd}})
{offset.logic_levels(standby_levels())}

* HELD FILTER, BIAS AND PUMP AT EACH LEVEL
{chr(10).join(blocks)}
.ic {' '.join(initial)}

* The default charge tolerance stops the supply ramp at -40 C on a logic level net, as in the
* filter bench.
.options method=trap chgtol={offset.CHARGE_TOLERANCE:.0e}
.control
save all {probes}
tran 1n {STANDBY_START + standby:.6e} 0 {step:.1e} uic
{chr(10).join(lines)}
echo DONE
.endc
.end
"""


def leakage_from(values, levels, c1, c2, standby=STANDBY):
    """Each path's leakage out of the held VCTRL node (A, positive lowers VCTRL), what the paths
    leave of the total, and the droop (mV) over the standby time, at each level; the worst
    level is the one with the largest droop either way."""
    def reading(name):
        if name not in values or not math.isfinite(values[name]):
            raise measure.MeasureError(f"no leakage reading {name}")
        return values[name]

    rows = []
    for index, level in enumerate(levels):
        row = {"vctrl": level} | {path: reading(f"{path}{index}") for path in LEAK_PATHS}
        row["other"] = row["total"] - sum(row[path] for path in LEAK_PATHS if path != "total")
        row["droop_mv"] = row["total"] * standby / (c1 + c2) * 1e3
        row["cpout_v"] = reading(f"cpout{index}")
        row["vpre_v"] = reading(f"vpre{index}")
        rows.append(row)
    if not rows:
        raise measure.MeasureError("no VCTRL level")
    worst = rows[0]
    for row in rows[1:]:
        if abs(row["droop_mv"]) > abs(worst["droop_mv"]):
            worst = row
    return {"leak_a": worst["total"], "droop_mv": worst["droop_mv"], "vctrl": worst["vctrl"],
            "rows": rows}


def held_leakage(corner, levels=LEAK_LEVELS):
    netlist = corner.netlist.read_text()
    for index in range(len(levels)):
        found = {device.path for device in offset.devices(
            netlist, ((f"xfilter{index}", "loop_filter"),))}
        for switch in ("nhold", "npreset_vctrl", "npreset_c1"):
            if f"n.xfilter{index}.{switch}" not in found:
                raise measure.MeasureError(f"loop_filter has no switch {switch.upper()}")
    _, log = spice.run_deck(corner.folder, "held_leakage", leakage_deck(corner, netlist, levels))
    names = [f"{path}{index}" for index in range(len(levels)) for path in LEAK_PATHS]
    names += [f"{net}{index}" for index in range(len(levels)) for net in ("cpout", "vpre")]
    _, c1, c2 = corner_filter(corner)
    return leakage_from({name: spice.echoed(log, name) for name in names}, levels, c1, c2)


# PRESET VOLTAGE
# VPRE as the band search sees it, with PRESET closed and the bias's VCTRL input on VPRE, IREF
# into a copy of the pump's input diode. The buffer's gate settles within 20 ns of the supply
# ramp, so VPRE is read over PRESET_SPAN from PRESET_SETTLE on, and a reading that still moves
# by more than PRESET_DRIFT from the span before it fails.
PRESET_SETTLE = 60e-9
PRESET_SPAN = 20e-9
PRESET_DRIFT = 0.5e-3
PRESET_STEP = 0.2e-9


def preset_deck(corner):
    stop = PRESET_SETTLE + PRESET_SPAN
    levels = {"pd": 0, "fast": 0} | code_levels(FAST_CODE)
    wires = "\n".join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}"
                      for net in ("vbn", "vbp", "vbnr", "vbpr", "iref", "vpre"))
    return f"""girth-lock preset voltage
{offset.preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {offset.RAMP:.3e} {{vdd}})
{offset.logic_levels(levels)}

* BIAS WITH VCTRL ON VPRE
xbias vpre pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
niref iref iref 0 0 nmos_rvt l=80n nfin=32
{wires}

.options method=trap chgtol={offset.CHARGE_TOLERANCE:.0e}
.control
tran 10p {stop:.6e} 0 {PRESET_STEP:.1e} uic
meas tran early avg v(vpre) from={PRESET_SETTLE - PRESET_SPAN:.6e} to={PRESET_SETTLE:.6e}
meas tran late avg v(vpre) from={PRESET_SETTLE:.6e} to={stop:.6e}
echo "early = $&early"
echo "late = $&late"
echo DONE
.endc
.end
"""


def settled_preset(early, late, supply, drift=PRESET_DRIFT):
    """VPRE (V) from its two readings, which must agree within drift and lie inside the
    supply."""
    if not all(math.isfinite(value) for value in (early, late)):
        raise measure.MeasureError(f"VPRE readings {early!r}, {late!r}")
    if abs(late - early) > drift:
        raise measure.MeasureError(f"VPRE still moves {1e3 * (late - early):.2f} mV over "
                                   f"{PRESET_SPAN * 1e9:.0f} ns")
    if not 0.0 < late < supply:
        raise measure.MeasureError(f"VPRE {late:.4f} V lies outside the supply")
    return late


def preset_voltage(corner):
    _, log = spice.run_deck(corner.folder, "preset_voltage", preset_deck(corner))
    return settled_preset(spice.echoed(log, "early"), spice.echoed(log, "late"), corner.vdd)


# BIAS RESTART
# The restart deck's circuit and run, with the waves written for a reading at every NODE rise.
# The reading spans the restart bench's four periods, because a single period reads up to
# 0.15% off at ff from the 2 ps step grid alone (0.04% over four).
RESTART_DECK = spice.ROOT / "benches/bias_restart.sp"
RESTART_DATA = "restart.txt"
RESTART_LIMIT = 0.06e-2


def restart_deck(corner, text):
    """The restart deck on the corner's header and cells, with a control section that writes
    its waves."""
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    split = re.split(r"^\.control\s*$", body, maxsplit=1, flags=re.MULTILINE | re.IGNORECASE)
    if len(split) != 2:
        raise measure.MeasureError("the restart deck has no control section")
    circuit, control = split
    include = ".include $ROOT/spice/globals.sp"
    if circuit.count(include) != 1:
        raise measure.MeasureError("the restart deck does not include the globals once")
    tran = re.findall(r"^tran\s.*$", control, re.MULTILINE)
    if len(tran) != 1:
        raise measure.MeasureError(f"the restart deck has {len(tran)} tran lines, 1 expected")
    circuit = circuit.replace(include, offset.preamble(corner)).replace("$ROOT", str(spice.ROOT))
    return f"""{lines[0]}
{circuit.strip()}

.control
{tran[0]}
set wr_singlescale
set wr_vecnames
wrdata {RESTART_DATA} v(node) v(pd) i(vbias)
echo DONE
.endc
.end
"""


def settling_time(time, node, supply, release, limit=RESTART_LIMIT, periods=restart.PERIODS,
                  final=restart.FINAL, span=restart.SPAN):
    """Time (s) from release until the ring frequency stays within limit of its settled value.

    The frequency is read as the restart bench reads it at its check, over the last periods
    whole periods, at every NODE rise after release, and the settled value is fitted to the
    rises from release + final on. The time is that of the first rise from which every later
    reading lies within the limit.
    """
    edges = measure.crossings(time, node, supply / 2, "rise")
    late = edges[edges >= release + final]
    if late.size < 2 or late[-1] - late[0] < span:
        raise measure.MeasureError(
            f"NODE rises from {final:.3e} s after PD falls span less than {span:.3e} s")
    settled = restart.settled_frequency(late)
    after = edges[edges > release]
    if after.size <= periods:
        raise measure.MeasureError(f"{after.size} NODE rises after PD falls")
    errors = periods / ((after[periods:] - after[:-periods]) * settled) - 1
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = outside[-1] + 1 if outside.size else 0
    if first == errors.size or after[periods + first] > release + final:
        raise measure.MeasureError(
            f"the ring frequency is {errors[outside[-1]] * 100:.4f}% off "
            f"{(after[periods + outside[-1]] - release) * 1e9:.3f} ns after PD falls, inside "
            "the stretch that sets its settled value")
    return float(after[periods + first] - release)


def bias_restart(corner):
    text = restart_deck(corner, RESTART_DECK.read_text())
    folder, _ = spice.run_deck(corner.folder, "bias_restart", text)
    waves = measure.read_wrdata(folder / RESTART_DATA, ["v(node)", "v(pd)", "i(vbias)"])
    release = restart.release_time(waves["time"], waves["v(pd)"], corner.vdd)
    return settling_time(waves["time"], waves["v(node)"], corner.vdd, release)


# BENCH DRIVERS

def driven(name, pwl, inverter):
    """A PWL source through 1 kOhm and two inverters onto the net name, wire loads between."""
    return f"""v{name} {name}_drive 0 pwl({pwl})
r{name} {name}_drive {name}_source 1k
x{name}1 {name}_source {name}_inverted vdd 0 {inverter}
x{name}2 {name}_inverted {name} vdd 0 {inverter}
cw_{name}_source {name}_source 0 {{1f*cscale*wirescale}}
cw_{name}_inverted {name}_inverted 0 {{1f*cscale*wirescale}}"""


# PUMP PULSE LAW
# The PFD drives the held pump and bias as it does in the loop, from PREF and one NODE edge a
# cycle with WIN held high, at one NODE shift a cycle after a warm-up cycle, first at FAST low
# and then at FAST high. Each switch's charge over the reference period centred on PREF is read
# on its own output device, leakage included, and the two add up to the held output's charge.
# Every pulse comes with one of the reset width from the other switch, as in the loop. A DN
# pulse of the reset width takes about 37 aC off a 75 ps UP pulse at FAST (tt), so neither
# switch is measured alone. Bench inverters in place of the PFD give DN edges about 4 ps
# faster, and their DN pulses carry 22 to 24 aC more than the PFD's of the same width.
# A switch's table holds its reset-width pulse from the cycle nearest the balance (the shortest
# long pulse of the other switch) and then its long pulses. The shifts leave the longer pulse
# of every cycle 8.3 ps or more ahead of the other at the three corners (ss, 0 ps), and a cycle
# within LAW_MARGIN fails.
LAW_SHIFTS = tuple(shift * 1e-12 for shift in (-175, -70, -50, -38, -30, -24,
                                               0, 10, 20, 35, 60, 160))
LAW_POINTS = 7
LAW_MARGIN = 5e-12
LAW_MAX_STEP = 40e-12
# Share of the cycle's charge, and a floor, by which the two output devices may miss it
LAW_SUM_SHARE = 0.01
LAW_SUM_FLOOR = 5e-18
LAW_FILES = {0: "slow.dat", 1: "fast.dat"}
LAW_PROBES = ["v(pref)", "v(node)", "v(win)", "v(up)", "v(dn)", "i(vsense)",
              *offset.OUTPUT_PROBES.values()]
LAW_KEYS = {"up": "pulse_up", "down": "pulse_dn", "up_fast": "pulse_up_fast",
            "down_fast": "pulse_dn_fast"}


def law_deck(corner, tap_fins, shifts=LAW_SHIFTS, step=LAW_MAX_STEP):
    rises = offset.node_rises(list(shifts))
    references = offset.reference_rises(len(rises))
    stop = rises[-1] + offset.TREF / 2 + 0.2e-9
    levels = {"en": 1, "win": 1, "pd": 0, "fast": 0} | code_levels(FAST_CODE)
    runs = []
    for fast, name in LAW_FILES.items():
        runs += [f"alter efast gain={fast}", f"tran 1p {stop:.6e} 0 {step:.1e} uic",
                 f"wrdata {name} {' '.join(LAW_PROBES)}"]
    return f"""girth-lock pump pulses from the PFD into a held output, {len(shifts)} shifts
{offset.preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {offset.RAMP:.3e} {{vdd}})
{offset.logic_levels(levels)}

* BENCH DRIVERS
{offset.driver_subcircuits(tap_fins)}

* PREF AND RING TAP
{driven("pref", offset.rising_pulses(references, offset.TREF / 2), "bench_inverter")}
{driven("node", offset.rising_pulses(rises, offset.TOUT / 2), "tap_inverter")}

* PFD, HELD PUMP AND BIAS
xpfd pref node win en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref cpout vdd 0 charge_pump
vsense cpout held 0
vhold held 0 {MIDDLE}
vctrl vctrl 0 {MIDDLE}
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias

* WIRE LOADS BETWEEN BLOCKS
{chr(10).join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" for net in
              ("pref", "node", "up", "upb", "dn", "dnb", "iref", "cpout", "vbn", "vbp", "vbnr",
               "vbpr", "vpre"))}

.options method=trap chgtol={offset.CHARGE_TOLERANCE:.0e}
.control
{offset.saved_vectors([" ".join(LAW_PROBES)])}
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
echo DONE
.endc
.end
"""


def law_readings(waves, vdd, cycles):
    """UP and DN width (s) and charge (C, magnitudes) in each cycle after the warm-up.

    The widths are the PFD's, as the pump path reads them. The UP device's current into its
    drain leaves the output and the DN device's enters it, and the two must give the charge
    through the held output.
    """
    references = offset.reference_rises(cycles + 1)[1:]
    figures = offset.cycle_figures(waves, vdd, references)
    pref = measure.crossings(waves["time"], waves["v(pref)"], vdd / 2, "rise")
    readings = []
    for centre, figure in zip(references, figures):
        rise = offset.one_edge(pref, centre - offset.TREF / 2, centre + offset.TREF / 2, "PREF")
        up, down = (offset.integral(waves["time"], waves[offset.OUTPUT_PROBES[state]],
                                    rise - offset.TREF / 2, rise + offset.TREF / 2)
                    for state in ("up", "down"))
        up = -up
        if not (up > 0 and down > 0):
            raise measure.MeasureError(
                f"the pump charges {up:.4e} C up and {down:.4e} C down near {rise:.4e} s are "
                "not both positive")
        if abs(up - down - figure.charge) > max(LAW_SUM_FLOOR, LAW_SUM_SHARE * abs(figure.charge)):
            raise measure.MeasureError(
                f"the output devices carry {(up - down) * 1e18:.2f} aC and the held output "
                f"{figure.charge * 1e18:.2f} aC near {rise:.4e} s")
        readings.append({"up_width": figure.up_time, "down_width": figure.down_time,
                         "up_charge": up, "down_charge": down})
    return readings


def law_table(readings, state, points=LAW_POINTS, margin=LAW_MARGIN):
    """Widths and charges of one switch's table: its reset-width pulse from the cycle whose
    other pulse is the shortest long one, then its long pulses by width."""
    other = {"up": "down", "down": "up"}[state]
    long, short = [], []
    for reading in readings:
        own, partner = reading[f"{state}_width"], reading[f"{other}_width"]
        if own >= partner + margin:
            long.append((own, reading[f"{state}_charge"]))
        elif partner >= own + margin:
            short.append((partner, own, reading[f"{state}_charge"]))
        else:
            raise measure.MeasureError(
                f"UP {reading['up_width'] * 1e12:.2f} ps and DN "
                f"{reading['down_width'] * 1e12:.2f} ps lie within {margin * 1e12:.0f} ps")
    if not short or len(long) != points - 1:
        raise measure.MeasureError(
            f"{len(long)} long and {len(short)} short {state.upper()} pulses, "
            f"{points - 1} long and some short needed")
    _, width, charge = min(short)
    return [width, *(width for width, _ in sorted(long))], [charge, *(q for _, q in sorted(long))]


def law_currents(currents):
    """Model's UP and DN currents at the FAST code and mid-window, FAST low and high (A)."""
    up = currents["up"][FAST_CODE][MIDDLE]
    down = currents["down"][FAST_CODE][MIDDLE]
    gain = currents["fast_gain"]
    return {"up": up, "down": down, "up_fast": up * gain, "down_fast": down * gain}


def laws_from(readings, currents, points=LAW_POINTS):
    """Pulse laws of both switches at FAST low and high, each taken at the model's current.

    readings maps the FAST level (0, 1) to the cycles of its run.
    """
    found = {}
    for name, current in law_currents(currents).items():
        state, fast = name.removesuffix("_fast"), int(name.endswith("_fast"))
        widths, charges = law_table(readings[fast], state, points)
        found[name] = tracking.PulseLaw(widths, charges, current)
    return found


def pulse_laws(corner, currents):
    """Each switch's charge per reference cycle against the PFD's pulse width, at FAST low and
    high, ICP code 4 and CPOUT mid-window, from one deck."""
    process = process_of(corner)
    if process not in offset.TAP_FINS:
        raise spice.SimulationError(f"no tap stand-in for process {process}")
    folder, _ = spice.run_deck(corner.folder, "pulse_law",
                               law_deck(corner, offset.TAP_FINS[process]))
    readings = {fast: law_readings(measure.read_wrdata(folder / name, LAW_PROBES), corner.vdd,
                                   len(LAW_SHIFTS))
                for fast, name in LAW_FILES.items()}
    return laws_from(readings, currents)


def law_parameters(laws):
    """The model's pulse keys: each law as (width, charge) pairs."""
    return {key: [[width, charge] for width, charge in zip(laws[name].widths, laws[name].charges)]
            for name, key in LAW_KEYS.items()}


def law_lines(laws):
    """Lines of the law tables, one for each switch and FAST level."""
    lines = ["switch  fast  current_ua  width_ps:charge_ac(excess over I*width, %)"]
    for name, law in laws.items():
        points = " ".join(f"{width * 1e12:.2f}:{charge * 1e18:.1f}"
                          f"({charge / (law.current * width) * 100 - 100:+.0f})"
                          for width, charge in zip(law.widths, law.charges))
        lines.append(f"{name.removesuffix('_fast')}  {int(name.endswith('_fast'))}  "
                     f"{law.current * 1e6:.3f}  {points}")
    return lines


# PUMP PATH AGAINST THE MODEL
# PFD, pump, filter and bias with FAST high, from PREF, NODE and WIN edges set in time, for a
# phase step held over PATH_CYCLES cycles after a warm-up cycle. The model puts each cycle's
# Qup(tup) - Qdn(tdn) on C2 at the PREF rise, from the pulse laws at FAST high and the
# transistor run's on-times, and both are read half a reference period after each PREF rise,
# once the pump is off. The ideal switched currents, Iup*tup - Idn*tdn, are compared as well.
# The loop bench's step is PREF 0.2 T later, so the windowed NODE leads it. With NODE 0.2 T
# late instead, the 74 ps UP pulses deliver about 0.1 fC a cycle less than Iup times their
# on-time (tt), and the ideal currents put the model's VCTRL 62 to 130% off the transistors'.
PATH_CYCLES = 60
PATH_STEP = -0.2 * offset.TOUT
PATH_MAX_STEP = 20e-12
PATH_PROBES = ["v(pref)", "v(node)", "v(win)", "v(up)", "v(dn)", "i(vsense)", "v(vctrl)"]


def path_deck(corner, netlist, shifts, tap_fins, level=MIDDLE, step=PATH_MAX_STEP):
    rises = offset.node_rises(shifts)
    references = offset.reference_rises(len(rises))
    burst = (rises[:, None] + np.array(offset.BURST) * offset.TOUT).ravel()
    stop = rises[-1] + offset.TREF / 2 + 0.2e-9
    filter_ports = ["cpin", "vctrl", "track", "preset", "vpre", "0"]
    held = offset.capacitor_nodes(netlist, "loop_filter", "xfilter", filter_ports)
    levels = {"en": 1, "track": 1, "preset": 0, "pd": 0, "fast": 1} | code_levels(FAST_CODE)
    zero = [node for node in held if node != "vctrl"]
    return f"""girth-lock pump path, FAST, {shifts[-1] * 1e12:.1f} ps held {len(shifts)} cycles
{offset.preamble(corner)}

* SUPPLY AND LOGIC LEVELS
vdd vdd 0 pwl(0 0 {offset.RAMP:.3e} {{vdd}})
{offset.logic_levels(levels)}

* BENCH DRIVERS
{offset.driver_subcircuits(tap_fins)}

* PREF, RING TAP AND WINDOW
{driven("pref", offset.rising_pulses(references, offset.TREF / 2), "bench_inverter")}
{driven("node", offset.rising_pulses(burst, offset.TOUT / 2), "tap_inverter")}
{driven("win", offset.rising_pulses(rises - offset.TOUT / 4, offset.TOUT), "tap_inverter")}

* PFD, PUMP, FILTER AND BIAS
xpfd pref node win en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref cpout vdd 0 charge_pump
vsense cpout cpin 0
xfilter {' '.join(filter_ports)} loop_filter
xbias vctrl pd fast icp0 icp1 icp2 vbn vbp vbnr vbpr iref vpre vdd 0 bias
.ic {' '.join(f"v({node})={level:.4f}" for node in held)}

* WIRE LOADS BETWEEN BLOCKS
{chr(10).join(f"cw_{net} {net} 0 {{1f*cscale*wirescale}}" for net in
              ("pref", "node", "win", "up", "upb", "dn", "dnb", "iref", "cpout", "vctrl",
               "vpre", "vbn", "vbp", "vbnr", "vbpr"))}

.options method=trap chgtol={offset.CHARGE_TOLERANCE:.0e}
.control
tran 1p {stop:.6e} 0 {step:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata waves.dat {' '.join(PATH_PROBES + [f"v({node})" for node in zero])}
echo DONE
.endc
.end
"""


def pump_path(waves, vdd, cycles, up_law, down_law, r1, c1, c2, zero):
    """Transistor and model VCTRL at the start and half a period after each counted PREF rise,
    and each cycle's charge in both, from a run whose first reference cycle is the warm-up.

    Both start from the transistors' VCTRL and C1 voltages half a period before the first
    counted PREF rise, where every cycle's charge window begins.
    """
    references = offset.reference_rises(cycles + 1)[1:]
    figures = offset.cycle_figures(waves, vdd, references)
    pref = measure.crossings(waves["time"], waves["v(pref)"], vdd / 2, "rise")
    starts = np.array([offset.one_edge(pref, centre - offset.TREF / 2, centre + offset.TREF / 2,
                                       "PREF") for centre in references])
    begin = starts[0] - offset.TREF / 2
    samples = starts + offset.TREF / 2
    if samples[-1] > waves["time"][-1]:
        raise measure.MeasureError("the run ends before the last cycle's reading")

    def at(times, probe):
        return np.interp(times, waves["time"], waves[probe])

    charges = [tracking.cycle_charge(up_law, down_law, figure.up_time, figure.down_time)
               for figure in figures]
    model = tracking.filter_response([0.0, *charges], [begin, *starts], samples,
                                     float(at(begin, "v(vctrl)")), float(at(begin, zero)),
                                     r1, c1, c2)
    start = float(at(begin, "v(vctrl)"))
    return {"transistors": np.concatenate(([start], at(samples, "v(vctrl)"))),
            "model": np.concatenate(([start], model)),
            "transistor_charges": np.array([figure.charge for figure in figures]),
            "model_charges": np.array(charges),
            "phase_errors": np.array([figure.delta for figure in figures])}


def pump_path_comparison(corner, currents=None, laws=None, step=PATH_STEP, cycles=PATH_CYCLES):
    """Worst VCTRL difference of the model's pump path from the transistors' over a held phase
    step, as a share (%) of the transistors' whole change, with the pulse laws and with the
    ideal switched currents."""
    if currents is None:
        currents = pump_currents(corner, codes=(FAST_CODE,), levels=(MIDDLE,))
    if laws is None:
        laws = pulse_laws(corner, currents)
    process = process_of(corner)
    if process not in offset.TAP_FINS:
        raise spice.SimulationError(f"no tap stand-in for process {process}")
    netlist = corner.netlist.read_text()
    r1, c1, c2 = corner_filter(corner)
    held = offset.capacitor_nodes(netlist, "loop_filter", "xfilter",
                                  ["cpin", "vctrl", "track", "preset", "vpre", "0"])
    zero = [node for node in held if node != "vctrl"]
    if len(zero) != 1:
        raise measure.MeasureError(f"loop_filter has {len(zero)} capacitor nodes besides VCTRL")
    text = path_deck(corner, netlist, [step] * cycles, offset.TAP_FINS[process])
    folder, _ = spice.run_deck(corner.folder, "pump_path", text)
    waves = measure.read_wrdata(folder / "waves.dat", PATH_PROBES + [f"v({zero[0]})"])
    up, down = laws["up_fast"], laws["down_fast"]
    path = pump_path(waves, corner.vdd, cycles, up, down, r1, c1, c2, f"v({zero[0]})")
    ideal = pump_path(waves, corner.vdd, cycles, tracking.PulseLaw.switched(up.current),
                      tracking.PulseLaw.switched(down.current), r1, c1, c2, f"v({zero[0]})")
    change = path["transistors"][-1] - path["transistors"][0]
    charge = np.sum(path["transistor_charges"])

    def charge_error(charges):
        return (np.sum(charges) - charge) / abs(charge) * 100

    return {"error_pct": tracking.path_error_pct(path["model"], path["transistors"]),
            "ideal_error_pct": tracking.path_error_pct(ideal["model"], ideal["transistors"]),
            "vctrl_change_mv": change * 1e3,
            "model_change_mv": (path["model"][-1] - path["model"][0]) * 1e3,
            "charge_error_pct": charge_error(path["model_charges"]),
            "ideal_charge_error_pct": charge_error(ideal["model_charges"]),
            "phase_error_ps": float(np.mean(path["phase_errors"])) * 1e12,
            "up_a": up.current, "down_a": down.current}


# TRACKING BANDWIDTH
# Kvco at each window end is the slope there of the parabola through the window ends and
# mid-window. On band 24 at tt it read 4.90 and 5.13 GHz/V, against 4.65 and 4.89 GHz/V from a
# cubic through nine VCTRL points, whose slope peaked at 5.14 GHz/V mid-window.

def tracking_figures(corner, ring_frequency, currents=None):
    """Worst -3 dB tracking bandwidth over every ratio and window end, and its table.

    ring_frequency(corner, band, vctrl, estimate) gives the ring frequency (Hz) from a run cut
    for a ring no slower than estimate, here half the target. Each ratio's band is
    the one the band search picks at mid-window, and the pump current at a window end is the
    larger of UP and DN with CPOUT there.
    """
    if currents is None:
        currents = pump_currents(corner, levels=tracking.WINDOW)
    seen = {}

    def frequency(band, vctrl, estimate):
        if (band, vctrl) not in seen:
            seen[(band, vctrl)] = float(ring_frequency(corner, band, vctrl, estimate))
        return seen[(band, vctrl)]

    r1, c1, c2 = corner_filter(corner)
    icp, kvco, bands = {}, {}, {}
    for ratio in tracking.RATIOS:
        code = code_of(ratio)
        target = ratio * tracking.FREF
        bands[ratio], _ = drift.choose_band(
            lambda band: frequency(band, tracking.MIDDLE, target / 2), target=target)
        points = [(vctrl, frequency(bands[ratio], vctrl, target / 2))
                  for vctrl in (tracking.WINDOW[0], tracking.MIDDLE, tracking.WINDOW[1])]
        kvco[ratio] = tracking.end_slopes(points)
        icp[ratio] = [max(currents["up"][code][end], currents["down"][code][end])
                      for end in tracking.WINDOW]
    worst, rows = tracking.worst_bandwidth(icp, kvco, r1, c1, c2)
    for row in rows:
        row["band"] = bands[row["ratio"]]
    return {"bw_mhz": worst["bw_hz"] / 1e6, "worst": worst, "rows": rows,
            "runs": len(seen)}


def tracking_table(figures):
    """Lines of the tracking table, one for each ratio and window end."""
    lines = ["ratio  band  vctrl_v  icp_ua  kvco_ghz_per_v  bw_mhz  crossover_mhz  margin_deg"]
    for row in figures["rows"]:
        lines.append(f"{row['ratio']}  {row['band']}  {row['vctrl']:.3f}  {row['icp'] * 1e6:.3f}  "
                     f"{row['kvco'] * 1e-9:.3f}  {row['bw_hz'] * 1e-6:.3f}  "
                     f"{row['crossover_hz'] * 1e-6:.3f}  {row['margin_deg']:.1f}")
    return lines
