"""OpenROAD flow of the decoder."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CHECKS = ROOT / "flow" / "final_checks.tcl"
DESIGN = "sky130hd/thermometer_decoder/base"
CORNERS = ("slow", "fast")

CHECK_FIGURES = ("constraint_warnings", "max_slew_violations", "max_cap_violations", "antenna_violations") + tuple(
    f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold"))
NAME = re.compile(r"^\s*(\w+)")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
UNTIMED = 1e29


class FlowError(RuntimeError):
    """The flow failed, or a report lacks a figure."""


def check_figures(text):
    """{name: value} of the final check script's figures; every one must be there once, and finite."""
    found = {}
    for line in text.split("\n"):
        name = NAME.match(line)
        if not name or name[1] not in CHECK_FIGURES:
            continue
        name = name[1]
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"final checks: unreadable line '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"final checks: {name} is not a number: '{match[2]}'") from None
        if not math.isfinite(value):
            raise FlowError(f"final checks: {name} is not finite")
        if name in found:
            raise FlowError(f"final checks: {name} printed twice")
        found[name] = value
    missing = [name for name in CHECK_FIGURES if name not in found]
    if missing:
        raise FlowError(f"final checks printed no {', '.join(missing)}")
    for name, value in found.items():
        if "_slack_" in name and abs(value) >= UNTIMED:
            raise FlowError(f"final checks: {name} is {value:g}, so no path was timed")
        if "_slack_" not in name and (value < 0 or value != int(value)):
            raise FlowError(f"final checks: {name} is {value:g}, not a count")
    if found["constraint_warnings"] > 0:
        raise FlowError(f"final checks: check_setup gave {found['constraint_warnings']:g} warnings, "
                        "see final_check_setup.rpt")
    return found


def route_violations(text):
    """Violations left by the detailed router's last iteration, from its log."""
    counts = []
    for line in text.split("\n"):
        if "Number of violations" not in line:
            continue
        match = ROUTE_COUNT.search(line.strip())
        if not match:
            raise FlowError(f"route log: unreadable line '{line.strip()}'")
        counts.append(int(match[1]))
    if not counts:
        raise FlowError("route log holds no violation count")
    return counts[-1]


def drc_violations(text):
    """Markers in the flow's KLayout DRC database, from its count report."""
    lines = text.split()
    if len(lines) != 1 or not lines[0].isdigit():
        raise FlowError(f"DRC count report is not one count: '{text.strip()[:60]}'")
    return int(lines[0])


def figures(checks_text, route_text, drc_text):
    """Every figure of the bench, worst slacks and the total violation count among them."""
    checks = check_figures(checks_text)
    found = {f"{kind}_slack_{corner}_ns": checks[f"{kind}_slack_{corner}_ns"]
             for corner in CORNERS for kind in ("setup", "hold")}
    found["setup_slack_ns"] = min(checks[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    found["hold_slack_ns"] = min(checks[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    parts = {
        "route_violations": route_violations(route_text),
        "antenna_violations": int(checks["antenna_violations"]),
        "drc_violations": drc_violations(drc_text),
        "max_slew_violations": int(checks["max_slew_violations"]),
        "max_cap_violations": int(checks["max_cap_violations"]),
    }
    found.update(parts)
    found["violations"] = sum(parts.values())
    return found


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def make(work, targets, log, extra=()):
    """Run the stock flow's make on the decoder into work, logging to log."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not shutil.which("make") or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"make or the flow's Makefile in {flow_home} is missing")
    # Run make from the run folder rather than with -C, so that whatever the flow writes to its working
    # folder lands there and not in the flow's install.
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT={ROOT}", *targets, *extra]
    print(f"decoder_flow: make {' '.join(targets)}, log in {log}", flush=True)
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = read(log).strip().split("\n")[-5:]
        raise FlowError(f"make {' '.join(targets)} failed with exit code {done.returncode}:\n" + "\n".join(tail))


def run(work):
    """Run the flow afresh into work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make(work, ["all"], work / "flow.log")
    make(work, ["drc"], work / "drc.log")


def reread(work):
    """The bench's figures from a finished run in work."""
    if not (work / "results" / DESIGN / "6_final.odb").is_file():
        raise FlowError(f"{work} holds no finished run")
    make(work, ["run"], work / "final_checks.log", [f"RUN_SCRIPT={CHECKS}", "RUN_LOG_NAME_STEM=final_checks"])
    return figures(read(work / "final_checks.log"), read(work / "logs" / DESIGN / "5_2_route.log"),
                   read(work / "reports" / DESIGN / "6_drc_count.rpt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.decoder_flow")
    parser.add_argument("--reread", action="store_true", help="read the figures of the last run without running it")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "flow"
    try:
        if not args.reread:
            run(work)
        found = reread(work)
    except FlowError as error:
        print(f"decoder_flow: failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
