"""Summary of a design run"""

import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from volinv import cli
from volinv.betaref import size, summary

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/betaref.toml"
CODES = ROOT / "data/trim/codes.csv"
PREDICTION = ROOT / "doc/prediction_report.md"
CELL = "volinv_betaref"
RECORD_TIME = 1_700_000_000
EXTRACTOR = ("klayout-pex 0.11.1 (2.5D, the kit's KLayout technology) wrote volinv_betaref.spice, because it ran "
             "and its netlist holds every device of the schematic\nwiring: magic 1043.4 fF; klayout-pex 522.1 fF\n")


def draw(path, cell=CELL, box=(0.0, 0.0, 120.5, 80.0)):
    """A layout whose top cell holds one box, given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    if cell:
        top = layout.create_cell(cell)
        if box:
            top.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def aged(path, seconds):
    """Set the time of a file to that many seconds after the record's."""
    os.utime(path, (RECORD_TIME + seconds, RECORD_TIME + seconds))
    return path


@pytest.fixture
def inputs(tmp_path):
    """Arguments of the summary on copies of the committed files, each a second newer than the record."""
    folder = tmp_path / "run"
    folder.mkdir()
    copies = {"--record": RECORD, "--codes": CODES, "--prediction": PREDICTION,
              "--fit-report": ROOT / "doc/fit_report.md", "--sizing-report": ROOT / "doc/sizing_report.md",
              "--netlist": ROOT / f"netlist/{CELL}.spice"}
    arguments = {option: folder / source.name for option, source in copies.items()}
    for option, source in copies.items():
        shutil.copyfile(source, arguments[option])
    arguments["--gds"] = draw(folder / "block.gds")
    (folder / "extractor.txt").write_text(EXTRACTOR)
    (folder / "extracted.spice").write_text("stand-in\n")
    arguments["--extractor"] = folder / "extractor.txt"
    arguments["--extracted"] = folder / "extracted.spice"

    # Age every report against the record
    for option, path in arguments.items():
        aged(path, 0 if option == "--record" else 1)
    return {option: str(path) for option, path in arguments.items()}


def run(inputs, capsys, **changed):
    arguments = dict(inputs)
    arguments.update({f"--{name.replace('_', '-')}": str(value) for name, value in changed.items()})
    status = summary.main([word for pair in arguments.items() for word in pair])
    out, err = capsys.readouterr()
    print(out, err)
    return status, out, err


def typical_row():
    lines = [line for line in CODES.read_text().splitlines() if not line.startswith("#")]
    return next(row for row in csv.DictReader(lines) if row["corner"] == "tt_typ")


def pending_rows():
    return sum(1 for line in PREDICTION.read_text().splitlines() if line.startswith("volinv:predict:"))


# Figures on the committed files

def test_figures_of_the_committed_files(inputs, capsys):
    status, out, _ = run(inputs, capsys)
    assert status == 0

    row = typical_row()
    record = tomllib.loads(RECORD.read_text())
    sizing = record["sizing"]
    rstar = next(entry for entry in record["res"] if entry["name"] == "RSTAR")
    drawn = rstar["units"] * size.resistance(rstar["model"], rstar["w_um"], rstar["l_um"])
    print(f"expecting Iout {row['iout_ua']} uA, R* drawn {drawn:.0f} Ohm, {pending_rows()} misses")

    iout = f"{float(row['iout_ua']):.3f} uA at code {int(row['code'])}, {float(row['err_pct']):+.2f} % from 10 uA"
    assert iout in out
    assert f"{sizing['rs_ohm'] / 1e3:.3f} kOhm ({sizing['rs_source']})" in out
    assert f"{sizing['rstar_bound_ohm'] / 1e3:.1f} kOhm at {sizing['rstar_condition']}" in out
    assert f"R* drawn        {drawn / 1e3:.1f} kOhm ({rstar['units']} x " in out
    assert "120.50 um x 80.00 um = 9640 um2" in out
    assert f"misses          {pending_rows()} in the prediction check" in out
    assert "extraction      klayout-pex 0.11.1 with 522.1 fF of wiring (magic 1043.4 fF)" in out
    assert "stale" not in out
    for path in inputs.values():
        if not path.endswith(".toml") and not path.endswith(".csv"):
            assert path in out


def test_readers_give_the_table_values():
    row = typical_row()
    assert summary.read_trim(CODES, 31) == (int(row["code"]), float(row["iout_ua"]), float(row["err_pct"]))
    assert summary.read_misses(PREDICTION) == pending_rows()


def test_area_of_a_box_off_the_origin(tmp_path):
    width, height = summary.read_area(draw(tmp_path / "shifted.gds", box=(-10.0, 5.0, 30.0, 17.5)), CELL)
    assert (round(width, 3), round(height, 3)) == (40.0, 12.5)


