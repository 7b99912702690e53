"""Prediction bench of volinv_betaref"""

import math
from pathlib import Path

import jinja2

from volinv import ekv, predict
from volinv.betaref import size

TEMPLATES = Path(__file__).resolve().parent / "templates"
TRIM_SEARCH = Path("benches") / "trim_search.inc"
TRIM_TEMP_C = 27.0
STARTUP_LIMIT_PCT = 1.0

# drain current of each device meant to be in saturation, in units of Ibias
SATURATED = {"M1": "k", "M2": 1.0, "M3": "k", "M4": 1.0, "MO": 1.0, "S1": "s"}
STARTUP = "S3"


class Prediction(predict.Bench):
    """The op bench of the trimmed reference, its bias from the beta-multiplier relation."""

    probes = ("trim_code", "run_temp", "iout", "istart")

    def __init__(self, trim_search=TRIM_SEARCH, startup_limit=STARTUP_LIMIT_PCT):
        self.trim_search = Path(trim_search)
        self.startup_limit = startup_limit

    def add_arguments(self, parser):
        parser.add_argument("--trim-search", type=Path, default=TRIM_SEARCH)

    def configure(self, arguments):
        if not Path(arguments.trim_search).is_file():
            raise predict.PredictError(f"no trim search at {arguments.trim_search}")
        return Prediction(arguments.trim_search, self.startup_limit)

    # read the design
    def roles(self, record, record_path):
        if "bench" not in record:
            raise predict.PredictError(f"{record_path}: no [bench] table")
        for name, kind in (("k", int), ("s", float)):
            value = record["block"].get(name)
            if value is None:
                raise predict.PredictError(f"{record_path} [block]: missing field {name}")
            if isinstance(value, bool) or not isinstance(value, (int, kind)) or not value > 0:
                raise predict.PredictError(f"{record_path} [block]: field {name} must be a positive "
                                           f"{kind.__name__}, not {value!r}")
        ratios = {name: float(record["block"][factor]) if isinstance(factor, str) else factor
                  for name, factor in SATURATED.items()}
        return ratios, (STARTUP,)

    def check(self, design):
        # the bias model solves Rs*I = UT*(v(k*IF) - v(IF)), which needs M1 and M2 of one Ispec
        m1, m2 = design.devices["M1"], design.devices["M2"]
        if (m1.model, m1.l_um) != (m2.model, m2.l_um) or not math.isclose(m1.w_over_l, m2.w_over_l, rel_tol=1e-9):
            raise predict.PredictError(f"{design.record_path}: M1 and M2 differ in model or size")

    def rows(self, design, condition):
        return [(design.devices["M2"], condition.corner, TRIM_TEMP_C)]

    # predict the bias current
    def bias(self, table, design, condition):
        """Ibias at the run's temperature, with Rs trimmed to the model's own value at 27 C."""
        m2 = design.devices["M2"]
        ibias, k = design.block["ibias_a"], design.block["k"]
        ispec_trim = predict.lookup(table, m2, condition.corner, TRIM_TEMP_C).ispec_sq_a * m2.w_over_l
        rs_trim = ekv.rs_ekv(ibias, k, ibias / ispec_trim, ekv.thermal_voltage(TRIM_TEMP_C))
        share = design.record.get("sizing", {}).get("rsil_share", 0.0)
        rs = rs_trim * size.temperature_scale(condition.temp_c, share)
        ispec = predict.lookup(table, m2, condition.corner, condition.temp_c).ispec_sq_a * m2.w_over_l
        try:
            return size.bias_current(rs, ispec, k, ekv.thermal_voltage(condition.temp_c))
        except ValueError as error:
            raise predict.PredictError(f"no bias current solves Rs {rs:.1f} Ohm at {condition.name}: {error}") \
                from error

    # render the deck
    def deck(self, design, condition):
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                         keep_trailing_newline=True)
        bench = design.record["bench"]
        return environment.get_template("predict_op.sp.j2").render(
            cell=design.block["name"],
            record_path=predict.shown(design.record_path),
            corner=condition.corner,
            temp=f"{condition.temp_c:g}",
            vdd=f"{design.block['vdd_v']:g}",
            netlist=design.netlist.resolve(),
            trim_search=self.trim_search.resolve(),
            bits=design.bits,
            load={"model": bench["load_model"], "w": f"{bench['load_w_um']:g}", "l": f"{bench['load_l_um']:g}",
                  "ng": bench["load_ng"]},
            instances=predict.instance_probes(design),
        )

    # block figures and misses
    def figures(self, probes, design):
        code = probes["trim_code"]
        if code != int(code) or not 0 <= code < 2**design.bits:
            raise predict.PredictError(f"the trim search gave code {code:g}")
        s3 = predict.device_op(probes, design.devices[STARTUP])
        return int(code), {"iout": probes["iout"], "istart": probes["istart"], "s3_vgs": s3["vgs"]}

    def misses(self, result):
        share = share_pct(result)
        if abs(share) <= self.startup_limit:
            return []
        return [predict.Miss(STARTUP, result.condition, f"I(S3) is {share:.2f} % of Iout, above "
                                                          f"{self.startup_limit:g} %")]

    # report
    def intro(self, design, table_path, limit):
        block = design.block
        return [
            f"Every device of {block['name']} is compared with the ngspice operating point of its schematic netlist "
            f"at each MOS corner and temperature below, with typical resistors and VDD at {block['vdd_v']:g} V. "
            f"The EKV parameters are those of {predict.shown(table_path)}, and the design those of "
            f"{predict.shown(design.record_path)}. Each run first picks the trim code that brings Iout closest to "
            f"{block['ibias_a'] * 1e6:g} uA at 27 C and 3.3 V, as the part is trimmed, and keeps that code at the "
            "run's own temperature. You regenerate this report with the command in the first line.",
            "",
            "The prediction takes the trim to set Ibias at 27 C at every corner, so the trimmed Rs is the model's own "
            "Rs for Ibias at that corner, Rs*Ibias = UT*(v(k*IF) - v(IF)) with v = 2*q + ln(q) and the fitted Ispec "
            "of M2 at 27 C. At another temperature Rs follows the temperature coefficients of rppd and of its rsil "
            "share in the design record, and Ibias(T) solves "
            "the same relation with the fitted Ispec of M2 and UT at that temperature. M1 and M3 then carry "
            f"k*Ibias (k = {block['k']:g}), M2, M4 and MO carry Ibias, and S1 carries s*Ibias (s = {block['s']:g}).",
            "",
            *predict.definitions(limit),
            "",
            "A device is in saturation when its VDS exceeds VDSsat = UT*(2*sqrt(IF + 1/4) + 3), IF being its "
            f"ngspice current over Ispec. It is off when that IF is below {predict.OFF_IF:g} or, for a trim switch, "
            "when its VGS is below the fitted VT0. M1 to M4, MO and S1 must all be in saturation. A trim switch whose "
            "gate is high is held to its channel resistance at VDS = 0, Ron = UT/(Ispec*q_s), where q_s solves "
            "2*q_s + ln(q_s) = (VP - VS)/UT with VP = (VG - VT0)/n and VG and VS taken to the bulk from the operating "
            f"point. Its ngspice Ron is VDS/ID, and the same {limit:g} % limit applies. The start-up device S3 is "
            f"held to its leakage bound, I(S3) at most {self.startup_limit:g} % of Iout.",
        ]

    def conditions(self, ordered, found):
        lines = [
            "## Conditions",
            "",
            "| corner | T (C) | code | Iout, ngspice (uA) | Ibias, predicted (uA) | VGS of S3 (V) | I(S3)/Iout (%) "
            "| worst device | worst error (%) | misses |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for result in ordered:
            worst = predict.worst_device(result.devices)
            quantity, error = worst.worst
            count = sum(1 for miss in found if miss.condition == result.condition)
            lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {result.code} | "
                         f"{result.figures['iout'] * 1e6:.3f} | {result.ibias_pred * 1e6:.3f} | "
                         f"{result.figures['s3_vgs']:.3f} | {share_pct(result):.1e} | {worst.name} {quantity} | "
                         f"{error:+.1f} | {count} |")
        return lines

    def outside(self, ordered, limit):
        return [
            "## Devices outside the IF check",
            "",
            f"The start-up device {STARTUP} is off once the block has started, so it has no IF to predict. It is held "
            "to its leakage bound, whose share of Iout is given in the conditions table.",
            "",
            "The trim switches are either off, because their gate is low at the chosen code, or in triode with their "
            "gate high. The IF check applies to neither, so an off switch is not checked and an on switch is held to "
            "its Ron.",
            "",
            *predict.switch_table(ordered, limit),
        ]


def share_pct(result):
    iout, istart = result.figures["iout"], result.figures["istart"]
    return 100.0 * istart / iout if iout > 0 else math.inf
