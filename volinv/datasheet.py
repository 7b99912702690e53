"""Datasheet of a block"""

import argparse
import csv
import hashlib
import json
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from volinv import fit, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "datasheet"
PENDING = Path("signoff") / "pending"
EXTRACTOR = Path("build") / "pex" / "extractor.txt"
LAYER_PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
PICTURE_WIDTH = 800
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = {"layout": "extracted layout", "schematic": "schematic"}
CONDITION = re.compile(r"\b(temp|vdd)=(\S+)")
INCLUDE = re.compile(r"^(\s*\.include\s+)(?![/$])(\S+)", re.I | re.M)


class DatasheetError(ValueError):
    """An input of the datasheet that is missing, garbled or incomplete, or a run that failed."""


@dataclass
class Row:
    name: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False


@dataclass
class Plot:
    name: str
    heading: str
    caption: str
    svg: str


@dataclass
class Job:
    """One ngspice run of a plot: its deck, conditions, the wrdata file it leaves and the columns after the scale."""
    name: str
    deck: Path
    process: str
    res: str
    temp: float
    vdd: float
    data: str
    columns: int = 1
    includes: tuple = ()


@dataclass
class Context:
    """What a block's plots need: the signoff values, the corners, where to run and what to name."""
    root: Path
    build: Path
    workers: int
    generator: str
    revision: str
    record: str
    netlist: Path
    corners: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    netlist_older: str = None


@dataclass
class Sheet:
    """What the sign-off run and the project's lists give the datasheet, read and checked before any run."""
    rows: list
    values: dict
    report: dict
    changed: list
    run_older: str
    extractor: list
    pending: list
    revision: str
    paths: dict


# specification
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot be read ({error})") from None


def specification(limits, config):
    """Every [[spec]] row of the locked limits and then of the configuration."""
    rows = []
    for path in (limits, config):
        for entry in read_toml(path).get("spec", []):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise DatasheetError(f"{shown(path)}: a [[spec]] row has no name")
            for key in ("min", "max"):
                bound = entry.get(key)
                if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                    raise DatasheetError(f"{shown(path)}: row {name}: {key} {bound!r} is not a number")
            rows.append(Row(name, str(entry.get("about", "")), str(entry.get("unit", "")), entry.get("min"),
                            entry.get("max"), bool(entry.get("stretch", False))))
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"{shown(limits)} and {shown(config)} name row {', '.join(twice)} twice")
    return rows


def corners(limits):
    """The corners of the locked limits, by name."""
    found = {}
    for entry in read_toml(limits).get("corner", []):
        try:
            found[entry["name"]] = {"process": entry["process"], "res": entry["res"], "temp": float(entry["temp"]),
                                    "vdd": float(entry["vdd"])}
        except (KeyError, TypeError, ValueError):
            name = entry.get("name", "(no name)")
            raise DatasheetError(f"{shown(limits)}: corner {name} lacks process, res, temp or vdd") from None
    if not found:
        raise DatasheetError(f"{shown(limits)}: no [[corner]]")
    return found


def conditions(where, known):
    """Process, resistor corner, temperature and supply of a place that signoff's values give."""
    name = re.split(r"[\s,]", where.strip(), maxsplit=1)[0]
    if name not in known:
        raise DatasheetError(f"{where!r} names no corner of the specification")
    found = dict(known[name])
    for key, text in CONDITION.findall(where):
        value = spice.finite(text)
        if value is None:
            raise DatasheetError(f"{where!r}: {key} {text!r} is not a number")
        found[key] = value
    return found


def shown_where(where):
    """A place as the tables show it, with temperature and supply in their units."""
    def unit(match):
        value = float(match[2])
        if match[1] == "temp":
            return f"{value:g} C"
        return f"{value:.1f} V" if round(value, 1) == value else f"{value:g} V"

    return CONDITION.sub(unit, where)


