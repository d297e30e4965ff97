import re
import sys

from girth import drift, loopmodel, measure, noise, pumpruns, ringruns, spice
from girth.loopbench import show

FREF = 250e6
RATIOS = (16, 18, 20, 22, 24)
RELOCK_RATIOS = (24, 16)
STANDBY = 10e-6
TARGETS = {24: 6e9, 16: 4e9}
MIDDLE = pumpruns.MIDDLE
# A model run that does not lock within its cycle limit, or whose injection leaves the reach
# that the transistors were shown to correct, gives its limit as the figure, so the row fails
# with the other figures of the corner still judged.
COLD_BOUND_US = loopmodel.LOCK_LIMIT / FREF * 1e6
RELOCK_BOUND = loopmodel.RELOCK_LIMIT


def extra_temperature(corner):
    """Whether this run is one that the sign-off adds at another temperature for a row's `at`.

    Those runs have a folder named after the corner and the temperature, and only the relock
    row is judged in them.
    """
    return corner.folder.name != corner.name


# What the loop did, as against a model that could not be set up or read
LOOP_FAILURE = re.compile(r"not held within|beyond its reach|outside its window|"
                          r"rises in one reference cycle|model assertion failures")


def bounded(run, bound, what):
    try:
        return run()
    except loopmodel.ModelError as failure:
        if not LOOP_FAILURE.search(str(failure)):
            raise
        print(f"{what} failed, figure set to the run's limit {bound:g}: {failure}")
        return bound


# PARAMETERS

def parameters(corner, vpre, bands, injections, currents, laws, leakage, restart):
    """The model's parameters at the corner, from the block runs."""
    r1, c1, c2 = pumpruns.corner_filter(corner)
    six, four = injections[24], injections[16]
    return {
        "corner": corner.name, "temp": corner.temp, "vdd": corner.vdd, "vpre": vpre, "fref": FREF,
        "r1": r1, "c1": c1, "c2": c2,
        "band_f": bands,
        "icp_up": [currents["up"][code][MIDDLE] for code in pumpruns.CODES],
        "icp_dn": [currents["down"][code][MIDDLE] for code in pumpruns.CODES],
        "fast_gain": currents["fast_gain"],
        "beta_late": six["beta_late"], "beta_early": six["beta_early"],
        "inj_reach_s": six["inj_reach_s"], "inj_zero_s": six["inj_zero_s"],
        **loopmodel.injection_table(six["curve"], six["inj_zero_s"]),
        **four_gigahertz(four),
        **pumpruns.law_parameters(laws),
        "leak_a": leakage["leak_a"],
        "bias_restart_s": restart,
    }


def four_gigahertz(four):
    """The model's keys of the single injections at 4 GHz."""
    return {"beta_late_4g": four["beta_late"], "beta_early_4g": four["beta_early"],
            "inj_zero_4g_s": four["inj_zero_s"],
            **loopmodel.injection_table(four["curve"], four["inj_zero_s"], "_4g")}


def show_blocks(injections, currents, leakage, restart):
    for ratio, figures in injections.items():
        tag = f"{TARGETS[ratio] / 1e9:.0f}g"
        show(f"beta_late_{tag}", figures["beta_late"])
        show(f"beta_early_{tag}", figures["beta_early"])
        show(f"inj_zero_ps_{tag}", figures["inj_zero_s"] * 1e12)
        show(f"inj_reach_ps_{tag}", figures["inj_reach_s"] * 1e12)
        show(f"pulse_share_{tag}", figures["pulse_share"])
    for code in pumpruns.CODES:
        show(f"icp_up_code{code}_ua", currents["up"][code][MIDDLE] * 1e6)
        show(f"icp_dn_code{code}_ua", currents["down"][code][MIDDLE] * 1e6)
    show("fast_gain", currents["fast_gain"])
    show("leak_na", leakage["leak_a"] * 1e9)
    show("droop_mv_10us", leakage["droop_mv"])
    show("bias_restart_ns", restart * 1e9)


# BENCHES

