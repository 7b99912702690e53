"""Prediction check"""

import dataclasses
import math
import os
import re
import shlex
from pathlib import Path

import pytest

from volinv import cli, ekv, fit, predict, records, spice
from volinv.betaref import block as betaref_block
from volinv.betaref import prediction

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "predict_op_tt_27C.txt"
REPORT = ROOT / "doc" / "prediction_report.md"
RECORD = ROOT / "designs" / "betaref.toml"
NETLIST = ROOT / "netlist" / "volinv_betaref.spice"
TRIM_SEARCH = ROOT / "benches" / "trim_search.inc"
BLOCK = betaref_block()
TT_27 = predict.Condition("tt", 27.0)
UT = ekv.thermal_voltage(27.0)


@pytest.fixture(scope="module")
def design():
    return predict.load_design(RECORD, NETLIST, prediction.Prediction(TRIM_SEARCH))


@pytest.fixture(scope="module")
def table():
    return fit.load_table(predict.TABLE)


def case_log():
    return CASE.read_text()


def case_value(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, flags=re.M)
    assert len(values) == 1, f"{name} appears {len(values)} times in the case"
    return float(values[0])


def check_with_errors(name, errors):
    values = {quantity: (1.0 + errors.get(quantity, 0.0) / 100.0, 1.0) for quantity in predict.QUANTITIES}
    return predict.DeviceCheck(name=name, state="saturation", id_pred=1e-5, id_op=1e-5, vds=1.0, vdsat=0.2,
                               values=values)


def result_with(checks):
    return predict.Result(condition=TT_27, code=17, ibias_pred=10e-6, devices=checks,
                          figures={"iout": 10e-6, "istart": 1e-15, "s3_vgs": 0.0})


def run_main(tmp_path, monkeypatch, *arguments, log=None, failure=None):
    """main at tt 27 C with spice.run replaced, and its report path."""
    def fake_run(text, folder):
        if failure:
            raise failure
        if log is None:
            raise AssertionError("ngspice must not be started")
        return log

    monkeypatch.setattr(spice, "run", fake_run)
    report = tmp_path / "prediction_report.md"
    code = predict.main(["--corners", "tt", "--temps", "27", "--workers", "1", "--report", str(report),
                         "--build", str(tmp_path / "build"), *arguments], block=BLOCK)
    return code, report


# classify an operating point
def test_switch_with_a_few_millivolts_is_triode(design, table):
    switch = design.devices["SW0"]
    params = table.lookup(switch.model, "tt", 27.0, switch.l_um)
    op = {"ids": 9e-6, "gm": 1e-6, "vds": 3e-3, "vgs": 3.3, "vsb": 0.0}
    check = predict.check_switch(switch, op, params, 1, UT)
    print(f"SW0 at VDS 3 mV: {check.state}, Ron {check.ron_pred:.1f} Ohm predicted")
    assert check.gate_high
    assert check.state == "triode"


def test_saturated_device_is_saturation(design, table):
    m2 = design.devices["M2"]
    params = table.lookup(m2.model, "tt", 27.0, m2.l_um)
    op = {"ids": 10e-6, "gm": 72e-6, "vds": 2.2, "vgs": 0.9, "vsb": 0.2}
    check = predict.check_device(m2, op, 10e-6, params, UT)
    print(f"M2 at VDS 2.2 V: {check.state}, VDSsat {check.vdsat:.3f} V")
    assert check.state == "saturation"


def test_mirror_device_in_triode_is_a_miss(design, table):
    m2 = design.devices["M2"]
    params = table.lookup(m2.model, "tt", 27.0, m2.l_um)
    op = {"ids": 10e-6, "gm": 72e-6, "vds": 0.05, "vgs": 0.9, "vsb": 0.2}
    found = predict.misses([result_with([predict.check_device(m2, op, 10e-6, params, UT)])], design.bench)
    print([miss.pending for miss in found])
    assert [miss.device for miss in found] == ["M2"]
    assert found[0].reason.startswith("triode at the operating point")


def test_switch_whose_gate_disagrees_with_the_code_fails(design, table):
    switch = design.devices["SW1"]
    params = table.lookup(switch.model, "tt", 27.0, switch.l_um)
    op = {"ids": 9e-6, "gm": 1e-6, "vds": 3e-3, "vgs": 3.3, "vsb": 0.0}
    with pytest.raises(predict.PredictError, match="disagrees with trim code 1"):
        predict.check_switch(switch, op, params, 1, UT)


