"""Crossing script: run verdicts, figures and row misses on known text."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_a_run_with_figures_is_done():
    text = "loop ss_res_low vdd=2.0: vres=0.49949, window_margin_v=0.43822\nNot a sign-off."
    assert crossings.verdict(text, "loop", "ss_res_low") is None


def test_a_voided_run_gives_its_reason():
    text = "vi_converter_op tt vdd=0.6: ngspice: Error: resistor node out of range; see run.log\n"
    assert crossings.verdict(text, "vi_converter_op", "tt").startswith("ngspice: Error: resistor node")


def test_a_run_that_printed_nothing_fails():
    assert crossings.verdict("Not a sign-off.\n", "loop", "tt") is not None
    assert crossings.verdict("loop_long tt: a=1\n", "loop", "tt") is not None


def test_figures_come_from_both_logs(tmp_path):
    run = tmp_path / "spec" / "dnl_mid" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Doing analysis at TEMP = 27.000000\nvres = 0.495441\nlevel_000_c000 = -5.1e-01\n")
    (run / "post.log").write_text("dnl_lsb = 0.0543\nzero_shift_lsb = not_a_number\n")
    assert crossings.figures(run) == {"vres": pytest.approx(0.495441), "level_000_c000": pytest.approx(-0.51),
                                           "dnl_lsb": pytest.approx(0.0543)}


def test_figures_of_a_command_bench_come_from_its_command_log(tmp_path):
    run = tmp_path / "spec" / "loop" / "ss_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text("running ngspice on loop.sp\nwindow_margin_v = 0.0895\nphase_margin_deg = 81.6\n")
    assert crossings.figures(run) == {"window_margin_v": pytest.approx(0.0895),
                                           "phase_margin_deg": pytest.approx(81.6)}


def test_misses_name_the_row_and_its_side():
    bounds = {"loop.window_margin_v": [("ota_window", 0.05, None)], "startup.leg_na": [("startup_leg", None, 8)]}
    assert crossings.misses("loop", {"window_margin_v": 0.036}, bounds) == [
        "misses ota_window (0.036 against at least 0.05)"]
    assert crossings.misses("loop", {"window_margin_v": 0.064}, bounds) == []
    assert crossings.misses("startup", {"leg_na": 12.0}, bounds) == ["misses startup_leg (12 against at most 8)"]
    assert crossings.misses("startup", {"leg_na": 4.0}, bounds) == []


def test_project_rows_include_the_locked_ones():
    bounds = crossings.rows()
    assert ("stability", 60, None) in bounds["loop.phase_margin_deg"]
    assert ("unit_source_headroom", 0.05, None) in bounds["dac_core_op.margin_source_v"]
    assert "fs_trimmed.error_pct" not in bounds


def test_a_row_held_at_typical_alone_does_not_bear_on_a_crossing():
    bounds = crossings.rows()
    assert bounds["power_down.supply_ua"] == [("pd_supply_current", None, 5)]
    assert crossings.misses("power_down", {"supply_ua": 0.45}, bounds) == []
    assert crossings.misses("power_down", {"supply_ua": 5.2}, bounds) == ["misses pd_supply_current (5.2 against at most 5)"]


def test_a_bench_error_count_that_is_not_zero_is_a_miss():
    assert crossings.misses("decoder_tran", {"decoder_errors": 1.0, "decoder_checks": 304.0}, {}) == [
        "fails its own check (decoder_errors = 1)"]
    assert crossings.misses("decoder_tran", {"decoder_errors": 0.0}, {}) == []


def test_the_run_folder_is_the_one_at_the_crossing(tmp_path):
    for name in ("ss_cold_temp_-40_vdd_1.6", "ss_cold_temp_-40_vdd_2.0", "ss_cold_temp_125_vdd_1.6", "ss_cold_temp_125_vdd_2.0"):
        (tmp_path / "spec" / "vi_converter_op" / name).mkdir(parents=True)
    assert crossings.run_folder(tmp_path, 1.6, 125.0).name == "ss_cold_temp_125_vdd_1.6"
    assert crossings.run_folder(tmp_path, 2.0, -40.0).name == "ss_cold_temp_-40_vdd_2.0"
    with pytest.raises(LookupError):
        crossings.run_folder(tmp_path, 1.8, 27.0)


def test_a_corner_folder_beside_its_own_point_is_read_once(tmp_path):
    for name in ("ss_cold", "ss_cold_vdd_1.6", "ss_cold_vdd_2.0"):
        (tmp_path / "spec" / "power_down" / name).mkdir(parents=True)
    assert crossings.run_folder(tmp_path, 1.6, -40.0, (1.6, -40.0)).name == "ss_cold"
    assert crossings.run_folder(tmp_path, 2.0, -40.0, (1.6, -40.0)).name == "ss_cold_vdd_2.0"
    assert crossings.run_folder(tmp_path, 2.0, 125.0, (2.0, 125.0)).name == "ss_cold"
    for name in ("ss_cold_temp_125", "ss_cold_temp_125_vdd_1.6", "ss_cold_temp_125_vdd_2.0"):
        (tmp_path / "spec" / "power_down" / name).mkdir()
    assert crossings.run_folder(tmp_path, 1.6, 125.0, (1.6, -40.0)).name == "ss_cold_temp_125"
    assert crossings.run_folder(tmp_path, 2.0, 125.0, (1.6, -40.0)).name == "ss_cold_temp_125_vdd_2.0"
    (tmp_path / "spec" / "power_down" / "ss_cold_vdd_1.60").mkdir()
    (tmp_path / "spec" / "power_down" / "ss_cold").rmdir()
    with pytest.raises(LookupError, match="2 run folders"):
        crossings.run_folder(tmp_path, 1.6, -40.0, (1.6, -40.0))


def test_a_run_folder_without_a_point_is_the_corner(tmp_path):
    (tmp_path / "spec" / "loop" / "ss_cold_temp_125.0").mkdir(parents=True)
    assert crossings.run_folder(tmp_path, 1.6, 125.0).name == "ss_cold_temp_125.0"
    (tmp_path / "spec" / "settle" / "tt").mkdir(parents=True)
    with pytest.raises(LookupError):
        crossings.run_folder(tmp_path, 1.6, 125.0)


def test_corner_points_come_from_the_locked_corners():
    assert crossings.corner_point(crossings.PROJECT, "ss_cold") == (1.6, -40.0)
    assert crossings.corner_point(crossings.PASSIVES, "ff_res_high") == (2.0, 125.0)


def test_settle_runs_at_the_slow_hot_crossing_alone():
    runs = crossings.planned_runs(["loop", "settle"])
    assert [crossing[0] for crossing, bench in runs if bench == "settle"] == ["slow hot, 1.6 V, 125 C"]
    assert sum(bench == "loop" for _, bench in runs) == len(crossings.CROSSINGS)


def test_missed_rows_are_read_from_signoff_output():
    text = ("dac_core_op ss_cold temp=125.0: margin_switch_v=-0.016739\n"
            "row unit_source_headroom, met on the schematic: 0.09 V (at least 0.05) at ss_cold temp=125.0\n"
            "row switch_saturation, missed on the schematic: -0.0167 V (at least 0.05) at ss_cold temp=125.0\n")
    assert crossings.missed_rows(text) == ["switch_saturation"]
    assert crossings.missed_rows("row stability, met on the schematic: 70 deg\n") == []
