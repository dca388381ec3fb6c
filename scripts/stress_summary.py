#!/usr/bin/env python3
"""Converter stress summary"""

import argparse
import re
import sys
from pathlib import Path

BENCH = "converter_stress"
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGE = re.compile(r"^converter: vres (\S+) to (\S+) V over (\d+) points", re.M)


def read_run(folder):
    """(passed, least vres, greatest vres, first failure line) of one run folder."""
    log = folder / "command.log"
    text = log.read_text() if log.is_file() else ""
    found = RANGE.findall(text)
    failure = next((line.strip() for line in text.split("\n") if "failed:" in line or "Error" in line), "")
    if not text:
        failure = "no command.log"
    elif not failure and "fallbacks = 0" not in text:
        failure = "no fallbacks = 0 line"
    least = min((float(low) for low, _, _ in found), default=None)
    greatest = max((float(high) for _, high, _ in found), default=None)
    return not failure and bool(found), least, greatest, failure


def corner_of(name):
    return next((corner for corner in sorted(CORNERS, key=len, reverse=True) if name.startswith(corner)), "")


def summary(out, expected):
    """Print each corner's runs and failures; return the number of problems found."""
    folders = sorted(path for path in (Path(out) / "spec" / BENCH).glob("*") if path.is_dir())
    problems = 0
    if len(folders) != expected:
        print(f"stress: {len(folders)} run folders in {out}, where {expected} were expected")
        problems += 1
    totals = {}
    for folder in folders:
        passed, least, greatest, failure = read_run(folder)
        corner = corner_of(folder.name)
        runs, failed, low, high = totals.get(corner, (0, 0, None, None))
        low = least if low is None or (least is not None and least < low) else low
        high = greatest if high is None or (greatest is not None and greatest > high) else high
        totals[corner] = (runs + 1, failed + (not passed), low, high)
        if not passed:
            print(f"stress: {folder.name} failed: {failure or 'no resistor node range printed'}")
            problems += 1
    for corner, (runs, failed, low, high) in sorted(totals.items()):
        span = f"vres {low:.4f} to {high:.4f} V" if low is not None else "no vres printed"
        print(f"stress: {corner or 'unknown corner'}: {runs} runs, {failed} failed, {span}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the converter stress runs of make stress.")
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--expect", type=int, default=300, help="run folders expected")
    args = parser.parse_args(argv)
    problems = summary(args.out, args.expect)
    print(f"stress: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
