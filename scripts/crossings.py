"""Block benches at the corner crossings."""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nooktrim.config import tables  # noqa: E402
from nooktrim.ngspice import printed_values  # noqa: E402

OUT = ROOT / "build" / "crossings"
PROJECT = "signoff/nooktrim.toml"
PASSIVES = "crossings/nooktrim_crossings.toml"

# Supply and temperature crossings reach the project's corners through --at, and the passive crossings use
# the corners of the crossing configuration.
CROSSINGS = [
    ("slow cold, 1.6 V, -40 C", PROJECT, "ss_cold", {}),
    ("slow hot, 1.6 V, 125 C", PROJECT, "ss_cold", {"temp": 125}),
    ("fast hot, 1.6 V, 125 C", PROJECT, "ff_hot", {"vdd": 1.6}),
    ("fast hot, 2.0 V, 125 C", PROJECT, "ff_hot", {}),
    ("fast cold, 2.0 V, -40 C", PROJECT, "ff_hot", {"temp": -40}),
    ("ss, res and cap low, 1.6 V, -40 C", PASSIVES, "ss_res_low", {}),
    ("ss, res and cap low, 2.0 V, -40 C", PASSIVES, "ss_res_low", {"vdd": 2.0}),
    ("ff, res and cap high, 1.6 V, 125 C", PASSIVES, "ff_res_high", {"vdd": 1.6}),
    ("ff, res and cap high, 2.0 V, 125 C", PASSIVES, "ff_res_high", {}),
]
BENCHES = ["vi_converter_op", "loop", "startup", "dac_core_op", "switch_driver", "decoder_tran", "dnl_mid", "reference_loop",
           "power_down", "wake", "settle"]

# Run the whole-macro settle bench at the slow-hot crossing alone, where the load is slowest, since one run
# takes minutes.
ONLY_AT = {"settle": ["slow hot, 1.6 V, 125 C"]}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PAIRS = re.compile(r"^[A-Za-z_]\w*=\S")


def rows(config=ROOT / PROJECT):
    """{figure: [(row, min, max)]} of the project's rows that hold at every supply and temperature.

    A row held at typical alone, such as the power-down current's 0.1 uA, does not bear on a crossing."""
    found = {}
    for spec in tables(config, "spec", ROOT):
        if spec.get("at") or spec.get("stretch") or spec.get("corners") == ["tt"]:
            continue
        found.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return found


def corner_point(config, corner):
    """(vdd, temp) of a named corner of a configuration or the files it includes, its own corners first."""
    for entry in reversed(tables(ROOT / config, "corner", ROOT)):
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry["temp"])
    raise KeyError(f"no corner {corner} in {config}")


def run_folder(folder, vdd, temp, own=None):
    """The one run folder of a bench whose supply and temperature are the crossing's.

    A row with supply and temperature points of its own makes signoff run each of them, so the folder names
    (such as ss_cold_temp_125.0_vdd_1.6) tell them apart. A name without a point keeps the corner's own
    (vdd, temp), given as own; without own it is taken to match. Where a row's point is the corner's own or
    the crossing's, signoff runs several folders at one point, and the one that names the fewest points is
    read."""
    found = []
    for run in sorted(path for path in folder.glob("spec/*/*") if path.is_dir()):
        named = {name: float(value) for name, value in re.findall(r"_(temp|vdd)_(-?[\d.]+)", run.name)}
        point = named if own is None else {"vdd": own[0], "temp": own[1], **named}
        if all(abs(value - {"temp": temp, "vdd": vdd}[name]) < 1e-9 for name, value in point.items()):
            found.append((len(named), run))
    fewest = [run for count, run in found if count == min(count for count, _ in found)] if found else []
    if (own is None and len(found) != 1) or len(fewest) != 1:
        raise LookupError(f"{len(found)} run folders at {vdd:g} V and {temp:g} C")
    return fewest[0]


def figures(run):
    """Every 'name = number' line of a run's ngspice, command and post-processing logs, last value kept."""
    logs = [run / name for name in ("run.log", "command.log", "post.log") if (run / name).exists()]
    found = {}
    for log in logs:
        found.update(printed_values(log.read_text(errors="replace"), VALUE))
    return found


