"""EKV fit"""

import math
import os
import re
import shlex
import shutil
from xml.etree import ElementTree
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

from volinv import ekv, fit

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fit_nmos_tt_27C_L4u"
CASE_SPEC = fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 4.0)
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"
UT = ekv.thermal_voltage(27.0)


def synthetic_sweep(n=1.35, ispec=3e-6, vt0=0.6, leakage=0.0, step=1e-3):
    # Charge-based EKV written out here with Lambert W, apart from volinv.ekv: IF = q^2 + q, VP/UT = 2q + ln(q)
    voltage = np.arange(0.0, 3.3 + step / 2, step)
    overdrive = (voltage - vt0) / (n * UT)
    charge = lambertw(2.0 * np.exp(overdrive)).real / 2.0
    factor = charge**2 + charge
    current = ispec * factor
    gm = current * ekv.gm_over_id(factor, n, UT)
    return voltage, current + leakage, gm


def charge_overdrive(factor):
    charge = (math.sqrt(1.0 + 4.0 * factor) - 1.0) / 2.0
    return 2.0 * charge + math.log(charge)


def case_sweeps():
    return (fit.read_sweep(CASE / "sweep_vg.txt", ["id", "gm"]),
            fit.read_sweep(CASE / "sweep_vd.txt", ["id", "gds"]))


def sample_row(**changes):
    values = dict(device="sg13_hv_nmos", corner="tt", temp_c=27.0, l_um=8.0, n=1.37, kp_a_per_v2=155e-6,
                  ispec_sq_a=2.86e-7, vt0_v=0.596, ua_v_per_um=17.0, residual_pct=4.0)
    values.update(changes)
    return fit.FitRow(**values)


# fit synthetic EKV curves
def test_synthetic_curve_recovers_n_and_ispec():
    voltage, current, gm = synthetic_sweep()
    curve = fit.fit_gm_over_id(current, gm, UT)
    print(f"synthetic fit n {curve.n:.4f} Ispec {curve.ispec:.4e} A residual {curve.residual_pct:.3f} %")
    assert abs(curve.n / 1.35 - 1) < 0.02
    assert abs(curve.ispec / 3e-6 - 1) < 0.02


def test_synthetic_curve_with_leakage_floor():
    # leakage holds gm/ID down at the bottom, so its greatest value lies inside the sweep, not at its start
    voltage, current, gm = synthetic_sweep(n=1.5, ispec=1e-7, leakage=1e-15)
    ratio = gm / current
    assert int(np.argmax(ratio)) > 0
    curve = fit.fit_gm_over_id(current, gm, UT)
    print(f"leaky synthetic fit n {curve.n:.4f} Ispec {curve.ispec:.4e} A")
    assert abs(curve.n / 1.5 - 1) < 0.02
    assert abs(curve.ispec / 1e-7 - 1) < 0.02


def test_synthetic_sweeps_give_kp_and_vt0():
    spec = fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 2.0)
    n, kp, vt0 = 1.4, 160e-6, 0.62
    ispec = ekv.specific_current(n, kp, spec.w_um / spec.l_um, UT)
    voltage, current, gm = synthetic_sweep(n=n, ispec=ispec, vt0=vt0)
    vg_sweep = {"v-sweep": voltage, "id": current, "gm": gm}
    vd_sweep = drain_sweep(current_at_half=12 * ispec, gds=12 * ispec / 30.0)
    row = fit.fit_sweeps(spec, vg_sweep, vd_sweep)
    print(f"synthetic kp {row.kp_a_per_v2 * 1e6:.2f} uA/V2 VT0 {row.vt0_v:.4f} V Ua {row.ua_v_per_um:.3f} V/um")
    assert abs(row.kp_a_per_v2 / kp - 1) < 0.02
    assert abs(row.n / n - 1) < 0.02
    assert abs(row.vt0_v - vt0) < 0.001
    assert all(abs(error) < 0.001 for error in row.gate_errors.values())
    assert math.isclose(row.ua_v_per_um, 30.0 / 2.0, rel_tol=1e-9)
    assert fit.check_passes(row.checks)


def drain_sweep(current_at_half, gds):
    voltage = np.round(np.arange(0.0, 3.3 + 0.005, 0.01), 6)
    current = current_at_half + gds * (voltage - fit.VD_HALF)
    return {"v-sweep": voltage, "id": current, "gds": np.full_like(voltage, gds)}


def test_drain_sweep_limits_of_inversion_factor():
    spec = fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 2.0)
    ispec = ekv.specific_current(1.4, 160e-6, 10.0, UT)
    voltage, current, gm = synthetic_sweep(n=1.4, ispec=ispec)
    vg_sweep = {"v-sweep": voltage, "id": current, "gm": gm}
    low, high = fit.IF_OUTPUT_RANGE
    for factor, accepted in ((low * 1.01, True), (low * 0.99, False), (high * 0.99, True), (high * 1.01, False)):
        vd_sweep = drain_sweep(factor * ispec, factor * ispec / 30.0)
        if accepted:
            assert fit.fit_sweeps(spec, vg_sweep, vd_sweep).if_output == pytest.approx(factor, rel=0.02)
        else:
            with pytest.raises(fit.FitError, match="drain sweep ran at IF"):
                fit.fit_sweeps(spec, vg_sweep, vd_sweep)


