"""Prediction check of volinv_betaref"""

import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from volinv import ekv, fit, records, size, spice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"
RECORD = ROOT / "designs" / "betaref.toml"
NETLIST = ROOT / "netlist" / "volinv_betaref.spice"
TRIM_SEARCH = ROOT / "benches" / "trim_search.inc"
REPORT = ROOT / "doc" / "prediction_report.md"
BUILD = ROOT / "build" / "predict"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40.0, 27.0, 125.0)
TRIM_TEMP_C = 27.0
LIMIT_PCT = 15.0
STARTUP_LIMIT_PCT = 1.0
OFF_IF = 1e-3
RUN_TEMP_TOLERANCE_C = 0.01

# drain current of each device meant to be in saturation, in units of Ibias
SATURATED = {"M1": "k", "M2": 1.0, "M3": "k", "M4": 1.0, "MO": 1.0, "S1": "s"}
STARTUP = "S3"
PARAMETERS = ("ids", "gm", "vds", "vgs", "vsb")
BLOCK_PROBES = ("trim_code", "run_temp", "iout", "istart")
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
        match = re.fullmatch(r"TRIM(\d+)", self.gate.upper())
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
    trim_search: Path
    devices: dict

    @property
    def block(self):
        return self.record["block"]

    @property
    def bits(self):
        return sum(1 for port in self.block["ports"] if port.upper().startswith("TRIM"))

    @property
    def switches(self):
        return [device for device in self.devices.values() if device.trim_bit is not None]

    def current_ratio(self, name):
        factor = SATURATED[name]
        return float(self.block[factor]) if isinstance(factor, str) else factor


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
    iout: float
    istart: float
    ibias_pred: float
    s3_vgs: float
    devices: list = field(default_factory=list)
    switches: list = field(default_factory=list)

    @property
    def share_pct(self):
        return 100.0 * self.istart / self.iout if self.iout > 0 else math.inf


@dataclass(frozen=True)
class Miss:
    device: str
    condition: Condition
    reason: str

    @property
    def pending(self):
        name = f"volinv:predict:{self.device}_{self.condition.name}"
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
def load_design(record_path=RECORD, netlist=NETLIST, trim_search=TRIM_SEARCH):
    for path, what in ((netlist, "netlist"), (trim_search, "trim search")):
        if not Path(path).is_file():
            raise PredictError(f"no {what} at {path}")
    try:
        record = records.load(record_path)
    except records.RecordError as error:
        raise PredictError(str(error)) from error
    if "bench" not in record:
        raise PredictError(f"{record_path}: no [bench] table")
    for name in ("k", "s"):
        if name not in record["block"]:
            raise PredictError(f"{record_path} [block]: missing field {name}")

    devices = {entry["name"]: Device(entry["name"], entry["model"], float(entry["w_um"]), float(entry["l_um"]),
                                     int(entry["units"]), entry["g"]) for entry in record["mos"]}
    design = Design(record, Path(record_path), Path(netlist), Path(trim_search), devices)
    missing = [name for name in (*SATURATED, STARTUP) if name not in devices]
    if missing:
        raise PredictError(f"{record_path} has no {', '.join(missing)}")
    unknown = [name for name, device in devices.items()
               if name not in SATURATED and name != STARTUP and device.trim_bit is None]
    if unknown:
        raise PredictError(f"{record_path}: no prediction rule for {', '.join(unknown)}")
    stray = [device.name for device in design.switches if device.trim_bit >= design.bits]
    if stray:
        raise PredictError(f"{record_path}: {', '.join(stray)} on a TRIM pin the block does not have")

    # the bias model solves Rs*I = UT*(v(k*IF) - v(IF)), which needs M1 and M2 of one Ispec
    m1, m2 = devices["M1"], devices["M2"]
    if (m1.model, m1.l_um) != (m2.model, m2.l_um) or not math.isclose(m1.w_over_l, m2.w_over_l, rel_tol=1e-9):
        raise PredictError(f"{record_path}: M1 and M2 differ in model or size")
    return design


def lookup(table, device, corner, temp_c):
    try:
        return table.lookup(device.model, corner, temp_c, device.l_um)
    except fit.MissingRowError as error:
        raise PredictError(str(error)) from error


def check_rows(table, design, conditions):
    """Look up every row the check needs before any run starts."""
    for condition in conditions:
        lookup(table, design.devices["M2"], condition.corner, TRIM_TEMP_C)
        for device in design.devices.values():
            if device.name != STARTUP:
                lookup(table, device, condition.corner, condition.temp_c)


