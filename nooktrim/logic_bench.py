"""Logic bench: the decoder and the model through every code in Icarus."""

import os
import sys
from pathlib import Path

from . import icarus, logic, parameters

BENCH = logic.ROOT / "benches" / "logic_bench.sv"
NOMINAL = logic.ROOT / "tests" / "cases" / "nominal.params"
FIGURES = ("failures", "codes_checked", "en_checks")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "logic_bench")
    try:
        t_wake_us = parameters.read(NOMINAL)["t_wake_us"]
        print(f"logic_bench: {NOMINAL.name} gives t_wake_us {t_wake_us!r}", flush=True)
        values = icarus.run([*logic.MODEL_SOURCES, BENCH], "logic_bench", folder,
                            [f"+params={NOMINAL}", "+corner=tt", f"+t_wake_us={t_wake_us!r}"], figures=FIGURES)
    except (icarus.SimulationError, parameters.ParameterError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
