"""Sizing of volinv_betaref"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from volinv import ekv, fit, records, spice
from volinv.betaref import simcheck

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
PORTS = ["VDD", "VDD_START", "VSS", "IOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
TRIM_BITS = 5
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "wcs", "bcs")

# Resistor model cards of the kit (resistors_mod.lib, cornerRES.lib)
RESISTORS = {
    "rppd": {"rsh": {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}, "dw_um": 0.012, "end_ohm_um": 35.0,
             "tc1": 170e-6, "tc2": 0.4e-6},
    "rhigh": {"rsh": {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}, "dw_um": -0.08, "end_ohm_um": 80.0,
              "tc1": -2300e-6, "tc2": 2.1e-6},
    "rsil": {"rsh": {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}, "dw_um": 0.02, "end_ohm_um": 4.5,
             "tc1": 3100e-6, "tc2": 0.3e-6},
}
STEP_LIMIT_PCT = 3.0
# centring runs at once, as many as the mismatch samples take
RUNS_AT_ONCE = 4


class SizingError(RuntimeError):
    """Choices that no sizing can meet."""


@dataclass(frozen=True)
class Choices:
    ibias_a: float = 10e-6
    k: int = 4
    s: float = 0.25
    inversion: float = 10.0
    # M1 and M2 run near weak inversion, where the loop's own drift and the slope of Iout against Rs are
    # lower, so that the rsil share of Rs fits in the trim step (temperature study, attempt 3)
    pair_inversion: float = 1.0
    vdd_v: float = 3.3
    vdd_range_v: tuple = (3.0, 3.6)
    temps_c: tuple = (-40.0, 27.0, 125.0)
    l_nmos_um: float = 8.0
    l_pmos_um: float = 8.0
    finger_max_um: float = 20.0
    mirror_units: int = 4
    # M4 is split into units of one tall finger, and M3 has k times as many, so that the pMOS mirror
    # folds into two common-centroid rows with a unit-sized dummy at each row end.
    pmos_mirror_units: int = 4
    pmos_mirror_ng: int = 1
    s3_w_um: float = 1.0
    s3_l_um: float = 2.0
    switch_l_um: float = 0.45
    ron_share: float = 0.1
    ron_corner: str = "ss"
    ron_passes: int = 2
    # The range ends at three sigma of mismatch beyond the extreme corners, with no margin past that,
    # because a 1 % margin put the largest step at 3.18 % (ss_bcs, trim bench), past the 3 % of trim_step.
    trim_margin: float = 0.0
    mismatch_samples: int = 30
    segment_w_um: float = 2.0
    fixed_w_um: float = 2.0
    fixed_pieces: int = 4
    startup_share: float = 0.01
    # share of every Rs piece drawn in rsil, in series with its rppd part; None takes the share that
    # balances the first-order drift
    rsil_share: float = None
    rsil_w_um: float = 0.5
    rsil_piece_max_um: float = 20.0
    # a segment piece widens until it is at least this long, because its heads carry much of its value
    segment_l_min_um: float = 1.0
    # IF of M2 tried at a fixed code in the drift analysis
    drift_inversions: tuple = (1.0, 3.0, 40.0)
    rstar_w_um: float = 0.5
    rstar_pieces: int = 12
    rstar_margin: float = 1.3
    load_w_um: float = 80.0
    load_l_um: float = 8.0


def resistance(model, w_um, l_um, corner="typ", temp_c=27.0):
    """Value of one resistor piece from the kit's model card (sheet plus two heads)."""
    card = RESISTORS[model]
    delta = temp_c - 27.0
    scale = 1.0 + card["tc1"] * delta + card["tc2"] * delta**2
    body = card["rsh"][corner] * l_um / (w_um + card["dw_um"])
    return (body + 2.0 * card["end_ohm_um"] / w_um) * scale


def length_for(model, w_um, ohms):
    """Drawn length of a piece of the given value at typ and 27 C, on a 10 nm grid."""
    card = RESISTORS[model]
    body = ohms - 2.0 * card["end_ohm_um"] / w_um
    if body <= 0:
        raise SizingError(f"{ohms:.1f} Ohm is below the heads of a {w_um} um {model}")
    return round(body * (w_um + card["dw_um"]) / card["rsh"]["typ"], 2)


def piece_width(model, ohms, w_um, l_min_um, step_um=0.5):
    """The narrowest width from w_um up, in steps, at which a piece of the given value is at least l_min_um long."""
    while w_um <= 100.0:
        try:
            if length_for(model, w_um, ohms) >= l_min_um:
                return w_um
        except SizingError:
            pass
        w_um += step_um
    raise SizingError(f"{ohms:.1f} Ohm of {model} is shorter than {l_min_um} um at any width up to 100 um")


def fingers(w_um, finger_max_um):
    count = max(1, math.ceil(w_um / finger_max_um - 1e-9))
    return count, round(w_um / count, 2) * count


def bias_current(rs_ohm, ispec2, k, ut):
    """Ibias that solves Rs*I = UT*(v(k*I/Ispec) - v(I/Ispec))."""
    def mismatch(current):
        return rs_ohm * current - ekv.rs_ekv(current, k, current / ispec2, ut) * current
    return brentq(mismatch, 1e-9, 1e-3, xtol=1e-15)