def test_report_without_misses(tmp_path):
    text = PREDICTION.read_text()
    head = text[:text.index("## Misses")]
    path = tmp_path / "report.md"
    path.write_text(head + "## Misses\n\nThere are no misses, so the check adds no pending row.\n")
    assert summary.read_misses(path) == 0


def test_extraction_by_magic(tmp_path):
    path = tmp_path / "extractor.txt"
    path.write_text("Magic 8.3.485 (pex/extract.tcl) wrote volinv_betaref.spice, because klayout-pex found 300.0 fF "
                    "of wiring, under half of Magic's 700.0 fF, which signoff refuses\n"
                    "wiring: magic 700.0 fF; klayout-pex 300.0 fF\n")
    assert summary.read_extraction(path) == ("Magic", "8.3.485", {"magic": 700.0, "klayout-pex": 300.0})
    path.write_text("Magic unknown (pex/extract.tcl) wrote volinv_betaref.spice, because klayout-pex is missing\n"
                    "wiring: magic 612.3 fF\n")
    assert summary.read_extraction(path) == ("Magic", "unknown", {"magic": 612.3})


def test_cli_runs_the_summary(inputs, capsys):
    arguments = [word for pair in inputs.items() for word in pair]
    assert cli.main(["summary", *arguments]) == 0
    assert "summary of volinv_betaref" in capsys.readouterr().out
    assert cli.main(["summary", *arguments, "--codes", "nothing.csv"]) == 1


# Missing and garbled inputs

def replaced(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, f"{source} no longer holds {old!r}"
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def without_sizing(tmp_path):
    text = RECORD.read_text()
    start = text.index("[sizing]")
    path = tmp_path / "betaref.toml"
    path.write_text(text[:start] + text[text.index("[[mos]]", start):])
    return path


def trim_table(tmp_path, change):
    lines = CODES.read_text().splitlines()
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def report_with(tmp_path, change):
    path = tmp_path / "prediction_report.md"
    path.write_text(change(PREDICTION.read_text()))
    return path


def typical_line(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("tt_typ,"))


def garble_iout(line):
    fields = line.split(",")
    fields[4] = "x" + fields[4]
    return ",".join(fields)


def text_file(path):
    path.write_text("not a layout\n")
    return path


def extraction(tmp_path, text):
    path = tmp_path / "extractor.txt"
    path.write_text(text)
    return path


def drop_first_pending(text):
    start = text.index("\nvolinv:predict:")
    return text[:start] + text[text.index("\n", start + 1):]


GARBLED = {
    "no record": lambda tmp: {"record": tmp / "missing.toml"},
    "record without [sizing]": lambda tmp: {"record": without_sizing(tmp)},
    "record without rstar_condition": lambda tmp: {
        "record": replaced(tmp, RECORD, "rstar_condition =", "rstar_place =")},
    "record without RSTAR": lambda tmp: {"record": replaced(tmp, RECORD, 'name = "RSTAR"', 'name = "RSTAR2"')},
    "record that is not TOML": lambda tmp: {"record": replaced(tmp, RECORD, "[sizing]", "[sizing")},
    "no trim table": lambda tmp: {"codes": tmp / "missing.csv"},
    "trim table without tt_typ": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: [line for line in lines if not line.startswith("tt_typ,")])},
    "trim table with tt_typ twice": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: lines + [lines[typical_line(lines)]])},
    "trim table with a garbled Iout": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: [garble_iout(line) if line.startswith("tt_typ,") else line for line in lines])},
    "trim table with a short row": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: [line[:8] if line.startswith("tt_typ,") else line for line in lines])},
    "trim table with code 32": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: [re.sub(r"^tt_typ,tt,typ,\d+,", "tt_typ,tt,typ,32,", line) for line in lines])},
    "trim table without iout_ua": lambda tmp: {"codes": trim_table(
        tmp, lambda lines: [line.replace("iout_ua", "iout") for line in lines])},
    "no layout": lambda tmp: {"gds": tmp / "missing.gds"},
    "layout that is text": lambda tmp: {"gds": text_file(tmp / "text.gds")},
    "layout without a top cell": lambda tmp: {"gds": draw(tmp / "none.gds", cell=None)},
    "layout with another top cell": lambda tmp: {"gds": draw(tmp / "other.gds", cell="other")},
    "layout with an empty top cell": lambda tmp: {"gds": draw(tmp / "empty.gds", box=None)},
    "no prediction report": lambda tmp: {"prediction": tmp / "missing.md"},
    "report without Misses": lambda tmp: {"prediction": report_with(
        tmp, lambda text: text.replace("## Misses", "## Faults"))},
    "report with Misses twice": lambda tmp: {"prediction": report_with(tmp, lambda text: text + "\n## Misses\n")},
    "report with a garbled pending row": lambda tmp: {"prediction": report_with(
        tmp, lambda text: text.replace("\nvolinv:predict:", "\nvolinv:predicted:", 1))},
    "report with a pending row lost": lambda tmp: {"prediction": report_with(tmp, drop_first_pending)},
    "report with an empty Misses section": lambda tmp: {"prediction": report_with(
        tmp, lambda text: text[:text.index("## Misses")] + "## Misses\n\n")},
    "no fit report": lambda tmp: {"fit_report": tmp / "fit_report.md"},
    "no extraction": lambda tmp: {"extractor": tmp / "nothing" / "extractor.txt"},
    "extraction without a wiring line": lambda tmp: {"extractor": extraction(tmp, EXTRACTOR.splitlines()[0])},
    "extraction by neither extractor": lambda tmp: {"extractor": extraction(
        tmp, EXTRACTOR.replace("klayout-pex 0.11.1 (", "openRCX 2.0 (", 1))},
    "extraction without the total of its extractor": lambda tmp: {"extractor": extraction(
        tmp, EXTRACTOR.replace("; klayout-pex 522.1 fF", ""))},
    "extraction with a garbled total": lambda tmp: {"extractor": extraction(
        tmp, EXTRACTOR.replace("522.1 fF", "522.1 pF"))},
    "empty extraction": lambda tmp: {"extractor": extraction(tmp, "")},
    "no stamp of the run": lambda tmp: {"since": tmp / "design.start"},
}


