"""Temperature study of volinv_betaref"""

import argparse
import copy
import shutil
import sys
import tomllib
from pathlib import Path

from volinv import fit, records, spice, write
from volinv.betaref import DIRECTIONS, simcheck, size

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "designs" / "betaref.toml"
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"
REPORT = ROOT / "doc" / "temperature_study.md"
BUILD = ROOT / "build" / "study"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "wcs", "bcs")
ALL_CORNERS = tuple(f"{process}_{res}" for process in MOS_CORNERS for res in RES_CORNERS)
TRIM_CORNERS = ("ss_bcs", "tt_typ", "ff_wcs")
HOT = {"temp": 125.0, "vdd": 3.6}
RSIL_W_UM = 0.5
RSIL_PIECES = 8
DRIFT_LIMIT_PCT = 10.0
STEP_LIMIT_PCT = size.STEP_LIMIT_PCT
ERROR_LIMIT_PCT = 3.0
SUPPLY_LIMIT_UA = 70.0
# The study starts from the rppd design at IF 10, with M1 and M2 in two units of 10 um fingers. Attempt 3
# runs them at IF 1 in four units of 20 um fingers, so that the wider pair folds into two rows.
START = {"pair_inversion": 10.0, "rsil_share": 0.0, "mirror_units": 2, "finger_max_um": 10.0}
ATTEMPT3 = {"pair_inversion": 1.0, "rsil_share": None, "mirror_units": 4, "finger_max_um": 20.0}
# The first-order drift of the sizing must land this close to the drift bench at tt_typ, in points of %.
FIRST_ORDER_TOLERANCE_PCT = 2.0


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


def run_benches(root, corners, deck, workers, temp=27.0, vdd=3.3):
    def one(corner):
        process, res = corner.split("_")
        try:
            return corner, spice.run_bench(root / "benches" / deck, root / "runs" / f"{deck}_{corner}_{temp:g}",
                                           process=process, res=res, temp=temp, vdd=vdd)
        except spice.SimulationError as error:
            raise StudyError(f"{root.name} {deck} at {corner}: {error}") from error

    return dict(spice.run_parallel(one, corners, workers))


def require(root, bench, found, names):
    for corner, figures in found.items():
        for name in names:
            if name not in figures:
                raise StudyError(f"{root.name} {bench} at {corner}: no {name}")


def measure(root, workers):
    """Drift at the MOS corners, trim at every corner and the supply current hot at the top of the supply."""
    drift = run_benches(root, [f"{corner}_typ" for corner in MOS_CORNERS], "drift.sp", workers)
    require(root, "drift", drift, ("trim_code", "iout_ua", "iout_cold_ua", "iout_hot_ua", "iout_drift_pct"))
    trim = run_benches(root, ALL_CORNERS, "trim.sp", workers)
    require(root, "trim", trim, ("trim_code", "iout_err_pct", "step_max_pct"))
    hot = run_benches(root, ALL_CORNERS, "op.sp", workers, **HOT)
    require(root, "op", hot, ("idd_ua",))
    return {"drift": drift, "trim": trim, "hot": hot}


# move part of the fixed Rs into rsil
def with_rsil(record, ohms):
    """The record with ohms of its fixed Rs moved from rppd into rsil pieces at the top of the chain."""
    variant = copy.deepcopy(record)
    fixed = next(entry for entry in variant["res"] if entry["name"] == "RFIX")
    kept = fixed["units"] * size.resistance("rppd", fixed["w_um"], fixed["l_um"]) - ohms
    if kept <= 0:
        raise StudyError(f"the fixed part holds less than the {ohms:.0f} Ohm to move into rsil")
    fixed["l_um"] = size.length_for("rppd", fixed["w_um"], kept / fixed["units"])
    fixed["plus"] = "VTC"
    try:
        length = size.length_for("rsil", RSIL_W_UM, ohms / RSIL_PIECES)
    except size.SizingError as error:
        raise StudyError(f"the rsil pieces: {error}") from error
    variant["res"].insert(0, {"name": "RTC", "model": "rsil", "w_um": RSIL_W_UM, "l_um": length, "units": RSIL_PIECES,
                              "plus": "VRS", "minus": "VTC"})
    return variant


