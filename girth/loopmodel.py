import atexit
import math
import re
import shutil
import tempfile
from pathlib import Path

from girth import spice

ROOT = spice.ROOT
WINDOW = (0.20, 0.325, 0.45)

# Keys of the parameter file, in the order they are written
KEYS = ["corner", "temp", "vdd", "vpre", "fref", "r1", "c1", "c2", "band_f", "icp_up", "icp_dn",
        "fast_gain", "beta_late", "beta_early", "beta_late_4g", "beta_early_4g", "inj_reach_s",
        "inj_zero_s", "inj_zero_4g_s", "leak_a", "bias_restart_s", "pulse_up", "pulse_dn",
        "pulse_up_fast", "pulse_dn_fast"]
# The pulse keys hold 7 (width, charge) pairs each, flat in the file
LENGTHS = {"band_f": 96, "icp_up": 5, "icp_dn": 5, "pulse_up": 14, "pulse_dn": 14,
           "pulse_up_fast": 14, "pulse_dn_fast": 14}
BANDS = 32

# Injection tables at 6 and 4 GHz, INJECTION_POINTS single injections each
INJECTION_POINTS = 32
TABLES = {"": "6 GHz", "_4g": "4 GHz"}
TABLE_KEYS = [f"inj_{column}{tag}_s" for tag in TABLES
              for column in ("free", "error", "correction")]
KEYS += TABLE_KEYS
LENGTHS |= dict.fromkeys(TABLE_KEYS, INJECTION_POINTS)

# Icarus and the model's own assertions print these when a run goes wrong
FAILURE = re.compile(r"^\s*(ERROR|FATAL)\b|\berror\b|\bsorry\b|\bwarning\b", re.IGNORECASE)
# and the ring this, when it needs a band that band_f leaves at 0
NOT_MEASURED = re.compile(r"^band (\d+) not measured$", re.MULTILINE)

# Cycles a run may take before it is given up
LOCK_LIMIT = 5000
RELOCK_LIMIT = 2000
STEP_SETTLE_CYCLES = 64

# Cycles in lock before standby: 100 us, several of the tracking loop's 20 to 60 us time
# constants, so that standby starts from a settled loop
SETTLE_CYCLES = 25000


class ModelError(spice.SimulationError):
    pass


class BandNotMeasured(ModelError):
    """The run needed a band whose entries of band_f are all 0."""

    def __init__(self, band, name):
        super().__init__(f"{name}: band {band} not measured")
        self.band = band


class StepResponse(list):
    """Timing errors after a phase step, with the settled error before it in `settled`."""

    def __init__(self, errors, settled):
        super().__init__(errors)
        self.settled = settled


# PARAMETER FILE

def _number(key, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {key} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {key} = {value!r} is not finite")
    return number


def _values(key, value):
    """The numbers of one key as a flat list, band_f given as 32 triples or flat."""
    if key in LENGTHS:
        if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
            raise ModelError(f"parameter {key} must be a list")
        flat = []
        for item in value:
            if hasattr(item, "__iter__") and not isinstance(item, (str, bytes)):
                flat.extend(item)
            else:
                flat.append(item)
        if len(flat) != LENGTHS[key]:
            raise ModelError(f"parameter {key} has {len(flat)} values, {LENGTHS[key]} needed")
        return [_number(key, item) for item in flat]
    return [_number(key, value)]


def check_params(params, where="parameter"):
    """Every injection table must rise strictly in its free-running error, and VPRE must lie
    inside the VCTRL window."""
    for tag in TABLES:
        key = f"inj_free{tag}_s"
        free = _values(key, params[key])
        if any(after <= before for before, after in zip(free, free[1:])):
            raise ModelError(f"{where} {key} does not rise strictly")
    vpre = _number("vpre", params["vpre"])
    if not WINDOW[0] <= vpre <= WINDOW[-1]:
        raise ModelError(f"{where} vpre = {vpre} V lies outside the VCTRL window "
                         f"{WINDOW[0]} to {WINDOW[-1]} V")


def params_text(params):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(KEYS))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    check_params(params)
    corner = str(params["corner"])
    if not re.fullmatch(r"\w+", corner):
        raise ModelError(f"corner {corner!r} is not one word")
    lines = [f"corner {corner}"]
    for key in KEYS[1:]:
        lines.append(" ".join([key] + [repr(value) for value in _values(key, params[key])]))
    return "\n".join(lines) + "\n"


def write_params(params, path):
    path = Path(path)
    path.write_text(params_text(params))
    return path


