"""Datasheet inputs, worst values and failures"""

import csv
import hashlib
import json
from pathlib import Path

import pytest

from volinv import cli, datasheet
from volinv.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parents[1]
BLOCK = cli.resolve("betaref")
TRIM_ACCURACY = Row("trim_accuracy", unit="%", minimum=-3, maximum=3)
SUPPLY_CURRENT = Row("supply_current", unit="uA", maximum=70)
DC_GAIN = Row("dc_gain", unit="dB", minimum=40)


def rows():
    return datasheet.specification(ROOT / BLOCK.limits, ROOT / BLOCK.config)


def complete_values(folder):
    """A values.csv as signoff writes it, two places for every row of the reference's specification."""
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(datasheet.COLUMNS)
        for row in rows():
            writer.writerow([row.name, "tt_typ temp=27", "1.25", row.unit, "layout"])
            writer.writerow([row.name, "ss_bcs temp=-40.0 vdd=3.0", "1.5", row.unit, "layout"])
    return path


def signoff_folder(folder):
    """A sign-off folder with a complete values.csv and a report whose one input is hashed as it is."""
    complete_values(folder)
    netlist = "build/pex/volinv_betaref.spice"
    digest = hashlib.sha256((ROOT / netlist).read_bytes()).hexdigest() if (ROOT / netlist).is_file() else "0" * 64
    report = {"verdict": "OPEN", "not_run": [], "checks": {"spec": {}}, "inputs": {netlist: digest}}
    (Path(folder) / "report.json").write_text(json.dumps(report))
    extractor = Path(folder) / "extractor.txt"
    extractor.write_text("Magic 8.3 (pex/extract.tcl) wrote volinv_betaref.spice\nwritten: 1948.9 fF\n")
    return folder


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# values.csv
def test_a_complete_values_file_gives_every_row(tmp_path):
    values = datasheet.read_values(complete_values(tmp_path), rows())
    print(f"{len(values)} rows read")
    assert set(values) == {row.name for row in rows()}
    assert values["trim_step"][1] == ("ss_bcs temp=-40.0 vdd=3.0", 1.5, "layout")


def test_a_missing_row_fails_and_names_it(tmp_path):
    path = complete_values(tmp_path)
    rewrite(path, lambda lines: [line for line in lines if not line.startswith("trim_step,")])
    with pytest.raises(DatasheetError, match="no value of row trim_step") as error:
        datasheet.read_values(path, rows())
    print(error.value)


@pytest.mark.parametrize("garbled", ["1.5x", "", "nan", "inf"])
def test_a_garbled_number_fails_and_names_the_row(tmp_path, garbled):
    path = complete_values(tmp_path)
    rewrite(path, lambda lines: [line.replace(",1.5,", f",{garbled},") if line.startswith("mc_spread,") else line
                                 for line in lines])
    with pytest.raises(DatasheetError, match="row mc_spread has a garbled value") as error:
        datasheet.read_values(path, rows())
    print(error.value)


def test_a_row_that_the_specification_lacks_fails(tmp_path):
    path = complete_values(tmp_path)
    rewrite(path, lambda lines: lines + ["old_row,tt_typ,1.0,%,layout"])
    with pytest.raises(DatasheetError, match="'old_row' is no row of the specification") as error:
        datasheet.read_values(path, rows())
    print(error.value)


def test_a_value_in_another_unit_fails(tmp_path):
    path = complete_values(tmp_path)
    rewrite(path, lambda lines: [line.replace(",uA,", ",mA,") if line.startswith("supply_current,") else line
                                 for line in lines])
    with pytest.raises(DatasheetError, match="row supply_current is in 'mA'") as error:
        datasheet.read_values(path, rows())
    print(error.value)


# worst values
@pytest.mark.parametrize("row, values, expected", [
    (SUPPLY_CURRENT, [("ss_typ", 50.0, "layout"), ("ff_wcs temp=125", 61.6, "layout")], ("ff_wcs temp=125", 61.6)),
    (DC_GAIN, [("ff_bcs temp=125", 41.4, "schematic"), ("tt_typ", 42.6, "schematic")], ("ff_bcs temp=125", 41.4)),
    (TRIM_ACCURACY, [("ss_typ", -2.5, "layout"), ("tt_typ", 1.0, "layout")], ("ss_typ", -2.5)),
    (TRIM_ACCURACY, [("ss_typ", -0.5, "layout"), ("tt_typ", 2.9, "layout")], ("tt_typ", 2.9)),
])
def test_the_worst_value_and_place_in_both_orders(row, values, expected):
    for order in (values, values[::-1]):
        found = datasheet.worst(row, order)
        print(f"{row.name}: {[value for _, value, _ in order]} -> {found}")
        assert found == expected


def test_a_row_without_a_limit_has_no_worst():
    assert datasheet.worst(Row("slew_rise", unit="V/us"), [("tt_typ", 18.0, "schematic")]) is None


