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
