"""EKV sizing against ngspice"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from volinv import ekv, spice

TEMPLATES = Path(__file__).resolve().parent / "templates"
RS_LIMIT_PCT = 5.0
RSTAR_LIMIT_PCT = 15.0
RSTAR_SPAN = (0.25, 4.0)
RSTAR_POINTS = 41
MISMATCH_SAMPLES = 30
SWITCH_VDS = 5e-3
OP_FIGURES = ("m1_id", "m1_gm", "m1_gmb", "m1_vds", "m2_id", "m2_gm", "m2_gmb", "m2_vds", "vrs", "vbn",
              "replica_vg", "iout")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RSTAR_LINE = re.compile(rf"^rstar r = {NUMBER} is3 = {NUMBER} iout = {NUMBER}\s*$")
CENTRING_LINE = re.compile(rf"^centering rs = {NUMBER} iout = {NUMBER}\s*$")


class CheckError(RuntimeError):
    """A run or a figure that the comparison with ngspice cannot use."""


def render(template, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(**context)


def run(text, folder):
    try:
        return spice.run(text, folder)
    except spice.SimulationError as error:
        raise CheckError(str(error)) from error


def sweep_lines(text, pattern, prefix, count):
    """The numbers of every line that starts with prefix, all of which must match pattern."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise CheckError(f"line {number} is garbled: {line.strip()!r}")
        rows.append(tuple(float(value) for value in match.groups()))
    if len(rows) != count:
        raise CheckError(f"{len(rows)} of {count} '{prefix}' lines")
    return rows


def gap_pct(value, reference):
    return 100.0 * (value / reference - 1.0)


def judge(value, reference, limit_pct):
    """Gap of value against reference in %, and whether it lies within the limit."""
    if not (math.isfinite(value) and math.isfinite(reference)) or value <= 0 or reference <= 0:
        raise CheckError(f"cannot compare {value!r} with {reference!r}")
    gap = gap_pct(value, reference)
    return gap, abs(gap) <= limit_pct


# centring run
def centring(devices, load, rs_guess, build, process="tt", temp=27.0, vdd=3.3, count=13):
    """Points (Rs, Iout) of the sized core with an ideal Rs, over 0.7 to 1.5 times the guess.

    The ideal resistor lives only in this sizing deck; the block draws Rs in rppd.
    """
    values = [rs_guess * factor for factor in np.geomspace(0.7, 1.5, count)]
    text = render("centering.sp.j2", process=process, temp=temp, vdd=vdd, rs_start=f"{values[0]:.6g}",
                  devices=devices, values=" ".join(f"{value:.6g}" for value in values), load=load)
    log = run(text, Path(build) / f"centering_{process}_{temp:g}")
    return sweep_lines(log, CENTRING_LINE, "centering", count)


def rs_for_current(points, target):
    """Rs that gives the target current, interpolated in log-log, and the slope -d ln(I)/d ln(Rs)."""
    if len(points) < 2 or any(rs <= 0 or current <= 0 for rs, current in points):
        raise CheckError("centering run: fewer than two points, or a value that is not positive")
    log_rs = np.log([rs for rs, _ in points])
    log_current = np.log([current for _, current in points])
    if np.any(np.diff(log_rs) <= 0) or np.any(np.diff(log_current) >= 0):
        raise CheckError("centering run: Iout does not fall as Rs rises")
    if not log_current[-1] <= math.log(target) <= log_current[0]:
        raise CheckError(f"centering run does not reach {target:.3g} A")
    rs = float(np.exp(np.interp(math.log(target), log_current[::-1], log_rs[::-1])))
    slope = float(-np.polyfit(log_rs, log_current, 1)[0])
    return rs, slope


def choose_rs(rs_ekv, rs_simulated, limit_pct=RS_LIMIT_PCT):
    """The EKV Rs where it lies within the limit of the simulated one, else the simulated one."""
    gap, within = judge(rs_ekv, rs_simulated, limit_pct)
    return (rs_ekv if within else rs_simulated), within, gap