@pytest.mark.parametrize("row, inside, outside", [
    (SUPPLY_CURRENT, 70.0, 70.001), (DC_GAIN, 40.0, 39.999), (TRIM_ACCURACY, -3.0, -3.001), (TRIM_ACCURACY, 3.0, 3.001),
])
def test_a_value_just_past_a_limit_misses(row, inside, outside):
    assert datasheet.met(row, [("tt_typ", inside, "layout")])
    assert not datasheet.met(row, [("tt_typ", inside, "layout"), ("ss_typ", outside, "layout")])
    line = datasheet.row_line(row, [("tt_typ", inside, "layout"), ("ss_typ", outside, "layout")], set(), "betaref")
    print(line)
    assert "| missed on the extracted layout |" in line
    assert f"| {outside:g} |" in line


# places
def test_a_place_gives_its_corner_temperature_and_supply():
    known = datasheet.corners(ROOT / BLOCK.limits)
    found = datasheet.conditions("ff_wcs temp=125.0 vdd=3.0", known)
    print(found)
    assert found == {"process": "ff", "res": "wcs", "temp": 125.0, "vdd": 3.0}
    assert datasheet.conditions("tt_typ, 3sigma of 30 samples", known)["temp"] == 27.0
    assert datasheet.shown_where("ff_wcs temp=125.0 vdd=3.0") == "ff_wcs 125 C 3.0 V"
    with pytest.raises(DatasheetError, match="no corner"):
        datasheet.conditions("nokit_typ temp=27", known)


# missing inputs
def run_main(tmp_path, **changes):
    """volinv datasheet on a sign-off folder in tmp_path, with the datasheet written to tmp_path/doc."""
    folder = signoff_folder(tmp_path / "signoff")
    for name, change in changes.items():
        change(folder / name)
    out = tmp_path / "doc" / "datasheet.md"
    status = datasheet.main(["--signoff", str(folder), "--extractor", str(folder / "extractor.txt"),
                             "--out", str(out), "--build", str(tmp_path / "build"), "--workers", "1"], block=BLOCK)
    return status, out


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json", "extractor.txt"])
def test_a_missing_input_fails_and_writes_nothing(tmp_path, capsys, missing):
    status, out = run_main(tmp_path, **{missing: lambda path: path.unlink()})
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and f"{missing}: no such file" in error
    assert not out.parent.exists()


def test_a_garbled_values_file_fails_and_writes_nothing(tmp_path, capsys):
    def garble(path):
        rewrite(path, lambda lines: [line.replace(",1.25,", ",1,25,") if line.startswith("startup_time,") else line
                                     for line in lines])

    status, out = run_main(tmp_path, **{"spec/values.csv": garble})
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "row startup_time is garbled" in error
    assert not out.parent.exists()


def test_a_garbled_report_fails(tmp_path, capsys):
    status, out = run_main(tmp_path, **{"report.json": lambda path: path.write_text("{\"verdict\": ")})
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "report.json: cannot be read" in error and not out.parent.exists()


def test_an_empty_extractor_file_fails(tmp_path, capsys):
    status, out = run_main(tmp_path, **{"extractor.txt": lambda path: path.write_text("\n")})
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "names no extractor" in error and not out.parent.exists()


# pending rows and the run's standing
def test_every_pending_row_is_listed_as_open():
    pending = datasheet.read_pending(ROOT / "signoff" / "pending")
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    text = "\n".join(datasheet.open_items_section(pending, "signoff/pending"))
    print(f"{len(pending)} pending rows listed")
    assert [key for key, _ in pending] == keys
    for key in keys:
        assert f"| {key} |" in text
    assert "Every row of signoff/pending is open" in text


def test_a_pending_spec_row_is_marked_open():
    line = datasheet.row_line(SUPPLY_CURRENT, [("tt_typ", 50.0, "layout")], {"betaref:spec:supply_current"},
                              "betaref")
    print(line)
    assert line.endswith("| met on the extracted layout, open |")


def sheet(changed, run_older=None):
    values = {row.name: [("tt_typ", 1.0, "layout")] for row in rows()}
    return datasheet.Sheet(rows=rows(), values=values, report={"verdict": "OPEN", "checks": {}, "inputs": {}},
                           changed=changed, run_older=run_older, extractor=["Magic"], pending=[], revision="abc1234",
                           paths={"values": "build/signoff/betaref/spec/values.csv",
                                  "report": "build/signoff/betaref/report.json"})


def test_a_changed_input_hash_is_found(tmp_path):
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    digest = hashlib.sha256(b"* netlist\n").hexdigest()
    report = {"inputs": {"netlist.spice": digest, "gone.spice": digest}}
    assert datasheet.changed_inputs(report, tmp_path) == ["gone.spice"]
    (tmp_path / "netlist.spice").write_text("* netlist, extracted again\n")
    found = datasheet.changed_inputs(report, tmp_path)
    print(found)
    assert found == ["gone.spice", "netlist.spice"]


