"""Drawn V-to-I converter"""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from dac_core import LABEL, LI, MET1, MET2, MET3, MET4, NWELL, TAP, Drawing  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "vi_converter.gds"
RESISTOR = ROOT / "build" / "layout" / "converter_resistor.gds"

DIFF = (65, 20)

PORTS = ["vdd", "vss", "vref", "trim0", "trim1", "trim2", "trim3", "trim4", "iout", "en", "vres", "fb"]
TRIMS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
RESISTOR_PINS = ["vres"] + TRIMS + ["vss"]

# Wiring: metal 2 tracks along the rows, metal 3 spines across them
TRACK = 0.3
TRACK_PITCH = 0.7
SPINE = 0.4
SPINE_PITCH = 1.0
SUPPLY_SPINE = 2.0
RING = 0.17

# Spacing between device rings, and between n-wells on different nets
RING_GAP = 1.0
WELL_GAP = 1.6

# Group placement
GROUP_GAP = 1.5
CHANNEL_GAP = 2.0
CAPACITOR_MARGIN = 0.5

# Spine order in the channel to the right of the groups, supplies outermost
SPINES = ["gate", "nres", "nref", "pmirror", "sense", "vcasc", "kick", "enb", "en", "vres", "iout", "fb", "vref",
          "vss", "vdd"]

# Device orders
QUAD_ROWS = ["DBAABD", "DABBAD"]
NMOS_ORDER = "DRFTPFRD"
PASS_ORDER = "PCPCCPCP"

# Small rows, each device as cell, left strip, right strip, gate and body nets
PMOS_ROW = [
    ("gate_hold", "vdd", "gate", "en", "vdd"),
    ("small_pmos", "vdd", "enb", "en", "vdd"),
    ("pull_up", "vdd", "pullmid", "enb", "vdd"),
    ("pull_up", "pullmid", "kick", "vss", "vdd"),
    ("cascode_top", "vdd", "cascmid", "vcasc", "vdd"),
]
CASCODE_DIODE = ("cascode_diode", "cascmid", "vcasc", "vcasc", "cascmid")
NMOS_SMALL_ROW = [
    ("sense_diode", "vss", "sense", "sense", "vss"),
    ("release", "vss", "kick", "sense", "vss"),
    ("cascode_sink", "vss", "vcasc", "sense", "vss"),
    ("small_nmos", "vss", "kick", "enb", "vss"),
    ("kick_leg", "vss", "gate", "kick", "vss"),
    ("small_nmos", "vss", "enb", "en", "vss"),
]


class Outline:
    """Strips, gate contacts, ring and well of a generated device, from its origin."""

    def __init__(self, drawing, name):
        cell = drawing.device(name)
        dbu = drawing.layout.dbu

        def boxes(spec):
            region = db.Region(cell.begin_shapes_rec(drawing.layer(spec)))
            return [polygon.bbox().to_dtype(dbu) for polygon in region.each()]

        def extent(spec):
            found = boxes(spec)
            if not found:
                return None
            box = found[0]
            for other in found[1:]:
                box = box + other
            return box

        self.diff = extent(DIFF)
        self.ring = extent(TAP)
        self.well = extent(NWELL)
        metal = boxes(MET1)
        strips = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
        gates = [b for b in metal if b.width() >= b.height()]
        self.left, self.right = strips[0], strips[-1]
        middle = self.diff.center().y
        self.top_gate = next((b for b in gates if b.center().y > middle), None)
        self.bottom_gate = next((b for b in gates if b.center().y < middle), None)


class Part:
    """A placed device and its features in the converter's coordinates."""

    def __init__(self, outline, x, y):
        shift = db.DVector(x, y)
        for key in ("diff", "ring", "well", "left", "right", "top_gate", "bottom_gate"):
            box = getattr(outline, key)
            setattr(self, key, box.moved(shift) if box is not None else None)

    def strip(self, side):
        return self.left if side == "left" else self.right


