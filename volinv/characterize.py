"""Characterisation of volinv_betaref through CACE or plain ngspice"""

import argparse
import csv
import itertools
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from volinv import benches, fit, plot, records, spice, trim, write

ROOT = Path(__file__).resolve().parents[1]
RECORD = "designs/betaref.toml"
LIMITS = "signoff/betaref.limits.toml"
DATASHEET = Path("cace") / "volinv_betaref.yaml"
TEMPLATE_DIR = Path("cace") / "templates"
REPORT = ROOT / "doc" / "characterization.md"
BUILD = ROOT / "build" / "characterize"
VENV = ROOT / ".venv-cace"
CACE_VERSION = "2.13.0"
FORMAT = 5.2

# CACE placeholders, written in the decks as they are and escaped only in the schematic
RESULTS = "CACE{simpath}/CACE{filename}_CACE{N}.data"
SWEEP = "CACE{simpath}/sweep_CACE{N}.txt"
HEADER = [".param vdd=CACE{vdd}", ".lib cornerMOShv.lib CACE{mos_corner}", ".lib cornerRES.lib CACE{res_corner}",
          ".include CACE{DUT_path}", ".temp CACE{temperature}", ".option seed=CACE{seed}"]
PLACEHOLDER = re.compile(r"CACE\{(\w+)\}")

# benches whose deck the characterisation draws, and the parameters that only plot
DECKS = ("trim", "op", "line", "startup", "drift", "mc", "codes")
PLOT_PARAMETERS = {"iout_codes": ("codes", "iout_ua", ("tt", "ss", "ff"), ("typ", "wcs", "bcs"))}
PLOT_CORNERS = ("tt_typ", "ss_bcs", "ff_wcs")
TYPICAL = {"mos_corner": "mos_tt", "res_corner": "res_typ", "temperature": 27.0, "vdd": 3.3, "seed": 1}
SIGNOFF_ROW = "trim_accuracy"
SIGNOFF_CORNER = "tt_typ"
SIGNOFF_TOLERANCE = 0.02


class CharacterizeError(RuntimeError):
    pass


@dataclass
class Parameter:
    name: str
    bench: str
    figure: str
    conditions: dict
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    statistic: str = None
    about: str = ""
    variables: list = field(default_factory=list)

    def runs(self):
        keys = list(self.conditions)
        return [dict(zip(keys, values)) for values in itertools.product(*(self.conditions[key] for key in keys))]


@dataclass
class Run:
    conditions: dict
    values: dict
    rows: list = field(default_factory=list)
    sweep: list = field(default_factory=list)


# read the specification
def load_limits(root=ROOT):
    path = Path(root) / LIMITS
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f"cannot read the locked limits {path}: {error}") from error


def parameters(limits):
    """One parameter for every simulated row of the specification, and the plot parameters."""
    corners = limits.get("corner", [])
    if not corners:
        raise CharacterizeError("the limits hold no [[corner]]")
    processes = list(dict.fromkeys(corner["process"] for corner in corners))
    resistors = list(dict.fromkeys(corner["res"] for corner in corners))
    temps = sorted({float(corner["temp"]) for corner in corners})
    supplies = sorted({float(corner["vdd"]) for corner in corners})

    found = []
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench not in DECKS:
            continue
        at = row.get("at", {})
        conditions = {"mos_corner": [f"mos_{process}" for process in processes],
                      "res_corner": [f"res_{res}" for res in resistors],
                      "temperature": [float(value) for value in at.get("temp", temps)],
                      "vdd": [float(value) for value in at.get("vdd", supplies)],
                      "seed": [1]}

        # mismatch rows run at the typical corner, one seed a sample
        if "samples" in row:
            conditions["mos_corner"] = [f"mos_{processes[0]}_mismatch"]
            conditions["res_corner"] = [f"res_{resistors[0]}_mismatch"]
            conditions["seed"] = list(range(1, int(row["samples"]) + 1))
        found.append(Parameter(row["name"], bench, figure, conditions, row.get("min"), row.get("max"),
                               bool(row.get("stretch", False)), row.get("statistic"), row.get("about", "")))
    if not found:
        raise CharacterizeError("no row of the specification has a bench that the characterisation draws")

    for name, (bench, figure, mos, res) in PLOT_PARAMETERS.items():
        conditions = {"mos_corner": [f"mos_{process}" for process in mos], "res_corner": [f"res_{value}" for value in res],
                      "temperature": [27.0], "vdd": [3.3], "seed": [1]}
        found.append(Parameter(name, bench, figure, conditions, about="Iout at every trim code, for the plot"))
    return found


