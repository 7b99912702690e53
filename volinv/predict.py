"""Prediction check of a block"""

import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from volinv import ekv, fit, records, spice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"
BUILD = ROOT / "build" / "predict"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40.0, 27.0, 125.0)
LIMIT_PCT = 15.0
OFF_IF = 1e-3
RUN_TEMP_TOLERANCE_C = 0.01

PARAMETERS = ("ids", "gm", "vds", "vgs", "vsb")
QUANTITIES = {"IF": ("", 1.0, ".2f"), "gm/ID": (" /V", 1.0, ".2f"), "gm": (" uS", 1e6, ".2f")}
PROBE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class PredictError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    units: int
    gate: str

    @property
    def w_over_l(self):
        return self.w_um * self.units / self.l_um

    @property
    def trim_bit(self):
        match = records.TRIM_PORT.fullmatch(self.gate)
        return int(match[1]) if match else None

    @property
    def instances(self):
        # The schematic names each instance M<name> and the netlist adds the X, so S3 is xms3, not xmms3.
        base = f"xm{self.name.lower()}"
        return [base] if self.units == 1 else [f"{base}_{unit}" for unit in range(self.units)]

    def probes(self, instance):
        return [(f"{instance}_{parameter}", f"@n.xdut.{instance}.n{self.model}[{parameter}]")
                for parameter in PARAMETERS]


@dataclass
class Design:
    record: dict
    record_path: Path
    netlist: Path
    devices: dict
    bench: object
    saturated: dict = field(default_factory=dict)
    startup: tuple = ()

    @property
    def block(self):
        return self.record["block"]

    @property
    def bits(self):
        return records.trim_bits(self.record)

    @property
    def switches(self):
        return [device for device in self.devices.values() if device.trim_bit is not None]

    def current_ratio(self, name):
        return self.saturated[name]


@dataclass(frozen=True)
class Condition:
    corner: str
    temp_c: float

    @property
    def label(self):
        return f"{self.temp_c:g}".replace("-", "m") + "C"

    @property
    def name(self):
        return f"{self.corner}_{self.label}"


@dataclass
class DeviceCheck:
    name: str
    state: str
    id_pred: float
    id_op: float
    vds: float
    vdsat: float
    values: dict

    @property
    def errors(self):
        return {quantity: relative_error(*pair) for quantity, pair in self.values.items()}

    @property
    def worst(self):
        return worst_error(self.errors)


@dataclass
class SwitchCheck:
    name: str
    gate_high: bool
    state: str
    vgs: float
    vds: float
    ids: float
    ron_pred: float = math.nan
    ron_op: float = math.nan

    @property
    def error(self):
        return relative_error(self.ron_pred, self.ron_op) if self.gate_high else None


@dataclass
class Result:
    condition: Condition
    code: int
    ibias_pred: float
    devices: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Miss:
    device: str
    condition: Condition
    reason: str
    block: str = None

    @property
    def pending(self):
        # The rows of the first block, volinv_betaref, carry no block key, so that they keep their names.
        scope = f"{self.block}:" if self.block else ""
        name = f"volinv:predict:{scope}{self.device}_{self.condition.name}"
        return f"{name}{' ' * max(3, 36 - len(name))}{self.reason}"


# judge errors
def relative_error(predicted, simulated):
    if not simulated > 0 or not math.isfinite(simulated):
        return math.inf
    return 100.0 * (predicted / simulated - 1.0)


def passes(error, limit=LIMIT_PCT):
    return abs(error) <= limit


def worst_error(errors):
    """(quantity, error) of largest magnitude."""
    if not errors:
        raise PredictError("no error to judge")
    return max(errors.items(), key=lambda item: abs(item[1]))


def worst_device(checks):
    if not checks:
        raise PredictError("no device to judge")
    return max(checks, key=lambda check: abs(check.worst[1]))


