"""LEF abstract"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from volinv import cli
from volinv import lef, records
from volinv.betaref import DIRECTIONS

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "volinv_betaref.lef"
RECORD = ROOT / "designs" / "betaref.toml"
CELL = "lefcase"
PORTS = ["A", "B"]
CASE_DIRECTIONS = {"A": "in", "B": "out"}
LAYERS = {"Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0)}


@pytest.fixture(scope="module")
def rules():
    return lef.kit_rules()


# Test layouts

def sketch(path, pin_a_y=0.0, strap_right=None, labels=None, bare_pin=False, dbu=0.001):
    """A 10 um square: pin A at the bottom edge under a Metal2 strap, pin B inside and open from above.

    pin_a_y lifts pin A off the edge, strap_right draws a second Metal2 strap over the left of pin B up to
    that x, labels replaces the port labels, and bare_pin leaves the Metal1 out under pin B.
    """
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(CELL)
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))

    # pin A on a lane from the bottom edge, crossed by a Metal2 strap
    box("Metal1", 1.0, pin_a_y, 1.3, 3.0)
    box("Metal1.pin", 1.0, pin_a_y, 1.3, pin_a_y + 1.0)
    box("Metal2", 0.0, 0.2, 10.0, 0.6)

    # pin B inside the cell
    if not bare_pin:
        box("Metal1", 5.0, 8.0, 5.6, 8.6)
    box("Metal1.pin", 5.0, 8.0, 5.6, 8.6)

    # other nets: Metal1 plates, a via up to a Metal2 pad and a Metal2 rail on top
    box("Metal1", 2.0, 4.0, 8.0, 6.0)
    box("Metal1", 8.0, 0.0, 9.0, 1.0)
    box("Via1", 6.905, 4.905, 7.095, 5.095)
    box("Metal2", 6.5, 4.5, 7.5, 5.5)
    box("Metal2", 0.0, 9.5, 10.0, 10.0)
    if strap_right is not None:
        box("Metal2", 3.0, 7.8, strap_right, 8.8)

    for text, x, y in labels if labels is not None else [("A", 1.15, pin_a_y + 0.5), ("B", 5.3, 8.3)]:
        top.shapes(index["Metal1.text"]).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def write_case(tmp_path, rules, name="case", **options):
    gds = sketch(tmp_path / f"{name}.gds", **options)
    out = tmp_path / f"{name}.lef"
    result = lef.abstract(*lef.read_layout(gds, CELL), PORTS, CASE_DIRECTIONS, rules)
    out.write_text(lef.lef_text(result, gds.name))
    print(f"wrote {out.name}: " + ", ".join(f"{pin.port} {sorted({way for _, _, ways in pin.access for way in ways})}"
                                           for pin in result.pins))
    return result, parse(out.read_text())


def failure(tmp_path, rules, name, **options):
    gds = sketch(tmp_path / f"{name}.gds", **options)
    with pytest.raises(lef.LefError) as raised:
        lef.abstract(*lef.read_layout(gds, CELL), PORTS, CASE_DIRECTIONS, rules)
    print(f"{name}: {raised.value}")
    return str(raised.value)


# Reading LEF

def parse(text):
    """Size, origin, pins and obstructions of the one macro of a LEF text, shapes as regions in nm."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": {}, "size": None, "origin": None}
    at, pin, target, layer = 0, None, None, None
    while at < len(words):
        word = words[at]
        if word == "PIN":
            pin = macro["pins"].setdefault(words[at + 1], {"direction": None, "use": None, "shapes": {}})
            at += 2
        elif word == "PORT":
            target, at = pin["shapes"], at + 1
        elif word == "OBS":
            target, at = macro["obs"], at + 1
        elif word == "END" and target is not None:
            target, at = None, at + 1
        elif word == "END":
            pin, at = None, at + 2
        else:
            end = words.index(";", at) if ";" in words[at:] else len(words)
            rest = words[at + 1:end]
            if target is not None and word == "LAYER":
                layer = rest[0]
            elif target is not None and word in ("RECT", "POLYGON"):
                values = [int(round(float(value) * 1000)) for value in rest]
                points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
                shape = db.Box(*points) if word == "RECT" else db.Polygon(points)
                target.setdefault(layer, db.Region()).insert(shape)
            elif pin is not None and word in ("DIRECTION", "USE"):
                pin[word.lower()] = rest[0]
            elif word == "SIZE":
                macro["size"] = (float(rest[0]), float(rest[2]))
            elif word == "ORIGIN":
                macro["origin"] = (float(rest[0]), float(rest[1]))
            at = end + 1
    return macro


