# Layout primitives of volinv blocks

import math
from pathlib import Path

import klayout.db as db

from volinv import packing, records
from volinv.packing import BLOCK_GAP, COLUMN_GAP, LANE_PITCH

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PROPERTY_UNIT = 1

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

MOS_PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RES_PCELLS = {"rppd": "rppd", "rhigh": "rhigh", "rsil": "rsil"}

GRID = 0.005
UNIT_GAP = 1.0
TRACK_FIRST = 0.75
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
LANE_WIDTH = 0.3
STRIP_WIDTH = 0.2
RING_WIDTH = 0.5
RING_CLEARANCE = 0.4
RING_CONTACT_PITCH = 0.5
CONTACT = 0.16
CONTACT_SPACE = 0.18
BAR_HEIGHT = 0.46
BUS_MARGIN = 0.5
BUS_PITCH = 0.5
BUS_WIDTH = 0.28
TRUNK_SPACE = 1.0
CHAIN_GAP = 1.0
CHAIN_HEIGHT = 12.0
PIN_LENGTH = 1.0

# SalBlock space (Sal.b) between resistor pieces, pSD space (pSD.b) between their rows
PIECE_SPACE = 0.42
PIECE_ROW_SPACE = 0.45

# oxide beyond the ring (TGO.a), well beyond an n-tap inside thick oxide (NW.e1)
OXIDE_MARGIN = 0.3
WELL_MARGIN = 0.62
PSD_MARGIN = 0.18


class LayoutError(Exception):
    """A record or a placement that the generator cannot draw."""


def say(message):
    print(f"volinv.layout: {message}", flush=True)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    """Format a length in um as a PCell parameter string."""
    return f"{round(value, 4):g}u"


# Design record

def load_record(path):
    try:
        record = records.load(path)
    except records.RecordError as error:
        raise LayoutError(str(error)) from None
    for table, models in (("mos", MOS_PCELLS), ("res", RES_PCELLS)):
        for entry in record[table]:
            if entry["model"] not in models:
                raise LayoutError(f"{path} [[{table}]] {entry['name']}: model {entry['model']} has no PCell here")
    for mos in record["mos"]:
        finger = mos["w_um"] / mos["ng"]
        if finger < 0.3:
            raise LayoutError(f"{path} [[mos]] {mos['name']}: finger width {finger:g} um is below 0.3 um, "
                              "where the PCell draws no contacts")
    return record


# Library cells

class MosCell:
    def __init__(self, layout, layers, model, w, l, ng):
        self.cell = layout.create_cell(MOS_PCELLS[model], LIBRARY, {"w": um(w), "l": um(l), "ng": ng})
        if self.cell is None:
            raise LayoutError(f"PCell {MOS_PCELLS[model]} not found in {LIBRARY}")
        self.active = merged_bbox(layout, self.cell, layers["Activ"])
        self.fingers = sorted(shape_boxes(layout, self.cell, layers["GatPoly"]), key=lambda box: box.left)
        self.strips = sorted(shape_boxes(layout, self.cell, layers["Metal1"]), key=lambda box: box.left)
        if len(self.fingers) != ng or len(self.strips) != ng + 1:
            raise LayoutError(f"{MOS_PCELLS[model]} w={w} l={l} ng={ng}: expected {ng} gates and "
                              f"{ng + 1} source/drain strips, found {len(self.fingers)} and {len(self.strips)}")


class ResCell:
    def __init__(self, layout, layers, model, w, l):
        self.cell = layout.create_cell(RES_PCELLS[model], LIBRARY, {"w": um(w), "l": um(l), "b": 0})
        if self.cell is None:
            raise LayoutError(f"PCell {RES_PCELLS[model]} not found in {LIBRARY}")
        self.bbox = self.cell.dbbox()
        self.pads = sorted(shape_boxes(layout, self.cell, layers["Metal1"]), key=lambda box: box.bottom)
        if len(self.pads) != 2:
            raise LayoutError(f"{model} w={w} l={l}: expected two terminal pads, found {len(self.pads)}")


def shape_boxes(layout, cell, layer):
    boxes = []
    iterator = cell.begin_shapes_rec(layer)
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def merged_bbox(layout, cell, layer):
    total = db.DBox()
    for box in shape_boxes(layout, cell, layer):
        total += box
    return total


# Blocks in their own coordinates