# predict the bias current
def predicted_bias(table, design, condition):
    """Ibias at the run's temperature, with Rs trimmed to the model's own value at 27 C."""
    m2 = design.devices["M2"]
    ibias, k = design.block["ibias_a"], design.block["k"]
    ispec_trim = lookup(table, m2, condition.corner, TRIM_TEMP_C).ispec_sq_a * m2.w_over_l
    rs_trim = ekv.rs_ekv(ibias, k, ibias / ispec_trim, ekv.thermal_voltage(TRIM_TEMP_C))
    rs = rs_trim * (1.0 + size.card_tc("rppd", condition.temp_c))
    ispec = lookup(table, m2, condition.corner, condition.temp_c).ispec_sq_a * m2.w_over_l
    try:
        return size.bias_current(rs, ispec, k, ekv.thermal_voltage(condition.temp_c))
    except ValueError as error:
        raise PredictError(f"no bias current solves Rs {rs:.1f} Ohm at {condition.name}: {error}") from error


# render and run the deck
def probe_names(design):
    names = list(BLOCK_PROBES)
    for device in design.devices.values():
        for instance in device.instances:
            names += [name for name, _ in device.probes(instance)]
    return names


def render_deck(design, condition):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    bench = design.record["bench"]
    instances = [(instance, device.probes(instance)) for device in design.devices.values()
                 for instance in device.instances]
    return environment.get_template("predict_op.sp.j2").render(
        cell=design.block["name"],
        record_path=_shown(design.record_path),
        corner=condition.corner,
        temp=f"{condition.temp_c:g}",
        vdd=f"{design.block['vdd_v']:g}",
        netlist=design.netlist.resolve(),
        trim_search=design.trim_search.resolve(),
        bits=design.bits,
        load={"model": bench["load_model"], "w": f"{bench['load_w_um']:g}", "l": f"{bench['load_l_um']:g}",
              "ng": bench["load_ng"]},
        instances=instances,
    )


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
    code = probes["trim_code"]
    if code != int(code) or not 0 <= code < 2**design.bits:
        raise PredictError(f"the trim search gave code {code:g}")
    code = int(code)

    ut = ekv.thermal_voltage(condition.temp_c)
    ibias = predicted_bias(table, design, condition)
    s3 = device_op(probes, design.devices[STARTUP])
    result = Result(condition=condition, code=code, iout=probes["iout"], istart=probes["istart"], ibias_pred=ibias,
                    s3_vgs=s3["vgs"])
    for name in SATURATED:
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
    print(f"predict: {condition.corner} {condition.temp_c:g} C code {result.code}, worst {device.name} {quantity} "
          f"{error:+.1f} %", flush=True)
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


def misses(results, limit=LIMIT_PCT, startup_limit=STARTUP_LIMIT_PCT):
    rows = []
    for result in results:
        for check in result.devices:
            if reasons := device_reasons(check, limit):
                rows.append(Miss(check.name, result.condition, " and ".join(reasons)))
        for check in result.switches:
            if reasons := switch_reasons(check, limit):
                rows.append(Miss(check.name, result.condition, " and ".join(reasons)))
        if not abs(result.share_pct) <= startup_limit:
            rows.append(Miss(STARTUP, result.condition, f"I(S3) is {result.share_pct:.2f} % of Iout, above "
                                                        f"{startup_limit:g} %"))
    return rows


