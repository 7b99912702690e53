"""CACE datasheet and testbench templates"""

import argparse
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from volinv import records, spice, write

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE_DIR = Path("cace") / "templates"
FORMAT = 5.2

# CACE placeholders, written in the decks as they are and escaped only in the schematic
RESULTS = "CACE{simpath}/CACE{filename}_CACE{N}.data"
SWEEP = "CACE{simpath}/sweep_CACE{N}.txt"
HEADER = [".param vdd=CACE{vdd}", ".lib cornerMOShv.lib CACE{mos_corner}", ".lib cornerRES.lib CACE{res_corner}",
          ".include CACE{DUT_path}", ".temp CACE{temperature}", ".option seed=CACE{seed}"]
PLACEHOLDER = re.compile(r"CACE\{(\w+)\}")
TYPICAL = {"mos_corner": "mos_tt", "res_corner": "res_typ", "temperature": 27.0, "vdd": 3.3, "seed": 1}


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


def characterisation(block):
    """The block's characterisation hooks, which every step here needs."""
    if block.characterisation is None:
        raise CharacterizeError(f"block {block.key} ({block.cell}) has no characterisation: it defines no "
                                "benches, datasheet or testbench sources for CACE")
    return block.characterisation


# read the specification
def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f"cannot read {what} {path}: {error}") from error


def template_dir(block):
    """The folder of the block's testbench templates. A block may keep its own, because two blocks can both have
    a bench named op."""
    return Path(getattr(characterisation(block), "TEMPLATES", TEMPLATE_DIR))


def config_rows(block):
    """Whether the block's characterisation also runs the rows of its signoff configuration."""
    return bool(getattr(block.characterisation, "CONFIG_ROWS", False))


def load_limits(block, root=ROOT):
    """The locked limits, and the signoff configuration's own rows where the characterisation runs them."""
    if not block.limits:
        raise CharacterizeError(f"block {block.key} ({block.cell}) has no locked limits")
    limits = read_toml(Path(root) / block.limits, "the locked limits")
    if not config_rows(block):
        return limits
    if not block.config:
        raise CharacterizeError(f"block {block.key} ({block.cell}) has no signoff configuration")
    path = Path(root) / block.config
    rows = read_toml(path, "the signoff configuration").get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise CharacterizeError(f"{path}: [[spec]] is not a list of tables")
    locked = {row.get("name") for row in limits.get("spec", [])}
    clash = sorted(str(row.get("name")) for row in rows if row.get("name") in locked)
    if clash:
        raise CharacterizeError(f"{path} repeats the locked rows {', '.join(clash)}")
    return {**limits, "spec": [*limits.get("spec", []), *rows]}


def numbers(row, key, given):
    """A row's values of one condition, which it may give as a single number."""
    values = given if isinstance(given, list) else [given]
    if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise CharacterizeError(f"{row['name']}: at.{key} takes a number or a list of numbers, not {given!r}")
    return [float(value) for value in values]


