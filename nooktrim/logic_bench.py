"""Logic bench: the decoder and the model through every code in Icarus."""

import os
import sys
from pathlib import Path

from nooktrim import logic

NOMINAL = logic.ROOT / "tests" / "cases" / "nominal.params"
FIGURES = ("failures", "codes_checked")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "logic_bench")
    try:
        program = logic.compile_bench(logic.ROOT / "benches" / "logic_bench.sv", folder)
        values = logic.figures(logic.simulate(program, [f"+params={NOMINAL}", "+corner=tt"], folder))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise logic.LogicError(f"logic_bench printed no {' and no '.join(missing)}")
    except (logic.LogicError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