def test_the_rows_say_when_they_come_from_older_inputs():
    text = "\n".join(datasheet.rows_section(sheet(["build/pex/volinv_betaref.spice"]), BLOCK, BLOCK.datasheet))
    print(text.splitlines()[2])
    assert ("come from a run on older inputs, because build/pex/volinv_betaref.spice differs from the files of "
            "commit abc1234") in text
    current = "\n".join(datasheet.rows_section(sheet([]), BLOCK, BLOCK.datasheet))
    assert "older inputs" not in current and "so the run stands for that commit" in current


def test_the_rows_say_when_the_run_is_older_than_the_layout():
    text = "\n".join(datasheet.rows_section(sheet([], run_older="fdc72ae"), BLOCK, BLOCK.datasheet))
    print(text.splitlines()[2])
    assert "The run is older than commit fdc72ae, the last change of volinv/layout.py" in text


def test_a_partial_run_names_its_checks():
    report = {"not_run": ["drc", "lvs"], "checks": {"pex": {}, "spec": {}}}
    command = datasheet.signoff_command(report, "signoff/betaref.toml")
    print(command)
    assert command == "signoff run signoff/betaref.toml --only pex,spec"
    assert datasheet.signoff_command({"not_run": [], "checks": {}}, "x.toml") == "signoff run x.toml"


def test_a_release_run_says_so():
    report = {"not_run": [], "checks": {}, "release": True}
    assert datasheet.signoff_command(report, "x.toml") == "signoff run x.toml --release"


# decks of the plots
def test_the_plot_decks_leave_the_schematic_to_the_runner(tmp_path):
    context = datasheet.Context(root=ROOT, build=tmp_path, workers=1, generator="test", revision="abc1234",
                                record=BLOCK.record, netlist=ROOT / BLOCK.datasheet.NETLIST)
    decks = BLOCK.datasheet.decks(context)
    for name, path in decks.items():
        text = path.read_text()
        print(f"{name}: {path.name}, {len(text.splitlines())} lines")
        assert "../netlist/" not in text and "set num_threads=1" in text
        if name in ("drift", "startup"):
            assert f".include {tmp_path / 'decks' / 'code_search.inc'}" in text
        elif name != "codes":
            assert f".include {tmp_path / 'decks' / 'trim_search.inc'}" in text
    startup = decks["startup"].read_text()
    assert "tran 50n 60u\nset wr_singlescale\nwrdata ramp.txt i(vout)" in startup
    assert "  resume\nset wr_singlescale\nwrdata ramp.txt i(vout)" in startup
    supply = decks["supply"].read_text()
    assert supply.count("btrim") == 5 and "btrim4 trim4 0 v = v(vdd) * v(bit4) / 3.3" in supply


def test_the_ac_deck_writes_gain_and_phase(tmp_path):
    ota = cli.resolve("ota5t")
    context = datasheet.Context(root=ROOT, build=tmp_path, workers=1, generator="test", revision="abc1234",
                                record=ota.record, netlist=ROOT / ota.datasheet.NETLIST)
    text = ota.datasheet.deck(context).read_text()
    print(text.splitlines()[0])
    assert "let phase = cph(v(out)) * 180 / pi\nset wr_singlescale\nwrdata bode.txt gain phase" in text
    assert f".include {ROOT / 'netlist' / 'volinv_ota5t.spice'}" in text
    assert f".include {ROOT / 'benches' / 'trim_search.inc'}" in text


# curves
def test_a_garbled_curve_fails(tmp_path):
    path = tmp_path / "iout.txt"
    path.write_text(" 0 1e-05\n 1 nan\n")
    with pytest.raises(DatasheetError, match="line 2 is garbled") as error:
        datasheet.read_curve(path)
    print(error.value)
    path.write_text(" 0 1e-05\n")
    with pytest.raises(DatasheetError, match="too few"):
        datasheet.read_curve(path)
    path.write_text(" 0 1e-05\n 1 1.1e-05\n")
    assert datasheet.read_curve(path) == [[0.0, 1.0], [1e-05, 1.1e-05]]


# numbers and the command
@pytest.mark.parametrize("value, text", [(28605.86, "28606"), (238.82, "238.8"), (9.5937e-06, "9.594e-06"),
                                         (-0.69469, "-0.6947"), (0.0, "0"), (1.2e7, "1.2e+07")])
def test_numbers_keep_four_digits(value, text):
    print(value, datasheet.number(value))
    assert datasheet.number(value) == text


def test_the_command_takes_its_options(capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["datasheet", "--block", "ota5t", "--help"])
    shown = capsys.readouterr().out
    print(shown.splitlines()[-1])
    assert done.value.code == 0 and "--signoff" in shown and "--workers" in shown