# judge errors
@pytest.mark.parametrize("error, missed", [(14.9, False), (15.1, True), (-14.9, False), (-15.1, True)])
def test_limit(error, missed):
    found = predict.misses([result_with([check_with_errors("M1", {"gm": error})])], prediction.Prediction())
    print(f"gm error {error:+.1f} %: {'miss' if found else 'pass'}")
    assert bool(found) is missed
    if missed:
        assert found[0].pending.startswith("volinv:predict:M1_tt_27C   ")
        assert f"gm {error:+.1f} %" in found[0].reason


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
def test_startup_leakage_limit(share, missed):
    result = result_with([check_with_errors("M1", {})])
    result.figures["istart"] = share / 100.0 * result.figures["iout"]
    found = predict.misses([result], prediction.Prediction())
    print(f"I(S3) {share:g} % of Iout: {[miss.reason for miss in found]}")
    assert [miss.device for miss in found] == (["S3"] if missed else [])


@pytest.mark.parametrize("errors, expected", [({"IF": 3.0, "gm/ID": -16.0}, ("gm/ID", -16.0)),
                                              ({"IF": -16.0, "gm/ID": 3.0}, ("IF", -16.0))])
def test_worst_quantity(errors, expected):
    quantity, error = check_with_errors("M1", errors).worst
    print(f"errors {errors}: worst {quantity} {error:+.1f} %")
    assert quantity == expected[0]
    assert error == pytest.approx(expected[1])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device(reverse):
    checks = [check_with_errors("M1", {"IF": 16.0}), check_with_errors("S1", {"gm": -18.0})]
    if reverse:
        checks.reverse()
    worst = predict.worst_device(checks)
    found = predict.misses([result_with(checks)], prediction.Prediction())
    print(f"order {[check.name for check in checks]}: worst {worst.name}, misses {[miss.device for miss in found]}")
    assert worst.name == "S1"
    assert sorted(miss.device for miss in found) == ["M1", "S1"]


# recompute one device by hand
def test_case_by_hand(design, table):
    log = case_log()
    result = predict.analyse_log(TT_27, log, design, table)
    m2 = next(check for check in result.devices if check.name == "M2")
    entry = records.device(design.record, "M2")
    row = table.lookup(entry["model"], "tt", 27.0, entry["l_um"])
    ispec = row.ispec_sq_a * entry["w_um"] * entry["units"] / entry["l_um"]
    inversion_op = sum(case_value(log, f"xmm2_{unit}_ids") for unit in range(entry["units"])) / ispec
    inversion_pred = 10e-6 / ispec
    charge = (math.sqrt(1.0 + 4.0 * inversion_pred) - 1.0) / 2.0
    gm_id_pred = 1.0 / (row.n * UT * (charge + 1.0))
    print(f"M2: IF {m2.values['IF'][1]:.4f} by hand {inversion_op:.4f}, "
          f"gm/ID {m2.values['gm/ID'][0]:.4f} /V by hand {gm_id_pred:.4f} /V")
    assert m2.values["IF"][1] == pytest.approx(inversion_op, rel=1e-9)
    assert m2.values["gm/ID"][0] == pytest.approx(gm_id_pred, rel=1e-6)

    # solve 2*q + ln(q) = v by bisection on ln(q)
    sw_on = next(check for check in result.switches if check.state == "triode")
    entry = records.device(design.record, sw_on.name)
    switch = table.lookup(entry["model"], "tt", 27.0, entry["l_um"])
    probe = f"xm{sw_on.name.lower()}"
    vgs, vsb = case_value(log, f"{probe}_vgs"), case_value(log, f"{probe}_vsb")
    overdrive = ((vgs + vsb - switch.vt0_v) / switch.n - vsb) / UT
    low, high = -50.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2.0
        low, high = (middle, high) if 2.0 * math.exp(middle) + middle < overdrive else (low, middle)
    ron = UT / (switch.ispec_sq_a * entry["w_um"] / entry["l_um"] * math.exp(low))
    ron_op = case_value(log, f"{probe}_vds") / case_value(log, f"{probe}_ids")
    print(f"{sw_on.name}: Ron {sw_on.ron_pred:.3f} Ohm by hand {ron:.3f} Ohm, "
          f"ngspice {sw_on.ron_op:.3f} by hand {ron_op:.3f}")
    assert sw_on.ron_pred == pytest.approx(ron, rel=1e-9)
    assert sw_on.ron_op == pytest.approx(ron_op, rel=1e-12)


