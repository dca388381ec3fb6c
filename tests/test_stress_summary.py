"""Converter stress summary on hand-made run folders."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import stress_summary  # noqa: E402

CLEAN = "converter: vres {low} to {high} V over 39 points\nfallbacks = 0\n"


def make_run(out, name, text):
    folder = out / "spec" / "converter_stress" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)


def test_clean_runs_pass_and_give_the_widest_range(tmp_path, capsys):
    print("two clean corners, ranges in both orders")
    make_run(tmp_path, "tt_sample_1", CLEAN.format(low=0.4990, high=0.5010))
    make_run(tmp_path, "tt_sample_2", CLEAN.format(low=0.4980, high=0.5002))
    make_run(tmp_path, "ss_cold_sample_1", CLEAN.format(low=0.4970, high=0.5030))
    assert stress_summary.main([str(tmp_path), "--expect", "3"]) == 0
    out = capsys.readouterr().out
    assert "tt: 2 runs, 0 failed, vres 0.4980 to 0.5010 V" in out
    assert "ss_cold: 1 runs, 0 failed, vres 0.4970 to 0.5030 V" in out
    assert "stress: PASS" in out


def test_failed_and_missing_runs_fail(tmp_path, capsys):
    print("a failed run, a run without its log and a short count")
    make_run(tmp_path, "ff_hot_sample_1", CLEAN.format(low=0.4990, high=0.5010))
    make_run(tmp_path, "ff_hot_sample_2", "converter_stress: failed: ngspice failed on converter.sp\n")
    make_run(tmp_path, "ff_hot_sample_3", None)
    assert stress_summary.summary(tmp_path, 4) == 3
    out = capsys.readouterr().out
    assert "ff_hot_sample_2 failed: converter_stress: failed" in out
    assert "ff_hot_sample_3 failed: no command.log" in out
    assert "3 run folders" in out


def test_a_run_with_a_fallback_or_no_range_fails(tmp_path):
    print("an unsettled point, no range, then a fallback")
    make_run(tmp_path, "tt_sample_1", "converter: vres 0.4990 to 0.5010 V over 39 points\nconverter_stress: failed: "
             "converter_start: unsettled point: converter at c3\n")
    make_run(tmp_path, "tt_sample_2", "fallbacks = 0\n")
    make_run(tmp_path, "tt_sample_3", "converter: vres 0.4990 to 0.5010 V over 39 points\nfallbacks = 1\n")
    assert stress_summary.summary(tmp_path, 3) == 3
