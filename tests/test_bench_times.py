"""Bench run times from a run folder with known file times."""

import os

import pytest

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("bench_times", Path(__file__).resolve().parent.parent / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def make_run(spec, bench, name, start, end, first="run.sp"):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / first).write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / first, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_times_of_one_corner_with_samples_and_conditions(tmp_path):
    make_run(tmp_path, "settle", "ss_cold", 100, 400)
    make_run(tmp_path, "fs_trimmed", "ss_cold_temp_125.0_vdd_1.6", 100, 130, "command.log.cmd")
    make_run(tmp_path, "fs_trimmed", "ss_cold_temp_-40.0_vdd_1.6_sample_3", 100, 190, "command.log.cmd")
    make_run(tmp_path, "fs_trimmed", "ss_cold_temp_-40.0_vdd_1.6_sample_4", 100, 150, "command.log.cmd")
    make_run(tmp_path, "settle", "ff_hot", 100, 900)
    times = bench_times.bench_times(tmp_path, "ss_cold")
    assert times["settle"] == (1, pytest.approx(300), pytest.approx(300))
    assert times["fs_trimmed"] == (3, pytest.approx(50), pytest.approx(90))


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "settle" / "tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimingError):
        bench_times.bench_times(tmp_path, "ss_cold")
    make_run(tmp_path, "whole", "ss_cold", 0, 10)
    (tmp_path / "whole" / "ss_cold" / "run.log").unlink()
    with pytest.raises(bench_times.TimingError):
        bench_times.bench_times(tmp_path, "ss_cold")
