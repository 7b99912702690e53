"""Layout generator tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "betaref.toml"
GENERATOR = ROOT / "volinv" / "layout.py"
CELL = "volinv_betaref"
PORTS = ["VDD", "VDD_START", "VSS", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
METAL_TEXT = {(8, 25), (10, 25), (30, 25)}
UNIT_PROPERTY = 1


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


def row(layout, first, second):
    """Units of a matched pair and its dummies in x order: role, height and orientation of each."""
    names = {first, second, f"{first}:{second}"}
    units = []
    for instance in layout.top_cell().each_inst():
        label = instance.property(UNIT_PROPERTY)
        if label and label.split()[1] in names:
            box = instance.dbbox()
            trans = instance.dcplx_trans
            units.append({"x": box.left, "role": label.split()[0], "height": round(box.height(), 3),
                          "orientation": (trans.angle, trans.is_mirror())})
    return sorted(units, key=lambda unit: unit["x"])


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


def test_pmos_row_order(layout):
    assert "".join(unit["role"] for unit in row(layout, "M3", "M4")) == "DAABAAD"


def test_nmos_row_order(layout):
    assert "".join(unit["role"] for unit in row(layout, "M1", "M2")) == "DABBAD"


def test_units_share_orientation(layout):
    for first, second in (("M3", "M4"), ("M1", "M2")):
        orientations = {unit["orientation"] for unit in row(layout, first, second)}
        assert len(orientations) == 1, orientations


def test_layout_follows_record(tmp_path, layout):
    record = tmp_path / "m3_half.toml"
    record.write_text(edited(r'(name = "M3"\n.*?)w_um = ([0-9.]+)',
                             lambda match: f"{match.group(1)}w_um = {float(match.group(2)) / 2}"))
    out = tmp_path / f"{CELL}.gds"
    result = generate(record, out)
    assert result.returncode == 0, result.stderr
    heights = {}
    for units, name in ((row(layout, "M3", "M4"), "clean"), (row(read(out), "M3", "M4"), "half")):
        for unit in units:
            heights.setdefault(name, {}).setdefault(unit["role"], set()).add(unit["height"])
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
