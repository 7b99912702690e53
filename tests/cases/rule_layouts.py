# Small layouts for the layout rule tests

import klayout.db as db

CELL = "blk"
DBU = 0.001
PROPERTY_UNIT = 1
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


class Sketch:
    """A top cell with boxes drawn in um and labelled unit instances."""

    def __init__(self, base=True):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(CELL)
        self.units = {}
        # every rule reads these layers, so a sketch starts with a far tie and a strap
        if base:
            self.box("Activ", -300, -300, -299, -299)
            self.box("pSD", -300.2, -300.2, -298.8, -298.8)
            self.box("Metal1", -300, -300, -299, -299)
            self.box("Metal2", -300, -300, -299, -299)
            self.box("NWell", -310, -310, -309, -309)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def unit(self, width, height, pmos):
        key = (round(width, 4), round(height, 4), pmos)
        if key not in self.units:
            cell = self.layout.create_cell(f"unit_{len(self.units)}")
            cell.shapes(self.layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, width, height))
            if pmos:
                cell.shapes(self.layout.layer(*LAYERS["pSD"])).insert(db.DBox(-0.2, -0.2, width + 0.2, height + 0.2))
            self.units[key] = cell
        return self.units[key]

    def place(self, label, x, y, width, height, pmos=False):
        cell = self.unit(width, height, pmos)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        instance.set_property(PROPERTY_UNIT, label)

    def row(self, roles, names, x, y, width, height, pmos=False, gap=1.0, dummy=None):
        """Units left to right: A and B are the two devices, D a dummy of size dummy (default the unit's)."""
        counts = {}
        for role in roles:
            if role == " ":
                x += width + gap
                continue
            name = names[role] if role != "D" else f"{names['A']}:{names['B']}"
            counts[role] = counts.get(role, 0) + 1
            size = dummy if role == "D" and dummy else (width, height)
            self.place(f"{role} {name} {counts[role]}", x, y, *size, pmos)
            x += size[0] + gap
        return x

    def ring(self, x1, y1, x2, y2, width, kind, gap=None):
        """A tap ring whose inner edge is the box; gap opens the top side by that much at its middle."""
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y1, x1, y2),
                 (x2, y1, x2 + width, y2)]
        if gap:
            middle = (x1 + x2) / 2
            sides += [(x1 - width, y2, middle - gap / 2, y2 + width), (middle + gap / 2, y2, x2 + width, y2 + width)]
        else:
            sides.append((x1 - width, y2, x2 + width, y2 + width))
        for side in sides:
            self.box("Activ", *side)
            if kind == "p":
                self.box("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        if kind == "n":
            self.box("NWell", x1 - width - 1, y1 - width - 1, x2 + width + 1, y2 + width + 1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def pair(rows, width=2.0, height=4.0, pmos=True, ring=0.5, gap=None, dummy=None, shift=(0.0, 0.0)):
    """Rows of a matched pair M3 (A) and M4 (B), from the bottom, in a ring of the right tap."""
    sketch = Sketch()
    names = {"A": "M3", "B": "M4"}
    right = 0.0
    for index, roles in enumerate(rows):
        right = max(right, sketch.row(roles, names, 1.0, 1.0 + index * (height + 1.0), width, height, pmos,
                                      dummy=dummy))
    top = 1.0 + len(rows) * (height + 1.0)
    if ring:
        sketch.ring(0.0, 0.0, right, top, ring, "n" if pmos else "p", gap)
    if shift != (0.0, 0.0):
        moved = [instance for instance in sketch.top.each_inst() if instance.property(PROPERTY_UNIT).startswith("B")]
        moved[0].transform(db.DTrans(*shift))
    return sketch


def two_pairs(first, second):
    """Two pairs side by side, each a dict of pair() keywords with names and an x offset."""
    sketch = Sketch()
    for spec in (first, second):
        names = spec["names"]
        width, height = spec.get("width", 2.0), spec.get("height", 4.0)
        x0 = spec["x"]
        right = sketch.row(spec["roles"], names, x0 + 1.0, 1.0, width, height, spec.get("pmos", False),
                           dummy=spec.get("dummy"))
        sketch.ring(x0, 0.0, right, height + 2.0, spec.get("ring", 0.5), "n" if spec.get("pmos") else "p",
                    spec.get("gap"))
        if "shift" in spec:
            label = f"B {names['B']} 1"
            for instance in sketch.top.each_inst():
                if instance.property(PROPERTY_UNIT) == label:
                    instance.transform(db.DTrans(*spec["shift"]))
    return sketch


def latch_up(n_plus, tie=(0.0, 0.0, 1.0, 1.0)):
    """One substrate tie and N+ boxes (x1, y1, x2, y2) in um."""
    sketch = Sketch(base=False)
    sketch.box("Metal1", -1, -1, 0, 0)
    sketch.box("Metal2", -1, -1, 0, 0)
    sketch.box("NWell", 500, 500, 501, 501)
    if tie:
        sketch.box("Activ", *tie)
        sketch.box("pSD", tie[0] - 0.1, tie[1] - 0.1, tie[2] + 0.1, tie[3] + 0.1)
    else:
        sketch.box("Activ", 400, 400, 401, 401)
        sketch.box("pSD", 399.9, 399.9, 401.1, 401.1)
        sketch.box("NWell", 399, 399, 402, 402)
    for box in n_plus:
        sketch.box("Activ", *box)
    return sketch


def wide_lines(layer, pairs):
    """Pairs of a wide line and a narrow neighbour: (width, run, space, x) each, the neighbour above."""
    sketch = Sketch()
    for width, run, space, x in pairs:
        sketch.box(layer, x, 0.0, x + run, width)
        sketch.box(layer, x, width + space, x + run, width + space + 0.2)
    return sketch