@pytest.mark.xfail(strict=True, reason="the predicted Ron of the on trim switches lies 30 to 43 % below ngspice's, "
                                       "a gap that grows with gate overdrive beyond what the fit over IF 1 to 100 "
                                       "reaches; listed as volinv:predict pending rows")
def test_case_has_no_misses(design, table):
    found = predict.misses([predict.analyse_log(TT_27, case_log(), design, table)], design.bench)
    for miss in found:
        print(miss.pending)
    assert not found


# fail loudly
def test_garbled_probe_fails(tmp_path, monkeypatch):
    log, count = re.subn(r"^xmm1_0_gm = \S+$", "xmm1_0_gm = abc", case_log(), flags=re.M)
    assert count == 1
    code, report = run_main(tmp_path, monkeypatch, log=log)
    assert code == 1
    assert not report.exists()
    with pytest.raises(predict.PredictError, match="garbled: xmm1_0_gm = 'abc'"):
        predict.read_probes(log, ["xmm1_0_gm"])


def test_missing_probe_fails(tmp_path, monkeypatch, capsys):
    log, count = re.subn(r"^xmm2_1_ids = \S+\n", "", case_log(), flags=re.M)
    assert count == 1
    code, report = run_main(tmp_path, monkeypatch, log=log)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "predict: error: tt_27C: the log has no probe xmm2_1_ids" in error
    assert not report.exists()


def test_failed_run_fails(tmp_path, monkeypatch, capsys):
    code, report = run_main(tmp_path, monkeypatch, failure=spice.SimulationError("ngspice failed in run"))
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "predict: error: tt_27C: ngspice failed" in error
    assert not report.exists()


def test_deck_with_a_missing_netlist_fails(tmp_path, design, table):
    broken = dataclasses.replace(design, netlist=tmp_path / "none.spice")
    print("running ngspice on a deck whose netlist is missing")
    with pytest.raises(predict.PredictError, match="ngspice failed"):
        predict.run_condition(TT_27, broken, table, tmp_path / "build")


def test_missing_corner_row_fails(tmp_path, monkeypatch, capsys):
    lines = (ROOT / "data" / "ekv" / "sg13_hv.csv").read_text().splitlines()
    kept = [line for line in lines if line.startswith(("#", "device,")) or line.split(",")[1] == "tt"]
    (tmp_path / "tt.csv").write_text("\n".join(kept) + "\n")
    code, report = run_main(tmp_path, monkeypatch, "--table", str(tmp_path / "tt.csv"), "--corners", "ss")
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert re.search(r"has no row for sg13_hv_\w+ ss", error)
    assert not report.exists()


@pytest.mark.parametrize("option, message", [("--record", "no design record"), ("--netlist", "no netlist at"),
                                             ("--trim-search", "no trim search at")])
def test_missing_input_fails(tmp_path, monkeypatch, capsys, option, message):
    code, report = run_main(tmp_path, monkeypatch, option, str(tmp_path / "none"))
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert message in error
    assert not report.exists()


@pytest.mark.parametrize("line, replacement, message", [
    ("k = 4", "", "missing field k"), ("k = 4", "k = 4.5", "field k must be a positive int"),
    ("k = 4", "k = 0", "field k must be a positive int"), ("s = 0.25", "", "missing field s"),
    ("s = 0.25", "s = -0.25", "field s must be a positive float")])
def test_bad_mirror_ratio_fails(tmp_path, line, replacement, message):
    text = RECORD.read_text()
    assert f"\n{line}\n" in text
    record = tmp_path / "betaref.toml"
    record.write_text(text.replace(f"\n{line}\n", f"\n{replacement}\n", 1))
    print(f"[block] {line!r} becomes {replacement!r}")
    with pytest.raises(predict.PredictError, match=message):
        predict.load_design(record, NETLIST, prediction.Prediction(TRIM_SEARCH))


