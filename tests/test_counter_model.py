import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "counter.sv"
BENCH = ROOT / "tests" / "counter" / "tb_counter.sv"

RATIOS = {code: min(16 + 2 * code, 24) for code in range(8)}
RUNS = 256                                   # 64 states, two divide-by-2 phases, two samples
# NODE rise of the first DIVCLK rise after reset: q2 falls one counter clock after q1
FIRST_DIVCLK_RISE = {16: 10, 18: 10, 20: 12, 22: 12, 24: 14}

STATE_LINE = re.compile(r"^code (\d): runs (\d+), window period (-?\d+) to (-?\d+), "
                        r"divclk period (-?\d+) to (-?\d+), window rises (-?\d+) to (-?\d+), "
                        r"gaps (\d+)$", re.MULTILINE)
RESET_LINE = re.compile(r"^release code (\d), node (low|high): window (-?\d+), "
                        r"divclk fall (-?\d+), divclk rise (-?\d+), window period (-?\d+) to "
                        r"(-?\d+), divclk period (-?\d+) to (-?\d+), gaps (\d+)$", re.MULTILINE)


def simulate(model, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = folder / "tb_counter.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s",
                               "tb_counter", str(model), str(BENCH)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    assert re.search(r"^done$", ran.stdout, re.MULTILINE), ran.stdout
    return ran.stdout


def broken_model(folder, original, replacement, note):
    """The counter model with one planted fault, its file headed by a note that says so."""
    text = MODEL.read_text()
    assert original in text, f"{original!r} is no longer in the counter model"
    lines = text.replace(original, replacement).splitlines(keepends=True)
    lines[0] = f"// Deliberate test bug: {note}\n"
    target = folder / "counter.sv"
    target.write_text("".join(lines))
    return target


# FIGURES AGAINST THE KNOWN ANSWERS

def state_faults(output):
    found = {int(fields[0]): [int(value) for value in fields[1:]]
             for fields in STATE_LINE.findall(output)}
    if sorted(found) != sorted(RATIOS) or len(STATE_LINE.findall(output)) != len(RATIOS):
        raise ValueError(f"state lines for codes {sorted(found)}, one for each of 0 to 7 needed")
    faults = []
    for code, ratio in RATIOS.items():
        runs, *spans, narrowest, widest, gaps = found[code]
        if runs != RUNS or spans != [ratio] * 4 or (narrowest, widest) != (1, 1) or gaps:
            faults.append(f"code {code}: {runs} runs, periods {spans}, window rises "
                          f"{narrowest} to {widest}, {gaps} gaps, N = {ratio} expected")
    return faults


def reset_faults(output):
    found = {(int(fields[0]), fields[1]): [int(value) for value in fields[2:]]
             for fields in RESET_LINE.findall(output)}
    wanted = [(code, node) for code in RATIOS for node in ("low", "high")]
    if sorted(found) != sorted(wanted) or len(RESET_LINE.findall(output)) != len(wanted):
        raise ValueError(f"{len(found)} release lines, {len(wanted)} needed")
    faults = []
    for (code, node), figures in found.items():
        ratio = RATIOS[code]
        expected = [1, 2, FIRST_DIVCLK_RISE[ratio], ratio, ratio, ratio, ratio, 0]
        if figures != expected:
            faults.append(f"code {code}, NODE {node}: {figures}, {expected} expected")
    return faults


@pytest.fixture(scope="module")
def model_output(tmp_path_factory):
    return simulate(MODEL, tmp_path_factory.mktemp("counter"))


# REAL MODEL

def test_every_state_settles_to_the_ratio(model_output):
    assert state_faults(model_output) == []


def test_release_windows_the_first_rise(model_output):
    assert reset_faults(model_output) == []


# PLANTED FAULTS

def test_ring_without_correction_is_caught(tmp_path):
    gated = "q = {feedback, q[1], q[2] && (q[3] || !q[5]), q[3], q[4] && (q[3] || q[5]), q[5]};"
    model = broken_model(tmp_path, gated, "q = {feedback, q[1], q[2], q[3], q[4], q[5]};",
                         "flip-flops 3 and 5 shift without their gates.")
    output = simulate(model, tmp_path)
    faults = state_faults(output)
    assert len(faults) == len(RATIOS), faults
    assert reset_faults(output) == []


def test_wrong_select_is_caught(tmp_path):
    model = broken_model(tmp_path, "sel5 = !nsel[2] && (nsel[0] || nsel[1]);",
                         "sel5 = !nsel[2] && nsel[1];", "code 1 loses the q5 tap.")
    output = simulate(model, tmp_path)
    assert [fault.split(":")[0] for fault in state_faults(output)] == ["code 1"]
    assert {fault.split(",")[0] for fault in reset_faults(output)} == {"code 1"}


def test_counter_clocked_by_the_first_rise_is_caught(tmp_path):
    model = broken_model(tmp_path, "    half = 1'b0;\n", "    half = 1'b1;\n",
                         "the first NODE rise after reset clocks the counter.")
    output = simulate(model, tmp_path)
    assert len(reset_faults(output)) == 2 * len(RATIOS)


# BENCH LINES

def test_missing_state_line_is_not_a_pass(model_output):
    first = model_output.splitlines()[0]
    for garbled in ["", model_output.replace("code 3:", "code 9:"),
                    model_output.replace(first, f"{first}\n{first}")]:
        with pytest.raises(ValueError):
            state_faults(garbled)


def test_missing_release_line_is_not_a_pass(model_output):
    kept = [line for line in model_output.splitlines() if not line.startswith("release code 7")]
    for garbled in ["", "\n".join(kept), model_output.replace("node high", "node up", 1)]:
        with pytest.raises(ValueError):
            reset_faults(garbled)


# MODEL AGAINST THE NETLIST

def test_gated_flip_flops_match_the_netlist():
    netlist = ROOT / "build" / "counter.spice"
    assert netlist.is_file(), "build/counter.spice is missing: make netlists"
    instances = {line.split()[0]: line.split() for line in netlist.read_text().splitlines()
                 if line.startswith(("x3 ", "x5 "))}
    # counter_flop_gated A CLK B C QN: D = A(B + C)
    assert instances["x3"][1:6] == ["q2", "CLK", "q3", "q5_b", "q3_b"]
    assert instances["x5"][1:6] == ["q4", "CLK", "q3", "q5", "q5_b"]
    assert "q[2] && (q[3] || !q[5])" in MODEL.read_text()
    assert "q[4] && (q[3] || q[5])" in MODEL.read_text()
