import os
import re
import resource
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice prints these when a run stops short, sometimes with exit code 0
FATAL = re.compile(
    r"(^\s*error|fatal|aborted|timestep too small|singular matrix|"
    r"simulation interrupted|no such vector|cannot open|doAnalyses)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class StepError(SimulationError):
    """The transient stopped with its time step cut to nothing."""


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.cscale = float(environ["SIGNOFF_CSCALE"])
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    def preamble(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice/globals.sp'}",
            f".include {ROOT / 'spice/girth_core.sp'}",
        ])


# Name and CPU seconds of every simulator run, in the order they finished
RUNS = []

# run_deck appends this line to every run's log
CPU_LINE = "ngspice process CPU seconds"


def run_cpu(log):
    """CPU seconds of one ngspice run, as run_deck appended them to its log."""
    found = re.findall(rf"^{CPU_LINE} = (\S+)$", log, re.MULTILINE)
    if not found:
        raise SimulationError("the log holds no CPU time of its run")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"run CPU time {found[-1]!r} is not a number") from None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(command, folder):
    """Output, exit status and CPU seconds (user and system) of one child process.

    The child is reaped with wait4, so its CPU is its own even while other threads run
    simulations. ngspice's "Transient analysis time" is elapsed time, not CPU.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return out.read() + err.read(), process.returncode, usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text):
    """Run one deck in its own folder and return the log; fail on any sign of a short run."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, status, cpu = timed_run(["ngspice", "-b", deck.name], folder)
    RUNS.append((name, cpu))
    log += f"{CPU_LINE} = {cpu:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    if re.search(r"timestep too small", log, re.IGNORECASE):
        raise StepError(f"{name}: timestep too small, see {folder}/{name}.log")
    if status != 0:
        raise SimulationError(f"{name}: ngspice exit {status}, see {folder}/{name}.log")
    bad = [line for line in log.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {folder}/{name}.log)")
    if "DONE" not in log:
        raise SimulationError(f"{name}: the deck did not reach its end, see {folder}/{name}.log")
    return folder, log


def echoed(log, name):
    """A value that a deck printed with echo "name = value"."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