def read_params(path):
    """A parameter file as a dict, band_f as 32 triples; lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        if key not in KEYS:
            raise ModelError(f"{path}:{number}: unknown parameter {key}")
        if key in params:
            raise ModelError(f"{path}:{number}: parameter {key} given twice")
        if key == "corner":
            if len(values) != 1:
                raise ModelError(f"{path}:{number}: corner needs one word")
            params[key] = values[0]
            continue
        if len(values) != LENGTHS.get(key, 1):
            raise ModelError(f"{path}:{number}: {key} has {len(values)} values, "
                             f"{LENGTHS.get(key, 1)} needed")
        numbers = [_number(key, value) for value in values]
        if key == "band_f":
            params[key] = [numbers[3 * band:3 * band + 3] for band in range(BANDS)]
        elif key in LENGTHS:
            params[key] = numbers
        else:
            params[key] = numbers[0]
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    check_params(params, f"{path}:")
    return params


def injection_table(points, zero, tag=""):
    """Injection table keys from single injections at one frequency.

    Each point is (free, error, correction) in s: the free-running error of the injected NODE
    rise against PREF, its error with the injection, and the lead of the rises after it, as
    the ring bench measures them. The table takes both errors against the injector's zero
    (zero, s after PREF). Every point is kept, and the widest gap is halved until the table
    holds INJECTION_POINTS, so that its linear interpolation is the measured one.
    """
    if tag not in TABLES:
        raise ModelError(f"no injection table {tag!r}, only {', '.join(map(repr, TABLES))}")
    zero = _number("zero", zero)
    if isinstance(points, (str, bytes)) or not hasattr(points, "__iter__"):
        raise ModelError(f"single injections {points!r} are not a list")
    rows = []
    for point in points:
        if isinstance(point, (str, bytes)) or not hasattr(point, "__len__") or len(point) != 3:
            raise ModelError(f"single injection {point!r} is not (free, error, correction)")
        free, error, correction = (_number(name, value) for name, value
                                   in zip(("free", "error", "correction"), point))
        rows.append((free - zero, error - zero, correction))
    rows.sort()
    if not 2 <= len(rows) <= INJECTION_POINTS:
        raise ModelError(f"{len(rows)} single injections, 2 to {INJECTION_POINTS} needed")
    if any(after[0] <= before[0] for before, after in zip(rows, rows[1:])):
        raise ModelError("two single injections at one free-running error")
    while len(rows) < INJECTION_POINTS:
        gap = max(range(len(rows) - 1), key=lambda k: rows[k + 1][0] - rows[k][0])
        rows.insert(gap + 1, tuple((a + b) / 2 for a, b in zip(rows[gap], rows[gap + 1])))
    return {f"inj_{column}{tag}_s": [row[index] for row in rows]
            for index, column in enumerate(("free", "error", "correction"))}


# BAND AND VCTRL FOR A TARGET

def band_for(params, frequency):
    """Band and VCTRL that put the free-running ring at frequency.

    The band is the one whose mid-window point lies nearest the target among those whose
    window reaches it, and VCTRL inverts its piecewise-linear law.
    """
    table = [_values("band_f", params["band_f"])[3 * band:3 * band + 3] for band in range(BANDS)]
    reaching = [band for band, points in enumerate(table)
                if min(points) <= frequency <= max(points)]
    if not reaching:
        raise ModelError(f"no band reaches {frequency / 1e9:.4f} GHz")
    band = min(reaching, key=lambda b: abs(table[b][1] - frequency))
    points = table[band]
    for (v0, f0), (v1, f1) in zip(zip(WINDOW, points), zip(WINDOW[1:], points[1:])):
        if min(f0, f1) <= frequency <= max(f0, f1) and f1 != f0:
            return band, v0 + (frequency - f0) / (f1 - f0) * (v1 - v0)
    raise ModelError(f"band {band} is flat at {frequency / 1e9:.4f} GHz")


# COMPILE AND RUN

SOURCES = {
    "loop_run": (True, "tb/loop_run.sv"),
    "loop_step": (False, "tb/loop_step.sv"),
}

_compiled = {}
_build = None


def _build_folder():
    global _build
    if _build is None:
        _build = Path(tempfile.mkdtemp(prefix="girth-model-"))
        atexit.register(shutil.rmtree, _build, ignore_errors=True)
    return _build


def logic_sources():
    """The logic's files, in the order of its file list."""
    listing = ROOT / "rtl/girth_logic.f"
    if not listing.is_file():
        raise ModelError(f"missing {listing}")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith(("#", "//"))]
    missing = [name for name in names if not (ROOT / name).is_file()]
    if missing or not names:
        raise ModelError(f"logic sources missing: {', '.join(missing) or 'the list is empty'}")
    return names


def model_sources():
    names = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv"))
    if not names:
        raise ModelError("no model sources in model/")
    return names


def sources(top):
    """Source files of one bench top, the logic's included where it needs them."""
    with_logic, bench = SOURCES[top]
    if not (ROOT / bench).is_file():
        raise ModelError(f"missing source {bench}")
    return [*(logic_sources() if with_logic else []), *model_sources(), bench]


def compile_bench(top):
    """The bench compiled once in this process."""
    if top not in _compiled:
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
        target = _build_folder() / f"{top}.vvp"
        log, status, cpu = spice.timed_run(
            ["iverilog", "-g2012", "-o", str(target), *sources(top)], ROOT)
        spice.RUNS.append((f"iverilog {top}", cpu))
        if status != 0 or not target.is_file():
            raise ModelError(f"iverilog {top} failed:\n{log.strip()}")
        _compiled[top] = target
    return _compiled[top]