# classify an operating point
def saturation_voltage(inversion, ut):
    # charge-based VDSsat, which falls to the 4 UT of I/gm Design Methodology (OTA sizing table, CMIR rows)
    return ut * (2.0 * math.sqrt(inversion + 0.25) + 3.0)


def classify(ids, vds, ispec, ut, gate_low=False):
    inversion = ids / ispec
    if gate_low or inversion < OFF_IF:
        return "off"
    if abs(vds) < saturation_voltage(inversion, ut):
        return "triode"
    return "saturation"


def ron_predicted(params, vgs, vsb, ispec, ut):
    """Channel resistance at VDS = 0, UT/(Ispec*q_s), with gate and source taken to the bulk."""
    pinch_off = (vgs + vsb - params.vt0_v) / params.n
    charge = ekv.charge_from_overdrive((pinch_off - vsb) / ut)
    return ut / (ispec * charge)


# read the design
class Bench:
    """The prediction bench of a block described by its record alone.

    Every port is driven by the [[drive]] source the record gives it (volts or amps into the port), the bias
    current is the record's ibias_a, and each device meant to be in saturation names its drain current in
    units of that bias as ibias_ratio. A block with a package of its own passes a subclass instead.
    """

    probes = ("run_temp",)

    # scope of the pending rows, volinv:predict:<key>:<device>_<condition>
    block_key = None

    def add_arguments(self, parser):
        pass

    def configure(self, arguments):
        """The bench set up by its own options."""
        return self

    def roles(self, record, record_path):
        """(drain current of each device meant to be in saturation in units of Ibias, start-up devices)"""
        saturated = {}
        for entry in record["mos"]:
            ratio = entry.get("ibias_ratio")
            if ratio is None:
                continue
            if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio > 0:
                raise PredictError(f"{record_path} [[mos]] {entry['name']}: ibias_ratio must be a positive number")
            saturated[entry["name"]] = float(ratio)
        return saturated, ()

    def check(self, design):
        drives = self.drives(design)
        undriven = [port for port in design.block["ports"] if port not in drives]
        if undriven:
            raise PredictError(f"{design.record_path}: no [[drive]] for port {', '.join(undriven)}")

    def drives(self, design):
        found = {}
        for index, drive in enumerate(design.record.get("drive", []), 1):
            where = f"{design.record_path} [[drive]] #{index}"
            if not isinstance(drive, dict) or drive.get("port") not in design.block["ports"]:
                raise PredictError(f"{where}: port must be one of {', '.join(design.block['ports'])}")
            kinds = [kind for kind in ("volts", "amps") if kind in drive]
            value = drive.get(kinds[0]) if len(kinds) == 1 else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PredictError(f"{where}: give the port exactly one number, volts or amps")
            if drive["port"] in found:
                raise PredictError(f"{where}: port {drive['port']} is driven twice")
            found[drive["port"]] = (kinds[0], float(value))
        return found

    def bias(self, table, design, condition):
        return float(design.block["ibias_a"])

    def rows(self, design, condition):
        """(device, corner, temperature) of every table row the prediction reads besides the devices' own."""
        return []

    def deck(self, design, condition):
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                         keep_trailing_newline=True)
        sources = [{"port": port.lower(), "kind": kind, "value": f"{value:g}"}
                   for port, (kind, value) in self.drives(design).items()]
        return environment.get_template("predict_op.sp.j2").render(
            cell=design.block["name"], record_path=shown(design.record_path), corner=condition.corner,
            temp=f"{condition.temp_c:g}", netlist=design.netlist.resolve(), sources=sources,
            nodes=" ".join(port.lower() for port in design.block["ports"]), instances=instance_probes(design))

    def figures(self, probes, design):
        """(trim code, block figures) of one run."""
        return 0, {}

    def misses(self, result):
        return []

    def intro(self, design, table_path, limit):
        block = design.block
        return [
            f"Every device of {block['name']} is compared with the ngspice operating point of its schematic netlist "
            "at each MOS corner and temperature below, with typical resistors. The EKV parameters are those of "
            f"{shown(table_path)}, and the design those of {shown(design.record_path)}, whose [[drive]] tables set "
            "the source on every port. You regenerate this report with the command in the first line.",
            "",
            f"The bias current is the record's {block['ibias_a'] * 1e6:g} uA at every corner and temperature, and "
            "each device meant to be in saturation carries its ibias_ratio times that current.",
            "",
            *definitions(limit),
            "",
            "A device is in saturation when its VDS exceeds VDSsat = UT*(2*sqrt(IF + 1/4) + 3), IF being its "
            f"ngspice current over Ispec. It is off when that IF is below {OFF_IF:g}.",
        ]

    def conditions(self, ordered, found):
        lines = ["## Conditions", "", "| corner | T (C) | Ibias, predicted (uA) | worst device | worst error (%) "
                 "| misses |", "|---|---|---|---|---|---|"]
        for result in ordered:
            worst = worst_device(result.devices)
            quantity, error = worst.worst
            count = sum(1 for miss in found if miss.condition == result.condition)
            lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {result.ibias_pred * 1e6:.3f} "
                         f"| {worst.name} {quantity} | {error:+.1f} | {count} |")
        return lines

    def outside(self, ordered, limit):
        return []


