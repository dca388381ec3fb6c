"""Segment errors of the drawn placement under threshold gradients."""

import importlib.util

from . import ngspice, parameters

# Unit sources run near 0.25 V of overdrive, so gm/Id is near 2 / 0.25 V.
GM_OVER_ID = 8.0
GRADIENT_MV = 1.0
GRADIENTS = ("linear", "quadratic")
PLACEMENTS = ("drawn", "rows")


def _table():
    spec = importlib.util.spec_from_file_location("segment_table", ngspice.ROOT / "layout" / "segment_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TABLE = _table()
CENTRE = ((TABLE.COLUMNS - 1) / 2, (TABLE.ROWS - 1) / 2)


def describe(gradient):
    if gradient == "linear":
        return f"linear threshold gradient of {GRADIENT_MV:g} mV corner to corner along the diagonal"
    return f"quadratic threshold gradient of {GRADIENT_MV:g} mV from the centre to a corner"


def threshold_mv(gradient, place):
    """Threshold shift of the unit at place (column, row) in mV."""
    x, y = place[0] - CENTRE[0], place[1] - CENTRE[1]
    half_x, half_y = CENTRE
    if gradient == "linear":
        return GRADIENT_MV * (x / half_x + y / half_y) / 4
    if gradient == "quadratic":
        return GRADIENT_MV * (x * x + y * y) / (half_x * half_x + half_y * half_y)
    raise ValueError(f"unknown gradient {gradient!r}")


def row_places():
    """A plain placement for comparison: each group in turn fills the array row by row."""
    groups = [*(f"seg{k}" for k in range(15)), "ref", "seg15", "seg16", "seg17", "seg18"]
    units = {f"seg{k}": n for k, n in enumerate(parameters.SEGMENT_UNITS)} | {"ref": parameters.REFERENCE_UNITS}
    order = [(column, row) for row in range(TABLE.ROWS) for column in range(TABLE.COLUMNS)]
    table, start = {}, 0
    for group in groups:
        table[group] = order[start:start + units[group]]
        start += units[group]
    return table


def segment_errors(gradient, placement):
    """e_k of the 19 segments: each segment's mean unit current over the reference group's, less one."""
    table = TABLE.places() if placement == "drawn" else row_places()

    def mean_current(group):
        places = table[group]
        return sum(1 - GM_OVER_ID * threshold_mv(gradient, place) * 1e-3 for place in places) / len(places)

    reference = mean_current("ref")
    return [mean_current(f"seg{k}") / reference - 1 for k in range(parameters.SEGMENTS)]
