"""Reset test of the decoder in Icarus Verilog."""

import argparse
import os
import sys
from pathlib import Path

from . import icarus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "thermometer_decoder.sv", ROOT / "benches" / "logic_reset.sv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.logic_reset")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    try:
        values = icarus.run(SOURCES, "logic_reset", folder, figures=("unknown_outputs",))
    except icarus.SimulationError as error:
        print(f"logic_reset: failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {values['unknown_outputs']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
