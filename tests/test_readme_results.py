"""README results table from a made-up configuration and run folder."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "readme_results", Path(__file__).resolve().parent.parent / "scripts" / "readme_results.py")
readme_results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(readme_results)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROW_A = "| Row a | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n"
ROW_C = "| Row c | at most 1 |  | V |  |  |  | not measured |\n"
ROW_E = "| Row e | at most 1 | 0.2 | V | tt | 0.2 | 0.2 | met |\n"


def make_project(root, table_rows):
    """Rows a (bench b, extracted core), c (bench d, not run) and e (bench f, schematic)."""
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "a"\nfigure = "b.x"\nabout = "Row a"\n')
    (root / "signoff" / "own.toml").write_text(
        'include = "signoff/limits.toml"\n'
        '[[spec]]\nname = "c"\nfigure = "d.y"\nabout = "Row c"\n'
        '[[spec]]\nname = "e"\nfigure = "f.z"\nabout = "Row e"\n')
    spec = root / "run" / "spec"
    for bench, first in (("b", "* core, extracted by Magic\n"), ("f", "* converter\n")):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "cells.spice").write_text(f"* The cells of bench {bench}\n{first}.subckt x a\n")
    (spec / "table.md").write_text(HEADER + "".join(table_rows))


def test_netlist_column_from_run_folders(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C, ROW_E])
    lines = readme_results.results_table(Path("signoff/own.toml"), Path("run")).splitlines()
    assert lines[0].endswith("| Status | Netlist |")
    assert lines[2].endswith("| met | extracted core, the rest schematic |")
    assert lines[3].endswith("| not measured | not run |")
    assert lines[4].endswith("| met | schematic |")


def test_rows_out_of_order_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_C, ROW_A, ROW_E])
    with pytest.raises(readme_results.ResultsError):
        readme_results.results_table(Path("signoff/own.toml"), Path("run"))


def test_missing_row_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C])
    with pytest.raises(readme_results.ResultsError):
        readme_results.results_table(Path("signoff/own.toml"), Path("run"))


def test_datasheet_table_keeps_the_included_rows_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C, ROW_E])
    lines = readme_results.datasheet_table(Path("signoff/own.toml"), Path("run")).splitlines()
    assert len(lines) == 3
    assert lines[2] == "| a | Row a | at most 1 | 0.5 | V | tt | met | extracted core, the rest schematic | `spec/b` |"


def test_datasheet_table_marks_model_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C, ROW_E])
    limits = tmp_path / "signoff" / "limits.toml"
    limits.write_text(limits.read_text().replace('"Row a"', '"Row a (model)"'))
    (tmp_path / "run" / "spec" / "table.md").write_text(HEADER + ROW_A.replace("Row a", "Row a (model)") + ROW_C + ROW_E)
    lines = readme_results.datasheet_table(Path("signoff/own.toml"), Path("run")).splitlines()
    assert "| model, block runs on extracted core, the rest schematic |" in lines[2]


def test_datasheet_table_fails_on_a_short_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C])
    with pytest.raises(readme_results.ResultsError):
        readme_results.datasheet_table(Path("signoff/own.toml"), Path("run"))


def test_rows_of_a_bench_with_no_corners_come_from_rtl(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    make_project(tmp_path, [ROW_A, ROW_C, ROW_E])
    own = tmp_path / "signoff" / "own.toml"
    own.write_text(own.read_text() + '[[bench]]\nname = "b"\ncommand = "true"\nno_corners = "logic"\n')
    lines = readme_results.datasheet_table(Path("signoff/own.toml"), Path("run")).splitlines()
    assert "| met | RTL | `spec/b` |" in lines[2]
    lines = readme_results.results_table(Path("signoff/own.toml"), Path("run")).splitlines()
    assert lines[2].endswith("| met | RTL |")
