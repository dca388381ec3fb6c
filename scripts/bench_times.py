"""Wall time of each bench run in a signoff run folder."""

import argparse
import re
import statistics
import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")
SAMPLE = re.compile(r"_sample_\d+$")


class TimingError(RuntimeError):
    """The folder holds no finished run to time."""


def run_seconds(folder):
    """Seconds from the deck or command being written to the last file the run left, for one run folder."""
    start = next((folder / name for name in STARTS if (folder / name).exists()), None)
    files = [path for path in folder.iterdir() if path.is_file()]
    if start is None or len(files) < 2:
        raise TimingError(f"{folder} holds no finished run")
    return max(path.stat().st_mtime for path in files) - start.stat().st_mtime


def bench_times(spec, corner):
    """{bench: (runs, median seconds, longest seconds)} over the runs at one corner, samples included."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir()
                if folder.is_dir() and SAMPLE.sub("", folder.name).split("_temp_")[0].split("_vdd_")[0] == corner]
        if not runs:
            continue
        seconds = [run_seconds(folder) for folder in runs]
        found[bench.name] = (len(seconds), statistics.median(seconds), max(seconds))
    if not found:
        raise TimingError(f"{spec} holds no run at {corner}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a run folder such as build/signoff/nooktrim")
    parser.add_argument("--corner", default="ss_cold")
    args = parser.parse_args(argv)
    try:
        print(f"bench_times: reading {args.folder} at {args.corner}", flush=True)
        times = bench_times(Path(args.folder) / "spec", args.corner)
    except (OSError, TimingError) as error:
        print(f"bench_times: failed: {error}", file=sys.stderr)
        return 1
    print(f"\n| Bench | Runs at {args.corner} | Median run (s) | Longest run (s) |\n|---|---|---|---|")
    for bench, (count, median, longest) in times.items():
        print(f"| {bench} | {count} | {median:.0f} | {longest:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
