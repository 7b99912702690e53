# Layout rules of volinv blocks

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# KLayout's own Python runs this script, so the package is found beside it rather than installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from volinv import records  # noqa: E402

PROPERTY_UNIT = 1
GRID = 0.005
TOLERANCE = 1e-6

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# the block must draw these; upper metals may be absent
REQUIRED_LAYERS = ("Activ", "pSD", "NWell", "Metal1", "Metal2")

# the size a pair's end dummies must match
DUMMY_SIZES = ("finger", "unit")

LU_B_UM = 20.0
CIRCLE_POINTS = 64

# (name, layers, wider than, parallel run above, space) in um; a run of 0 means any run
WIDE_LINE_RULES = (
    ("M1.e", ("Metal1",), 0.3, 0.0, 0.22),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("Mn.f", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    """An input that the rules cannot be measured on."""


@dataclass
class Finding:
    rule: str
    passed: bool
    value: float
    unit: str
    place: str
    detail: str

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        value = "none" if self.value is None else f"{self.value:.3f} {self.unit}"
        return f"{self.rule}: {verdict}: worst {value} at {self.place}; {self.detail}"


def um(point):
    return f"({point.x:.3f}, {point.y:.3f}) um"


# Pairs setting

def parse_pairs(text):
    """Matched pairs from a setting such as M1:M2:finger,M3:M4:unit, as (first, second, dummy size).

    An empty setting is a block without matched pairs.
    """
    if text is None:
        raise RuleError("give the matched pairs as -rd pairs=FIRST:SECOND:SIZE,... (empty for none)")
    text = str(text).strip()
    pairs = []
    for item in text.split(",") if text else []:
        fields = [field.strip() for field in item.split(":")]
        if len(fields) != 3 or not all(fields[:2]):
            raise RuleError(f"pairs setting {text!r}: {item!r} is not FIRST:SECOND:SIZE")
        first, second, size = fields
        if size not in DUMMY_SIZES:
            raise RuleError(f"pairs setting {text!r}: pair {first}:{second} has dummy size {size!r}, "
                            f"not one of {', '.join(DUMMY_SIZES)}")
        if first == second:
            raise RuleError(f"pairs setting {text!r}: pair {first}:{second} matches a device with itself")
        pairs.append((first, second, size))
    devices = [device for first, second, _ in pairs for device in (first, second)]
    twice = sorted({device for device in devices if devices.count(device) > 1})
    if twice:
        raise RuleError(f"pairs setting {text!r}: {', '.join(twice)} is in more than one pair")
    return tuple(pairs)


# Reading the layout

class Drawn:
    """Merged layers and labelled unit instances of one cell, flattened."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.present = set()
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(cell.begin_shapes_rec(index))
                region.merge()
                if not region.is_empty():
                    self.present.add(name)
            self.regions[name] = region

    def region(self, name):
        return self.regions[name].dup()

    def units(self):
        """Labelled instances of the top cell: role, device and box in um."""
        found = []
        for instance in self.cell.each_inst():
            label = instance.property(PROPERTY_UNIT)
            if not label:
                continue
            parts = str(label).split()
            if len(parts) != 3:
                raise RuleError(f"unit label {label!r} is not 'role device index'")
            found.append({"role": parts[0], "name": parts[1], "box": instance.dbbox()})
        return found

    def to_um(self, value):
        return value * self.dbu


def read(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell_name):
        raise RuleError(f"{gds} holds no cell {cell_name}")
    drawn = Drawn(layout, layout.cell(cell_name))
    missing = [name for name in REQUIRED_LAYERS if name not in drawn.present]
    if missing:
        raise RuleError(f"{gds}: cell {cell_name} draws nothing on {', '.join(missing)}")
    return drawn


def taps(drawn):
    """Substrate ties (p+ active outside the well) and well ties (n+ active inside it)."""
    activ, psd, nwell = drawn.region("Activ"), drawn.region("pSD"), drawn.region("NWell")
    return {"p": (activ & psd) - nwell, "n": (activ & nwell) - psd}


def n_plus_outside_well(drawn):
    return drawn.region("Activ") - drawn.region("pSD") - drawn.region("NWell")


# Guard ring

def filled(polygon):
    return db.Polygon([point for point in polygon.each_point_hull()])


def ring_width(drawn, polygon):
    """Narrowest width of a ring polygon in um."""
    pairs = db.Region(polygon).width_check(int(round(5.0 / drawn.dbu)))
    widths = [pair.distance() for pair in pairs.each()]
    return drawn.to_um(min(widths)) if widths else 5.0


def guard_ring(drawn, groups):
    """Each group of units lies inside a closed ring of its tap kind.

    groups maps a name to (tap kind, unit boxes in um). Every unit must lie in a hole of one tap
    polygon, so that bars across the ring between rows are allowed. The worst value is the narrowest ring.
    """
    tap = taps(drawn)
    worst = None
    open_groups = []
    for name, (kind, boxes) in groups.items():
        if not boxes:
            raise RuleError(f"guard ring: group {name} has no unit in the layout")
        around = db.DBox()
        for box in boxes:
            around += box
        inside = db.Region()
        for unit in boxes:
            inside.insert(unit.to_itype(drawn.dbu))
        ring = None
        for polygon in tap[kind].each_merged():
            if polygon.holes() and (inside - db.Region(filled(polygon))).is_empty() \
                    and (inside & db.Region(polygon)).is_empty():
                ring = polygon
                break
        if ring is None:
            open_groups.append((name, kind, around))
            continue
        width = ring_width(drawn, ring)
        if worst is None or width < worst[0]:
            worst = (width, name, kind, ring)
    if open_groups:
        name, kind, around = open_groups[0]
        return Finding("guard ring", False, None, "um", f"{name} around {um(around.center())}",
                       f"no closed {kind}-tap ring encloses {name}; {len(open_groups)} of {len(groups)} "
                       f"groups open: {', '.join(group[0] for group in open_groups)}")
    width, name, kind, ring = worst
    return Finding("guard ring", True, width, "um", f"{name} ({kind}-tap)",
                   f"{len(groups)} groups each in a closed ring of their own tap; value is the narrowest ring")


# Common centroid

def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def common_centroid(pairs):
    """The centroids of both devices of each pair agree within one grid step in x and in y.

    pairs maps a pair name to {device: [unit boxes in um]}.
    """
    if not pairs:
        return Finding("common centroid", True, None, "um", "nowhere", "the block has no matched pair")
    worst = None
    for name, groups in pairs.items():
        if len(groups) != 2 or not all(groups.values()):
            raise RuleError(f"common centroid: pair {name} needs units of two devices, found "
                            f"{ {device: len(boxes) for device, boxes in groups.items()} }")
        (first, boxes_a), (second, boxes_b) = groups.items()
        (xa, ya), (xb, yb) = centroid(boxes_a), centroid(boxes_b)
        offset = max(abs(xa - xb), abs(ya - yb))
        if worst is None or offset > worst[0]:
            worst = (offset, name, f"{first} ({xa:.4f}, {ya:.4f}) and {second} ({xb:.4f}, {yb:.4f}) um")
    offset, name, detail = worst
    return Finding("common centroid", offset <= GRID + TOLERANCE, offset, "um", name,
                   f"{detail}; limit {GRID} um in x and in y")


# Dummies

def dummies(pairs):
    """Each row of each pair ends in a dummy on both sides, of the unit's size.

    pairs maps a pair name to (size rule, [units with role and box]). A "unit" dummy must match the
    unit's width and height; a "finger" dummy must match its height (the finger's width).
    """
    if not pairs:
        return Finding("dummies", True, None, "um", "nowhere", "the block has no matched pair")
    ends = 0
    worst = (0.0, None, None)
    missing = []
    for name, (size, units) in pairs.items():
        matched = [unit for unit in units if unit["role"] in ("A", "B")]
        if not matched:
            raise RuleError(f"dummies: pair {name} has no matched unit in the layout")
        unit_box = matched[0]["box"]
        rows = {}
        for unit in units:
            rows.setdefault(round(unit["box"].bottom, 3), []).append(unit)
        for y, row in sorted(rows.items()):
            row.sort(key=lambda unit: unit["box"].left)
            for end in (row[0], row[-1]):
                ends += 1
                place = f"{name} row at y {y:.3f} um, {um(end['box'].center())}"
                if end["role"] != "D":
                    missing.append(place)
                    continue
                box = end["box"]
                error = abs(box.height() - unit_box.height())
                if size == "unit":
                    error = max(error, abs(box.width() - unit_box.width()))
                if error > worst[0] or worst[1] is None:
                    worst = (error, place, size)
    if missing:
        return Finding("dummies", False, None, "um", missing[0],
                       f"{len(missing)} of {ends} row ends hold no dummy")
    error, place, size = worst
    return Finding("dummies", error <= GRID + TOLERANCE, error, "um", place,
                   f"{ends} row ends hold a dummy; value is the largest size difference from the unit "
                   f"({size} size), limit {GRID} um")


# LU.b

def circle(radius_dbu):
    """A polygon with its corners on a circle of the radius, one on each axis."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(round(radius_dbu * math.cos(angle))),
                               int(round(radius_dbu * math.sin(angle)))))
    return db.Polygon(points)


