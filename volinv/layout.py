# Layout generator of volinv_betaref

import math
import sys
from pathlib import Path

import klayout.db as db

# KLayout's own Python runs this script, so the package is found beside it rather than installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from volinv import records  # noqa: E402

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

# Columns above and below the routing bus, each a stack of blocks (nearest the bus first)
# whose tracks leave on the lane side of the column.
FLOORPLAN = {
    "top": [
        ("left", [("pair", "M3", "M4")]),
    ],
    "bottom": [
        ("right", [("chains", "RSTAR")]),
        ("right", [("pair", "M1", "M2")]),
        ("right", [("row", "MO", "S1", "S3")]),
        ("right", [("chains", "RFIX", "RSEG4", "RSEG3", "RSEG2", "RSEG1", "RSEG0")]),
        ("right", [("row", "SW0", "SW1", "SW2", "SW3", "SW4")]),
    ],
}

GRID = 0.005
UNIT_GAP = 1.0
TRACK_FIRST = 0.75
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
LANE_PITCH = 0.6
LANE_WIDTH = 0.3
STRIP_WIDTH = 0.2
RING_WIDTH = 0.5
RING_CLEARANCE = 0.4
RING_CONTACT_PITCH = 0.5
CONTACT = 0.16
CONTACT_SPACE = 0.18
BAR_HEIGHT = 0.46
BLOCK_GAP = 1.5
COLUMN_GAP = 1.5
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

def interleave(count_a, count_b):
    half = count_a // 2
    return ["A"] * half + ["B"] * count_b + ["A"] * (count_a - half)


