import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from girth import loopbench, measure  # noqa: E402


def latest(folder):
    """A run that stalled was repeated at half the step in a folder of its own."""
    while (folder.parent / f"{folder.name}_half").is_dir():
        folder = folder.parent / f"{folder.name}_half"
    return folder


def errors(folder, vdd):
    waves = measure.read_wrdata(latest(folder) / "waves.dat", loopbench.STEP_PROBES)
    half = vdd / 2
    time = waves["time"]
    pref = measure.crossings(time, waves["v(xcore.pref)"], half, "rise")
    error = measure.timing_error(loopbench.windowed_rises(waves, vdd), pref)
    return waves, error


def lock_transient(run_folder, vdd, output, title):
    run_folder = Path(run_folder)
    settling, settling_error = errors(run_folder / "settling_step", vdd)
    _, transistor_error = errors(run_folder / "transistor_lock", vdd)
    time = settling["time"]
    ref = measure.crossings(time, settling["v(ref)"], vdd / 2, "rise")
    counts = loopbench.output_counts(settling, vdd, ref[:-1])

    settling_step = 2
    transistor_step = 1 + loopbench.SPUR_SPAN
    figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(np.arange(len(settling_error)) - settling_step, settling_error * 1e12, ".-",
                 ms=3, label="settling run (behavioural ring and dividers)")
    axes[0].plot(np.arange(len(transistor_error)) - transistor_step, transistor_error * 1e12,
                 "s-", ms=3, label="transistors alone")
    for limit in (-10, 10):
        axes[0].axhline(limit, color="grey", lw=0.8, ls="--")
    axes[0].set_ylabel("NODE·WIN − PREF (ps)")
    axes[0].set_ylim(-50, 50)
    axes[0].legend(loc="lower right", fontsize=7)
    axes[1].plot(np.arange(len(counts)) - settling_step, counts, ".", ms=3)
    axes[1].set_ylim(20, 28)
    axes[1].set_ylabel("CLKOUT edges\nper cycle")
    cycles = (time - ref[0]) / loopbench.TREF - settling_step
    axes[2].plot(cycles, settling["v(xcore.vctrl)"] * 1e3, lw=0.6, label="VCTRL")
    axes[2].plot(cycles, settling[f"v({loopbench.C1_NODE})"] * 1e3, lw=0.8, label="C1")
    axes[2].set_ylabel("mV")
    axes[2].set_xlabel("reference cycles after the phase step")
    axes[2].legend(loc="best", fontsize=7)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def finished(run_folder):
    log = Path(run_folder) / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no log of the loop bench")
    if not any(line.startswith("cpu_s = ") for line in log.read_text().splitlines()):
        raise SystemExit(f"{log}: the loop bench did not finish")


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m girth.plots RUN_FOLDER VDD OUTPUT.png TITLE", file=sys.stderr)
        return 2
    finished(argv[1])
    lock_transient(argv[1], float(argv[2]), argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