def sized(table, build, name, **choices):
    """Record of a sizing with the study's starting choices and the given ones."""
    try:
        record, _ = size.size(table, size.Choices(**{**START, **choices}), build=Path(build) / f"size_{name}")
    except (size.SizingError, simcheck.CheckError, fit.MissingRowError, ValueError) as error:
        raise StudyError(f"sizing of {name}: {error}") from error
    return record


def same_devices(first, second):
    """Whether two records draw the same devices and resistors, as their record files write them."""
    written = [tomllib.loads(size.record_text(record, "")) for record in (first, second)]
    return all(written[0][kind] == written[1][kind] for kind in ("mos", "res"))


# judge one attempt
def worst(values):
    return max(values, key=abs)


def verdict(measured):
    """Figures of an attempt against the drift row and the binding trim rows, and the reasons it misses."""
    drift = worst(figures["iout_drift_pct"] for figures in measured["drift"].values())
    error = worst(figures["iout_err_pct"] for figures in measured["trim"].values())
    step_corner, step = max(((corner, figures["step_max_pct"]) for corner, figures in measured["trim"].items()),
                            key=lambda item: item[1])
    codes = [int(figures["trim_code"]) for figures in measured["trim"].values()]
    supply_corner, supply = max(((corner, figures["idd_ua"]) for corner, figures in measured["hot"].items()),
                                key=lambda item: item[1])
    reasons = []
    if abs(drift) > DRIFT_LIMIT_PCT:
        reasons.append(f"the drift reaches {drift:+.1f} %, past the {DRIFT_LIMIT_PCT:g} % of trimmed_drift")
    if step > STEP_LIMIT_PCT:
        reasons.append(f"the largest trim step is {step:.2f} % at {step_corner}, past the {STEP_LIMIT_PCT:g} % of "
                       "the binding row trim_step")
    if abs(error) > ERROR_LIMIT_PCT:
        reasons.append(f"the trim error reaches {error:+.2f} %, past the {ERROR_LIMIT_PCT:g} % of trim_accuracy")
    if min(codes) == 0 or max(codes) == 31:
        reasons.append("a corner trims at the end of the code range, with no code left for mismatch")
    return {"drift": drift, "error": error, "step": step, "step_corner": step_corner, "codes": (min(codes), max(codes)),
            "supply": supply, "supply_corner": supply_corner, "reasons": reasons}


# write the report
DRIFT_HEADER = ["| corner | code | Iout at 27 C (uA) | change at -40 C (%) | change at 125 C (%) | worst (%) |",
                "|---|---|---|---|---|---|"]
TRIM_HEADER = ["| corner | code | error (%) | largest step (%) |", "|---|---|---|---|"]


def drift_rows(drift):
    rows = []
    for corner, figures in drift.items():
        cold = 100 * (figures["iout_cold_ua"] / figures["iout_ua"] - 1)
        hot = 100 * (figures["iout_hot_ua"] / figures["iout_ua"] - 1)
        rows.append(f"| {corner} | {figures['trim_code']:g} | {figures['iout_ua']:.3f} | {cold:+.1f} | {hot:+.1f} | "
                    f"{figures['iout_drift_pct']:+.1f} |")
    return rows


def trim_rows(trim, corners=TRIM_CORNERS):
    return [f"| {corner} | {trim[corner]['trim_code']:g} | {trim[corner]['iout_err_pct']:+.3f} | "
            f"{trim[corner]['step_max_pct']:.3f} |" for corner in corners]


def figures_text(measured, judged):
    low, high = judged["codes"]
    return [*DRIFT_HEADER, *drift_rows(measured["drift"]), "",
            f"The worst change is {judged['drift']:+.1f} %. The trim at the corners that set the ends of the range:",
            "", *TRIM_HEADER, *trim_rows(measured["trim"]), "",
            f"Over the fifteen corners the codes run from {low} to {high}, the largest step is {judged['step']:.3f} % "
            f"({judged['step_corner']}) and the worst error {judged['error']:+.3f} %. The supply current at "
            f"{HOT['temp']:g} C and {HOT['vdd']:g} V reaches {judged['supply']:.1f} uA ({judged['supply_corner']}), "
            f"against the {SUPPLY_LIMIT_UA:g} uA of the stretch row supply_current_over_temp."]