def mos_block(name, kind, names, devices, cells, side):
    """A row of MOS units inside a guard ring, gates above, tracks below."""
    block = Block(name, side)
    slots = []
    if kind == "pair":
        first, second = devices[names[0]], devices[names[1]]
        if first["model"] != second["model"]:
            raise LayoutError(f"{names[0]} and {names[1]} must share a model to be matched")
        counters = {"A": 0, "B": 0}
        dummy = (first["model"], first["w_um"] / first["ng"], first["l_um"], 1)
        slots.append({"role": "D", "device": None, "size": dummy, "unit": 0})
        for role in interleave(first["units"], second["units"]):
            entry = first if role == "A" else second
            slots.append({"role": role, "device": entry, "unit": counters[role],
                          "size": (entry["model"], entry["w_um"], entry["l_um"], entry["ng"])})
            counters[role] += 1
        slots.append({"role": "D", "device": None, "size": dummy, "unit": 1})
    else:
        for device_name in names:
            entry = devices[device_name]
            for unit in range(entry["units"]):
                slots.append({"role": "U", "device": entry, "unit": unit,
                              "size": (entry["model"], entry["w_um"], entry["l_um"], entry["ng"])})

    placed = [slot for slot in slots if slot["device"] is not None]
    models = {slot["size"][0] for slot in slots}
    rails = {slot["device"]["b"] for slot in placed}
    if len(models) != 1 or len(rails) != 1:
        raise LayoutError(f"block {name}: devices must share one model and one bulk net, "
                          f"found {sorted(models)} and {sorted(rails)}")
    model = models.pop()
    block.rail = rails.pop()
    pmos = model == "sg13_hv_pmos"

    # place units
    x = UNIT_GAP
    for slot in slots:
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
    row_right = x
    ring_left, ring_right = -RING_CLEARANCE, row_right + RING_CLEARANCE

    # group gates of adjacent units that share a gate net
    groups = []
    for index, slot in enumerate(slots):
        if slot["device"] is None:
            groups.append({"slots": [slot], "net": block.rail, "dummy": index})
            continue
        gate = slot["device"]["g"]
        last = groups[-1] if groups else None
        if kind == "pair" and last and last["dummy"] is None and last["net"] == gate:
            last["slots"].append(slot)
        else:
            groups.append({"slots": [slot], "net": gate, "dummy": None})

    # draw gate bars, straps and drops
    pins = []
    strap_top = 0.0
    for group in groups:
        top = max(finger.top for slot in group["slots"] for finger in slot["fingers"])
        bar_top = top + BAR_HEIGHT
        contact_y = top + 0.15
        for slot in group["slots"]:
            fingers = slot["fingers"]
            block.box("GatPoly", fingers[0].left, max(f.top for f in fingers), fingers[-1].right, bar_top)
            for lower in fingers:
                if lower.top < top:
                    block.box("GatPoly", lower.left, lower.top, lower.right, bar_top)
                for cx in contact_row(lower.left + 0.1, lower.right - 0.1):
                    block.box("Cont", cx, contact_y, cx + CONTACT, contact_y + CONTACT)
        first, last = group["slots"][0], group["slots"][-1]
        strap_left = first["fingers"][0].left
        strap_right = last["fingers"][-1].right
        drops = []
        if group["dummy"] is not None:
            if group["dummy"] == 0:
                strap_left = ring_left
            else:
                strap_right = ring_right
        else:
            drops.append(snap(first["active"].left - UNIT_GAP / 2))
            if kind == "pair":
                drops.append(snap(last["active"].right + UNIT_GAP / 2))
        for drop in drops:
            strap_left = min(strap_left, drop - LANE_WIDTH / 2)
            strap_right = max(strap_right, drop + LANE_WIDTH / 2)
        block.box("Metal1", strap_left, top + 0.07, strap_right, top + 0.39)
        strap_top = max(strap_top, top + 0.39)
        for drop in drops:
            pins.append({"net": group["net"], "x": drop, "top": top + 0.39, "width": LANE_WIDTH})

    # drop source and drain strips
    for slot in slots:
        entry = slot["device"]
        for index, strip in enumerate(slot["strips"]):
            if entry is None:
                net = block.rail
            else:
                net = entry["s"] if index % 2 == 0 else entry["d"]
            pins.append({"net": net, "x": snap(strip.center().x), "top": 0.25, "width": STRIP_WIDTH})

    # Run tracks over the active area that every unit of the row reaches, then below the row.
    inside = min(slot["active"].height() for slot in slots) - 0.45
    start = snap(inside if inside >= 0.3 else -TRACK_FIRST)
    nets, track_y = channel(block, pins, block.rail, start)

    # Draw the taps of the ring instead of ntap1 or ptap1 cells, whose nBuLay and substrate marks
    # do not suit a ring (NBL.a).
    inner = db.DBox(ring_left, min(min(track_y.values()) - TRACK_WIDTH / 2, -0.4) - RING_CLEARANCE - 0.05,
                    ring_right, strap_top + RING_CLEARANCE + 0.05)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side_box in sides:
        block.box("Activ", side_box.left, side_box.bottom, side_box.right, side_box.top)
        block.box("Metal1", side_box.left, side_box.bottom, side_box.right, side_box.top)
        if not pmos:
            grown = side_box.enlarged(PSD_MARGIN, PSD_MARGIN)
            block.box("pSD", grown.left, grown.bottom, grown.right, grown.top)
    half = RING_WIDTH / 2
    for y in (outer.bottom + half, outer.top - half):
        for cx in contact_row(outer.left + 0.1, outer.right - 0.1, RING_CONTACT_PITCH):
            block.box("Cont", cx, y - CONTACT / 2, cx + CONTACT, y + CONTACT / 2)
    for x in (outer.left + half, outer.right - half):
        for cy in contact_row(inner.bottom + 0.1, inner.top - 0.1, RING_CONTACT_PITCH):
            block.box("Cont", x - CONTACT / 2, cy, x + CONTACT / 2, cy + CONTACT)
    oxide = outer.enlarged(OXIDE_MARGIN, OXIDE_MARGIN)
    block.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if pmos:
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        block.box("NWell", well.left, well.bottom, well.right, well.top)

    # tie the rail track to the ring and run the tracks to the exit edge
    rail_y = track_y[block.rail]
    near = outer.right - half if side == "right" else outer.left + half
    far = outer.left + half if side == "right" else outer.right - half
    block.via(near, rail_y)
    block.via(far, rail_y)
    edge = block.bbox().right if side == "right" else block.bbox().left
    finish_exits(block, nets, track_y, pins, edge, far)
    return block


