"""Layout generator tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from volinv.betaref.floorplan import MAX_ASPECT
from volinv.layout import GRID, LayoutError, check_centroid, check_floorplan

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "betaref.toml"
GENERATOR = ROOT / "volinv" / "betaref" / "floorplan.py"
CELL = "volinv_betaref"
PORTS = ["VDD", "VDD_START", "VSS", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
METAL_TEXT = {(8, 25), (10, 25), (30, 25)}
UNIT_PROPERTY = 1

# draw the block once, on one worker
pytestmark = pytest.mark.xdist_group("layout")


def generate(record, out):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the layout generator cannot run")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir():
        pytest.fail(f"no KLayout folder of the kit at {kit}")
    env = dict(os.environ, KLAYOUT_PATH=str(kit))
    print(f"generating {out.name} from {record.name}")
    return subprocess.run([klayout, "-zz", "-r", str(GENERATOR), "-rd", f"record={record}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=env, timeout=300)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def units(layout, first, second):
    """Units of a matched pair and its dummies: role, device, box and orientation of each."""
    names = {first, second, f"{first}:{second}"}
    found = []
    for instance in layout.top_cell().each_inst():
        label = instance.property(UNIT_PROPERTY)
        if label and label.split()[1] in names:
            trans = instance.dcplx_trans
            found.append({"role": label.split()[0], "name": label.split()[1], "box": instance.dbbox(),
                          "orientation": (trans.angle, trans.is_mirror())})
    return found


def rows(layout, first, second):
    """Units of a matched pair in rows from the bottom, each in x order."""
    by_y = {}
    for unit in units(layout, first, second):
        by_y.setdefault(round(unit["box"].bottom, 3), []).append(unit)
    return [sorted(by_y[y], key=lambda unit: unit["box"].left) for y in sorted(by_y)]


def pair_boxes(layout, first, second):
    groups = {first: [], second: []}
    for unit in units(layout, first, second):
        if unit["role"] in ("A", "B"):
            groups[unit["name"]].append(unit["box"])
    return groups


def placement(*lines):
    """Unit boxes of a synthetic placement, one string per row from the bottom: A, B or a space per slot.

    A row is a string of roles and a unit size (width, height); rows stack with a 1 um gap.
    """
    groups = {"A": [], "B": []}
    y = 0.0
    for roles, (width, height) in lines:
        for index, role in enumerate(roles):
            if role in groups:
                groups[role].append(db.DBox(index * width, y, (index + 1) * width, y + height))
        y += height + 1.0
    return groups


def edited(pattern, replacement):
    text, count = re.subn(pattern, replacement, RECORD.read_text(), count=1, flags=re.M | re.S)
    assert count == 1, f"no {pattern!r} in the record"
    return text


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / f"{CELL}.gds"
    result = generate(RECORD, out)
    assert result.returncode == 0, result.stderr
    assert out.is_file()
    return read(out)


def test_top_cell(layout):
    assert layout.top_cell().name == CELL


def test_port_labels_on_metal(layout):
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    for port in PORTS:
        assert port in labels, f"no label {port}"
        assert labels[port] & METAL_TEXT, f"label {port} is on {labels[port]}, not on a metal text layer"


def test_pmos_rows(layout):
    orders = ["".join(unit["role"] for unit in units_in_row) for units_in_row in rows(layout, "M3", "M4")]
    print(f"M3:M4 rows from the bottom: {orders}")
    assert orders == ["DAABAAAABAAD"] * 2


def test_pmos_dummies_are_unit_sized(layout):
    sizes = {(unit["role"] == "D", round(unit["box"].width(), 3), round(unit["box"].height(), 3))
             for unit in units(layout, "M3", "M4")}
    assert {size[1:] for size in sizes if size[0]} == {size[1:] for size in sizes if not size[0]}


def test_nmos_row_order(layout):
    orders = ["".join(unit["role"] for unit in units_in_row) for units_in_row in rows(layout, "M1", "M2")]
    print(f"M1:M2 rows from the bottom: {orders}")
    assert orders == ["DABBAD"] * 2


def test_units_share_orientation(layout):
    for first, second in (("M3", "M4"), ("M1", "M2")):
        orientations = {unit["orientation"] for unit in units(layout, first, second)}
        assert len(orientations) == 1, orientations


def test_pair_centroids_agree(layout):
    for first, second in (("M3", "M4"), ("M1", "M2")):
        (xa, ya), (xb, yb) = check_centroid(pair_boxes(layout, first, second))
        print(f"{first} at ({xa:.3f}, {ya:.3f}) um, {second} at ({xb:.3f}, {yb:.3f}) um")
        assert abs(xa - xb) <= GRID and abs(ya - yb) <= GRID


@pytest.mark.parametrize("order", [1, -1], ids=["short_row_first", "tall_row_first"])
def test_centroid_of_unequal_rows(order):
    lines = [("ABBA", (2.0, 1.0)), (" BAAB ", (3.0, 4.5))][::order]
    (xa, ya), (xb, yb) = check_centroid(placement(*lines))
    print(f"rows {[roles for roles, _ in lines]}: A at ({xa:.3f}, {ya:.3f}), B at ({xb:.3f}, {yb:.3f})")


@pytest.mark.parametrize("order", [1, -1], ids=["short_row_first", "tall_row_first"])
def test_centroid_miss_fails(order):
    lines = [("ABBA", (2.0, 1.0)), ("AABAA", (2.0, 4.5))][::order]
    with pytest.raises(LayoutError, match="centroids of A .* and B .* differ"):
        check_centroid(placement(*lines))
    print(f"rows {[roles for roles, _ in lines]} are refused")


def test_centroid_one_grid_step():
    groups = placement(("AABBAA", (2.0, 1.0)))
    check_centroid(groups)
    # one of two B units moved by two grid steps moves B's centroid by one step, which is allowed
    inside = dict(groups, B=[groups["B"][0].moved(2 * GRID, 0), groups["B"][1]])
    check_centroid(inside)
    # three grid steps move it by one and a half, just past the limit
    past = dict(groups, B=[groups["B"][0].moved(0, 3 * GRID), groups["B"][1]])
    with pytest.raises(LayoutError):
        check_centroid(past)
    print("B's centroid one grid step off passes, one and a half steps off is refused")


def test_layout_follows_record(tmp_path, layout):
    record = tmp_path / "m3_half.toml"
    record.write_text(edited(r'(name = "M3"\n.*?)w_um = ([0-9.]+)',
                             lambda match: f"{match.group(1)}w_um = {float(match.group(2)) / 2}"))
    out = tmp_path / f"{CELL}.gds"
    result = generate(record, out)
    assert result.returncode == 0, result.stderr
    assert "warning: block M3_M4: centroids of M3" in result.stdout
    heights = {}
    for found, name in ((units(layout, "M3", "M4"), "clean"), (units(read(out), "M3", "M4"), "half")):
        for unit in found:
            heights.setdefault(name, {}).setdefault(unit["role"], set()).add(round(unit["box"].height(), 3))
    assert heights["clean"]["A"] == heights["clean"]["B"]
    assert heights["half"]["B"] == heights["clean"]["B"]
    assert max(heights["half"]["A"]) < min(heights["clean"]["A"])


def test_missing_record_fails(tmp_path):
    result = generate(tmp_path / "absent.toml", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no design record" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_entry_fails(tmp_path):
    record = tmp_path / "garbled.toml"
    record.write_text(edited(r'(name = "M3"\n.*?)w_um = [0-9.]+', r'\1w_um = "wide"'))
    result = generate(record, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "M3" in result.stderr and "field w_um must be float" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_broken_toml_fails(tmp_path):
    record = tmp_path / "broken.toml"
    record.write_text(RECORD.read_text().replace("[[res]]", "[[res]", 1))
    result = generate(record, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "not TOML" in result.stderr


# Floorplan check

SMALL_DEVICES = {"M1": {}, "M2": {}, "R1": {}}


def small_floorplan(**changes):
    """A floorplan of one pair and one chain, with changes to the pair's group."""
    pair = dict({"kind": "pair", "devices": ["M1", "M2"], "rows": [1, 2]}, **changes)
    return [pair, {"kind": "chains", "devices": ["R1"], "height": [8.0, 16.0]}]


