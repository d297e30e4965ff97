#!/usr/bin/env python3
"""Wall and CPU time of every bench run that a sign-off run left in its spec folder."""
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^\s*(?:let\s+)?cpu_(?:s|time)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def run_times(run):
    """Wall seconds from the command file to the last log write, and CPU seconds if recorded.

    A deck bench leaves run.log and run.log.cmd, a command bench command.log and
    command.log.cmd. A deck prints its CPU time as cpu_s from its cpu_time.ctl; a command
    bench prints cpu_s, the CPU time of all its simulator runs, as its last figure.
    """
    for stem in ("run.log", "command.log"):
        command, log = run / f"{stem}.cmd", run / stem
        if command.is_file() and log.is_file():
            break
    else:
        return None, None
    wall = log.stat().st_mtime - command.stat().st_mtime
    cpu = None
    for source in (log, run / "cpu_time.ctl"):
        if source.is_file():
            found = CPU_LINE.findall(source.read_text(errors="replace"))
            if found:
                cpu = float(found[-1])
                break
    return wall, cpu


def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            wall, cpu = run_times(run)
            rows.append((bench.name, run.name, wall, cpu))
    return rows


def seconds(value):
    return "not recorded" if value is None else f"{value:.0f}"


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1])
    if not spec.is_dir():
        print(f"bench_times: no folder {spec}", file=sys.stderr)
        return 1
    rows = table(spec)
    print(f"{'bench':<10} {'run':<16} {'wall s':>12} {'cpu s':>12}")
    for bench, run, wall, cpu in rows:
        print(f"{bench:<10} {run:<16} {seconds(wall):>12} {seconds(cpu):>12}")
    cpu_known = [cpu for *_, cpu in rows if cpu is not None]
    print(f"{'all runs':<27} {'':>12} {sum(cpu_known):>12.0f}"
          f"  ({len(rows) - len(cpu_known)} runs without a CPU figure)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
