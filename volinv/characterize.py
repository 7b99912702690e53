"""Characterisation of a block through CACE or plain ngspice"""

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from volinv import cace, fit, records, spice
from volinv.cace import HEADER, PLACEHOLDER, RESULTS, SWEEP, TYPICAL, CharacterizeError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "characterize"
VENV = ROOT / ".venv-cace"
CACE_VERSION = "2.13.0"

# statistics of the sampled rows, each as the figures that signoff judges
STATISTICS = {
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


@dataclass
class Run:
    conditions: dict
    values: dict
    rows: list = field(default_factory=list)
    sweep: list = field(default_factory=list)


# read results
def read_data(path, names):
    """Rows of a wrdata file: each a scale value followed by one value for each name."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"no result file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) + 1 or not all(math.isfinite(value) for value in values):
            raise CharacterizeError(f"{path} line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise CharacterizeError(f"{path} holds no result")
    return rows


def make_run(conditions, rows, names, sweep=None):
    values = dict(zip(names, rows[0][1:]))
    return Run(conditions=conditions, values=values, rows=rows, sweep=sweep or [])


def read_sweep(path):
    return [tuple(values) for values in read_data(path, ["value"])] if Path(path).is_file() else []


def same_conditions(expected, found):
    for key, value in expected.items():
        other = found.get(key)
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            if other is None or not math.isclose(float(other), float(value), rel_tol=1e-9, abs_tol=1e-12):
                return False
        elif str(other) != str(value):
            return False
    return True


# run CACE
def shown(path):
    """A path as the report shows it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def with_limits(block, found, limits):
    """The datasheet's parameters with the locked rows' limits, stretch flag and statistic."""
    rows = {parameter.name: parameter for parameter in cace.parameters(block, limits)}
    for parameter in found:
        row = rows.get(parameter.name)
        if row is None:
            raise CharacterizeError(f"the datasheet's parameter {parameter.name} is no row of the limits")
        if (row.bench, row.figure) != (parameter.bench, parameter.figure):
            raise CharacterizeError(f"{parameter.name}: the datasheet runs {parameter.bench}.{parameter.figure}, "
                                    f"the limits name {row.bench}.{row.figure}")
        parameter.minimum, parameter.maximum = row.minimum, row.maximum
        parameter.stretch, parameter.statistic, parameter.about = row.stretch, row.statistic, row.about
    return found


def cace_command():
    return VENV / "bin" / "cace"


def cace_version():
    command = cace_command()
    if not command.is_file():
        return None, f"CACE is not installed in {VENV.relative_to(ROOT)} (make install creates it)"
    try:
        done = subprocess.run([str(command), "--version"], capture_output=True, text=True, timeout=120,
                              stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, f"CACE cannot start: {error}"
    match = re.search(r"cace (\S+)", done.stdout + done.stderr)
    if done.returncode != 0 or not match:
        return None, f"CACE cannot start (exit {done.returncode})"
    return match[1], f"it starts from {shown(command)}"


def run_cace(found, workers, build, datasheet_path):
    folder = Path(build) / "cace"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(spice.pdk_root()), PDK=spice.KIT)
    (Path(env.get("HOME", str(folder))) / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [shown(cace_command()), shown(datasheet_path), "-s", "schematic", "-j", str(workers),
               "--parallel-parameters", "1", "--no-progress-bar", "--run-path", shown(folder)]
    start = time.monotonic()
    done = subprocess.run([str(cace_command()), *command[1:]], cwd=ROOT, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (Path(build) / "cace.log").write_text(done.stdout + done.stderr)

    # exit 2 is a limit that fails, which the report shows; 1 is a run that failed
    if done.returncode not in (0, 2):
        raise CharacterizeError(f"CACE exited with {done.returncode}; see {Path(build) / 'cace.log'}")
    runs = sorted(folder.glob("RUN_*"))
    if len(runs) != 1:
        raise CharacterizeError(f"CACE left {len(runs)} run folders in {folder}, not one")
    results = {}
    for parameter in found:
        results[parameter.name] = read_cace_parameter(runs[0] / "parameters" / parameter.name, parameter)
    return results, shlex.join(command), time.monotonic() - start, done.returncode


def read_cace_parameter(folder, parameter):
    expected = parameter.runs()
    found = sorted(folder.glob("run_*"), key=lambda path: int(path.name.split("_")[1]))
    if len(found) != len(expected):
        raise CharacterizeError(f"{parameter.name}: CACE made {len(found)} runs, not {len(expected)}")
    runs = []
    for path in found:
        try:
            conditions = yaml.safe_load((path / "conditions.yaml").read_text())
        except (OSError, yaml.YAMLError) as error:
            raise CharacterizeError(f"{path}: no readable conditions.yaml ({error})") from error
        data = sorted(path.glob("*.data"))
        if len(data) != 1:
            raise CharacterizeError(f"{path}: {len(data)} result files, not one")
        run = make_run(conditions, read_data(data[0], parameter.variables), parameter.variables,
                       read_sweep(path / f"sweep_{int(path.name.split('_')[1])}.txt"))
        runs.append(run)
    for conditions in expected:
        if not any(same_conditions(conditions, run.conditions) for run in runs):
            raise CharacterizeError(f"{parameter.name}: CACE has no run at {conditions}")
    return runs


# run plain ngspice
def plain_deck(deck, elements, conditions, dut, root=ROOT):
    """The deck that CACE would netlist, with the drawn elements as SPICE lines and every placeholder filled."""
    values = dict(conditions, DUT_path=str(dut), root=str(Path(root).resolve()))
    text = "\n".join([f"* plain ngspice run of the characterisation at {conditions}", *HEADER, elements, "",
                      deck, ".end", ""])
    text = text.replace(RESULTS, "result.data").replace(SWEEP, "sweep.txt")

    def fill(match):
        if match[1] not in values:
            raise CharacterizeError(f"no value for the placeholder {match[0]}")
        value = values[match[1]]
        return f"{value:g}" if isinstance(value, float) else str(value)

    return PLACEHOLDER.sub(fill, text)


def run_plain(block, found, workers, build=BUILD, record_path=None, root=ROOT):
    hooks = cace.characterisation(block)
    record_path = record_path or block.record
    folder = Path(build) / "plain"
    if folder.exists():
        shutil.rmtree(folder)
    record = records.load(Path(root) / record_path)
    decks = hooks.control_blocks(record_path, root, "result.data", "sweep.txt")
    settings = hooks.deck_settings(record, root)
    dut = (Path(root) / "netlist" / f"{record['block']['name']}.spice").resolve()
    jobs = [(parameter, index, conditions) for parameter in found for index, conditions in enumerate(parameter.runs())]

    def one(job):
        parameter, index, conditions = job
        elements = hooks.plain_elements(record, settings[parameter.bench], record_path)
        text = plain_deck(decks[parameter.bench], elements, conditions, dut, root)
        run_folder = folder / parameter.name / f"run_{index}"
        try:
            spice.run(text, run_folder)
        except spice.SimulationError as error:
            raise CharacterizeError(f"{parameter.name} at {conditions}: {error}") from error
        return parameter.name, make_run(conditions, read_data(run_folder / "result.data", parameter.variables),
                                        parameter.variables, read_sweep(run_folder / "sweep.txt"))

    start = time.monotonic()
    results = {parameter.name: [] for parameter in found}
    for name, run in spice.run_parallel(one, jobs, workers):
        results[name].append(run)
    return results, f"volinv.spice over {len(jobs)} runs", time.monotonic() - start, 0


# summarise
def condition_text(conditions):
    mos = str(conditions["mos_corner"]).removeprefix("mos_")
    res = str(conditions["res_corner"]).removeprefix("res_")
    text = f"{mos.removesuffix('_mismatch')}_{res.removesuffix('_mismatch')} {float(conditions['temperature']):g} C " \
           f"{float(conditions['vdd']):g} V"
    if "_mismatch" in mos:
        text += f" seed {int(conditions['seed'])}"
    return text


def typical_conditions(parameter):
    """The typical conditions, at the parameter's own temperature or supply where it runs at only one."""
    typical = dict(TYPICAL)
    for key in ("temperature", "vdd"):
        values = parameter.conditions.get(key, [])
        if len(values) == 1:
            typical[key] = float(values[0])
    return typical


def extremes(runs, figure, conditions=TYPICAL):
    """(least run, typical value, greatest run) of one figure; the typical is the typical corner's, else the median."""
    if not runs:
        raise CharacterizeError(f"no run holds {figure}")
    least = min(runs, key=lambda run: run.values[figure])
    greatest = max(runs, key=lambda run: run.values[figure])
    typical = [run for run in runs if same_conditions(conditions, run.conditions)]
    middle = typical[0].values[figure] if typical else statistics.median(run.values[figure] for run in runs)
    return least, middle, greatest


def judge(parameter, runs):
    """(statistic, verdict) of a parameter; the statistic is one number, a pair for 3sigma, or None."""
    values = [run.values[parameter.figure] for run in runs]
    figure, checked = None, values
    if parameter.statistic is not None:
        if parameter.statistic not in STATISTICS:
            raise CharacterizeError(f"{parameter.name}: no statistic {parameter.statistic}, only "
                                    f"{', '.join(STATISTICS)}")
        if len(values) < 2:
            raise CharacterizeError(f"{parameter.name}: {parameter.statistic} needs two samples or more")
        checked = STATISTICS[parameter.statistic](statistics.mean(values), statistics.stdev(values))
        figure = checked[0] if len(checked) == 1 else tuple(checked)
    if parameter.minimum is None and parameter.maximum is None:
        return figure, "measured"
    failed = []
    for value in checked:
        if parameter.minimum is not None and value < parameter.minimum:
            failed.append(value)
        if parameter.maximum is not None and value > parameter.maximum:
            failed.append(value)
    return figure, "met" if not failed else "missed"


def report_text(block, found, results, how, generator, revision, elapsed, command):
    hooks = cace.characterisation(block)
    lines = [f"<!-- Generated by volinv.characterize ({generator}); do not edit -->",
             f"# Characterisation of {block.cell}", "",
             f"Path: {how}. Commit {revision}, command `{generator}`, which ran `{command}` in {elapsed:.1f} s.", "",
             "Each parameter below is one row of the specification, run on the schematic netlist over the "
             f"conditions of the datasheet {hooks.DATASHEET}. The typical value is the run at tt_typ, 27 C "
             "and 3.3 V (a parameter that runs at one other temperature or supply takes that one instead), or the "
             "median where the parameter has no such run. Signoff's spec check on "
             f"{getattr(hooks, 'SIGNOFF_NETLIST', 'the extracted netlist')} stays the gate, so this report gates "
             f"nothing. {hooks.REPORT_NOTE}", "",
             "| parameter | figure | runs | minimum | at | typical | maximum | at | limit | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for parameter in found:
        if parameter.name in getattr(hooks, "PLOT_PARAMETERS", {}):
            continue
        runs = results[parameter.name]
        least, middle, greatest = extremes(runs, parameter.figure, typical_conditions(parameter))
        figure, verdict = judge(parameter, runs)
        limit = " to ".join(f"{value:g}" for value in (parameter.minimum, parameter.maximum) if value is not None)
        if parameter.minimum is None and parameter.maximum is not None:
            limit = f"at most {parameter.maximum:g}"
        if parameter.minimum is not None and parameter.maximum is None:
            limit = f"at least {parameter.minimum:g}"
        if parameter.statistic:
            shown_figure = " to ".join(f"{value:.4f}" for value in figure) if isinstance(figure, tuple) \
                else f"{figure:.4f}"
            limit = f"{parameter.statistic} {limit or 'with no limit'}; here {shown_figure}"
        elif not limit:
            limit = "none"
        if parameter.stretch:
            verdict += " (stretch)"
        lines.append(f"| {parameter.name} | {parameter.figure} | {len(runs)} | {least.values[parameter.figure]:.4g} | "
                     f"{condition_text(least.conditions)} | {middle:.4g} | {greatest.values[parameter.figure]:.4g} | "
                     f"{condition_text(greatest.conditions)} | {limit} | {verdict} |")

    # the block's own sections, such as its plots
    sections = hooks.report_sections() if hasattr(hooks, "report_sections") else []
    if sections:
        lines += ["", *sections]
    lines.append("")
    return "\n".join(lines)


def compare_signoff(block, found, results, values_csv):
    """(characterised, signoff's) figure of the block's signoff row, which must agree within its tolerance.

    The characterisation runs the schematic and signoff the extracted netlist. Extraction adds capacitance only,
    so a DC figure moves by the solver's tolerance alone.
    """
    hooks = cace.characterisation(block)
    row = getattr(hooks, "SIGNOFF_ROW", None)
    if row is None:
        raise CharacterizeError(f"block {block.key} names no signoff row to compare")
    where, tolerance = hooks.SIGNOFF_CORNER, hooks.SIGNOFF_TOLERANCE
    path = Path(values_csv)
    try:
        with path.open() as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise CharacterizeError(f"cannot read signoff's values {path}: {error}") from error
    matches = [entry for entry in rows if entry.get("row") == row and entry.get("where") == where]
    if len(matches) != 1:
        raise CharacterizeError(f"{path} holds {len(matches)} values of {row} at {where}, not one")
    try:
        signed = float(matches[0]["value"])
    except (TypeError, ValueError) as error:
        raise CharacterizeError(f"{path}: {row} at {where} is garbled: {matches[0].get('value')!r}") from error

    parameter = next((parameter for parameter in found if parameter.name == row), None)
    if parameter is None:
        raise CharacterizeError(f"the datasheet has no parameter {row}")
    mos, res = where.split("_")
    runs = [run for run in results.get(row, [])
            if same_conditions({**TYPICAL, "mos_corner": f"mos_{mos}", "res_corner": f"res_{res}"}, run.conditions)]
    if len(runs) != 1:
        raise CharacterizeError(f"the characterisation has {len(runs)} runs of {row} at {where}, not one")
    characterised = runs[0].values[parameter.figure]
    if not abs(characterised - signed) <= tolerance:
        raise CharacterizeError(f"{row} at {where}: {characterised:.6g} on the schematic against {signed:.6g} "
                                f"from signoff, beyond {tolerance:g}")
    return characterised, signed


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown (not a git checkout)"


def main(argv=None, block=None):
    if block is None:
        raise SystemExit("volinv.characterize runs through the command line: volinv characterize --block NAME")
    argv = [] if argv is None else list(argv)
    hooks = block.characterisation
    parser = argparse.ArgumentParser(prog="volinv characterize",
                                     description="Run every row of the specification through CACE or plain ngspice.")
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    parser.add_argument("--record", default=block.record,
                        help=f"design record under the project root (default {block.record})")
    parser.add_argument("--datasheet", type=Path, default=hooks.DATASHEET if hooks else None,
                        help="CACE datasheet, written by volinv cace (default the block's own)")
    parser.add_argument("--report", type=Path, default=ROOT / hooks.REPORT if hooks else None,
                        help="report, whose plots go beside it (default the block's own)")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--plain", action="store_true", help="run plain ngspice even where CACE can run")
    parser.add_argument("--require-cace", action="store_true", help="fail unless CACE runs")
    parser.add_argument("--compare-signoff", type=Path, metavar="VALUES_CSV",
                        help="compare the block's signoff figure with signoff's spec/values.csv")
    args = parser.parse_args(argv)
    generator = spice.command_line("characterize", argv, block.key)
    try:
        hooks = cace.characterisation(block)

        # Read the record and every deck setting, the reference's trim table among them, before any run. The CACE
        # path takes the mc code from the written templates and would not read the table itself.
        if args.compare_signoff and getattr(hooks, "SIGNOFF_ROW", None) is None:
            raise CharacterizeError(f"block {block.key} names no signoff row to compare")
        record = records.load(ROOT / args.record)
        block.check_record(record, args.record)
        hooks.deck_settings(record, ROOT)

        datasheet_path = args.datasheet if args.datasheet.is_absolute() else ROOT / args.datasheet
        found = with_limits(block, cace.read_datasheet(datasheet_path), cace.load_limits(block, ROOT))
        version, why = (None, "the plain path was asked for") if args.plain else cace_version()
        if version is None and args.require_cace:
            raise CharacterizeError(f"CACE must run here, but {why}")
        Path(args.build).mkdir(parents=True, exist_ok=True)
        if version is not None:
            results, command, elapsed, status = run_cace(found, args.workers, args.build, datasheet_path)
            meaning = "every limit of the datasheet met" if status == 0 else "a limit of the datasheet failed"
            how = f"CACE {version}, because {why}; it exited with {status} ({meaning})"
        else:
            results, command, elapsed, status = run_plain(block, found, args.workers, args.build, args.record, ROOT)
            how = f"plain ngspice, because {why}"
        count = sum(len(runs) for runs in results.values())
        print(f"characterize: {how}; {count} runs in {elapsed:.1f} s", flush=True)
        text = report_text(block, found, results, how, generator, commit(), elapsed, command)
        if args.compare_signoff:
            characterised, signed = compare_signoff(block, found, results, args.compare_signoff)
            row, where = hooks.SIGNOFF_ROW, hooks.SIGNOFF_CORNER
            netlist = getattr(hooks, "SIGNOFF_NETLIST", "the extracted netlist")
            text += (f"\nThe {row} figure at {where} is {characterised:.4f} here and {signed:.4f} in "
                     f"signoff's run on {netlist} ({shown(args.compare_signoff)}), within the "
                     f"{hooks.SIGNOFF_TOLERANCE:g} that a capacitance-only extraction leaves for a DC figure.\n")
            print(f"characterize: {row} at {where} {characterised:.4f} against signoff's {signed:.4f}")

        # draw every plot before the first file is written
        plots = hooks.plots(results, generator) if hasattr(hooks, "plots") else {}
        for name, svg in plots.items():
            fit.write_atomic(args.report.parent / name, svg)
        fit.write_atomic(args.report, text)
    except (CharacterizeError, records.RecordError, spice.SimulationError, OSError) as error:
        print(f"characterize: error: {error}", file=sys.stderr)
        return 1
    print(f"characterize: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
