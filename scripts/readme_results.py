"""Type out the README's results table from the spec tables of signoff run folders.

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


def results_table(config, folder):
    """Markdown table of one configuration's rows with the Netlist column."""
    specs = tables(config, "spec", Path("."))
    lines = (folder / "spec" / "table.md").read_text().splitlines()
    header, rule, rows = lines[0], lines[1], [line for line in lines[2:] if line.startswith("|")]
    if len(rows) != len(specs):
        raise ResultsError(f"{folder}: table has {len(rows)} rows, {config} lists {len(specs)}")
    out = [header.rstrip("|").rstrip() + " | Netlist |", rule + "---|"]
    for spec, row in zip(specs, rows):
        if spec.get("about") and row.split("|")[1].strip() != spec["about"]:
            raise ResultsError(f"{folder}: table row {row.split('|')[1].strip()!r} is not {spec['name']}'s")
        bench = spec["figure"].split(".")[0] if "figure" in spec else None
        label = netlist_label(folder / "spec", bench)
        out.append(f"{row.rstrip()} {label} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="CONFIG=FOLDER, such as signoff/nooktrim.toml=build/signoff/nooktrim")
    args = parser.parse_args(argv)
    try:
        for pair in args.pairs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise ResultsError(f"{pair} is not CONFIG=FOLDER")
            print(f"\nFrom `{folder}` ({config}):\n")
            print(results_table(Path(config), Path(folder)))
    except (OSError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"readme_results: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
