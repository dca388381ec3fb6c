"""Plot script readers on small files with known contents."""

import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def levels_text(bow=0.0):
    rows = [f"{code},{(code + bow * math.sin(math.pi * code / 255)) * 1e-6:.9e}" for code in range(256)]
    return "code,outp_a\n" + "\n".join(rows) + "\n"


def test_drift_table_gives_its_columns(tmp_path):
    path = tmp_path / "drift.csv"
    path.write_text("temp_c,fs_ua,fs_kit_ua\n-40,257.6,253.4\n27,254.5,254.6\n125,249.5,254.8\n")
    assert plots.read_drift(path) == ([-40, 27, 125], [257.6, 254.5, 249.5], [253.4, 254.6, 254.8])


@pytest.mark.parametrize("text, message", [
    ("temp_c,fs_ua\n-40,257.6\n27,254.5\n", "header"),
    ("temp_c,fs_ua,fs_kit_ua\n-40,257.6,abc\n27,254.5,254.6\n", "not a number"),
    ("temp_c,fs_ua,fs_kit_ua\n-40,257.6,nan\n27,254.5,254.6\n", "not finite"),
    ("temp_c,fs_ua,fs_kit_ua\n-40,257.6\n27,254.5,254.6\n", "fields"),
    ("temp_c,fs_ua,fs_kit_ua\n27,257.6,253.4\n-40,254.5,254.6\n", "does not rise"),
    ("temp_c,fs_ua,fs_kit_ua\n27,257.6,253.4\n", "too few"),
    ("temp_c,fs_ua,fs_kit_ua\n", "no rows"),
    ("", "empty"),
])
def test_garbled_drift_table_fails(tmp_path, text, message):
    path = tmp_path / "drift.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_drift(path)


def test_missing_file_fails(tmp_path):
    for reader in (plots.read_drift, plots.read_loop, plots.read_levels, plots.read_settle_wave):
        with pytest.raises(plots.PlotError, match="No such file"):
            reader(tmp_path / "absent.csv")
    with pytest.raises(plots.PlotError, match="No such file"):
        plots.read_wave(tmp_path / "absent.txt", plots.STARTUP_VECTORS)


def test_loop_table_splits_by_code(tmp_path):
    path = tmp_path / "loop.csv"
    path.write_text("frequency_hz,code,gain_db,phase_deg\n1,0,52,-0.1\n10,0,51,-1\n1,31,50,-0.2\n10,31,49,-2\n")
    curves = plots.read_loop(path)
    assert sorted(curves) == [0, 31]
    assert curves[0] == ([1, 10], [52, 51], [-0.1, -1])
    assert curves[31] == ([1, 10], [50, 49], [-0.2, -2])


@pytest.mark.parametrize("text, message", [
    ("frequency_hz,code,gain_db,phase_deg\n1,0.5,52,-0.1\n10,0.5,51,-1\n", "whole number"),
    ("frequency_hz,code,gain_db,phase_deg\n10,0,52,-0.1\n1,0,51,-1\n", "does not rise"),
    ("frequency_hz,code,gain_db,phase_deg\n1,0,52,-0.1\n", "1 point"),
])
def test_garbled_loop_table_fails(tmp_path, text, message):
    path = tmp_path / "loop.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_loop(path)