def outline(macro):
    (width, height), (x, y) = macro["size"], macro["origin"]
    return db.Box(0, 0, round(width * 1000), round(height * 1000)).moved(-round(x * 1000), -round(y * 1000))


def pin_faults(macro, rules):
    """What keeps a router from a pin: OBS within one space of it, or no way in from the edge or from above."""
    faults = []
    box = outline(macro)
    names = [metal.name for metal in lef.METALS]
    for name, pin in macro["pins"].items():
        if not pin["shapes"]:
            faults.append(f"{name} has no shape")
        reached = False
        for layer, region in pin["shapes"].items():
            space = rules[layer][1]
            grown = region.sized(space, space, lef.SQUARE)
            if not (grown & macro["obs"].get(layer, db.Region())).is_empty():
                faults.append(f"{name}: OBS on {layer} lies within {space} nm of the pin")
            for polygon in region.each():
                if lef.edge_contact(polygon, box) >= rules[layer][0]:
                    reached = True
                above = names[names.index(layer) + 1] if layer != names[-1] else None
                if above:
                    width, space_above = rules[above]
                    blocked = macro["obs"].get(above, db.Region()).sized(space_above, space_above, lef.SQUARE)
                    for other in macro["pins"].values():
                        blocked += other["shapes"].get(above, db.Region()).sized(space_above, space_above, lef.SQUARE)
                    reached = reached or lef.landing(db.Region(polygon) - blocked, width)
        if not reached:
            faults.append(f"{name}: no way in from the edge or from above")
    return faults


# The writer on a sketch

def test_pins_lie_on_their_pin_shapes(tmp_path, rules):
    result, macro = write_case(tmp_path, rules)
    assert list(macro["pins"]) == PORTS
    assert macro["pins"]["A"]["direction"] == "INPUT" and macro["pins"]["B"]["direction"] == "OUTPUT"
    assert {pin["use"] for pin in macro["pins"].values()} == {"ANALOG"}
    expected = {"A": db.Box(1000, 0, 1300, 1000), "B": db.Box(5000, 8000, 5600, 8600)}
    for port, box in expected.items():
        shapes = macro["pins"][port]["shapes"]
        print(f"{port}: {shapes['Metal1']}")
        assert set(shapes) == {"Metal1"}
        assert (shapes["Metal1"] ^ db.Region(box)).is_empty()
    assert macro["size"] == (10.0, 10.0) and macro["origin"] == (0.0, 0.0)


def test_obstructions_cover_all_other_metal(tmp_path, rules):
    gds = sketch(tmp_path / "cover.gds")
    _, macro = write_case(tmp_path, rules, "cover")
    layout, top = lef.read_layout(gds, CELL)
    pins = macro["pins"]["A"]["shapes"]["Metal1"] + macro["pins"]["B"]["shapes"]["Metal1"]
    space = rules["Metal1"][1]
    grown = pins.sized(space, space, lef.SQUARE)
    metal1 = lef.merged(layout, top, (8, 0))
    print(f"Metal1 OBS {macro['obs']['Metal1'].area()} nm2 of {metal1.area()} nm2")
    assert ((metal1 - grown) ^ macro["obs"]["Metal1"]).is_empty()
    assert (macro["obs"]["Metal1"] & grown).is_empty()
    assert ((lef.merged(layout, top, (10, 0))) ^ macro["obs"]["Metal2"]).is_empty()
    assert ((lef.merged(layout, top, (19, 0))) ^ macro["obs"]["Via1"]).is_empty()


def test_strapped_pin_is_reached_from_the_edge(tmp_path, rules):
    result, macro = write_case(tmp_path, rules, "access")
    ways = {pin.port: {way for _, _, found in pin.access for way in found} for pin in result.pins}
    assert ways == {"A": {"edge"}, "B": {"above"}}
    assert pin_faults(macro, rules) == []


def test_landing_of_exactly_one_width_is_enough(tmp_path, rules):
    # B spans 5.0 to 5.6 um, so a strap ending at 5.19 um leaves 0.2 um clear of one Metal2 space
    result, _ = write_case(tmp_path, rules, "landing", strap_right=5.19)
    assert {way for _, _, found in result.pins[1].access for way in found} == {"above"}


def test_landing_short_of_one_width_fails(tmp_path, rules):
    message = failure(tmp_path, rules, "no_landing", strap_right=5.195)
    assert "port B: no router can reach its pin" in message


def test_pin_off_the_edge_under_a_strap_fails(tmp_path, rules):
    message = failure(tmp_path, rules, "off_edge", pin_a_y=0.005)
    assert "port A: no router can reach its pin" in message