# write the report
def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report_text(results, design, command, table_path=TABLE, limit=LIMIT_PCT, startup_limit=STARTUP_LIMIT_PCT):
    ordered = sorted(results, key=lambda result: (CORNERS.index(result.condition.corner)
                                                  if result.condition.corner in CORNERS else len(CORNERS),
                                                  result.condition.corner, result.condition.temp_c))
    block = design.block
    found = misses(ordered, limit, startup_limit)
    lines = [
        f"<!-- Generated by volinv.predict ({command}); do not edit -->",
        f"# Prediction check of {block['name']}",
        "",
        f"Every device of {block['name']} is compared with the ngspice operating point of its schematic netlist "
        f"at each MOS corner and temperature below, with typical resistors and VDD at {block['vdd_v']:g} V. "
        f"The EKV parameters are those of {_shown(table_path)}, and the design those of "
        f"{_shown(design.record_path)}. Each run first picks the trim code that brings Iout closest to "
        f"{block['ibias_a'] * 1e6:g} uA at 27 C and 3.3 V, as the part is trimmed, and keeps that code at the "
        "run's own temperature. You regenerate this report with the command in the first line.",
        "",
        "The prediction takes the trim to set Ibias at 27 C at every corner, so the trimmed Rs is the model's own "
        "Rs for Ibias at that corner, Rs*Ibias = UT*(v(k*IF) - v(IF)) with v = 2*q + ln(q) and the fitted Ispec "
        "of M2 at 27 C. At another temperature Rs follows the rppd temperature coefficients, and Ibias(T) solves "
        "the same relation with the fitted Ispec of M2 and UT at that temperature. M1 and M3 then carry "
        f"k*Ibias (k = {block['k']:g}), M2, M4 and MO carry Ibias, and S1 carries s*Ibias (s = {block['s']:g}).",
        "",
        "IF is the drain current over the device's Ispec, which is the fitted Ispec at W/L 1 for the device's "
        "corner, temperature and L times its W/L, W being the width of all its units. The predicted gm/ID is "
        "1/(n*UT*(q + 1)) with q = (sqrt(1 + 4*IF) - 1)/2, and the predicted gm is gm/ID times the predicted "
        "current. In ngspice, ID and gm are summed over the units of each device. An error is "
        "100*(prediction/ngspice - 1), and a device's worst error is the one of largest magnitude among IF, "
        f"gm/ID and gm. Every error beyond {limit:g} % is a miss.",
        "",
        "A device is in saturation when its VDS exceeds VDSsat = UT*(2*sqrt(IF + 1/4) + 3), IF being its "
        f"ngspice current over Ispec. It is off when that IF is below {OFF_IF:g} or, for a trim switch, when its "
        "VGS is below the fitted VT0. M1 to M4, MO and S1 must all be in saturation. A trim switch whose gate is "
        "high is held to its channel resistance at VDS = 0, Ron = UT/(Ispec*q_s), where q_s solves "
        "2*q_s + ln(q_s) = (VP - VS)/UT with VP = (VG - VT0)/n and VG and VS taken to the bulk from the operating "
        f"point. Its ngspice Ron is VDS/ID, and the same {limit:g} % limit applies. The start-up device S3 is "
        f"held to its leakage bound, I(S3) at most {startup_limit:g} % of Iout.",
        "",
        "## Conditions",
        "",
        "| corner | T (C) | code | Iout, ngspice (uA) | Ibias, predicted (uA) | VGS of S3 (V) | I(S3)/Iout (%) "
        "| worst device | worst error (%) | misses |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in ordered:
        worst = worst_device(result.devices)
        quantity, error = worst.worst
        count = sum(1 for miss in found if miss.condition == result.condition)
        lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {result.code} | "
                     f"{result.iout * 1e6:.3f} | {result.ibias_pred * 1e6:.3f} | {result.s3_vgs:.3f} | "
                     f"{result.share_pct:.1e} | {worst.name} {quantity} | {error:+.1f} | {count} |")

    lines += [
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

    lines += [
        "",
        "## Devices outside the IF check",
        "",
        f"The start-up device {STARTUP} is off once the block has started, so it has no IF to predict. It is held "
        "to its leakage bound, whose share of Iout is given in the conditions table.",
        "",
        "The trim switches are either off, because their gate is low at the chosen code, or in triode with their "
        "gate high. The IF check applies to neither, so an off switch is not checked and an on switch is held to "
        "its Ron.",
        "",
        "| corner | T (C) | switch | gate | state | check | VGS (V) | VDS (mV) | Ron (Ohm) | error (%) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m volinv.predict", description=__doc__)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--trim-search", type=Path, default=TRIM_SEARCH)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS_C))
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    parser.add_argument("--save-case", type=Path, help="keep the ngspice log of a single run as a test case")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    command = spice.command_line("volinv.predict", argv)
    conditions = list(dict.fromkeys(Condition(corner.lower(), float(temp))
                                    for corner in args.corners for temp in args.temps))
    try:
        if args.save_case and len(conditions) != 1:
            raise PredictError(f"--save-case needs exactly one run, not {len(conditions)}")
        fit.check_corners(list(dict.fromkeys(condition.corner for condition in conditions)))
        design = load_design(args.record, args.netlist, args.trim_search)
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
    count = len(misses(results))
    print(f"predict: wrote {args.report} with {count} misses in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
