"""Design constants."""

# Code and segments
BITS = 8
CODES = 1 << BITS
UNARY_SEGMENTS = 15
FULL_SCALE_UA = 255.0

# Composite resistor, in composite units
FIXED_UNITS = 16
TRIM_WEIGHTS = (0.25, 0.5, 1.0, 2.0, 4.0)
TRIM_BITS = len(TRIM_WEIGHTS)
TRIM_CODES = 1 << TRIM_BITS
TRIM_MEASURE_CODE = 17
TRIM_MEASURE_VDD = 1.8
TRIM_MEASURE_TEMP = 27.0


def resistor_units(trim_code):
    """Resistance in composite units: the fixed part plus every segment whose switch is open."""
    if not 0 <= trim_code < TRIM_CODES or int(trim_code) != trim_code:
        raise ValueError(f"trim code {trim_code!r} is not a whole number from 0 to {TRIM_CODES - 1}")
    shorted = [(int(trim_code) >> bit) & 1 for bit in range(TRIM_BITS)]
    return FIXED_UNITS + sum(weight for weight, on in zip(TRIM_WEIGHTS, shorted) if not on)


def segment_bits(code):
    """The 19 segment controls for an input code: 15 thermometer bits, then bin3 to bin0."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
    code = int(code)
    upper, lower = code >> 4, code & 15
    return [int(upper > k) for k in range(UNARY_SEGMENTS)] + [(lower >> bit) & 1 for bit in (3, 2, 1, 0)]
