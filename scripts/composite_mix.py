#!/usr/bin/env python3
"""Composite resistor mix"""

# Kit model coefficients (libs.tech/combined, models_resistors.spice)
HIGH_SHEET = {"low": 277.0, "typical": 325.0, "high": 370.0}
XHIGH_SHEET = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
HEAD_FACTOR = {"low": 0.875, "typical": 1.0, "high": 1.125}
HIGH_BODY_TC = (0.514e-3, 1.22e-6, 30.0)
HIGH_HEAD_TC = (0.0, 0.0, 30.0)
XHIGH_HEAD_TC = (-4.3e-4, -1.3e-5, 25.0)
TEMPS = [t / 2.0 for t in range(-80, 251)]
UNIT_OHMS = 31250.0 / 19.5
PIECE_COUNTS = (1, 2, 3, 4)

# Sections that the kit's Magic generator draws clean
# res_xhigh_po w 5.73 fails Magic's P+ poly.1a below l 0.6, although the generator accepts l 0.5.
HIGH_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
HIGH_MIN_LENGTH = 0.5
XHIGH_WIDTH = 5.73
XHIGH_MIN_LENGTH = 0.6


def xhigh_body_tc(sheet):
    return (-1.47e-3 - 5e-7 * sheet, 2.7e-6, 25.0)


def scale(tc, temp):
    tc1, tc2, tnom = tc
    return 1.0 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


def sections(high_w, high_l, xhigh_w, xhigh_l, corner="typical", pieces=1):
    """Return (ohms at tnom, tc) for each kind of piece in one unit."""
    high_weff = high_w - 0.001
    xhigh_weff = xhigh_w - 0.056 - 0.0672 * max(0.69 - xhigh_w, 0.0)
    head = HEAD_FACTOR[corner]
    return [
        (pieces * HIGH_SHEET[corner] * (high_l + 0.247) / high_weff, HIGH_BODY_TC),
        (pieces * 345.8312 * head / (high_weff + 0.1558), HIGH_HEAD_TC),
        (XHIGH_SHEET[corner] * (xhigh_l - 0.0592) / xhigh_weff,
         xhigh_body_tc(XHIGH_SHEET[corner])),
        (2 * 188.2 * head / (xhigh_weff + 1.41), XHIGH_HEAD_TC),
    ]


def resistance(parts, temp, keep_xhigh_body_tc=True):
    total = 0.0
    for index, (ohms, tc) in enumerate(parts):
        if index == 2 and not keep_xhigh_body_tc:
            tc = (0.0, 0.0, tc[2])
        total += ohms * scale(tc, temp)
    return total


def box_ppm(parts, keep_xhigh_body_tc=True):
    values = [resistance(parts, t, keep_xhigh_body_tc) for t in TEMPS]
    nominal = resistance(parts, 27.0, keep_xhigh_body_tc)
    return (max(values) - min(values)) / nominal / 165.0 * 1e6


def high_length_for(high_w, xhigh_w, xhigh_l, pieces):
    """Solve the res_high_po length that makes the unit UNIT_OHMS at 27 C."""
    low, high = 0.0, 200.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        parts = sections(high_w, middle, xhigh_w, xhigh_l, pieces=pieces)
        low, high = (middle, high) if resistance(parts, 27.0) < UNIT_OHMS else (low, middle)
    return 0.5 * (low + high)


def best_lengths(high_w, xhigh_w, pieces):
    """Sweep the res_xhigh_po length on a 0.01 um grid for the least kit box drift."""
    best = None
    for step in range(2000):
        xhigh_l = round(XHIGH_MIN_LENGTH + step * 0.01, 2)
        high_l = round(high_length_for(high_w, xhigh_w, xhigh_l, pieces), 2)
        if high_l < HIGH_MIN_LENGTH:
            break
        ppm = box_ppm(sections(high_w, high_l, xhigh_w, xhigh_l, pieces=pieces))
        if best is None or ppm < best[0]:
            best = (ppm, high_l, xhigh_l)
    return best


def report(pieces, high_w, high_l, xhigh_w, xhigh_l):
    parts = sections(high_w, high_l, xhigh_w, xhigh_l, pieces=pieces)
    unit = resistance(parts, 27.0)
    names = ["high_po body", "high_po head", "xhigh_po body", "xhigh_po heads"]
    print(f"unit: {pieces} x res_high_po w={high_w} l={high_l:.2f}, "
          f"res_xhigh_po w={xhigh_w} l={xhigh_l:.2f}, {unit:.1f} Ohm at 27 C")
    for name, (ohms, tc) in zip(names, parts):
        print(f"  {name:15s} {ohms:8.1f} Ohm  share {ohms / unit * 100:5.1f} %  "
              f"tc1 {tc[0] * 1e3:+.3f}e-3  tc2 {tc[1] * 1e6:+.2f}e-6")
    for corner in ["low", "typical", "high"]:
        parts = sections(high_w, high_l, xhigh_w, xhigh_l, corner, pieces)
        r27 = resistance(parts, 27.0)
        kit = box_ppm(parts)
        sim = box_ppm(parts, keep_xhigh_body_tc=False)
        cold = resistance(parts, -40.0) / r27 - 1
        hot = resistance(parts, 125.0) / r27 - 1
        sim_hot = resistance(parts, 125.0, False) / resistance(parts, 27.0, False) - 1
        sim_cold = resistance(parts, -40.0, False) / resistance(parts, 27.0, False) - 1
        print(f"  res {corner:7s}: {r27:7.1f} Ohm, kit box {kit:5.0f} ppm/C "
              f"(-40 C {cold * 100:+.2f} %, 125 C {hot * 100:+.2f} %), "
              f"ngspice box {sim:5.0f} ppm/C "
              f"(-40 C {sim_cold * 100:+.2f} %, 125 C {sim_hot * 100:+.2f} %)")


if __name__ == "__main__":
    print(f"least kit box drift for each res_high_po section, res_xhigh_po w={XHIGH_WIDTH} "
          f"l>={XHIGH_MIN_LENGTH}, res_high_po l>={HIGH_MIN_LENGTH}")
    candidates = []
    for pieces in PIECE_COUNTS:
        for high_w in HIGH_WIDTHS:
            best = best_lengths(high_w, XHIGH_WIDTH, pieces)
            if best is None:
                continue
            ppm, high_l, xhigh_l = best
            parts = sections(high_w, high_l, XHIGH_WIDTH, xhigh_l, pieces=pieces)
            print(f"  {pieces} x w={high_w} l={high_l:.2f}, xhigh l={xhigh_l:.2f}: "
                  f"kit {ppm:4.0f} ppm/C, ngspice {box_ppm(parts, False):4.0f} ppm/C")
            candidates.append((ppm, pieces, high_w, high_l, xhigh_l))

    ppm, pieces, high_w, high_l, xhigh_l = min(candidates)
    print(f"chosen: {pieces} res_high_po pieces of w={high_w}, the least kit box drift")
    report(pieces, high_w, high_l, XHIGH_WIDTH, xhigh_l)
