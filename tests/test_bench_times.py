import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, end, ctl=None, log=""):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(log)
    if ctl is not None:
        (folder / "cpu_time.ctl").write_text(ctl)
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_deck_run(tmp_path):
    make_run(tmp_path / "ring" / "tt", 1000, 1300, ctl="cpu time\n.control\nlet cpu_time= 151\n.endc\n")
    assert bench_times.table(tmp_path) == [("ring", "tt", 300, 151.0)]


def test_command_run_takes_last_cpu_line(tmp_path):
    make_run(tmp_path / "loop" / "ss", 50, 2050, log="cpu_s = 12\nlocked = 1\ncpu_s = 1834.5\n")
    assert bench_times.table(tmp_path) == [("loop", "ss", 2000, 1834.5)]


def test_runs_sorted_and_unrecorded(tmp_path):
    make_run(tmp_path / "window" / "tt", 0, 20)
    make_run(tmp_path / "drift" / "ff", 0, 10, log="margin_mv = 3\n")
    assert bench_times.table(tmp_path) == [("drift", "ff", 10, None), ("window", "tt", 20, None)]


def test_run_without_log(tmp_path):
    (tmp_path / "ring" / "tt").mkdir(parents=True)
    assert bench_times.table(tmp_path) == [("ring", "tt", None, None)]


def test_missing_folder(tmp_path, capsys):
    assert bench_times.main(["bench_times.py", str(tmp_path / "none")]) == 1


def make_command_run(folder, start, end, log):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m girth.drift\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_command_bench_files(tmp_path):
    make_command_run(tmp_path / "offset" / "ff", 100, 700, "offset_ps = 15\ncpu_s = 633.9\n")
    make_command_run(tmp_path / "drift" / "tt", 100, 250, "margin_mv = 85\n")
    assert bench_times.table(tmp_path) == [("drift", "tt", 150, None),
                                           ("offset", "ff", 600, 633.9)]


def test_deck_log_cpu_before_control_file(tmp_path):
    make_run(tmp_path / "filter" / "ss_temp_-40", 0, 90, ctl="let cpu_time = 40\n",
             log="preset_time_c1_us = 0.8\ncpu_s = 88\n")
    assert bench_times.table(tmp_path) == [("filter", "ss_temp_-40", 90, 88.0)]
