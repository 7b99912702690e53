"""Sizing of volinv_ota5t"""

import argparse
import math
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from scipy.optimize import brentq

from volinv import ekv, fit, predict, records, spice, write

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
CELL = "volinv_ota5t"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
TEMPLATES = Path(__file__).resolve().parent / "templates"
GENERATOR = "volinv.ota5t.size"
SIZING_TEMP_C = 27.0
SIZING_CORNER = "tt_typ"

# what the specification leaves to the design, in the record's [input] table
INPUT_FIELDS = {
    "cl_f": "load capacitance (F)",
    "slew_v_per_us": "slew rate (V/us)",
    "if5": "inversion factor of the tail M5 and diode M6",
    "if4": "inversion factor of the mirror M3 and M4",
    "l5_um": "length of M5 and M6 (um)",
    "vcm_v": "input common mode of the benches (V)",
    "gbw_margin_pct": "margin kept above the GBW limit (%)",
    "gain_margin_db": "margin kept above the gain limit (dB)",
    "pm_margin_deg": "margin kept above the phase-margin limit (deg)",
}

# rows of the specification that the sizer meets, by figure
ROWS = {"gbw": "ac.gbw_mhz", "dc_gain": "ac.gain_db", "phase_margin": "ac.pm_deg"}

# range the sizer may search
L_RANGE_UM = (0.5, 8.0)
PAIR_IF_RANGE = (0.1, 100.0)
MAX_PASSES = 12
L_SETTLED = 0.005
GRID_UM = 0.005
FINGER_MAX_UM = 20.0
CMIR_SUPPLIES_V = (3.0, 3.6)


class SizingError(RuntimeError):
    """A specification that no size in the sizer's range meets, or an input it cannot read."""


class RangeError(SizingError):
    """A target that needs a size outside the sizer's range, with the row that asks for it."""

    def __init__(self, row, text):
        super().__init__(text)
        self.row = row


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    res: str
    temp_c: float

    @property
    def name(self):
        return f"{self.corner}_{f'{self.temp_c:g}'.replace('-', 'm')}C"

    @property
    def shown(self):
        return f"{self.corner} {self.temp_c:g} C"


@dataclass(frozen=True)
class Targets:
    gbw_hz: float
    gain_db: float
    pm_deg: float
    corners: tuple
    temps_c: tuple

    @property
    def conditions(self):
        return [Condition(name, process, res, temp) for temp in self.temps_c for name, process, res in self.corners]


@dataclass
class Sizes:
    """Each step of the sizing at tt 27 C, in the order of the worked example."""
    i0_a: float
    tail_units: int
    wl6: float
    w6_um: float
    gm2_s: float
    gm_id2: float
    if12: float
    wl12: float
    rout_ohm: float
    l12_um: float
    w12_um: float
    wl4: float
    w4_um: float
    gm4_s: float
    ua_n: float
    ua_p: float


# read the specification and the record's input
def read_limits(path):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits {path}: {error}") from error
    rows = {row.get("name"): row for row in limits.get("spec", []) if isinstance(row, dict)}
    found = {}
    temps = set()
    for name, figure in ROWS.items():
        row = rows.get(name)
        if row is None or row.get("figure") != figure or not isinstance(row.get("min"), (int, float)):
            raise SizingError(f"{path}: no row {name} with figure {figure} and a min")
        found[name] = float(row["min"])
        temps.update(float(temp) for temp in row.get("at", {}).get("temp", []))
    corners = []
    for corner in limits.get("corner", []):
        if not all(isinstance(corner.get(key), str) for key in ("name", "process", "res")):
            raise SizingError(f"{path}: a [[corner]] lacks its name, process or res")
        corners.append((corner["name"], corner["process"], corner["res"]))
    if not corners or not temps:
        raise SizingError(f"{path}: no corners or no temperatures for the rows {', '.join(ROWS)}")
    return Targets(gbw_hz=found["gbw"] * 1e6, gain_db=found["dc_gain"], pm_deg=found["phase_margin"],
                   corners=tuple(corners), temps_c=tuple(sorted(temps)))


def read_input(record_path):
    path = Path(record_path)
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the design record {path}: {error}") from error
    given = record.get("input")
    if not isinstance(given, dict):
        raise SizingError(f"{path}: no [input] table")
    found = {}
    for name, meaning in INPUT_FIELDS.items():
        value = given.get(name)
        if value is None:
            raise SizingError(f"{path} [input]: missing field {name} ({meaning})")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path} [input]: field {name} must be a positive number, not {value!r}")
        found[name] = float(value)
    return found