def beyond(n_plus, ties, distance_dbu):
    """The parts of n_plus farther than the distance from every tie."""
    if distance_dbu <= 0:
        return n_plus - ties
    grown = ties.minkowski_sum(circle(distance_dbu))
    grown.merge()
    return n_plus - grown - ties


def latch_up(drawn, limit=LU_B_UM):
    """Every part of an N+ area outside a well lies within the limit of a substrate tie.

    The worst value is the largest distance of any N+ point from its nearest tie, found to 1 nm by
    bisection on the grown ties. Circles are drawn as 64-gons with a corner on each axis, so a
    distance along an axis is exact and one at an angle reads at most 0.12 % short.
    """
    n_plus = n_plus_outside_well(drawn)
    ties = taps(drawn)["p"]
    if n_plus.is_empty():
        return Finding("LU.b", True, 0.0, "um", "nowhere", "no N+ area outside a well")
    if ties.is_empty():
        return Finding("LU.b", False, None, "um", um(n_plus.bbox().center().to_dtype(drawn.dbu)),
                       "no substrate tie in the cell")
    limit_dbu = int(round(limit / drawn.dbu))
    low, high = 0, limit_dbu
    while not beyond(n_plus, ties, high).is_empty():
        low, high = high, 2 * high
        if high > 1e7:
            raise RuleError("LU.b: an N+ area lies over 10 mm from every tie")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    far = beyond(n_plus, ties, low)
    place = um(far.bbox().center().to_dtype(drawn.dbu)) if not far.is_empty() else "the tie edge"
    distance = drawn.to_um(high)
    return Finding("LU.b", distance <= limit + TOLERANCE, distance, "um", place,
                   f"largest distance of N+ outside a well from a substrate tie; limit {limit} um")


