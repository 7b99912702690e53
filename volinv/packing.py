# Floorplan packing of layout groups

import itertools
import math
from dataclasses import dataclass

LANE_PITCH = 0.6
BLOCK_GAP = 1.5
COLUMN_GAP = 1.5
BUS_ESTIMATE = 4.5
MAX_COLUMN_GROUPS = 4
SIDES = ("left", "right")
ROWS = ("top", "bottom")


class PackingError(Exception):
    """A set of groups that no arrangement fits within the aspect."""


@dataclass(frozen=True)
class Shape:
    """One way to draw a group: its size in um and the net of each exit on its exit edge."""
    width: float
    height: float
    nets: tuple = ()
    option: object = None


@dataclass(frozen=True)
class Group:
    name: str
    shapes: tuple


@dataclass(frozen=True)
class Place:
    """A group in a shelf, drawn as one of its shapes, its exits toward the channel on one side."""
    group: str
    shape: Shape
    side: str


@dataclass(frozen=True)
class Column:
    """Shelves nearest the bus first, a channel of lanes on each side."""
    shelves: tuple
    inner: float
    height: float
    lanes: tuple

    @property
    def width(self):
        return channel_width(self.lanes[0]) + self.inner + channel_width(self.lanes[1])


@dataclass(frozen=True)
class Plan:
    rows: tuple
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def aspect(self):
        return self.width / self.height

    def row(self, name):
        return self.rows[ROWS.index(name)]


def channel_width(lanes):
    """Lanes at one pitch from the block edge and from each other, one pitch of margin beyond the last."""
    return (lanes + 1) * LANE_PITCH if lanes else 0.0


def routed_nets(groups, ports):
    """Nets that need a lane: the ports and every net that leaves some shape more than once in all."""
    counts = {}
    for group in groups:
        most = {}
        for shape in group.shapes:
            for net in set(shape.nets):
                most[net] = max(most.get(net, 0), shape.nets.count(net))
        for net, count in most.items():
            counts[net] = counts.get(net, 0) + count
    return frozenset(net for net, count in counts.items() if count > 1) | frozenset(ports)


def shelves_of(places):
    """Every shelf of one or two places: a single place exits either way, a pair exits outward."""
    if len(places) == 1:
        group, shapes = places[0]
        return [(Place(group, shape, side),) for shape in shapes for side in SIDES]
    (first, first_shapes), (second, second_shapes) = places
    found = []
    for (left, left_shapes), (right, right_shapes) in (((first, first_shapes), (second, second_shapes)),
                                                       ((second, second_shapes), (first, first_shapes))):
        for left_shape in left_shapes:
            for right_shape in right_shapes:
                found.append((Place(left, left_shape, "left"), Place(right, right_shape, "right")))
    return found


def splits(members):
    """Ways to cut a list of groups into shelves of one or two, in a canonical order."""
    if not members:
        yield []
        return
    head, rest = members[0], members[1:]
    for tail in splits(rest):
        yield [[head]] + tail
    for index, partner in enumerate(rest):
        for tail in splits(rest[:index] + rest[index + 1:]):
            yield [[head, partner]] + tail


def shelf_size(shelf):
    width = sum(place.shape.width for place in shelf) + BLOCK_GAP * (len(shelf) - 1)
    return width, max(place.shape.height for place in shelf)


def column_of(shelves, routed):
    """The column of some shelves, the widest nearest the bus."""
    ordered = tuple(sorted(shelves, key=lambda shelf: (-shelf_size(shelf)[0], [p.group for p in shelf])))
    sizes = [shelf_size(shelf) for shelf in ordered]
    lanes = tuple(len({net for shelf in ordered for place in shelf if place.side == side
                       for net in place.shape.nets if net in routed}) for side in SIDES)
    height = sum(size[1] for size in sizes) + BLOCK_GAP * (len(sizes) - 1)
    return Column(ordered, max(size[0] for size in sizes), height, lanes)


def front(options, size, tall=False):
    """Options on the front of least width and least height, or of least width and greatest height."""
    sign = -1 if tall else 1
    ranked = sorted(options, key=lambda option: (round(size(option)[0], 6), sign * round(size(option)[1], 6),
                                                 repr(option)))
    kept = []
    best = math.inf
    for option in ranked:
        height = sign * round(size(option)[1], 6)
        if height < best:
            kept.append(option)
            best = height
    return kept


