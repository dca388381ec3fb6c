"""Drawn DAC core"""

import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import segment_table as table  # noqa: E402

DEVICES = ROOT / "build" / "layout" / "devices"
OUTPUT = ROOT / "build" / "layout" / "dac_core.gds"

NWELL = (64, 20)
TAP = (65, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Unit cell pitch, devices 0.27 um apart so that their n-implant rings stay 0.38 um apart
# The source is turned a quarter turn, its 10 um gate length upright, which narrows each row.
PITCH_X = 10.69
PITCH_Y = 12.23
CASCODE_X = 5.345
CELL_LEFT = -3.73
CELL_RIGHT = 6.96
GRID_COLUMNS = table.COLUMNS + 2
GRID_ROWS = table.ROWS + 2

# Row tracks from the unit's centre line, gate lines and vdd on metal 2
# Segment tracks run on metal 4 and well apart, since coupling to the n-well, the vdd track and
# each other set most of a segment node's capacitance.
VBC_Y = 4.32
VBP_Y = 2.5
VDD_Y = -5.15
TRACK_Y = {"even": 1.0, "odd": -2.8, "centre": -0.9}

# Unit features
SOURCE_BOTTOM = -5.145
SOURCE_RING = -5.715
SOURCE_GATE_X = 2.64
CASCODE_LEFT = CASCODE_X - 0.645
CASCODE_RIGHT = CASCODE_X + 0.645
CASCODE_STRIP = 1.045

# Metal 3 vdd strap over each column, and the binary spines over the centre column
STRAP = (-3.2, -0.8)
CENTRE_SPINES = [0.4, 1.3, 3.0, 3.9]
SPINE_PITCH = 2.0
CHANNEL_PITCH = 2.0

# Bias risers over the dummy end columns, and their foot below the array
# The risers stay inside the array so that no gate line passes under a segment spine.
RISER_X = 1.0
RISER_FOOT = -6.6

# Metal 3 vdd shield bands across each row, from the unit's centre line
SHIELD_BANDS = [(2.0, 4.9)]
SHIELD_SPACE = 0.4

# Metal 2 vdd plate under the tracks in each live unit, joined to the row's vdd track
PLATE_X = (-3.25, 5.5)
PLATE_TOP = 2.0

# Switch rows, at most eight fingers a device so that one device and both gate risers fit a column
# A side of more fingers takes two equal devices, one mirrored above its output bus and one below it,
# sharing the tap ring under the bus. The p side's rows sit above the n side's in one n-well.
SWITCH_X = 2.215
ROW_FINGERS = 8
SWITCH_CELLS = {
    (8, 0.42): "switch_eight_fingers",
    (4, 0.42): "switch_four_fingers",
    (2, 0.42): "switch_two_fingers",
    (1, 0.42): "switch_finger",
}

# Switch row lines from the row's reference line
ROW_PITCH = 1.73
OUTP_Y = 0.6
OUTN_Y = OUTP_Y - 2 * ROW_PITCH
PIN_Y = OUTN_Y - ROW_PITCH - 2.0

# Generated switch features, heights from the device's ring centre towards its tap ring side without gates
RING = 0.17
CONTACT_PITCH = 0.64
DRAIN_STRIP = 0.29
GATE_PAD = -0.35
RISER_GAP = 0.5

# Land the drain via above the strip's end, so that its metal 1 keeps 0.16 um from the source comb
# along the tap ring.
DRAIN_VIA = 0.43

# Bias mirror rows
FINGER_PITCH = 10.23
CASCODE_ROW = 14.5
BIAS_ORDER = "DISISBSISID"

# Supply grid
SHEET_OHMS = {MET2: 0.125, MET3: 0.047}
VDD_BUS = 16.0
VDD_TRACK = 0.6


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dac_core")
        self.devices = {}
        self.wires = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, size, cell=None):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(LABEL[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def wire(self, net, spec, x1, y1, x2, y2, width):
        """A straight run on one layer, recorded against its net."""
        half = width / 2
        if x1 == x2:
            self.box(spec, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            self.box(spec, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        self.wires.setdefault(net, []).append((spec, abs(x2 - x1) + abs(y2 - y1), width))

    def mcon(self, x, y, cell=None):
        self.square(MCON, x, y, 0.17, cell)
        self.square(MET1, x, y, 0.32, cell)

    def via1(self, x, y, cell=None):
        self.square(VIA1, x, y, 0.15, cell)
        self.square(MET1, x, y, 0.32, cell)
        self.square(MET2, x, y, 0.32, cell)

    def via2(self, x, y, cell=None):
        self.square(VIA2, x, y, 0.2, cell)
        self.square(MET2, x, y, 0.37, cell)
        self.square(MET3, x, y, 0.4, cell)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.4)
        self.square(MET4, x, y, 0.4)

    def stack(self, x, y, top=MET3):
        self.via1(x, y)
        self.lift(x, y, top)

    def lift(self, x, y, top=MET3):
        self.via2(x, y)

        # Stretch a lone metal 3 landing to its 0.24 um2 minimum area
        if top == MET4:
            self.via3(x, y)
            self.box(MET3, x - 0.2, y - 0.325, x + 0.2, y + 0.325)

    def device(self, name):
        """The generated device cell, centred on its origin."""
        if name not in self.devices:
            source = db.Layout()
            source.read(str(DEVICES / f"{name}.gds"))
            top = source.top_cell()
            children = [inst.cell for inst in top.each_inst()]
            origin = top if not children else children[0]
            cell = self.layout.create_cell(name)
            cell.copy_tree(origin)
            self.devices[name] = cell
        return self.devices[name]

    def extent(self, name, spec):
        return self.device(name).dbbox_per_layer(self.layer(spec))

    def place(self, name, x, y, cell=None, turn=0, mirror=False):
        cell = cell or self.top
        transform = db.DTrans(turn, mirror, db.DVector(x, y))
        cell.insert(db.DCellInstArray(self.device(name).cell_index(), transform))

    def place_cell(self, child, x, y):
        self.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def unit_cell(drawing, dummy):
    """Source and cascode side by side, joined at their inner node and tied to the n-well."""
    cell = drawing.layout.create_cell("unit_dummy" if dummy else "unit")
    drawing.place("unit_source", 0, 0, cell, turn=1)
    drawing.place("array_cascode", CASCODE_X, 0, cell)

    # Join the source drain to the cascode source, clear of both gate strip ends
    drawing.box(MET1, 2.2, 5.15, CASCODE_LEFT + 0.025, 5.45, cell)
    drawing.box(MET1, CASCODE_LEFT - 0.235, CASCODE_STRIP - 0.2, CASCODE_LEFT + 0.025, 5.45, cell)

    # Tie both guard rings and the source to vdd
    drawing.box(LI, 3.07, -3.085, CASCODE_X - 1.13, -2.915, cell)
    drawing.square(MCON, 0, SOURCE_RING, 0.17, cell)
    drawing.box(MET1, -0.15, SOURCE_RING - 0.145, 0.15, SOURCE_BOTTOM, cell)
    drawing.via1(-1.5, VDD_Y, cell)

    # Short every terminal of a dummy to its source
    if dummy:
        drawing.box(MET1, 2.2, -5.26, 2.755, -4.9, cell)
        drawing.box(MET1, 2.2, 4.9, 2.755, 5.26, cell)
        drawing.box(MET1, CASCODE_LEFT - 0.115, CASCODE_STRIP - 0.2, CASCODE_LEFT + 0.265, 4.435, cell)
        drawing.box(MET1, CASCODE_RIGHT - 0.265, CASCODE_STRIP - 0.2, CASCODE_RIGHT + 0.115, 4.435, cell)
    return cell


class Core:
    def __init__(self):
        self.drawing = Drawing()
        self.places = table.places()
        self.owner = {place: group for group, units in self.places.items() for place in units}
        self.left = [groups[0] for groups in table.ROW_PAIRS if groups[0] != "ref"]
        self.right = [groups[1] for groups in table.ROW_PAIRS]
        self.binary = [group for group, _ in table.BINARY]
        self.array_left = CELL_LEFT
        self.array_right = (GRID_COLUMNS - 1) * PITCH_X + CELL_RIGHT
        self.spine_x = {}
        for index, group in enumerate(self.left):
            self.spine_x[group] = self.array_left - 1.0 - index * SPINE_PITCH
        for index, group in enumerate(self.right):
            self.spine_x[group] = self.array_right + 1.0 + index * SPINE_PITCH
        self.riser_x = {"vbp": self.x(0) + RISER_X, "vbc": self.x(GRID_COLUMNS - 1) + RISER_X}
        self.spine_x["vbp"] = self.array_left + 1.7
        self.spine_x["vbc"] = self.array_right - 0.5
        centre = self.x(table.CENTRE_COLUMN + 1)
        for group, offset in zip(sorted(self.binary, key=lambda g: int(g[3:])), CENTRE_SPINES):
            self.spine_x[group] = centre + offset
        self.channel_top = -PITCH_Y / 2 - 1.5
        self.switch_y = self.channel_top - 8 * CHANNEL_PITCH - 3.0
        self.bias_y = self.switch_y + PIN_Y - 34.0
        self.bias_x = self.x(table.CENTRE_COLUMN + 1) - 5 * FINGER_PITCH
        self.top_row_y = self.y(GRID_ROWS)

    @staticmethod
    def x(column):
        return column * PITCH_X

    @staticmethod
    def y(row):
        return row * PITCH_Y

    def group_rows(self, group):
        return sorted({r for _, r in self.places[group]})

    def slot(self, group):
        if group in self.binary:
            return "centre"
        return "even" if group in self.left or group == "ref" else "odd"

    def draw(self):
        self.draw_array()
        self.draw_tracks()
        self.draw_switches()
        self.draw_channel()
        self.draw_bias_pmos()
        self.draw_bias_mirror()
        self.draw_supply()
        self.draw_shield()
        return self.drawing

    def draw_array(self):
        d = self.drawing
        active = unit_cell(d, dummy=False)
        dummy = unit_cell(d, dummy=True)

        # Cover the array and the bias PMOS row with one n-well
        d.box(NWELL, self.array_left + 0.135, 0.135 - PITCH_Y / 2, self.array_right - 0.135, self.top_row_y + 5.095)

        # Place units, dummies and the dummy ring
        for j in range(GRID_COLUMNS):
            for i in range(GRID_ROWS):
                group = self.owner.get((j - 1, i - 1))
                live = group is not None and group != table.SPARE
                d.place_cell(active if live else dummy, self.x(j), self.y(i))
                if not live:
                    continue
                x, y = self.x(j), self.y(i)
                d.box(MET2, x + PLATE_X[0], y + VDD_Y, x + PLATE_X[1], y + PLATE_TOP)
                d.via1(SOURCE_GATE_X + x, VBP_Y + y)
                d.via1(CASCODE_X + x, VBC_Y + y)
                drop = VBP_Y if group == "ref" else TRACK_Y[self.slot(group)]
                if group == "ref":
                    d.via1(CASCODE_RIGHT + x, VBP_Y + y)
                else:
                    d.stack(CASCODE_RIGHT + x, drop + y, MET4)

                # Reach the short drain strip from a drop beyond it
                if abs(drop) > CASCODE_STRIP - 0.16:
                    low, high = sorted((drop, math.copysign(CASCODE_STRIP - 0.2, drop)))
                    d.box(MET1, CASCODE_RIGHT + x - 0.115, low + y - 0.16, CASCODE_RIGHT + x + 0.115, high + y + 0.16)

    def draw_tracks(self):
        d = self.drawing
        for i in range(GRID_ROWS):
            y = self.y(i)

            # Run vdd along every row
            d.wire("vdd", MET2, self.array_left, y + VDD_Y, self.array_right, y + VDD_Y, VDD_TRACK)
            if i in (0, GRID_ROWS - 1):
                continue

            # Run the gate lines from their spines
            d.wire("vbp", MET2, self.riser_x["vbp"], y + VBP_Y, self.x(GRID_COLUMNS - 2) + CASCODE_RIGHT, y + VBP_Y, 0.2)
            d.via2(self.riser_x["vbp"], y + VBP_Y)
            d.wire("vbc", MET2, self.x(1) + CASCODE_X - 0.16, y + VBC_Y, self.riser_x["vbc"], y + VBC_Y, 0.2)
            d.via2(self.riser_x["vbc"], y + VBC_Y)

            # Run each group's track from its spine to its farthest unit
            groups = {self.owner[(c, i - 1)] for c in range(table.COLUMNS)} - {table.SPARE, "ref"}
            for group in sorted(groups):
                columns = [c + 1 for c in range(table.COLUMNS) if self.owner[(c, i - 1)] == group]
                track = y + TRACK_Y[self.slot(group)]
                spine = self.spine_x[group]
                drains = [self.x(j) + CASCODE_RIGHT for j in columns]
                d.wire(group, MET4, min(drains + [spine]), track, max(drains + [spine]), track, 0.3)
                d.via3(spine, track)

        # Straps
        for j in range(GRID_COLUMNS):
            x = self.x(j)
            d.box(MET3, x + STRAP[0], VDD_Y - 0.45, x + STRAP[1], self.top_row_y + 8.0)
            for i in range(GRID_ROWS):
                for offset in (0.6, 1.4, 2.2):
                    d.square(VIA2, x + STRAP[0] + offset, self.y(i) + VDD_Y, 0.2)

    def switch_place(self):
        """Switch column of each segment: left spines, then the centre spines, then right spines."""
        order = self.left + sorted(self.binary, key=lambda g: int(g[3:])) + self.right
        return {group: j for j, group in enumerate(order)}

    def draw_switches(self):
        d = self.drawing
        units = table.segment_units()
        self.drains = {"outp": [], "outn": []}
        self.taps = {}
        buses = {"outp": self.switch_y + OUTP_Y, "outn": self.switch_y + OUTN_Y}
        for group, j in self.switch_place().items():
            index = int(group[3:])
            count, width = table.switch_fingers(units[index])
            rows = math.ceil(count / ROW_FINGERS)
            fingers = count // rows
            if rows > 2 or fingers * rows != count or (fingers, width) not in SWITCH_CELLS:
                sys.exit(f"dac_core: no switch row for {group}, {count} x W {width}; add a cell to layout/devices.tcl")
            cell = SWITCH_CELLS[fingers, width]
            xc = self.x(j) + SWITCH_X
            half = d.extent(cell, TAP).width() / 2 - RING / 2
            well = d.extent(cell, NWELL)
            sides = (1, -1)[:rows]

            # Cover both sides' rows with one n-well on the segment node
            top = buses["outp"] + ROW_PITCH / 2 + well.top
            bottom = buses["outn"] + sides[-1] * ROW_PITCH / 2 + well.bottom
            d.box(NWELL, xc + well.left, bottom, xc + well.right, top)

            strips = [xc + (i - fingers / 2) * CONTACT_PITCH for i in range(fingers + 1)]
            sources = strips[0::2]
            drains = strips[1::2]
            self.taps[group] = xc - half
            for output, outward, pin in (("outp", -1, f"swp{index}"), ("outn", 1, f"swn{index}")):
                bus = buses[output]
                riser = xc + outward * (half + RISER_GAP)
                gates = []

                # Place the first device mirrored above the bus and the second below it
                for side in sides:
                    centre = bus + side * ROW_PITCH / 2
                    d.place(cell, xc, centre, mirror=side > 0)
                    gates.append(centre - side * GATE_PAD)

                    # Join each source to the tap ring on local interconnect, since metal 1 beside the drain
                    # vias added 3.4 fF to each output.
                    for x in sources:
                        d.box(LI, x - 0.085, centre, x + 0.085, bus)

                    # Drop each drain towards the bus
                    for x in drains:
                        d.via1(x, bus + side * (ROW_PITCH / 2 - DRAIN_VIA))
                        d.wire(output, MET2, x, bus, x, bus + side * (ROW_PITCH / 2 - DRAIN_VIA), 0.32)
                        self.drains[output].append((x, width))

                    # Join the gate pads and take them out past the ring to the riser
                    pads = [x + CONTACT_PITCH / 2 for x in strips[:-1]]
                    gate = gates[-1]
                    d.box(MET1, min(pads[0] - 0.155, riser), gate - 0.115, max(pads[-1] + 0.155, riser), gate + 0.115)
                    d.via1(riser, gate)

                # Tie the sources and the tap ring together on a comb along the ring under the bus
                d.box(MET1, xc - half, bus - 0.115, max(sources) + 0.115, bus + 0.115)
                for x in sources:
                    d.mcon(x, bus)
                d.mcon(xc - half, bus)
                d.stack(xc - half, bus, MET3)

                # Lift each drain onto its bus
                for x in drains:
                    d.lift(x, bus, MET4)

                # Bring the gates down to the pin
                d.wire(pin, MET2, riser, max(gates), riser, self.switch_y + PIN_Y, 0.2)
                d.label(MET2, pin, riser, self.switch_y + PIN_Y + 0.2)

        # Output buses
        left = min(x for drains in self.drains.values() for x, _ in drains) - 0.5
        right = max(x for drains in self.drains.values() for x, _ in drains) + 0.5
        for output, bus in buses.items():
            d.wire(output, MET4, left, bus, right, bus, 0.6)
            d.label(MET4, output, left + 0.5, bus)

    def channel_track(self, group):
        """Channel track of a segment, distinct within each of the three spine groups."""
        for groups in (self.left, sorted(self.binary, key=lambda g: int(g[3:])), self.right):
            if group in groups:
                return groups.index(group)
        raise KeyError(group)

    def draw_channel(self):
        d = self.drawing
        for group in self.switch_place():
            spine = self.spine_x[group]
            top = self.y(max(self.group_rows(group)) + 1) + TRACK_Y[self.slot(group)]
            track = self.channel_top - self.channel_track(group) * CHANNEL_PITCH
            tap = self.taps[group]

            # Take the spine down, across the channel and down to the switch pair
            d.wire(group, MET3, spine, top, spine, track, 0.3)
            d.via3(spine, track)
            d.wire(group, MET4, spine, track, tap, track, 0.3)
            d.via3(tap, track)
            d.wire(group, MET3, tap, track, tap, self.switch_y + OUTN_Y, 0.3)

    def draw_bias_pmos(self):
        d = self.drawing
        y = self.top_row_y
        xt = self.x(GRID_COLUMNS - 3)
        diodes = [xt + 3.93 + m * 3.23 for m in range(4)]

        # Wide-swing top device
        d.place("bias_top", xt, y - 3.0)
        d.mcon(xt - 1.915, y - 3.0)
        d.box(MET1, xt - 2.06, y - 3.15, xt - 1.23, y - 2.85)
        d.via1(xt + 1.345, y - 3.3)
        d.via1(xt, y - 1.68)

        # Wide-swing diodes, gate tied to drain
        for x in diodes:
            d.place("unit_cascode", x, y)
            d.box(MET1, x + 0.43, y + 3.9, x + 0.76, y + 4.435)
            d.via1(x - 0.645, y - 3.3)
            d.via1(x + 0.645, y - 1.68)

        # Tie every ring to vdd and run the row's tracks
        for x in [xt] + diodes:
            d.mcon(x, y - 4.83)
            d.via1(x, y - 4.83)
        d.wire("vdd", MET2, self.x(GRID_COLUMNS - 4), y - 4.83, diodes[-1] + 0.5, y - 4.83, 0.4)
        d.wire("bias_mid", MET2, xt + 1.345, y - 3.3, diodes[-1] - 0.645, y - 3.3, 0.2)
        d.wire("vbc", MET2, xt, y - 1.68, self.riser_x["vbc"], y - 1.68, 0.2)
        d.via2(self.riser_x["vbc"], y - 1.68)
        for j in (GRID_COLUMNS - 3, GRID_COLUMNS - 2):
            for offset in (0.6, 1.4, 2.2):
                d.square(VIA2, self.x(j) + STRAP[0] + offset, y - 4.83, 0.2)

    def draw_bias_mirror(self):
        d = self.drawing
        x0, y0 = self.bias_x, self.bias_y
        yc = y0 + CASCODE_ROW
        xs = [x0 + m * FINGER_PITCH for m in range(len(BIAS_ORDER))]
        foot = {"I": ("foot_in", 3.0), "S": ("foot_ref", 4.0), "B": ("foot_bias", 5.0)}
        drain = {"I": ("gate", 6.0), "S": ("vbp", 7.0), "B": ("vbc", 8.0)}
        xr = xs[-1] + 6.6
        yr = y0 + 7.0

        for x, kind in zip(xs, BIAS_ORDER):
            d.place("nmos_finger", x, y0)
            d.place("nmos_cascode", x, yc)

            # Tie the finger's source and ring to vss, and the cascode ring to the finger ring
            d.mcon(x - 4.715, y0 - 6.0)
            d.box(MET1, x - 4.86, y0 - 6.15, x - 4.03, y0 - 5.85)
            d.via1(x - 4.145, y0 - 6.0)
            d.box(LI, x + 0.9, y0 + 8.7, x + 1.1, yc - 4.7)

            # Short a dummy's terminals to vss
            if kind == "D":
                d.box(MET1, x - 4.26, y0 + 7.9, x - 3.9, y0 + 8.39)
                d.box(MET1, x + 3.9, y0 + 7.9, x + 4.26, y0 + 8.39)
                d.box(MET1, x - 0.76, yc + 3.9, x - 0.43, yc + 4.435)
                d.box(MET1, x + 0.43, yc + 3.9, x + 0.76, yc + 4.435)
                d.stack(x - 0.645, yc - 3.0)
                d.wire("vss", MET3, x - 0.645, yc - 3.0, x - 0.645, y0 - 6.0, 0.3)
                d.via2(x - 0.645, y0 - 6.0)
                continue

            # Finger gate, drain to its foot, cascode source down to the same foot
            net, offset = foot[kind]
            d.via1(x, y0 - 8.275)
            d.via1(x + 4.145, y0 + offset)
            d.stack(x - 0.645, yc - 3.0)
            d.wire(net, MET3, x - 0.645, yc - 3.0, x - 0.645, y0 + offset, 0.3)
            d.via2(x - 0.645, y0 + offset)

            # Cascode gate on iin, drain up to its bus
            net, offset = drain[kind]
            d.via1(x, yc + 4.275)
            d.stack(x + 0.645, yc + 3.0)
            d.wire(net, MET3, x + 0.645, yc + 3.0, x + 0.645, yc + offset, 0.3)
            d.via2(x + 0.645, yc + offset)

        # Buses
        live = [x for x, kind in zip(xs, BIAS_ORDER) if kind != "D"]
        for kind, (net, offset) in foot.items():
            spots = [x for x, k in zip(xs, BIAS_ORDER) if k == kind]
            d.wire(net, MET2, spots[0] - 0.645, y0 + offset, spots[-1] + 4.145, y0 + offset, 0.3)
        d.wire("vss", MET2, xs[0] - 4.8, y0 - 6.0, xr + 0.5, y0 - 6.0, 1.0)
        d.wire("gate", MET2, xs[0] - 6.0, y0 - 8.275, xr, y0 - 8.275, 0.3)
        d.wire("gate", MET2, xs[0] - 6.0, yc + 6.0, live[-1] + 0.645, yc + 6.0, 0.3)
        d.wire("gate", MET3, xs[0] - 6.0, yc + 6.0, xs[0] - 6.0, y0 - 8.275, 0.3)
        d.via2(xs[0] - 6.0, yc + 6.0)
        d.via2(xs[0] - 6.0, y0 - 8.275)
        d.wire("iin", MET2, live[0], yc + 4.275, xr, yc + 4.275, 0.3)
        d.wire("vbp", MET2, self.spine_x["vbp"], yc + 7.0, live[-1] + 0.645, yc + 7.0, 0.3)
        d.via2(self.spine_x["vbp"], yc + 7.0)
        d.wire("vbc", MET2, live[0] + 0.645, yc + 8.0, self.spine_x["vbc"], yc + 8.0, 0.3)
        d.via2(self.spine_x["vbc"], yc + 8.0)

        # Level shift from iin down to the gate, its ring on vss
        d.place("level_shift", xr, yr)
        d.stack(xr, yr + 23.0)
        d.wire("iin", MET3, xr, yr + 23.0, xr, yc + 4.275, 0.3)
        d.via2(xr, yc + 4.275)
        d.stack(xr, yr - 23.0)
        d.wire("gate", MET3, xr, yr - 23.0, xr, y0 - 8.275, 0.3)
        d.via2(xr, y0 - 8.275)
        d.mcon(xr - 1.065, y0 - 6.0)
        d.via1(xr - 1.065, y0 - 6.0)

        # Bias risers, jogged at their foot onto the spines down to the mirror
        tops = {"vbp": self.y(GRID_ROWS - 2) + VBP_Y, "vbc": self.top_row_y - 1.68}
        ends = {"vbp": yc + 7.0, "vbc": yc + 8.0}
        for net in ("vbp", "vbc"):
            riser, spine = self.riser_x[net], self.spine_x[net]
            d.wire(net, MET3, riser, tops[net], riser, RISER_FOOT, 0.3)
            d.wire(net, MET3, riser, RISER_FOOT, spine, RISER_FOOT, 0.3)
            d.wire(net, MET3, spine, RISER_FOOT, spine, ends[net], 0.3)

        # Pins
        d.label(MET2, "vss", xs[0] - 4.0, y0 - 6.0)
        d.label(MET2, "iin", live[0], yc + 4.275)
        d.label(MET3, "vbp", self.riser_x["vbp"], self.y(GRID_ROWS // 2))
        d.label(MET3, "vbc", self.riser_x["vbc"], self.y(GRID_ROWS // 2))

    def draw_supply(self):
        d = self.drawing
        bottom = self.top_row_y + 6.0
        d.wire("vdd", MET3, self.array_left, bottom + VDD_BUS / 2, self.array_right, bottom + VDD_BUS / 2, VDD_BUS)
        d.label(MET3, "vdd", (self.array_left + self.array_right) / 2, bottom + VDD_BUS / 2)

    def draw_shield(self):
        d = self.drawing
        dbu = d.layout.dbu
        metal3 = d.layer(MET3)

        # Collect the bands over the live rows
        bands = db.Region()
        for i in range(1, GRID_ROWS - 1):
            for low, high in SHIELD_BANDS:
                box = db.DBox(self.array_left, self.y(i) + low, self.array_right, self.y(i) + high)
                bands.insert(box.to_itype(dbu))

        # Keep clear of every metal 3 shape that is not a strap
        straps = db.Region()
        for j in range(GRID_COLUMNS):
            box = db.DBox(self.x(j) + STRAP[0], VDD_Y - 0.45, self.x(j) + STRAP[1], self.top_row_y + 8.0)
            straps.insert(box.to_itype(dbu))
        others = db.Region(self.drawing.top.begin_shapes_rec(metal3)) - straps
        keep_out = others.sized(int(round(SHIELD_SPACE / dbu)))
        shield = (bands - keep_out).merged()

        # Drop slivers under the metal 3 minimum width, and pieces that no strap ties to vdd
        half = int(round(0.15 / dbu))
        shield = (shield.sized(-half).sized(half) & shield).interacting(straps)
        d.top.shapes(metal3).insert(shield)

    def report(self):
        # Print each group's centroid offset in unit pitches
        for group in ["ref"] + [f"seg{index}" for index in range(table.SEGMENTS)]:
            units = self.places[group]
            dx = sum(c - table.CENTRE_COLUMN for c, _ in units) / len(units)
            dy = sum(r - (table.ROWS - 1) / 2 for _, r in units) / len(units)
            print(f"dac_core: {group:5s} units {len(units):2d} centroid offset {dx:+.3f} {dy:+.3f} pitches")

        # Print each segment net's wiring length
        for index in range(table.SEGMENTS):
            runs = self.drawing.wires.get(f"seg{index}", [])
            length = sum(run for _, run, _ in runs)
            print(f"dac_core: seg{index} wiring {length:.1f} um")

        # Estimate the vdd drop from the mid-bus pin to the unit farthest from it
        current = 272e-6 + 8e-6
        row = SHEET_OHMS[MET2] * PITCH_X / VDD_TRACK * 1e-6
        strap = SHEET_OHMS[MET3] * (self.top_row_y + 8.0) / (STRAP[1] - STRAP[0])
        bus = SHEET_OHMS[MET3] * (self.array_right - self.array_left) / 2 / VDD_BUS
        drop = row + current / GRID_COLUMNS * strap / 2 + current * bus / 4
        print(f"dac_core: vdd drop estimate {drop * 1e3:.3f} mV")

        # Print each output's drain strips and their drawn diffusion
        for output, drains in self.drains.items():
            area = sum(DRAIN_STRIP * width for _, width in drains)
            print(f"dac_core: {output} drains {len(drains)} strips, {area:.2f} um2")


def main():
    core = Core()
    drawing = core.draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    core.report()
    box = drawing.top.dbbox()
    print(f"dac_core: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