@pytest.mark.parametrize("inside, accepted", [(fit.MIN_WINDOW_POINTS, True), (fit.MIN_WINDOW_POINTS - 1, False)])
def test_points_in_window(inside, accepted):
    ispec, n = 2e-6, 1.3
    factors = np.concatenate([np.logspace(-6, -1, 30), np.geomspace(1.01, 99.0, inside), [150.0, 300.0]])
    current = ispec * factors
    gm = current * ekv.gm_over_id(factors, n, UT)
    if accepted:
        assert fit.fit_gm_over_id(current, gm, UT).points == inside
    else:
        with pytest.raises(fit.FitError, match=f"only {inside} points within IF"):
            fit.fit_gm_over_id(current, gm, UT)


def test_sweep_below_moderate_inversion():
    voltage, current, gm = synthetic_sweep(vt0=4.0)
    with pytest.raises(fit.FitError, match="never falls to its IF 10 value"):
        fit.fit_gm_over_id(current, gm, UT)


@pytest.mark.parametrize("first, second, passes", [
    (4.99, -1.0, True), (-1.0, 4.99, True), (5.01, -1.0, False), (-1.0, -5.01, False), (-5.01, 1.0, False),
])
def test_check_passes_uses_worst(first, second, passes):
    checks = {10.0: (1.0, 1.0, first), 40.0: (1.0, 1.0, second)}
    assert fit.check_passes(checks) is passes


# fit the saved sweep at tt, L 4 um
def test_case_n_against_subthreshold_slope():
    vg_sweep, vd_sweep = case_sweeps()
    row = fit.fit_sweeps(CASE_SPEC, vg_sweep, vd_sweep)
    voltage, current = vg_sweep["v-sweep"], vg_sweep["id"]
    first = int(np.argmax(current >= 1e-9))
    second = int(np.argmax(current >= 1e-8))
    by_hand = (voltage[second] - voltage[first]) / (UT * math.log(current[second] / current[first]))
    print(f"n fitted {row.n:.4f}, from the slope between {current[first]:.3g} A and {current[second]:.3g} A "
          f"{by_hand:.4f}")
    assert abs(row.n / by_hand - 1) < 0.02


def test_case_prediction_within_limit():
    vg_sweep, vd_sweep = case_sweeps()
    row = fit.fit_sweeps(CASE_SPEC, vg_sweep, vd_sweep)
    for factor, (predicted, measured, error) in row.checks.items():
        print(f"IF {factor:g}: gm/ID fit {predicted:.3f} /V, sweep {measured:.3f} /V, error {error:+.2f} %")
    assert set(row.checks) == {10.0, 40.0}
    assert fit.check_passes(row.checks)


def test_case_gate_voltage_against_the_sweep():
    """The model's VG at IF 10, worked out here, against the sweep's own VG at the same current."""
    vg_sweep, vd_sweep = case_sweeps()
    row = fit.fit_sweeps(CASE_SPEC, vg_sweep, vd_sweep)
    ispec = row.ispec_sq_a * CASE_SPEC.w_um / CASE_SPEC.l_um
    current = fit.IF_REFERENCE * ispec
    predicted = row.vt0_v + row.n * UT * charge_overdrive(fit.IF_REFERENCE)
    rising = vg_sweep["id"] >= current / 100
    swept = float(np.interp(math.log(current), np.log(vg_sweep["id"][rising]), vg_sweep["v-sweep"][rising]))
    print(f"VG at {current * 1e6:.3f} uA: model {predicted:.4f} V, sweep {swept:.4f} V, "
          f"{(predicted - swept) * 1e3:+.1f} mV")
    assert abs(predicted - swept) < 0.005
    assert row.gate_errors[fit.IF_REFERENCE] == pytest.approx(predicted - swept, abs=1e-4)


@pytest.mark.parametrize("inside, accepted", [(fit.MIN_WINDOW_POINTS, True), (fit.MIN_WINDOW_POINTS - 1, False)])
def test_threshold_needs_points_in_the_window(inside, accepted):
    n, ispec, vt0 = 1.35, 3e-6, 0.6
    factors = np.concatenate([[0.5], np.geomspace(1.01, 99.0, inside), [150.0]])
    q = (np.sqrt(1.0 + 4.0 * factors) - 1.0) / 2.0
    voltage = vt0 + n * UT * (2.0 * q + np.log(q))
    curve = fit.CurveFit(n=n, ispec=ispec, residual_pct=0.0, points=inside)
    if accepted:
        assert fit.fit_threshold(voltage, ispec * factors, curve, UT) == pytest.approx(vt0, abs=1e-9)
    else:
        with pytest.raises(fit.FitError, match=f"only {inside} gate-sweep points"):
            fit.fit_threshold(voltage, ispec * factors, curve, UT)


