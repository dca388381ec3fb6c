"""Trial composite unit"""

import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DEVICES = ROOT / "build" / "trial" / "devices"
OUTPUT = ROOT / "build" / "trial" / "composite_unit.gds"

LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)

# Section centres, p-implant edges 0.6 um apart
HIGH_PITCH = 3.56
XHIGH_X = HIGH_PITCH + 5.72

# Generated section features, from each device's centre
HIGH_RING_X = 1.27
XHIGH_RING_X = 3.43
RING_WIDTH = 0.17
HIGH_PAD = (0.655, 0.82, 2.925)
XHIGH_PAD = (2.845, 0.275, 2.32)
STRAP = 0.4


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("composite_unit")

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, name, x):
        """The generated device cell, centred on (x, 0)."""
        source = db.Layout()
        source.read(str(DEVICES / f"{name}.gds"))
        device = next(source.top_cell().each_inst()).cell
        cell = self.layout.create_cell(name)
        cell.copy_tree(device)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))


def main():
    drawing = Drawing()
    drawing.place("high_section", 0)
    drawing.place("high_section", HIGH_PITCH)
    drawing.place("xhigh_section", XHIGH_X)

    # Join the bottom ends of the two res_high_po sections (node a)
    half, inner, outer = HIGH_PAD
    drawing.box(MET1, -half, -outer, HIGH_PITCH + half, -outer + 0.6)

    # Join the second res_high_po top end to the res_xhigh_po top end (node b)
    drawing.box(MET1, HIGH_PITCH - half, outer - 0.6, XHIGH_X + XHIGH_PAD[0], outer)
    drawing.box(MET1, XHIGH_X - XHIGH_PAD[0], XHIGH_PAD[2] - 0.6, XHIGH_X + XHIGH_PAD[0], outer)

    # Tie the guard rings on li across the gaps
    left_edge = HIGH_RING_X - RING_WIDTH / 2
    drawing.box(LI, left_edge, -STRAP / 2, HIGH_PITCH - left_edge, STRAP / 2)
    drawing.box(LI, HIGH_PITCH + left_edge, -STRAP / 2, XHIGH_X - XHIGH_RING_X + RING_WIDTH / 2, STRAP / 2)

    # Bring the substrate up to metal 1 on the left ring
    x = -HIGH_RING_X
    drawing.box(LI, x - STRAP / 2, -STRAP / 2, x + STRAP / 2, STRAP / 2)
    drawing.box(MCON, x - 0.085, -0.085, x + 0.085, 0.085)
    drawing.box(MET1, x - 0.16, -0.16, x + 0.16, 0.16)

    # Port labels
    drawing.label("r0", 0, (inner + outer) / 2)
    drawing.label("r1", XHIGH_X, -(XHIGH_PAD[1] + XHIGH_PAD[2]) / 2)
    drawing.label("sub", x, 0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"composite_unit: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
