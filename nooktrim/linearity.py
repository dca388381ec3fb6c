"""Linearity against the endpoint line."""

import math


class LevelError(ValueError):
    """The levels can't give a linearity figure."""


def checked_levels(levels):
    values = []
    for index, level in enumerate(levels):
        try:
            value = float(level)
        except (TypeError, ValueError):
            raise LevelError(f"level {index} ({level!r}) is not a number") from None
        if not math.isfinite(value):
            raise LevelError(f"level {index} is not finite")
        values.append(value)
    if len(values) < 3:
        raise LevelError(f"{len(values)} levels are too few for a linearity figure")
    if values[-1] == values[0]:
        raise LevelError("the first and last levels are equal, so there is no LSB")
    return values


def endpoint_lsb(first, last, codes):
    """Size of one LSB from the levels of the first and last of a run of codes."""
    if codes < 1:
        raise LevelError("an LSB needs at least two codes")
    if not (math.isfinite(first) and math.isfinite(last)) or first == last:
        raise LevelError("the endpoint levels give no LSB")
    return (last - first) / codes


def inl(levels):
    """INL of each code in LSB, for levels of consecutive codes from 0."""
    values = checked_levels(levels)
    lsb = endpoint_lsb(values[0], values[-1], len(values) - 1)
    return [(value - values[0]) / lsb - code for code, value in enumerate(values)]


def dnl(levels):
    """DNL of each step in LSB: entry k is the step from code k to code k + 1."""
    values = checked_levels(levels)
    lsb = endpoint_lsb(values[0], values[-1], len(values) - 1)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(values, values[1:])]


def worst(errors):
    """(index, error) of the error with the largest magnitude; the first of equal ones."""
    errors = list(errors)
    if not errors:
        raise LevelError("there are no errors to pick from")
    index = max(range(len(errors)), key=lambda k: (abs(errors[k]), -k))
    return index, errors[index]


def code_errors(samples, low_code=0, high_code=None):
    """Error of each (code, level) sample in LSB from the line through the mean levels of two endpoint codes.

    Codes may repeat and come in any order, as in a transient sequence."""
    samples = [(int(code), float(level)) for code, level in samples]
    if high_code is None:
        high_code = max(code for code, _ in samples)
    if any(not math.isfinite(level) for _, level in samples):
        raise LevelError("a sampled level is not finite")

    def mean_level(code):
        found = [level for sampled, level in samples if sampled == code]
        if not found:
            raise LevelError(f"the samples hold no level of code {code}, which the endpoint line needs")
        return sum(found) / len(found)

    low, high = mean_level(low_code), mean_level(high_code)
    lsb = endpoint_lsb(low, high, high_code - low_code)
    return [(code, (level - low) / lsb - (code - low_code)) for code, level in samples]