def test_current_that_dips_is_refused():
    vg_sweep, _ = case_sweeps()
    current = vg_sweep["id"].copy()
    index = int(np.argmax(current >= 1e-4))
    current[index] = current[index - 2]
    with pytest.raises(fit.FitError, match="does not rise steadily"):
        fit.gate_voltage_at(vg_sweep["v-sweep"], current, 1e-5)


def test_current_outside_sweep():
    vg_sweep, _ = case_sweeps()
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.gate_voltage_at(vg_sweep["v-sweep"], vg_sweep["id"], 1.0)


# read sweep files
def test_garbled_sweep(tmp_path):
    lines = (CASE / "sweep_vg.txt").read_text().splitlines()
    lines[40] = " 1.00000000e-01  abc  2.0e-05"
    garbled = tmp_path / "sweep_vg.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.SweepError, match="line 41"):
        fit.read_sweep(garbled, ["id", "gm"])


def test_garbled_sweep_leaves_no_table(tmp_path, monkeypatch, capsys):
    def garbled_run(spec, build=fit.BUILD, model=None):
        folder = Path(build) / spec.name
        folder.mkdir(parents=True, exist_ok=True)
        lines = (CASE / "sweep_vg.txt").read_text().splitlines()
        lines[40] = " 1.00000000e-01  abc  2.0e-05"
        (folder / "sweep_vg.txt").write_text("\n".join(lines) + "\n")
        shutil.copy(CASE / "sweep_vd.txt", folder / "sweep_vd.txt")
        return folder

    monkeypatch.setattr(fit, "run_sweep", garbled_run)
    out = tmp_path / "table.csv"
    status = fit.main(["--devices", "sg13_hv_nmos", "--lengths", "4", "--out", str(out), "--report",
                       str(tmp_path / "report.md"), "--build", str(tmp_path / "build"), "--workers", "1"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "line 41" in error
    assert not out.exists() and not (tmp_path / "report.md").exists()


def test_sweep_with_wrong_header(tmp_path):
    path = tmp_path / "sweep_vg.txt"
    path.write_text(" v-sweep id gds\n" + " 0 1 2\n" * 100)
    with pytest.raises(fit.SweepError, match="header"):
        fit.read_sweep(path, ["id", "gm"])


def test_sweep_cut_short(tmp_path):
    lines = (CASE / "sweep_vd.txt").read_text().splitlines()
    path = tmp_path / "sweep_vd.txt"
    path.write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(fit.SweepError, match="fewer than"):
        fit.read_sweep(path, ["id", "gds"])


def test_sweep_missing(tmp_path):
    with pytest.raises(fit.SweepError, match="cannot read sweep"):
        fit.read_sweep(tmp_path / "sweep_vg.txt", ["id", "gm"])


# write and read the table
def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    rows = [sample_row(), sample_row(device="sg13_hv_pmos", n=1.54, l_um=0.45)]
    fit.write_atomic(path, fit.table_text(rows, "python3 -m volinv.fit --corners tt"))
    assert path.read_text().startswith("# Generated by volinv.fit (python3 -m volinv.fit --corners tt)")
    table = fit.load_table(path)
    assert len(table) == 2
    assert table.lookup("sg13_hv_pmos", "tt", 27, 0.45).n == pytest.approx(1.54)
    assert table[("sg13_hv_nmos", "tt", 27.0, 8)].kp_a_per_v2 == pytest.approx(155e-6)


def test_table_missing_row(tmp_path):
    path = tmp_path / "table.csv"
    fit.write_atomic(path, fit.table_text([sample_row()], "test"))
    table = fit.load_table(path)
    with pytest.raises(fit.MissingRowError, match="no row for sg13_hv_nmos ss 27 C L 8 um"):
        table.lookup("sg13_hv_nmos", "ss", 27, 8.0)
    with pytest.raises(fit.MissingRowError, match="L 4 um"):
        table.lookup("sg13_hv_nmos", "tt", 27, 4.0)


# read between the fitted rows
def two_row_table(path, first, second):
    fit.write_atomic(path, fit.table_text([first, second], "python3 -m volinv.fit --corners tt"))
    return fit.load_table(path)


@pytest.mark.parametrize("order", [1, -1])
def test_lookup_between_lengths_is_log_l(tmp_path, order):
    rows = [sample_row(l_um=1.0, n=1.30, ispec_sq_a=2e-7, vt0_v=0.60, ua_v_per_um=10.0, residual_pct=2.0),
            sample_row(l_um=4.0, n=1.40, ispec_sq_a=8e-7, vt0_v=0.50, ua_v_per_um=40.0, residual_pct=5.0)][::order]
    table = two_row_table(tmp_path / "table.csv", *rows)

    # L 2 um is halfway in log L, so the linear ones average and Ispec and Ua take the geometric mean
    params = table.lookup("sg13_hv_nmos", "tt", 27, 2.0)
    print(f"at L 2 um: {params}")
    assert params.n == pytest.approx(1.35)
    assert params.vt0_v == pytest.approx(0.55)
    assert params.ispec_sq_a == pytest.approx(4e-7)
    assert params.ua_v_per_um == pytest.approx(20.0)
    assert params.residual_pct == 5.0
    assert params.kp_a_per_v2 == pytest.approx(4e-7 / (2 * 1.35 * UT**2))

    # a quarter of the way in log L
    assert table.lookup("sg13_hv_nmos", "tt", 27, math.sqrt(2.0)).n == pytest.approx(1.325)


@pytest.mark.parametrize("order", [1, -1])
def test_lookup_between_temperatures_is_linear(tmp_path, order):
    rows = [sample_row(temp_c=-40.0, n=1.30, ispec_sq_a=2e-7, vt0_v=0.65),
            sample_row(temp_c=125.0, n=1.46, ispec_sq_a=4e-7, vt0_v=0.49)][::order]
    table = two_row_table(tmp_path / "table.csv", *rows)
    params = table.lookup("sg13_hv_nmos", "tt", 83.75, 8.0)
    print(f"at 83.75 C, three quarters of the way: {params}")
    assert params.n == pytest.approx(1.30 + 0.75 * 0.16)
    assert params.vt0_v == pytest.approx(0.65 - 0.75 * 0.16)
    assert params.ispec_sq_a == pytest.approx(2e-7 * 2**0.75)
    assert params.kp_a_per_v2 == pytest.approx(params.ispec_sq_a / (2 * params.n * ekv.thermal_voltage(83.75)**2))


def test_lookup_on_a_fitted_row_is_the_row():
    table = fit.load_table(TABLE)
    for key, params in list(table.rows.items())[::17]:
        assert table.lookup(*key) is params


@pytest.mark.parametrize("device, inside, outside, message", [
    ("sg13_hv_nmos", (27.0, 0.4501), (27.0, 0.449), "L 0.449 um lies outside the fitted 0.45 to 8 um at 27 C"),
    ("sg13_hv_nmos", (27.0, 7.999), (27.0, 8.001), "L 8.001 um lies outside the fitted 0.45 to 8 um at 27 C"),
    ("sg13_hv_pmos", (27.0, 0.4001), (27.0, 0.399), "L 0.399 um lies outside the fitted 0.4 to 8 um at 27 C"),
    ("sg13_hv_pmos", (27.0, 7.999), (27.0, 8.001), "L 8.001 um lies outside the fitted 0.4 to 8 um at 27 C"),
    ("sg13_hv_nmos", (-39.9, 2.0), (-40.1, 2.0), "-40.1 C lies outside the fitted -40 to 125 C"),
    ("sg13_hv_nmos", (124.9, 2.0), (125.1, 2.0), "125.1 C lies outside the fitted -40 to 125 C"),
])
def test_lookup_past_each_end_fails(device, inside, outside, message):
    table = fit.load_table(TABLE)
    table.lookup(device, "tt", *inside)
    with pytest.raises(fit.MissingRowError) as error:
        table.lookup(device, "tt", *outside)
    print(error.value)
    temp, length = outside
    assert str(error.value).startswith(f"{TABLE} has no row for {device} tt {temp:g} C L {length:g} um: {message}; ")
    assert f"--out {TABLE}, which adds its rows to the table and keeps the others" in str(error.value)


def test_lookup_without_the_corner_or_device_fails():
    table = fit.load_table(TABLE)
    rows = {key: value for key, value in table.rows.items() if key[1] != "ss"}
    without_ss = fit.EkvTable(table.path, rows)
    without_ss.lookup("sg13_hv_nmos", "tt", 75.0, 3.0)
    with pytest.raises(fit.MissingRowError, match="holds no corner ss of sg13_hv_nmos, only ff, fs, sf, tt"):
        without_ss.lookup("sg13_hv_nmos", "ss", 75.0, 3.0)
    with pytest.raises(fit.MissingRowError, match="holds no device sg13_hv_nfet, only sg13_hv_nmos, sg13_hv_pmos"):
        table.lookup("sg13_hv_nfet", "tt", 27.0, 8.0)


def test_lookup_with_a_length_missing_at_one_temperature_fails(tmp_path):
    rows = [sample_row(temp_c=27.0, l_um=1.0), sample_row(temp_c=27.0, l_um=4.0), sample_row(temp_c=125.0, l_um=1.0),
            sample_row(temp_c=125.0, l_um=2.0)]
    path = tmp_path / "table.csv"
    fit.write_atomic(path, fit.table_text(rows, "test"))
    table = fit.load_table(path)
    table.lookup("sg13_hv_nmos", "tt", 60.0, 1.5)
    with pytest.raises(fit.MissingRowError, match="L 3 um lies outside the fitted 1 to 2 um at 125 C"):
        table.lookup("sg13_hv_nmos", "tt", 60.0, 3.0)


@pytest.mark.parametrize("device, length", [("sg13_hv_nmos", 0.7), ("sg13_hv_nmos", 3.0),
                                            ("sg13_hv_pmos", 0.7), ("sg13_hv_pmos", 3.0)])
def test_lookup_between_rows_against_ngspice(tmp_path, device, length):
    """VGS and gm/ID at IF 10 and 40 from the interpolated row against a sweep of the same device at 75 C."""
    temp = 75.0
    table = fit.load_table(TABLE)
    assert fit.EkvTable.key(device, "tt", temp, length) not in table.rows
    params = table.lookup(device, "tt", temp, length)
    spec = fit.RunSpec(device, "tt", temp, length)
    folder = fit.run_sweep(spec, tmp_path)
    sweep = fit.read_sweep(folder / "sweep_vg.txt", ["id", "gm"])
    ut = ekv.thermal_voltage(temp)
    ispec = params.ispec_sq_a * spec.w_um / spec.l_um
    for factor in (10.0, 40.0):
        current = factor * ispec
        vgs = ekv.gate_voltage(current, ispec, params.n, params.vt0_v, ut)
        vgs_sweep = fit.gate_voltage_at(sweep["v-sweep"], sweep["id"], current)
        ratio = ekv.gm_over_id(factor, params.n, ut)
        ratio_sweep = fit.derivative_gm_over_id(sweep["v-sweep"], sweep["id"], current)
        vgs_error, ratio_error = 100 * (vgs / vgs_sweep - 1), 100 * (ratio / ratio_sweep - 1)
        print(f"{device} tt {temp:g} C L {length:g} um, IF {factor:g}: VGS {vgs:.4f} V against {vgs_sweep:.4f} V "
              f"({vgs_error:+.2f} %), gm/ID {ratio:.3f} /V against {ratio_sweep:.3f} /V ({ratio_error:+.2f} %)")
        assert abs(vgs_error) <= 15.0
        assert abs(ratio_error) <= 15.0


# merge into the table
def committed_copy(tmp_path):
    copy = tmp_path / "sg13_hv.csv"
    shutil.copy(TABLE, copy)
    return copy


def test_one_case_fit_keeps_every_other_row(tmp_path):
    copy = committed_copy(tmp_path)
    before = copy.read_text().splitlines()
    print("fitting sg13_hv_pmos ss 27 C L 8 um into a copy of the committed table")
    status = fit.main(["--devices", "sg13_hv_pmos", "--corners", "ss", "--lengths", "8", "--out", str(copy),
                       "--build", str(tmp_path / "build"), "--workers", "1"])
    assert status == 0
    after = copy.read_text().splitlines()
    assert after[0] == before[0]
    assert after[1].startswith("# volinv.fit (python3 -m volinv fit --devices sg13_hv_pmos --corners ss")
    assert after[1].endswith(") replaced 1 and added 0 rows")
    assert len(after) == len(before) + 1
    changed = [index for index, (old, new) in enumerate(zip(before[1:], after[2:])) if old != new]
    print(f"{len(before) - 2} rows, lines that differ: {changed}")
    assert all(before[1:][index].startswith("sg13_hv_pmos,ss,27,8,") for index in changed)
    assert fit.load_table(copy).lookup("sg13_hv_pmos", "ss", 27, 8).n == pytest.approx(
        fit.load_table(TABLE).lookup("sg13_hv_pmos", "ss", 27, 8).n, rel=1e-3)


def test_new_case_is_added_in_order(tmp_path, monkeypatch):
    copy = committed_copy(tmp_path)
    before = copy.read_text().splitlines()
    monkeypatch.setattr(fit, "run_and_fit", lambda spec, build: sample_row(temp_c=spec.temp_c, l_um=spec.l_um))
    status = fit.main(["--devices", "sg13_hv_nmos", "--temps", "75", "--lengths", "3", "--out", str(copy)])
    assert status == 0
    after = copy.read_text().splitlines()
    added = [line for line in after if line not in before]
    print(f"added {added}")
    assert added[0].endswith(") replaced 0 and added 1 rows")
    assert added[1] == fit.row_line(sample_row(temp_c=75.0, l_um=3.0))
    assert [line for line in after if line not in added] == before
    keys = [fit.EkvTable.key(*line.split(",")[:4]) for line in after if line.startswith("sg13_hv")]
    assert keys == sorted(keys)
    assert fit.load_table(copy).lookup("sg13_hv_nmos", "tt", 75, 3).n == 1.37


def test_fit_that_fails_midway_leaves_the_table(tmp_path, monkeypatch):
    copy = committed_copy(tmp_path)
    before = copy.read_bytes()

    def fail_second(spec, build):
        if spec.l_um == 3.0:
            raise fit.FitError(f"{spec.name}: planted failure")
        return sample_row(l_um=spec.l_um)

    monkeypatch.setattr(fit, "run_and_fit", fail_second)
    status = fit.main(["--devices", "sg13_hv_nmos", "--lengths", "2.5", "3", "--out", str(copy), "--workers", "1"])
    assert status == 1
    assert copy.read_bytes() == before


def test_interrupted_write_leaves_the_table(tmp_path, monkeypatch):
    copy = committed_copy(tmp_path)
    before = copy.read_bytes()
    monkeypatch.setattr(fit, "run_and_fit", lambda spec, build: sample_row(l_um=spec.l_um))

    def interrupt(source, destination):
        raise KeyboardInterrupt

    monkeypatch.setattr(fit.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        fit.main(["--devices", "sg13_hv_nmos", "--lengths", "3", "--out", str(copy), "--workers", "1"])
    assert copy.read_bytes() == before
    assert [path.name for path in tmp_path.iterdir()] == [copy.name]


def test_fit_into_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    copy = committed_copy(tmp_path)
    text = copy.read_text().replace("sg13_hv_nmos,tt,27,8,", "sg13_hv_nmos,tt,27,8x,", 1)
    copy.write_text(text)
    monkeypatch.setattr(fit, "run_and_fit", lambda spec, build: sample_row(l_um=spec.l_um))
    status = fit.main(["--devices", "sg13_hv_nmos", "--lengths", "3", "--out", str(copy), "--workers", "1"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"EKV table {copy} line" in error
    assert copy.read_text() == text


def test_full_fit_writes_the_table_afresh(tmp_path):
    path = tmp_path / "table.csv"
    fit.write_atomic(path, fit.table_text([sample_row(l_um=1.0), sample_row(l_um=8.0)], "python3 -m volinv.fit old"))
    text = fit.merged_text(path, [sample_row(l_um=1.0, n=1.2), sample_row(l_um=8.0, n=1.3)], "python3 -m volinv.fit new")
    assert text == fit.table_text([sample_row(l_um=1.0, n=1.2), sample_row(l_um=8.0, n=1.3)], "python3 -m volinv.fit new")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("kp_a_per_v2", "kp"), "header"),
    (lambda text: text.replace(",1.37,", ",1.3x,"), "line 3"),
    (lambda text: text.replace(",1.37,", ",nan,"), "not finite"),
    (lambda text: text.replace(",1.37,", ","), "fields"),
    (lambda text: text.replace(",1.37,", ",-1.37,"), "positive"),
    (lambda text: text + text.splitlines()[2] + "\n", "duplicate"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
])
def test_table_garbled(tmp_path, edit, message):
    path = tmp_path / "table.csv"
    path.write_text(edit(fit.table_text([sample_row()], "test")))
    with pytest.raises(fit.TableError, match=message):
        fit.load_table(path)


def test_table_file_missing(tmp_path):
    with pytest.raises(fit.TableError, match="cannot read EKV table"):
        fit.load_table(tmp_path / "none.csv")


def test_committed_table_covers_design_record():
    table = fit.load_table(TABLE)
    lengths = fit.design_lengths()
    for device, values in lengths.items():
        for length in values:
            params = table.lookup(device, "tt", 27, length)
            print(f"{device} L {length:g} um: n {params.n:.4f} kp {params.kp_a_per_v2 * 1e6:.2f} uA/V2")
    assert TABLE.read_text().startswith("# Generated by volinv.fit (python3 -m volinv fit ")


# pick lengths and corners
def test_design_lengths(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text('[[mos]]\nmodel = "sg13_hv_nmos"\nl_um = 8.0\n[[mos]]\nmodel = "sg13_hv_nmos"\nl_um = 0.45\n'
                      '[[mos]]\nmodel = "sg13_hv_nmos"\nl_um = 8.0\n[[mos]]\nmodel = "sg13_hv_pmos"\nl_um = 8.0\n'
                      '[[res]]\nmodel = "rppd"\nl_um = 10.0\n')
    assert fit.design_lengths(record) == {"sg13_hv_nmos": [0.45, 8.0], "sg13_hv_pmos": [8.0]}


def test_design_lengths_garbled(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text("[[mos]\nmodel = \n")
    with pytest.raises(fit.FitError, match="cannot read design record"):
        fit.design_lengths(record)


def test_design_lengths_of_every_record(tmp_path):
    for name, text in (("first", 'model = "sg13_hv_nmos"\nl_um = 8.0\n'), ("second", 'model = "sg13_hv_pmos"\nl_um = 1.5\n'),
                       ("third", 'model = "sg13_hv_nmos"\nl_um = 0.6\n')):
        (tmp_path / f"{name}.toml").write_text("[[mos]]\n" + text)
    paths = fit.design_records(tmp_path)
    print([path.name for path in paths])
    assert fit.design_lengths(paths) == {"sg13_hv_nmos": [0.6, 8.0], "sg13_hv_pmos": [1.5]}
    assert fit.grid_lengths(["sg13_hv_pmos"], paths)["sg13_hv_pmos"] == [0.4, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0]


def test_no_design_record_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no design record"):
        fit.design_records(tmp_path)


def test_lengths_option_overrides_record():
    specs = fit.build_specs(["sg13_hv_pmos"], ["tt"], [27.0], [4.0, 0.45], fit.design_records())
    assert [spec.l_um for spec in specs] == [0.45, 4.0]


def test_missing_corner():
    fit.check_corners(["tt", "ss", "ff", "sf", "fs"])
    with pytest.raises(fit.FitError, match="corner xx not in cornerMOShv.lib"):
        fit.check_corners(["tt", "xx"])


def test_missing_corner_leaves_no_table(tmp_path):
    out = tmp_path / "table.csv"
    status = fit.main(["--corners", "tt", "xx", "--out", str(out), "--build", str(tmp_path / "build")])
    assert status == 1
    assert not out.exists()


def test_failed_run_keeps_old_table(tmp_path, monkeypatch):
    out = tmp_path / "table.csv"
    out.write_text("old table\n")

    def fail_on_pmos(spec, build):
        if spec.device == "sg13_hv_pmos":
            raise fit.FitError(f"{spec.name}: planted failure")
        return sample_row(l_um=spec.l_um)

    monkeypatch.setattr(fit, "run_and_fit", fail_on_pmos)
    status = fit.main(["--lengths", "8", "--out", str(out), "--build", str(tmp_path / "build"), "--workers", "1"])
    assert status == 1
    assert out.read_text() == "old table\n"
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".tmp")]


def test_repeated_cases_run_once():
    specs = fit.build_specs(["sg13_hv_nmos"], ["tt", "TT"], [27.0, 27], [8.0, 8], fit.design_records())
    assert specs == [fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 8.0)]


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(fit.FitError, match="cannot start ngspice"):
        fit.run_sweep(fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 4.0), tmp_path)


def test_pmos_deck_is_mirrored():
    deck = fit.render_deck(fit.RunSpec("sg13_hv_pmos", "ss", -40.0, 8.0))
    assert deck.startswith("* Generated by volinv.fit from fit_sweep.sp.j2: sg13_hv_pmos ss -40 C W 80u L 8u")
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert "Xm1 d g s s sg13_hv_pmos w=80u l=8u ng=1" in deck
    assert "set num_threads=1" in deck
    assert "option temp=-40" in deck


# run ngspice
def test_failed_ngspice_run(tmp_path):
    spec = fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 4.0)
    print("running ngspice with model nokit_nmos")
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_sweep(spec, tmp_path, model="nokit_nmos")