def check_log(log, name):
    """Fail on any error, assertion or warning line, and on a run that did not end."""
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise ModelError(f"{name}: {bad[0].strip()}")
    if not re.search(r"^done$", log, re.MULTILINE):
        raise ModelError(f"{name}: the bench did not reach its end")


def run_bench(top, params, folder, name, plusargs):
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    params_file = write_params(params, run_folder / "params.txt")
    return run_file(top, params_file, folder, name, plusargs)


def run_file(top, params_file, folder, name, plusargs):
    """One run of a bench top on a parameter file as it stands."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(compile_bench(top)), f"+params={Path(params_file).resolve()}",
               *plusargs]
    log, status, cpu = spice.timed_run(command, folder)
    spice.RUNS.append((name, cpu))
    (folder / f"{name}.log").write_text(log)
    missing = NOT_MEASURED.search(log)
    if missing:
        raise BandNotMeasured(int(missing.group(1)), name)
    if status != 0:
        raise ModelError(f"{name}: vvp exit {status}, see {folder}/{name}.log\n{log[-2000:]}")
    check_log(log, name)
    return log


def last_log(folder, name):
    """The log of the last run called name in folder."""
    path = Path(folder) / name / f"{name}.log"
    if not path.is_file():
        raise ModelError(f"no log of the run {name} in {folder}")
    return path.read_text()


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"the run printed {len(found)} values of {name}, one needed")
    return _number(name, found[0])


def response(log, cycles):
    """Timing errors that the step bench printed as `response K = value`, K = 1 to cycles."""
    found = re.findall(r"^response (\S+) = (\S+)$", log, re.MULTILINE)
    if [index for index, _ in found] != [str(k) for k in range(1, cycles + 1)]:
        raise ModelError(f"the step run printed {len(found)} responses, {cycles} needed in order")
    return [_number("response", value) for _, value in found]


def _ratio(ratio):
    if ratio not in (16, 18, 20, 22, 24):
        raise ModelError(f"ratio {ratio} is not one of 16 to 24, even")
    return ratio


# FIGURES

def cold_lock_us(params, ratio, folder):
    """Cold start with the logic from reset until it reports LOCK and the windowed NODE rise
    stays within 10 ps of the injector's zero, the ideal injected edge, for 64 cycles; the
    time of the first of those cycles in us."""
    ratio = _ratio(ratio)
    log = run_bench("loop_run", params, folder, f"cold_n{ratio}",
                    ["+mode=cold", f"+ratio={ratio}", f"+limit={LOCK_LIMIT}"])
    return figure(log, "cold_lock_us")


def relock_cycles(params, ratio, folder, standby_s=10e-6, band=None):
    """Reference cycles from the edge that releases standby until the output stays within
    10 ps of its ideal edge.

    The logic locks from reset and the loop settles for SETTLE_CYCLES before standby is
    requested through CTRL. Injections beyond reach in that cold start are printed, not failed,
    since cold_lock_us judges them. With a band, BAND_OVR holds it and the band search is
    skipped. The override lands a few cycles into the bias settle, and until then the ring runs
    on band 16, the search's first band, so band_f must hold both bands.
    """
    ratio = _ratio(ratio)
    cycles = round(_number("standby_s", standby_s) * _number("fref", params["fref"]))
    if cycles < 2:
        raise ModelError(f"a standby of {standby_s} s is shorter than two reference cycles")
    log = run_bench("loop_run", params, folder, f"relock_n{ratio}",
                    ["+mode=relock", f"+ratio={ratio}", f"+limit={LOCK_LIMIT}",
                     f"+relock_limit={RELOCK_LIMIT}",
                     f"+settle={SETTLE_CYCLES}", f"+standby_cycles={cycles}"]
                    + ([] if band is None else [f"+band_override={int(band)}"]))
    value = figure(log, "relock_cycles")
    if value != int(value):
        raise ModelError(f"relock_cycles = {value} is not a whole number")
    return int(value)


def step_response(params, step_s, cycles, folder, ratio=24):
    """Timing errors of the injected edge against PREF in each cycle after a reference step.

    The loop runs without the logic, as the loop bench's transistors do: BAND and VCTRL are
    preset for N*fref, the bias settles, and ring, injection and counter start on one REF
    edge. It settles for STEP_SETTLE_CYCLES before the step, which delays REF by step_s. The
    result's `settled` is the mean error over the eight cycles before the step.
    """
    ratio = _ratio(ratio)
    step_s = _number("step_s", step_s)
    if not 0 < abs(step_s) < 1e-9:
        raise ModelError(f"a phase step of {step_s} s is not between 0 and 1 ns")
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, not {cycles!r}")
    band, vctrl = band_for(params, ratio * _number("fref", params["fref"]))
    log = run_bench("loop_step", params, folder, f"step_n{ratio}",
                    [f"+ratio={ratio}", f"+band={band}", f"+vctrl_uv={round(vctrl * 1e6)}",
                     f"+step_fs={round(step_s * 1e15)}", f"+cycles={int(cycles)}",
                     f"+settle={STEP_SETTLE_CYCLES}"])
    return StepResponse(response(log, int(cycles)), figure(log, "settled_s"))