def test_levels_give_every_code(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text(levels_text())
    levels = plots.read_levels(path)
    assert len(levels) == 256
    assert levels[0] == 0 and levels[255] == pytest.approx(255e-6)


@pytest.mark.parametrize("change", ["short", "order", "header", "text"])
def test_garbled_levels_fail(tmp_path, change):
    lines = levels_text().splitlines()
    if change == "short":
        lines = lines[:-1]
    elif change == "order":
        lines[5], lines[6] = lines[6], lines[5]
    elif change == "header":
        lines[0] = "code,outp_ua"
    else:
        lines[100] = "99,--"
    path = tmp_path / "levels.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_levels(path)


def test_startup_wave_checks_its_vectors(tmp_path):
    path = tmp_path / "startup_wave.txt"
    path.write_text(" time v(vdd) i(viref) i(voutp)\n 0.0 0.0 0.0 0.0\n 1e-6 0.18 1e-6 2e-6\n")
    times, vdd, iref, ioutp = plots.read_wave(path, plots.STARTUP_VECTORS)
    assert times == [0.0, 1e-6] and vdd == [0.0, 0.18] and iref == [0.0, 1e-6] and ioutp == [0.0, 2e-6]
    path.write_text(" time v(vdd) i(viref)\n 0.0 0.0 0.0\n 1e-6 0.18 1e-6\n")
    with pytest.raises(plots.PlotError, match="expected"):
        plots.read_wave(path, plots.STARTUP_VECTORS)
    path.write_text(" time v(vdd) i(viref) i(voutp)\n 1e-6 0.0 0.0 0.0\n 0.0 0.18 1e-6 2e-6\n")
    with pytest.raises(plots.PlotError, match="backwards"):
        plots.read_wave(path, plots.STARTUP_VECTORS)


def test_printed_figures_must_all_be_there(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vres = 0.499\nt_start_us = 8.923\nfinal_ua = nan\n")
    assert plots.read_printed(path, ["t_start_us"]) == {"t_start_us": 8.923}
    with pytest.raises(plots.PlotError, match="final_ua, t_outp_us"):
        plots.read_printed(path, ["final_ua", "t_outp_us"])


def test_run_folders_name_corner_and_sample(tmp_path):
    for name in ("tt", "ss_cold", "tt_sample_3", "ss_cold_temp_125.0_vdd_1.6_sample_12"):
        (tmp_path / "spec" / "loop" / name).mkdir(parents=True)
    runs = plots.runs_of([tmp_path / "other", tmp_path], "loop")
    assert sorted((run.corner, run.sample or 0, run.label) for run in runs) == [
        ("ss_cold", 0, "ss_cold"), ("ss_cold", 12, "ss_cold temp=125.0 vdd=1.6 sample 12"),
        ("tt", 0, "tt"), ("tt", 3, "tt sample 3")]
    nominal = plots.nominal_runs(runs, "loop", ["tt", "ss_cold", "ff_hot"])
    assert [run.label for run in nominal] == ["tt", "ss_cold"]


def test_missing_bench_or_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run of bench drift"):
        plots.runs_of([tmp_path], "drift")
    (tmp_path / "spec" / "drift").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.runs_of([tmp_path], "drift")
    (tmp_path / "spec" / "drift" / "tt_sample_1").mkdir()
    with pytest.raises(plots.PlotError, match="only mismatch samples"):
        plots.nominal_runs(plots.runs_of([tmp_path], "drift"), "drift", ["tt"])


def test_worst_run_by_inl(tmp_path):
    runs = [plots.Run(tmp_path, "tt", 1), plots.Run(tmp_path, "ss_cold", 4), plots.Run(tmp_path, "ff_hot", 2)]
    levels = [[(code + bow * math.sin(math.pi * code / 255)) * 1e-6 for code in range(256)] for bow in (0.2, -0.6, 0.4)]
    run, worst_levels, inl, dnl = plots.worst_run(list(zip(runs, levels)))
    assert run.label == "ss_cold sample 4" and worst_levels == levels[1]
    assert max(inl, key=abs) == pytest.approx(-0.6, abs=1e-3)
    assert len(dnl) == 255


def test_full_scale_limits_come_from_the_fs_trimmed_row():
    assert plots.full_scale_limits(plots.CONFIG) == (pytest.approx(239.7), pytest.approx(270.3))


def test_a_failed_plot_fails_the_run_and_says_why(tmp_path, capsys):
    (tmp_path / "spec" / "drift" / "tt").mkdir(parents=True)
    assert plots.main(["--build", str(tmp_path), "--out", str(tmp_path / "plots"), "--run", "test",
                       "--only", "drift"]) == 1
    error = capsys.readouterr().err
    assert "drift.csv: No such file" in error and "1 of 1 plots failed: drift" in error
    assert not (tmp_path / "plots").exists()


def test_inl_plot_names_the_worst_sample(tmp_path, capsys):
    for name, bow in (("tt_sample_1", 0.2), ("ss_cold_sample_4", -0.6), ("ff_hot_sample_2", 0.4)):
        folder = tmp_path / "build" / "spec" / "inl_model" / name
        folder.mkdir(parents=True)
        (folder / "levels.csv").write_text(levels_text(bow))
    assert plots.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "plots"), "--run", "test",
                       "--only", "inl"]) == 0
    assert "ss_cold_sample_4" in capsys.readouterr().out
    assert (tmp_path / "plots" / "inl.png").stat().st_size > 1000


def test_wake_plot_reads_its_wave_and_figures(tmp_path, capsys):
    folder = tmp_path / "build" / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    rows = ["time v(en) i(voutp) i(viref)"]
    for step in range(60):
        time = step * 1e-6
        on = 12e-6 < time < 33e-6 or time > 38e-6
        rows.append(f"{time:g} {1.8 if on else 0} {-254e-6 if on else 0} {-16e-6 if on else 0}")
    (folder / "wake_wave.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("t_first_us = 6.1\nt_second_us = 5.4\nt_first_converter_us = 3.6\n"
                                    "t_second_converter_us = 2.9\noutp_ua = 254\nconverter_ua = 16\n"
                                    "en_first_us = 12\nen_second_us = 38\n")
    assert plots.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "plots"), "--run", "test",
                       "--only", "wake"]) == 0
    assert (tmp_path / "plots" / "wake.png").stat().st_size > 1000

    # drop one figure
    (folder / "run.log").write_text("t_first_us = 6.1\n")
    assert plots.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "plots"), "--run", "test",
                       "--only", "wake"]) == 1
    assert "prints no finite" in capsys.readouterr().err