def test_floorplan_of_every_device_passes():
    check_floorplan(SMALL_DEVICES, small_floorplan())
    print("a floorplan that places M1, M2 and R1 once each is accepted")


@pytest.mark.parametrize("changes, message", [
    ({"kind": "row", "devices": ["M1"]}, "has no place for M2"),
    ({"devices": ["M1", "M9"]}, "has no device M9"),
    ({"devices": ["M1", "R1"]}, "places R1 more than once"),
    ({"kind": "stack"}, "kind 'stack' is not one of"),
    ({"devices": ["M1", "M2", "R1"]}, "a pair needs two devices"),
    ({"dummy": "half"}, "dummy 'half' is not one of"),
    ({"rows": [2, 0]}, "rows 0 is not a positive number"),
    ({"rows": "two"}, "rows 'two' is not a positive number"),
], ids=["unplaced", "unknown", "twice", "kind", "pair_of_three", "dummy", "zero_rows", "garbled_rows"])
def test_bad_floorplan_fails(changes, message):
    with pytest.raises(LayoutError, match=message) as caught:
        check_floorplan(SMALL_DEVICES, small_floorplan(**changes))
    print(f"refused: {caught.value}")


def test_layout_meets_aspect(layout):
    box = layout.top_cell().dbbox()
    print(f"{box.width():.2f} x {box.height():.2f} um, width over height {box.width() / box.height():.3f}")
    assert box.width() / box.height() <= MAX_ASPECT