# decks and templates
def control_blocks(record_path=RECORD, root=ROOT, results=RESULTS, sweep=SWEEP):
    """The .control block of every bench, the trim search inlined, with the result files named."""
    try:
        rendered = benches.render(record_path, root, extra={"results": results, "sweep": sweep})
    except trim.TrimError as error:
        raise CharacterizeError(str(error)) from None
    search = rendered["benches/trim_search.inc"].rstrip("\n")
    blocks = {}
    for bench in DECKS:
        text = rendered[f"benches/{bench}.sp"]
        start, end = text.find(".control"), text.find(".endc")
        if start < 0 or end < 0:
            raise CharacterizeError(f"benches/{bench}.sp has no .control block")
        block = text[start:end + len(".endc")]
        blocks[bench] = block.replace(".include trim_search.inc", search)
    return blocks


def variables(block):
    """The result columns that the block's wrdata writes, after the scale column."""
    lines = [line.split() for line in block.splitlines() if line.strip().startswith("wrdata ")]
    named = [words[2:] for words in lines if words[1].endswith(".data") or words[1] == "result.data"]
    if len(named) != 1:
        raise CharacterizeError(f"a bench block writes {len(named)} result files, not one")
    return named[0]


def escape(text):
    return text.replace("\\", "\\\\\\\\").replace('"', '\\\\"').replace("{", "\\{").replace("}", "\\}")


def element(symbol, x, y, properties):
    return f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}"


def label(x, y, net, counter):
    counter[0] += 1
    return element("lab_pin.sym", x, y, f"name=l{counter[0]} sig_type=std_logic lab={net}")


def source(name, x, plus, minus, value, counter, symbol="vsource.sym", kind="value"):
    """A two-pin source with its pins labelled, p at y -480 and m at y -420."""
    if kind == "value":
        properties = f'name={name} value="{escape(value)}" savecurrent=false'
    else:
        properties = f'name={name} VAR=V FUNC="{escape(value)}" m=1'
    return [element(symbol, x, -450, properties), label(x, -480, plus, counter), label(x, -420, minus, counter)]


