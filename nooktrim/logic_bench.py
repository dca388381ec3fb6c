"""Logic bench: the decoder and the model through every code in Icarus."""

import os
import sys
from pathlib import Path

from . import icarus, logic

BENCH = logic.ROOT / "benches" / "logic_bench.sv"
NOMINAL = logic.ROOT / "tests" / "cases" / "nominal.params"
FIGURES = ("failures", "codes_checked")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "logic_bench")
    try:
        values = icarus.run([*logic.MODEL_SOURCES, BENCH], "logic_bench", folder, [f"+params={NOMINAL}", "+corner=tt"],
                            figures=FIGURES)
    except (icarus.SimulationError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