def test_edge_contact_takes_the_longest_side():
    box = db.Box(0, 0, 10000, 10000)
    for width, height in ((300, 1000), (1000, 300)):
        contact = lef.edge_contact(db.Polygon(db.Box(0, 0, width, height)), box)
        print(f"corner pin {width} x {height} nm touches the outline over {contact} nm")
        assert contact == 1000


@pytest.mark.parametrize("width", [200, 165])
def test_landing_needs_the_whole_width(width):
    for side, fits in ((width, True), (width - 1, False)):
        for free in (db.Box(0, 0, side, 1000), db.Box(0, 0, 1000, side)):
            found = lef.landing(db.Region(free), width)
            print(f"{width} nm landing in {free}: {found}")
            assert found == fits


# Faults

def test_label_on_no_metal_fails(tmp_path, rules):
    labels = [("A", 1.15, 0.5), ("B", 5.3, 8.3), ("B", 3.0, 3.0)]
    message = failure(tmp_path, rules, "stray_label", labels=labels)
    assert "port B: its label at (3.000, 3.000) um lies on no Metal1.pin shape" in message


def test_pin_shape_on_no_metal_fails(tmp_path, rules):
    message = failure(tmp_path, rules, "bare_pin", bare_pin=True)
    assert "port B: its Metal1.pin shape" in message and "has no Metal1" in message


def test_two_ports_on_one_pin_shape_fail(tmp_path, rules):
    labels = [("A", 1.15, 0.5), ("B", 5.3, 8.3), ("A", 5.2, 8.2)]
    message = failure(tmp_path, rules, "shared_pin", labels=labels)
    assert "port A: the Metal1.pin shape at (5.300, 8.300) um also carries the label of B" in message


def test_port_without_label_fails(tmp_path, rules):
    message = failure(tmp_path, rules, "no_label", labels=[("A", 1.15, 0.5)])
    assert "port B: no label of it lies on a pin shape" in message


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no layout at"):
        lef.read_layout(tmp_path / "absent.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.read_layout(garbled, CELL)


def test_missing_cell_fails(tmp_path):
    gds = sketch(tmp_path / "other.gds")
    with pytest.raises(lef.LefError, match="holds no cell nocell"):
        lef.read_layout(gds, "nocell")


def test_other_database_unit_fails(tmp_path):
    gds = sketch(tmp_path / "fine.gds", dbu=0.0005)
    with pytest.raises(lef.LefError, match="database unit"):
        lef.read_layout(gds, CELL)


def test_missing_kit_rules_fail(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read the kit's rules"):
        lef.kit_rules(str(tmp_path / "nokit"))


def test_command_fails_on_missing_layout(tmp_path, capsys):
    status = cli.main(["lef", "--block", "betaref", "--gds", str(tmp_path / "absent.gds"),
                       "--out", str(tmp_path / "out.lef")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "no layout at" in error
    assert not (tmp_path / "out.lef").exists()


# The committed view

def test_committed_lef_names_its_generator():
    first = COMMITTED.read_text().splitlines()[0]
    print(first)
    assert first.startswith("# Generated by volinv.lef from build/gds/volinv_betaref.gds") and "make lef" in first


def test_committed_lef_has_every_port():
    macro = parse(COMMITTED.read_text())
    print(f"{len(macro['pins'])} pins, OBS on {', '.join(macro['obs'])}")
    assert list(macro["pins"]) == records.load(RECORD)["block"]["ports"]
    for port, direction in DIRECTIONS.items():
        assert macro["pins"][port]["direction"] == lef.DIRECTIONS[direction]
    assert macro["pins"]["VDD"]["use"] == "POWER" and macro["pins"]["VSS"]["use"] == "GROUND"


def test_the_block_names_its_logic_ports():
    from volinv import betaref

    logic = betaref.block().logic_ports
    macro = parse(COMMITTED.read_text())
    uses = {port: pin["use"] for port, pin in macro["pins"].items()}
    print(uses)
    assert logic and all(uses[port] == "SIGNAL" for port in logic)
    assert all(use in ("POWER", "GROUND", "ANALOG") for port, use in uses.items() if port not in logic)
    assert lef.use_of("TRIM0") == "ANALOG" and lef.use_of("TRIM0", logic) == "SIGNAL"


def test_committed_pins_are_clear_of_obstructions(rules):
    macro = parse(COMMITTED.read_text())
    faults = pin_faults(macro, rules)
    print(faults or "every pin clear of OBS and reached")
    assert faults == []