# the example's steps
def steps(given, lookup, ibias, gm2, gain_db, l12_um, ua_scale=(1.0, 1.0), ut=None):
    """Sizes at tt 27 C for a gm target, in the order of I/gm Design Methodology (sizing of the OTA).

    lookup(model, l_um) gives the fitted n, kp and Ua. ua_scale divides the table's Ua of (nMOS, pMOS) down to
    their values at the OTA's own drain voltages. l12_um is where n of the pair is read, the L of the pass before.
    """
    ut = ekv.thermal_voltage(SIZING_TEMP_C) if ut is None else ut

    # bias from the slew rate, in whole units of the diode
    i0 = given["slew_v_per_us"] * 1e6 * given["cl_f"]
    units = max(1, math.ceil(i0 / ibias - 1e-9))
    i0 = units * ibias
    tail = lookup(PMOS, given["l5_um"])
    wl6 = ekv.aspect_ratio(ibias, given["if5"], tail.n, tail.kp_a_per_v2, ut)

    # pair from the gm target
    id2 = i0 / 2.0
    pair = lookup(PMOS, l12_um)
    gm_id = gm2 / id2
    highest = ekv.gm_over_id(PAIR_IF_RANGE[0], pair.n, ut)
    if gm_id > highest:
        raise RangeError("gbw", f"the pair needs gm/ID {gm_id:.1f} /V, above the {highest:.1f} /V of IF "
                          f"{PAIR_IF_RANGE[0]:g}")
    if12 = ekv.inversion_factor(gm_id, pair.n, ut)
    if if12 > PAIR_IF_RANGE[1]:
        raise RangeError("gbw", f"the pair's IF {if12:.1f} lies above {PAIR_IF_RANGE[1]:g}")
    wl12 = ekv.aspect_ratio(id2, if12, pair.n, pair.kp_a_per_v2, ut)

    # length from the gain, with Ua at the OTA's own drain voltages
    a0 = 10.0 ** (gain_db / 20.0)
    rout = a0 / gm2

    def excess(length):
        ua_n = lookup(NMOS, length).ua_v_per_um / ua_scale[0]
        ua_p = lookup(PMOS, length).ua_v_per_um / ua_scale[1]
        return rout * id2 * (1.0 / ua_n + 1.0 / ua_p) - length

    low, high = L_RANGE_UM
    if excess(high) > 0:
        raise RangeError("dc_gain", f"an output resistance of {rout / 1e6:.2f} MOhm needs L above {high:g} um")
    l12 = low if excess(low) <= 0 else brentq(excess, low, high, xtol=1e-6)
    l12 = round(math.ceil(l12 / GRID_UM - 1e-6) * GRID_UM, 6)

    # mirror at its IF
    mirror = lookup(NMOS, l12)
    wl4 = ekv.aspect_ratio(id2, given["if4"], mirror.n, mirror.kp_a_per_v2, ut)
    gm4 = ekv.transconductance(id2, given["if4"], mirror.n, ut)
    return Sizes(i0_a=i0, tail_units=units, wl6=wl6, w6_um=wl6 * given["l5_um"], gm2_s=gm2, gm_id2=gm_id,
                 if12=if12, wl12=wl12, rout_ohm=rout, l12_um=l12, w12_um=wl12 * l12, wl4=wl4, w4_um=wl4 * l12,
                 gm4_s=gm4, ua_n=mirror.ua_v_per_um / ua_scale[0], ua_p=lookup(PMOS, l12).ua_v_per_um / ua_scale[1])


def drawn(width_um):
    return round(max(GRID_UM, round(width_um / GRID_UM) * GRID_UM), 6)


def devices(sizes, given):
    def mos(name, model, w_um, l_um, units, d, g, s, b):
        w_um = drawn(w_um)
        return {"name": name, "model": model, "w_um": w_um, "l_um": round(l_um, 6),
                "ng": max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9)), "units": units, "d": d, "g": g, "s": s, "b": b}

    return [
        mos("M6", PMOS, sizes.w6_um, given["l5_um"], 1, "IBIAS", "IBIAS", "VDD", "VDD"),
        mos("M5", PMOS, sizes.w6_um, given["l5_um"], sizes.tail_units, "TAIL", "IBIAS", "VDD", "VDD"),
        mos("M1", PMOS, sizes.w12_um, sizes.l12_um, 1, "N1", "INP", "TAIL", "TAIL"),
        mos("M2", PMOS, sizes.w12_um, sizes.l12_um, 1, "OUT", "INN", "TAIL", "TAIL"),
        mos("M3", NMOS, sizes.w4_um, sizes.l12_um, 1, "N1", "N1", "VSS", "VSS"),
        mos("M4", NMOS, sizes.w4_um, sizes.l12_um, 1, "OUT", "N1", "VSS", "VSS"),
    ]


# operating points of the sized OTA
PROBES = ("ids", "gm", "gds", "cgg", "cgd", "cdd", "cdg", "cjd", "cgsol", "cgdol", "vds", "vgs")


def instance_names(entry):
    """The netlist's instances of one device, named as the prediction check names them."""
    return predict.Device(entry["name"], entry["model"], entry["w_um"], entry["l_um"], entry["units"],
                          entry["g"]).instances