def schematic(bench, block, record, settings):
    """An xschem testbench: the DUT symbol, the sources and the load drawn, the deck in one code block."""
    cell = record["block"]["name"]
    bits = benches.trim_bits(record)
    bench_table = record["bench"]
    counter = [0]
    lines = [f"v {{xschem {write.XSCHEM_VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell} {bench} testbench, generated by volinv.characterize for CACE; do not edit}} "
             "-900 -650 0 0 0.4 0.4 {}",
             element(f"{cell}.sym", 0, 0, "name=xdut")]
    for pin in write.symbol_layout(record, write.BETAREF_DIRECTIONS)["pins"]:
        net = "0" if pin["net"] == write.BODY_NET else pin["net"].lower()
        lines.append(label(pin["x"], pin["y"], net, counter))

    # supply, start-up pin and trim pins, as bench_top.sp.j2 sets them
    ramp = settings.get("ramp")
    supply = f"dc {{vdd}} pwl(0 0 {ramp} {{vdd}})" if ramp else "{vdd}"
    lines += source("vsupply", -900, "vdd", "0", supply, counter)
    lines += source("vstart", -800, "vdd", "vdd_start", "0", counter)
    if settings.get("code_sweep"):
        lines += source("vcode", -700, "code", "0", "0", counter)
    for bit in range(bits):
        x = -600 + 100 * bit
        if settings.get("code_sweep"):
            expression = (f"{{vdd}} * (floor(v(code) / {2 ** bit} + 1e-6) - "
                          f"2 * floor(v(code) / {2 ** (bit + 1)} + 1e-6))")
            lines += source(f"btrim{bit}", x, f"trim{bit}", "0", expression, counter, "bsource.sym", "function")
        elif settings.get("fixed_code") is not None:
            level = "{vdd}" if (settings["fixed_code"] >> bit) & 1 else "0"
            lines += source(f"vtrim{bit}", x, f"trim{bit}", "0", level, counter)
        else:
            lines += source(f"vtrim{bit}", x, f"trim{bit}", "0", f"dc 0 pwl(0 0 {ramp} 0)" if ramp else "0", counter)

    # the OTA bias input as the load, Iout read through vout
    load = (f"name=load w={bench_table['load_w_um']:g}u l={bench_table['load_l_um']:g}u ng={bench_table['load_ng']} "
            f"m=1 model={bench_table['load_model']} spiceprefix=X")
    lines.append(element(f"sg13g2_pr/{bench_table['load_model']}.sym", 400, -450, load))
    lines += [label(420, -420, "nload", counter), label(380, -450, "nload", counter),
              label(420, -480, "vdd", counter), label(420, -450, "vdd", counter)]
    lines += source("vout", 600, "nload", "iout", "0", counter)
    if settings.get("fixed_code") is None:
        lines += source("btemp", 800, "tsense", "0", "temper", counter, "bsource.sym", "function")

    deck = "\n".join(["* corners, DUT, temperature and seed set by CACE", *HEADER, "", block])
    lines.append(element("code_shown.sym", -900, 300, f'name=deck only_toplevel=false value="{escape(deck)}"'))
    return "\n".join(lines) + "\n"


def deck_settings(record, root=ROOT):
    """The settings of every deck as the bench writer fills them, the mc code included."""
    try:
        found = benches.deck_settings(root, benches.trim_bits(record))
    except trim.TrimError as error:
        raise CharacterizeError(str(error)) from None
    return {name.removesuffix(".sp"): settings for name, (_, settings) in found.items()
            if name.removesuffix(".sp") in DECKS}


def datasheet(record, found, generator, root="..", build="build/characterize", record_path=RECORD):
    cell = record["block"]["name"]
    pins = {port: {"description": port, "direction": write.BETAREF_DIRECTIONS[port]} for port in record["block"]["ports"]}
    default = {"mos_corner": {"display": "MOS corner", "typical": TYPICAL["mos_corner"]},
               "res_corner": {"display": "Resistor corner", "typical": TYPICAL["res_corner"]},
               "temperature": {"display": "Temperature", "unit": "°C", "typical": TYPICAL["temperature"]},
               "vdd": {"display": "VDD", "unit": "V", "typical": TYPICAL["vdd"]},
               "seed": {"display": "Mismatch seed", "typical": TYPICAL["seed"]}}
    entries = {}
    for parameter in found:
        spec = {"display": parameter.figure}
        if parameter.statistic is None and parameter.minimum is not None:
            spec["minimum"] = {"value": parameter.minimum}
        if parameter.statistic is None and parameter.maximum is not None:
            spec["maximum"] = {"value": parameter.maximum}
        if len(spec) == 1:
            spec["typical"] = {"value": "any"}
        entries[parameter.name] = {
            "display": parameter.name,
            "description": parameter.about or parameter.name,
            "spec": {parameter.figure: spec},
            "tool": {"ngspice": {"template": f"{parameter.bench}_tb.sch", "format": "ascii", "suffix": ".data",
                                 "variables": [None, *parameter.variables]}},
            "conditions": {key: {"enumerate": values} for key, values in parameter.conditions.items()},
        }
    sheet = {"name": cell, "description": f"{cell}, trimmed 10 uA beta-multiplier reference", "PDK": write.KIT,
             "cace_format": FORMAT,
             "paths": {"root": root, "schematic": "xschem", "netlist": f"{build}/netlist",
                       "templates": str(TEMPLATE_DIR), "runs": f"{build}/cace"},
             "pins": pins, "default_conditions": default, "parameters": entries}
    header = f"# Generated by volinv.characterize ({generator}) from {record_path} and {LIMITS}; do not edit\n"
    return header + yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True)


