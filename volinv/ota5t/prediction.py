"""Prediction bench of volinv_ota5t"""

import math
from functools import cached_property
from pathlib import Path

import jinja2

from volinv import predict
from volinv.betaref import prediction as betaref_prediction

TEMPLATES = Path(__file__).resolve().parent / "templates"
TRIM_SEARCH = Path("benches") / "trim_search.inc"
REFERENCE_RECORD = Path("designs") / "betaref.toml"
REFERENCE_NETLIST = Path("netlist") / "volinv_betaref.spice"
REFERENCE_OUTPUT = "MO"
DIODE, TAIL = "M6", "M5"
BRANCH = ("M1", "M2", "M3", "M4")


class Prediction(predict.Bench):
    """The op bench of the OTA as a follower, its bias sunk by the trimmed reference."""

    probes = ("trim_code", "run_temp", "iref")
    block_key = "ota5t"

    def __init__(self, trim_search=TRIM_SEARCH, reference_record=REFERENCE_RECORD,
                 reference_netlist=REFERENCE_NETLIST):
        self.trim_search = Path(trim_search)
        self.reference_record = Path(reference_record)
        self.reference_netlist = Path(reference_netlist)

    def add_arguments(self, parser):
        parser.add_argument("--trim-search", type=Path, default=TRIM_SEARCH)
        parser.add_argument("--reference-record", type=Path, default=REFERENCE_RECORD)
        parser.add_argument("--reference-netlist", type=Path, default=REFERENCE_NETLIST)

    def configure(self, arguments):
        if not Path(arguments.trim_search).is_file():
            raise predict.PredictError(f"no trim search at {arguments.trim_search}")
        return Prediction(arguments.trim_search, arguments.reference_record, arguments.reference_netlist)

    @cached_property
    def reference(self):
        """The reference's design, read through its own prediction bench."""
        bench = betaref_prediction.Prediction(self.trim_search)
        try:
            design = predict.load_design(self.reference_record, self.reference_netlist, bench)
        except predict.PredictError as error:
            raise predict.PredictError(f"bias reference: {error}") from error
        if REFERENCE_OUTPUT not in design.saturated:
            raise predict.PredictError(f"{self.reference_record}: the reference has no output device "
                                       f"{REFERENCE_OUTPUT}")
        return design

    # read the design
    def roles(self, record, record_path):
        units = tail_units(record, record_path)
        ratios = {DIODE: 1.0, TAIL: float(units)}
        ratios.update({name: units / 2.0 for name in BRANCH})
        return ratios, ()

    def check(self, design):
        where = design.record_path
        diode, tail = design.devices[DIODE], design.devices[TAIL]
        if (diode.model, diode.w_um, diode.l_um) != (tail.model, tail.w_um, tail.l_um):
            raise predict.PredictError(f"{where}: the units of {TAIL} and {DIODE} differ in model or size")
        units = tail_units(design.record, where)
        if tail.units != units * diode.units:
            raise predict.PredictError(f"{where}: {TAIL} has {tail.units} units and {DIODE} {diode.units}, "
                                       f"which is not the tail_units {units} of [sizing]")
        common_mode(design.record, where)

        # the OTA is sized for the current that the reference is trimmed to
        reference = self.reference
        if not math.isclose(design.block["ibias_a"], reference.block["ibias_a"], rel_tol=1e-9):
            raise predict.PredictError(f"{where}: ibias_a {design.block['ibias_a']:g} A is not the "
                                       f"{reference.block['ibias_a']:g} A of {reference.record_path}")

    def rows(self, design, condition):
        reference = self.reference
        rows = list(reference.bench.rows(reference, condition))
        rows += [(device, condition.corner, condition.temp_c) for device in reference.devices.values()
                 if device.name not in reference.startup]
        return rows

    # predict the bias current
    def bias(self, table, design, condition):
        """The reference's predicted Iout at the run's corner and temperature."""
        reference = self.reference
        ibias = reference.bench.bias(table, reference, condition)
        return reference.current_ratio(REFERENCE_OUTPUT) * ibias

    # render the deck
    def deck(self, design, condition):
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                         keep_trailing_newline=True)
        reference = self.reference
        return environment.get_template("op.sp.j2").render(
            cell=design.block["name"],
            process=condition.corner,
            res="typ",
            temp=f"{condition.temp_c:g}",
            generator="volinv.predict",
            record_path=predict.shown(design.record_path),
            vdd=f"{design.block['vdd_v']:g}",
            reference_netlist=reference.netlist.resolve(),
            netlist=design.netlist.resolve(),
            bits=reference.bits,
            reference_cell=reference.block["name"],
            vcm=f"{common_mode(design.record, design.record_path):g}",
            trim_search=self.trim_search.resolve(),
            instances=predict.instance_probes(design),
        )

    # block figures
    def figures(self, probes, design):
        code = probes["trim_code"]
        if code != int(code) or not 0 <= code < 2**self.reference.bits:
            raise predict.PredictError(f"the trim search gave code {code:g}")
        return int(code), {"iref": probes["iref"]}

    # report
    def intro(self, design, table_path, limit):
        block, reference = design.block, self.reference
        units = tail_units(design.record, design.record_path)
        return [
            f"Every device of {block['name']} is compared with the ngspice operating point of its schematic netlist "
            f"at each MOS corner and temperature below, with typical resistors and VDD at {block['vdd_v']:g} V. "
            f"The OTA is connected as a follower (INN tied to OUT) with INP at "
            f"{common_mode(design.record, design.record_path):g} V, and its IBIAS pin is biased by "
            f"{reference.block['name']} ({predict.shown(reference.netlist)}), whose IOUT sinks the current of M6. "
            f"Each run first picks the reference's trim code that brings that current closest to "
            f"{reference.block['ibias_a'] * 1e6:g} uA at 27 C and 3.3 V, as the part is trimmed, and keeps that "
            f"code at the run's own temperature. The EKV parameters are those of {predict.shown(table_path)}, and "
            f"the design those of {predict.shown(design.record_path)}. You regenerate this report with the command "
            "in the first line.",
            "",
            f"The predicted Ibias is the reference's own predicted Iout, from the model of the Prediction check of "
            f"{reference.block['name']} (introduction) applied to {predict.shown(reference.record_path)}. The trim "
            "is taken to set Iout at 27 C at every corner, and at another temperature Iout follows the "
            "beta-multiplier relation with the reference's Rs, so the OTA's bias moves with temperature as it "
            f"does in use. M6 carries Ibias, the tail M5, built from tail_units = {units:g} units of M6's size, "
            f"carries {units:g}*Ibias, and M1, M2, M3 and M4 each carry half of the tail, {units / 2.0:g}*Ibias.",
            "",
            *predict.definitions(limit),
            "",
            "A device is in saturation when its VDS exceeds VDSsat = UT*(2*sqrt(IF + 1/4) + 3), IF being its "
            f"ngspice current over Ispec. It is off when that IF is below {predict.OFF_IF:g}. M1 to M6 must all "
            "be in saturation.",
        ]

    def conditions(self, ordered, found):
        lines = [
            "## Conditions",
            "",
            "| corner | T (C) | code | Ibias, ngspice (uA) | Ibias, predicted (uA) | error (%) | worst device "
            "| worst error (%) | misses |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for result in ordered:
            worst = predict.worst_device(result.devices)
            quantity, error = worst.worst
            iref = result.figures["iref"]
            count = sum(1 for miss in found if miss.condition == result.condition)
            lines.append(f"| {result.condition.corner} | {result.condition.temp_c:g} | {result.code} | "
                         f"{iref * 1e6:.3f} | {result.ibias_pred * 1e6:.3f} | "
                         f"{predict.relative_error(result.ibias_pred, iref):+.1f} | {worst.name} {quantity} | "
                         f"{error:+.1f} | {count} |")
        return lines

    def outside(self, ordered, limit):
        reference = self.reference
        return [
            "## Devices outside the IF check",
            "",
            f"The devices of {reference.block['name']} run in the same deck but are not checked here, because the "
            "reference has a prediction check of its own. Ibias, ngspice is the current that the reference sinks "
            "from IBIAS at the chosen code, and its error compares the predicted Ibias with it.",
        ]


# read the record
def tail_units(record, where):
    """The tail current in units of Ibias, from [sizing] tail_units."""
    sizing = record.get("sizing")
    value = sizing.get("tail_units") if isinstance(sizing, dict) else None
    if value is None:
        raise predict.PredictError(f"{where} [sizing]: missing field tail_units")
    if isinstance(value, bool) or not isinstance(value, int) or not value > 0:
        raise predict.PredictError(f"{where} [sizing]: field tail_units must be a positive int, not {value!r}")
    return value


def common_mode(record, where):
    """The input common mode of the bench, from [input] vcm_v, inside the supply."""
    table = record.get("input")
    value = table.get("vcm_v") if isinstance(table, dict) else None
    if value is None:
        raise predict.PredictError(f"{where} [input]: missing field vcm_v")
    vdd = record["block"]["vdd_v"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < vdd:
        raise predict.PredictError(f"{where} [input]: field vcm_v must be a number of volts between 0 and "
                                   f"{vdd:g}, not {value!r}")
    return float(value)
