# LEF abstract of a volinv block

import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from volinv import records

GENERATOR = "volinv.lef"
LEF_VERSION = "5.7"
MICRONS = 1000
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# KLayout's sizing mode that never cuts a corner, so that halos and landings stay rectangles
SQUARE = 5


@dataclass(frozen=True)
class Metal:
    name: str
    drawing: tuple
    pin: tuple
    text: tuple
    width_rule: str
    space_rule: str


# routing layers from the bottom up, with the kit's LEF names and the rules of their width and space
METALS = (
    Metal("Metal1", (8, 0), (8, 2), (8, 25), "M1_a", "M1_b"),
    Metal("Metal2", (10, 0), (10, 2), (10, 25), "Mn_a", "Mn_b"),
    Metal("Metal3", (30, 0), (30, 2), (30, 25), "Mn_a", "Mn_b"),
    Metal("Metal4", (50, 0), (50, 2), (50, 25), "Mn_a", "Mn_b"),
    Metal("Metal5", (67, 0), (67, 2), (67, 25), "Mn_a", "Mn_b"),
    Metal("TopMetal1", (126, 0), (126, 2), (126, 25), "TM1_a", "TM1_b"),
    Metal("TopMetal2", (134, 0), (134, 2), (134, 25), "TM2_a", "TM2_b"),
)

# the cut above each metal but the last
CUTS = (("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)), ("TopVia1", (125, 0)),
        ("TopVia2", (133, 0)))

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# Ports other than the supplies are ANALOG unless the block names them as logic levels. A bias or
# start-up pin stays ANALOG to keep it out of a router's signal handling (buffering, antenna diodes, timing).


class LefError(Exception):
    """A layout, record or kit that the abstract cannot be written from."""


def say(message):
    print(f"lef: {message}", flush=True)


@dataclass
class Pin:
    port: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)
    access: list = field(default_factory=list)


@dataclass
class Abstract:
    cell: str
    box: db.Box
    pins: list
    obstructions: dict


# Kit rules

def kit_rules(pdk_root=None):
    """{metal name: (least width, least space)} in nm, from the kit's DRC deck settings."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set, so the kit's metal rules cannot be read")
    path = Path(root) / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return {metal.name: (nm(rules[metal.width_rule]), nm(rules[metal.space_rule])) for metal in METALS}
    except OSError as error:
        raise LefError(f"cannot read the kit's rules at {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise LefError(f"{path} holds no metal width and space rules ({error!r})") from None


def nm(microns):
    return int(round(float(microns) * 1000))


# Reading the layout

def read_layout(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"no layout at {gds}; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds} holds no cell {cell_name}")
    if abs(layout.dbu - 1.0 / MICRONS) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu:g} um; the kit's LEF needs {1.0 / MICRONS:g} um")
    return layout, layout.cell(cell_name)


def merged(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))

    # drop shape properties, which would keep touching shapes apart in the merge
    region.remove_properties()
    region.merge()
    return region


def labels(layout, cell, metal):
    """Texts of the metal's label and pin layers, in the top cell only."""
    found = []
    for pair in (metal.text, metal.pin):
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, shape.text_pos))
    return found


def place(point, dbu=0.001):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# Pins

def find_pins(layout, cell, directions, cell_name):
    """{port: {metal name: Region}} of the labelled pin shapes, and the faults found on the way."""
    shapes = {port: {} for port in directions}
    owner = {}
    faults = []
    faulty = set()
    for metal in METALS:
        pins = merged(layout, cell, metal.pin)
        metal_region = merged(layout, cell, metal.drawing)
        for text, point in labels(layout, cell, metal):
            if text not in directions:
                continue
            under = [polygon for polygon in pins.each() if polygon.inside(point)]
            if not under:
                faults.append(f"port {text}: its label at {place(point)} lies on no {metal.name}.pin shape "
                              f"({metal.pin[0]}/{metal.pin[1]})")
                faulty.add(text)
                continue
            for polygon in under:
                key = (metal.name, str(polygon))
                if owner.setdefault(key, text) != text:
                    faults.append(f"port {text}: the {metal.name}.pin shape at {place(polygon.bbox().center())} "
                                  f"also carries the label of {owner[key]}")
                    faulty.add(text)
                    continue
                bare = db.Region(polygon) - metal_region
                if not bare.is_empty():
                    faults.append(f"port {text}: its {metal.name}.pin shape at {place(polygon.bbox().center())} "
                                  f"has no {metal.name} ({metal.drawing[0]}/{metal.drawing[1]}) under "
                                  f"{place(bare.bbox().center())}")
                    faulty.add(text)
                    continue
                shapes[text].setdefault(metal.name, db.Region()).insert(polygon)
    for port, layers in shapes.items():
        if not layers and port not in faulty:
            faults.append(f"port {port}: no label of it lies on a pin shape in the top cell of {cell_name}")
    for layers in shapes.values():
        for region in layers.values():
            region.merge()
    return shapes, faults


