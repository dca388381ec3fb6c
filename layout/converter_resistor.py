"""Converter composite resistor"""

import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from dac_core import LI, MCON, MET1, MET2, MET3, MET4, TAP, VIA1, VIA2, VIA3, Drawing  # noqa: E402

NETLIST = ROOT / "cells" / "vi_converter.spice"
DEVICES = ROOT / "build" / "layout" / "devices"
OUTPUT = ROOT / "build" / "layout" / "converter_resistor.gds"
CELL = "converter_resistor"

# Unit grid, top row first, each row centred on the middle column
# Every trim segment is centred on the middle unit, which seg2 takes, and the fixed part fills both
# sides, so that a gradient in either direction moves the fixed part and each trim segment alike.
ARRANGEMENT = [
    "fixed1 fixed2 fixed3 seg0a seg4b seg0b fixed16 fixed15 fixed14",
    "fixed5 fixed4 seg4d seg3a seg1a seg2 seg1b seg3b seg4a fixed13 fixed12",
    "fixed6 fixed7 fixed8 seg0c seg4c seg0d fixed9 fixed10 fixed11",
]

# Section pitches, the res_xhigh_po pitch twice the res_high_po pitch so that each unit's two
# res_high_po sections sit straight under its res_xhigh_po section
HIGH_PITCH = 3.94
XHIGH_PITCH = 2 * HIGH_PITCH
SECTION_DROP = 7.485

# Generated section features from the section's centre: pad half width, inner and outer edge, ring
# centre lines, p-implant half height
HIGH_PAD = (0.655, 0.82, 2.925)
XHIGH_PAD = (2.845, 0.275, 2.32)
HIGH_RING = (1.27, 3.52)
XHIGH_RING = (3.43, 2.945)
HIGH_IMPLANT = 3.73
XHIGH_IMPLANT = 3.155

# Chain wiring: met2 stubs up from the pads, met3 tracks in the channel above each row, met4 risers
STUB = 2.0
TRACK = 0.8
TRACK_PITCH = 1.2
TRACK_GAP = 0.6
CHANNEL_MARGIN = 0.4
RISER = 1.2
SWITCH_RISER = 2.0
RISER_GAP = 0.5
REACH = 60.0
STRAP = 0.4

# Switch row, in 7.5 um fingers, with a met3 bus above and below
FINGER_WIDTH = 7.5
SWITCH_GAP = 1.3
SPINE_OFFSET = 0.5
BUS = 1.0
BUS_GAP = 0.35
PIN_HEIGHT = 1.5
GATE_LINE = 0.3

# Sheet and cut resistances for the wiring estimate, ohms
SHEET_OHMS = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047}
CUT_OHMS = {VIA1: 4.5, VIA2: 3.41, VIA3: 3.41}
CUT = {VIA1: (0.15, 0.32), VIA2: (0.2, 0.4), VIA3: (0.2, 0.4)}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class GridDrawing(Drawing):
    """Drawing with every edge on the manufacturing grid."""

    def box(self, spec, x1, y1, x2, y2, cell=None):
        super().box(spec, snap(x1), snap(y1), snap(x2), snap(y2), cell)


def read_netlist():
    """Composite units and trim switches as the converter's schematic connects them, each unit from its first
    res_high_po section's top end to its res_xhigh_po section's bottom end."""
    tops, bottoms, switches = {}, {}, {}
    for line in NETLIST.read_text().splitlines():
        top = re.match(r"x(\S+)_high1 (\S+) \S+ \S+ sky130_fd_pr__res_high_po ", line)
        if top:
            tops[top[1]] = top[2]
        bottom = re.match(r"x(\S+)_xhigh \S+ (\S+) \S+ sky130_fd_pr__res_xhigh_po ", line)
        if bottom:
            bottoms[bottom[1]] = bottom[2]
        switch = re.match(r"xswitch(\d) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 w=(\S+)", line)
        if switch:
            bit = int(switch[1])
            switches[bit] = {"drain": switch[2], "gate": switch[3], "source": switch[4], "width": float(switch[6])}
    if sorted(tops) != sorted(bottoms):
        sys.exit(f"{CELL}: {NETLIST.name} has units with a first section and no last one, or the other way")
    return {unit: (tops[unit], bottoms[unit]) for unit in tops}, switches


