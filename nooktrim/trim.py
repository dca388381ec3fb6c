"""One-point full-scale trim."""

import argparse
import math
import sys

from . import design


class TrimError(ValueError):
    """The measurement can't be trimmed: it is missing, not a number, or outside the trim range."""


def real_code(measured_ua, target_ua=design.FULL_SCALE_UA):
    """The real-valued trim code that brings a full scale measured at the measurement code to the target.

    Full scale follows 1/R, and R is a straight line in the code, so one measurement fixes the code."""
    if measured_ua is None:
        raise TrimError("no full-scale measurement was given")
    try:
        measured = float(measured_ua)
    except (TypeError, ValueError):
        raise TrimError(f"the full-scale measurement {measured_ua!r} is not a number") from None
    if not math.isfinite(measured) or measured <= 0:
        raise TrimError(f"the full-scale measurement {measured_ua!r} is not a positive finite current")
    needed = design.resistor_units(design.TRIM_MEASURE_CODE) * measured / target_ua
    return (design.FIXED_UNITS + sum(design.TRIM_WEIGHTS) - needed) / design.TRIM_WEIGHTS[0]


def trim_code(measured_ua, target_ua=design.FULL_SCALE_UA):
    """The whole trim code for a measurement, or TrimError when the trim range can't reach the target."""
    code = real_code(measured_ua, target_ua)
    if not -0.5 <= code <= design.TRIM_CODES - 0.5:
        raise TrimError(f"full scale {float(measured_ua):g} uA at code {design.TRIM_MEASURE_CODE} needs trim code {code:.2f}, "
                        f"outside 0 to {design.TRIM_CODES - 1}: the part is out of range")
    return min(design.TRIM_CODES - 1, max(0, round(code)))


def predicted_ua(measured_ua, code):
    """Full scale expected at another trim code from the measurement at the measurement code."""
    return float(measured_ua) * design.resistor_units(design.TRIM_MEASURE_CODE) / design.resistor_units(code)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.trim",
                                     description="Trim code from one full-scale measurement at 27 C, 1.8 V and trim code 17.")
    parser.add_argument("measured_ua", nargs="?", help="code-255 output current, in uA, with the output held at 0 V")
    parser.add_argument("--target-ua", type=float, default=design.FULL_SCALE_UA)
    args = parser.parse_args(argv)
    try:
        code = trim_code(args.measured_ua, args.target_ua)
    except TrimError as error:
        print(f"trim: rejected: {error}", file=sys.stderr)
        return 2
    print(f"code_real = {real_code(args.measured_ua, args.target_ua):.4f}")
    print(f"trim_code = {code}")
    print(f"predicted_ua = {predicted_ua(args.measured_ua, code):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