# run ngspice through the whole path
def test_real_run(tmp_path, design, table):
    report = tmp_path / "prediction_report.md"
    build = tmp_path / "build"
    code = predict.main(["--corners", "tt", "--temps", "27", "--workers", "1", "--report", str(report),
                         "--build", str(build)], block=BLOCK)
    assert code == 0
    result = predict.analyse_log(TT_27, (build / "tt_27C" / "run.log").read_text(), design, table)
    m2 = next(check for check in result.devices if check.name == "M2")
    inversion = m2.values["IF"][1]
    print(f"tt 27 C code {result.code}: M2 IF {inversion:.2f} {m2.state}")
    assert inversion == pytest.approx(design.record["sizing"]["pair_if"], rel=0.1)
    assert m2.state == "saturation"

    text = report.read_text()
    assert text.startswith("<!-- Generated by volinv.predict (python3 -m volinv predict --block betaref --corners tt")
    pending = [line for line in text.splitlines() if line.startswith("volinv:predict:")]
    assert pending == [miss.pending for miss in predict.misses([result], design.bench)]


# committed report and pending rows
def reference_rows(lines):
    """The volinv:predict rows of the reference, which carry no block key (the OTA's read volinv:predict:ota5t:)."""
    return [line for line in lines
            if line.startswith("volinv:predict:") and ":" not in line.split()[0].removeprefix("volinv:predict:")]


def report_pending_rows(text):
    return reference_rows(text.splitlines())


def test_committed_report_is_what_predict_writes(tmp_path):
    committed = REPORT.read_text()
    match = re.match(r"<!-- Generated by volinv.predict \((.*)\); do not edit -->", committed)
    assert match, f"{REPORT} names no command in its first line"
    arguments = shlex.split(match[1])[3:]
    report = tmp_path / "prediction_report.md"
    print(f"rerunning: volinv {' '.join(arguments)}")
    code = cli.main([*arguments, "--workers", str(os.cpu_count() or 2), "--report", str(report),
                     "--build", str(tmp_path / "build")])
    assert code == 0
    assert report.read_text().splitlines()[1:] == committed.splitlines()[1:], \
        f"{REPORT} is stale: run make predict"


@pytest.mark.parametrize("line, kept", [
    ("volinv:predict:S1_tt_27C            triode", True),
    ("volinv:predict:ota5t:M1_tt_27C     gm +16.0 %", False),
    ("volinv:predict_summary    other", False)])
def test_reference_rows(line, kept):
    print(f"{line.split()[0]}: {'the reference' if kept else 'not the reference'}")
    assert reference_rows([line]) == ([line] if kept else [])


def test_pending_carries_every_miss_and_no_other():
    pending = reference_rows((ROOT / "signoff" / "pending").read_text().splitlines())
    expected = report_pending_rows(REPORT.read_text())
    print(f"{len(expected)} misses in the report, {len(pending)} volinv:predict rows in signoff/pending")
    assert pending == expected


# Ron of one switch against its gate voltage
RON_DECK = """* Ron of one sg13_hv_nmos 10u/0.45u switch against its gate voltage, VDS 5 mV, tt 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 3.3
vd d 0 5m
xm d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.control
set num_threads=1
dc vg 1.3 3.3 1.0
let ron = 5m / (-i(vd))
let vg_1v3 = v(g)[0]
let ron_1v3 = ron[0]
let vg_3v3 = v(g)[2]
let ron_3v3 = ron[2]
print vg_1v3 ron_1v3 vg_3v3 ron_3v3
.endc
.end
"""


def test_ron_gap_grows_with_the_gate_voltage(table, tmp_path):
    """The charge-based Ron holds near threshold and falls short of ngspice as the overdrive grows."""
    figures = spice.figures(spice.run(RON_DECK, tmp_path / "ron"))
    params = table.lookup("sg13_hv_nmos", "tt", 27.0, 0.45)
    ispec = params.ispec_sq_a * 10.0 / 0.45
    gaps = {}
    for label in ("1v3", "3v3"):
        gate = figures[f"vg_{label}"]
        predicted = predict.ron_predicted(params, gate, 0.0, ispec, UT)
        gaps[label] = predict.relative_error(predicted, figures[f"ron_{label}"])
        print(f"VG {gate:.1f} V: Ron {predicted:.1f} Ohm predicted, {figures[f'ron_{label}']:.1f} Ohm in ngspice, "
              f"{gaps[label]:+.1f} %")
    assert abs(gaps["1v3"]) <= predict.LIMIT_PCT
    assert gaps["3v3"] < gaps["1v3"]