def test_run_matches_saved_case(tmp_path):
    out = tmp_path / "table.csv"
    print("running ngspice for sg13_hv_nmos tt 27 C L 4 um")
    status = fit.main(["--devices", "sg13_hv_nmos", "--lengths", "4", "--corners", "tt", "--temps", "27",
                       "--out", str(out), "--build", str(tmp_path / "build"), "--workers", "1"])
    assert status == 0
    params = fit.load_table(out).lookup("sg13_hv_nmos", "tt", 27, 4)
    saved = fit.fit_sweeps(CASE_SPEC, *case_sweeps())
    print(f"n {params.n:.4f} against the saved case {saved.n:.4f}, kp {params.kp_a_per_v2 * 1e6:.2f} against "
          f"{saved.kp_a_per_v2 * 1e6:.2f} uA/V2")
    assert params.n == pytest.approx(saved.n, rel=0.005)
    assert params.kp_a_per_v2 == pytest.approx(saved.kp_a_per_v2, rel=0.01)


def committed_command():
    header = TABLE.read_text().splitlines()[0]
    match = re.match(r"# Generated by volinv.fit \((.*)\); do not edit$", header)
    assert match, f"{TABLE} header names no command: {header!r}"
    words = shlex.split(match[1])
    assert words[:4] == ["python3", "-m", "volinv", "fit"], f"unexpected command {match[1]}"
    return words[4:]


