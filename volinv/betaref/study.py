"""Temperature study of volinv_betaref"""

import argparse
import copy
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from volinv import fit, records, spice, write
from volinv.betaref import DIRECTIONS, size

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "designs" / "betaref.toml"
REPORT = ROOT / "doc" / "temperature_study.md"
BUILD = ROOT / "build" / "study"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TRIM_CORNERS = ("tt_typ", "ss_bcs", "ff_wcs")
TEMP_SPAN = (-40.0, 125.0)
RSIL_TC1 = 3100e-6
RSIL_W_UM = 0.5
RSIL_PIECES = 8
DRIFT_LIMIT_PCT = 10.0
STEP_LIMIT_PCT = 3.0


class StudyError(RuntimeError):
    pass


# run the benches of one variant
def prepare(record, name, build):
    """A project copy for one variant: its record, schematic, netlist and benches."""
    root = Path(build) / name
    if root.exists():
        shutil.rmtree(root)
    (root / "designs").mkdir(parents=True)
    path = root / "designs" / "betaref.toml"
    path.write_text(size.record_text(record, "the temperature study of volinv.betaref.study"))
    try:
        write.write_block(path, root, DIRECTIONS)
    except (records.RecordError, write.WriteError) as error:
        raise StudyError(f"{name}: {error}") from error
    shutil.copytree(ROOT / "benches", root / "benches")
    return root


def run_benches(root, corners, deck, workers):
    def one(corner):
        process, res = corner.split("_")
        try:
            return corner, spice.run_bench(root / "benches" / deck, root / "runs" / f"{deck}_{corner}",
                                           process=process, res=res)
        except spice.SimulationError as error:
            raise StudyError(f"{root.name} {deck} at {corner}: {error}") from error

    return dict(spice.run_parallel(one, corners, workers))


def measure(root, workers):
    drift = run_benches(root, [f"{corner}_typ" for corner in MOS_CORNERS], "drift.sp", workers)
    trim = run_benches(root, TRIM_CORNERS, "trim.sp", workers)
    for corner, figures in drift.items():
        for name in ("iout_ua", "iout_cold_ua", "iout_hot_ua", "iout_drift_pct"):
            if name not in figures:
                raise StudyError(f"{root.name} drift at {corner}: no {name}")
    for corner, figures in trim.items():
        for name in ("trim_code", "iout_err_pct", "step_max_pct"):
            if name not in figures:
                raise StudyError(f"{root.name} trim at {corner}: no {name}")
    return drift, trim


# size the compensation
def required_fraction(drift, slope, tc_rppd, tc_rsil=RSIL_TC1, span=TEMP_SPAN):
    """Share of Rs in rsil that cancels the mean first-order drift of Iout at a fixed code.

    Iout follows Rs^-slope, so a fixed Rs with temperature coefficient tc changes Iout by -slope*tc per
    kelvin on top of the rest of the loop. The measured drift already holds rppd's own -slope*tc_rppd.
    """
    rates = [math.log(figures["iout_hot_ua"] / figures["iout_cold_ua"]) / (span[1] - span[0])
             for figures in drift.values()]
    rate = float(np.mean(rates))
    required_tc = tc_rppd + rate / slope
    return (required_tc - tc_rppd) / (tc_rsil - tc_rppd), rate, required_tc


def rsil_length(ohms_per_piece, build, width=RSIL_W_UM):
    """Drawn length of one rsil piece of the given value at typ and 27 C, from two ngspice points."""
    def value(length):
        deck = "\n".join([f"* rsil piece w {width}u l {length}u", ".lib cornerRES.lib res_typ", "v1 a 0 1",
                          f"xr1 a 0 0 rsil w={width}u l={length}u m=1 b=0", ".control", "set num_threads=1", "op",
                          "let ohms = -1/i(v1)", "print ohms", ".endc", ".end", ""])
        try:
            return spice.figures(spice.run(deck, Path(build) / f"rsil_{length:g}"))["ohms"]
        except (spice.SimulationError, KeyError) as error:
            raise StudyError(f"rsil value run at l {length} um: {error}") from error

    short, long = 10.0, 100.0
    low, high = value(short), value(long)
    slope = (high - low) / (long - short)
    length = short + (ohms_per_piece - low) / slope
    if length <= 0:
        raise StudyError(f"{ohms_per_piece:.1f} Ohm is below the heads of a {width} um rsil piece")
    return round(length, 2)


