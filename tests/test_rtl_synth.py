import re
import shutil
import subprocess

import pytest

from girth import spice

SOURCES = spice.ROOT / "rtl/girth_logic.f"


def synthesise(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_slang -f {SOURCES} --top girth_logic; synth -top girth_logic; "
              f"check -assert; stat")
    result = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                            cwd=spice.ROOT, capture_output=True, text=True)
    return result, (tmp_path / "yosys.log").read_text()


def test_logic_synthesises_without_latches(tmp_path):
    result, log = synthesise(tmp_path)
    assert result.returncode == 0, result.stderr
    cells = [(name, count) for count, name in
             re.findall(r"^\s+(\d+)\s+\$_(\w+)_\s*$", log, re.MULTILINE)]
    assert cells, "yosys printed no cell counts"
    assert not any(name.startswith(("DLATCH", "SR_")) for name, _ in cells)
    flops = sum(int(count) for name, count in cells if name.startswith(("DFF", "SDFF")))
    assert 50 < flops < 300