def test_committed_table_and_report_are_what_the_fit_writes(tmp_path):
    """Rerun the committed command into a temporary folder and compare all but the command line."""
    arguments = committed_command()
    table, report = tmp_path / "sg13_hv.csv", tmp_path / "fit_report.md"
    print(f"rerunning the fit: {' '.join(arguments)}")
    status = fit.main([*arguments, "--workers", str(os.cpu_count() or 2), "--out", str(table),
                       "--report", str(report), "--build", str(tmp_path / "build")])
    assert status == 0
    pairs = [(table, TABLE), (report, ROOT / "doc/fit_report.md")]
    pairs += [(tmp_path / fit.plot_name(device), ROOT / "doc" / fit.plot_name(device)) for device in fit.DEVICES]
    for fresh, committed in pairs:
        print(f"comparing {committed.name}")
        assert without_command(fresh) == without_command(committed), f"{committed} is stale: run make fit"


def without_command(path):
    return [re.sub(r"\(python3 -m volinv fit [^)]*\)", "(command)", line) for line in path.read_text().splitlines()]


def test_committed_table_covers_every_corner_and_the_grid():
    table = fit.load_table(TABLE)
    lengths = fit.grid_lengths(list(fit.DEVICES), fit.design_records())
    count = 0
    for device, values in lengths.items():
        for corner in ("tt", "ss", "ff", "sf", "fs"):
            for temp in (-40, 27, 125):
                for length in values:
                    table.lookup(device, corner, temp, length)
                    count += 1
    print(f"{count} rows of {len(table)} found")
    assert count == len(table)