# signoff's results
def read_values(path, rows):
    """{row: [(where, value, netlist)]} from signoff's values.csv, every row of the specification present."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file; the sign-off run has not measured the specification")
    known = {row.name: row for row in rows}
    found = {row.name: [] for row in rows}
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            absent = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
            if absent:
                raise DatasheetError(f"{shown(path)}: no column {', '.join(absent)}")
            for entry in reader:
                line = reader.line_num
                name = entry["row"] or ""
                row = known.get(name)
                if row is None:
                    raise DatasheetError(f"{shown(path)} line {line}: {name!r} is no row of the specification")
                if None in entry or None in entry.values():
                    raise DatasheetError(f"{shown(path)} line {line}: row {name} is garbled, its fields do not match "
                                         f"the columns {', '.join(reader.fieldnames)}")
                value = spice.finite((entry["value"] or "").strip())
                if value is None:
                    raise DatasheetError(f"{shown(path)} line {line}: row {name} has a garbled value "
                                         f"{entry['value']!r}")
                if not (entry["where"] or "").strip():
                    raise DatasheetError(f"{shown(path)} line {line}: row {name} says nowhere where it was measured")
                if row.unit and entry["unit"] != row.unit:
                    raise DatasheetError(f"{shown(path)} line {line}: row {name} is in {entry['unit']!r}, the "
                                         f"specification gives {row.unit!r}")
                found[name].append((entry["where"].strip(), value, entry["netlist"] or ""))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{shown(path)}: cannot be read ({error})") from None
    empty = [name for name, values in found.items() if not values]
    if empty:
        raise DatasheetError(f"{shown(path)} holds no value of row {', '.join(empty)}")
    return found


def worst(row, values):
    """(where, value) of least margin to the row's limits, the first of equals; None for a row without a limit."""
    if row.minimum is None and row.maximum is None:
        return None

    def margin(item):
        value = item[1]
        margins = []
        if row.minimum is not None:
            margins.append(value - row.minimum)
        if row.maximum is not None:
            margins.append(row.maximum - value)
        return min(margins)

    where, value, _ = min(values, key=margin)
    return where, value


def met(row, values):
    return all((row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)
               for _, value, _ in values)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file; run signoff first")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot be read ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or \
            not isinstance(report.get("inputs"), dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{shown(path)}: no verdict, checks or inputs")
    return report


def changed_inputs(report, root):
    """The inputs of a sign-off run whose hash differs from the file as it is now, or that are gone."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        try:
            now = hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(name)
    return changed


def signoff_command(report, config):
    """The command of a sign-off run, with the checks that a run of some checks kept."""
    words = f"signoff run {config}"
    if report.get("not_run"):
        words += " --only " + ",".join(report["checks"])
    if report.get("release"):
        words += " --release"
    return words


def read_extractor(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file; run make pex")
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot be read ({error})") from None
    if not lines:
        raise DatasheetError(f"{shown(path)}: empty, so it names no extractor")
    return lines


def read_pending(path):
    """(item, reason) of every row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    items = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, *reason = line.split(None, 1)
            items.append((key, reason[0].strip() if reason else ""))
    return items


# commits
def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def revision():
    """HEAD, marked where tracked files outside doc/ differ from it."""
    head = git("rev-parse", "--short", "HEAD")
    edited = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc")
    return f"{head} with uncommitted changes" if edited else head


def layout_change(sources):
    """(commit, time) of the last change of the layout's sources; an uncommitted edit counts at its file's time."""
    if not sources:
        return None
    line = git("log", "-1", "--format=%h %ct", "--", *sources)
    if not line:
        raise DatasheetError(f"no commit holds the layout's sources {', '.join(sources)}")
    commit, seconds = line.split()
    when = float(seconds)
    edited = [path for path in sources if git("status", "--porcelain", "--", path) and (ROOT / path).is_file()]
    if edited:
        when = max(when, *((ROOT / path).stat().st_mtime for path in edited))
        commit = f"{commit} and the uncommitted edits of {', '.join(edited)}"
    return commit, when


def older_than(path, change):
    return change is not None and Path(path).stat().st_mtime < change[1]


# runs of the plots
def relocated(text, origin):
    """A deck's text with every relative .include made absolute against the folder it was written for."""
    return INCLUDE.sub(lambda match: f"{match[1]}{(Path(origin) / match[2]).resolve()}", text)