def contact_row(left, right, pitch=CONTACT + CONTACT_SPACE):
    """Left edges of contacts centred in [left, right]."""
    count = max(1, int((right - left - CONTACT) // pitch) + 1)
    span = CONTACT + (count - 1) * pitch
    start = snap((left + right) / 2 - span / 2)
    return [snap(start + index * pitch) for index in range(count)]


# Resistor chains

def chain_vertical(block, entry, cell, pins):
    """Pieces standing upright, folded into rows of an odd count so that rows join end to end."""
    count = entry["units"]
    box = cell.bbox
    pitch_x = box.width() + PIECE_SPACE
    pitch_y = box.height() + PIECE_ROW_SPACE
    rows_max = max(1, int((CHAIN_HEIGHT + PIECE_ROW_SPACE) // pitch_y))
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


def chain_horizontal(block, entry, cell, pins):
    """Pieces lying down in stacks of an odd count, joined at alternate ends, the stacks side by side."""
    count = entry["units"]
    box = cell.bbox.transformed(db.DCplxTrans(1, 90, False, 0, 0))
    pitch_x = box.width() + PIECE_SPACE
    pitch_y = box.height() + PIECE_SPACE
    per_stack = min(count, max(1, int((CHAIN_HEIGHT + PIECE_SPACE) // pitch_y)))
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


def res_block(name, names, devices, cells, side):
    """Resistor chains side by side, tracks below."""
    block = Block(name, side)
    block.rail = None
    pins = []
    x = 0.0
    for chain_name in names:
        entry = devices[chain_name]
        cell = cells.res(entry["model"], entry["w_um"], entry["l_um"])
        part = Block(chain_name, side)
        part_pins = []
        draw = chain_vertical if cell.bbox.height() <= CHAIN_HEIGHT else chain_horizontal
        left, right = draw(part, entry, cell, part_pins)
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


# Columns, bus and ports

def column_placement(blocks, side, row):
    """Stack the blocks of one column and return their transforms and lanes, the bus edge at y = 0."""
    placed = []
    widths = []
    y = 0.0
    for block in blocks:
        mirror = row == "bottom"
        flip = db.DCplxTrans(1, 0, mirror, 0, 0)
        box = block.bbox().transformed(flip)
        widths.append(box.width())
        if row == "top":
            dy = y - box.bottom
            y = y + box.height() + BLOCK_GAP
        else:
            dy = y - box.top
            y = y - box.height() - BLOCK_GAP
        placed.append((block, flip, box, dy))
    width = max(widths)
    exits = sum(len(block.exits) for block in blocks)
    lanes_width = exits * LANE_PITCH + 0.6
    result = []
    lanes = []
    lane_index = 0
    for block, flip, box, dy in placed:
        if side == "right":
            dx = -box.left
            edge = box.width()
        else:
            dx = lanes_width + 0.6 - box.left
            edge = lanes_width + 0.6
        trans = db.DCplxTrans(1, 0, False, dx, dy) * flip
        result.append((block, trans))
        for net, y_local in block.exits:
            y_exit = snap((trans * db.DPoint(0, y_local)).y)
            if side == "right":
                x = snap(width + 0.6 + lane_index * LANE_PITCH)
            else:
                x = snap(lanes_width - lane_index * LANE_PITCH)
            lanes.append({"net": net, "x": x, "y": y_exit, "edge": edge})
            lane_index += 1
    total = width + lanes_width + 0.6
    return result, lanes, total


def build(record, out):
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    if db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise LayoutError(f"PCell library {LIBRARY} is not loaded: set "
                          "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layers = {name: layout.layer(db.LayerInfo(*pair)) for name, pair in LAYERS.items()}
    name = record["block"]["name"]
    top = layout.create_cell(name)
    cells = Cells(layout, layers)
    devices = {entry["name"]: entry for entry in record["mos"] + record["res"]}

    # check the floorplan against the record
    planned = [device for row in FLOORPLAN.values() for _, blocks in row
               for _, *names in blocks for device in names]
    missing = [device for device in planned if device not in devices]
    if missing:
        raise LayoutError(f"the record has no device {', '.join(missing)}, which the floorplan places")
    unplaced = [device for device in devices if device not in planned]
    if unplaced:
        raise LayoutError(f"the floorplan has no place for {', '.join(unplaced)}")

    # build blocks and stack them into columns
    columns = {}
    for row, entries in FLOORPLAN.items():
        columns[row] = []
        for side, blocks in entries:
            built = []
            for kind, *names in blocks:
                label = "_".join(names)
                if kind == "chains":
                    built.append(res_block(label, names, devices, cells, side))
                else:
                    built.append(mos_block(label, kind, names, devices, cells, side))
                say(f"block {label}: {len(built[-1].instances)} instances, {len(built[-1].exits)} exits")
            columns[row].append(column_placement(built, side, row))

    # place columns side by side
    offsets = {}
    for row, placed in columns.items():
        x = 0.0
        offsets[row] = []
        for _, _, width in placed:
            offsets[row].append(x)
            x += width + COLUMN_GAP

    # gather lanes in layout coordinates
    ports = record["block"]["ports"]
    lanes = []
    for row, placed in columns.items():
        for (_, column_lanes, _), x0 in zip(placed, offsets[row]):
            for lane in column_lanes:
                lanes.append(dict(lane, x=snap(lane["x"] + x0), edge=snap(lane["edge"] + x0), row=row))
    by_net = {}
    for lane in lanes:
        by_net.setdefault(lane["net"], []).append(lane)
    absent = [port for port in ports if port not in by_net]
    if absent:
        raise LayoutError(f"ports {', '.join(absent)} reach no device")

    # run one lane of every port on to the outer edge of its row
    for port in ports:
        outward = [lane for lane in by_net[port] if lane["row"] == "bottom"] or by_net[port]
        outward[0]["port"] = True

    # pack trunks of nets with more than one lane into bus tracks by left end
    spans = {net: (min(lane["x"] for lane in group), max(lane["x"] for lane in group))
             for net, group in by_net.items() if len(group) > 1}
    tracks = []
    trunk = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        for index, end in enumerate(tracks):
            if low > end + TRUNK_SPACE:
                tracks[index] = high
                trunk[net] = index
                break
        else:
            tracks.append(high)
            trunk[net] = len(tracks) - 1
    bus_height = snap(2 * BUS_MARGIN + max(len(tracks) - 1, 0) * BUS_PITCH)
    trunk_y = {net: snap(bus_height - BUS_MARGIN - index * BUS_PITCH) for net, index in trunk.items()}
    say(f"bus: {len(spans)} nets on {len(tracks)} tracks, {bus_height:.2f} um high")

    # emit blocks
    extent = {"top": db.DBox(), "bottom": db.DBox()}
    for row, placed in columns.items():
        for (blocks, _, _), x0 in zip(placed, offsets[row]):
            for block, trans in blocks:
                dy = bus_height if row == "top" else 0.0
                place = db.DCplxTrans(1, 0, False, x0, dy) * trans
                block.emit(top, layers, place)
                extent[row] += block.bbox().transformed(place)
    outer_edge = {"top": snap(extent["top"].top), "bottom": snap(extent["bottom"].bottom)}

    def box(layer, x1, y1, x2, y2):
        top.shapes(layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                 snap(max(x1, x2)), snap(max(y1, y2))))

    def via(x, y):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    # draw stubs from block edges, lanes to the trunks and port pins
    vertical = []
    for lane in lanes:
        net, x = lane["net"], lane["x"]
        y = snap(lane["y"] + bus_height) if lane["row"] == "top" else lane["y"]
        if net not in trunk and not lane.get("port"):
            continue
        box("Metal2", lane["edge"], y - TRACK_WIDTH / 2, x + (0.15 if x > lane["edge"] else -0.15),
            y + TRACK_WIDTH / 2)
        via(x, y)
        ends = [y]
        if net in trunk:
            via(x, trunk_y[net])
            ends.append(trunk_y[net])
        if lane.get("port"):
            edge = outer_edge[lane["row"]]
            ends.append(edge)
            inward = 1.0 if lane["row"] == "bottom" else -1.0
            box("Metal1.pin", x - LANE_WIDTH / 2, edge, x + LANE_WIDTH / 2, edge + inward * PIN_LENGTH)
            text = db.DText(net, db.DTrans(x, snap(edge + inward * PIN_LENGTH / 2)))
            top.shapes(layers["Metal1.text"]).insert(text)
        low = min(ends) - (0.0 if lane.get("port") and lane["row"] == "bottom" else 0.145)
        high = max(ends) + (0.0 if lane.get("port") and lane["row"] == "top" else 0.145)
        box("Metal1", x - LANE_WIDTH / 2, low, x + LANE_WIDTH / 2, high)
        vertical.append((net, x, low, high))
    for index, (net, x, low, high) in enumerate(vertical):
        for other, x2, low2, high2 in vertical[index + 1:]:
            if net != other and abs(x - x2) < LANE_PITCH - 1e-6 and low < high2 + 0.5 and low2 < high + 0.5:
                raise LayoutError(f"lanes of {net} and {other} collide at x = {x:.2f} um")

    # draw the trunks
    for net, (low, high) in spans.items():
        y = trunk_y[net]
        box("Metal2", low - 0.3, y - BUS_WIDTH / 2, high + 0.3, y + BUS_WIDTH / 2)

    bbox = top.dbbox()
    say(f"top cell {name}: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    say(f"wrote {out}")
    return layout


def main():
    settings = globals()
    record_path = settings.get("record")
    out = settings.get("out")
    if not record_path or not out:
        raise LayoutError("give -rd record=RECORD.toml -rd out=OUT.gds")
    say(f"reading {record_path}")
    record = load_record(record_path)
    build(record, out)


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.stderr.write(f"volinv.layout: error: {error}\n")
        sys.exit(2)
