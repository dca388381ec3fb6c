"""Parameter files of the real-number model."""

import math
from pathlib import Path

from . import design

SEGMENTS = design.UNARY_SEGMENTS + 4
SEGMENT_UNITS = (16,) * design.UNARY_SEGMENTS + (8, 4, 2, 1)
REFERENCE_UNITS = 16
TEMP_REF = 27.0
NAMES = ("corner", "sample", "r_unit", "k_copy", "a1", "a2", "t_wake_us", *(f"e{k}" for k in range(SEGMENTS)))


class ParameterError(ValueError):
    """A parameter set or file that the model can't take."""


def text(corner, sample, r_unit, k_copy, a1, a2, t_wake_us, errors, source):
    """The file's text: corner, sample, the converter's terms, the wake-up time in us and the 19 segment
    errors, then 'end'."""
    errors = list(errors)
    if len(errors) != SEGMENTS:
        raise ParameterError(f"{len(errors)} segment errors given, the model has {SEGMENTS} segments")
    numbers = {"r_unit": r_unit, "k_copy": k_copy, "a1": a1, "a2": a2, "t_wake_us": t_wake_us,
               **{f"e{k}": error for k, error in enumerate(errors)}}
    for name, value in numbers.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number")
    if not r_unit > 0 or not k_copy > 0 or not t_wake_us > 0:
        raise ParameterError("r_unit, k_copy and t_wake_us must be positive")
    if not corner or any(c.isspace() for c in str(corner)):
        raise ParameterError(f"corner {corner!r} is not one word")
    lines = ["# Nooktrim IDAC model parameters", f"# {source}", f"corner {corner}", f"sample {sample}"]
    lines += [f"{name} {value!r}" for name, value in numbers.items()]
    return "\n".join([*lines, "end", ""])


def write(path, *args, **kwargs):
    path = Path(path)
    path.write_text(text(*args, **kwargs))
    return path


def read(path):
    """{name: value} of a parameter file, in the order and form that the model reads."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip() and not line.lstrip().startswith("#")]
    values = {}
    for index, name in enumerate(NAMES):
        if index >= len(lines):
            raise ParameterError(f"{path}: the file ends before {name}")
        words = lines[index]
        if len(words) != 2 or words[0] != name:
            raise ParameterError(f"{path}: line {' '.join(words)!r} where {name} was expected")
        if name in ("corner", "sample"):
            values[name] = words[1]
            continue
        try:
            values[name] = float(words[1])
        except ValueError:
            raise ParameterError(f"{path}: {name} {words[1]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{path}: {name} {words[1]!r} is not a finite number")
    if not values["t_wake_us"] > 0:
        raise ParameterError(f"{path}: t_wake_us {values['t_wake_us']!r} is not positive")
    if lines[len(NAMES):] != [["end"]]:
        raise ParameterError(f"{path}: the file does not close with 'end' after e{SEGMENTS - 1}")
    return values


def iref(values, vref, trim_code, temp):
    """Reference current in A, as the model composes it."""
    delta = temp - TEMP_REF
    factor = 1 + values["a1"] * delta + values["a2"] * delta ** 2
    return vref / (values["r_unit"] * design.resistor_units(trim_code) * factor) * values["k_copy"]


def segment_currents(values, vref, trim_code, temp):
    """Each segment's current in A, as the model composes it."""
    unit = iref(values, vref, trim_code, temp) / REFERENCE_UNITS
    return [n * unit * (1 + values[f"e{k}"]) for k, n in enumerate(SEGMENT_UNITS)]