def read_curve(path, columns=1):
    """Scale and columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the run wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        values = [spice.finite(word) for word in line.split()]
        if len(values) != columns + 1 or None in values:
            raise DatasheetError(f"{path} line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} points, too few for a curve")
    return [list(column) for column in zip(*rows)]


def run_jobs(context, jobs):
    """{job name: columns} of every job, each run in a folder of its own with one ngspice thread."""
    def run(job):
        folder = context.build / job.name

        # drop the data of an earlier run, which a run that writes none would leave to be read
        (folder / job.data).unlink(missing_ok=True)
        try:
            spice.run_bench(job.deck, folder, job.process, job.res, job.temp, job.vdd, includes=job.includes)
        except spice.SimulationError as error:
            raise DatasheetError(f"run {job.name}: {error}") from None
        print(f"datasheet: ran {job.name} ({job.process} {job.res} {job.temp:g} C {job.vdd:g} V)", flush=True)
        return read_curve(folder / job.data, job.columns)

    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise DatasheetError("two runs of the plots share a name")
    return dict(zip(names, spice.run_parallel(run, jobs, context.workers)))


# layout picture
def layout_picture(gds, width, generator):
    """A PNG of the layout's top cell in the kit's layer colours, headless, with the generator in a text chunk."""
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise DatasheetError(f"KLayout's Python module cannot draw the layout: {error}") from None

    properties = spice.pdk_root() / LAYER_PROPERTIES
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds}: no such file; run make layout")
    if not properties.is_file():
        raise DatasheetError(f"the kit's layer properties {properties} are missing")
    image = BUILD / f"{Path(gds).stem}.png"
    image.parent.mkdir(parents=True, exist_ok=True)
    try:
        view = lay.LayoutView()
        index = view.load_layout(str(gds), True)
        view.load_layer_props(str(properties))
        for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
            view.set_config(name, value)
        view.max_hier()
        box = view.cellview(index).cell.dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise DatasheetError(f"{gds}: the top cell is empty")

        # frame the cell with a small margin, the image taking its aspect
        framed = box.enlarged(0.02 * max(box.width(), box.height()))
        view.zoom_box(framed)
        height = max(1, round(width * framed.height() / framed.width()))
        view.save_image(str(image), width, height)
    except RuntimeError as error:
        raise DatasheetError(f"KLayout cannot draw {gds}: {error}") from None
    return with_text(image.read_bytes(), f"Generated by volinv.datasheet ({generator}); do not edit"), \
        (box.width(), box.height())


def with_text(png, text):
    """The PNG with a tEXt comment chunk after its header chunk."""
    signature, header_end = png[:8], 8 + 8 + 13 + 4
    if signature != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise DatasheetError("KLayout wrote no PNG")
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return png[:header_end] + chunk + png[header_end:]


# text of the datasheet
def either(paths):
    paths = list(paths)
    return paths[0] if len(paths) == 1 else f"{', '.join(paths[:-1])} or {paths[-1]}"


def number(value):
    """Four significant digits, whole numbers from 1000 up to a million, and no exponent from 0.001."""
    if 1e3 <= abs(value) < 1e6:
        return f"{value:.0f}"
    rounded = float(f"{value:.4g}")
    return f"{rounded:g}" if rounded == 0 or 1e-3 <= abs(rounded) < 1e3 else f"{rounded:.4g}"


def value_text(row, value):
    """The value with as many digits as it takes to show on which side of a limit it lies."""
    for digits in range(4, 11):
        text = number(value) if digits == 4 else f"{value:.{digits}g}"
        if met(row, [("", float(text), "")]) == met(row, [("", value, "")]):
            return text
    return repr(value)


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}"
    return "none"


def row_line(row, values, pending_keys, block_key):
    least = min(values, key=lambda item: item[1])
    greatest = max(values, key=lambda item: item[1])
    found = worst(row, values)
    if found is None:
        worst_value, worst_where, result = "no limit", "", "measured"
    else:
        worst_value, worst_where = value_text(row, found[1]), shown_where(found[0])
        result = "met" if met(row, values) else "missed"
    netlists = sorted({NETLISTS.get(netlist, netlist or "unnamed netlist") for _, _, netlist in values})
    result += f" on the {' and '.join(netlists)}"
    if row.stretch:
        result += ", stretch"
    if {f"{block_key}:spec:{row.name}", f"{block_key}:spec"} & pending_keys:
        result += ", open"
    spread = f"{number(least[1])} to {number(greatest[1])}" if len(values) > 1 else number(least[1])
    return (f"| {row.name} | {row.about} | {limit_text(row)} | {worst_value} | {worst_where} | {spread} | "
            f"{row.unit} | {result} |")


def rows_section(sheet, block, hooks):
    command = signoff_command(sheet.report, block.config)
    text = (f"The figures below come from the sign-off run `{command}`, whose verdict was {sheet.report['verdict']}, "
            f"as it left them in {sheet.paths['values']}.")
    if sheet.report.get("not_run"):
        text += f" That run left out {', '.join(sheet.report['not_run'])}, so it is no sign-off."
    if sheet.changed:
        verb = "differs" if len(sheet.changed) == 1 else "differ"
        text += (f" They come from a run on older inputs, because {', '.join(sheet.changed)} {verb} from the files of "
                 f"commit {sheet.revision}. Run `signoff run {block.config}` again before you rely on them.")
    else:
        text += (f" Every input that the run hashed in {sheet.paths['report']} equals the file of commit "
                 f"{sheet.revision}, so the run stands for that commit.")
    if sheet.run_older:
        text += (f" The run is older than commit {sheet.run_older}, the last change of {either(hooks.LAYOUT_SOURCES)}, "
                 "so its figures belong to an older layout.")
    text += (" The worst value is the one of least margin to the limit, and the range runs from the least to the "
             "greatest value over every corner, temperature, supply and sample of the row.")
    keys = {key for key, _ in sheet.pending}
    return (["## Specification", "", text, "",
             "| row | measures | limit | worst | at | range | unit | result |", "|---|---|---|---|---|---|---|---|"]
            + [row_line(row, sheet.values[row.name], keys, block.key) for row in sheet.rows])


def conditions_section(hooks, known):
    order = ["tt", "ss", "ff", "sf", "fs"]
    processes = sorted({corner["process"] for corner in known.values()},
                       key=lambda name: (order.index(name) if name in order else len(order), name))
    resistors = sorted({corner["res"] for corner in known.values()})
    supplies = sorted({corner["vdd"] for corner in known.values()})
    temperatures = sorted({corner["temp"] for corner in known.values()})
    low, high = hooks.SUPPLY_V
    cold, hot = hooks.TEMPERATURE_C
    return ["## Operating conditions", "",
            "| condition | range |", "|---|---|",
            f"| supply VDD | {low:.1f} to {high:.1f} V |",
            f"| temperature | {cold:g} to {hot:g} C |",
            f"| MOS corners | {', '.join(processes)} |",
            f"| resistor corners | {', '.join(resistors)} |", "",
            f"Every row of the specification is checked at {len(known)} corners, which pair the MOS corners with the "
            f"resistor corners at {' or '.join(f'{vdd:g}' for vdd in supplies)} V and "
            f"{' or '.join(f'{temp:g}' for temp in temperatures)} C. A row that names temperatures or supplies of "
            "its own is checked at each of them as well, and the table of the specification says where its worst "
            "value lies."]


def open_items_section(pending, path):
    return (["## Open items", "", f"Every row of {path} is open, and no release is cut while the list holds one.", "",
             "| item | reason |", "|---|---|"]
            + [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending])


def document(context, hooks, block, sheet, picture, plots):
    lines = [f"<!-- Generated by volinv.datasheet ({context.generator}); do not edit -->", f"# {block.cell}", ""]
    lines += hooks.introduction() + [""]

    # layout picture
    if picture is not None:
        name, (width, height), older = picture
        lines += [f"![Layout of {block.cell}]({name})", "",
                  f"The layout is {width:.1f} um wide and {height:.1f} um high. The picture is drawn from "
                  f"{sheet.paths['gds']} in the kit's layer colours by `{context.generator}` at commit "
                  f"{context.revision}."]
        if older:
            lines[-1] += (f" That layout file is older than commit {older}, the last change of "
                          f"{either(hooks.LAYOUT_SOURCES)}, so run make layout again.")
        lines.append("")
    else:
        lines += [hooks.NO_LAYOUT, ""]

    # pins, conditions and rows
    lines += ["## Pins", "", "| pin | direction | use |", "|---|---|---|"]
    lines += [f"| {pin} | {block.directions.get(pin, '')} | {use} |" for pin, use in hooks.PINS]
    lines += [""] + conditions_section(hooks, context.corners) + [""]
    lines += rows_section(sheet, block, hooks) + [""]

    # extraction
    extractor = sheet.extractor
    lines += ["## Extraction", "", f"{hooks.EXTRACTION} {sheet.paths['extractor']} says: {extractor[0]}"]
    if len(extractor) > 1:
        lines[-1] += f" ({'; '.join(extractor[1:])})"
    lines[-1] = lines[-1].rstrip(".") + "."
    lines.append("")

    # plots
    lines += ["## Characteristics", "",
              f"The plots come from ngspice runs that `{context.generator}` made at commit {context.revision} "
              f"{hooks.PLOT_NETLISTS} {shown(context.netlist)}, with {hooks.PLOT_BENCHES}. Each run has one ngspice "
              f"thread and a folder of its own under {shown(context.build)}."]
    if context.netlist_older:
        lines[-1] += (f" That netlist is older than commit {context.netlist_older}, the last change of "
                      f"{either(hooks.LAYOUT_SOURCES)}, so the plots belong to an older layout until make pex runs "
                      "again.")
    lines.append("")
    for plot in plots:
        lines += [f"### {plot.heading}", "", f"![{plot.heading}]({plot.name})", "", plot.caption, ""]

    lines += open_items_section(sheet.pending, sheet.paths["pending"])
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_sheet(block, hooks, signoff, extractor_path, pending_path):
    """Every input of the datasheet, read and checked, with the run's standing against the files of today."""
    paths = {"values": shown(signoff / "spec" / "values.csv"), "report": shown(signoff / "report.json"),
             "extractor": shown(extractor_path), "pending": shown(pending_path),
             "gds": f"build/gds/{block.cell}.gds"}
    rows = specification(ROOT / block.limits, ROOT / block.config)
    known = corners(ROOT / block.limits)
    values = read_values(signoff / "spec" / "values.csv", rows)
    report = read_report(signoff / "report.json")
    extractor = read_extractor(extractor_path)
    pending = read_pending(pending_path)
    change = layout_change(hooks.LAYOUT_SOURCES)
    run_older = change[0] if older_than(signoff / "report.json", change) else None
    sheet = Sheet(rows=rows, values=values, report=report, changed=changed_inputs(report, ROOT), run_older=run_older,
                  extractor=extractor, pending=pending, revision=revision(), paths=paths)
    return sheet, known, change