def use_of(port, logic_ports=()):
    if port in SUPPLIES:
        return SUPPLIES[port]
    return "SIGNAL" if port in logic_ports else "ANALOG"


# Access

def edge_contact(polygon, box):
    """Longest stretch of the polygon's outline on the box's outline."""
    touching = db.Region(polygon).edges() & db.Region(box).edges()
    return max((edge.length() for edge in touching.each()), default=0)


def landing(free, width):
    """Whether a square of the width fits in the free region.

    The region is shrunk by a little less than half the width, because KLayout drops a shrunk shape of no
    area, and what is left must then be at least the rest of the width across. A free region that is no
    rectangle is judged by the boxes of its shrunk pieces.
    """
    shrink = (width - 2) // 2
    rest = width - 2 * shrink
    eroded = free.sized(-shrink, -shrink, SQUARE)
    return any(polygon.bbox().width() >= rest and polygon.bbox().height() >= rest for polygon in eroded.each())


def access(polygon, index, box, drawn, rules):
    """How a router reaches one pin shape on METALS[index]: from the edge, from above, or not at all."""
    metal = METALS[index]
    ways = []
    if edge_contact(polygon, box) >= rules[metal.name][0]:
        ways.append("edge")
    if index + 1 < len(METALS):
        above = METALS[index + 1]
        width, space = rules[above.name]
        blocked = drawn[above.name].sized(space, space, SQUARE)
        if landing(db.Region(polygon) - blocked, width):
            ways.append("above")
    return ways


# The abstract

def abstract(layout, cell, ports, directions, rules, logic_ports=()):
    cell_name = cell.name
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cell_name}: port {', '.join(missing)} has no direction")
    box = cell.bbox()
    if box.empty():
        raise LefError(f"cell {cell_name} is empty")
    ordered = {port: directions[port] for port in ports}
    shapes, faults = find_pins(layout, cell, ordered, cell_name)
    if faults:
        raise LefError("\n".join(faults))

    # draw every metal and cut flat
    drawn = {metal.name: merged(layout, cell, metal.drawing) for metal in METALS}
    cuts = {name: merged(layout, cell, pair) for name, pair in CUTS}

    # check that a router can reach every pin
    pins = []
    for port in ports:
        pin = Pin(port, DIRECTIONS[ordered[port]], use_of(port, logic_ports), shapes[port])
        for index, metal in enumerate(METALS):
            for polygon in shapes[port].get(metal.name, db.Region()).each():
                pin.access.append((metal.name, polygon, access(polygon, index, box, drawn, rules)))
        if not any(ways for _, _, ways in pin.access):
            layer, polygon, _ = pin.access[0]
            faults.append(f"port {port}: no router can reach its pin, because its {layer} shape at "
                          f"{place(polygon.bbox().center())} reaches no edge of the cell and the metal above "
                          "leaves no via landing on it")
        pins.append(pin)
    if faults:
        raise LefError("\n".join(faults))

    # clear every pin by one space of its layer, then obstruct the rest
    # Metal over a pin on the layer above stays in OBS, because it is drawn there; such a pin must then
    # be reached from the edge, which the access check has made sure of. Cuts go in whole.
    obstructions = {}
    for index, metal in enumerate(METALS):
        keep_out = db.Region()
        for pin in pins:
            if metal.name in pin.shapes:
                space = rules[metal.name][1]
                keep_out += pin.shapes[metal.name].sized(space, space, SQUARE)
        remaining = drawn[metal.name] - keep_out
        if not remaining.is_empty():
            obstructions[metal.name] = remaining
        if index < len(CUTS) and not cuts[CUTS[index][0]].is_empty():
            obstructions[CUTS[index][0]] = cuts[CUTS[index][0]]
    return Abstract(cell_name, box, pins, obstructions)