def with_rsil(record, ohms, build):
    """The record with ohms of its fixed Rs moved from rppd into rsil pieces at the top of the chain."""
    variant = copy.deepcopy(record)
    fixed = next(entry for entry in variant["res"] if entry["name"] == "RFIX")
    kept = fixed["units"] * size.resistance("rppd", fixed["w_um"], fixed["l_um"]) - ohms
    if kept <= 0:
        raise StudyError(f"the fixed part holds less than the {ohms:.0f} Ohm to move into rsil")
    fixed["l_um"] = size.length_for("rppd", fixed["w_um"], kept / fixed["units"])
    fixed["plus"] = "VTC"
    variant["res"].insert(0, {"name": "RTC", "model": "rsil", "w_um": RSIL_W_UM,
                              "l_um": rsil_length(ohms / RSIL_PIECES, build), "units": RSIL_PIECES,
                              "plus": "VRS", "minus": "VTC"})
    return variant


# write the report
def drift_rows(drift):
    rows = []
    for corner, figures in drift.items():
        cold = 100 * (figures["iout_cold_ua"] / figures["iout_ua"] - 1)
        hot = 100 * (figures["iout_hot_ua"] / figures["iout_ua"] - 1)
        rows.append(f"| {corner} | {figures['trim_code']:g} | {figures['iout_ua']:.3f} | {cold:+.1f} | {hot:+.1f} | "
                    f"{figures['iout_drift_pct']:+.1f} |")
    return rows


def trim_rows(trim):
    return [f"| {corner} | {figures['trim_code']:g} | {figures['iout_err_pct']:+.3f} | {figures['step_max_pct']:.3f} |"
            for corner, figures in trim.items()]


def worst(values):
    return max(values, key=abs)