def cace_files(record_path=RECORD, root=ROOT, generator="python3 -m volinv.write betaref"):
    """The datasheet and the templates, as {relative path: text}."""
    record = records.load(Path(root) / record_path)
    blocks = control_blocks(record_path, root)
    settings = deck_settings(record, root)
    found = parameters(load_limits(root))
    for parameter in found:
        parameter.variables = variables(blocks[parameter.bench])
        if parameter.figure not in parameter.variables:
            raise CharacterizeError(f"{parameter.name}: the {parameter.bench} deck writes no {parameter.figure}")
    files = {str(DATASHEET): datasheet(record, found, generator, record_path=record_path)}
    for bench in sorted({parameter.bench for parameter in found}):
        files[str(TEMPLATE_DIR / f"{bench}_tb.sch")] = schematic(bench, blocks[bench], record, settings[bench])
    return files


def write_cace(record_path=RECORD, root=ROOT):
    write_files(cace_files(record_path, root), root)


def write_files(files, root=ROOT):
    for relative, text in files.items():
        path = Path(root) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"write: {relative}")


# read the datasheet back
def read_datasheet(path):
    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CharacterizeError(f"cannot read the datasheet {path}: {error}") from error
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise CharacterizeError(f"{path} holds no parameters")
    found = []
    for name, entry in sheet["parameters"].items():
        try:
            tool = entry["tool"]["ngspice"]
            ((figure, spec),) = entry["spec"].items()
            conditions = {key: value["enumerate"] for key, value in entry["conditions"].items()}
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterizeError(f"{path}: parameter {name} is incomplete ({error})") from error
        parameter = Parameter(name, tool["template"].removesuffix("_tb.sch"), figure, conditions,
                              spec.get("minimum", {}).get("value"), spec.get("maximum", {}).get("value"))
        parameter.variables = [value for value in tool["variables"] if value is not None]
        found.append(parameter)
    return found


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
    return [tuple(values) for values in read_data(path, ["iout"])] if Path(path).is_file() else []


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


def with_limits(found, limits):
    """The datasheet's parameters with the locked rows' limits, stretch flag and statistic."""
    rows = {parameter.name: parameter for parameter in parameters(limits)}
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


def run_cace(found, workers, build=BUILD, datasheet_path=ROOT / DATASHEET):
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
def plain_deck(block, elements, conditions, dut):
    """The deck that CACE would netlist, with the drawn elements as SPICE lines and every placeholder filled."""
    values = dict(conditions, DUT_path=str(dut))
    text = "\n".join([f"* plain ngspice run of the characterisation at {conditions}", *HEADER, elements, "",
                      block, ".end", ""])
    text = text.replace(RESULTS, "result.data").replace(SWEEP, "sweep.txt")

    def fill(match):
        if match[1] not in values:
            raise CharacterizeError(f"no value for the placeholder {match[0]}")
        value = values[match[1]]
        return f"{value:g}" if isinstance(value, float) else str(value)

    return PLACEHOLDER.sub(fill, text)


def plain_elements(record, settings, record_path=RECORD):
    """The elements that the template draws, as bench_top.sp.j2 writes them for the benches."""
    rendered = benches.environment().get_template("bench_top.sp.j2").render(
        {**benches.context(record, record_path), **settings})
    return "\n".join(line for line in rendered.splitlines()
                     if line.strip() and not line.startswith((".param", ".lib", ".include", "*")))


def run_plain(found, workers, build=BUILD, record_path=RECORD, root=ROOT):
    folder = Path(build) / "plain"
    if folder.exists():
        shutil.rmtree(folder)
    record = records.load(Path(root) / record_path)
    blocks = control_blocks(record_path, root, results="result.data", sweep="sweep.txt")
    settings = deck_settings(record, root)
    dut = (Path(root) / "netlist" / f"{record['block']['name']}.spice").resolve()
    jobs = [(parameter, index, conditions) for parameter in found for index, conditions in enumerate(parameter.runs())]

    def one(job):
        parameter, index, conditions = job
        elements = plain_elements(record, settings[parameter.bench], record_path)
        text = plain_deck(blocks[parameter.bench], elements, conditions, dut)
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