# Wide-line space

def wide_line(drawn, name, layers, width, run, space):
    """Space from every line wider than width to other metal of the layer, over a run above run.

    The check looks out to space + 1 um, so that the worst value is given where the rule holds too.
    """
    reach = int(round((space + 1.0) / drawn.dbu))
    worst = None
    checked = []
    for layer in layers:
        if layer not in drawn.present:
            continue
        checked.append(layer)
        metal = drawn.region(layer)
        half = int(round(width / 2 / drawn.dbu))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        min_projection = int(round(run / drawn.dbu)) + 1 if run > 0 else None
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, min_projection)
        for pair in pairs.each():
            distance = drawn.to_um(pair.distance())
            if distance <= 0:
                continue
            if worst is None or distance < worst[0]:
                worst = (distance, layer, pair.bbox().center().to_dtype(drawn.dbu))
    rule = f"wide-line space {name}"
    where = ", ".join(checked) if checked else "no layer drawn"
    condition = f"lines wider than {width} um" + (f", run above {run} um" if run else "")
    if worst is None:
        return Finding(rule, True, None, "um", where,
                       f"no {condition} within {space + 1.0:.2f} um of other metal; limit {space} um")
    distance, layer, point = worst
    return Finding(rule, distance >= space - TOLERANCE, distance, "um", f"{layer} {um(point)}",
                   f"{condition}; limit {space} um")


