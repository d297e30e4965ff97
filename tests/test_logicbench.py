import shutil

import pytest

from girth import logicbench, loopmodel

ROOT = loopmodel.ROOT


def case_log(results, failures=None):
    lines = [f"case {name}: {result} (notes)" for name, result in results]
    count = sum(result == "FAIL" for _, result in results) if failures is None else failures
    return "\n".join(["parameters: corner tt", *lines, f"failures = {count}"]) + "\n"


def every_case(result="pass"):
    return [(name, result) for name in logicbench.CASES]


def broken_logic(folder, file_name, original, replacement, note):
    """The logic's sources with one planted fault, its file headed by a note that says so."""
    copy = folder / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    target = copy / file_name
    text = target.read_text()
    assert original in text, f"{original!r} is no longer in {file_name}"
    lines = text.replace(original, replacement).splitlines(keepends=True)
    lines[0] = f"// Deliberate test bug: {note}\n"
    target.write_text("".join(lines))
    return [folder / name for name in loopmodel.logic_sources()]


# CASE LINES

def test_case_lines_are_counted():
    results = every_case()
    results[3] = (results[3][0], "FAIL")
    lines, failed = logicbench.case_results(case_log(results))
    assert failed == 1
    assert len(lines) == len(logicbench.CASES)
    assert lines[3].startswith(f"case {logicbench.CASES[3]}: FAIL")


@pytest.mark.parametrize("log", [
    case_log(every_case()[1:]),
    case_log(every_case() + [("cold_lock_n16", "pass")]),
    case_log(every_case()[::-1]),
    case_log(every_case(), failures=1),
    case_log(every_case("FAIL"), failures=0),
    case_log(every_case()).replace("failures = 0\n", ""),
    case_log(every_case()) + "failures = 0\n",
    case_log(every_case()).replace(": pass", ": passed", 1).replace("passed", "skip", 1),
    "",
])
def test_garbled_case_lines_fail(log):
    with pytest.raises(logicbench.BenchError):
        logicbench.case_results(log)


def test_unknown_output_count():
    assert logicbench.unknown_outputs("x_outputs = 0\n") == 0
    assert logicbench.unknown_outputs("x_outputs = 3\nunknown output icp[0]\n") == 3
    for garbled in ["", "x_outputs = \n", "x_outputs = 1\nx_outputs = 1\n", "x_outputs=0\n"]:
        with pytest.raises(logicbench.BenchError):
            logicbench.unknown_outputs(garbled)


# ONE CASE ON THE LOGIC, AND ON A BROKEN COPY

def test_register_case_passes_on_the_logic(tmp_path):
    lines, failed = logicbench.logic_bench(tmp_path, case="register_writes")
    assert failed == 0, lines


def test_register_case_catches_an_unchecked_ratio(tmp_path):
    logic = broken_logic(tmp_path, "girth_regs.sv", "ADDR_RATIO:    accept = ratio_valid;",
                         "ADDR_RATIO:    accept = 1'b1;", "every ratio write is accepted.")
    lines, failed = logicbench.logic_bench(tmp_path, logic=logic, case="register_writes")
    assert failed == 1
    assert "N = 17: WRITE_REFUSED not set" in lines[0]


def test_phase_gate_case_catches_a_short_gate(tmp_path):
    logic = broken_logic(tmp_path, "girth_pkg.sv", "PHASE_GATE_CYCLES   = 48;",
                         "PHASE_GATE_CYCLES   = 2;", "injection after two phase_ok cycles.")
    lines, failed = logicbench.logic_bench(tmp_path, logic=logic,
                                           case="injection_two_periods_off")
    assert failed == 1
    assert "INJ rose" in lines[0] or "acquisition left before the slip" in lines[0]


def test_bench_that_cannot_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "PARAMS", tmp_path / "missing.txt")
    assert logicbench.main() == 1
    assert "failures =" not in capsys.readouterr().out
