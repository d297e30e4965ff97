import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FILES = RTL / "girth_logic.f"
BENCH = ROOT / "tests" / "logic_reset"
COUNT_LINE = re.compile(r"^x_outputs = (\d+)$", re.MULTILINE)


def rtl_sources(folder=RTL):
    names = [Path(line.strip()).name for line in FILES.read_text().splitlines() if line.strip()]
    return [folder / name for name in names]


def simulate(top, sources, folder):
    """Compile and run one bench; returns the compiler's messages and the run's output."""
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
               *map(str, sources), str(BENCH / f"{top}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stderr
    return compiled.stderr, ran.stdout


def unknown_count(output):
    found = COUNT_LINE.findall(output)
    if len(found) != 1:
        raise ValueError(f"expected one x_outputs line, found {len(found)}")
    return int(found[0])


def broken_copy(folder, file_name, original, replacement, note):
    """The design with one planted fault, its file headed by a note that says so."""
    copy = folder / "rtl"
    shutil.copytree(RTL, copy)
    target = copy / file_name
    text = target.read_text()
    assert original in text, f"{original!r} is no longer in {file_name}"
    lines = text.replace(original, replacement).splitlines(keepends=True)
    lines[0] = f"// Deliberate test bug: {note}\n"
    target.write_text("".join(lines))
    return rtl_sources(copy)


# REAL DESIGN

def test_reset_leaves_no_unknown_output(tmp_path):
    messages, output = simulate("tb_reset", rtl_sources(), tmp_path)
    assert messages == ""
    assert unknown_count(output) == 0
    assert "unknown output" not in output


def test_sequence_reaches_lock(tmp_path):
    messages, output = simulate("tb_smoke", rtl_sources(), tmp_path)
    assert messages == ""
    assert "cold lock after" in output
    assert re.search(r"^smoke errors = 0$", output, re.MULTILINE), output


def test_band_search_over_the_ladders(tmp_path):
    messages, output = simulate("tb_search", rtl_sources(), tmp_path)
    assert messages == ""
    assert re.search(r"^search runs = 400,", output, re.MULTILINE), output
    assert re.search(r"^search errors = 0$", output, re.MULTILINE), output


# PLANTED FAULTS

def test_undriven_output_is_counted(tmp_path):
    sources = broken_copy(tmp_path, "girth_logic.sv", "  assign icp  = ratio_code;\n", "",
                          "icp is left undriven.")
    _, output = simulate("tb_reset", sources, tmp_path)
    assert unknown_count(output) == 3
    for index in range(3):
        assert f"unknown output icp[{index}]" in output


def test_flop_without_reset_is_counted(tmp_path):
    sources = broken_copy(tmp_path, "girth_seq.sv", "      fast        <= 1'b0;\n", "",
                          "fast has no reset value.")
    _, output = simulate("tb_reset", sources, tmp_path)
    assert unknown_count(output) == 1
    assert "unknown output fast" in output


def search_errors(output):
    found = re.findall(r"^search errors = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_wide_fine_reach_is_caught(tmp_path):
    sources = broken_copy(tmp_path, "girth_logic.sv", "parameter int FINE_REACH_PERCENT = 4",
                          "parameter int FINE_REACH_PERCENT = 8", "fine reach doubled.")
    _, output = simulate("tb_search", sources, tmp_path)
    assert search_errors(output) > 0


@pytest.mark.parametrize("percent, note", [(30, "end reach widened to 30%."),
                                           (0, "an end band beyond the target is never kept.")])
def test_wrong_end_reach_is_caught(tmp_path, percent, note):
    sources = broken_copy(tmp_path, "girth_logic.sv", "parameter int END_REACH_PERCENT  = 12",
                          f"parameter int END_REACH_PERCENT  = {percent}", note)
    _, output = simulate("tb_search", sources, tmp_path)
    assert search_errors(output) > 0


def test_search_without_walk_is_caught(tmp_path):
    sources = broken_copy(tmp_path, "girth_pkg.sv", "WALK_LIMIT           = 3;",
                          "WALK_LIMIT           = 0;", "the search never walks past its neighbour.")
    _, output = simulate("tb_search", sources, tmp_path)
    assert search_errors(output) > 0


# COUNT LINE

def test_count_line_must_be_there_once():
    assert unknown_count("x_outputs = 0\n") == 0
    assert unknown_count("x_outputs = 12\nunknown output band[0]\n") == 12
    for garbled in ["", "x_outputs = \n", "x_outputs = 0\nx_outputs = 0\n", "x_outputs=0\n"]:
        with pytest.raises(ValueError):
            unknown_count(garbled)