def size(table, choices=Choices(), build="build/size"):
    """Design record and sizing notes of volinv_betaref from a fitted EKV table."""
    c = choices
    ut = ekv.thermal_voltage(27.0)
    notes = []
    n_m = table.lookup(NMOS, "tt", 27.0, c.l_nmos_um)
    p_m = table.lookup(PMOS, "tt", 27.0, c.l_pmos_um)
    mos = []

    def add(name, model, w_um, l_um, units, d, g, s, b, ng=None):
        if ng is None:
            ng, w_um = fingers(w_um, c.finger_max_um)
        else:
            w_um = round(w_um / ng, 2) * ng
        mos.append({"name": name, "model": model, "w_um": w_um, "l_um": l_um, "ng": ng, "units": units,
                    "d": d, "g": g, "s": s, "b": b})

    # mirror devices at the chosen IF
    pair_if = c.pair_inversion
    wl_n = ekv.aspect_ratio(c.ibias_a, pair_if, n_m.n, n_m.kp_a_per_v2, ut)
    wl_p = ekv.aspect_ratio(c.ibias_a, c.inversion, p_m.n, p_m.kp_a_per_v2, ut)
    w_m12 = wl_n * c.l_nmos_um / c.mirror_units
    w_m34 = wl_p * c.l_pmos_um
    notes.append(("W/L of M1 and M2", f"{wl_n:.3f}",
                  f"W/L = Ibias/(2*n*kp*IF*UT^2), nMOS, IF {pair_if:g} for M2, k*IF for M1"))
    notes.append(("W/L of M4 (M3 has k times its units)", f"{wl_p:.3f}", "W/L = Ibias/(2*n*kp*IF*UT^2), pMOS, IF 10"))
    notes.append((f"gm/ID of M2 at IF {pair_if:g}", f"{ekv.gm_over_id(pair_if, n_m.n, ut):.2f} /V",
                  "gm/ID = 2/(n*UT*(1 + sqrt(1 + 4*IF)))"))
    w_m4 = w_m34 / c.pmos_mirror_units
    add("M4", PMOS, w_m4, c.l_pmos_um, c.pmos_mirror_units, "VBP", "VBP", "VDD", "VDD", c.pmos_mirror_ng)
    add("M3", PMOS, w_m4, c.l_pmos_um, c.k * c.pmos_mirror_units, "VBN", "VBP", "VDD", "VDD", c.pmos_mirror_ng)
    add("M1", NMOS, w_m12, c.l_nmos_um, c.mirror_units, "VBN", "VBN", "VSS", "VSS")
    add("M2", NMOS, w_m12, c.l_nmos_um, c.mirror_units, "VBP", "VBN", "VRS", "VSS")
    add("MO", NMOS, w_m12 * c.mirror_units / c.k, c.l_nmos_um, 1, "IOUT", "VBN", "VSS", "VSS")
    add("S1", NMOS, w_m12 * c.mirror_units * c.s / c.k, c.l_nmos_um, 1, "VX", "VBN", "VSS", "VSS")
    add("S3", NMOS, c.s3_w_um, c.s3_l_um, 1, "VDD_START", "VX", "VBN", "VSS")
    bench = {"load_model": PMOS, "load_w_um": c.load_w_um, "load_l_um": c.load_l_um,
             "load_ng": fingers(c.load_w_um, c.finger_max_um)[0]}

    # source resistor from the fitted Ispec of M1 and M2, against the Rs that gives Iout in ngspice
    m1, m2 = (next(device for device in mos if device["name"] == name) for name in ("M1", "M2"))
    ispec_m1, ispec_m2 = (n_m.ispec_sq_a * device["w_um"] * device["units"] / device["l_um"] for device in (m1, m2))
    rs_ekv = ekv.rs_ekv_pair(c.ibias_a, c.k * c.ibias_a / ispec_m1, c.ibias_a / ispec_m2, ut)
    rs_square = ekv.rs_square_law(c.ibias_a, c.k, n_m.kp_a_per_v2, wl_n)
    notes.append(("Ispec of M1 and M2", f"{ispec_m1 * 1e6:.4f} and {ispec_m2 * 1e6:.4f} uA",
                  "fitted Ispec at W/L 1 times the drawn W/L, tt 27 C"))
    notes.append(("Rs, EKV form", f"{rs_ekv / 1e3:.3f} kOhm",
                  "Rs*Ibias = UT*(v(k*Ibias/Ispec1) - v(Ibias/Ispec2)), v = 2*q + ln(q)"))
    notes.append(("Rs, square-law form", f"{rs_square / 1e3:.3f} kOhm", "Ibias = 2*(sqrt(k) - 1)^2/(kp*(W/L)*Rs^2)"))
    core = [device for device in mos if device["name"] in ("M1", "M2", "M3", "M4", "MO")]
    load = {"model": bench["load_model"], "w": f"{c.load_w_um:g}", "l": f"{c.load_l_um:g}", "ng": bench["load_ng"]}
    points = simcheck.centring(core, load, rs_ekv, build)
    rs_simulated, slope = simcheck.rs_for_current(points, c.ibias_a)
    rs, rs_from_ekv, rs_gap = simcheck.choose_rs(rs_ekv, rs_simulated)
    notes.append(("Rs, ngspice", f"{rs_simulated / 1e3:.3f} kOhm",
                  f"op of the sized core with an ideal Rs, tt 27 C, Iout {c.ibias_a * 1e6:g} uA; "
                  f"the EKV form lies {rs_gap:+.1f} % from it"))
    notes.append(("d ln(Iout)/d ln(Rs)", f"{slope:.2f}", "same run, over 0.7 to 1.5 times the EKV Rs"))

    # split the gap, one term at a time from the operating point at the ngspice Rs
    op = simcheck.rs_operating_point(core, load, rs_simulated, build)
    early = n_m.ua_v_per_um * m2["l_um"]
    base, terms = simcheck.split_rs_gap(op, ispec_m1, ispec_m2, n_m.n, early, c.ibias_a, c.k, ut)
    split = []
    for term in terms:
        change = simcheck.gap_pct(term.rs_ohm, base)
        split.append(change)
        notes.append((f"Rs gap: {term.cause}", f"{term.rs_ohm / 1e3:.3f} kOhm ({change:+.1f} %)", term.note))
    whole = simcheck.gap_pct(rs_simulated, rs_ekv)
    notes.append(("Rs gap: sum of the terms", f"{sum(split):+.1f} %",
                  f"against {whole:+.1f} % from the EKV form to ngspice; {whole - sum(split):+.1f} % is not split"))
    if rs_from_ekv:
        notes.append(("Rs used", f"{rs / 1e3:.3f} kOhm", f"the EKV form, within {simcheck.RS_LIMIT_PCT:g} % of ngspice"))
    else:
        notes.append(("Rs used", f"{rs / 1e3:.3f} kOhm",
                      f"the ngspice centring run, because the EKV form lies more than {simcheck.RS_LIMIT_PCT:g} % "
                      "from it"))

    # Rs for Ibias at every MOS corner, and the untrimmed spread under mismatch
    needed = {"tt": (rs_simulated, slope)}
    found = spice.run_parallel(lambda corner: centred(core, load, rs_simulated, build, c.ibias_a, process=corner),
                               MOS_CORNERS[1:], RUNS_AT_ONCE)
    needed.update(zip(MOS_CORNERS[1:], found))
    samples = simcheck.mismatch_samples(core, load, rs, build, samples=c.mismatch_samples)
    sigma_i = simcheck.spread(samples)
    sigma_r = sigma_i / slope
    notes.append(("Rs for Ibias at the MOS corners",
                  ", ".join(f"{corner} {value / 1e3:.3f}" for corner, (value, _) in needed.items()) + " kOhm",
                  "ngspice centring of the sized core at each corner, typical resistors, 27 C"))
    notes.append(("untrimmed Iout spread under mismatch", f"{100 * sigma_i:.3f} % (sigma/mean)",
                  f"{c.mismatch_samples} fixed-seed samples (seeds 1 to {c.mismatch_samples}) of the core with an "
                  f"ideal Rs, tt 27 C; {100 * sigma_r:.3f} % of Rs after the slope"))

    # drift at a fixed code to first order, and the share of Rs in rsil that cancels it
    points = drift_points(core, load, needed, c, build)
    balanced = balancing_share(points)
    share = balanced if c.rsil_share is None else c.rsil_share
    if share:
        notes.append(("share of every Rs piece in rsil", f"{100 * share:.1f} %",
                      "the least worst first-order drift at a fixed code over -40 to 125 C (section Drift at a fixed "
                      "code)" if c.rsil_share is None else "chosen"))

    # trim ladder over every corner, three sigma of mismatch and a margin at both ends
    lowest, highest = trim_range(needed, sigma_r, c.trim_margin, share)
    codes = 2**TRIM_BITS - 1
    step_eff = (highest - lowest) / codes
    if share:
        range_note = ("least corner Rs/scale(wcs)*(1 - 3 sigma)*(1 - margin) to greatest corner Rs/scale(bcs)*"
                      f"(1 + 3 sigma)*(1 + margin), margin {100 * c.trim_margin:g} %, scale being the sheet change of "
                      f"a piece {100 * share:.1f} % in rsil ({sheet_scale('wcs', share):.4f} and "
                      f"{sheet_scale('bcs', share):.4f})")
    else:
        range_note = ("least corner Rs*rsh(typ)/rsh(wcs)*(1 - 3 sigma)*(1 - margin) to greatest corner "
                      f"Rs*rsh(typ)/rsh(bcs)*(1 + 3 sigma)*(1 + margin), margin {100 * c.trim_margin:g} %")
    notes.append(("trim range", f"{lowest / 1e3:.3f} to {highest / 1e3:.3f} kOhm", range_note))
    notes.append(("effective LSB", f"{step_eff:.1f} Ohm", "(highest - lowest)/31"))
    notes.append(("code at Rs", f"{(highest - rs) / step_eff:.1f}", "the tt code with typical resistors"))
    trim_rows = trim_over_corners(needed, lowest, highest, step_eff, sigma_r, c.ibias_a, share)
    step_pct = max(row["step_pct"] for row in trim_rows)
    worst_step = max(trim_rows, key=lambda row: row["step_pct"])
    notes.append(("largest step", f"{step_pct:.2f} % of Ibias",
                  f"at {worst_step['corner']}, Iout*slope*LSB/Rs at code 31; the trim table below gives every corner"))

    # drift at a fixed code, to first order, before any bench runs
    drift = drift_analysis(c, core, load, needed, sigma_r, pair_if, n_m, ut, build, points, share, balanced)

    # switch Ron from ngspice at its worst, binary-weighted so Ron only offsets Rs
    unit = step_eff / (1 - c.ron_share)
    ron0 = c.ron_share * unit
    worst = table.lookup(NMOS, c.ron_corner, max(c.temps_c), c.switch_l_um)
    overdrive = min(c.vdd_range_v) - worst.vt0_v
    w_switch0 = c.switch_l_um / (worst.kp_a_per_v2 * overdrive * ron0)
    for _ in range(c.ron_passes):
        ng, w_drawn = fingers(w_switch0, c.finger_max_um)
        ron_simulated = simcheck.switch_ron(NMOS, w_drawn, c.switch_l_um, ng, build, process=c.ron_corner,
                                            temp=max(c.temps_c), vgate=min(c.vdd_range_v))
        w_switch0 = w_drawn * ron_simulated / ron0
    notes.append(("Ron of SW0", f"{ron0:.1f} Ohm",
                  f"{100 * c.ron_share:g} % of the LSB piece, {c.ron_corner} {max(c.temps_c):g} C, gate at "
                  f"{min(c.vdd_range_v):g} V; W from ngspice Ron = VDS/ID at VDS 5 mV, {c.ron_passes} passes, the "
                  f"last giving {ron_simulated:.1f} Ohm at W {w_drawn:g} um; SWi has 2^i*Ron"))
    rppd_share = 1.0 - share
    segment_w = piece_width("rppd", rppd_share * unit, c.segment_w_um, c.segment_l_min_um)
    segment_l = length_for("rppd", segment_w, rppd_share * unit)
    unit_drawn = resistance("rppd", segment_w, segment_l)
    fixed = lowest - codes * ron0
    fixed_l = length_for("rppd", c.fixed_w_um, rppd_share * fixed / c.fixed_pieces)
    notes.append(("LSB piece", f"{unit_drawn:.1f} Ohm",
                  f"rppd w {segment_w:g} um l {segment_l} um, R = rsh*l/(w + 0.012) + 70/w"
                  + (f", widened from {c.segment_w_um:g} um to be at least {c.segment_l_min_um:g} um long"
                     if segment_w > c.segment_w_um else "")))
    notes.append(("fixed part", f"{c.fixed_pieces * resistance('rppd', c.fixed_w_um, fixed_l) / 1e3:.3f} kOhm",
                  "lowest Rs - 31*Ron0" + (", its rppd part" if share else "")))
    segment_sil_l = fixed_sil_l = fixed_sil_pieces = None
    if share:
        segment_sil_l = length_for("rsil", c.rsil_w_um, share * unit)
        fixed_sil_pieces = math.ceil(length_for("rsil", c.rsil_w_um, share * fixed) / c.rsil_piece_max_um)
        fixed_sil_l = length_for("rsil", c.rsil_w_um, share * fixed / fixed_sil_pieces)
        notes.append(("LSB piece in rsil", f"{resistance('rsil', c.rsil_w_um, segment_sil_l):.1f} Ohm",
                      f"rsil w {c.rsil_w_um} um l {segment_sil_l} um in series with every rppd piece of a segment, "
                      "R = rsh*l/(w + 0.02) + 9/w"))
        notes.append(("fixed part in rsil",
                      f"{fixed_sil_pieces * resistance('rsil', c.rsil_w_um, fixed_sil_l) / 1e3:.3f} kOhm",
                      f"{fixed_sil_pieces} pieces of rsil w {c.rsil_w_um} um l {fixed_sil_l} um"))
    nodes = ["VSS"] + [f"RS{bit + 1}" for bit in range(TRIM_BITS)]
    for bit in range(TRIM_BITS):
        add(f"SW{bit}", NMOS, w_switch0 / 2**bit, c.switch_l_um, 1, nodes[bit + 1], f"TRIM{bit}", nodes[bit], "VSS")

    # start-up resistor above the worst bound at the 27 C code, every MOS corner
    bounds = []
    for corner in MOS_CORNERS:
        trimmed = table.lookup(NMOS, corner, 27.0, c.l_nmos_um)
        ispec27 = ekv.specific_current(trimmed.n, trimmed.kp_a_per_v2, wl_n, ut)
        rs_trim = ekv.rs_ekv(c.ibias_a, c.k, c.ibias_a / ispec27, ut)
        for temp in c.temps_c:
            ut_t = ekv.thermal_voltage(temp)
            n_t = table.lookup(NMOS, corner, temp, c.l_nmos_um)
            s3_t = table.lookup(NMOS, corner, temp, c.s3_l_um)
            ispec_t = ekv.specific_current(n_t.n, n_t.kp_a_per_v2, wl_n, ut_t)
            iout = bias_current(rs_trim * temperature_scale(temp, share), ispec_t, c.k, ut_t)
            vgs_m1 = ekv.gate_voltage(c.k * iout, ispec_t, n_t.n, n_t.vt0_v, ut_t)
            for vdd in c.vdd_range_v:
                bound = ekv.rstar_min_ekv(vdd, vgs_m1, c.s * iout, c.startup_share * iout, c.s3_w_um / c.s3_l_um,
                                          s3_t.n, s3_t.kp_a_per_v2, s3_t.vt0_v, ut_t)
                drawn = bound / (1 + card_tc("rhigh", temp)) * RESISTORS["rhigh"]["rsh"]["typ"] / RESISTORS["rhigh"]["rsh"]["bcs"]
                bounds.append((drawn, bound, temp, vdd, corner, iout, vgs_m1))
    for corner in MOS_CORNERS:
        drawn, bound, temp, vdd, _, iout, vgs_m1 = max((row for row in bounds if row[4] == corner),
                                                         key=lambda row: row[0])
        notes.append((f"worst R* bound at {corner}", f"{bound / 1e3:.0f} kOhm",
                      f"{temp:g} C, {vdd} V, Iout {iout * 1e6:.2f} uA at the 27 C code, VGS(M1) {vgs_m1:.3f} V; "
                      f"drawn {drawn / 1e3:.0f} kOhm with bcs and TC"))
    drawn_bound, bound, bound_temp, bound_vdd, bound_corner, _, _ = setting_condition(bounds)
    notes.append(("R* bound, setting condition", f"{bound_corner}, {bound_temp:g} C, {bound_vdd} V",
                  "the greatest drawn bound over every MOS corner, -40 to 125 C and 3.0 to 3.6 V"))

    # the same bound in ngspice, at the condition that sets it
    startup = [device for device in mos if device["name"] in ("M1", "M2", "M3", "M4", "MO", "S1", "S3")]
    rs_corner = needed[bound_corner][0]
    sweep = simcheck.rstar_sweep(startup, load, rs_corner * temperature_scale(bound_temp, share), bound, build,
                                 process=bound_corner, temp=bound_temp, vdd=bound_vdd)
    rstar_simulated = simcheck.rstar_at_share(sweep, 100 * c.startup_share)
    rstar_gap, rstar_within = simcheck.judge(bound, rstar_simulated, simcheck.RSTAR_LIMIT_PCT)
    verdict = "within" if rstar_within else "a miss, over"
    notes.append((f"R* bound in ngspice at {bound_corner}, {bound_temp:g} C, {bound_vdd} V",
                  f"{rstar_simulated / 1e3:.0f} kOhm",
                  f"ideal R* swept with the sized core, S1 and S3 until I(S3) is {100 * c.startup_share:g} % of "
                  f"Iout; the EKV bound lies {rstar_gap:+.1f} % from it, {verdict} {simcheck.RSTAR_LIMIT_PCT:g} %"))
    rstar = drawn_bound * c.rstar_margin
    rstar_l = length_for("rhigh", c.rstar_w_um, rstar / c.rstar_pieces)
    notes.append(("R* drawn", f"{c.rstar_pieces * resistance('rhigh', c.rstar_w_um, rstar_l) / 1e3:.0f} kOhm",
                  f"worst drawn bound times {c.rstar_margin}, rhigh w {c.rstar_w_um} um, {c.rstar_pieces} pieces of l {rstar_l} um"))

    res = []

    def chain(name, w_um, l_um, units, plus, minus, sil_l_um, sil_units):
        if not share:
            res.append({"name": name, "model": "rppd", "w_um": w_um, "l_um": l_um, "units": units,
                        "plus": plus, "minus": minus})
            return
        res.append({"name": name, "model": "rppd", "w_um": w_um, "l_um": l_um, "units": units,
                    "plus": plus, "minus": f"{plus}_SIL"})
        res.append({"name": f"{name}_SIL", "model": "rsil", "w_um": c.rsil_w_um, "l_um": sil_l_um,
                    "units": sil_units, "plus": f"{plus}_SIL", "minus": minus})

    chain("RFIX", c.fixed_w_um, fixed_l, c.fixed_pieces, "VRS", nodes[-1], fixed_sil_l, fixed_sil_pieces)
    for bit in reversed(range(TRIM_BITS)):
        chain(f"RSEG{bit}", segment_w, segment_l, 2**bit, nodes[bit + 1], nodes[bit], segment_sil_l, 2**bit)
    res.append({"name": "RSTAR", "model": "rhigh", "w_um": c.rstar_w_um, "l_um": rstar_l, "units": c.rstar_pieces,
                "plus": "VDD", "minus": "VX"})

    block = {"name": "volinv_betaref", "ports": PORTS, "ibias_a": c.ibias_a, "k": c.k, "s": c.s,
             "if_target": c.inversion, "vdd_v": c.vdd_v}
    figures = {"rs_ekv_ohm": round(rs_ekv, 1), "rs_square_ohm": round(rs_square, 1),
               "rs_simulated_ohm": round(rs_simulated, 1), "rs_gap_pct": round(rs_gap, 2),
               "rs_source": "ekv" if rs_from_ekv else "centring", "rs_ohm": round(rs, 1),
               "centring_slope": round(slope, 4),
               "trim_lsb_ohm": round(step_eff, 2), "trim_sigma_pct": round(100 * sigma_i, 3),
               "trim_margin_low_codes": round(min(row["below"] for row in trim_rows), 2),
               "trim_margin_high_codes": round(min(row["above"] for row in trim_rows), 2),
               "ron0_ohm": round(ron0, 2), "ron0_simulated_ohm": round(ron_simulated, 2),
               "rstar_bound_ohm": round(drawn_bound, 0), "rstar_ekv_ohm": round(bound, 0),
               "rstar_condition": f"{bound_corner} {bound_temp:g} C {bound_vdd:g} V",
               "rstar_simulated_ohm": round(rstar_simulated, 0), "rstar_gap_pct": round(rstar_gap, 2),
               "rstar_within": rstar_within, "step_max_pct_predicted": round(step_pct, 3)}
    if pair_if != c.inversion:
        figures["pair_if"] = pair_if
    if share:
        figures["rsil_share"] = round(share, 4)
    return {"block": block, "bench": bench, "mos": mos, "res": res, "sizing": figures, "trim": trim_rows,
            "drift": drift}, notes


