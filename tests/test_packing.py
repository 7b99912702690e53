"""Floorplan packer tests on made-up groups."""

import pytest

from volinv.packing import BLOCK_GAP, LANE_PITCH, Group, PackingError, Shape, channel_width, describe, pack


def square(name, width, height, nets=()):
    return Group(name, (Shape(width, height, tuple(nets)),))


def placed(plan):
    """Group names by row, column and shelf."""
    return [[[[place.group for place in shelf] for shelf in column.shelves] for column in row] for row in plan.rows]


def test_two_equal_groups_take_one_row_each():
    # one above the bus and one below: 20 x (10 + 1 + 10) = 420 um2, against 450 stacked and 456.5 side by side
    plans = pack([square("A", 20, 10), square("B", 20, 10)], max_aspect=2.0, bus=1.0)
    best = plans[0]
    print("\n".join(describe(best)))
    assert best.width == pytest.approx(20.0)
    assert best.height == pytest.approx(21.0)
    assert best.area == pytest.approx(420.0)
    assert sorted(len(row) for row in best.rows) == [1, 1]


def test_small_group_fills_the_corner():
    # C and D stack beside the wide group A, B takes the other row: width 30 + 1.5 + 10, height 2 x 10 + 1
    groups = [square("A", 30, 10), square("B", 41.5, 10), square("C", 10, 4), square("D", 10, 4.5)]
    best = pack(groups, max_aspect=3.0, bus=1.0)[0]
    print("\n".join(describe(best)))
    worked = (30 + 1.5 + 10) * (10 + 1.0 + 10)
    assert best.area == pytest.approx(worked)
    rows = placed(best)
    assert sorted(rows, key=len)[0] == [[["B"]]]
    assert sorted(sorted(group for shelf in column for group in shelf) for column in sorted(rows, key=len)[1]) \
        == [["A"], ["C", "D"]]


def test_groups_side_by_side_take_a_channel_each():
    # A above the bus, B and C side by side below it, X and Y in channels on the outer sides:
    # width 1.2 + 14 + 1.5 + 14 + 1.2 = 31.9 um, height 20 + 1 + 5 = 26 um
    groups = [square("A", 30, 20), square("B", 14, 5, ["X", "X"]), square("C", 14, 5, ["Y", "Y"])]
    best = pack(groups, max_aspect=10.0, bus=1.0)[0]
    print("\n".join(describe(best)))
    assert best.width == pytest.approx(2 * channel_width(1) + 14 + BLOCK_GAP + 14)
    assert best.area == pytest.approx(31.9 * 26)
    rows = [{group for column in row for shelf in column for group in shelf} for row in placed(best)]
    assert {"B", "C"} in rows


def test_lane_count_follows_shared_nets():
    # two exits of one net share a lane: one lane of 0.6 um pitch and one pitch of margin
    assert channel_width(0) == 0.0
    assert channel_width(1) == pytest.approx(2 * LANE_PITCH)
    best = pack([square("A", 10, 10, ["X", "X", "Y"])], ports=["Y"], max_aspect=2.0, bus=0.0)[0]
    assert best.width == pytest.approx(10 + channel_width(2))


@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_least_shape_is_picked_in_either_order(order):
    shapes = (Shape(20, 20, (), "wide"), Shape(10, 10, (), "small"))[::order]
    best = pack([Group("A", shapes)], max_aspect=2.0, bus=0.0)[0]
    picked = [place.shape.option for row in best.rows for column in row for shelf in column.shelves
              for place in shelf]
    assert picked == ["small"]
    assert best.area == pytest.approx(100.0)


def test_aspect_at_the_limit_passes_and_just_past_fails():
    # 20 x (10 + 2.5): exactly 1.6
    pack([square("A", 20, 10)], max_aspect=1.6, bus=2.5)
    with pytest.raises(PackingError, match="group A is at least 20 um wide"):
        pack([square("A", 20, 10)], max_aspect=1.59, bus=2.5)
    print("width over height 1.6 passes at a limit of 1.6 and fails at 1.59")


@pytest.mark.parametrize("order", [1, -1], ids=["long_first", "long_last"])
def test_set_that_cannot_fit_the_aspect_names_the_group(order):
    groups = [square("LONG", 100, 5), square("SMALL", 5, 5)][::order]
    with pytest.raises(PackingError, match="group LONG is at least 100 um wide") as caught:
        pack(groups, max_aspect=1.6, bus=1.0)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("groups, message", [
    ([], "no groups"),
    ([Group("A", ())], "group A has no shape"),
    ([square("A", 0, 10)], "group A: shape 0 x 10 um is empty"),
    ([square("A", 10, 10), square("A", 5, 5)], "group names repeat"),
], ids=["none", "no_shape", "empty_shape", "repeated"])
def test_garbled_groups_fail(groups, message):
    with pytest.raises(PackingError, match=message):
        pack(groups)