# operating point at the simulated Rs
def rs_operating_point(devices, load, rs, build, process="tt", temp=27.0, vdd=3.3):
    """Figures of the core at an ideal Rs, with a replica of M2 whose source is on VSS."""
    by_name = {device["name"]: device for device in devices}
    missing = [name for name in ("M1", "M2") if name not in by_name]
    if missing:
        raise CheckError(f"the core has no {', '.join(missing)}")
    sense = "M2_DRAIN"
    wired = [dict(device, d=sense) if device["name"] == "M2" else device for device in devices]
    text = render("rs_op.sp.j2", process=process, temp=temp, vdd=vdd, rs=f"{rs:.6g}", devices=wired, load=load,
                  sense=sense, replica=by_name["M2"], m1=by_name["M1"], m2=by_name["M2"])
    return read_operating_point(run(text, Path(build) / f"rs_op_{process}_{temp:g}"))


def read_operating_point(log):
    found = spice.figures(log)
    missing = [name for name in OP_FIGURES if name not in found]
    if missing:
        raise CheckError(f"operating point lacks {', '.join(missing)}")
    figures = {name: found[name] for name in OP_FIGURES}
    for name in ("m1_id", "m1_gm", "m2_id", "m2_gm", "vrs", "iout"):
        if not figures[name] > 0:
            raise CheckError(f"operating point: {name} is {figures[name]!r}, not positive")
    return figures


@dataclass(frozen=True)
class GapTerm:
    cause: str
    rs_ohm: float
    note: str


def split_rs_gap(op, ispec_m1, ispec_m2, n_fit, early_m2, ibias, k, ut):
    """EKV Rs recomputed with one term at a time taken from the operating point.

    op holds the figures of rs_operating_point; early_m2 is the Early voltage Ua*L of M2.
    Returns the base value and one GapTerm per cause.
    """
    base = ekv.rs_ekv_pair(ibias, k * ibias / ispec_m1, ibias / ispec_m2, ut)
    if_m1, if_m2 = op["m1_id"] / ispec_m1, op["m2_id"] / ispec_m2
    terms = [GapTerm("IF of M1 and M2 from the operating point", ekv.rs_ekv_pair(op["m2_id"], if_m1, if_m2, ut),
                     f"IF {if_m1:.2f} and {if_m2:.2f}, I(M1)/I(M2) {op['m1_id'] / op['m2_id']:.4f}")]

    # raising M2's source by VS costs n*VS of gate voltage, with n the body factor at M2's own bias
    n_m1 = 1.0 + op["m1_gmb"] / op["m1_gm"]
    n_m2 = 1.0 + op["m2_gmb"] / op["m2_gm"]
    terms.append(GapTerm("n of M2 at its own VP", base * n_fit / n_m2,
                         f"1 + gmb/gm is {n_m2:.4f} for M2 and {n_m1:.4f} for M1, against {n_fit:.4f} fitted"))

    # M2 sees a larger VDS than M1, whose drain sits at its gate
    clm = 1.0 + (op["m2_vds"] - op["m1_vds"]) / early_m2
    terms.append(GapTerm("channel-length modulation of M2 against M1",
                         ekv.rs_ekv_pair(ibias, k * ibias / ispec_m1, ibias / ispec_m2 / clm, ut),
                         f"VDS {op['m2_vds']:.3f} V against {op['m1_vds']:.3f} V, VA {early_m2:.1f} V"))

    # gate step from IF to k*IF with both sources on VSS, M1 against the replica of M2
    step_model = n_fit * ut * (ekv.normalized_overdrive(if_m1) - ekv.normalized_overdrive(if_m2))
    step_simulated = op["vbn"] - op["replica_vg"]
    terms.append(GapTerm("gate step from IF to k*IF (mobility reduction)", base * step_simulated / step_model,
                         f"gate step {step_simulated * 1e3:.1f} mV in ngspice against {step_model * 1e3:.1f} mV"))
    return base, terms