def centred(devices, load, rs_guess, build, ibias, process="tt", temp=27.0):
    return simcheck.rs_for_current(simcheck.centring(devices, load, rs_guess, build, process=process, temp=temp),
                                   ibias)


def drift_points(core, load, needed, choices, build):
    """(Rs for Ibias, slope) of the core at tt at every temperature of the choices, from centring runs."""
    c = choices
    temps = sorted(set(c.temps_c) | {27.0})
    found = spice.run_parallel(lambda temp: needed["tt"] if temp == 27.0 else
                               centred(core, load, needed["tt"][0], build, c.ibias_a, temp=temp), temps, RUNS_AT_ONCE)
    return dict(zip(temps, found))


def drift_analysis(choices, core, load, needed, sigma_r, pair_if, n_m, ut, build, points, sizing_share, share):
    """First-order drift at a fixed code of the sizing and of the candidates that could cancel it.

    The candidates are an rsil share of every Rs piece, the largest share whose re-sized ladder keeps the
    predicted step within the limit, and M1 and M2 at other inversion factors.
    """
    c = choices
    temps = sorted(points)
    candidates = []

    def add(name, change, share, inversion, found, step):
        candidates.append({"name": name, "change": change, "share": share, "inversion": inversion,
                           "points": found, "drift": fixed_code_drift(found, share), "step_pct": step})

    add("sizing", "this sizing", sizing_share, pair_if, points,
        largest_step(needed, sigma_r, c.trim_margin, sizing_share, c.ibias_a))
    if share != sizing_share:
        add("rsil share", f"{100 * share:.1f} % of every Rs piece in rsil", share, pair_if, points,
            largest_step(needed, sigma_r, c.trim_margin, share, c.ibias_a))
    allowed = [index / 1000 for index in range(1001)
               if largest_step(needed, sigma_r, c.trim_margin, index / 1000, c.ibias_a) <= STEP_LIMIT_PCT]
    if allowed:
        most = max(allowed)
        add("rsil share within the step", f"{100 * most:.1f} % of every Rs piece in rsil", most, pair_if, points,
            largest_step(needed, sigma_r, c.trim_margin, most, c.ibias_a))

    # M1 and M2 at other inversion factors, every other device kept
    wl = ekv.aspect_ratio(c.ibias_a, pair_if, n_m.n, n_m.kp_a_per_v2, ut)
    variants = []
    for inversion in (value for value in c.drift_inversions if value != pair_if):
        scale = ekv.aspect_ratio(c.ibias_a, inversion, n_m.n, n_m.kp_a_per_v2, ut) / wl
        devices = []
        for device in core:
            if device["model"] == NMOS:
                ng, w_um = fingers(device["w_um"] * scale, c.finger_max_um)
                device = dict(device, w_um=w_um, ng=ng)
            devices.append(device)
        guess = needed["tt"][0] * ekv.rs_ekv(c.ibias_a, c.k, inversion, ut) / ekv.rs_ekv(c.ibias_a, c.k, pair_if, ut)
        variants.append((inversion, scale, devices, Path(build) / f"if_{inversion:g}", guess))

    # centre each variant at tt 27 C, then run its other temperatures and corners from there
    centres = spice.run_parallel(lambda variant: centred(variant[2], load, variant[4], variant[3], c.ibias_a),
                                 variants, RUNS_AT_ONCE)
    conditions = [{"temp": temp} for temp in temps if temp != 27.0] + [{"process": corner}
                                                                        for corner in MOS_CORNERS[1:]]
    runs = [(variant, centre, condition) for variant, centre in zip(variants, centres) for condition in conditions]
    results = iter(spice.run_parallel(
        lambda run: centred(run[0][2], load, run[1][0], run[0][3], c.ibias_a, **run[2]), runs, RUNS_AT_ONCE))
    for (inversion, scale, _, _, _), centre in zip(variants, centres):
        found, corners = {27.0: centre}, {"tt": centre}
        for condition in conditions:
            if "temp" in condition:
                found[condition["temp"]] = next(results)
            else:
                corners[condition["process"]] = next(results)
        add(f"IF {inversion:g}", f"M1 and M2 at IF {inversion:g} (W scaled by {scale:.3f})", sizing_share,
            inversion, found, largest_step(corners, sigma_r, c.trim_margin, sizing_share, c.ibias_a))
    return {"share": share, "candidates": candidates}