def tall_front(options, size):
    return front(options, size, tall=True)


def column_options(members, shapes, routed):
    options = []
    for split in splits(members):
        for shelves in itertools.product(*(shelves_of([(group, shapes[group]) for group in part])
                                           for part in split)):
            options.append(column_of(shelves, routed))
    return options


def row_size(columns):
    if not columns:
        return 0.0, 0.0
    width = sum(column.width for column in columns) + COLUMN_GAP * (len(columns) - 1)
    return width, max(column.height for column in columns)


def row_fronts(names, shapes, routed, keep):
    """For every set of groups, the rows that place them, kept by one of the two fronts."""
    count = len(names)
    columns = {}
    for mask in range(1, 1 << count):
        members = [names[bit] for bit in range(count) if mask >> bit & 1]
        if len(members) <= MAX_COLUMN_GROUPS:
            columns[mask] = keep(column_options(members, shapes, routed), lambda column: (column.width,
                                                                                          column.height))
    rows = {0: [()]}
    for mask in range(1, 1 << count):
        lowest = mask & -mask
        options = []
        subset = mask
        while subset:
            if subset & lowest and subset in columns:
                for column in columns[subset]:
                    for rest in rows[mask ^ subset]:
                        options.append((column,) + rest)
            subset = (subset - 1) & mask
        rows[mask] = keep(options, row_size)
    return rows


def plans_of(rows, count, bus):
    full = (1 << count) - 1
    for top_mask in range(full + 1):
        for top in rows[top_mask]:
            for bottom in rows[full ^ top_mask]:
                (top_width, top_height), (bottom_width, bottom_height) = row_size(top), row_size(bottom)
                yield Plan((top, bottom), max(top_width, bottom_width), top_height + bus + bottom_height)


def pack(groups, ports=(), max_aspect=2.0, bus=BUS_ESTIMATE, candidates=8):
    """Arrangements of the groups that meet the aspect, least area first.

    Rows are kept on the front of least width and height, and the plans of those rows that meet the
    aspect are ranked. Where none does, the front of least width and greatest height is searched too,
    and a set that fails both is refused with the widest group named.
    """
    if not groups:
        raise PackingError("no groups to place")
    names = [group.name for group in groups]
    if len(set(names)) != len(names):
        raise PackingError(f"group names repeat: {', '.join(sorted(names))}")
    for group in groups:
        if not group.shapes:
            raise PackingError(f"group {group.name} has no shape")
        for shape in group.shapes:
            if shape.width <= 0 or shape.height <= 0:
                raise PackingError(f"group {group.name}: shape {shape.width} x {shape.height} um is empty")
    shapes = {group.name: group.shapes for group in groups}
    routed = routed_nets(groups, ports)

    # rank the plans of the least-area rows, then of the tallest rows
    found = []
    for keep in (front, tall_front):
        rows = row_fronts(names, shapes, routed, keep)
        found += [plan for plan in plans_of(rows, len(names), bus) if plan.aspect <= max_aspect + 1e-9]
        if found:
            break
    if not found:
        widest = max(groups, key=lambda group: (min(shape.width for shape in group.shapes), group.name))
        least = min(shape.width for shape in widest.shapes)
        raise PackingError(f"no arrangement meets width over height {max_aspect:g}: group {widest.name} is "
                           f"at least {least:g} um wide")
    unique = {}
    for plan in found:
        unique.setdefault(repr(plan.rows), plan)
    ranked = sorted(unique.values(), key=lambda plan: (round(plan.area, 6), round(plan.width, 6),
                                                       repr(plan.rows)))
    return ranked[:candidates]


def describe(plan):
    """Lines that list the plan, row by row, column by column, shelf by shelf."""
    lines = [f"{plan.width:.2f} x {plan.height:.2f} um = {plan.area:.0f} um2, width over height "
             f"{plan.aspect:.3f}"]
    for name, columns in zip(ROWS, plan.rows):
        for index, column in enumerate(columns):
            lines.append(f"{name} row, column {index + 1}: {column.width:.2f} x {column.height:.2f} um, "
                         f"lanes {column.lanes[0]} left and {column.lanes[1]} right")
            for shelf in column.shelves:
                lines.append("  shelf: " + ", ".join(
                    f"{place.group} {place.shape.width:.2f} x {place.shape.height:.2f} to the {place.side}"
                    for place in shelf))
    return lines