class Converter:
    def __init__(self):
        self.drawing = Drawing()
        self.drawing.top.name = "vi_converter"
        self.outlines = {}
        self.taps = {}
        self.spine_x = {}
        self.labelled = set()
        self.centroids = {}
        self.right_edge = 0.0

    def outline(self, name):
        if name not in self.outlines:
            self.outlines[name] = Outline(self.drawing, name)
        return self.outlines[name]

    def put(self, name, x, y):
        self.drawing.place(name, x, y)
        return Part(self.outline(name), x, y)

    def put_ring(self, name, left, bottom):
        """Place a device with its ring's lower left corner at (left, bottom)."""
        ring = self.outline(name).ring
        return self.put(name, left - ring.left, bottom - ring.bottom)

    # Wiring helpers

    def tap(self, net, x, y):
        self.taps.setdefault((net, round(y, 3)), []).append(x)

    def via(self, net, x, y):
        self.drawing.via1(x, y)
        self.tap(net, x, y)

    def strip_via(self, net, part, side, y):
        strip = part.strip(side)
        self.via(net, strip.center().x, y)

    def riser(self, part, side, y):
        """Extend a drain or source strip on metal 1 up to y."""
        strip = part.strip(side)
        self.drawing.box(MET1, strip.left, strip.top - 0.1, strip.right, y + 0.16)
        return strip.center().x

    def tie(self, part, side):
        """Join a strip to the device's ring on local interconnect."""
        strip = part.strip(side)
        y = strip.center().y
        if side == "left":
            self.drawing.box(LI, part.ring.left, y - 0.15, strip.center().x, y + 0.15)
        else:
            self.drawing.box(LI, strip.center().x, y - 0.15, part.ring.right, y + 0.15)

    def tie_gates(self, part):
        """Join each gate contact to the ring on local interconnect."""
        x = part.diff.center().x
        if part.top_gate is not None:
            self.drawing.box(LI, x - 0.2, part.top_gate.center().y, x + 0.2, part.ring.top - RING / 2)
        if part.bottom_gate is not None:
            self.drawing.box(LI, x - 0.2, part.ring.bottom + RING / 2, x + 0.2, part.bottom_gate.center().y)

    def gate_via(self, net, part, top=False):
        gate = part.top_gate if top else part.bottom_gate
        self.via(net, gate.center().x, gate.center().y)

    def label(self, spec, net, x, y):
        if net not in self.labelled:
            self.drawing.label(spec, net, x, y)
            self.labelled.add(net)

    def well(self, parts):
        wells = [p.well for p in parts]
        self.drawing.box(NWELL, min(w.left for w in wells), min(w.bottom for w in wells),
                         max(w.right for w in wells), max(w.top for w in wells))

    # Groups

    def draw(self):
        self.draw_resistor()
        self.draw_channel()
        top = self.draw_small_row(NMOS_SMALL_ROW, 0.0, self.channel_top + GROUP_GAP)
        top = self.draw_nmos_row(top + GROUP_GAP)
        self.upper_bottom = top + GROUP_GAP
        self.draw_capacitors()
        top = self.draw_mirror(self.upper_left, self.upper_bottom)
        top = self.draw_quad(self.upper_left, top + GROUP_GAP)
        top = self.draw_pass_row(self.upper_left, top + GROUP_GAP)
        self.draw_small_row(PMOS_ROW, self.upper_left, top + GROUP_GAP, CASCODE_DIODE)
        self.route()
        self.draw_pins()
        return self.drawing

    def draw_resistor(self):
        """Copy the resistor block flat into the top cell, so that its labels name the converter's nets."""
        d = self.drawing
        self.pins = {}
        if not RESISTOR.exists():
            sys.exit(f"vi_converter: {RESISTOR.relative_to(ROOT)} missing; run layout/converter_resistor.py first")
        source = db.Layout()
        source.read(str(RESISTOR))
        block = source.top_cell()
        box = block.dbbox()
        cell = d.layout.create_cell("converter_resistor")
        cell.copy_tree(block)
        instance = d.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-box.left, -box.bottom))))
        instance.flatten(1)
        d.layout.delete_cell(cell.cell_index())

        # Read the pins from the labels on metal 2 at the block's top edge
        text_layer = d.layer(LABEL[MET2])
        for shape in d.top.shapes(text_layer).each():
            if shape.is_text() and shape.text_string in RESISTOR_PINS:
                position = shape.text_dpos
                if shape.text_string not in self.pins or position.y > self.pins[shape.text_string][1]:
                    self.pins[shape.text_string] = (position.x, position.y)
        missing = [net for net in RESISTOR_PINS if net not in self.pins]
        if missing:
            sys.exit(f"vi_converter: resistor block has no pin {', '.join(missing)}")
        self.resistor_top = box.height()
        print(f"vi_converter: resistor block {box.width():.1f} x {box.height():.1f} um copied flat")

    def draw_channel(self):
        """Raise each resistor pin on metal 3 to its own track above the block."""
        d = self.drawing
        base = self.resistor_top + CHANNEL_GAP
        for index, net in enumerate(RESISTOR_PINS):
            x, y = self.pins[net]
            track = base + index * TRACK_PITCH
            d.lift(x, y)
            d.wire(net, MET3, x, y, x, track, SPINE)
            d.via2(x, track)
            self.tap(net, x, track)
            if net in TRIMS:
                self.tap(net, 0.0, track)
        self.channel_top = base + (len(RESISTOR_PINS) - 1) * TRACK_PITCH

    def draw_small_row(self, devices, left, bottom, apart=None):
        """A row of single devices, strips raised to tracks above it and gates dropped to tracks below it."""
        d = self.drawing
        listed = devices + ([apart] if apart else [])
        below = list(dict.fromkeys(gate for _, _, _, gate, _ in listed))
        above = list(dict.fromkeys(net for _, first, second, _, body in listed for net in (first, second, body)))
        below_y = {net: bottom + (len(below) - 1 - k) * TRACK_PITCH for k, net in enumerate(below)}
        ring_bottom = bottom + (len(below) - 1) * TRACK_PITCH + 0.8

        # Place the devices
        parts = []
        x = left
        for entry in listed:
            if entry is apart:
                x += WELL_GAP
            part = self.put_ring(entry[0], x, ring_bottom)
            parts.append((part, entry))
            x = part.ring.right + RING_GAP
        ring_top = max(part.ring.top for part, _ in parts)
        above_y = {net: ring_top + 0.8 + k * TRACK_PITCH for k, net in enumerate(above)}

        for part, (_, first, second, gate, body) in parts:
            # Raise both strips and the ring
            for side, net in (("left", first), ("right", second)):
                x = self.riser(part, side, above_y[net])
                self.via(net, x, above_y[net])
            centre = part.diff.center().x
            d.mcon(centre, part.ring.top - RING / 2)
            d.box(MET1, centre - 0.115, part.ring.top - RING / 2 - 0.145, centre + 0.115, above_y[body] + 0.16)
            self.via(body, centre, above_y[body])

            # Drop the gate
            contact = part.bottom_gate
            d.box(MET1, centre - 0.115, below_y[gate] - 0.16, centre + 0.115, contact.center().y)
            self.via(gate, centre, below_y[gate])

        # One n-well over a PMOS row, the device on its own body apart
        pmos = [part for part, entry in parts if part.well is not None and entry is not apart]
        if pmos:
            self.well(pmos)
        self.right_edge = max(self.right_edge, max(part.ring.right for part, _ in parts))
        return ring_top + 0.8 + (len(above) - 1) * TRACK_PITCH

    def draw_nmos_row(self, bottom):
        """Footer, then the W 6 L 8 row with end dummies, the lvt cascodes above their devices."""
        d = self.drawing
        load = self.outline("ota_load")
        cascode = self.outline("ota_cascode")
        below = ["en", "nref", "nres"]
        below_y = {net: bottom + k * TRACK_PITCH for k, net in enumerate(below)}
        ring_bottom = bottom + (len(below) - 1) * TRACK_PITCH + 0.8
        footer = self.put_ring("footer", 0.0, ring_bottom)

        # Align the loads' diffusion with the footer's
        pitch = load.ring.width() - RING
        x0 = footer.ring.right + RING_GAP - load.ring.left
        y0 = footer.diff.bottom - load.diff.bottom
        loads = [self.put("ota_load", x0 + i * pitch, y0) for i in range(len(NMOS_ORDER))]
        base = footer.diff.bottom
        band = {"foot": base + 0.9, "nres": base + 2.3, "gate": base + 3.7, "vss": base + 5.1}

        # Footer, source and ring on vss
        self.tie(footer, "left")
        self.strip_via("vss", footer, "left", band["vss"])
        self.strip_via("foot", footer, "right", band["foot"])
        self.drop_gate(footer, "en", below_y["en"])

        # Loads, sources on foot, dummies on vss
        drains = {"R": "nres", "P": "gate"}
        gates = {"R": "nres", "P": "nres", "F": "nref", "T": "nref"}
        for part, kind in zip(loads, NMOS_ORDER):
            if kind == "D":
                self.tie(part, "left")
                self.tie(part, "right")
                self.tie_gates(part)
                self.strip_via("vss", part, "left", band["vss"])
                continue
            self.strip_via("foot", part, "left", band["foot"])
            if kind in drains:
                self.strip_via(drains[kind], part, "right", band[drains[kind]])
            self.drop_gate(part, gates[kind], below_y[gates[kind]])
        self.label(MET2, "foot", loads[0].left.center().x, band["foot"])

        # Cascodes above F and T, each source strip straight above its device's drain
        refmid_y = loads[0].ring.top + 0.8
        cascode_bottom = refmid_y + 0.8
        cascodes = {}
        for index, (part, kind) in enumerate(zip(loads, NMOS_ORDER)):
            if kind not in "FT":
                continue
            x = part.right.center().x - cascode.left.center().x
            upper = self.put("ota_cascode", x, cascode_bottom - cascode.ring.bottom)
            cascodes[index] = (upper, kind)
            d.box(MET1, part.right.left, part.right.top - 0.1, part.right.right, upper.left.bottom + 0.1)
            d.box(LI, upper.ring.center().x - 0.2, part.ring.top - RING / 2, upper.ring.center().x + 0.2,
                  upper.ring.bottom + RING / 2)
            if kind == "F":
                self.via("refmid", part.right.center().x, refmid_y)
            else:
                d.label(MET1, "turnmid", part.right.center().x, refmid_y)
                self.labelled.add("turnmid")
        self.label(MET2, "refmid", loads[NMOS_ORDER.index("F")].right.center().x, refmid_y)

        # Cascode drains and gates
        upper_base = min(upper.diff.bottom for upper, _ in cascodes.values())
        for upper, kind in cascodes.values():
            net = "nref" if kind == "F" else "pmirror"
            self.strip_via(net, upper, "right", upper_base + (1.5 if kind == "F" else 4.5))
            self.gate_via("nref", upper, top=True)

        # Centroid of each group in row pitches from the row's centre
        for kind in "RFTP":
            places = [i for i, k in enumerate(NMOS_ORDER) if k == kind]
            self.centroids[f"nmos {kind}"] = sum(places) / len(places) - (len(NMOS_ORDER) - 1) / 2
        self.right_edge = max(self.right_edge, loads[-1].ring.right)
        return max(upper.ring.top for upper, _ in cascodes.values())

    def drop_gate(self, part, net, y):
        centre = part.bottom_gate.center()
        self.drawing.box(MET1, centre.x - 0.115, y - 0.16, centre.x + 0.115, centre.y)
        self.via(net, centre.x, y)

    def draw_capacitors(self):
        """The four MIM capacitors as one block, top plates joined above it and bottom plates below it."""
        d = self.drawing
        cell = d.device("compensation")
        box = cell.dbbox()
        plates = db.Region(cell.begin_shapes_rec(d.layer(MET3))).bbox().to_dtype(d.layout.dbu)
        x = CAPACITOR_MARGIN - box.left
        y = self.upper_bottom + 2.0 - box.bottom
        d.place("compensation", x, y)
        metal4 = [p.bbox().to_dtype(d.layout.dbu).moved(db.DVector(x, y))
                  for p in db.Region(cell.begin_shapes_rec(d.layer(MET4))).each()]
        # Metal 4 holds the top plates, thin links between a column's top plates, and a full-height strip
        # down to each column's bottom plates.
        tops = [b for b in metal4 if b.width() > 5.0]
        strips = [b for b in metal4 if b.width() <= 5.0 and b.height() > box.height() / 2]

        # Join the top plates on the gate, above the block
        self.gate_bridge = max(b.top for b in metal4) + 1.0
        for plate in tops:
            d.box(MET4, plate.left, plate.top - 0.1, plate.right, self.gate_bridge)
        d.box(MET4, min(b.left for b in tops), self.gate_bridge - 0.4, max(b.right for b in tops),
              self.gate_bridge + 0.4)
        self.gate_bridge_left = min(b.left for b in tops)

        # Join the bottom plates' strips on vdd, below the block
        self.supply_bridge = min(b.bottom for b in metal4) - 1.0
        for strip in strips:
            d.box(MET4, strip.left, self.supply_bridge, strip.right, strip.bottom + 0.1)
        d.box(MET4, min(b.left for b in strips), self.supply_bridge - 0.4, max(b.right for b in strips),
              self.supply_bridge + 0.4)
        self.supply_bridge_left = min(b.left for b in strips)
        self.capacitor_box = plates.moved(db.DVector(x, y))
        self.capacitor_right = max(b.right for b in metal4 + [self.capacitor_box])
        self.tail_spine = self.capacitor_right + 1.5
        self.upper_left = self.tail_spine + 1.5

    def draw_mirror(self, left, bottom):
        """PMOS mirror diode and pull-up side by side, their lvt cascodes above them, in one n-well."""
        d = self.drawing
        device = self.outline("mirror_device")
        cascode = self.outline("mirror_cascode")
        pitch = device.ring.width() - RING
        ring_bottom = bottom + 0.8
        y = ring_bottom - device.ring.bottom
        parts = [self.put("mirror_device", left - device.ring.left + i * pitch, y) for i in range(2)]
        base = parts[0].diff.bottom

        for part in parts:
            self.tie(part, "left")
            self.strip_via("vdd", part, "left", base + 0.5)
            self.gate_via("pmirror", part)

        # Cascodes, sources straight above the drains
        upper_bottom = parts[0].ring.top + RING_GAP
        uppers = []
        for part, middle, drain in zip(parts, ("mirrormid", "upmid"), ("pmirror", "gate")):
            x = part.right.center().x - cascode.left.center().x
            upper = self.put("mirror_cascode", x, upper_bottom - cascode.ring.bottom)
            uppers.append(upper)
            d.box(MET1, part.right.left, part.right.top - 0.1, part.right.right, upper.left.bottom + 0.1)
            d.label(MET1, middle, part.right.center().x, (part.right.top + upper.left.bottom) / 2)
            self.labelled.add(middle)
            d.box(LI, upper.ring.center().x - 0.2, part.ring.top - RING / 2, upper.ring.center().x + 0.2,
                  upper.ring.bottom + RING / 2)
            self.strip_via(drain, upper, "right", upper.diff.bottom + (1.2 if drain == "pmirror" else 2.8))
            self.gate_via("pmirror", upper, top=True)
        self.well(parts + uppers)
        self.right_edge = max(self.right_edge, max(u.ring.right for u in uppers), parts[-1].ring.right)
        return max(u.ring.top for u in uppers) + 0.8

    def draw_quad(self, left, bottom):
        """Input pair as a common-centroid quad, A on fb and B on vref, dummies at the row ends."""
        device = self.outline("ota_input")
        pitch_x = device.ring.width() - RING
        pitch_y = device.ring.height() - RING
        parts = []
        for row, order in enumerate(QUAD_ROWS):
            y = bottom + 0.8 - device.ring.bottom + row * pitch_y
            for column, kind in enumerate(order):
                part = self.put("ota_input", left - device.ring.left + column * pitch_x, y)
                parts.append((part, kind, row, column))
                centre = part.diff.center().y
                band = {"tail": centre - 1.5, "nres": centre - 0.5, "nref": centre + 0.5, "vdd": centre + 1.5}
                if kind == "D":
                    self.tie(part, "left")
                    self.tie(part, "right")
                    self.tie_gates(part)
                    self.strip_via("vdd", part, "left", band["vdd"])
                    continue
                drain = "nres" if kind == "A" else "nref"
                self.strip_via("tail", part, "left", band["tail"])
                self.strip_via(drain, part, "right", band[drain])
                if kind == "A":
                    self.gate_via("fb", part, top=True)
                else:
                    self.gate_via("vref", part)

        self.well([p for p, _, _, _ in parts])

        for kind in "AB":
            places = [(column, row) for _, k, row, column in parts if k == kind]
            dx = sum(c for c, _ in places) / len(places) - (len(QUAD_ROWS[0]) - 1) / 2
            dy = sum(r for _, r in places) / len(places) - (len(QUAD_ROWS) - 1) / 2
            self.centroids[f"input {kind}"] = (dx, dy)
        self.right_edge = max(self.right_edge, max(p.ring.right for p, _, _, _ in parts))
        return max(p.ring.top for p, _, _, _ in parts) + 0.8

    def draw_pass_row(self, left, bottom):
        """Tail, then pass and copy fingers alternating about the centre, then the sense copy; cascodes above."""
        d = self.drawing
        finger = self.outline("pass_finger")
        cascode = self.outline("pass_cascode")
        tail_outline = self.outline("tail")
        sense_outline = self.outline("sense_copy")

        # Align every bottom gate contact on one gate track
        gate_y = bottom + 0.8 + max(o.bottom_gate.center().y - o.ring.bottom
                                    for o in (finger, tail_outline, sense_outline))

        def place(name, ring_left):
            outline = self.outline(name)
            return self.put(name, ring_left - outline.ring.left, gate_y - outline.bottom_gate.center().y)

        tail = place("tail", left)
        pitch = finger.ring.width() - RING
        fingers = [place("pass_finger", tail.ring.right + RING_GAP + i * pitch) for i in range(len(PASS_ORDER))]
        sense = place("sense_copy", fingers[-1].ring.right + RING_GAP)
        base = fingers[0].diff.bottom
        supply_y = base + 0.5
        drains = {"P": ("pdrain", base + 14.0), "C": ("cdrain", base + 17.0)}

        # Tail, drain on the left towards its spine
        self.tie(tail, "right")
        self.strip_via("vdd", tail, "right", supply_y)
        self.strip_via("tail", tail, "left", supply_y)
        self.gate_via("gate", tail)

        for part, kind in zip(fingers, PASS_ORDER):
            self.tie(part, "left")
            self.strip_via("vdd", part, "left", supply_y)
            net, y = drains[kind]
            self.strip_via(net, part, "right", y)
            self.gate_via("gate", part)
        self.label(MET2, "pdrain", fingers[0].right.center().x, drains["P"][1])
        self.label(MET2, "cdrain", fingers[1].right.center().x, drains["C"][1])

        self.tie(sense, "left")
        self.strip_via("vdd", sense, "left", supply_y)
        self.strip_via("sense", sense, "right", base + 2.5)
        self.gate_via("gate", sense)
        self.well([tail] + fingers + [sense])

        # Cascodes, each in its own n-well on its source, clear of the row's n-well
        row_well = max(p.well.top for p in [tail] + fingers + [sense])
        cascode_y = row_well + WELL_GAP - cascode.well.bottom
        for part, kind in zip(fingers, PASS_ORDER):
            x = part.right.center().x - cascode.left.center().x
            upper = self.put("pass_cascode", x, cascode_y)
            d.box(MET1, part.right.left, part.right.top - 0.1, part.right.right, upper.left.bottom + 0.1)
            self.tie(upper, "left")
            net = "vres" if kind == "P" else "iout"
            self.strip_via(net, upper, "right", upper.diff.bottom + (1.5 if kind == "P" else 3.5))
            self.gate_via("vcasc", upper, top=True)

        places = {kind: [i for i, k in enumerate(PASS_ORDER) if k == kind] for kind in "PC"}
        self.centroids["pass against copy"] = (sum(places["P"]) / 4 - sum(places["C"]) / 4)
        self.right_edge = max(self.right_edge, sense.ring.right)
        return upper.ring.top + 0.8

    def route(self):
        """Run every track to its spine and every spine along its tracks."""
        d = self.drawing

        # Keep the spines right of every group and every resistor pin's riser
        channel = max([self.right_edge] + [x for x, _ in self.pins.values()]) + 2.0
        spans = {}
        x = channel
        for net in SPINES:
            width = SUPPLY_SPINE if net in ("vdd", "vss") else SPINE
            self.spine_x[net] = x + width / 2
            x += width + SPINE_PITCH - SPINE
        self.spine_x["tail"] = self.tail_spine

        # Capacitor bridges on metal 4 to the gate and vdd spines
        for net, y, start in (("gate", self.gate_bridge, self.gate_bridge_left),
                              ("vdd", self.supply_bridge, self.supply_bridge_left)):
            spine = self.spine_x[net]
            d.wire(net, MET4, start, y, spine, y, 0.8)
            d.via3(spine, y)
            spans.setdefault(net, []).append(y)

        for (net, y), xs in sorted(self.taps.items()):
            if net in self.spine_x:
                spine = self.spine_x[net]
                xs = xs + [spine]
                d.via2(spine, y)
                spans.setdefault(net, []).append(y)
            d.wire(net, MET2, min(xs), y, max(xs), y, TRACK)
            if net not in PORTS:
                self.label(MET2, net, min(xs) + 0.2, y)

        top = d.top.dbbox().top + 1.0
        self.top_edge = top
        for net, ys in spans.items():
            width = SUPPLY_SPINE if net in ("vdd", "vss") else SPINE
            high = top - width / 2 if net in PORTS else max(ys)
            d.wire(net, MET3, self.spine_x[net], min(ys), self.spine_x[net], high, width)

    def draw_pins(self):
        """Label every port where its metal meets the cell's edge."""
        d = self.drawing
        for net in PORTS:
            if net in TRIMS:
                y = min(y for (name, y) in self.taps if name == net)
                d.label(MET2, net, 0.0, y)
            else:
                d.label(MET3, net, self.spine_x[net], self.top_edge - 0.2)

    def report(self):
        dx, dy = (a - b for a, b in zip(self.centroids["input A"], self.centroids["input B"]))
        print(f"vi_converter: input pair fb side against vref side, centroid offset {dx:+.3f} {dy:+.3f} pitches")
        for kind, name in zip("RFTP", ("nres loads", "nref loads", "turn", "pull-down")):
            print(f"vi_converter: NMOS row {name:10s} centroid offset {self.centroids[f'nmos {kind}']:+.3f} pitches")
        offset = self.centroids["pass against copy"]
        print(f"vi_converter: pass against copy, centroid offset {offset:+.3f} pitches")
        print(f"vi_converter: pass cascode against copy cascode, centroid offset {offset:+.3f} pitches")


def main():
    converter = Converter()
    drawing = converter.draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    converter.report()
    box = drawing.top.dbbox()
    print(f"vi_converter: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