def sheet_scale(res_corner, share=0.0):
    """Value of a piece at a resistor corner over its typical value, with a share of it drawn in rsil."""
    rppd, rsil = RESISTORS["rppd"]["rsh"], RESISTORS["rsil"]["rsh"]
    return (1.0 - share) * rppd[res_corner] / rppd["typ"] + share * rsil[res_corner] / rsil["typ"]


def temperature_scale(temp_c, share=0.0):
    """Value of a piece at a temperature over its 27 C value, with a share of it drawn in rsil."""
    return 1.0 + (1.0 - share) * card_tc("rppd", temp_c) + share * card_tc("rsil", temp_c)


def trim_range(needed, sigma_r, margin, share=0.0):
    """Lowest and highest Rs of the ladder: every corner, three sigma of mismatch and the margin."""
    rs_low = min(value for value, _ in needed.values())
    rs_high = max(value for value, _ in needed.values())
    lowest = rs_low / sheet_scale("wcs", share) * (1 - 3 * sigma_r) * (1 - margin)
    highest = rs_high / sheet_scale("bcs", share) * (1 + 3 * sigma_r) * (1 + margin)
    return lowest, highest


def fixed_code_drift(points, share=0.0):
    """Change of Iout in % at each temperature with Rs held at the 27 C code, to first order.

    points maps a temperature to (Rs for Ibias, -d ln(Iout)/d ln(Rs)) from ideal-Rs centring runs. The part
    keeps the Rs that gives Ibias at 27 C, which its pieces scale with temperature, and Iout follows
    (Rs for Ibias/Rs)^slope at each temperature.
    """
    if 27.0 not in points:
        raise SizingError("the drift needs the centring run at 27 C")
    rs27 = points[27.0][0]
    return {temp: 100.0 * ((rs / (rs27 * temperature_scale(temp, share))) ** slope - 1.0)
            for temp, (rs, slope) in points.items() if temp != 27.0}