class Resistor:
    def __init__(self):
        self.drawing = GridDrawing()
        self.drawing.top.name = CELL
        self.units, self.switches = read_netlist()
        self.places = {}
        for row, text in enumerate(ARRANGEMENT):
            names = text.split()
            for offset, name in enumerate(names):
                self.places[row, offset - len(names) // 2] = name
        if sorted(self.places.values()) != sorted(self.units):
            sys.exit(f"{CELL}: the arrangement holds {len(self.places)} units, {NETLIST.name} {len(self.units)}")
        self.rows = len(ARRANGEMENT)
        self.lengths = {}
        self.ohms = {}

    @staticmethod
    def x(column):
        return column * XHIGH_PITCH

    def columns(self, row):
        return sorted(c for r, c in self.places if r == row)

    def channel(self, row):
        """Routing level of the channel above a row, counted from the bottom channel."""
        return self.rows - 1 - row

    def tally(self, net, part, length, ohms):
        key = net, part
        self.lengths[key] = self.lengths.get(key, 0.0) + length
        self.ohms[key] = self.ohms.get(key, 0.0) + ohms

    def wire(self, net, spec, x1, y1, x2, y2, width, part="link"):
        self.drawing.wire(net, spec, x1, y1, x2, y2, width)
        length = abs(x2 - x1) + abs(y2 - y1)
        self.tally(net, part, length, SHEET_OHMS[spec] * length / width)

    def vias(self, spec, net, x, y, columns, rows, part="link"):
        size, pitch = CUT[spec]
        x, y = snap(x), snap(y)
        for i in range(columns):
            for j in range(rows):
                self.drawing.square(spec, x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch, size)
        self.tally(net, part, 0.0, CUT_OHMS[spec] / (columns * rows))

    @staticmethod
    def fit(span, spec, margin):
        size, pitch = CUT[spec]
        return max(1, int((span - 2 * margin - size) / pitch + 1e-6) + 1)

    def ring_tie(self, x, y):
        x, y = snap(x), snap(y)
        self.drawing.square(LI, x, y, STRAP)
        self.drawing.square(MCON, x, y, 0.17)

    def draw(self):
        self.plan_stubs()
        self.plan_switches()
        self.plan_risers()
        self.plan_tracks()
        self.place_rows()
        self.draw_units()
        self.draw_dummies()
        self.draw_ring_straps()
        self.draw_tracks()
        self.draw_switches()
        self.draw_risers()
        self.draw_pins()

        # Move the origin to the lower left corner
        corner = self.drawing.top.dbbox().p1
        self.drawing.top.transform(db.DTrans(-corner.x, -corner.y))
        return self.drawing

    def plan_stubs(self):
        """Every stub as net, channel and x: r0 and r1 of each unit, vss from each row's end dummies."""
        self.stubs = []
        for (row, column), name in self.places.items():
            r0, r1 = self.units[name]
            x = self.x(column)
            self.stubs.append((r0, self.channel(row), x - HIGH_PITCH / 2))
            self.stubs.append((r1, self.channel(row), x + HIGH_PITCH / 2))
        for row in range(self.rows):
            columns = self.columns(row)
            for side, end in ((-1, columns[0]), (1, columns[-1])):
                self.stubs.append(("vss", self.channel(row), self.x(end + side) + side * HIGH_PITCH / 2))
        vres = [(row, name) for (row, _), name in self.places.items() if self.units[name][0] == "vres"]
        if vres[0][0] != 0:
            sys.exit(f"{CELL}: {vres[0][1]} takes vres and must sit in the top row")

    def plan_switches(self):
        """Switch row from the generated cells: centres, strips, gate pads and the net on each bus."""
        d = self.drawing
        self.switch_row = []
        upper = lower = None
        for bit in sorted(self.switches, reverse=True):
            switch = self.switches[bit]
            name = f"trim_switch{bit}"
            cell = d.device(name)
            strips, top_pads, bottom_pads = [], [], []
            for shape in cell.shapes(d.layer(MET1)).each():
                box = shape.dbbox()
                if box.height() > FINGER_WIDTH / 2:
                    strips.append(box.center().x)
                elif box.center().y > 0:
                    top_pads.append(box)
                else:
                    bottom_pads.append(box)
            strips.sort()
            fingers = len(strips) - 1
            if abs(fingers * FINGER_WIDTH - switch["width"]) > 1e-6:
                sys.exit(f"{CELL}: {name} has {fingers} fingers, xswitch{bit} needs W {switch['width']}")

            # Keep the net shared with the previous switch on the same bus
            if upper is None or switch["drain"] == upper:
                up, down = switch["drain"], switch["source"]
            elif switch["drain"] == lower:
                up, down = switch["source"], switch["drain"]
            else:
                sys.exit(f"{CELL}: xswitch{bit} shares no net with its neighbour")
            upper, lower = up, down
            self.switch_row.append({
                "name": name, "gate": switch["gate"], "up": up, "down": down, "strips": strips,
                "top_pads": top_pads, "bottom_pads": bottom_pads, "ring": cell.dbbox_per_layer(d.layer(TAP)),
            })

        # Centre the row on the array
        rings = [switch["ring"] for switch in self.switch_row]
        x = -(sum(ring.width() for ring in rings) + SWITCH_GAP * (len(rings) - 1)) / 2
        for switch, ring in zip(self.switch_row, rings):
            switch["x"] = snap(x - ring.left)
            x += ring.width() + SWITCH_GAP

        # Bus segments over their strips, each free to grow halfway towards its neighbours
        self.segments = {"lower": [], "upper": []}
        for switch in self.switch_row:
            for bus, net, parity in (("upper", switch["up"], 0), ("lower", switch["down"], 1)):
                strips = [switch["x"] + x for i, x in enumerate(switch["strips"]) if i % 2 == parity]
                segments = self.segments[bus]
                if segments and segments[-1]["net"] == net:
                    segments[-1]["high"] = max(strips) + 0.2
                else:
                    segments.append({"net": net, "low": min(strips) - 0.2, "high": max(strips) + 0.2})
        last = self.switch_row[-1]
        vss = self.segments["lower"][-1]
        if vss["net"] != "vss":
            sys.exit(f"{CELL}: the last switch of the row must reach vss")
        self.vss_pin = last["x"] + last["ring"].right + 1.0 + STUB / 2
        vss["high"] = self.vss_pin + STUB / 2
        for segments in self.segments.values():
            for i, segment in enumerate(segments):
                before = segments[i - 1]["high"] if i > 0 else -2 * REACH
                after = segments[i + 1]["low"] if i + 1 < len(segments) else 2 * REACH
                segment["min"] = (before + segment["low"]) / 2 + 0.3
                segment["max"] = (segment["high"] + after) / 2 - 0.3

    def plan_risers(self):
        """A met4 riser for each net that spans channels or reaches a switch bus, where it adds least track."""
        self.levels = {}
        for net, level, x in self.stubs:
            self.levels.setdefault(net, {}).setdefault(level, []).append(x)
        bounds = {}
        for bus, segments in self.segments.items():
            for segment in segments:
                level = self.rows + (bus == "upper")
                self.levels.setdefault(segment["net"], {})[level] = [segment["low"], segment["high"]]
                bounds[segment["net"]] = (segment["min"], segment["max"])
        self.risers = {}
        order = sorted(self.levels, key=lambda net: (net not in bounds, -len(self.levels[net]), net))
        for net in order:
            levels = self.levels[net]
            if net == "vres" or len(levels) < 2:
                continue
            width = SWITCH_RISER if net in bounds else RISER
            low, high = min(levels), max(levels)
            xs = sorted(x for spots in levels.values() for x in spots)
            least, most = bounds.get(net, (-REACH, REACH))
            least, most = least + width / 2, most - width / 2

            # Between units in the array, anywhere over the switch row
            if net in bounds:
                candidates = [least + 0.25 * i for i in range(int((most - least) / 0.25) + 1)]
            else:
                gaps = [(c + 0.5) * XHIGH_PITCH for c in range(-8, 8)]
                candidates = [x for x in gaps if least <= x <= most]
            candidates.sort(key=lambda x: abs(x - xs[len(xs) // 2]))
            for x in candidates:
                if all(high < other[1] or low > other[2] or abs(x - other[0]) >= (width + other[3]) / 2 + RISER_GAP
                       for other in self.risers.values()):
                    self.risers[net] = (snap(x), low, high, width)
                    break
            else:
                sys.exit(f"{CELL}: no room for the riser of {net}")

    def plan_tracks(self):
        """Left-edge packing of each channel's net spans into met3 tracks."""
        self.track = {}
        self.span = {}
        self.track_count = {}
        for level in range(self.rows):
            spans = []
            for net, levels in self.levels.items():
                if level not in levels or net == "vres":
                    continue
                low, high = min(levels[level]) - STUB / 2, max(levels[level]) + STUB / 2
                if net in self.risers:
                    x, _, _, width = self.risers[net]
                    low, high = min(low, x - width / 2), max(high, x + width / 2)
                spans.append((low, high, net))
            ends = []
            for low, high, net in sorted(spans):
                free = [i for i, end in enumerate(ends) if end + TRACK_GAP <= low]
                index = free[0] if free else len(ends)
                ends[index:index + 1] = [high]
                self.track[net, level] = index
                self.span[net, level] = (low, high)
            self.track_count[level] = len(ends)

    def place_rows(self):
        """Rows bottom up; the channels between rows share one height so that the rows stay evenly spaced."""
        inner = max(self.track_count[level] for level in range(self.rows - 1))
        self.xhigh_y, self.high_y, self.track_y = {}, {}, {}
        y = 0.0
        for row in range(self.rows - 1, -1, -1):
            level = self.channel(row)
            self.xhigh_y[row] = y
            self.high_y[row] = y - SECTION_DROP
            base = y + XHIGH_IMPLANT + CHANNEL_MARGIN + TRACK / 2
            for (net, track_level), index in self.track.items():
                if track_level == level:
                    self.track_y[net, level] = base + index * TRACK_PITCH
            count = self.track_count[level] if row == 0 else inner
            top = base + (count - 1) * TRACK_PITCH + TRACK / 2 + CHANNEL_MARGIN
            y = top + HIGH_IMPLANT + SECTION_DROP

        # Switch row and its buses over the top channel
        ring = self.switch_row[0]["ring"]
        self.lower_y = top + BUS_GAP + BUS / 2
        self.switch_y = self.lower_y + BUS / 2 + BUS_GAP - ring.bottom
        self.upper_y = self.switch_y + ring.top + BUS_GAP + BUS / 2
        self.top_y = self.upper_y + BUS / 2 + PIN_HEIGHT

    def landing(self, net, level):
        """Height and width of a net's track or bus at a level."""
        if level == self.rows:
            return self.lower_y, BUS
        if level == self.rows + 1:
            return self.upper_y, BUS
        return self.track_y[net, level], TRACK

    def stub(self, net, level, x, pad_y, columns):
        """Met2 from a via1 array on a pad up to the net's track, or to the top edge for vres."""
        pad_y = snap(pad_y)
        self.vias(VIA1, net, x, pad_y, columns, 5)
        bottom = pad_y - 0.815
        if net == "vres":
            self.wire(net, MET2, x, bottom + STUB / 2, x, self.top_y - STUB / 2, STUB, "pin")
            return
        y = self.track_y[net, level]
        self.wire(net, MET2, x, bottom + STUB / 2, x, y + TRACK / 2 - STUB / 2, STUB)
        self.vias(VIA2, net, x, y, self.fit(STUB, VIA2, 0.085), self.fit(TRACK, VIA2, 0.065))

    def draw_units(self):
        d = self.drawing
        half, inner, outer = HIGH_PAD
        for (row, column), name in sorted(self.places.items()):
            x = self.x(column)
            yx, yh = self.xhigh_y[row], self.high_y[row]
            first, second = x - HIGH_PITCH / 2, x + HIGH_PITCH / 2
            r0, r1 = self.units[name]
            d.place("chain_xhigh", x, yx)
            d.place("chain_high", first, yh)
            d.place("chain_high", second, yh)

            # Join the res_high_po bottom ends (a)
            d.box(MET1, first - half, yh - outer, second + half, yh - outer + 1.2)
            d.label(MET1, f"{name}_a", x, yh - outer + 0.6)

            # Join the second res_high_po top end to the res_xhigh_po bottom end (b)
            d.box(MET1, second - half, yh + (inner + outer) / 2, second + half, yx - XHIGH_PAD[2] + 0.4)
            d.label(MET1, f"{name}_b", second, (yh + outer + yx - XHIGH_PAD[2]) / 2)

            # Take r0 and r1 up to their tracks
            self.stub(r0, self.channel(row), first, yh + (inner + outer) / 2, 3)
            self.stub(r1, self.channel(row), second, yx + (XHIGH_PAD[1] + XHIGH_PAD[2]) / 2, 4)

            # Tie the res_high_po ring to the res_xhigh_po ring above
            d.box(LI, first - STRAP / 2, yh + HIGH_RING[1], first + STRAP / 2, yx - XHIGH_RING[1])

    def draw_dummies(self):
        d = self.drawing
        for row in range(self.rows):
            columns = self.columns(row)
            yx, yh = self.xhigh_y[row], self.high_y[row]
            for side, end in ((-1, columns[0]), (1, columns[-1])):
                xx = self.x(end + side)
                xh = self.x(end) + side * 1.5 * HIGH_PITCH
                d.place("chain_xhigh", xx, yx)
                d.place("chain_high", xh, yh)

                # Tie every pad of both dummies to its ring
                for sign in (1, -1):
                    for xc, y, pad, ring in ((xx, yx, XHIGH_PAD, XHIGH_RING), (xh, yh, HIGH_PAD, HIGH_RING)):
                        y += sign * (pad[1] + pad[2]) / 2
                        tie = xc + side * ring[0]
                        d.box(MET1, xc + side * (pad[0] - 0.3), y - 0.15, tie + side * 0.145, y + 0.15)
                        self.ring_tie(tie, y)

                # Take the outer res_xhigh_po pad to the channel's vss track
                pad = yx + (XHIGH_PAD[1] + XHIGH_PAD[2]) / 2
                self.stub("vss", self.channel(row), xx + side * HIGH_PITCH / 2, pad, 4)

    def draw_ring_straps(self):
        d = self.drawing
        for row in range(self.rows):
            columns = self.columns(row)
            yx, yh = self.xhigh_y[row], self.high_y[row]

            # Join neighbouring rings along each row on local interconnect
            highs = [self.x(columns[0]) - 1.5 * HIGH_PITCH + i * HIGH_PITCH for i in range(2 * len(columns) + 2)]
            for left, right in zip(highs, highs[1:]):
                d.box(LI, left + HIGH_RING[0], yh - STRAP / 2, right - HIGH_RING[0], yh + STRAP / 2)
            xhighs = [self.x(c) for c in range(columns[0] - 1, columns[-1] + 2)]
            for left, right in zip(xhighs, xhighs[1:]):
                d.box(LI, left + XHIGH_RING[0], yx - STRAP / 2, right - XHIGH_RING[0], yx + STRAP / 2)

    def draw_tracks(self):
        for (net, level), (low, high) in self.span.items():
            y = self.track_y[net, level]
            self.wire(net, MET3, low + TRACK / 2, y, high - TRACK / 2, y, TRACK)
            self.drawing.label(MET3, net, (low + high) / 2, y)

    def draw_switches(self):
        d = self.drawing
        ys = self.switch_y
        for index, switch in enumerate(self.switch_row):
            xs, ring = switch["x"], switch["ring"]
            d.place(switch["name"], xs, ys)

            # Drop each strip to its bus, the even strips up and the odd ones down
            for i, strip in enumerate(switch["strips"]):
                x = xs + strip
                sign = 1 if i % 2 == 0 else -1
                net = switch["up"] if sign > 0 else switch["down"]
                bus = self.upper_y if sign > 0 else self.lower_y
                end = ys + sign * FINGER_WIDTH / 2
                inner = end - sign * 1.035
                d.box(MET1, x - 0.145, inner, x + 0.145, end)
                for k in range(3):
                    d.square(VIA1, x, end - sign * (0.235 + 0.32 * k), 0.15)
                d.box(MET2, x - 0.145, inner, x + 0.145, bus + sign * 0.385)
                for k in (-0.2, 0.2):
                    d.square(VIA2, x, bus + k, 0.2)
                self.tally(net, "switch", abs(bus - inner), 0.0)

            # Join the gate pads on both sides and take them round the ring's left side
            spine = xs + ring.left - SPINE_OFFSET
            for pads in (switch["top_pads"], switch["bottom_pads"]):
                low = min(pad.bottom for pad in pads)
                high = max(pad.top for pad in pads)
                d.box(MET1, spine - GATE_LINE / 2, ys + low, xs + max(pad.right for pad in pads), ys + high)
            top = ys + max(pad.top for pad in switch["top_pads"])
            bottom = ys + min(pad.bottom for pad in switch["bottom_pads"])
            d.box(MET1, spine - GATE_LINE / 2, bottom, spine + GATE_LINE / 2, top + 0.5)
            d.via1(spine, top + 0.35)
            self.wire(switch["gate"], MET2, spine, top + 0.35, spine, self.top_y - GATE_LINE / 2, GATE_LINE, "pin")
            switch["pin"] = spine

            # Tie the ring to the next switch's ring
            if index + 1 < len(self.switch_row):
                following = self.switch_row[index + 1]
                left = following["x"] + following["ring"].left + 0.085
                d.box(LI, xs + ring.right - 0.085, ys - STRAP / 2, left, ys + STRAP / 2)

        # Tie the last ring to the vss bus
        last = self.switch_row[-1]
        x = snap(last["x"] + last["ring"].right - 0.085)
        y = snap(ys - FINGER_WIDTH / 4)
        self.ring_tie(x, y)
        d.via1(x, y)
        d.box(MET2, x - 0.16, self.lower_y - 0.2, x + 0.16, y)
        d.square(VIA2, x, self.lower_y, 0.2)

        # Buses, stretched to their risers
        for bus, segments in self.segments.items():
            y = self.upper_y if bus == "upper" else self.lower_y
            for segment in segments:
                low, high = segment["low"], segment["high"]
                if segment["net"] in self.risers:
                    x, _, _, width = self.risers[segment["net"]]
                    low, high = min(low, x - width / 2), max(high, x + width / 2)
                self.wire(segment["net"], MET3, low + BUS / 2, y, high - BUS / 2, y, BUS, "switch")

    def draw_risers(self):
        for net, (x, low, high, width) in self.risers.items():
            levels = sorted(self.levels[net])
            channels = [level for level in levels if level < self.rows]

            # Count the run between channels as chain wiring, the rest as the switch's
            joints = []
            for level in levels:
                y, span = self.landing(net, level)
                self.vias(VIA3, net, x, y, self.fit(width, VIA3, 0.09), self.fit(span, VIA3, 0.09))
                joints.append((y, span))
            bottom = joints[0][0] - joints[0][1] / 2
            top = joints[-1][0] + joints[-1][1] / 2
            middle = self.landing(net, channels[-1])[0] if channels else bottom
            self.drawing.box(MET4, x - width / 2, bottom, x + width / 2, top)
            self.tally(net, "link", middle - bottom, SHEET_OHMS[MET4] * (middle - bottom) / width)
            self.tally(net, "switch", top - middle, SHEET_OHMS[MET4] * (top - middle) / width)

    def draw_pins(self):
        d = self.drawing
        x = self.vss_pin
        self.vias(VIA2, "vss", x, self.lower_y, self.fit(STUB, VIA2, 0.085), self.fit(BUS, VIA2, 0.065), "pin")
        self.wire("vss", MET2, x, self.lower_y - BUS / 2 + STUB / 2, x, self.top_y - STUB / 2, STUB, "pin")
        vres = [x for net, _, x in self.stubs if net == "vres"][0]
        for name, px in [("vres", vres), ("vss", x)] + [(s["gate"], s["pin"]) for s in self.switch_row]:
            d.label(MET2, name, px, self.top_y - 0.4)

    def report(self):
        # Print each array's centroid offset of the fixed part against the trim part
        row_pitch = self.xhigh_y[0] - self.xhigh_y[1]
        for array, pitch, offsets in (("res_high_po", HIGH_PITCH, (-0.5, 0.5)), ("res_xhigh_po", XHIGH_PITCH, (0.0,))):
            groups = {"fixed": [], "trim": []}
            for (row, column), name in self.places.items():
                group = "fixed" if name.startswith("fixed") else "trim"
                for offset in offsets:
                    groups[group].append((self.x(column) / pitch + offset, self.xhigh_y[row] / row_pitch))
            centre = {group: [sum(axis) / len(points) for axis in zip(*points)] for group, points in groups.items()}
            dx, dy = (centre["fixed"][axis] - centre["trim"][axis] for axis in (0, 1))
            count = sum(len(points) for points in groups.values())
            print(f"{CELL}: {array} array, {count} sections and {2 * self.rows} dummies, "
                  f"fixed part against trim centroid offset {dx:+.3f} {dy:+.3f} pitches")

        # Print the longest chain link, and the wiring in series with the chain between pairs of units
        ends = {}
        for net, _, _ in self.stubs:
            ends[net] = ends.get(net, 0) + 1
        links = {net: length for (net, part), length in self.lengths.items()
                 if part == "link" and net not in ("vss", "vres")}
        longest = max(links, key=links.get)
        print(f"{CELL}: longest chain link {longest}, {links[longest]:.1f} um to {ends[longest]} unit ends")
        pairs = [net for net in links if ends[net] == 2]
        series = sum(self.ohms[net, "link"] for net in pairs)
        print(f"{CELL}: {len(pairs)} links between two units, metal and vias about {series:.0f} ohm in all")


def main():
    if not (DEVICES / "chain_high.gds").exists():
        sys.exit(f"{CELL}: no device cells in {DEVICES.relative_to(ROOT)}; run layout/resistor_devices.tcl there")
    resistor = Resistor()
    drawing = resistor.draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    resistor.report()
    box = drawing.top.dbbox()
    print(f"{CELL}: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