def verdict(stdout, bench, corner):
    """None for a run that signoff reports as done, else the reason that it gives."""
    for line in stdout.split("\n"):
        match = re.match(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*: (.*)$", line)
        if match:
            return None if PAIRS.match(match[1]) else match[1].strip()
    return "signoff printed no result for the bench"


def missed_rows(stdout):
    """Rows that signoff sim printed as missed; a missed row makes it exit non-zero with its figures printed,
    and misses() judges those figures again."""
    return re.findall(r"(?m)^row (\S+), missed\b", stdout)


def misses(bench, found, bounds):
    """Rows of this bench that its figures miss, and its own error counts that are not zero, as text."""
    missed = []
    for name, value in found.items():
        if name.endswith("errors") and value != 0:
            missed.append(f"fails its own check ({name} = {value:g})")
        for row, low, high in bounds.get(f"{bench}.{name}", []):
            if (low is not None and value < low) or (high is not None and value > high):
                limit = f"at least {low}" if low is not None and value < low else f"at most {high}"
                missed.append(f"misses {row} ({value:.5g} against {limit})")
    return missed


def planned_runs(benches):
    """(crossing, bench) pairs in run order, each bench at every crossing unless ONLY_AT names its own."""
    return [(crossing, bench) for crossing in CROSSINGS for bench in benches
            if crossing[0] in ONLY_AT.get(bench, [crossing[0]])]


def run_one(label, config, corner, at, bench, bounds, reuse=False):
    folder = OUT / "runs" / re.sub(r"\W+", "_", label).strip("_") / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]

    # Read a finished run again where asked, or run the bench
    if reuse and (folder / "done").exists():
        reason = (folder / "done").read_text().strip() or None
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        reason = verdict(done.stdout, bench, corner)
        if reason is None and done.returncode and not missed_rows(done.stdout):
            reason = f"signoff exited with {done.returncode}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "done").write_text(reason or "")
    found = {}
    if reason is None:
        own = corner_point(config, corner)
        vdd, temp = float(at.get("vdd", own[0])), float(at.get("temp", own[1]))
        try:
            found = figures(run_folder(folder, vdd, temp, own))
        except LookupError as error:
            reason = str(error)
    if reason is None and not found:
        reason = "the run printed no figure"
    result = f"failed: {reason}" if reason else "; ".join(["ran", *misses(bench, found, bounds)])
    return {"crossing": label, "bench": bench, "result": result, "figures": found, "command": " ".join(command)}


def figure_text(found):
    return ", ".join(f"{name} {value:.5g}" for name, value in found.items())


def markdown(results, heading):
    lines = [heading, "", "| Crossing | Bench | Result | Figures |", "|---|---|---|---|"]
    for entry in results:
        lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['result']} | {figure_text(entry['figures'])} |")
    return "\n".join(lines) + "\n"


def restructured(results, heading):
    lines = [heading, "", ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Bench",
             "     - Result", "     - Figures"]
    for entry in results:
        lines += [f"   * - {entry['crossing']}", f"     - {entry['bench']}", f"     - {entry['result']}",
                  f"     - {figure_text(entry['figures']) or 'none'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--reuse", action="store_true", help="read the runs that an earlier call finished again")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each signoff sim on one core")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    bounds = rows()
    OUT.mkdir(parents=True, exist_ok=True)
    results = []
    runs = planned_runs(benches)
    total = len(runs)

    # Run each bench at each crossing, --jobs of them at once, and keep the table in run order
    def one(index, run):
        (label, config, corner, at), bench = run
        print(f"[{index + 1}/{total}] {bench} at {label}", flush=True)
        entry = run_one(label, config, corner, at, bench, bounds, args.reuse)
        print(f"    [{index + 1}/{total}] {bench} at {label}: {entry['result']}", flush=True)
        return entry

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, range(total), runs))

    # Write and print the table
    heading = f"Made by `make crossings` on {datetime.date.today().isoformat()}, one run a bench without mismatch."
    table = markdown(results, heading)
    (OUT / "table.md").write_text(table)
    (OUT / "table.rst").write_text(restructured(results, heading.replace("`", "``")))
    print(table)
    failed = sum(entry["result"].startswith("failed") for entry in results)
    missed = sum("misses" in entry["result"] or "fails" in entry["result"] for entry in results)
    print(f"crossings: {len(results)} runs, {failed} failed, {missed} missed a row or failed its own check; "
          f"table in {OUT / 'table.md'}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