def instances(mos):
    return [(name, [(f"{name}_{probe}", f"@n.xdut.{name}.n{entry['model']}[{probe}]") for probe in PROBES])
            for entry in mos for name in instance_names(entry)]


def subcircuit(mos):
    """The OTA as a plain .subckt, with the instance lines the schematic netlist will hold."""
    record = {"block": {"name": CELL, "ports": PORTS}, "mos": mos, "res": []}
    lines = [f"* {CELL} as sized by {GENERATOR}, for its operating points only", f".subckt {CELL} {' '.join(PORTS)}"]
    for name, (nodes, model, parameters) in write.expected_instances(record).items():
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {settings}")
    return "\n".join([*lines, ".ends"]) + "\n"


@dataclass
class Reference:
    netlist: Path
    trim_search: Path
    bits: int
    cell: str = "volinv_betaref"


def deck(condition, netlist, reference, mos, vcm, vdd, record_path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("op.sp.j2").render(
        cell=CELL, process=condition.process, res=condition.res, temp=f"{condition.temp_c:g}", generator=GENERATOR,
        record_path=record_path, vdd=f"{vdd:g}", reference_netlist=Path(reference.netlist).resolve(),
        netlist=Path(netlist).resolve(), bits=reference.bits, reference_cell=reference.cell, vcm=f"{vcm:g}",
        trim_search=Path(reference.trim_search).resolve(), instances=instances(mos))


def read_op(log, mos, condition):
    values = spice.figures(log)
    needed = ["run_temp", "iref", "vout_dc"] + [name for _, probes in instances(mos) for name, _ in probes]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SizingError(f"{condition.shown}: the op printed no {', '.join(missing[:3])}")
    if abs(values["run_temp"] - condition.temp_c) > 0.01:
        raise SizingError(f"{condition.shown}: the op ran at {values['run_temp']:g} C")
    found = {"iref": values["iref"], "vout": values["vout_dc"]}
    for entry in mos:
        first = instance_names(entry)[0]
        found[entry["name"]] = {probe: values[f"{first}_{probe}"] for probe in PROBES}
    return found


def run_ops(conditions, mos, reference, given, vdd, build, workers, record_path="designs/ota5t.toml"):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / f"{CELL}.spice"
    netlist.write_text(subcircuit(mos))

    def one(condition):
        folder = build / condition.name
        if folder.exists():
            shutil.rmtree(folder)
        try:
            log = spice.run(deck(condition, netlist, reference, mos, given["vcm_v"], vdd, record_path), folder)
        except spice.SimulationError as error:
            raise SizingError(f"{condition.shown}: {error}") from error
        return read_op(log, mos, condition)

    return spice.run_parallel(one, conditions, workers)


# figures at one condition
@dataclass
class Figures:
    condition: Condition
    iref_a: float
    gm2_s: float
    gm4_s: float
    gds2_s: float
    gds4_s: float
    c_out_f: float
    c_n1_f: float
    c_forward_f: float = 0.0
    if12: float = 0.0
    vsg1_v: float = 0.0
    vgs3_v: float = 0.0
    vsdsat1_v: float = 0.0
    vsdsat5_v: float = 0.0
    vdsat4_v: float = 0.0

    @property
    def gain_db(self):
        return 20.0 * math.log10(self.gm2_s / (self.gds2_s + self.gds4_s))

    @property
    def gbw_hz(self):
        return self.gm2_s / (2.0 * math.pi * self.c_out_f)

    @property
    def fdom_hz(self):
        return (self.gds2_s + self.gds4_s) / (2.0 * math.pi * self.c_out_f)

    @property
    def mirror_pole_hz(self):
        return self.gm4_s / (2.0 * math.pi * self.c_n1_f)

    @property
    def pair_zero_hz(self):
        return self.gm2_s / (2.0 * math.pi * self.c_forward_f) if self.c_forward_f > 0 else math.inf

    @property
    def fp2_hz(self):
        return lag_45(self.mirror_pole_hz, self.pair_zero_hz)

    @property
    def pm_deg(self):
        return phase_margin(self.gbw_hz, self.fdom_hz, self.mirror_pole_hz, self.pair_zero_hz)

    def row(self, name):
        return {"gbw": self.gbw_hz / 1e6, "dc_gain": self.gain_db, "phase_margin": self.pm_deg}[name]


def phase_margin(gbw_hz, fdom_hz, pole_hz, zero_hz=math.inf):
    """180 degrees less the dominant pole, the mirror pole and the pair's right-half-plane zero, plus the
    mirror's zero at twice its pole."""
    lag = (math.atan(gbw_hz / fdom_hz) + math.atan(gbw_hz / pole_hz) - math.atan(gbw_hz / (2.0 * pole_hz))
           + math.atan(gbw_hz / zero_hz))
    return 180.0 - math.degrees(lag)


def lag_45(pole_hz, zero_hz=math.inf):
    """The frequency at which a pole and a right-half-plane zero together lag 45 degrees."""
    # atan(f/p) + atan(f/z) = 45 deg is the root of f^2/(p z) + f (1/p + 1/z) - 1 = 0
    if math.isinf(zero_hz):
        return pole_hz
    sum_inverse, product = 1.0 / pole_hz + 1.0 / zero_hz, pole_hz * zero_hz
    return (math.sqrt(sum_inverse ** 2 + 4.0 / product) - sum_inverse) * product / 2.0


def output_capacitance(op, cl_f):
    # count M4's gate-drain overlap as to ground, since it is a few fF beside CL
    return cl_f + sum(op[name][part] for name in ("M2", "M4") for part in ("cdd", "cjd", "cgdol"))


def mirror_capacitance(op):
    """Capacitance at N1: M3 with its gate and drain joined, M4's gate and M1's drain."""
    diode, mirror, pair = op["M3"], op["M4"], op["M1"]

    # intrinsic parts follow the simulator's sign, C_ij = -dQi/dVj off the diagonal
    diode_node = diode["cgg"] - diode["cgd"] + diode["cdd"] - diode["cdg"] + diode["cgsol"] + diode["cjd"]
    mirror_gate = mirror["cgg"] + mirror["cgsol"] + mirror["cgdol"]
    pair_drain = pair["cdd"] + pair["cjd"] + pair["cgdol"]
    return diode_node + mirror_gate + pair_drain


def forward_capacitance(op):
    """Capacitance from INP into N1 through M1, whose drain charge follows its gate (cdg) and its overlap."""
    return op["M1"]["cdg"] + op["M1"]["cgdol"]


def evaluate(condition, op, mos, table, given):
    """Gain, GBW and poles at one condition: gm from the fitted table at the reference's current, gds and
    capacitances from the operating point."""
    ut = ekv.thermal_voltage(condition.temp_c)
    sizes = {entry["name"]: entry for entry in mos}
    units = sizes["M5"]["units"] // sizes["M6"]["units"]
    id2 = units * op["iref"] / 2.0
    if not id2 > 0:
        raise SizingError(f"{condition.shown}: the reference gives {op['iref'] * 1e6:.3f} uA")

    def fitted(name, current):
        entry = sizes[name]
        params = table.lookup(entry["model"], condition.process, condition.temp_c, entry["l_um"])
        inversion = current / (params.ispec_sq_a * entry["w_um"] * entry["units"] / entry["l_um"])
        return params, inversion

    pair, if12 = fitted("M2", id2)
    mirror, if4 = fitted("M4", id2)
    _, if5 = fitted("M5", 2.0 * id2)
    return Figures(
        condition=condition, iref_a=op["iref"],
        gm2_s=ekv.transconductance(id2, if12, pair.n, ut), gm4_s=ekv.transconductance(id2, if4, mirror.n, ut),
        gds2_s=op["M2"]["gds"], gds4_s=op["M4"]["gds"],
        c_out_f=output_capacitance(op, given["cl_f"]), c_n1_f=mirror_capacitance(op),
        c_forward_f=forward_capacitance(op), if12=if12,
        vsg1_v=ekv.gate_voltage(id2, id2 / if12, pair.n, pair.vt0_v, ut),
        vgs3_v=ekv.gate_voltage(id2, id2 / if4, mirror.n, mirror.vt0_v, ut),
        vsdsat1_v=ut * (2.0 * math.sqrt(if12 + 0.25) + 3.0), vsdsat5_v=ut * (2.0 * math.sqrt(if5 + 0.25) + 3.0),
        vdsat4_v=ut * (2.0 * math.sqrt(if4 + 0.25) + 3.0))


# the worst case of each row
def worst(figures, row):
    """The figure of least value of a row, all of whose rows have a lower limit."""
    if not figures:
        raise SizingError(f"no condition to judge {row} at")
    return min(figures, key=lambda item: item.row(row))


def needs(targets, given):
    return {"gbw": targets.gbw_hz / 1e6 * (1.0 + given["gbw_margin_pct"] / 100.0),
            "dc_gain": targets.gain_db + given["gain_margin_db"],
            "phase_margin": targets.pm_deg + given["pm_margin_deg"]}


def limit_of(targets, row):
    return {"gbw": targets.gbw_hz / 1e6, "dc_gain": targets.gain_db, "phase_margin": targets.pm_deg}[row]


def cmir(figures, vdd):
    """(highest and lowest input common mode of one condition) at a supply, with OUT at the input as in the
    benches, so that M4 must stay in saturation too."""
    bottom = max(figures.vgs3_v + figures.vsdsat1_v - figures.vsg1_v, figures.vdsat4_v)
    return vdd - figures.vsdsat5_v - figures.vsg1_v, bottom


# the passes
@dataclass
class Pass:
    number: int
    gm2_s: float
    gain_db: float
    sizes: Sizes
    ua_scale: tuple
    figures: list = field(default_factory=list)


def ua_scale_of(op, mos, table, condition):
    """Table gds over operating-point gds of M4 and M2, each at the OTA's own drain voltage."""
    scales = []
    for name in ("M4", "M2"):
        entry = next(item for item in mos if item["name"] == name)
        params = table.lookup(entry["model"], condition.process, condition.temp_c, entry["l_um"])
        gds_table = op[name]["ids"] / (params.ua_v_per_um * entry["l_um"])
        scales.append(op[name]["gds"] / gds_table)
    return tuple(scales)


def size(table, given, targets, reference, ibias, vdd=3.3, build="build/size/ota5t", workers=2, log=print):
    """Raise the gm and gain targets until the worst condition meets every row with its margin."""
    need = needs(targets, given)
    conditions = targets.conditions
    typical = next((condition for condition in conditions
                    if condition.corner == SIZING_CORNER and condition.temp_c == SIZING_TEMP_C), None)
    if typical is None:
        raise SizingError(f"the limits hold no {SIZING_CORNER} at {SIZING_TEMP_C:g} C")

    def lookup(model, l_um):
        return table.lookup(model, "tt", SIZING_TEMP_C, l_um)

    gm2 = 2.0 * math.pi * targets.gbw_hz * given["cl_f"]
    gain_db = need["dc_gain"]
    scale = (1.0, 1.0)
    l12 = 1.0
    passes = []
    causes = {}
    for number in range(1, MAX_PASSES + 1):
        try:
            sizes = steps(given, lookup, ibias, gm2, gain_db, l12, scale)
        except RangeError as error:
            condition = causes.get(error.row, typical)
            raise SizingError(f"{error.row}: no size with L {L_RANGE_UM[0]:g} to {L_RANGE_UM[1]:g} um, the pair's "
                              f"IF {PAIR_IF_RANGE[0]:g} to {PAIR_IF_RANGE[1]:g} and I0 from the slew rate meets "
                              f"{need[error.row]:.4g} at {condition.shown} (pass {number}): {error}") from None
        mos = devices(sizes, given)
        ops = run_ops(conditions, mos, reference, given, vdd, Path(build) / f"pass{number}", workers)
        figures = [evaluate(condition, op, mos, table, given) for condition, op in zip(conditions, ops)]
        record = Pass(number, gm2, gain_db, sizes, scale, figures)
        passes.append(record)
        worst_of = {row: worst(figures, row) for row in ROWS}
        log(f"size: pass {number}: L {sizes.l12_um:g} um, gm2 {gm2 * 1e6:.1f} uS, IF1,2 {sizes.if12:.2f}; worst "
            + ", ".join(f"{row} {worst_of[row].row(row):.3g} at {worst_of[row].condition.shown}" for row in ROWS))

        # stop once every row keeps its margin on a settled length
        new_scale = ua_scale_of(ops[conditions.index(typical)], mos, table, typical)
        scale_settled = all(abs(new - old) <= L_SETTLED * old for new, old in zip(new_scale, scale))
        settled = scale_settled and abs(sizes.l12_um - l12) <= L_SETTLED * l12
        short, gm2, gain_db = next_targets(worst_of, need, gm2, gain_db, scale_settled)
        if not short and settled:
            return record, passes, ops
        causes.update({row: worst_of[row].condition for row in short})
        l12, scale = sizes.l12_um, new_scale
    raise SizingError(f"{', '.join(short) or 'the length'} not settled after {MAX_PASSES} passes")


def next_targets(worst_of, need, gm2, gain_db, scale_settled):
    """(rows short of their margin, gm target, gain target) for the next pass."""
    short = [row for row in ROWS if worst_of[row].row(row) < need[row]]
    if "phase_margin" in short:
        found = worst_of["phase_margin"]
        raise SizingError(f"phase_margin: {found.pm_deg:.1f} deg at {found.condition.shown} lies below "
                          f"{need['phase_margin']:g} deg, and raising the gm target only lowers it")

    # raise the targets by what the worst condition lacks
    if "gbw" in short:
        gm2 *= need["gbw"] / worst_of["gbw"].row("gbw") * 1.002

    # leave the gain target while Ua is still being corrected, because the correction alone moves the gain
    if "dc_gain" in short and scale_settled:
        gain_db += need["dc_gain"] - worst_of["dc_gain"].gain_db + 0.02
    return short, gm2, gain_db


# record and report
def sizing_table(final, typical, targets, given):
    sizes = final.sizes
    need = needs(targets, given)
    found = {row: worst(final.figures, row) for row in ROWS}
    table = {
        "tail_units": sizes.tail_units, "i0_a": sizes.i0_a, "gm2_target_s": sizes.gm2_s, "gm_id2": sizes.gm_id2,
        "if12": sizes.if12, "rout_ohm": sizes.rout_ohm, "gain_target_db": final.gain_db,
        "ua_scale_nmos": final.ua_scale[0], "ua_scale_pmos": final.ua_scale[1], "passes": final.number,
        "gbw_tt27_mhz": typical.gbw_hz / 1e6, "gain_tt27_db": typical.gain_db, "fp2_tt27_mhz": typical.fp2_hz / 1e6,
        "mirror_pole_tt27_mhz": typical.mirror_pole_hz / 1e6, "pair_zero_tt27_mhz": typical.pair_zero_hz / 1e6,
        "pm_tt27_deg": typical.pm_deg, "c_out_tt27_f": typical.c_out_f, "c_n1_tt27_f": typical.c_n1_f,
        "c_forward_tt27_f": typical.c_forward_f,
        "cmir_low_tt27_v": cmir(typical, min(CMIR_SUPPLIES_V))[1],
        "cmir_high_tt27_v": cmir(typical, min(CMIR_SUPPLIES_V))[0],
    }
    for row in ROWS:
        table[f"{row}_need"] = need[row]
        table[f"{row}_worst"] = found[row].row(row)
        table[f"{row}_worst_at"] = found[row].condition.shown
    return table


def record_text(given, sizing, mos, ibias, vdd, sources):
    lines = [f"# Generated by {GENERATOR} from {sources}; do not edit the tables below [input], run make size "
             "BLOCK=ota5t.",
             "# [input] holds what the specification leaves to the design, and the sizer keeps it as it finds it.",
             "", "[block]", f'name = "{CELL}"', f"ports = {records.value_text(PORTS)}", f"ibias_a = {records.value_text(ibias)}",
             f"vdd_v = {records.value_text(vdd)}", "", "[input]"]
    lines += [f"{name} = {records.value_text(given[name])}" for name in INPUT_FIELDS]
    lines += ["", "[sizing]"]
    lines += [f"{name} = {records.value_text(value)}" for name, value in sizing.items()]
    for entry in mos:
        lines += ["", "[[mos]]"] + [f"{name} = {records.value_text(value)}" for name, value in entry.items()]
    return "\n".join(lines) + "\n"


def step_rows(final, typical, given, targets):
    sizes = final.sizes
    first = 2.0 * math.pi * targets.gbw_hz * given["cl_f"]
    return [
        ("I0", "Sr * CL", f"{sizes.i0_a * 1e6:.1f} uA", f"{sizes.tail_units} units of M6 at the reference's "
         f"{sizes.i0_a / sizes.tail_units * 1e6:g} uA"),
        ("W5/L5", "ID5/(2 n kp IF5 UT^2)", f"{sizes.wl6 * sizes.tail_units:.2f}",
         f"M6 {sizes.wl6:.2f} at IF {given['if5']:g}, L5 = L6 = {given['l5_um']:g} um"),
        ("gm2", "2 pi fGBW CL", f"{sizes.gm2_s * 1e6:.1f} uS",
         f"raised from {first * 1e6:.1f} uS until the worst corner keeps the GBW margin"),
        ("gm2/ID2", "gm2/ID2", f"{sizes.gm_id2:.2f} /V", ""),
        ("IF1,2", "(1/(n UT gm/ID) - 1/2)^2 - 1/4", f"{sizes.if12:.2f}",
         "moderate inversion" if 0.1 < sizes.if12 < 10 else ("strong inversion" if sizes.if12 >= 10 else
                                                              "weak inversion")),
        ("W1,2/L1,2", "ID2/(2 n kp IF UT^2)", f"{sizes.wl12:.2f}", ""),
        ("Rout", "A0/gm2", f"{sizes.rout_ohm / 1e6:.3f} MOhm", f"A0 {final.gain_db:.2f} dB"),
        ("L1,2 = L4", "Rout ID (1/Ua,n + 1/Ua,p)", f"{sizes.l12_um:g} um",
         f"Ua,n {sizes.ua_n:.2f} and Ua,p {sizes.ua_p:.1f} V/um at the OTA's own drain voltages"),
        ("W1,2", "", f"{sizes.w12_um:.2f} um", ""),
        ("W4/L4", "ID4/(2 n kp IF4 UT^2)", f"{sizes.wl4:.3f}", f"IF4 {given['if4']:g}"),
        ("W4", "", f"{sizes.w4_um:.2f} um", ""),
        ("gm4", "ID4 gm/ID at IF4", f"{sizes.gm4_s * 1e6:.1f} uS", ""),
        ("fdom", "1/(2 pi Rout CL)", f"{typical.fdom_hz / 1e3:.1f} kHz",
         f"Rout {1e-6 / (typical.gds2_s + typical.gds4_s):.3f} MOhm and C at OUT {typical.c_out_f * 1e15:.0f} fF "
         "from the op"),
        ("fGBW", "gm2/(2 pi CL)", f"{typical.gbw_hz / 1e6:.2f} MHz", ""),
        ("fnondom", "gm4/(2 pi C at N1)", f"{typical.mirror_pole_hz / 1e6:.1f} MHz",
         f"C at N1 {typical.c_n1_f * 1e15:.1f} fF from the op's cgg, cdd and their cross terms"),
        ("fz", "gm1/(2 pi (cdg1 + cgdol1))", f"{typical.pair_zero_hz / 1e6:.1f} MHz",
         f"right-half-plane zero of the current that INP drives into N1 through M1's "
         f"{typical.c_forward_f * 1e15:.1f} fF"),
        ("fp2", "atan(f/fnondom) + atan(f/fz) = 45 deg", f"{typical.fp2_hz / 1e6:.1f} MHz",
         "where v(N1)/v(INP) lags 45 degrees, as the ac bench measures"),
        ("PM", "180 - atan(fGBW/fdom) - atan(fGBW/fnondom) + atan(fGBW/(2 fnondom)) - atan(fGBW/fz)",
         f"{typical.pm_deg:.1f} deg", "the mirror's zero at twice its pole and the pair's zero added"),
        ("A0", "gm2 Rout", f"{typical.gain_db:.2f} dB", ""),
    ]


def report_text(final, passes, typical, given, targets, mos, sources, command):
    need = needs(targets, given)
    lines = [f"<!-- Generated by {GENERATOR} ({command}); do not edit -->", "", "# Sizing of volinv_ota5t", "",
             "The OTA is sized in the order of the worked example (I/gm Design Methodology, sizing of the OTA) from "
             f"the fitted tt parameters at 27 C ({sources}). The gain, GBW and phase margin are then found at every "
             "corner and temperature of the specification, with the reference's schematic at its 27 C code feeding "
             "IBIAS, and the gm and gain targets are raised until the worst case keeps its margin. At each point gm "
             "comes from the fitted table at the reference's current there, while gds of M2 and M4 and the "
             "capacitances at OUT and N1, with the part of M1's drain charge that follows its gate, come from an ngspice "
             "operating point of the sized OTA as a follower at "
             f"{given['vcm_v']:g} V (build/size/ota5t). That puts M2 at VSD = VSG and M4 at VDS = VCM, where gds is "
             "higher than at the table's 1.65 V.", "",
             f"The search is held to L {L_RANGE_UM[0]:g} to {L_RANGE_UM[1]:g} um, the pair's IF "
             f"{PAIR_IF_RANGE[0]:g} to {PAIR_IF_RANGE[1]:g} and the tail current that the slew rate sets.", "",
             "## Steps at tt 27 C", "",
             "| quantity | formula | value | note |", "|---|---|---|---|"]
    lines += [f"| {name} | {formula} | {value} | {note} |" for name, formula, value, note in
              step_rows(final, typical, given, targets)]
    lines += ["", "## Rows at their worst corner", "",
              "| row | limit | kept above | worst | at |", "|---|---|---|---|---|"]
    units = {"gbw": "MHz", "dc_gain": "dB", "phase_margin": "deg"}
    for row in ROWS:
        found = worst(final.figures, row)
        lines.append(f"| {row} | {limit_of(targets, row):g} {units[row]} | {need[row]:.4g} {units[row]} | "
                     f"{found.row(row):.2f} {units[row]} | {found.condition.shown} |")
    lines += ["", "## Passes", "",
              "| pass | gm2 target (uS) | gain target (dB) | L1,2 (um) | IF1,2 | Ua,n / Ua,p scale | worst GBW (MHz) "
              "| worst gain (dB) | worst PM (deg) |", "|---|---|---|---|---|---|---|---|---|"]
    for item in passes:
        found = {row: worst(item.figures, row) for row in ROWS}
        lines.append(f"| {item.number} | {item.gm2_s * 1e6:.2f} | {item.gain_db:.2f} | {item.sizes.l12_um:g} | "
                     f"{item.sizes.if12:.2f} | {item.ua_scale[0]:.3f} / {item.ua_scale[1]:.3f} | "
                     f"{found['gbw'].row('gbw'):.2f} ({found['gbw'].condition.shown}) | "
                     f"{found['dc_gain'].gain_db:.2f} ({found['dc_gain'].condition.shown}) | "
                     f"{found['phase_margin'].pm_deg:.1f} ({found['phase_margin'].condition.shown}) |")
    lines += ["", "The scale is the operating point's gds over the table's ID/(Ua L) at tt 27 C, for M4 and M2, which "
              "the next pass divides Ua by.", "",
              "## Common-mode input range", "",
              "The range runs from VGS3 + VSDsat1 - VSG1 to VDD - VSDsat5 - VSG1, with VSDsat = "
              "UT (2 sqrt(IF + 1/4) + 3) and the gate voltages from the fitted table at the reference's current. "
              "The pair's n-well sits on TAIL, so VSG1 carries no body effect. The benches hold OUT at the input "
              "common mode, so the bottom is raised to VDSsat4 where that is higher, as the example's VOUTmin.", "",
              "| VDD (V) | lowest top (V) | at | highest bottom (V) | at | input common mode (V) |",
              "|---|---|---|---|---|---|"]
    for vdd in CMIR_SUPPLIES_V:
        tops = [(cmir(item, vdd)[0], item) for item in final.figures]
        bottoms = [(cmir(item, vdd)[1], item) for item in final.figures]
        top, top_at = min(tops, key=lambda pair: pair[0])
        bottom, bottom_at = max(bottoms, key=lambda pair: pair[0])
        lines.append(f"| {vdd:g} | {top:.3f} | {top_at.condition.shown} | {bottom:.3f} | "
                     f"{bottom_at.condition.shown} | {given['vcm_v']:g} |")
    lines += ["", "## Every condition", "",
              "| corner | T (C) | Iref (uA) | IF1,2 | gm2 (uS) | gain (dB) | GBW (MHz) | fnondom (MHz) | fp2 (MHz) "
              "| PM (deg) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for item in final.figures:
        lines.append(f"| {item.condition.corner} | {item.condition.temp_c:g} | {item.iref_a * 1e6:.3f} | "
                     f"{item.if12:.2f} | {item.gm2_s * 1e6:.2f} | {item.gain_db:.2f} | {item.gbw_hz / 1e6:.2f} | "
                     f"{item.mirror_pole_hz / 1e6:.1f} | {item.fp2_hz / 1e6:.1f} | {item.pm_deg:.1f} |")
    lines += ["", "## Devices", "", "| device | model | W (um) | L (um) | fingers | units | D G S B |",
              "|---|---|---|---|---|---|---|"]
    lines += [f"| {m['name']} | {m['model']} | {m['w_um']:g} | {m['l_um']:g} | {m['ng']} | {m['units']} | "
              f"{m['d']} {m['g']} {m['s']} {m['b']} |" for m in mos]
    return "\n".join(lines) + "\n"


def check_cmir(final, given):
    vdd = min(CMIR_SUPPLIES_V)
    for item in final.figures:
        top, bottom = cmir(item, vdd)
        if not bottom < given["vcm_v"] < top:
            raise SizingError(f"cmir: the input common mode {given['vcm_v']:g} V lies outside {bottom:.3f} to "
                              f"{top:.3f} V at {item.condition.shown} and {vdd:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv size", description=__doc__)
    parser.add_argument("--table", default="data/ekv/sg13_hv.csv")
    parser.add_argument("--limits", default="signoff/ota5t.limits.toml")
    parser.add_argument("--record", default="designs/ota5t.toml", help="record whose [input] table is read")
    parser.add_argument("--out", default=None, help="record written (default the one read)")
    parser.add_argument("--report", default="doc/ota5t_sizing_report.md")
    parser.add_argument("--reference", default="designs/betaref.toml")
    parser.add_argument("--reference-netlist", default="netlist/volinv_betaref.spice")
    parser.add_argument("--trim-search", default="benches/trim_search.inc")
    parser.add_argument("--build", default="build/size/ota5t")
    parser.add_argument("--workers", type=int, default=spice.cores())
    arguments = parser.parse_args(argv)
    out = Path(arguments.out or arguments.record)
    command = spice.command_line("size", argv, "ota5t")
    sources = f"{arguments.table}, {arguments.limits} and {arguments.reference}"
    try:
        for path in (arguments.reference_netlist, arguments.trim_search):
            if not Path(path).is_file():
                raise SizingError(f"no {path}; run make views for the reference first")
        given = read_input(arguments.record)
        targets = read_limits(arguments.limits)
        reference_record = records.load(arguments.reference)
        ibias = float(reference_record["block"]["ibias_a"])
        vdd = float(reference_record["block"]["vdd_v"])
        reference = Reference(Path(arguments.reference_netlist), Path(arguments.trim_search),
                              records.trim_bits(reference_record), reference_record["block"]["name"])
        table = fit.load_table(arguments.table)
        final, passes, ops = size(table, given, targets, reference, ibias, vdd, arguments.build, arguments.workers)
        typical = next(item for item in final.figures
                       if item.condition.corner == SIZING_CORNER and item.condition.temp_c == SIZING_TEMP_C)
        check_cmir(final, given)
        mos = devices(final.sizes, given)
        sizing = sizing_table(final, typical, targets, given)
        record = record_text(given, sizing, mos, ibias, vdd, sources)
        report = report_text(final, passes, typical, given, targets, mos, sources, command)
    except (SizingError, records.RecordError, fit.TableError, fit.MissingRowError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1
    fit.write_atomic(out, record)
    fit.write_atomic(arguments.report, report)
    print(f"size: wrote {out} and {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
