"""Summary of a design run"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from volinv import records
from volinv.betaref import size, trim

TYPICAL = "tt_typ"
PENDING = "volinv:predict:"
NO_MISSES = "There are no misses"


class SummaryError(ValueError):
    """An input of the summary that is missing or cannot be read."""


def present(path):
    if not Path(path).is_file():
        raise SummaryError(f"{path}: no such file")


def text_of(path):
    present(path)
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot be read ({error})") from None


# Design record

def read_record(path):
    """Block, sizing, and the drawn R* with its pieces, from the record."""
    present(path)
    try:
        record = records.load(path)
    except records.RecordError as error:
        raise SummaryError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot be read ({error})") from None
    sizing = record.get("sizing")
    if not isinstance(sizing, dict):
        raise SummaryError(f"{path}: no [sizing] table")
    for field, kind in (("rs_ohm", float), ("rs_source", str), ("rstar_bound_ohm", float),
                        ("rstar_condition", str)):
        value = sizing.get(field)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind):
            raise SummaryError(f"{path} [sizing]: field {field} is missing or not a {kind.__name__}")
        sizing[field] = value

    # Draw R* from its pieces
    pieces = [entry for entry in record.get("res", []) if entry["name"] == "RSTAR"]
    if len(pieces) != 1:
        raise SummaryError(f"{path}: {len(pieces)} [[res]] entries named RSTAR, not one")
    rstar = pieces[0]
    try:
        piece_ohm = size.resistance(rstar["model"], rstar["w_um"], rstar["l_um"])
    except KeyError:
        raise SummaryError(f"{path} [[res]] RSTAR: no model card for {rstar['model']}") from None
    described = (f"{rstar['units']} x {piece_ohm / 1e3:.2f} kOhm, {rstar['model']} w {rstar['w_um']:g} um "
                 f"l {rstar['l_um']:g} um")
    return record["block"], sizing, rstar["units"] * piece_ohm, described


# Trim table

def read_trim(path, largest):
    """Code, Iout and its error at tt_typ from the trim table, every code checked against 0 to largest."""
    present(path)
    try:
        row = trim.load_codes(path, largest=largest)[TYPICAL]
    except trim.TrimError as error:
        raise SummaryError(str(error)) from None
    return row.code, row.iout_ua, row.err_pct


# Layout

def read_area(path, cell):
    """Width and height in um of the bounding box of the top cell."""
    present(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SummaryError(f"{path}: not a layout KLayout can read ({error})") from None
    tops = [top.name for top in layout.top_cells()]
    if cell not in tops:
        found = ", ".join(tops) if tops else "none"
        raise SummaryError(f"{path}: no top cell {cell} (top cells: {found})")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise SummaryError(f"{path}: top cell {cell} is empty")
    return box.width(), box.height()


# Prediction report

def read_misses(path):
    """Number of misses, from the pending rows of the report checked against its table of misses."""
    text = text_of(path)
    parts = re.split(r"^## Misses[ \t]*$", text, flags=re.MULTILINE)
    if len(parts) == 1:
        raise SummaryError(f"{path}: no section headed Misses")
    if len(parts) > 2:
        raise SummaryError(f"{path}: {len(parts) - 1} sections headed Misses, not one")
    section = re.split(r"^## ", parts[1], flags=re.MULTILINE)[0]
    if section.strip().startswith(NO_MISSES):
        return 0

    # Count the rows of the table and the pending rows
    table = [line for line in section.splitlines() if line.startswith("| ")]
    blocks = re.findall(r"^```\n(.*?)^```$", section, flags=re.MULTILINE | re.DOTALL)
    if len(table) < 2 or len(blocks) != 1:
        raise SummaryError(f"{path}: the Misses section holds neither '{NO_MISSES}' nor a table and a block "
                           "of pending rows")
    pending = blocks[0].splitlines()
    strays = [number for number, line in enumerate(pending, 1) if not line.startswith(PENDING)]
    if strays:
        raise SummaryError(f"{path}: pending row {strays[0]} does not start with {PENDING}")
    if len(pending) != len(table) - 1:
        raise SummaryError(f"{path}: {len(pending)} pending rows against {len(table) - 1} misses in its table")
    return len(pending)


# Extraction

def read_extraction(path):
    """The extractor that wrote the netlist, its version, and the wiring total of every extractor that ran."""
    lines = text_of(path).splitlines()
    if not lines:
        raise SummaryError(f"{path}: empty, so it names no extractor")
    match = re.match(r"(klayout-pex|Magic) (\S+) .* wrote \S+, because .+", lines[0])
    if not match:
        raise SummaryError(f"{path}: line 1 names neither klayout-pex nor Magic as the writer of the netlist")
    tool, version = match.groups()
    if len(lines) < 2 or not lines[1].startswith("wiring: "):
        raise SummaryError(f"{path}: no wiring line after the extractor")
    totals = {}
    for part in lines[1][len("wiring: "):].split("; "):
        total = re.fullmatch(r"(magic|klayout-pex) (\d+(?:\.\d*)?) fF", part)
        if not total:
            raise SummaryError(f"{path}: wiring total {part!r} is not an extractor and a figure in fF")
        totals[total[1]] = float(total[2])
    if tool.lower() not in totals:
        raise SummaryError(f"{path}: {tool} wrote the netlist, but the wiring line has no total of {tool.lower()}")
    return tool, version, totals


def modified(path):
    present(path)
    return Path(path).stat().st_mtime_ns


def summarize(args):
    """The figures and the report paths of one run, as lines to print, and the number of stale reports."""
    block, sizing, rstar_ohm, rstar_pieces = read_record(args.record)
    cell = block["name"]
    try:
        bits = records.trim_bits({"block": block})
    except records.RecordError as error:
        raise SummaryError(f"{args.record}: {error}") from None
    gds = args.gds or f"build/gds/{cell}.gds"
    reports = {
        "fit": args.fit_report,
        "sizing": args.sizing_report,
        "trim table": args.codes,
        "prediction": args.prediction,
        "schematic": args.netlist or f"netlist/{cell}.spice",
        "layout": gds,
        "extraction": args.extractor,
        "extracted": args.extracted or f"build/pex/{cell}.spice",
    }

    # Find the stale reports
    marks = [args.record] + ([args.since] if args.since else [])
    oldest = min(modified(path) for path in marks)

    # A report with exactly the time of the record is fresh, because a file system with coarse times can give
    # the record and a report written just after it the same time.
    stale = {name for name, path in reports.items() if modified(path) < oldest}
    older = " and ".join(str(path) for path in marks)

    def figure(report, read):
        if report in stale:
            return f"stale: {reports[report]} is older than {older}"
        return read()

    def typical():
        code, iout_ua, error_pct = read_trim(args.codes, 2 ** bits - 1)
        return f"{iout_ua:.3f} uA at code {code}, {error_pct:+.2f} % from {block['ibias_a'] * 1e6:g} uA"

    def area():
        width_um, height_um = read_area(gds, cell)
        return f"{width_um:.2f} um x {height_um:.2f} um = {width_um * height_um:.0f} um2"

    def extraction():
        tool, version, totals = read_extraction(args.extractor)
        others = "; ".join(f"{name} {fF:.1f} fF" for name, fF in totals.items() if name != tool.lower())
        return f"{tool} {version} with {totals[tool.lower()]:.1f} fF of wiring" + (f" ({others})" if others else "")

    # Read the figures
    figures = {
        "Iout at tt_typ": figure("trim table", typical),
        "Rs": f"{sizing['rs_ohm'] / 1e3:.3f} kOhm ({sizing['rs_source']})",
        "R* bound": f"{sizing['rstar_bound_ohm'] / 1e3:.1f} kOhm at {sizing['rstar_condition']}",
        "R* drawn": f"{rstar_ohm / 1e3:.1f} kOhm ({rstar_pieces})",
        "area": figure("layout", area),
        "misses": figure("prediction", lambda: f"{read_misses(args.prediction)} in the prediction check"),
        "extraction": figure("extraction", extraction),
    }
    lines = [f"summary of {cell}"]
    lines += [f"  {name:<15} {value}" for name, value in figures.items()]
    lines += ["  reports"]
    lines += [f"    {name:<13} {path}" + (" (stale)" if name in stale else "") for name, path in reports.items()]
    if stale:
        lines += [f"{len(stale)} reports are stale" if len(stale) > 1 else "1 report is stale"]
    return "\n".join(lines), len(stale)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv summary",
                                     description="Print the figures and reports of a finished make design. "
                                     "A report older than the record, and older than --since where it is given, "
                                     "is named stale instead of read, and the summary then exits with 1.")
    parser.add_argument("--record", default="designs/betaref.toml")
    parser.add_argument("--codes", default="data/trim/codes.csv")
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds, CELL being the block of the record)")
    parser.add_argument("--prediction", default="doc/prediction_report.md")
    parser.add_argument("--fit-report", default="doc/fit_report.md")
    parser.add_argument("--sizing-report", default="doc/sizing_report.md")
    parser.add_argument("--extractor", default="build/pex/extractor.txt")
    parser.add_argument("--netlist", help="schematic netlist (default netlist/CELL.spice)")
    parser.add_argument("--extracted", help="extracted netlist (default build/pex/CELL.spice)")
    parser.add_argument("--since", help="stamp of the start of the run; a report not older than it is fresh")
    args = parser.parse_args(argv)

    try:
        text, stale = summarize(args)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