def parameters(block, limits):
    """One parameter for every simulated row of the specification, and the plot parameters."""
    hooks = characterisation(block)
    corners = limits.get("corner", [])
    if not corners:
        raise CharacterizeError("the limits hold no [[corner]]")
    processes = list(dict.fromkeys(corner["process"] for corner in corners))
    resistors = list(dict.fromkeys(corner["res"] for corner in corners))
    temps = sorted({float(corner["temp"]) for corner in corners})
    supplies = sorted({float(corner["vdd"]) for corner in corners})

    found = []
    for row in limits.get("spec", []):
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise CharacterizeError(f"a [[spec]] row has no name or figure: {row}")
        bench, _, figure = row["figure"].partition(".")
        if bench not in hooks.DECKS:
            continue
        at = row.get("at", {})
        conditions = {"mos_corner": [f"mos_{process}" for process in processes],
                      "res_corner": [f"res_{res}" for res in resistors],
                      "temperature": numbers(row, "temp", at.get("temp", temps)),
                      "vdd": numbers(row, "vdd", at.get("vdd", supplies)),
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

    # plot parameters run at the typical temperature and supply
    for name, (bench, figure, mos, res, about) in getattr(hooks, "PLOT_PARAMETERS", {}).items():
        conditions = {"mos_corner": [f"mos_{process}" for process in mos],
                      "res_corner": [f"res_{value}" for value in res],
                      "temperature": [TYPICAL["temperature"]], "vdd": [TYPICAL["vdd"]], "seed": [TYPICAL["seed"]]}
        found.append(Parameter(name, bench, figure, conditions, about=about))
    return found


# decks and templates
def variables(deck):
    """The result columns that the deck's wrdata writes, after the scale column."""
    lines = [line.split() for line in deck.splitlines() if line.strip().startswith("wrdata ")]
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


def schematic(block, bench, deck, record, settings, generator):
    """An xschem testbench: the DUT symbol, the block's sources and load, the deck in one code block."""
    hooks = characterisation(block)
    cell = record["block"]["name"]
    counter = [0]
    lines = [f"v {{xschem {write.XSCHEM_VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell} {bench} testbench, generated by volinv.cace ({generator}) for CACE; do not edit}} "
             "-900 -650 0 0 0.4 0.4 {}",
             element(f"{cell}.sym", 0, 0, "name=xdut")]

    # a block whose benches wire the DUT to other nets names them, else each pin keeps its own net
    nets = hooks.dut_nets(record, settings) if hasattr(hooks, "dut_nets") else {}
    for pin in write.symbol_layout(record, block.directions)["pins"]:
        net = "0" if pin["net"] == write.BODY_NET else pin["net"].lower()
        lines.append(label(pin["x"], pin["y"], nets.get(pin["net"], net), counter))
    lines += hooks.schematic_elements(record, settings, counter)

    # the deck goes in as it is, CACE fills the placeholders
    text = "\n".join(["* corners, DUT, temperature and seed set by CACE", *HEADER, "", deck])
    lines.append(element("code_shown.sym", -900, 300, f'name=deck only_toplevel=false value="{escape(text)}"'))
    return "\n".join(lines) + "\n"


def datasheet(block, record, found, generator, root="..", build="build/characterize", record_path=None):
    record_path = record_path or block.record
    hooks = characterisation(block)
    pins = {port: {"description": port, "direction": block.directions[port]} for port in record["block"]["ports"]}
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
    sheet = {"name": record["block"]["name"], "description": hooks.DESCRIPTION, "PDK": write.KIT,
             "cace_format": FORMAT,
             "paths": {"root": root, "schematic": "xschem", "netlist": f"{build}/netlist",
                       "templates": str(template_dir(block)), "runs": f"{build}/cace"},
             "pins": pins, "default_conditions": default, "parameters": entries}
    sources = f"{record_path}, {block.limits} and {block.config}" if config_rows(block) else \
        f"{record_path} and {block.limits}"
    header = f"# Generated by volinv.cace ({generator}) from {sources}; do not edit\n"
    return header + yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True)


def cace_files(block, record_path=None, root=ROOT, generator=None):
    """The datasheet and the templates, as {relative path: text}."""
    hooks = characterisation(block)
    record_path = record_path or block.record
    generator = generator or spice.command_line("cace", [], block.key)
    record = records.load(Path(root) / record_path)
    block.check_record(record, record_path)
    decks = hooks.control_blocks(record_path, root, RESULTS, SWEEP)
    settings = hooks.deck_settings(record, root)
    found = parameters(block, load_limits(block, root))

    # every parameter reads its figure from the deck's result columns
    for parameter in found:
        parameter.variables = variables(decks[parameter.bench])
        if parameter.figure not in parameter.variables:
            raise CharacterizeError(f"{parameter.name}: the {parameter.bench} deck writes no {parameter.figure}")

    files = {str(hooks.DATASHEET): datasheet(block, record, found, generator, record_path=record_path)}
    for bench in sorted({parameter.bench for parameter in found}):
        files[str(template_dir(block) / f"{bench}_tb.sch")] = schematic(block, bench, decks[bench], record, settings[bench], generator)
    return files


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


def main(argv=None, block=None):
    if block is None:
        raise SystemExit("volinv.cace runs through the command line: volinv cace --block NAME")
    argv = [] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="volinv cace",
                                     description="Write the CACE datasheet and testbench templates of a block.")
    parser.add_argument("--record", help=f"design record under the root (default {block.record})")
    parser.add_argument("--root", default=".", help="project root (default the current folder)")
    arguments = parser.parse_args(argv)

    # render every file before the first is written, so a failure leaves the old set whole
    try:
        files = cace_files(block, arguments.record, arguments.root, spice.command_line("cace", argv, block.key))
        write_files(files, arguments.root)
    except (CharacterizeError, records.RecordError, OSError) as error:
        print(f"cace: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
