"""Type out the README's results table, or the datasheet's table of the specification's rows, from the spec
tables of signoff run folders.

Each row of signoff's spec/table.md is copied with its status verbatim, and a Netlist column is added from the
cells.spice that signoff wrote into each run folder of the row's bench: the cells whose netlist there is a
layout's extraction are named, and the rest of the run is the hand-written netlists. A row with no run folder
is "not run".
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nooktrim.config import tables  # noqa: E402

EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)


class ResultsError(RuntimeError):
    """A run folder or configuration can't be read as expected."""


def netlist_label(spec, bench):
    """Which netlists the runs of one bench simulated, from their cells.spice."""
    runs = sorted((spec / bench).glob("*/cells.spice")) if bench else []
    if not runs:
        return "not run"
    extracted = set()
    for cells in runs:
        extracted |= set(EXTRACTED.findall(cells.read_text()))
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(sorted(extracted))}, the rest schematic"


def benches(config):
    """{bench name: bench table} of a configuration."""
    return {bench["name"]: bench for bench in tables(config, "bench", Path("."))}


def source_label(spec, name, bench, folder):
    """What a row's figure came from: RTL for a bench that simulates no corner, the model, or the netlists."""
    if bench and "no_corners" in bench:
        return "RTL and model" if "model" in spec.get("about", "").lower() else "RTL"
    netlist = netlist_label(folder / "spec", name)
    about = spec.get("about", "")
    if about.endswith("(model)"):
        return f"model, block runs on {netlist}"
    if about.lower().startswith("model"):
        return f"model against {netlist}"
    return netlist


def results_table(config, folder):
    """Markdown table of one configuration's rows with the Netlist column."""
    specs = tables(config, "spec", Path("."))
    lines = (folder / "spec" / "table.md").read_text().splitlines()
    header, rule, rows = lines[0], lines[1], [line for line in lines[2:] if line.startswith("|")]
    if len(rows) != len(specs):
        raise ResultsError(f"{folder}: table has {len(rows)} rows, {config} lists {len(specs)}")
    bench_tables = benches(config)
    out = [header.rstrip("|").rstrip() + " | Netlist |", rule + "---|"]
    for spec, row in zip(specs, rows):
        if spec.get("about") and row.split("|")[1].strip() != spec["about"]:
            raise ResultsError(f"{folder}: table row {row.split('|')[1].strip()!r} is not {spec['name']}'s")
        name = spec["figure"].split(".")[0] if "figure" in spec else None
        bench = bench_tables.get(name)
        label = "RTL" if bench and "no_corners" in bench else netlist_label(folder / "spec", name)
        out.append(f"{row.rstrip()} {label} |")
    return "\n".join(out)


def datasheet_table(config, folder):
    """Markdown table of the specification's rows alone, those of the configuration's included limits, with
    where each figure came from and the bench folder that made it."""
    specs = tables(config, "spec", Path("."))
    own = tomllib.loads(Path(config).read_text()).get("spec", [])
    lines = (folder / "spec" / "table.md").read_text().splitlines()
    rows = [line for line in lines[2:] if line.startswith("|")]
    if len(rows) != len(specs):
        raise ResultsError(f"{folder}: table has {len(rows)} rows, {config} lists {len(specs)}")
    bench_tables = benches(config)
    out = ["| Row | Parameter | Limit | Worst | Unit | Where | Status | From | Bench folder |",
           "|---|---|---|---|---|---|---|---|---|"]
    for spec, row in zip(specs[:len(specs) - len(own)], rows):
        cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
        if len(cells) != 8 or (spec.get("about") and cells[0] != spec["about"]):
            raise ResultsError(f"{folder}: table row {cells[0]!r} is not {spec['name']}'s")
        name = spec["figure"].split(".")[0]
        source = source_label(spec, name, bench_tables.get(name), folder)
        status = cells[7].replace(" on the schematic", "")
        row_text = " | ".join([spec["name"], cells[0], cells[1], cells[2], cells[3], cells[4], status, source,
                               f"`spec/{name}`"])
        out.append(f"| {row_text} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="CONFIG=FOLDER, such as signoff/nooktrim.toml=build/signoff/nooktrim")
    parser.add_argument("--datasheet", action="store_true",
                        help="the specification's rows alone, with their source and bench folder")
    args = parser.parse_args(argv)
    make_table = datasheet_table if args.datasheet else results_table
    try:
        for pair in args.pairs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise ResultsError(f"{pair} is not CONFIG=FOLDER")
            print(f"\nFrom `{folder}` ({config}):\n")
            print(make_table(Path(config), Path(folder)))
    except (OSError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"readme_results: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