def worst_drift(drift):
    return max(drift.values(), key=abs)


def balancing_share(points, grid=1000):
    """Share of every Rs piece in rsil that gives the least worst first-order drift."""
    return min((index / grid for index in range(grid + 1)),
               key=lambda share: abs(worst_drift(fixed_code_drift(points, share))))


def largest_step(needed, sigma_r, margin, share, ibias=10e-6):
    """Largest predicted step of a ladder re-sized for a share in rsil, in % of Ibias."""
    lowest, highest = trim_range(needed, sigma_r, margin, share)
    rows = trim_over_corners(needed, lowest, highest, (highest - lowest) / (2**TRIM_BITS - 1), sigma_r, ibias,
                             share)
    return max(row["step_pct"] for row in rows)


def trim_over_corners(needed, lowest, highest, step, sigma_r, ibias, share=0.0):
    """Code, margins and largest step of the ladder at each of the fifteen corners, at 27 C.

    needed maps a MOS corner to (Rs for Ibias, -d ln(Iout)/d ln(Rs)) at typical resistors. A resistor corner
    scales every drawn piece by its sheet resistance, so it needs the drawn value Rs*rsh(typ)/rsh(corner).
    A share in rsil scales with the sheet of the mix.
    """
    codes = 2**TRIM_BITS - 1
    rows = []
    for corner, (rs_needed, slope) in needed.items():
        for res in RES_CORNERS:
            scale = sheet_scale(res, share)
            code = (highest - rs_needed / scale) / step
            smallest = lowest * scale
            step_pct = 100 * slope * step * scale / smallest * (smallest / rs_needed) ** -slope
            rows.append({"corner": f"{corner}_{res}", "code": code, "below": code, "above": codes - code,
                         "sigma_codes": sigma_r * rs_needed / scale / step, "step_pct": step_pct})
    for row in rows:
        if not 0 <= row["code"] <= codes:
            raise SizingError(f"{row['corner']} needs code {row['code']:.1f}, outside 0 to {codes}")
    return rows