@pytest.mark.parametrize("case", GARBLED)
def test_missing_or_garbled_input_fails(tmp_path, inputs, capsys, case):
    changed = GARBLED[case](tmp_path)
    status, out, err = run(inputs, capsys, **changed)
    assert status == 1
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith(f"summary: {next(iter(changed.values()))}")


def test_failure_has_no_traceback(tmp_path, inputs):
    arguments = dict(inputs, **{"--codes": str(tmp_path / "missing.csv")})
    words = [word for pair in arguments.items() for word in pair]
    done = subprocess.run([sys.executable, "-m", "volinv", "summary", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr == f"summary: {tmp_path}/missing.csv: no such file\n"


# Stale reports

def stamp(tmp_path, seconds):
    path = tmp_path / "design.start"
    path.touch()
    return aged(path, seconds)


@pytest.mark.parametrize("seconds, fresh", [(-1, False), (0, True), (1, True)])
def test_extraction_against_the_record(inputs, capsys, seconds, fresh):
    print(f"extractor.txt {seconds:+d} s from the record")
    aged(inputs["--extractor"], seconds)
    status, out, err = run(inputs, capsys)
    assert err == ""
    assert ("522.1 fF" in out) == fresh
    if fresh:
        assert status == 0
        assert "stale" not in out
    else:
        assert status == 1
        assert f"extraction      stale: {inputs['--extractor']} is older than {inputs['--record']}\n" in out
        assert f"    extraction    {inputs['--extractor']} (stale)\n" in out
        assert out.splitlines()[-1] == "1 report is stale"


@pytest.mark.parametrize("since, seconds, fresh", [
    (-10, -10, True),
    (-10, -11, False),
    (10, 0, True),
    (10, -1, False),
])
def test_reports_against_the_start_of_the_run(tmp_path, inputs, capsys, since, seconds, fresh):
    print(f"stamp {since:+d} s, fit report and extractor.txt {seconds:+d} s from the record")
    start = stamp(tmp_path, since)
    for option in ("--fit-report", "--extractor"):
        aged(inputs[option], seconds)
    status, out, _ = run(inputs, capsys, since=start)
    assert status == (0 if fresh else 1)
    assert ("522.1 fF" in out) == fresh
    if not fresh:
        assert f"stale: {inputs['--extractor']} is older than {inputs['--record']} and {start}\n" in out
        assert f"    fit           {inputs['--fit-report']} (stale)\n" in out
        assert out.splitlines()[-1] == "2 reports are stale"


@pytest.mark.parametrize("older, oldest", [("--extractor", "--prediction"), ("--prediction", "--extractor")])
def test_every_stale_report_is_named(inputs, capsys, older, oldest):
    print(f"{older} 1 s and {oldest} 5 s older than the record")
    aged(inputs[older], -1)
    aged(inputs[oldest], -5)
    status, out, _ = run(inputs, capsys)
    assert status == 1
    assert "522.1 fF" not in out and "in the prediction check" not in out
    for option in (older, oldest):
        assert f"stale: {inputs[option]} is older than {inputs['--record']}\n" in out
    assert sum(line.endswith(" (stale)") for line in out.splitlines()) == 2
    assert out.splitlines()[-1] == "2 reports are stale"
    assert "uA at code" in out


def test_stale_report_is_not_read(tmp_path, inputs, capsys):
    path = aged(extraction(tmp_path, "garbled\n"), -1)
    print(f"garbled {path}, older than the record")
    status, out, err = run(inputs, capsys, extractor=path)
    assert status == 1
    assert err == ""
    assert f"stale: {path} is older than" in out