# Writing LEF

def number(value):
    text = f"{value / MICRONS:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def shape_lines(region, indent):
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    lines = []
    for polygon in sorted(pieces.each(), key=lambda item: (item.bbox().bottom, item.bbox().left, str(item))):
        if polygon.is_box():
            corners = polygon.bbox()
            values = (corners.left, corners.bottom, corners.right, corners.top)
            lines.append(f"{indent}RECT {' '.join(number(value) for value in values)} ;")
        else:
            values = [coordinate for point in polygon.each_point_hull() for coordinate in (point.x, point.y)]
            lines.append(f"{indent}POLYGON {' '.join(number(value) for value in values)} ;")
    return lines


def lef_text(result, source):
    box = result.box
    lines = [f"# Generated by {GENERATOR} from {source}, cell {result.cell}; do not edit, run make lef",
             f"VERSION {LEF_VERSION} ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             "UNITS",
             f"  DATABASE MICRONS {MICRONS} ;",
             "END UNITS",
             "",
             f"MACRO {result.cell}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  FOREIGN {result.cell} 0 0 ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;"]
    for pin in result.pins:
        lines += [f"  PIN {pin.port}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for metal in METALS:
            if metal.name in pin.shapes:
                lines.append(f"      LAYER {metal.name} ;")
                lines += shape_lines(pin.shapes[metal.name], "        ")
        lines += ["    END", f"  END {pin.port}"]
    if result.obstructions:
        lines.append("  OBS")
        for layer, region in result.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += shape_lines(region, "      ")
        lines.append("  END")
    lines += [f"END {result.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def report(result):
    box = result.box
    say(f"SIZE {number(box.width())} BY {number(box.height())} um, ORIGIN {number(-box.left)} {number(-box.bottom)}")
    for pin in result.pins:
        for layer, polygon, ways in pin.access:
            reach = " and ".join(f"from the {way}" if way == "edge" else f"from {way}" for way in ways)
            say(f"PIN {pin.port} ({pin.direction}, {pin.use}): {layer} {number(polygon.bbox().width())} x "
                f"{number(polygon.bbox().height())} um at {place(polygon.bbox().center())}, reached {reach}")
    for layer, region in result.obstructions.items():
        say(f"OBS {layer}: {region.count()} pieces, {region.area() / MICRONS ** 2:.1f} um2")


def write(gds, cell_name, ports, directions, out, pdk_root=None, logic_ports=()):
    rules = kit_rules(pdk_root)
    layout, cell = read_layout(gds, cell_name)
    result = abstract(layout, cell, ports, directions, rules, logic_ports)
    report(result)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(result, gds))
    say(f"wrote {out}")
    return result


def main(argv=None, block=None):
    parser = argparse.ArgumentParser(prog="volinv lef", description="Write the LEF abstract of a block's layout.")
    parser.add_argument("--record", default=block.record if block else None, required=block is None)
    parser.add_argument("--gds", default=f"build/gds/{block.cell}.gds" if block else None, required=block is None)
    parser.add_argument("--cell", default=block.cell if block else None)
    parser.add_argument("--out", default=f"build/lef/{block.cell}.lef" if block else None, required=block is None)
    arguments = parser.parse_args(argv)
    try:
        record = records.load(arguments.record)
        cell = arguments.cell or record["block"]["name"]
        directions = block.directions if block else record.get("pins", {})
        say(f"reading {arguments.gds}, cell {cell}, ports of {arguments.record}")
        write(arguments.gds, cell, record["block"]["ports"], directions, arguments.out,
              logic_ports=block.logic_ports if block else ())
    except (LefError, records.RecordError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0