def extremes(runs, figure):
    """(least run, typical value, greatest run) of one figure; the typical is the typical corner's, else the median."""
    if not runs:
        raise CharacterizeError(f"no run holds {figure}")
    least = min(runs, key=lambda run: run.values[figure])
    greatest = max(runs, key=lambda run: run.values[figure])
    typical = [run for run in runs if same_conditions(TYPICAL, run.conditions)]
    middle = typical[0].values[figure] if typical else statistics.median(run.values[figure] for run in runs)
    return least, middle, greatest


def judge(parameter, runs):
    values = [run.values[parameter.figure] for run in runs]
    if parameter.statistic == "sigma/mean":
        figure = statistics.stdev(values) / statistics.mean(values)
    else:
        figure = None
    failed = []
    checked = [figure] if figure is not None else values
    for value in checked:
        if parameter.minimum is not None and value < parameter.minimum:
            failed.append(value)
        if parameter.maximum is not None and value > parameter.maximum:
            failed.append(value)
    return figure, "met" if not failed else "missed"


def report_text(found, results, how, generator, revision, elapsed, command):
    lines = [f"<!-- Generated by volinv.characterize ({generator}); do not edit -->",
             "# Characterisation of volinv_betaref", "",
             f"Path: {how}. Commit {revision}, command `{generator}`, which ran `{command}` in {elapsed:.1f} s.", "",
             "Each parameter below is one row of the specification, run on the schematic netlist over the "
             "conditions of the datasheet cace/volinv_betaref.yaml. The typical value is the one at tt_typ, 27 C "
             "and 3.3 V where the parameter has that condition, else the median. Signoff's spec check on the "
             "extracted netlist stays the gate, so this report gates nothing. The area row is left out because "
             "it is a layout figure.", "",
             "| parameter | figure | runs | minimum | at | typical | maximum | at | limit | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for parameter in found:
        if parameter.name in PLOT_PARAMETERS:
            continue
        runs = results[parameter.name]
        least, middle, greatest = extremes(runs, parameter.figure)
        figure, verdict = judge(parameter, runs)
        limit = " to ".join(f"{value:g}" for value in (parameter.minimum, parameter.maximum) if value is not None)
        if parameter.minimum is None and parameter.maximum is not None:
            limit = f"at most {parameter.maximum:g}"
        if parameter.statistic:
            limit = f"{parameter.statistic} {limit}; here {figure:.4f}"
        if parameter.stretch:
            verdict += " (stretch)"
        lines.append(f"| {parameter.name} | {parameter.figure} | {len(runs)} | {least.values[parameter.figure]:.4g} | "
                     f"{condition_text(least.conditions)} | {middle:.4g} | {greatest.values[parameter.figure]:.4g} | "
                     f"{condition_text(greatest.conditions)} | {limit} | {verdict} |")
    lines += ["", "## Iout against trim code", "",
              "The trim pins are decoded from one swept source, at 27 C and 3.3 V, at tt_typ and the two corners "
              "that set the ends of the trim range.", "", "![Iout against trim code](characterization_codes.svg)", "",
              "## Iout against temperature", "",
              "Each MOS corner with typical resistors keeps the code that trims it at 27 C, as the part does.", "",
              "![Iout against temperature](characterization_temperature.svg)", ""]
    return "\n".join(lines)


def code_series(results):
    series = []
    for corner in PLOT_CORNERS:
        mos, res = corner.split("_")
        run = next((run for run in results["iout_codes"] if str(run.conditions["mos_corner"]) == f"mos_{mos}"
                    and str(run.conditions["res_corner"]) == f"res_{res}"), None)
        if run is None or len(run.rows) < 2:
            raise CharacterizeError(f"no code sweep at {corner}")
        series.append((corner, [row[0] for row in run.rows], [row[1] for row in run.rows]))
    return series


def temperature_series(results):
    series = []
    for run in results.get("trimmed_drift", []):
        if str(run.conditions["res_corner"]) == "res_typ":
            if len(run.sweep) < 2:
                raise CharacterizeError(f"no temperature sweep at {condition_text(run.conditions)}")
            series.append((str(run.conditions["mos_corner"]).removeprefix("mos_") + "_typ",
                           [row[0] for row in run.sweep], [row[1] * 1e6 for row in run.sweep]))
    if not series:
        raise CharacterizeError("no temperature sweep with typical resistors")
    return series


def compare_signoff(found, results, values_csv, row=SIGNOFF_ROW, where=SIGNOFF_CORNER, tolerance=SIGNOFF_TOLERANCE):
    """(characterised, signoff's) figure of one row at one corner, which must agree within the tolerance.

    The characterisation runs the schematic and signoff the extracted netlist. Extraction adds capacitance only,
    so a DC figure moves by the solver's tolerance alone.
    """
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m volinv.characterize", description=__doc__)
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    parser.add_argument("--record", default=RECORD, help=f"design record under the project root (default {RECORD})")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--plain", action="store_true", help="run plain ngspice even where CACE can run")
    parser.add_argument("--require-cace", action="store_true", help="fail unless CACE runs")
    parser.add_argument("--write-cace", action="store_true",
                        help="only write the datasheet and testbenches, after a new trim table")
    parser.add_argument("--compare-signoff", type=Path, metavar="VALUES_CSV",
                        help="compare the tt_typ trim figure with signoff's spec/values.csv")
    args = parser.parse_args(argv)
    generator = spice.command_line("volinv.characterize", argv)
    if args.write_cace:
        try:
            write_cace(args.record, ROOT)
        except (CharacterizeError, records.RecordError) as error:
            print(f"characterize: error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        # Read the trim table before any run. The CACE path takes the mc code from the written templates and
        # would not read the table itself.
        deck_settings(records.load(ROOT / args.record), ROOT)

        datasheet_path = args.datasheet if args.datasheet.is_absolute() else ROOT / args.datasheet
        found = with_limits(read_datasheet(datasheet_path), load_limits())
        version, why = (None, "the plain path was asked for") if args.plain else cace_version()
        if version is None and args.require_cace:
            raise CharacterizeError(f"CACE must run here, but {why}")
        Path(args.build).mkdir(parents=True, exist_ok=True)
        if version is not None:
            results, command, elapsed, status = run_cace(found, args.workers, args.build, datasheet_path)
            meaning = "every limit of the datasheet met" if status == 0 else "a limit of the datasheet failed"
            how = f"CACE {version}, because {why}; it exited with {status} ({meaning})"
        else:
            results, command, elapsed, status = run_plain(found, args.workers, args.build, args.record)
            how = f"plain ngspice, because {why}"
        count = sum(len(runs) for runs in results.values())
        print(f"characterize: {how}; {count} runs in {elapsed:.1f} s", flush=True)
        text = report_text(found, results, how, generator, commit(), elapsed, command)
        if args.compare_signoff:
            characterised, signed = compare_signoff(found, results, args.compare_signoff)
            text += (f"\nThe {SIGNOFF_ROW} figure at {SIGNOFF_CORNER} is {characterised:.4f} here and {signed:.4f} in "
                     f"signoff's run on the extracted netlist ({shown(args.compare_signoff)}), within the "
                     f"{SIGNOFF_TOLERANCE:g} that a capacitance-only extraction leaves for a DC figure.\n")
            print(f"characterize: {SIGNOFF_ROW} at {SIGNOFF_CORNER} {characterised:.4f} against signoff's {signed:.4f}")
        codes = plot.line_plot(code_series(results), "trim code", "Iout (uA)", "Iout against trim code, 27 C, 3.3 V",
                               generator)
        temperature = plot.line_plot(temperature_series(results), "temperature (C)", "Iout (uA)",
                                     "Iout against temperature at the 27 C code, 3.3 V", generator)
        fit.write_atomic(args.report.parent / "characterization_codes.svg", codes)
        fit.write_atomic(args.report.parent / "characterization_temperature.svg", temperature)
        fit.write_atomic(args.report, text)
    except (CharacterizeError, records.RecordError, spice.SimulationError, OSError) as error:
        print(f"characterize: error: {error}", file=sys.stderr)
        return 1
    print(f"characterize: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