class Block:
    def __init__(self, name, side):
        self.name = name
        self.side = side
        self.boxes = []
        self.instances = []
        self.exits = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2)))))

    def via(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def instance(self, cell, trans, label=None):
        self.instances.append((cell, trans, label))

    def bbox(self):
        total = db.DBox()
        for _, box in self.boxes:
            total += box
        for cell, trans, _ in self.instances:
            total += cell.dbbox().transformed(trans)
        return total

    def emit(self, top, layers, trans):
        for layer, box in self.boxes:
            top.shapes(layers[layer]).insert(box.transformed(trans))
        for cell, local, label in self.instances:
            array = db.DCellInstArray(cell.cell_index(), trans * local)
            instance = top.insert(array)
            if label:
                instance.set_property(PROPERTY_UNIT, label)


def channel(block, pins, rail, start):
    """Draw Metal2 tracks downward from start and join every pin to its net's track."""
    nets = [] if rail is None else [rail]
    for pin in pins:
        if pin["net"] not in nets:
            nets.append(pin["net"])
    track_y = {net: snap(start - index * TRACK_PITCH) for index, net in enumerate(nets)}
    for pin in pins:
        y = track_y[pin["net"]]
        x = pin["x"]
        block.box("Metal1", x - pin["width"] / 2, y, x + pin["width"] / 2, pin["top"])
        block.via(x, y)
    return nets, track_y


def finish_exits(block, nets, track_y, pins, edge, far):
    """Run each track to the exit edge of the block and record it as an exit."""
    for net in nets:
        xs = [pin["x"] for pin in pins if pin["net"] == net]
        if far is not None and net == block.rail:
            xs.append(far)
        y = track_y[net]
        if block.side == "right":
            start = min(xs) - 0.3
            block.box("Metal2", start, y - TRACK_WIDTH / 2, edge, y + TRACK_WIDTH / 2)
        else:
            start = max(xs) + 0.3
            block.box("Metal2", edge, y - TRACK_WIDTH / 2, start, y + TRACK_WIDTH / 2)
        block.exits.append((net, y))


# MOS rows

def centroid_order(count_a, count_b):
    """Roles of one row that read the same from either end, so that A and B share the row's centre."""
    if count_a % 2 and count_b % 2:
        raise LayoutError(f"{count_a} A and {count_b} B units cannot share a centre in one row")
    if count_b % 2:
        return ["A"] * (count_a // 2) + ["B"] * count_b + ["A"] * (count_a // 2)
    if count_a % 2:
        return ["B"] * (count_b // 2) + ["A"] * count_a + ["B"] * (count_b // 2)
    outer = math.ceil(count_a / 4)
    half = ["A"] * outer + ["B"] * (count_b // 2) + ["A"] * (count_a // 2 - outer)
    return half + half[::-1]


def unit_size(entry):
    return (entry["model"], entry["w_um"], entry["l_um"], entry["ng"])


def pair_rows(names, devices, count, dummy):
    """Matched units in rows of equal make-up, a dummy at each row end."""
    first, second = devices[names[0]], devices[names[1]]
    if first["model"] != second["model"]:
        raise LayoutError(f"{names[0]} and {names[1]} must share a model to be matched")
    if first["units"] % count or second["units"] % count:
        raise LayoutError(f"{names[0]} ({first['units']} units) and {names[1]} ({second['units']} units) "
                          f"do not split evenly over {count} rows")
    if dummy == "unit":
        dummy_size = unit_size(first)
    else:
        dummy_size = (first["model"], first["w_um"] / first["ng"], first["l_um"], 1)
    counters = {"A": 0, "B": 0}
    rows = []
    for index in range(count):
        row = [{"role": "D", "device": None, "size": dummy_size, "unit": 2 * index}]
        for role in centroid_order(first["units"] // count, second["units"] // count):
            entry = first if role == "A" else second
            row.append({"role": role, "device": entry, "unit": counters[role], "size": unit_size(entry)})
            counters[role] += 1
        row.append({"role": "D", "device": None, "size": dummy_size, "unit": 2 * index + 1})
        rows.append(row)
    return rows


def unit_rows(plan, devices):
    names = plan["devices"]
    if plan["kind"] == "pair":
        return pair_rows(names, devices, plan.get("rows", 1), plan.get("dummy", "finger"))
    row = []
    for name in names:
        entry = devices[name]
        row += [{"role": "U", "device": entry, "unit": unit, "size": unit_size(entry)}
                for unit in range(entry["units"])]
    return [row]


def block_model(name, rows):
    """The one model and bulk net of a block's units."""
    slots = [slot for row in rows for slot in row]
    models = {slot["size"][0] for slot in slots}
    rails = {slot["device"]["b"] for slot in slots if slot["device"] is not None}
    if len(models) != 1 or len(rails) != 1:
        raise LayoutError(f"block {name}: devices must share one model and one bulk net, "
                          f"found {sorted(models)} and {sorted(rails)}")
    return models.pop(), rails.pop()


def row_width(row, cells):
    return UNIT_GAP + sum(cells.mos(*slot["size"]).active.width() + UNIT_GAP for slot in row)


def place_units(block, row, cells, names):
    """Place the units of a row left to right in one orientation, the active areas on y = 0."""
    x = UNIT_GAP
    for slot in row:
        cell = cells.mos(*slot["size"])
        dx, dy = x - cell.active.left, -cell.active.bottom
        move = db.DTrans(dx, dy)
        slot["active"] = cell.active.transformed(move)
        slot["fingers"] = [box.transformed(move) for box in cell.fingers]
        slot["strips"] = [box.transformed(move) for box in cell.strips]
        if slot["device"] is None:
            label = f"D {':'.join(names)} {slot['unit']}"
        else:
            label = f"{slot['role']} {slot['device']['name']} {slot['unit']}"
        block.instance(cell.cell, db.DCplxTrans(1, 0, False, dx, dy), label)
        x += cell.active.width() + UNIT_GAP


def gate_groups(row, kind, rail):
    """Runs of adjacent units whose gates share one strap; a pair joins neighbours on the same gate net."""
    groups = []
    for index, slot in enumerate(row):
        if slot["device"] is None:
            groups.append({"slots": [slot], "net": rail, "dummy": "left" if index == 0 else "right"})
            continue
        gate = slot["device"]["g"]
        last = groups[-1] if groups else None
        if kind == "pair" and last and last["dummy"] is None and last["net"] == gate:
            last["slots"].append(slot)
        else:
            groups.append({"slots": [slot], "net": gate, "dummy": None})
    return groups


def gate_bar(block, slot, top):
    """Join the fingers of a unit with a poly bar at height top and contact it."""
    fingers = slot["fingers"]
    bar_top = top + BAR_HEIGHT
    block.box("GatPoly", fingers[0].left, max(finger.top for finger in fingers), fingers[-1].right, bar_top)
    for finger in fingers:
        if finger.top < top:
            block.box("GatPoly", finger.left, finger.top, finger.right, bar_top)
        for cx in contact_row(finger.left + 0.1, finger.right - 0.1):
            block.box("Cont", cx, top + 0.15, cx + CONTACT, top + 0.15 + CONTACT)


def draw_gates(block, groups, kind, ring_left, ring_right):
    """Draw gate bars and straps; dummies strap to the ring, others drop to their track at both ends of a pair."""
    pins = []
    strap_top = 0.0
    for group in groups:
        top = max(finger.top for slot in group["slots"] for finger in slot["fingers"])
        for slot in group["slots"]:
            gate_bar(block, slot, top)
        first, last = group["slots"][0], group["slots"][-1]
        left, right = first["fingers"][0].left, last["fingers"][-1].right
        drops = []
        if group["dummy"] == "left":
            left = ring_left
        elif group["dummy"] == "right":
            right = ring_right
        else:
            drops.append(snap(first["active"].left - UNIT_GAP / 2))
            if kind == "pair":
                drops.append(snap(last["active"].right + UNIT_GAP / 2))
        for drop in drops:
            left = min(left, drop - LANE_WIDTH / 2)
            right = max(right, drop + LANE_WIDTH / 2)
        block.box("Metal1", left, top + 0.07, right, top + 0.39)
        strap_top = max(strap_top, top + 0.39)
        pins += [{"net": group["net"], "x": drop, "top": top + 0.39, "width": LANE_WIDTH} for drop in drops]
    return pins, strap_top


def strip_pins(row, rail):
    """Source and drain strips, alternating from the source on the left; dummy strips go to the rail."""
    pins = []
    for slot in row:
        entry = slot["device"]
        for index, strip in enumerate(slot["strips"]):
            if entry is None:
                net = rail
            else:
                net = entry["s"] if index % 2 == 0 else entry["d"]
            pins.append({"net": net, "x": snap(strip.center().x), "top": 0.25, "width": STRIP_WIDTH})
    return pins


def mos_row(row, plan, rail, ring_left, ring_right, cells):
    """One row of units with its gates and tracks, the active areas on y = 0."""
    part = Block(plan["name"], None)
    place_units(part, row, cells, plan["devices"])
    pins, strap_top = draw_gates(part, gate_groups(row, plan["kind"], rail), plan["kind"], ring_left, ring_right)
    pins += strip_pins(row, rail)

    # Run tracks over the active area that every unit of the row reaches, else below the row.
    inside = min(slot["active"].height() for slot in row) - 0.45
    nets, track_y = channel(part, pins, rail, snap(inside if inside >= 0.3 else -TRACK_FIRST))
    bottom = min(min(track_y.values()) - TRACK_WIDTH / 2, -0.4)
    return {"part": part, "pins": pins, "nets": nets, "tracks": track_y, "bottom": bottom, "top": strap_top}


def stack_rows(block, rows):
    """Move the rows into the block one above the other, a tap bar apart, and return the bars."""
    bars = []
    y = None
    for row in rows:
        if y is None:
            shift = 0.0
        else:
            bar_bottom = snap(y + RING_CLEARANCE + 0.05)
            bars.append((bar_bottom, bar_bottom + RING_WIDTH))
            shift = snap(bar_bottom + RING_WIDTH + RING_CLEARANCE + 0.05 - row["bottom"])
        move = db.DCplxTrans(1, 0, False, 0, shift)
        block.boxes += [(layer, box.transformed(move)) for layer, box in row["part"].boxes]
        block.instances += [(cell, move * trans, label) for cell, trans, label in row["part"].instances]
        row["tracks"] = {net: snap(value + shift) for net, value in row["tracks"].items()}
        row["bottom"] = snap(row["bottom"] + shift)
        row["top"] = y = snap(row["top"] + shift)
    return bars


def centroid(boxes):
    """Area-weighted centre of a group of unit boxes."""
    area = sum(box.area() for box in boxes)
    if area <= 0:
        raise LayoutError("no unit boxes to take a centroid of")
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def check_centroid(groups):
    """Raise unless the unit boxes of both devices share one centroid within a grid step."""
    (name_a, boxes_a), (name_b, boxes_b) = groups.items()
    (xa, ya), (xb, yb) = centroid(boxes_a), centroid(boxes_b)
    if abs(xa - xb) > GRID + 1e-9 or abs(ya - yb) > GRID + 1e-9:
        raise LayoutError(f"centroids of {name_a} ({xa:.3f}, {ya:.3f}) and {name_b} ({xb:.3f}, {yb:.3f}) "
                          f"differ by more than {GRID} um")
    return (xa, ya), (xb, yb)


def unit_boxes(block, names):
    groups = {name: [] for name in names}
    for cell, trans, label in block.instances:
        role, name, _ = label.split()
        if role in ("A", "B"):
            groups[name].append(cell.dbbox().transformed(trans))
    return groups


def guard_ring(block, inner, bars, pmos):
    """Draw the ring and the tap bars across it, and return the ring's outer box.

    The taps are drawn here instead of ntap1 or ptap1 cells, whose nBuLay and substrate marks do not
    suit a ring (NBL.a). The bars between rows keep every p+ active within 20 um of an n-tap (LU.a).
    """
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    sides += [db.DBox(inner.left, bottom, inner.right, top) for bottom, top in bars]
    for side in sides:
        block.box("Activ", side.left, side.bottom, side.right, side.top)
        block.box("Metal1", side.left, side.bottom, side.right, side.top)
        if not pmos:
            grown = side.enlarged(PSD_MARGIN, PSD_MARGIN)
            block.box("pSD", grown.left, grown.bottom, grown.right, grown.top)

    # place contacts along every strip
    half = RING_WIDTH / 2
    rows = [(outer.bottom + half, outer), (outer.top - half, outer)] + [(bottom + half, inner) for bottom, _ in bars]
    for y, span in rows:
        for cx in contact_row(span.left + 0.1, span.right - 0.1, RING_CONTACT_PITCH):
            block.box("Cont", cx, y - CONTACT / 2, cx + CONTACT, y + CONTACT / 2)
    for x in (outer.left + half, outer.right - half):
        for cy in contact_row(inner.bottom + 0.1, inner.top - 0.1, RING_CONTACT_PITCH):
            block.box("Cont", x - CONTACT / 2, cy, x + CONTACT / 2, cy + CONTACT)

    # cover with oxide and well
    oxide = outer.enlarged(OXIDE_MARGIN, OXIDE_MARGIN)
    block.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if pmos:
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        block.box("NWell", well.left, well.bottom, well.right, well.top)
    return outer


def mos_block(plan, devices, cells, side):
    """Rows of MOS units inside one guard ring, gates above each row, its tracks over or below it."""
    block = Block(plan["name"], side)
    rows = unit_rows(plan, devices)
    model, block.rail = block_model(plan["name"], rows)
    ring_left = -RING_CLEARANCE
    ring_right = max(row_width(row, cells) for row in rows) + RING_CLEARANCE
    drawn = [mos_row(row, plan, block.rail, ring_left, ring_right, cells) for row in rows]
    bars = stack_rows(block, drawn)

    # A record whose pair units differ in size is still drawn, so that the tests and checks see the miss.
    if plan["kind"] == "pair":
        try:
            check_centroid(unit_boxes(block, plan["devices"]))
        except LayoutError as error:
            say(f"warning: block {plan['name']}: {error}")

    # draw one ring around every row
    inner = db.DBox(ring_left, drawn[0]["bottom"] - RING_CLEARANCE - 0.05,
                    ring_right, drawn[-1]["top"] + RING_CLEARANCE + 0.05)
    outer = guard_ring(block, inner, bars, model == "sg13_hv_pmos")

    # tie each rail track to the ring and run every track to the exit edge
    half = RING_WIDTH / 2
    near = outer.right - half if side == "right" else outer.left + half
    far = outer.left + half if side == "right" else outer.right - half
    edge = block.bbox().right if side == "right" else block.bbox().left
    for row in drawn:
        block.via(near, row["tracks"][block.rail])
        block.via(far, row["tracks"][block.rail])
    for row in drawn:
        finish_exits(block, row["nets"], row["tracks"], row["pins"], edge, far)
    return block


def contact_row(left, right, pitch=CONTACT + CONTACT_SPACE):
    """Left edges of contacts centred in [left, right]."""
    count = max(1, int((right - left - CONTACT) // pitch) + 1)
    span = CONTACT + (count - 1) * pitch
    start = snap((left + right) / 2 - span / 2)
    return [snap(start + index * pitch) for index in range(count)]


# Resistor chains

def chain_vertical(block, entry, cell, pins, height):
    """Pieces standing upright, folded into rows of an odd count so that rows join end to end."""
    count = entry["units"]
    box = cell.bbox
    pitch_x = box.width() + PIECE_SPACE
    pitch_y = box.height() + PIECE_ROW_SPACE
    rows_max = max(1, int((height + PIECE_ROW_SPACE) // pitch_y))
    columns = math.ceil(count / rows_max)
    if math.ceil(count / columns) > 1 and columns % 2 == 0:
        columns += 1
    pads = []
    for k in range(count):
        row, j = divmod(k, columns)
        column = j if row % 2 == 0 else columns - 1 - j
        dx = snap(column * pitch_x - box.left)
        dy = snap(row * pitch_y - box.bottom)
        move = db.DTrans(dx, dy)
        block.instance(cell.cell, db.DCplxTrans(1, 0, False, dx, dy), f"R {entry['name']} {k}")
        bottom, top = (pad.transformed(move) for pad in cell.pads)
        if j % 2 == 0:
            pads.append({"in": bottom, "out": top, "row": row, "out_low": False})
        else:
            pads.append({"in": top, "out": bottom, "row": row, "out_low": True})
    for k in range(count - 1):
        out, nxt = pads[k]["out"], pads[k + 1]["in"]
        block.box("Metal1", min(out.left, nxt.left), min(out.bottom, nxt.bottom),
                  max(out.right, nxt.right), max(out.top, nxt.top))
    right = columns * pitch_x - PIECE_SPACE
    first, last = pads[0], pads[-1]
    pins.append({"net": entry["plus"], "x": snap(first["in"].center().x), "top": first["in"].center().y,
                 "width": LANE_WIDTH})
    side_pins = []
    if last["row"] == 0 and last["out_low"]:
        pins.append({"net": entry["minus"], "x": snap(last["out"].center().x), "top": last["out"].center().y,
                     "width": LANE_WIDTH})
    else:
        side_pins.append(("right" if last["row"] % 2 == 0 else "left", last["out"], entry["minus"]))
    return side_lanes(block, side_pins, 0.0, right, pins)


def chain_horizontal(block, entry, cell, pins, height):
    """Pieces lying down in stacks of an odd count, joined at alternate ends, the stacks side by side."""
    count = entry["units"]
    box = cell.bbox.transformed(db.DCplxTrans(1, 90, False, 0, 0))
    pitch_x = box.width() + PIECE_SPACE
    pitch_y = box.height() + PIECE_SPACE
    per_stack = min(count, max(1, int((height + PIECE_SPACE) // pitch_y)))
    if per_stack < count and per_stack % 2 == 0:
        per_stack = max(1, per_stack - 1)

    # The last piece must end on the right unless the chain is one stack, so that its lane stays clear.
    while per_stack < count:
        last = (count - 1) % per_stack
        if (count - 1) // per_stack == 0 or last % 2 == 0:
            break
        per_stack += 2
    per_stack = min(per_stack, count)
    pads = []
    for k in range(count):
        stack, position = divmod(k, per_stack)
        level = position if stack % 2 == 0 else per_stack - 1 - position
        dx = snap(stack * pitch_x - box.left)
        dy = snap(level * pitch_y - box.bottom)
        trans = db.DCplxTrans(1, 90, False, dx, dy)
        block.instance(cell.cell, trans, f"R {entry['name']} {k}")
        left, right = sorted((pad.transformed(trans) for pad in cell.pads), key=lambda pad: pad.left)
        if position % 2 == 0:
            pads.append({"in": left, "out": right, "side": "right"})
        else:
            pads.append({"in": right, "out": left, "side": "left"})
    for k in range(count - 1):
        out, nxt = pads[k]["out"], pads[k + 1]["in"]
        block.box("Metal1", min(out.left, nxt.left), min(out.bottom, nxt.bottom),
                  max(out.right, nxt.right), max(out.top, nxt.top))
    stacks = math.ceil(count / per_stack)
    right = (stacks - 1) * pitch_x + box.width()
    side_pins = [("left", pads[0]["in"], entry["plus"]), (pads[-1]["side"], pads[-1]["out"], entry["minus"])]
    return side_lanes(block, side_pins, 0.0, right, pins)


def side_lanes(block, side_pins, left, right, pins):
    """Jog each side pin out to a lane beside the chain; higher pins take outer lanes."""
    extent = [left, right]
    for side in ("left", "right"):
        chosen = sorted((pin for pin in side_pins if pin[0] == side), key=lambda pin: pin[1].center().y)
        for index, (_, pad, net) in enumerate(chosen):
            if side == "right":
                x = snap(right + 0.6 + index * LANE_PITCH)
                extent[1] = x + LANE_WIDTH / 2
            else:
                x = snap(left - 0.6 - index * LANE_PITCH)
                extent[0] = x - LANE_WIDTH / 2
            y = snap(pad.center().y)
            block.box("Metal1", min(x, pad.center().x) - LANE_WIDTH / 2, y - 0.15,
                      max(x, pad.center().x) + LANE_WIDTH / 2, y + 0.15)
            pins.append({"net": net, "x": x, "top": y + 0.15, "width": LANE_WIDTH})
    return extent


def res_block(plan, devices, cells, side):
    """Resistor chains side by side, tracks below."""
    block = Block(plan["name"], side)
    block.rail = None
    height = plan.get("height", CHAIN_HEIGHT)
    pins = []
    x = 0.0
    for chain_name in plan["devices"]:
        entry = devices[chain_name]
        cell = cells.res(entry["model"], entry["w_um"], entry["l_um"])
        part = Block(chain_name, side)
        part_pins = []
        draw = chain_vertical if cell.bbox.height() <= height else chain_horizontal
        left, right = draw(part, entry, cell, part_pins, height)
        shift = x - left
        move = db.DCplxTrans(1, 0, False, shift, 0)
        block.boxes += [(layer, box.transformed(move)) for layer, box in part.boxes]
        block.instances += [(instance, move * trans, label) for instance, trans, label in part.instances]
        pins += [dict(pin, x=snap(pin["x"] + shift)) for pin in part_pins]
        x = snap(right + shift + CHAIN_GAP)
    nets, track_y = channel(block, pins, None, block.bbox().bottom - TRACK_FIRST)
    edge = block.bbox().right if side == "right" else block.bbox().left
    finish_exits(block, nets, track_y, pins, edge, None)
    return block


class Cells:
    def __init__(self, layout, layers):
        self.layout = layout
        self.layers = layers
        self.cache = {}

    def mos(self, model, w, l, ng):
        key = ("mos", model, w, l, ng)
        if key not in self.cache:
            self.cache[key] = MosCell(self.layout, self.layers, model, w, l, ng)
        return self.cache[key]

    def res(self, model, w, l):
        key = ("res", model, w, l)
        if key not in self.cache:
            self.cache[key] = ResCell(self.layout, self.layers, model, w, l)
        return self.cache[key]


# Floorplan

# A floorplan is a list of groups. A group names its kind ("pair", "row" or "chains") and devices. A pair
# takes end dummies of one "finger" or of a whole "unit" and folds into "rows", and a chains block folds its
# pieces within "height" um; either may list several values, and the packer picks one.
KINDS = ("pair", "row", "chains")
DUMMY_SIZES = ("finger", "unit")
OPTIONS = {"pair": ("rows", 1), "chains": ("height", CHAIN_HEIGHT)}


def group_name(plan):
    return "_".join(plan["devices"])


def variants(plan):
    """The plans of one group with a single value for its folding option."""
    if plan["kind"] not in OPTIONS:
        return [dict(plan, name=group_name(plan))]
    key, default = OPTIONS[plan["kind"]]
    values = plan.get(key, default)
    values = list(values) if isinstance(values, (list, tuple)) else [values]
    return [dict(plan, name=group_name(plan), **{key: value}) for value in values]


def check_floorplan(devices, groups):
    """Raise unless the floorplan is well formed and places every device of the record exactly once."""
    planned = []
    for plan in groups:
        names = plan.get("devices") or []
        where = f"floorplan group {'_'.join(names) or '(no devices)'}"
        if not names:
            raise LayoutError(f"{where} places no device")
        if plan.get("kind") not in KINDS:
            raise LayoutError(f"{where}: kind {plan.get('kind')!r} is not one of {', '.join(KINDS)}")
        if plan["kind"] == "pair" and len(names) != 2:
            raise LayoutError(f"{where}: a pair needs two devices, found {len(names)}")
        if plan.get("dummy", "finger") not in DUMMY_SIZES:
            raise LayoutError(f"{where}: dummy {plan['dummy']!r} is not one of {', '.join(DUMMY_SIZES)}")
        for variant in variants(plan):
            key = OPTIONS.get(plan["kind"], (None,))[0]
            value = variant.get(key)
            if key and not (isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0):
                raise LayoutError(f"{where}: {key} {value!r} is not a positive number")
        planned += names
    twice = sorted({device for device in planned if planned.count(device) > 1})
    if twice:
        raise LayoutError(f"the floorplan places {', '.join(twice)} more than once")
    missing = [device for device in planned if device not in devices]
    if missing:
        raise LayoutError(f"the record has no device {', '.join(missing)}, which the floorplan places")
    unplaced = [device for device in devices if device not in planned]
    if unplaced:
        raise LayoutError(f"the floorplan has no place for {', '.join(unplaced)}")


class Drawn:
    """Blocks drawn once for each variant and exit side."""

    def __init__(self, devices, cells):
        self.devices = devices
        self.cells = cells
        self.blocks = {}

    def get(self, plan, side):
        key = (plan["name"], repr(sorted(plan.items())), side)
        if key not in self.blocks:
            draw = res_block if plan["kind"] == "chains" else mos_block
            self.blocks[key] = draw(plan, self.devices, self.cells, side)
        return self.blocks[key]


def packing_groups(groups, drawn):
    """Each group with the size and exits of every variant, and the variants by group and index."""
    found = []
    options = {}
    for plan in groups:
        shapes = []
        for index, variant in enumerate(variants(plan)):
            block = drawn.get(variant, "left")
            box = block.bbox()
            say(f"block {variant['name']} {describe_variant(variant)}: {len(block.instances)} instances, "
                f"{len(block.exits)} exits, {box.width():.2f} x {box.height():.2f} um")
            shapes.append(packing.Shape(snap(box.width()), snap(box.height()),
                                        tuple(net for net, _ in block.exits), index))
            options[(variant["name"], index)] = variant
        found.append(packing.Group(group_name(plan), tuple(shapes)))
    return found, options


def describe_variant(plan):
    key = OPTIONS.get(plan["kind"], (None,))[0]
    return f"({key} {plan[key]:g})" if key else "(one row)"


def place_column(column, blocks, row):
    """Stack a column's shelves from the bus edge at y = 0 and collect the exits of each channel."""
    flip = db.DCplxTrans(1, 0, row == "bottom", 0, 0)
    shelves = [[(place, blocks[place], blocks[place].bbox().transformed(flip)) for place in shelf]
               for shelf in column.shelves]
    inner = max(sum(box.width() for _, _, box in shelf) + BLOCK_GAP * (len(shelf) - 1) for shelf in shelves)
    nets = {side: [] for side in packing.SIDES}
    for shelf in shelves:
        for place, block, _ in shelf:
            for net, _ in block.exits:
                if net not in nets[place.side]:
                    nets[place.side].append(net)
    return shelves, inner, nets, flip


def layout_plan(plan, blocks, routed, reversed_rows=()):
    """Transforms of every block and the lanes of every channel, rows in their own coordinates.

    A channel's lanes follow the order of its exits from the bus outward, or the reverse in the rows named.
    """
    placed = []
    lanes = []
    heights = {}
    for row, columns in zip(packing.ROWS, plan.rows):
        x0 = 0.0
        heights[row] = 0.0
        for column in columns:
            shelves, inner, nets, flip = place_column(column, blocks, row)
            nets = {side: [net for net in found if net in routed] for side, found in nets.items()}
            if row in reversed_rows:
                nets = {side: found[::-1] for side, found in nets.items()}
            left = packing.channel_width(len(nets["left"]))
            edges = {"left": snap(x0 + left), "right": snap(x0 + left + inner)}
            channel = {}
            for side, sign in (("left", -1), ("right", 1)):
                for index, net in enumerate(nets[side]):
                    lane = {"net": net, "x": snap(edges[side] + sign * (index + 1) * LANE_PITCH), "row": row,
                            "exits": []}
                    channel[(side, net)] = lane
                    lanes.append(lane)
            y = 0.0
            for shelf in shelves:
                height = max(box.height() for _, _, box in shelf)
                for place, block, box in shelf:
                    dx = edges["left"] - box.left if place.side == "left" else edges["right"] - box.right
                    dy = y - box.bottom if row == "top" else y - box.top
                    trans = db.DCplxTrans(1, 0, False, dx, dy) * flip
                    placed.append((row, block, trans))
                    for net, y_local in block.exits:
                        if (place.side, net) in channel:
                            y_exit = snap((trans * db.DPoint(0, y_local)).y)
                            channel[(place.side, net)]["exits"].append((y_exit, edges[place.side]))
                y = y + height + BLOCK_GAP if row == "top" else y - height - BLOCK_GAP
            heights[row] = max(heights[row], abs(y) - BLOCK_GAP)
            x0 = snap(x0 + left + inner + packing.channel_width(len(nets["right"])) + COLUMN_GAP)
    return placed, lanes, heights


def mark_ports(lanes, ports):
    """Group the lanes by net and run one lane of every port, below the bus where it can, to the edge."""
    by_net = {}
    for lane in lanes:
        by_net.setdefault(lane["net"], []).append(lane)
    absent = [port for port in ports if port not in by_net]
    if absent:
        raise LayoutError(f"ports {', '.join(absent)} reach no device")
    for port in ports:
        outward = sorted(by_net[port], key=lambda lane: (lane["row"] != "bottom", lane["x"]))
        outward[0]["port"] = True
    return by_net


def trunk_order(by_net, spans):
    """Pairs of nets whose trunks must be two tracks apart, the first above.

    A lane from the top row and one from the bottom row may share an x, so the top lane's trunk must lie
    above the bottom lane's for the two runs to stay apart.
    """
    above = set()
    for net, group in by_net.items():
        for other, other_group in by_net.items():
            if net == other or net not in spans or other not in spans:
                continue
            for lane in group:
                for low in other_group:
                    if (lane["row"], low["row"]) == ("top", "bottom") and abs(lane["x"] - low["x"]) < LANE_PITCH - 1e-6:
                        above.add((net, other))
    return above


def pack_trunks(by_net):
    """Pack the trunks of nets with more than one lane into bus tracks, top to bottom.

    Returns each such net's span, the y of its trunk and the height of the bus.
    """
    spans = {net: (min(lane["x"] for lane in group), max(lane["x"] for lane in group))
             for net, group in by_net.items() if len(group) > 1}
    above = trunk_order(by_net, spans)
    waiting = set(spans)
    tracks = []
    trunk = {}
    while waiting:
        ready = sorted((net for net in waiting if not any(high in waiting for high, low in above if low == net)),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            raise LayoutError(f"trunks of {', '.join(sorted(waiting))} cannot be ordered so that lanes of the "
                              "top and bottom rows stay apart")
        net = ready[0]
        waiting.remove(net)
        low, high = spans[net]
        index = max([trunk[upper] + 2 for upper, lower in above if lower == net] + [0])
        while index < len(tracks) and any(low <= end + TRUNK_SPACE and start <= high + TRUNK_SPACE
                                          for start, end in tracks[index]):
            index += 1
        while len(tracks) <= index:
            tracks.append([])
        tracks[index].append((low, high))
        trunk[net] = index
    bus_height = snap(2 * BUS_MARGIN + max(len(tracks) - 1, 0) * BUS_PITCH)
    trunk_y = {net: snap(bus_height - BUS_MARGIN - index * BUS_PITCH) for net, index in trunk.items()}
    return spans, trunk_y, bus_height


def lane_runs(lanes, trunk_y, bus_height, outer_edge):
    """The vertical run of every lane that joins two or more points, in layout coordinates."""
    runs = []
    for lane in lanes:
        shift = bus_height if lane["row"] == "top" else 0.0
        ends = [snap(y + shift) for y, _ in lane["exits"]]
        if lane["net"] in trunk_y:
            ends.append(trunk_y[lane["net"]])
        if lane.get("port"):
            ends.append(outer_edge[lane["row"]])
        if len(ends) < 2:
            continue
        low = min(ends) - (0.0 if lane.get("port") and lane["row"] == "bottom" else 0.145)
        high = max(ends) + (0.0 if lane.get("port") and lane["row"] == "top" else 0.145)
        runs.append((lane, low, high))
    return runs


def check_lanes(vertical):
    """Raise where two vertical lanes of different nets come closer than a lane pitch."""
    for index, (net, x, low, high) in enumerate(vertical):
        for other, x2, low2, high2 in vertical[index + 1:]:
            if net != other and abs(x - x2) < LANE_PITCH - 1e-6 and low < high2 + 0.5 and low2 < high + 0.5:
                raise LayoutError(f"lanes of {net} and {other} collide at x = {x:.2f} um")


class TopShapes:
    """Boxes and Via1 stacks drawn in the top cell on the grid."""

    def __init__(self, top, layers):
        self.top = top
        self.layers = layers

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                           snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def pin(self, net, x, edge, inward):
        self.box("Metal1.pin", x - LANE_WIDTH / 2, edge, x + LANE_WIDTH / 2, edge + inward * PIN_LENGTH)
        text = db.DText(net, db.DTrans(x, snap(edge + inward * PIN_LENGTH / 2)))
        self.top.shapes(self.layers["Metal1.text"]).insert(text)


def draw_lanes(shapes, runs, trunk_y, bus_height, outer_edge):
    """Draw the stubs from block edges, the lanes to their trunks and the port pins."""
    for lane, low, high in runs:
        net, x = lane["net"], lane["x"]
        shift = bus_height if lane["row"] == "top" else 0.0
        for y_exit, edge in lane["exits"]:
            y = snap(y_exit + shift)
            shapes.box("Metal2", edge, y - TRACK_WIDTH / 2, x + (0.15 if x > edge else -0.15), y + TRACK_WIDTH / 2)
            shapes.via(x, y)
        if net in trunk_y:
            shapes.via(x, trunk_y[net])
        if lane.get("port"):
            shapes.pin(net, x, outer_edge[lane["row"]], 1.0 if lane["row"] == "bottom" else -1.0)
        shapes.box("Metal1", x - LANE_WIDTH / 2, low, x + LANE_WIDTH / 2, high)


def draw_trunks(shapes, spans, trunk_y):
    for net, (low, high) in spans.items():
        y = trunk_y[net]
        shapes.box("Metal2", low - 0.3, y - BUS_WIDTH / 2, high + 0.3, y + BUS_WIDTH / 2)


def route(plan, options, drawn, ports):
    """Draw the blocks of a plan to their sides and route it, or raise where two lanes collide."""
    blocks = {}
    for columns in plan.rows:
        for column in columns:
            for shelf in column.shelves:
                for place in shelf:
                    blocks[place] = drawn.get(options[(place.group, place.shape.option)], place.side)
    exits = {}
    for block in blocks.values():
        for net, _ in block.exits:
            exits[net] = exits.get(net, 0) + 1
    routed = {net for net, count in exits.items() if count > 1} | set(ports)

    # try the lane orders until the trunks can be ordered
    failures = []
    for reversed_rows in ((), ("bottom",), ("top",), ("top", "bottom")):
        placed, lanes, heights = layout_plan(plan, blocks, routed, reversed_rows)
        by_net = mark_ports(lanes, ports)
        try:
            spans, trunk_y, bus_height = pack_trunks(by_net)
            break
        except LayoutError as error:
            failures.append(str(error))
    else:
        raise LayoutError(failures[0])
    outer_edge = {"top": snap(bus_height + heights["top"]), "bottom": snap(-heights["bottom"])}
    runs = lane_runs(lanes, trunk_y, bus_height, outer_edge)
    check_lanes([(lane["net"], lane["x"], low, high) for lane, low, high in runs])
    return {"placed": placed, "runs": runs, "spans": spans, "trunk_y": trunk_y, "bus_height": bus_height,
            "outer_edge": outer_edge}


def report_area(plan, routing, bbox):
    """Print the area of each group, the channels and bus, and the empty remainder."""
    groups = sum(place.shape.width * place.shape.height for columns in plan.rows for column in columns
                 for shelf in column.shelves for place in shelf)
    channels = sum((packing.channel_width(column.lanes[0]) + packing.channel_width(column.lanes[1]))
                   * column.height for columns in plan.rows for column in columns)
    bus = bbox.width() * routing["bus_height"]
    for columns in plan.rows:
        for column in columns:
            for shelf in column.shelves:
                for place in shelf:
                    say(f"group {place.group}: {place.shape.width:.2f} x {place.shape.height:.2f} um = "
                        f"{place.shape.width * place.shape.height:.0f} um2")
    say(f"area: groups {groups:.0f} um2, channels {channels:.0f} um2, bus {bus:.0f} um2, "
        f"empty {bbox.area() - groups - channels - bus:.0f} um2 of {bbox.area():.0f} um2")


def build(record, out, groups, max_aspect, candidates=8):
    """Pack the groups of the floorplan, draw the block of the record in a new layout and write it to out."""
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    if db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise LayoutError(f"PCell library {LIBRARY} is not loaded: check that KLAYOUT_PATH is "
                          "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout and read the kit's start-up messages above")
    layers = {name: layout.layer(db.LayerInfo(*pair)) for name, pair in LAYERS.items()}
    name = record["block"]["name"]
    ports = record["block"]["ports"]
    devices = {entry["name"]: entry for entry in record["mos"] + record["res"]}
    check_floorplan(devices, groups)
    drawn = Drawn(devices, Cells(layout, layers))
    found, options = packing_groups(groups, drawn)

    # pack, then take the first plan whose lanes route
    try:
        plans = packing.pack(found, ports, max_aspect, candidates=candidates)
    except packing.PackingError as error:
        raise LayoutError(str(error)) from None
    routing = None
    for rank, plan in enumerate(plans, 1):
        try:
            routing = route(plan, options, drawn, ports)
        except LayoutError as error:
            say(f"plan {rank} of {len(plans)} does not route: {error}")
            continue
        say(f"plan {rank} of {len(plans)}: " + packing.describe(plan)[0])
        for line in packing.describe(plan)[1:]:
            say(line)
        break
    if routing is None:
        raise LayoutError(f"none of the {len(plans)} best plans routes")

    # emit the blocks, the top row above the bus, then lanes and trunks
    top = layout.create_cell(name)
    for row, block, trans in routing["placed"]:
        dy = routing["bus_height"] if row == "top" else 0.0
        block.emit(top, layers, db.DCplxTrans(1, 0, False, 0, dy) * trans)
    shapes = TopShapes(top, layers)
    draw_lanes(shapes, routing["runs"], routing["trunk_y"], routing["bus_height"], routing["outer_edge"])
    draw_trunks(shapes, routing["spans"], routing["trunk_y"])
    say(f"bus: {len(routing['spans'])} trunks, {routing['bus_height']:.2f} um high")
    bbox = top.dbbox()
    report_area(plan, routing, bbox)
    say(f"top cell {name}: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2, "
        f"width over height {bbox.width() / bbox.height():.3f}")
    if bbox.width() / bbox.height() > max_aspect + 1e-9:
        raise LayoutError(f"the drawn block's width over height {bbox.width() / bbox.height():.3f} exceeds "
                          f"{max_aspect:g}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    say(f"wrote {out}")
    return layout