# lengths and plots
def test_grid_holds_kit_minimum_and_design_lengths(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text('[[mos]]\nmodel = "sg13_hv_nmos"\nl_um = 3.0\n[[mos]]\nmodel = "sg13_hv_nmos"\nl_um = 8.0\n')
    lengths = fit.grid_lengths(["sg13_hv_nmos", "sg13_hv_pmos"], record)
    print(lengths)
    assert lengths["sg13_hv_nmos"] == [0.45, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0]
    assert lengths["sg13_hv_pmos"] == [0.4, 0.5, 1.0, 2.0, 4.0, 8.0]


def test_plot_of_the_case(tmp_path):
    vg_sweep, vd_sweep = case_sweeps()
    row = fit.fit_sweeps(CASE_SPEC, vg_sweep, vd_sweep)
    other = fit.fit_sweeps(fit.RunSpec("sg13_hv_nmos", "tt", 27.0, 8.0), vg_sweep, vd_sweep)
    text = fit.plot_svg([other, row], "sg13_hv_nmos", "python3 -m volinv.fit --corners tt")
    root = ElementTree.fromstring(text)
    lines = root.findall("{http://www.w3.org/2000/svg}polyline")
    labels = [element.text for element in root.iter("{http://www.w3.org/2000/svg}text") if "L " in element.text]
    print(f"{len(lines)} curves, legend {labels}")
    assert len(lines) == 4
    assert labels == ["L 4 um", "L 8 um"]

    # the fitted curve at IF 10 sits where the model puts it
    factors, ratios = row.curve
    index = int(np.argmin(np.abs(factors - 10.0)))
    print(f"sweep gm/ID at IF {factors[index]:.2f}: {ratios[index]:.3f} /V, fit {ekv.gm_over_id(factors[index], row.n, UT):.3f}")
    assert abs(ratios[index] / ekv.gm_over_id(factors[index], row.n, UT) - 1) < 0.05


def test_plot_without_runs_fails():
    with pytest.raises(fit.FitError, match="no sg13_hv_pmos tt 27 C run to plot"):
        fit.plot_svg([sample_row()], "sg13_hv_pmos", "python3 -m volinv.fit")


# misses of the gm/ID check
@pytest.mark.parametrize("errors, worst", [((-4.0, 5.2), (40.0, 5.2)), ((5.2, -4.0), (10.0, 5.2)),
                                           ((-6.0, 5.9), (10.0, -6.0)), ((5.9, -6.0), (40.0, -6.0))])
def test_worst_check_in_both_orders(errors, worst):
    row = sample_row(checks={10.0: (1.0, 1.0, errors[0]), 40.0: (1.0, 1.0, errors[1])})
    assert fit.worst_check(row) == worst


def test_miss_summary_names_the_worst_per_length():
    rows = [sample_row(l_um=0.45, corner="ss", checks={10.0: (1, 1, -8.0), 40.0: (1, 1, -1.0)}),
            sample_row(l_um=0.45, corner="ff", checks={10.0: (1, 1, -6.0), 40.0: (1, 1, 1.0)}),
            sample_row(l_um=8.0, checks={10.0: (1, 1, 4.9), 40.0: (1, 1, -5.1)}),
            sample_row(l_um=2.0, checks={10.0: (1, 1, 4.9), 40.0: (1, 1, 4.9)})]
    lines = fit.miss_summary(rows)
    print("\n".join(lines))
    assert lines[0] == "3 of the 4 fits miss. The worst miss at each length is:"
    assert lines[2] == "- L 0.45 um: 2 misses, worst -8.00 % at IF 10 (sg13_hv_nmos ss 27 C)"
    assert lines[3] == "- L 8 um: 1 miss, worst -5.10 % at IF 40 (sg13_hv_nmos tt 27 C)"


def test_design_length_misses_have_pending_rows():
    """Every drawn length with a gm/ID check miss is named, with its count, in signoff/pending."""
    rows = [line for line in (ROOT / "signoff/pending").read_text().splitlines()
            if line.startswith("volinv:fit:gm_id_check ")]
    drawn = fit.design_lengths()
    fits, misses = {}, {}
    for line in (ROOT / "doc/fit_report.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        if len(cells) == 10 and cells[8] in ("pass", "miss") and float(cells[3]) in drawn.get(cells[0], []):
            key = (cells[0], float(cells[3]))
            fits[key] = fits.get(key, 0) + 1
            misses[key] = misses.get(key, 0) + (cells[8] == "miss")
    assert fits, "the fit report has no check rows at the drawn lengths"
    for (device, length), count in sorted(misses.items()):
        text = f"{device} at L {length:g} um in {count} of {fits[(device, length)]} fits"
        print(f"{text}: {'pending' if rows and text in rows[0] else 'not in signoff/pending'}")
        if count:
            assert rows and text in rows[0], f"signoff/pending does not say {text!r}"


# run failures
def test_every_failed_run_is_reported(tmp_path, monkeypatch):
    out = tmp_path / "table.csv"

    def fail_two(spec, build):
        if spec.l_um != 8.0:
            raise fit.FitError(f"{spec.name}: planted failure")
        return sample_row(l_um=spec.l_um)

    monkeypatch.setattr(fit, "run_and_fit", fail_two)
    specs = fit.build_specs(["sg13_hv_nmos"], ["tt"], [27.0], [0.45, 2.0, 8.0], fit.design_records())
    with pytest.raises(fit.FitError) as error:
        fit.run_all(specs, tmp_path, workers=2)
    print(error.value)
    assert str(error.value).startswith("2 of 3 runs failed: ")
    assert "L0.45u: planted failure" in str(error.value) and "L2u: planted failure" in str(error.value)