def definitions(limit):
    """The paragraph that defines IF, the predicted gm/ID and gm, and an error."""
    return [
        "IF is the drain current over the device's Ispec, which is the fitted Ispec at W/L 1 for the device's "
        "corner, temperature and L times its W/L, W being the width of all its units. The predicted gm/ID is "
        "1/(n*UT*(q + 1)) with q = (sqrt(1 + 4*IF) - 1)/2, and the predicted gm is gm/ID times the predicted "
        "current. In ngspice, ID and gm are summed over the units of each device. An error is "
        "100*(prediction/ngspice - 1), and a device's worst error is the one of largest magnitude among IF, "
        f"gm/ID and gm. Every error beyond {limit:g} % is a miss."]


def load_design(record_path, netlist, bench=None):
    bench = Bench() if bench is None else bench
    if not Path(netlist).is_file():
        raise PredictError(f"no netlist at {netlist}")
    try:
        record = records.load(record_path)
    except records.RecordError as error:
        raise PredictError(str(error)) from error

    devices = {entry["name"]: Device(entry["name"], entry["model"], float(entry["w_um"]), float(entry["l_um"]),
                                     int(entry["units"]), entry["g"]) for entry in record["mos"]}
    saturated, startup = bench.roles(record, record_path)
    design = Design(record, Path(record_path), Path(netlist), devices, bench, saturated, tuple(startup))
    missing = [name for name in (*saturated, *startup) if name not in devices]
    if missing:
        raise PredictError(f"{record_path} has no {', '.join(missing)}")
    unknown = [name for name, device in devices.items()
               if name not in saturated and name not in startup and device.trim_bit is None]
    if unknown:
        raise PredictError(f"{record_path}: no prediction rule for {', '.join(unknown)}")
    if not saturated:
        raise PredictError(f"{record_path}: no device is meant to be in saturation, so there is nothing to predict")
    stray = [device.name for device in design.switches if device.trim_bit >= design.bits]
    if stray:
        raise PredictError(f"{record_path}: {', '.join(stray)} on a TRIM pin the block does not have")
    bench.check(design)
    return design


def lookup(table, device, corner, temp_c):
    try:
        return table.lookup(device.model, corner, temp_c, device.l_um)
    except fit.MissingRowError as error:
        raise PredictError(str(error)) from error


def check_rows(table, design, conditions):
    """Look up every row the check needs before any run starts."""
    for condition in conditions:
        for device, corner, temp_c in design.bench.rows(design, condition):
            lookup(table, device, corner, temp_c)
        for device in design.devices.values():
            if device.name not in design.startup:
                lookup(table, device, condition.corner, condition.temp_c)