def model_bench(corner):
    """Block runs at the corner, then the model's cold lock and relock, the noise budget and
    the pump path against the model."""
    sweep = ringruns.band_sweep(corner)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "fine_min_pct"):
        show(name, sweep[name])
    vpre = pumpruns.preset_voltage(corner)
    show("vpre_v", vpre)
    injections = {}
    for ratio, target in TARGETS.items():
        tag = f"{target / 1e9:.0f}g"
        band, vctrl = sweep[f"band_{tag}"], sweep[f"vctrl_{tag}"]
        show(f"band_{tag}", band)
        show(f"vctrl_{tag}", vctrl)
        show(f"kvco_{tag}_ghz_per_v", sweep[f"kvco_{tag}_hz_per_v"] / 1e9)
        injections[ratio] = ringruns.injections(corner, band, vctrl, target)
    currents = pumpruns.pump_currents(corner, levels=(MIDDLE,))
    laws = pumpruns.pulse_laws(corner, currents)
    leakage = pumpruns.held_leakage(corner)
    restart = pumpruns.bias_restart(corner)
    show_blocks(injections, currents, leakage, restart)
    for line in pumpruns.law_lines(laws):
        print(line)
    params = parameters(corner, vpre, sweep["band_f"], injections, currents, laws, leakage,
                        restart)

    # Both directions of the step, because the UP and DN pulses have transients of their own
    errors = []
    for sign, tag in ((1, "node_early"), (-1, "node_late")):
        path = pumpruns.pump_path_comparison(corner, currents=currents, laws=laws,
                                             step=sign * pumpruns.PATH_STEP)
        show(f"pump_vctrl_change_{tag}_mv", path["vctrl_change_mv"])
        show(f"pump_model_change_{tag}_mv", path["model_change_mv"])
        show(f"pump_error_{tag}_pct", path["error_pct"])
        errors.append(path["error_pct"])
    show("pump_error_pct", max(errors))

    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    locks = {ratio: bounded(lambda: loopmodel.cold_lock_us(params, ratio, folder),
                            COLD_BOUND_US, f"cold lock at N = {ratio}")
             for ratio in RATIOS}
    for ratio, value in locks.items():
        show(f"cold_lock_n{ratio}_us", value)
    show("cold_lock_us", max(locks.values()))
    for ratio in TARGETS:
        show_lock_point(loopmodel.last_log(folder, f"cold_n{ratio}"), ratio)
    relocks = {ratio: bounded(lambda: loopmodel.relock_cycles(params, ratio, folder, STANDBY),
                              RELOCK_BOUND, f"relock at N = {ratio}")
               for ratio in RELOCK_RATIOS}
    for ratio, value in relocks.items():
        show(f"relock_n{ratio}_cycles", value)
    show("relock_cycles", max(relocks.values()))

    r1, c1, c2 = pumpruns.corner_filter(corner)
    six = injections[24]
    budget = noise.jitter(corner, sweep["band_6g"], sweep["vctrl_6g"],
                          min(six["beta_late"], six["beta_early"]),
                          sweep["kvco_6g_hz_per_v"], params["icp_up"][4], r1, c1, c2, ratio=24)
    print("\n".join(noise.printed(budget)))
    return params


# The run at 125 C of the fast corner repeats the cold lock at N = 16, because band 0 lies
# nearest 4.0 GHz there (3.52 GHz at 0.20 V and -40 C, against 2.52 GHz at tt and 2.02 GHz at
# ss) and the low bands run fastest hot. The corner's own run covers -40 C with its whole band
# table. Here the table is measured band by band as the search asks for each one.
BANK_END_RUNS = (("ff", 125.0),)


def table_rows(table):
    """The model's band table from the bands measured so far, 0 Hz where a band is not."""
    return [table.get(band, [0.0] * len(loopmodel.WINDOW)) for band in range(loopmodel.BANDS)]


def measure_band(corner, table, band):
    """Frequencies of one band at the window's three levels, each run cut from the nearest
    measured band below, or from half the slowest measured band where none lies below."""
    below = [other for other in table if other < band]
    if below:
        estimates = table[max(below)]
    else:
        estimates = [max(0.5 * value, ringruns.SLOWEST) for value in table[min(table)]]
    try:
        return ringruns.band_run(corner, band, ringruns.LEVELS, estimates)
    except measure.MeasureError:
        return ringruns.band_run(corner, band, ringruns.LEVELS,
                                 [ringruns.SLOWEST] * len(ringruns.LEVELS), f"band{band:02d}_long")


def on_measured_bands(corner, params, table, run):
    """run() on the band table, each band that the model asks for measured first."""
    while True:
        params["band_f"] = table_rows(table)
        try:
            return run()
        except loopmodel.BandNotMeasured as missing:
            if missing.band in table:
                raise
            table[missing.band] = measure_band(corner, table, missing.band)