def setting_condition(bounds):
    """The row (drawn, bound, temperature, supply, ...) with the greatest drawn R*."""
    worst = max(bounds, key=lambda row: row[0], default=None)
    if worst is None or worst[0] <= 0:
        raise SizingError("S3 stays below its share with no R* at every condition, so the R* bound is not set")
    return worst


def card_tc(model, temp_c):
    card = RESISTORS[model]
    delta = temp_c - 27.0
    return card["tc1"] * delta + card["tc2"] * delta**2


def record_text(record, source):
    lines = [f"# Generated by volinv.betaref.size from {source}; do not edit, run make size.",
             "# The schematic, layout and benches of volinv_betaref read this record.", ""]
    for table in ("block", "bench", "sizing"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {records.value_text(value)}" for key, value in record[table].items()]
        lines.append("")
    for kind in ("mos", "res"):
        for entry in record[kind]:
            lines.append(f"[[{kind}]]")
            lines += [f"{key} = {records.value_text(value)}" for key, value in entry.items()]
            lines.append("")
    return "\n".join(lines)


def report_text(record, notes, source):
    lines = [f"<!-- Generated by volinv.betaref.size from {source}; do not edit -->", "",
             "# Sizing of volinv_betaref", "",
             "Every number below comes from the charge-based EKV relations with the fitted tt parameters at 27 C "
             f"({source}), except the rows that name ngspice. Those come from the sizing's own runs of the sized "
             "devices with an ideal Rs or R*, which exist only in those decks (build/size). The design record "
             "designs/betaref.toml holds the resulting devices.", "",
             "The Rs gap rows recompute the EKV Rs with one term at a time taken from the operating point at the "
             "ngspice Rs. Each gives its value and its change against the EKV form.", "",
             "| quantity | value | from |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {source_note} |" for name, value, source_note in notes]
    if record.get("drift"):
        lines += drift_section(record["drift"])
    lines += ["", "## Trim over corners", "",
              "The ladder must reach the Rs that gives Ibias at every corner at 27 C. The code below is where "
              "each corner lands, the margins are the codes left below and above it, and three sigma of the "
              "untrimmed mismatch spread is given in codes beside them. The step is the largest change of Iout "
              "between adjacent codes, which is found at code 31, in % of Ibias.", "",
              "| corner | code | margin below (codes) | margin above (codes) | 3 sigma of mismatch (codes) "
              "| largest step (%) |", "|---|---|---|---|---|---|"]
    lines += [f"| {row['corner']} | {row['code']:.1f} | {row['below']:.1f} | {row['above']:.1f} | "
              f"{3 * row['sigma_codes']:.1f} | {row['step_pct']:.2f} |" for row in record["trim"]]
    lines += ["", "## Devices", "", "| device | model | W (um) | L (um) | fingers | units | D G S B |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {m['name']} | {m['model']} | {m['w_um']:g} | {m['l_um']:g} | {m['ng']} | {m['units']} | "
              f"{m['d']} {m['g']} {m['s']} {m['b']} |" for m in record["mos"]]
    lines += ["", "| resistor | model | W (um) | L (um) | pieces in series | value (typ, 27 C) |", "|---|---|---|---|---|---|"]
    lines += [f"| {r['name']} | {r['model']} | {r['w_um']:g} | {r['l_um']:g} | {r['units']} | "
              f"{r['units'] * resistance(r['model'], r['w_um'], r['l_um']) / 1e3:.3f} kOhm |" for r in record["res"]]
    return "\n".join(lines) + "\n"


def drift_section(drift):
    temps = sorted(temp for temp in drift["candidates"][0]["drift"])
    cold, hot = temps[0], temps[-1]
    lines = ["", "## Drift at a fixed code", "",
             "The part keeps the code that trims it at 27 C, so its Iout moves with temperature as the loop's own "
             "term and the temperature coefficient of Rs allow. Each row below is a first-order prediction made "
             "before any bench runs. Ideal-Rs centring runs of the core (tt, 3.3 V) give, at each temperature, the "
             "Rs that gives Ibias and the slope -d ln(Iout)/d ln(Rs), and Iout follows (Rs for Ibias/Rs(T))^slope "
             "with Rs(T) the 27 C value scaled by the cards' TC1 and TC2 (rppd "
             f"{RESISTORS['rppd']['tc1'] * 1e6:.0f} ppm/K, rsil {RESISTORS['rsil']['tc1'] * 1e6:.0f} ppm/K). The step "
             "is the largest step of a ladder re-sized for the candidate over the fifteen corners and three sigma of "
             f"mismatch, against the {STEP_LIMIT_PCT:g} % of trim_step.", "",
             f"| candidate | change | Rs in rsil (%) | IF of M2 | Iout at {cold:g} C (%) | Iout at {hot:g} C (%) "
             "| largest step (%) |", "|---|---|---|---|---|---|---|"]
    for row in drift["candidates"]:
        lines.append(f"| {row['name']} | {row['change']} | {100 * row['share']:.1f} | {row['inversion']:g} | "
                     f"{row['drift'][cold]:+.1f} | {row['drift'][hot]:+.1f} | {row['step_pct']:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="volinv size", description=__doc__)
    parser.add_argument("--table", default="data/ekv/sg13_hv.csv")
    parser.add_argument("--out", default="designs/betaref.toml")
    parser.add_argument("--report", default="doc/sizing_report.md")
    arguments = parser.parse_args(argv)
    try:
        table = fit.load_table(arguments.table)
        record, notes = size(table)
    except (fit.TableError, fit.MissingRowError, SizingError, simcheck.CheckError, ValueError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(record_text(record, arguments.table))
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(report_text(record, notes, arguments.table))
    print(f"size: wrote {arguments.out} and {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