# render and run the deck
def probe_names(design):
    names = list(design.bench.probes)
    for device in design.devices.values():
        for instance in device.instances:
            names += [name for name, _ in device.probes(instance)]
    return names


def instance_probes(design):
    return [(instance, device.probes(instance)) for device in design.devices.values()
            for instance in device.instances]


def render_deck(design, condition):
    return design.bench.deck(design, condition)


def read_probes(log, names):
    """The value of every named probe, from the last 'name = value' line of each."""
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        match = PROBE_LINE.match(line)
        if match:
            found[match[1].lower()] = (number, match[2])
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise PredictError(f"the log has no probe {shown}")

    values = {}
    for name in names:
        number, text = found[name]
        value = spice.finite(text)
        if value is None:
            raise PredictError(f"log line {number} is garbled: {name} = {text!r}")
        values[name] = value
    return values


# compare prediction and operating point
def device_op(probes, device):
    values = {parameter: [probes[f"{instance}_{parameter}"] for instance in device.instances]
              for parameter in PARAMETERS}

    # units share every node, so the first one gives the voltages
    return {"ids": sum(values["ids"]), "gm": sum(values["gm"]),
            **{parameter: values[parameter][0] for parameter in ("vds", "vgs", "vsb")}}


def check_device(device, op, id_pred, params, ut):
    ispec = params.ispec_sq_a * device.w_over_l
    inversion_op = op["ids"] / ispec
    inversion_pred = id_pred / ispec
    gm_id_pred = ekv.gm_over_id(inversion_pred, params.n, ut)
    gm_id_op = op["gm"] / op["ids"] if op["ids"] > 0 else math.nan
    vdsat = saturation_voltage(max(inversion_op, 0.0), ut)
    return DeviceCheck(
        name=device.name, state=classify(op["ids"], op["vds"], ispec, ut), id_pred=id_pred, id_op=op["ids"],
        vds=op["vds"], vdsat=vdsat,
        values={"IF": (inversion_pred, inversion_op), "gm/ID": (gm_id_pred, gm_id_op),
                "gm": (gm_id_pred * id_pred, op["gm"])})


def check_switch(device, op, params, code, ut):
    ispec = params.ispec_sq_a * device.w_over_l
    gate_high = op["vgs"] >= params.vt0_v
    if gate_high != bool(code >> device.trim_bit & 1):
        raise PredictError(f"{device.name} has VGS {op['vgs']:.3f} V, which disagrees with trim code {code}")
    check = SwitchCheck(name=device.name, gate_high=gate_high,
                        state=classify(op["ids"], op["vds"], ispec, ut, gate_low=not gate_high),
                        vgs=op["vgs"], vds=op["vds"], ids=op["ids"])
    if gate_high:
        check.ron_pred = ron_predicted(params, op["vgs"], op["vsb"], ispec, ut)
        check.ron_op = op["vds"] / op["ids"] if op["ids"] > 0 else math.inf
    return check


def analyse(condition, probes, design, table):
    if abs(probes["run_temp"] - condition.temp_c) > RUN_TEMP_TOLERANCE_C:
        raise PredictError(f"the op ran at {probes['run_temp']:g} C, not {condition.temp_c:g} C")
    code, figures = design.bench.figures(probes, design)

    ut = ekv.thermal_voltage(condition.temp_c)
    ibias = design.bench.bias(table, design, condition)
    result = Result(condition=condition, code=code, ibias_pred=ibias, figures=figures)
    for name in design.saturated:
        device = design.devices[name]
        params = lookup(table, device, condition.corner, condition.temp_c)
        id_pred = design.current_ratio(name) * ibias
        result.devices.append(check_device(device, device_op(probes, device), id_pred, params, ut))
    for device in design.switches:
        params = lookup(table, device, condition.corner, condition.temp_c)
        result.switches.append(check_switch(device, device_op(probes, device), params, code, ut))
    return result


