"""Segment table of the drawn core"""

import math

COLUMNS = 17
ROWS = 16
CENTRE_COLUMN = COLUMNS // 2

# Unary groups by row pair (rows k and 15 - k), even columns first, then odd columns
# The thermometer order comes from a pairwise swap search over these sixteen slots, which held the
# running sum of each group's mean squared distance from the centre, less the average, to a peak of
# 0.23 of the spread between slots, so that a bowl-shaped gradient bends the staircase little.
ROW_PAIRS = [
    ("ref", "seg1"),
    ("seg6", "seg4"),
    ("seg8", "seg9"),
    ("seg14", "seg12"),
    ("seg3", "seg0"),
    ("seg10", "seg2"),
    ("seg11", "seg5"),
    ("seg13", "seg7"),
]

# Binary groups in the centre column, filled from the centre row pair outwards
BINARY = [("seg18", 1), ("seg17", 2), ("seg16", 4), ("seg15", 8)]

SEGMENTS = 19
SPARE = "spare"

# Switch: one lvt finger of the least size a unit, so every on switch runs at one current density
# A 1-unit segment sharing the 2-unit size sat 0.12 V below the others at ff, 125 C, where the narrow
# device runs near its threshold, more than the node window could spare.
SWITCH_L = 0.35
SWITCH_W_PER_UNIT = 0.42
SWITCH_W_LEAST = 0.42
FINGER_W = 0.42


def row_pair_columns(parity):
    """Columns of one unary group in its lower row, the partners mirroring through the centre."""
    return [c for c in range(COLUMNS) if c != CENTRE_COLUMN and c % 2 == parity]


def places():
    """Every group's places (column, row); unassigned array places are dummies."""
    table = {}

    # Fill the unary groups pair by pair
    for k, groups in enumerate(ROW_PAIRS):
        for parity, group in enumerate(groups):
            units = table.setdefault(group, [])
            for c in row_pair_columns(parity):
                units.append((c, k))
                units.append((COLUMNS - 1 - c, ROWS - 1 - k))

    # Fill the centre column pair by pair from the middle outwards
    # An odd group leaves the upper place of its last pair to the spare dummy.
    pairs = [((CENTRE_COLUMN, k), (CENTRE_COLUMN, ROWS - 1 - k)) for k in reversed(range(ROWS // 2))]
    table[SPARE] = []
    for group, units in BINARY:
        taken = pairs[:(units + 1) // 2]
        pairs = pairs[len(taken):]
        table[group] = [place for pair in taken for place in pair][:units]
        if units % 2:
            table[SPARE].append(taken[-1][1])
    table[SPARE] += [place for pair in pairs for place in pair]
    return table


def segment_units():
    """Unit count of each of the 19 segments, in segment order."""
    table = places()
    return [len(table.get(f"seg{index}", [])) for index in range(SEGMENTS)]


def switch_fingers(units):
    """Finger count and finger width of a segment's switch."""
    width = max(SWITCH_W_LEAST, SWITCH_W_PER_UNIT * units)
    count = math.ceil(width / FINGER_W - 1e-9)
    return count, round(width / count, 3)
