import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from girth import loopmodel, spice

ROOT = spice.ROOT
PARAMS = ROOT / "tests/cases/model_tt.txt"
RESET_BENCH = ROOT / "tests/logic_reset/tb_reset.sv"

# Cases of tb/logic_bench.sv, each of which must print its own line
CASES = ["cold_lock_n16", "cold_lock_n18", "cold_lock_n20", "cold_lock_n22", "cold_lock_n24",
         "between_bands", "end_band_low", "end_band_low_near", "end_band_high", "end_band_beyond",
         "calibration_fails", "injection_two_periods_off", "stopped_ring", "standby_10us",
         "standby_1ms", "standby_in_acquisition", "drift_out_of_reach", "ratio_change",
         "ratio_change_to_24", "register_writes"]

CASE_LINE = re.compile(r"^(case (\S+): (pass|FAIL)\b.*)$", re.MULTILINE)


class BenchError(spice.SimulationError):
    pass


def compile_and_run(name, compile_arguments, run_arguments, folder):
    """Compile one bench with Icarus and run it; the run's output, or an error."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    image = Path(folder) / f"{name}.vvp"
    log, status, cpu = spice.timed_run(["iverilog", "-g2012", "-o", str(image),
                                        *compile_arguments], ROOT)
    spice.RUNS.append((f"iverilog {name}", cpu))
    if status != 0 or not image.is_file():
        raise BenchError(f"iverilog {name} failed:\n{log.strip()}")
    log, status, cpu = spice.timed_run(["vvp", "-n", str(image), *run_arguments], folder)
    spice.RUNS.append((name, cpu))
    (Path(folder) / f"{name}.log").write_text(log)
    if status != 0:
        raise BenchError(f"{name}: vvp exit {status}, see {folder}/{name}.log\n{log[-2000:]}")
    return log


def case_results(log, expected=CASES):
    """Case lines and the bench's own failure count, checked against each other."""
    found = CASE_LINE.findall(log)
    names = [name for _, name, _ in found]
    if names != list(expected):
        raise BenchError(f"the bench printed cases {names}, expected {list(expected)}")
    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the bench printed {len(counts)} failure counts, one needed")
    failed = sum(result == "FAIL" for _, _, result in found)
    if int(counts[0]) != failed:
        raise BenchError(f"failures = {counts[0]} but {failed} cases failed")
    return [line for line, _, _ in found], failed


def unknown_outputs(log):
    counts = re.findall(r"^x_outputs = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} x_outputs lines, one needed")
    return int(counts[0])


def logic_bench(folder, logic=None, case=None):
    """Case lines and failure count of the logic bench; logic replaces the logic's sources and
    case runs one case alone."""
    params = loopmodel.write_params(loopmodel.read_params(PARAMS), Path(folder) / "params.txt")
    logic = loopmodel.logic_sources() if logic is None else [str(path) for path in logic]
    log = compile_and_run("logic_bench", [*logic, *loopmodel.model_sources(), "tb/logic_bench.sv"],
                          [f"+params={params}", *([f"+case={case}"] if case else [])], folder)
    # The model's own assertions print ERROR lines that the cases count as their failures, so
    # only a stop of the run or of the simulator itself is an error here.
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*FATAL\b|VVP ERROR|internal error|\bsorry\b", line)]
    if bad:
        raise BenchError(f"logic_bench: {bad[0].strip()}")
    return case_results(log, CASES if case is None else [case])


def reset_test(folder):
    if not RESET_BENCH.is_file():
        raise BenchError(f"missing {RESET_BENCH}")
    log = compile_and_run("tb_reset",
                          ["-Wall", "-s", "tb_reset", *loopmodel.logic_sources(),
                           str(RESET_BENCH.relative_to(ROOT))],
                          [], folder)
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return unknown_outputs(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(
        tempfile.mkdtemp(prefix="girth-logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases, failed = logic_bench(folder)
        for line in cases:
            print(line)
        unknown = reset_test(folder)
    except spice.SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"x_outputs = {unknown}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