def analyse_log(condition, log, design, table):
    return analyse(condition, read_probes(log, probe_names(design)), design, table)


def run_condition(condition, design, table, build=BUILD):
    folder = Path(build) / condition.name
    if folder.exists():
        shutil.rmtree(folder)
    try:
        log = spice.run(render_deck(design, condition), folder)
    except spice.SimulationError as error:
        raise PredictError(f"{condition.name}: {error}") from error
    try:
        result = analyse_log(condition, log, design, table)
    except PredictError as error:
        raise PredictError(f"{condition.name}: {error}; see {folder / 'run.log'}") from error

    device = worst_device(result.devices)
    quantity, error = device.worst
    code = f" code {result.code}" if "trim_code" in design.bench.probes else ""
    print(f"predict: {condition.corner} {condition.temp_c:g} C{code}, worst {device.name} {quantity} {error:+.1f} %",
          flush=True)
    return result


def run_all(conditions, design, table, build=BUILD, workers=2):
    return spice.run_parallel(lambda condition: run_condition(condition, design, table, build), conditions, workers)


# collect the misses
def device_reasons(check, limit=LIMIT_PCT):
    reasons = []
    if check.state != "saturation":
        reasons.append(f"{check.state} at the operating point (VDS {check.vds:.3f} V, VDSsat {check.vdsat:.3f} V)")
    quantity, error = check.worst
    if not passes(error, limit):
        unit, scale, style = QUANTITIES[quantity]
        predicted, simulated = check.values[quantity]
        reasons.append(f"{quantity} {error:+.1f} % beyond {limit:g} % (predicted {predicted * scale:{style}}{unit} "
                       f"against {simulated * scale:{style}}{unit} in ngspice)")
    return reasons


def switch_reasons(check, limit=LIMIT_PCT):
    if not check.gate_high:
        return []
    reasons = []
    if check.state != "triode":
        reasons.append(f"gate high but {check.state} (VDS {check.vds * 1e3:.1f} mV)")
    if not passes(check.error, limit):
        reasons.append(f"Ron {check.error:+.1f} % beyond {limit:g} % (predicted {check.ron_pred:.1f} Ohm against "
                       f"{check.ron_op:.1f} Ohm in ngspice)")
    return reasons


def misses(results, bench, limit=LIMIT_PCT):
    rows = []
    for result in results:
        for check in result.devices:
            if reasons := device_reasons(check, limit):
                rows.append(Miss(check.name, result.condition, " and ".join(reasons), bench.block_key))
        for check in result.switches:
            if reasons := switch_reasons(check, limit):
                rows.append(Miss(check.name, result.condition, " and ".join(reasons), bench.block_key))
        rows += bench.misses(result)
    return rows


# write the report
def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def switch_table(ordered, limit):
    """The trim switches of every run, each held to its Ron when its gate is high."""
    lines = ["| corner | T (C) | switch | gate | state | check | VGS (V) | VDS (mV) | Ron (Ohm) | error (%) | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in ordered:
        for check in result.switches:
            if check.gate_high:
                held, ron = "Ron", f"{check.ron_pred:.1f} / {check.ron_op:.1f}"
                error = f"{check.error:+.1f}"
            else:
                held, ron, error = "none, off", "", ""
            verdict = "miss" if switch_reasons(check, limit) else "pass"
            lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {check.name} | "
                         f"{'high' if check.gate_high else 'low'} | {check.state} | {held} | {check.vgs:.3f} | "
                         f"{check.vds * 1e3:.2f} | {ron} | {error} | {verdict} |")
    return lines