def report_text(generator, base, attempt, fraction, rate, required_tc, slope, rsil_ohms):
    base_drift, base_trim = base
    drift, trim = attempt
    base_worst = worst(figures["iout_drift_pct"] for figures in base_drift.values())
    attempt_worst = worst(figures["iout_drift_pct"] for figures in drift.values())
    step = max(figures["step_max_pct"] for figures in trim.values())
    codes = [int(figures["trim_code"]) for figures in trim.values()]
    header = ["| corner | code | Iout at 27 C (uA) | change at -40 C (%) | change at 125 C (%) | worst (%) |",
              "|---|---|---|---|---|---|"]
    trim_header = ["| corner | code | error (%) | largest step (%) |", "|---|---|---|---|"]
    adopted = abs(attempt_worst) <= DRIFT_LIMIT_PCT and step <= STEP_LIMIT_PCT and 0 < min(codes) and max(codes) < 31
    lines = [
        f"<!-- Generated by volinv.betaref.study ({generator}); do not edit -->",
        "# Temperature study of volinv_betaref",
        "",
        "The part keeps the code that trims it at 27 C and 3.3 V, so its drift is that of a fixed Rs. Every "
        "figure below comes from the drift and trim testbenches run by this study on the schematic netlist of "
        "the design record and of one variant of it, typical resistors, 3.3 V.",
        "",
        "## Drift of the design",
        "",
        *header,
        *drift_rows(base_drift),
        "",
        f"The worst change is {base_worst:+.1f} %, against the {DRIFT_LIMIT_PCT:g} % of the stretch row trimmed_drift. "
        f"Over -40 to 125 C, ln(Iout) rises by {rate * 1e6:.0f} ppm/K on average over the five corners. Iout "
        f"follows Rs^-{slope:.2f} at a fixed temperature (the sizing's centring slope), so an Rs whose temperature "
        f"coefficient is {required_tc * 1e6:.0f} ppm/K cancels this first-order drift. rppd gives "
        f"{size.RESISTORS['rppd']['tc1'] * 1e6:.0f} ppm/K, so no Rs of rppd alone can, and the supply current "
        "at 125 C follows the same +30 %.",
        "",
        "## Attempt 1: part of Rs in rsil",
        "",
        f"rsil has a TC1 of {RSIL_TC1 * 1e6:.0f} ppm/K. Moving a share x of Rs into rsil gives "
        f"(1 - x)*{size.RESISTORS['rppd']['tc1'] * 1e6:.0f} + x*{RSIL_TC1 * 1e6:.0f} ppm/K, which is "
        f"{required_tc * 1e6:.0f} ppm/K at x = {fraction:.3f}. The variant moves {rsil_ohms / 1e3:.2f} kOhm "
        f"(x times the Rs of the tt code) out of the fixed rppd part into {RSIL_PIECES} rsil pieces "
        f"{RSIL_W_UM:g} um wide at the top of the chain, and keeps the trim segments in rppd.",
        "",
        *header,
        *drift_rows(drift),
        "",
        f"The worst change is {attempt_worst:+.1f} %.",
        "",
        "The trim of the variant at the corners that set the ends of the range:",
        "",
        *trim_header,
        *trim_rows(trim),
        "",
        "The design's own trim at the same corners:",
        "",
        *trim_header,
        *trim_rows(base_trim),
        "",
        "## Result",
        "",
    ]
    if adopted:
        lines.append("The attempt meets the drift row and keeps the trim inside its limits, so it can be adopted "
                     "by the sizing.")
    else:
        reasons = []
        if abs(attempt_worst) > DRIFT_LIMIT_PCT:
            reasons.append(f"the drift stays at {attempt_worst:+.1f} %")
        if step > STEP_LIMIT_PCT:
            reasons.append(f"the largest trim step grows to {step:.2f} %, past the {STEP_LIMIT_PCT:g} % of the "
                           "binding row trim_step")
        if min(codes) == 0 or max(codes) == 31:
            reasons.append("a corner trims at the end of the code range")
        lines.append("The design keeps Rs in rppd, because in the variant " + " and ".join(reasons) + ". "
                     "trimmed_drift and supply_current_over_temp stay stretch rows. A second attempt must leave "
                     "the trim range untouched, for example by a ladder whose segments follow the same share of "
                     "rsil, or by a trim step that does not grow with the range.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv temperature-study", description=__doc__)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    args = parser.parse_args(argv)
    generator = spice.command_line("temperature-study", argv, "betaref")
    try:
        record = records.load(args.record)
        sizing = record.get("sizing", {})
        if "rs_ohm" not in sizing:
            raise StudyError(f"{args.record}: [sizing] has no rs_ohm")
        slope = float(sizing.get("centring_slope", 0.0))
        if not slope > 0:
            raise StudyError(f"{args.record}: [sizing] has no positive centring_slope")

        print("study: measuring the design", flush=True)
        base = measure(prepare(record, "design", args.build), args.workers)
        fraction, rate, required_tc = required_fraction(base[0], slope, size.RESISTORS["rppd"]["tc1"])
        rsil_ohms = fraction * sizing["rs_ohm"]
        print(f"study: {rate * 1e6:.0f} ppm/K of drift, rsil share {fraction:.3f} ({rsil_ohms:.0f} Ohm)", flush=True)
        variant = with_rsil(record, rsil_ohms, args.build)
        attempt = measure(prepare(variant, "rsil_share", args.build), args.workers)
        fit.write_atomic(args.report, report_text(generator, base, attempt, fraction, rate, required_tc, slope,
                                                  rsil_ohms))
    except (StudyError, records.RecordError, OSError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