def main(argv=None, block=None):
    if block is None:
        raise SystemExit("volinv.datasheet runs through the command line: volinv datasheet --block NAME")
    argv = [] if argv is None else list(argv)
    hooks = block.datasheet
    parser = argparse.ArgumentParser(prog="volinv datasheet",
                                     description="Write a block's datasheet from its sign-off run and its own "
                                                 "ngspice runs on the extracted netlist.")
    parser.add_argument("--record", default=block.record, help=f"design record (default {block.record})")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / block.key,
                        help="folder of the sign-off run (default build/signoff/BLOCK)")
    parser.add_argument("--extractor", type=Path, default=ROOT / EXTRACTOR, help=f"default {EXTRACTOR}")
    parser.add_argument("--pending", type=Path, default=ROOT / PENDING, help=f"default {PENDING}")
    parser.add_argument("--out", type=Path, default=ROOT / hooks.OUT if hooks else None,
                        help="datasheet, whose pictures go beside it (default the block's own)")
    parser.add_argument("--build", type=Path, default=BUILD / block.key,
                        help="run folders (default build/datasheet/BLOCK)")
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    args = parser.parse_args(argv)
    generator = spice.command_line("datasheet", argv, block.key)
    if hooks is None:
        print(f"datasheet: error: block {block.key} has no datasheet", file=sys.stderr)
        return 1
    try:
        # read and check every input before any run
        sheet, known, change = read_sheet(block, hooks, args.signoff, args.extractor, args.pending)
        netlist = ROOT / hooks.NETLIST
        if not netlist.is_file():
            raise DatasheetError(f"{shown(netlist)}: no such file; run make pex")
        context = Context(root=ROOT, build=args.build, workers=args.workers, generator=generator,
                          revision=sheet.revision, record=args.record, netlist=netlist, corners=known,
                          values=sheet.values, netlist_older=change[0] if older_than(netlist, change) else None)
        print(f"datasheet: {len(sheet.rows)} rows from {sheet.paths['values']}, sign-off verdict "
              f"{sheet.report['verdict']}" + (f", {len(sheet.changed)} inputs changed since" if sheet.changed else ""),
              flush=True)

        # draw the picture and the plots
        picture = None
        if hooks.PICTURE:
            gds = ROOT / sheet.paths["gds"]
            png, size = layout_picture(gds, PICTURE_WIDTH, generator)
            picture = (hooks.PICTURE, size, change[0] if older_than(gds, change) else None)
        plots = hooks.plots(context)
        text = document(context, hooks, block, sheet, picture, plots)

        # write every file once all are made
        for plot in plots:
            fit.write_atomic(args.out.parent / plot.name, plot.svg)
        if picture is not None:
            written = args.out.parent / hooks.PICTURE
            written.parent.mkdir(parents=True, exist_ok=True)
            temporary = written.with_name(f".{written.name}.tmp")
            temporary.write_bytes(png)
            os.replace(temporary, written)
        fit.write_atomic(args.out, text)
    except (DatasheetError, spice.SimulationError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
