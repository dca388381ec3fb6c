"""Wall time of each bench at one corner."""

import argparse
import subprocess
import sys
import time

BENCHES = ["whole", "settle", "dnl_mid", "fs_trimmed", "fs_untrimmed", "drift", "startup", "loop",
           "vi_converter_op", "dac_core_op", "switch_driver", "decoder_tran"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()
    rows, failed = [], 0
    for bench in args.benches:
        print(f"bench_times: running {bench} at {args.corner}", flush=True)
        start = time.monotonic()
        done = subprocess.run(["signoff", "sim", "signoff/nooktrim.toml", bench, "--corner", args.corner, "--samples", "0"],
                              capture_output=True, text=True)
        seconds = time.monotonic() - start
        ok = done.returncode == 0 and "gave no value" not in done.stdout and "ngspice:" not in done.stdout
        failed += not ok
        rows.append((bench, seconds, "ran" if ok else "failed"))
        print(done.stdout.strip().split("\n")[0][:300], flush=True)
    print(f"\n| Bench | Wall time at {args.corner} (s) | Result |\n|---|---|---|")
    for bench, seconds, result in rows:
        print(f"| {bench} | {seconds:.0f} | {result} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