def first_order_rows(attempts):
    rows = ["| design | first order at -40 C (%) | bench at -40 C (%) | first order at 125 C (%) | "
            "bench at 125 C (%) |", "|---|---|---|---|---|"]
    for attempt in attempts:
        figures = attempt["measured"]["drift"]["tt_typ"]
        cold = 100 * (figures["iout_cold_ua"] / figures["iout_ua"] - 1)
        hot = 100 * (figures["iout_hot_ua"] / figures["iout_ua"] - 1)
        predicted = attempt["first_order"]
        rows.append(f"| {attempt['title']} | {predicted[-40.0]:+.1f} | {cold:+.1f} | {predicted[125.0]:+.1f} | "
                    f"{hot:+.1f} |")
    return rows


def report_text(generator, attempts, adopted, candidates):
    start = attempts[0]
    lines = [
        f"<!-- Generated by volinv.betaref.study ({generator}); do not edit -->",
        "# Temperature study of volinv_betaref",
        "",
        "The part keeps the code that trims it at 27 C and 3.3 V, so its drift is that of a fixed code. The study "
        "starts from the rppd design at IF 10 and makes three attempts to cancel its drift. Every measured figure "
        "below comes from the drift, trim and op testbenches run by this command on the schematic netlist of each "
        "design, with typical resistors and 3.3 V for the drift, all fifteen corners at 27 C for the trim, and "
        f"all fifteen corners at {HOT['temp']:g} C and {HOT['vdd']:g} V for the supply current.",
        "",
        "## Starting design",
        "",
        *figures_text(start["measured"], start["judged"]),
        "",
        "The drift comes from the loop, not from Rs. Iout follows 1/(n*kp*Rs^2) in strong inversion and "
        "n*UT*ln(k)/Rs in weak inversion, and both rise with temperature, while the TC1 of rppd is only "
        f"{size.RESISTORS['rppd']['tc1'] * 1e6:.0f} ppm/K.",
        "",
        "## First-order analysis",
        "",
        "The sizing predicts the drift at a fixed code before any bench runs (sizing report, section Drift at a "
        "fixed code). Its candidates, from the sizing of the starting design:",
        "",
        "| candidate | change | Rs in rsil (%) | IF of M2 | Iout at -40 C (%) | Iout at 125 C (%) | largest step (%) |",
        "|---|---|---|---|---|---|---|",
        *[f"| {row['name']} | {row['change']} | {100 * row['share']:.1f} | {row['inversion']:g} | "
          f"{row['drift'][-40.0]:+.1f} | {row['drift'][125.0]:+.1f} | {row['step_pct']:.2f} |" for row in candidates],
        "",
        "An rsil share of Rs cancels the drift, but rsil spreads by 14 % over the resistor corners against 10 % "
        "for rppd, so the ladder must span a wider range with the same 31 codes, and its largest step grows. "
        "A lower IF of M1 and M2 lowers both the loop's own drift and the slope of Iout against Rs, which leaves "
        "room in the step for the share.",
        "",
        f"The first-order drift against the drift bench at tt_typ, for the starting design and each attempt "
        f"(tolerance {FIRST_ORDER_TOLERANCE_PCT:g} points):",
        "",
        *first_order_rows(attempts),
    ]
    for attempt in attempts[1:]:
        judged = attempt["judged"]
        lines += ["", f"## {attempt['title']}", "", attempt["change"], "", *figures_text(attempt["measured"], judged), ""]
        if judged["reasons"]:
            lines.append("The attempt is left, because " + " and ".join(judged["reasons"]) + ".")
        else:
            lines.append("The attempt meets trimmed_drift and keeps trim_accuracy and trim_step at every corner.")
    lines += ["", "## Result", ""]
    passing = [attempt for attempt in attempts[1:] if not attempt["judged"]["reasons"]]
    if adopted is not None:
        lines.append(f"{adopted['title']} is adopted. The sizing now gives it by default, and the design record, "
                     "schematic, layout and benches follow it. Signoff judges every binding row on its extracted "
                     "netlist, which this study does not.")
    elif passing:
        lines.append(f"{passing[0]['title']} meets trimmed_drift and keeps the trim rows, but the design record "
                     "does not hold it yet.")
    else:
        best = min(attempts[1:], key=lambda attempt: abs(attempt["judged"]["drift"]))
        lines.append("No attempt meets trimmed_drift while it keeps the binding trim rows, so the design keeps its "
                     f"rppd Rs. The best drift reached is {best['judged']['drift']:+.1f} % ({best['title']}). "
                     "trimmed_drift and supply_current_over_temp stay stretch rows.")
    return "\n".join(lines) + "\n"