# untrimmed current under mismatch
def mismatch_samples(devices, load, rs, build, samples=MISMATCH_SAMPLES, process="tt", temp=27.0, vdd=3.3,
                     workers=4):
    """Iout of the core with an ideal Rs in fixed-seed mismatch samples, seeds 1 to samples."""
    def one(seed):
        text = render("mismatch_op.sp.j2", process=process, temp=temp, vdd=vdd, rs=f"{rs:.6g}", seed=seed,
                      devices=devices, load=load)
        found = spice.figures(run(text, Path(build) / f"mismatch_{process}_{seed}"))
        if not found.get("iout", 0.0) > 0:
            raise CheckError(f"mismatch sample {seed}: no positive iout")
        return found["iout"]

    return spice.run_parallel(one, range(1, samples + 1), workers)


def spread(currents):
    """Sample sigma over mean of the currents."""
    if len(currents) < 2 or any(not current > 0 for current in currents):
        raise CheckError("mismatch run: fewer than two samples, or a current that is not positive")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# switch resistance in ngspice
def switch_ron(model, w_um, l_um, ng, build, process="ss", temp=125.0, vgate=3.0, vdrain=SWITCH_VDS):
    """Ron = VDS/ID of one switch with its source on the bulk."""
    text = render("switch_ron.sp.j2", model=model, w_um=f"{w_um:g}", l_um=f"{l_um:g}", ng=ng, process=process,
                  temp=f"{temp:g}", vgate=f"{vgate:g}", vdrain=f"{vdrain:g}")
    found = spice.figures(run(text, Path(build) / f"switch_ron_{process}_{temp:g}"))
    if not found.get("ron", 0.0) > 0:
        raise CheckError(f"switch Ron run gave {found.get('ron')!r}, not a positive resistance")
    return found["ron"]


# start-up resistor against ngspice
def rstar_sweep(devices, load, rs, rstar_guess, build, process="tt", temp=27.0, vdd=3.6, count=RSTAR_POINTS):
    """Points (R*, I(S3), Iout) of the core, S1 and S3 with an ideal Rs and R*."""
    values = [rstar_guess * factor for factor in np.geomspace(*RSTAR_SPAN, count)]
    text = render("rstar_sweep.sp.j2", process=process, temp=temp, vdd=vdd, rs=f"{rs:.6g}", devices=devices,
                  load=load, rstar_start=f"{values[0]:.6g}", values=" ".join(f"{value:.6g}" for value in values))
    log = run(text, Path(build) / f"rstar_{process}_{temp:g}_{vdd:g}")
    return read_rstar_sweep(log, count)


def read_rstar_sweep(text, count):
    points = sweep_lines(text, RSTAR_LINE, "rstar", count)
    for rstar, is3, iout in points:
        if rstar <= 0 or is3 <= 0 or iout <= 0:
            raise CheckError(f"R* sweep point {rstar:.6g} Ohm holds a current that is not positive")
    return points


def rstar_at_share(points, share_pct):
    """R* at which I(S3) is share_pct of Iout, interpolated in log-log between the bracketing points.

    Past the crossing S3 sinks into its leakage floor, where the share stops falling; those points are
    only required to stay below the share.
    """
    rstar = np.log([point[0] for point in points])
    share = np.log([100.0 * is3 / iout for _, is3, iout in points])
    target = math.log(share_pct)
    if np.any(np.diff(rstar) <= 0):
        raise CheckError("R* sweep: R* does not rise on every point")
    below = np.nonzero(share <= target)[0]
    if below.size == 0 or below[0] == 0:
        raise CheckError(f"R* sweep does not cross {share_pct:g} % of Iout "
                         f"({math.exp(share.max()):.3g} to {math.exp(share.min()):.3g} %)")
    crossing = int(below[0])
    if np.any(np.diff(share[:crossing + 1]) >= 0):
        raise CheckError(f"R* sweep: the S3 share does not fall on every point above {share_pct:g} %")
    if np.any(share[crossing:] > target):
        raise CheckError(f"R* sweep: the S3 share rises above {share_pct:g} % again")
    pair = slice(crossing - 1, crossing + 1)
    return float(np.exp(np.interp(target, share[pair][::-1], rstar[pair][::-1])))