# The block

def groups_of(drawn, record):
    """Unit boxes by device, the matched pairs and their dummies, from the labels and the record."""
    devices = {entry["name"]: entry for entry in record.get("mos", [])}
    units = drawn.units()
    by_device = {}
    for unit in units:
        by_device.setdefault(unit["name"], []).append(unit)
    for name in devices:
        if name not in by_device:
            raise RuleError(f"device {name} of the record has no labelled unit in the layout")
    return devices, by_device


def check(drawn, record, pairs):
    """Every rule on the drawn block, the pairs given as (first, second, dummy size)."""
    devices, by_device = groups_of(drawn, record)
    rings, centroids, ends = {}, {}, {}
    paired = set()
    for first, second, size in pairs:
        if first not in devices or second not in devices:
            raise RuleError(f"the record has no pair {first}:{second}")
        name = f"{first}:{second}"
        units = by_device[first] + by_device[second] + by_device.get(name, [])
        kind = "n" if devices[first]["model"].endswith("pmos") else "p"
        rings[name] = (kind, [unit["box"] for unit in units])
        centroids[name] = {device: [unit["box"] for unit in by_device[device] if unit["role"] in ("A", "B")]
                           for device in (first, second)}
        ends[name] = (size, units)
        paired.update((first, second))
    for name, entry in devices.items():
        if name not in paired:
            kind = "n" if entry["model"].endswith("pmos") else "p"
            rings[name] = (kind, [unit["box"] for unit in by_device[name]])
    findings = [guard_ring(drawn, rings), common_centroid(centroids), dummies(ends), latch_up(drawn)]
    findings += [wide_line(drawn, *rule) for rule in WIDE_LINE_RULES]
    return findings


def run(gds, record_path, pairs):
    record = records.load(record_path)
    cell = record["block"]["name"]
    drawn = read(gds, cell)
    names = ", ".join(f"{first}:{second} ({size} dummies)" for first, second, size in pairs) or "none"
    print(f"layout-rules: {gds}, cell {cell}, record {record_path}, matched pairs {names}")
    findings = check(drawn, record, pairs)
    for finding in findings:
        print(f"layout-rules: {finding.line()}")
    failed = [finding.rule for finding in findings if not finding.passed]
    if failed:
        print(f"layout-rules: {len(failed)} of {len(findings)} rules fail: {', '.join(failed)}")
        return 1
    print(f"layout-rules: all {len(findings)} rules pass")
    return 0


def main():
    settings = globals()
    gds, record_path = settings.get("gds"), settings.get("record")
    if not gds or not record_path:
        raise RuleError("give -rd gds=LAYOUT.gds -rd record=RECORD.toml -rd pairs=FIRST:SECOND:SIZE,...")
    pairs = parse_pairs(settings.get("pairs"))
    return run(gds, record_path, pairs)


if __name__ == "__main__":
    try:
        status = main()
    except (RuleError, records.RecordError) as error:
        sys.stderr.write(f"layout-rules: error: {error}\n")
        status = 2
    sys.exit(status)
