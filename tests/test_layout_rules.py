"""Layout rule script"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts as sketches  # noqa: E402
from volinv import layout_rules as rules  # noqa: E402

SCRIPT = ROOT / "volinv" / "layout_rules.py"
RECORD = ROOT / "designs" / "betaref.toml"
GENERATOR = ROOT / "volinv" / "betaref" / "floorplan.py"
CELL = "volinv_betaref"
PAIRS = "M1:M2:finger,M3:M4:unit"


def drawn(sketch):
    return rules.Drawn(sketch.layout, sketch.top)


def by_pair(found):
    """Units of a sketch grouped as the script groups a block: pair name to its units."""
    pairs = {}
    for unit in found.units():
        name = unit["name"] if unit["role"] == "D" else None
        pairs.setdefault(name or unit["name"], []).append(unit)
    grouped = {}
    for name in [key for key in pairs if ":" in key]:
        first, second = name.split(":")
        grouped[name] = pairs[first] + pairs[second] + pairs[name]
    return grouped


def rings_of(found, kind):
    return {name: (kind, [unit["box"] for unit in units]) for name, units in by_pair(found).items()}


def centroids_of(found):
    groups = {}
    for name, units in by_pair(found).items():
        first, second = name.split(":")
        groups[name] = {device: [unit["box"] for unit in units if unit["name"] == device and unit["role"] in "AB"]
                        for device in (first, second)}
    return groups


def show(finding):
    print(finding.line())
    return finding


def run_script(gds, record=RECORD, pairs=PAIRS):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the rule script cannot run")
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"record={record}"]
    if pairs is not None:
        command += ["-rd", f"pairs={pairs}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done


# the tests that take the block carry one xdist_group, so that one worker draws it
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / f"{CELL}.gds"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"record={RECORD}", "-rd", f"out={out}"],
                          capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(kit)), timeout=300)
    assert done.returncode == 0, done.stderr
    return out


# Pairs setting

def test_pairs_setting_is_read():
    pairs = rules.parse_pairs(PAIRS)
    print(f"{PAIRS} reads as {pairs}")
    assert pairs == (("M1", "M2", "finger"), ("M3", "M4", "unit"))


def test_empty_pairs_setting_means_no_pairs():
    assert rules.parse_pairs("") == ()
    print("an empty pairs setting reads as no matched pair")


@pytest.mark.parametrize("text, message", [
    (None, "give the matched pairs as -rd pairs="),
    ("M1:M2", "'M1:M2' is not FIRST:SECOND:SIZE"),
    ("M1:M2:finger:x", "is not FIRST:SECOND:SIZE"),
    ("M1:M2:finger,", "'' is not FIRST:SECOND:SIZE"),
    ("M1:M2:half", "dummy size 'half', not one of finger, unit"),
    ("M1:M1:unit", "matches a device with itself"),
    ("M1:M2:unit,M2:M3:unit", "M2 is in more than one pair"),
], ids=["missing", "two_fields", "four_fields", "trailing_comma", "size", "itself", "twice"])
def test_bad_pairs_setting_fails(text, message):
    with pytest.raises(rules.RuleError, match=message) as caught:
        rules.parse_pairs(text)
    print(f"refused: {caught.value}")


# Guard ring

def test_closed_ring_passes_with_its_width():
    found = drawn(sketches.pair(["DABBAD", "DBAABD"], ring=0.5))
    finding = show(rules.guard_ring(found, rings_of(found, "n")))
    assert finding.passed and finding.value == pytest.approx(0.5)


def test_ring_with_one_gap_fails():
    found = drawn(sketches.pair(["DABBAD", "DBAABD"], ring=0.5, gap=0.2))
    finding = show(rules.guard_ring(found, rings_of(found, "n")))
    assert not finding.passed and "no closed n-tap ring" in finding.detail


def test_ring_of_the_other_tap_fails():
    found = drawn(sketches.pair(["DABBAD"], pmos=False))
    finding = show(rules.guard_ring(found, rings_of(found, "n")))
    assert not finding.passed


@pytest.mark.parametrize("widths", [(0.5, 0.7), (0.7, 0.5)], ids=["narrow_first", "narrow_second"])
def test_narrowest_ring_is_reported(widths):
    specs = [{"names": {"A": "M1", "B": "M2"}, "roles": "DABBAD", "x": 0.0, "ring": widths[0]},
             {"names": {"A": "M5", "B": "M6"}, "roles": "DABBAD", "x": 30.0, "ring": widths[1]}]
    found = drawn(sketches.two_pairs(*specs))
    finding = show(rules.guard_ring(found, rings_of(found, "p")))
    narrow = "M1:M2" if widths[0] < widths[1] else "M5:M6"
    assert finding.passed and finding.value == pytest.approx(0.5) and finding.place.startswith(narrow)


# Common centroid

@pytest.mark.parametrize("shift, passed", [(0.010, True), (0.012, False)], ids=["one_step", "one_step_and_a_bit"])
def test_centroid_limit(shift, passed):
    # one of two B units moved by 2d moves B's centroid by d
    found = drawn(sketches.pair(["DABBAD"], shift=(shift, 0.0)))
    finding = show(rules.common_centroid(centroids_of(found)))
    assert finding.value == pytest.approx(shift / 2, abs=1e-9)
    assert finding.passed is passed


def test_centroid_limit_in_y():
    found = drawn(sketches.pair(["DABBAD"], shift=(0.0, 0.012)))
    finding = show(rules.common_centroid(centroids_of(found)))
    assert not finding.passed and finding.value == pytest.approx(0.006, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["worse_second", "worse_first"])
def test_worst_centroid_is_reported(order):
    specs = [{"names": {"A": "M1", "B": "M2"}, "roles": "DABBAD", "x": 0.0, "shift": (0.02, 0.0)},
             {"names": {"A": "M5", "B": "M6"}, "roles": "DABBAD", "x": 30.0, "shift": (0.04, 0.0)}][::order]
    found = drawn(sketches.two_pairs(*specs))
    finding = show(rules.common_centroid(centroids_of(found)))
    assert finding.place == "M5:M6" and finding.value == pytest.approx(0.02, abs=1e-9) and not finding.passed


def test_unequal_rows_share_a_centroid():
    found = drawn(sketches.pair(["DABBAD", "DAABBBBAAD"]))
    assert show(rules.common_centroid(centroids_of(found))).passed


# Dummies

def ends_of(found, size="unit"):
    return {name: (size, units) for name, units in by_pair(found).items()}


def test_unit_dummies_pass():
    found = drawn(sketches.pair(["DABBAD", "DBAABD"]))
    finding = show(rules.dummies(ends_of(found)))
    assert finding.passed and finding.value == pytest.approx(0.0)


def test_missing_dummy_fails():
    found = drawn(sketches.pair(["DABBAD", "DBAAB "]))
    finding = show(rules.dummies(ends_of(found)))
    assert not finding.passed and "1 of 4 row ends" in finding.detail


@pytest.mark.parametrize("short, passed", [(0.005, True), (0.006, False)], ids=["one_step", "past"])
def test_dummy_size_limit(short, passed):
    found = drawn(sketches.pair(["DABBAD"], dummy=(2.0, 4.0 - short)))
    finding = show(rules.dummies(ends_of(found)))
    assert finding.value == pytest.approx(short, abs=1e-9) and finding.passed is passed


def test_finger_dummy_keeps_the_height_only():
    found = drawn(sketches.pair(["DABBAD"], dummy=(1.0, 4.0)))
    assert not show(rules.dummies(ends_of(found, "unit"))).passed
    assert show(rules.dummies(ends_of(found, "finger"))).passed


@pytest.mark.parametrize("order", [1, -1], ids=["worse_second", "worse_first"])
def test_worst_dummy_is_reported(order):
    specs = [{"names": {"A": "M1", "B": "M2"}, "roles": "DABBAD", "x": 0.0, "dummy": (2.0, 3.9)},
             {"names": {"A": "M5", "B": "M6"}, "roles": "DABBAD", "x": 30.0, "dummy": (2.0, 3.8)}][::order]
    found = drawn(sketches.two_pairs(*specs))
    finding = show(rules.dummies(ends_of(found)))
    assert finding.value == pytest.approx(0.2, abs=1e-9) and finding.place.startswith("M5:M6")


# LU.b

@pytest.mark.parametrize("far, passed", [(20.0, True), (20.1, False)], ids=["at_limit", "past"])
def test_latch_up_limit(far, passed):
    # N+ from 5 um to far um right of a tie that ends at x = 1 um, level with it
    finding = show(rules.latch_up(drawn(sketches.latch_up([(6.0, 0.0, 1.0 + far, 1.0)]))))
    assert finding.value == pytest.approx(far, abs=0.002) and finding.passed is passed


@pytest.mark.parametrize("order", [1, -1], ids=["worse_second", "worse_first"])
def test_farthest_n_plus_is_reported(order):
    boxes = [(6.0, 0.0, 21.3, 1.0), (0.0, 6.0, 1.0, 21.6)][::order]
    finding = show(rules.latch_up(drawn(sketches.latch_up(boxes))))
    assert finding.value == pytest.approx(20.6, abs=0.002) and not finding.passed
    assert finding.place.startswith("(0.500, 21.")


def test_latch_up_against_a_hand_measurement():
    # the far corner (15, 12) of the N+ box lies sqrt(14^2 + 11^2) from the tie corner (1, 1)
    finding = show(rules.latch_up(drawn(sketches.latch_up([(10.0, 8.0, 15.0, 12.0)]))))
    hand = math.hypot(15.0 - 1.0, 12.0 - 1.0)
    print(f"LU.b by hand {hand:.4f} um, script {finding.value:.4f} um")
    assert finding.value == pytest.approx(hand, rel=2e-3)


def test_n_plus_without_a_tie_fails():
    finding = show(rules.latch_up(drawn(sketches.latch_up([(6.0, 0.0, 8.0, 1.0)], tie=None))))
    assert not finding.passed and "no substrate tie" in finding.detail


# Wide-line space

@pytest.mark.parametrize("layer, rule, width, run, space, passed", [
    ("Metal1", "M1.e", 0.31, 2.0, 0.22, True),
    ("Metal1", "M1.e", 0.31, 2.0, 0.21, False),
    ("Metal1", "M1.e", 0.30, 2.0, 0.19, True),
    ("Metal2", "Mn.e", 0.40, 1.1, 0.24, True),
    ("Metal2", "Mn.e", 0.40, 1.1, 0.23, False),
    ("Metal2", "Mn.e", 0.40, 0.9, 0.23, True),
    ("Metal3", "Mn.f", 10.1, 10.1, 0.60, True),
    ("Metal3", "Mn.f", 10.1, 10.1, 0.59, False),
    ("TopMetal2", "TM2.bR", 5.1, 51.0, 5.0, True),
    ("TopMetal2", "TM2.bR", 5.1, 51.0, 4.99, False),
], ids=["m1_at", "m1_past", "m1_not_wide", "m2_at", "m2_past", "m2_short_run", "m3_10um_at", "m3_10um_past",
        "tm2_at", "tm2_past"])
def test_wide_line_limits(layer, rule, width, run, space, passed):
    found = drawn(sketches.wide_lines(layer, [(width, run, space, 0.0)]))
    settings = next(entry for entry in rules.WIDE_LINE_RULES if entry[0] == rule)
    finding = show(rules.wide_line(found, *settings))
    assert finding.passed is passed


@pytest.mark.parametrize("order", [1, -1], ids=["worse_second", "worse_first"])
def test_closest_wide_line_is_reported(order):
    lines = [(0.5, 2.0, 0.21, 0.0), (0.5, 2.0, 0.20, 10.0)][::order]
    found = drawn(sketches.wide_lines("Metal1", lines))
    finding = show(rules.wide_line(found, *rules.WIDE_LINE_RULES[0]))
    assert finding.value == pytest.approx(0.20, abs=1e-9) and not finding.passed
    assert finding.place.startswith("Metal1 (11.000,")


def test_wide_line_against_a_hand_measurement():
    # a 0.5 um line and its neighbour drawn 0.235 um apart over 3 um
    found = drawn(sketches.wide_lines("Metal2", [(0.5, 3.0, 0.235, 0.0)]))
    finding = show(rules.wide_line(found, *rules.WIDE_LINE_RULES[1]))
    hand = (0.5 + 0.235) - 0.5
    print(f"space by hand {hand:.3f} um, script {finding.value:.3f} um")
    assert finding.value == pytest.approx(hand, abs=1e-9) and not finding.passed


# The script on the block and on bad inputs

@pytest.mark.xdist_group("layout_rules")
def test_block_passes_every_rule(block):
    done = run_script(block)
    lines = [line for line in done.stdout.splitlines() if ": pass: " in line or ": FAIL: " in line]
    assert done.returncode == 0 and len(lines) == 4 + len(rules.WIDE_LINE_RULES)
    assert "layout-rules: all 8 rules pass" in done.stdout


@pytest.mark.xdist_group("layout_rules")
def test_block_without_pairs_skips_their_rules(block):
    done = run_script(block, pairs="")
    assert done.returncode == 0 and "matched pairs none" in done.stdout
    assert "common centroid: pass: worst none at nowhere; the block has no matched pair" in done.stdout
    assert "dummies: pass: worst none at nowhere; the block has no matched pair" in done.stdout


@pytest.mark.xdist_group("layout_rules")
@pytest.mark.parametrize("pairs, message", [
    (None, "give the matched pairs as -rd pairs="),
    ("M1:M2:half", "dummy size 'half'"),
], ids=["missing", "garbled"])
def test_bad_pairs_setting_stops_the_script(block, pairs, message):
    done = run_script(block, pairs=pairs)
    assert done.returncode == 2 and message in done.stderr


def test_missing_layout_fails(tmp_path):
    done = run_script(tmp_path / "absent.gds")
    assert done.returncode == 2 and "no layout at" in done.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    done = run_script(garbled)
    assert done.returncode == 2 and "cannot read" in done.stderr


def test_missing_cell_fails(tmp_path):
    gds = sketches.pair(["DABBAD"]).write(tmp_path / "other.gds")
    done = run_script(gds)
    assert done.returncode == 2 and f"holds no cell {CELL}" in done.stderr


def test_missing_layer_fails(tmp_path):
    sketch = sketches.Sketch(base=False)
    sketch.top.name = CELL
    sketch.box("Metal1", 0, 0, 1, 1)
    done = run_script(sketch.write(tmp_path / "bare.gds"))
    assert done.returncode == 2 and "draws nothing on Activ, pSD, NWell, Metal2" in done.stderr


@pytest.mark.xdist_group("layout_rules")
def test_missing_record_field_fails(tmp_path, block):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace('name = "volinv_betaref"\n', "", 1))
    done = run_script(block, record)
    assert done.returncode == 2 and "missing field name" in done.stderr


@pytest.mark.xdist_group("layout_rules")
def test_device_without_units_fails(tmp_path, block):
    record = tmp_path / "record.toml"
    text = RECORD.read_text()
    record.write_text(text + '\n[[mos]]\nname = "M9"\nmodel = "sg13_hv_nmos"\nw_um = 1.0\nl_um = 1.0\nng = 1\n'
                      'units = 1\nd = "VSS"\ng = "VSS"\ns = "VSS"\nb = "VSS"\n')
    done = run_script(block, record)
    assert done.returncode == 2 and "device M9 of the record has no labelled unit" in done.stderr