def pair_aspect(record):
    m1 = next(device for device in record["mos"] if device["name"] == "M1")
    return m1["w_um"] * m1["units"] / m1["l_um"]


def attempts_of(table, build):
    """The starting design and the three attempts, each with its record, title and change."""
    # size attempt 3 beside the starting design, whose share attempt 2 takes
    start, third = spice.run_parallel(lambda job: sized(table, build, job[0], **job[1]),
                                      [("start", {}), ("low_if", ATTEMPT3)], 2)
    share = start["drift"]["share"]
    rs_ohm = start["sizing"]["rs_ohm"]
    first = with_rsil(start, share * rs_ohm)
    second = sized(table, build, "rsil_ladder", rsil_share=share)
    low_if_alone = next(row for row in start["drift"]["candidates"]
                        if row["name"] == f"IF {ATTEMPT3['pair_inversion']:g}")
    third_share = third["sizing"]["rsil_share"]
    return start["drift"]["candidates"], [
        {"name": "start", "title": "Starting design", "record": start, "share": 0.0, "points": start["drift"],
         "change": ""},
        {"name": "rsil_fixed", "title": "Attempt 1: part of the fixed Rs in rsil", "record": first, "share": share,
         "points": start["drift"],
         "change": f"{rs_ohm * share / 1e3:.2f} kOhm ({100 * share:.1f} % of the Rs of the tt code, the share that "
                   f"the first-order analysis balances) moves out of the fixed rppd part into {RSIL_PIECES} rsil pieces "
                   f"{RSIL_W_UM:g} um wide at the top of the chain. The trim segments stay in rppd and the ladder "
                   "keeps its range."},
        {"name": "rsil_ladder", "title": "Attempt 2: every piece of Rs shares rsil", "record": second,
         "share": share, "points": start["drift"],
         "change": f"Every piece of Rs, the fixed part and each trim segment, is drawn {100 * share:.1f} % in rsil "
                   f"and the rest in rppd, so the trim range in per cent of Rs follows the fixed part. The sizing "
                   "re-sizes the ladder for the wider corner spread of the mix, over the fifteen corners and three "
                   "sigma of mismatch, with the switch Ron of the worst corner."},
        {"name": "low_if", "title": f"Attempt 3: M1 and M2 at IF {ATTEMPT3['pair_inversion']:g}, every piece sharing rsil",
         "record": third, "share": third_share, "points": third["drift"],
         "change": f"M1 and M2 run at IF {ATTEMPT3['pair_inversion']:g} instead of 10 (W/L "
                   f"{pair_aspect(third):.2f} against {pair_aspect(start):.2f}). This works "
                   "on the loop's own term: the first-order drift of the core alone falls from "
                   f"{size.worst_drift(start['drift']['candidates'][0]['drift']):+.1f} % to "
                   f"{size.worst_drift(low_if_alone['drift']):+.1f} %, and the slope of "
                   f"Iout against Rs from {start['sizing']['centring_slope']:.2f} to "
                   f"{third['sizing']['centring_slope']:.2f}, so the step grows less with the range. The sizing then "
                   f"balances the rest with {100 * third_share:.1f} % of every Rs piece in rsil, as in attempt 2."},
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv temperature-study", description=__doc__)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--workers", type=int, default=spice.cores(), help="ngspice runs at once (default: every core)")
    args = parser.parse_args(argv)
    generator = spice.command_line("temperature-study", argv, "betaref")
    try:
        record = records.load(args.record)
        table = fit.load_table(args.table)
        print("study: sizing the starting design and the attempts", flush=True)
        candidates, attempts = attempts_of(table, args.build)
        for attempt in attempts:
            print(f"study: measuring {attempt['name']}", flush=True)
            attempt["measured"] = measure(prepare(attempt["record"], attempt["name"], args.build), args.workers)
            attempt["judged"] = verdict(attempt["measured"])
            attempt["first_order"] = size.fixed_code_drift(
                attempt["points"]["candidates"][0]["points"], attempt["share"])
        adopted = next((attempt for attempt in attempts[1:]
                        if not attempt["judged"]["reasons"] and same_devices(attempt["record"], record)), None)
        fit.write_atomic(args.report, report_text(generator, attempts, adopted, candidates))
    except (StudyError, records.RecordError, fit.TableError, OSError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