def measured_cold_lock(corner, params, table, folder, ratio):
    """Cold lock (us) at ratio on the bands measured as the search asks, and its log."""
    value = on_measured_bands(corner, params, table, lambda: bounded(
        lambda: loopmodel.cold_lock_us(params, ratio, folder), COLD_BOUND_US,
        f"cold lock at N = {ratio}"))
    return value, loopmodel.last_log(folder, f"cold_n{ratio}")


def searched_band(log):
    """The band that a cold lock's first search chose, or None where it printed none."""
    found = re.findall(r"^searched_band = (\d+)$", log, re.MULTILINE)
    return int(found[0]) if found else None


def show_lock_point(log, ratio):
    """The band that a cold lock's search chose and the VCTRL it locked at, where it locked."""
    band = searched_band(log)
    locked = re.findall(r"^vctrl_v = (\S+)$", log, re.MULTILINE)
    show(f"search_band_n{ratio}", -1 if band is None else band)
    if locked:
        show(f"lock_vctrl_n{ratio}", float(locked[0]))


def bank_end_cold_lock(corner, params, table, folder):
    """Cold lock at N = 16 on this temperature's band table, with single injections at 4 GHz
    from the band that the search picks."""
    first, log = measured_cold_lock(corner, params, table, folder, 16)
    band = searched_band(log)
    if band is None:
        if not re.search(r"^search_failed$", log, re.MULTILINE):
            raise loopmodel.ModelError("the N = 16 cold lock printed no band search result")
        show("cold_lock_n16_us", first)
        show("bands_measured_n16", len(table))
        show_lock_point(log, 16)
        return
    vctrl = drift.vctrl_for(zip(loopmodel.WINDOW, table[band]), TARGETS[16])
    show("vctrl_4g", vctrl)
    params.update(four_gigahertz(ringruns.injections(corner, band, vctrl, TARGETS[16])))
    value, log = measured_cold_lock(corner, params, table, folder, 16)
    show("cold_lock_n16_us", value)
    show("bands_measured_n16", len(table))
    show_lock_point(log, 16)


def relock_bench(corner):
    """The relock row, at a temperature that the sign-off adds for it.

    The band for 6 GHz comes from a band search at mid-window, and the model holds it by
    BAND_OVR, so only that band and the search's first band, which the ring runs on until the
    override lands, are measured for the relock.
    """
    vpre = pumpruns.preset_voltage(corner)
    show("vpre_v", vpre)
    band, _ = ringruns.search_band(corner, TARGETS[24])
    triple = [ringruns.ring_frequency(corner, band, level, TARGETS[24] / 2)
              for level in loopmodel.WINDOW]
    vctrl = drift.vctrl_for(zip(loopmodel.WINDOW, triple), TARGETS[24])
    show("band_6g", band)
    show("vctrl_6g", vctrl)
    six = ringruns.injections(corner, band, vctrl, TARGETS[24])
    currents = pumpruns.pump_currents(corner, levels=(MIDDLE,))
    laws = pumpruns.pulse_laws(corner, currents)
    leakage = pumpruns.held_leakage(corner)
    restart = pumpruns.bias_restart(corner)
    show_blocks({24: six}, currents, leakage, restart)
    table = {band: triple}
    params = parameters(corner, vpre, table_rows(table), {24: six, 16: six}, currents, laws,
                        leakage, restart)
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    cycles = on_measured_bands(corner, params, table, lambda: bounded(
        lambda: loopmodel.relock_cycles(params, 24, folder, STANDBY, band=band),
        RELOCK_BOUND, "relock at N = 24"))
    show("relock_n24_cycles", cycles)
    show("relock_cycles", cycles)
    show("bands_measured", len(table))
    if (corner.name, corner.temp) in BANK_END_RUNS:
        bank_end_cold_lock(corner, params, table, folder)


def tracking_bench(corner):
    figures = pumpruns.tracking_figures(corner, ringruns.ring_frequency)
    for line in pumpruns.tracking_table(figures):
        print(line)
    worst = figures["worst"]
    show("worst_ratio", worst["ratio"])
    show("worst_vctrl", worst["vctrl"])
    show("ring_runs", figures["runs"])
    show("bw_mhz", figures["bw_mhz"])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "tracking"):
        print("usage: python3 -m girth.model model|tracking", file=sys.stderr)
        return 2
    try:
        corner = spice.Corner()
        if argv[1] == "tracking":
            tracking_bench(corner)
        elif extra_temperature(corner):
            relock_bench(corner)
        else:
            model_bench(corner)
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"{argv[1]} bench failed: {failure}", file=sys.stderr)
        return 1
    show("cpu_s", spice.cpu_seconds(), 5)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