def report_text(results, design, command, table_path=TABLE, limit=LIMIT_PCT):
    ordered = sorted(results, key=lambda result: (CORNERS.index(result.condition.corner)
                                                  if result.condition.corner in CORNERS else len(CORNERS),
                                                  result.condition.corner, result.condition.temp_c))
    found = misses(ordered, design.bench, limit)
    lines = [
        f"<!-- Generated by volinv.predict ({command}); do not edit -->",
        f"# Prediction check of {design.block['name']}",
        "",
        *design.bench.intro(design, table_path, limit),
        "",
        *design.bench.conditions(ordered, found),
        "",
        "## Devices meant to be in saturation",
        "",
        "Each cell with two values gives the prediction first and ngspice second.",
        "",
        "| corner | T (C) | device | state | ID (uA) | IF | error (%) | gm/ID (1/V) | error (%) | gm (uS) "
        "| error (%) | VDS / VDSsat (V) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in ordered:
        for check in result.devices:
            cells = []
            errors = check.errors
            for quantity, (unit, scale, style) in QUANTITIES.items():
                predicted, simulated = check.values[quantity]
                cells += [f"{predicted * scale:{style}} / {simulated * scale:{style}}", f"{errors[quantity]:+.1f}"]
            verdict = "miss" if device_reasons(check, limit) else "pass"
            lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {check.name} | "
                         f"{check.state} | {check.id_pred * 1e6:.3f} / {check.id_op * 1e6:.3f} | {' | '.join(cells)} | "
                         f"{check.vds:.3f} / {check.vdsat:.3f} | {verdict} |")
    outside = design.bench.outside(ordered, limit)
    if outside:
        lines += ["", *outside]

    lines += ["", "## Misses", ""]
    if found:
        lines += ["| device | corner | T (C) | reason |", "|---|---|---|---|"]
        lines += [f"| {miss.device} | {miss.condition.corner} | {miss.condition.temp_c:g} | {miss.reason} |"
                  for miss in found]
        lines += ["", "The project carries every miss as a pending row:", "", "```",
                  *[miss.pending for miss in found], "```"]
    else:
        lines.append("There are no misses, so the check adds no pending row.")
    return "\n".join(lines) + "\n"


# keep a case log
def save_case(folder, destination, command, condition):
    log = (Path(folder) / "run.log").read_text()
    header = f"# Generated by volinv.predict ({command}): the ngspice log of {condition.corner} {condition.temp_c:g} C"
    fit.write_atomic(destination, header + "\n" + log)


def main(argv=None, block=None):
    bench = block.prediction if block is not None and block.prediction is not None else Bench()
    record_default = block.record if block is not None else None
    netlist_default = f"netlist/{block.cell}.spice" if block is not None else None
    parser = argparse.ArgumentParser(prog="volinv predict", description=__doc__)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--record", type=Path, default=record_default, required=record_default is None)
    parser.add_argument("--netlist", type=Path, default=netlist_default, required=netlist_default is None)
    bench.add_arguments(parser)
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=BUILD if bench.block_key is None else BUILD / bench.block_key)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS_C))
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    parser.add_argument("--save-case", type=Path, help="keep the ngspice log of a single run as a test case")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    command = spice.command_line("predict", argv, block.key if block is not None and block.package else None)
    conditions = list(dict.fromkeys(Condition(corner.lower(), float(temp))
                                    for corner in args.corners for temp in args.temps))
    try:
        if args.save_case and len(conditions) != 1:
            raise PredictError(f"--save-case needs exactly one run, not {len(conditions)}")
        fit.check_corners(list(dict.fromkeys(condition.corner for condition in conditions)))
        bench = bench.configure(args)
        design = load_design(args.record, args.netlist, bench)
        table = fit.load_table(args.table)
        check_rows(table, design, conditions)
        print(f"predict: {len(conditions)} runs on {args.workers} workers in {args.build}", flush=True)
        start = time.monotonic()
        results = run_all(conditions, design, table, args.build, args.workers)
        text = report_text(results, design, command, args.table)
        if args.save_case:
            save_case(args.build / conditions[0].name, args.save_case, command, conditions[0])
        fit.write_atomic(args.report, text)
    except (PredictError, fit.FitError, fit.TableError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    count = len(misses(results, design.bench))
    print(f"predict: wrote {args.report} with {count} misses in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
