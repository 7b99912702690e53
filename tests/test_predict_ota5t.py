"""Prediction check of volinv_ota5t"""

import csv
import re
from pathlib import Path

import pytest

from volinv import fit, predict, spice
from volinv.betaref import prediction as betaref_prediction
from volinv.ota5t import prediction

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "predict_ota5t_tt_27C.txt"
DRAFT = ROOT / "tests" / "cases" / "ota5t_draft.toml"
NETLIST = ROOT / "netlist" / "volinv_ota5t.spice"
REPORT = ROOT / "doc" / "ota5t_prediction_report.md"
PENDING = ROOT / "signoff" / "pending"
TRIM_SEARCH = ROOT / "benches" / "trim_search.inc"
REFERENCE_RECORD = ROOT / "designs" / "betaref.toml"
REFERENCE_NETLIST = ROOT / "netlist" / "volinv_betaref.spice"
TT_27 = predict.Condition("tt", 27.0)
DEVICES = ["M6", "M5", "M1", "M2", "M3", "M4"]
OTA_ROWS = "volinv:predict:ota5t:"


def bench(**paths):
    settings = {"trim_search": TRIM_SEARCH, "reference_record": REFERENCE_RECORD,
                "reference_netlist": REFERENCE_NETLIST, **paths}
    return prediction.Prediction(**settings)


def load(record):
    return predict.load_design(record, NETLIST, bench())


def edited_record(tmp_path, *edits):
    """The draft record with each (old, new) text replaced once."""
    text = DRAFT.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not found exactly once in {DRAFT}"
        text = text.replace(old, new)
        print(f"record: {old.strip()!r} becomes {new.strip()!r}")
    path = tmp_path / "ota5t.toml"
    path.write_text(text)
    return path


def tail_edits(units):
    """Edits that give the tail units of M6's size and tail_units to match."""
    return [("tail_units = 2\n", f"tail_units = {units}\n"), ("ng = 1\nunits = 2\n", f"ng = 1\nunits = {units}\n")]


@pytest.fixture(scope="module")
def table():
    return fit.load_table(predict.TABLE)


@pytest.fixture(scope="module")
def design():
    return load(DRAFT)


def reference_code(corner):
    """The reference's own trim code at a corner, from its trim table."""
    lines = [line for line in (ROOT / "data" / "trim" / "codes.csv").read_text().splitlines()
             if not line.startswith("#")]
    rows = {row["corner"]: row for row in csv.DictReader(lines)}
    return int(rows[corner]["code"])


def check_with_error(name, error):
    values = {quantity: (1.0, 1.0) for quantity in predict.QUANTITIES}
    values["gm"] = (1.0 + error / 100.0, 1.0)
    return predict.DeviceCheck(name=name, state="saturation", id_pred=1e-5, id_op=1e-5, vds=1.0, vdsat=0.2,
                               values=values)


def result_with(checks, figures=None):
    return predict.Result(condition=TT_27, code=17, ibias_pred=10e-6, devices=checks,
                          figures=figures or {"iref": 10e-6})


# roles and currents
@pytest.mark.parametrize("units", [2, 3])
def test_currents_follow_the_tail(tmp_path, table, units):
    design = load(edited_record(tmp_path, *tail_edits(units)))
    ibias = design.bench.bias(table, design, TT_27)
    currents = {name: design.current_ratio(name) * ibias for name in design.saturated}
    print(f"tail_units {units}: " + ", ".join(f"{name} {current * 1e6:.3f} uA" for name, current in currents.items()))
    assert list(design.saturated) == DEVICES
    assert design.saturated == {"M6": 1.0, "M5": float(units), **{name: units / 2.0 for name in DEVICES[2:]}}
    assert currents["M5"] == pytest.approx(units * ibias, rel=1e-12)
    assert currents["M1"] == pytest.approx(currents["M5"] / 2.0, rel=1e-12)
    assert design.startup == ()


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_bias_is_the_reference_prediction(design, table, temp_c):
    condition = predict.Condition("ss", temp_c)
    reference = predict.load_design(REFERENCE_RECORD, REFERENCE_NETLIST,
                                    betaref_prediction.Prediction(TRIM_SEARCH))
    expected = reference.bench.bias(table, reference, condition) * reference.current_ratio("MO")
    found = design.bench.bias(table, design, condition)
    print(f"ss {temp_c:g} C: Ibias {found * 1e6:.4f} uA, reference Iout {expected * 1e6:.4f} uA")
    assert found == expected


def test_rows_cover_the_reference_bias(design, table):
    rows = design.bench.rows(design, predict.Condition("ff", 125.0))
    found = {(device.name, corner, temp_c) for device, corner, temp_c in rows}
    print(sorted(found))
    assert {("M2", "ff", 27.0), ("M2", "ff", 125.0)} <= found


# garbled records
@pytest.mark.parametrize("edits, message", [
    ([("tail_units = 2\n", "")], r"\[sizing\]: missing field tail_units"),
    ([("[sizing]\ntail_units = 2\n", "")], r"\[sizing\]: missing field tail_units"),
    ([("tail_units = 2\n", "tail_units = 0\n")], "tail_units must be a positive int, not 0"),
    ([("tail_units = 2\n", "tail_units = 2.0\n")], "tail_units must be a positive int, not 2.0"),
    ([("tail_units = 2\n", "tail_units = true\n")], "tail_units must be a positive int, not True"),
    ([("tail_units = 2\n", 'tail_units = "2"\n')], "tail_units must be a positive int, not '2'"),
    ([("tail_units = 2\n", "tail_units = 3\n")], "M5 has 2 units and M6 1, which is not the tail_units 3"),
    ([("vcm_v = 1.2\n", "")], r"\[input\]: missing field vcm_v"),
    ([("vcm_v = 1.2\n", "vcm_v = 3.3\n")], "vcm_v must be a number of volts between 0 and 3.3, not 3.3"),
    ([("vcm_v = 1.2\n", "vcm_v = 0.0\n")], "vcm_v must be a number of volts between 0 and 3.3, not 0.0"),
    ([("vcm_v = 1.2\n", 'vcm_v = "1.2"\n')], "vcm_v must be a number of volts"),
    ([("vcm_v = 1.2\n", "vcm_v = nan\n")], "vcm_v must be a number of volts"),
    ([("ibias_a = 1e-05\n", "ibias_a = 1.1e-05\n")], "ibias_a 1.1e-05 A is not the 1e-05 A of"),
])
def test_garbled_record_fails(tmp_path, edits, message):
    record = edited_record(tmp_path, *edits)
    with pytest.raises(predict.PredictError, match=message):
        load(record)


def test_tail_of_another_size_fails(tmp_path):
    record = edited_record(tmp_path, ('w_um = 20.0\nl_um = 2.0\nng = 1\nunits = 2\n',
                                      'w_um = 20.5\nl_um = 2.0\nng = 1\nunits = 2\n'))
    with pytest.raises(predict.PredictError, match="the units of M5 and M6 differ in model or size"):
        load(record)


def test_voltages_just_inside_the_supply_pass(tmp_path):
    for vcm in ("0.001", "3.299"):
        design = load(edited_record(tmp_path, ("vcm_v = 1.2\n", f"vcm_v = {vcm}\n")))
        print(f"vcm_v {vcm}: loaded with {len(design.saturated)} devices to check")
        assert f"vinp inp 0 {vcm}\n" in design.bench.deck(design, TT_27)


@pytest.mark.parametrize("option, message", [("reference_record", "bias reference: no design record"),
                                             ("reference_netlist", "bias reference: no netlist at")])
def test_missing_reference_fails(tmp_path, option, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.load_design(DRAFT, NETLIST, bench(**{option: tmp_path / "none"}))


# deck
def test_deck_biases_the_follower_from_the_reference(design):
    deck = design.bench.deck(design, predict.Condition("sf", -40.0))
    print("\n".join(deck.splitlines()[:8]))
    assert deck.startswith("* volinv_ota5t operating point at sf typ -40 C, generated by volinv.predict")
    assert ".lib cornerMOShv.lib mos_sf\n.lib cornerRES.lib res_typ\n" in deck
    assert f".include {REFERENCE_NETLIST}\n.include {NETLIST}\n" in deck
    assert "xref vdd vdd_start 0 iout trim0 trim1 trim2 trim3 trim4 volinv_betaref\n" in deck
    assert "vinp inp 0 1.2\nxdut vdd 0 inp out out ibias volinv_ota5t\n" in deck
    assert f".include {TRIM_SEARCH}\n" in deck
    assert "let xmm5_1_ids = @n.xdut.xmm5_1.nsg13_hv_pmos[ids]" in deck


# the saved case
def test_case_gives_every_device_in_saturation(design, table):
    log = CASE.read_text()
    result = predict.analyse_log(TT_27, log, design, table)
    for check in result.devices:
        quantity, error = check.worst
        print(f"{check.name}: {check.state}, ID {check.id_pred * 1e6:.3f} / {check.id_op * 1e6:.3f} uA, "
              f"worst {quantity} {error:+.1f} %")
    assert [check.name for check in result.devices] == DEVICES
    assert all(check.state == "saturation" for check in result.devices)
    assert result.switches == []
    assert result.code == int(re.search(r"^trim_code = (\d+)$", log, flags=re.M)[1])
    assert result.figures["iref"] == float(re.search(r"^iref = (\S+)$", log, flags=re.M)[1])

    # the tail sums its two units
    m5 = next(check for check in result.devices if check.name == "M5")
    units = [float(re.search(rf"^xmm5_{unit}_ids = (\S+)$", log, flags=re.M)[1]) for unit in range(2)]
    assert m5.id_op == pytest.approx(sum(units), rel=1e-12)
    assert m5.id_pred == pytest.approx(2.0 * result.ibias_pred, rel=1e-12)


@pytest.mark.parametrize("code, message", [("31", None), ("32", "gave code 32"), ("-1", "gave code -1"),
                                           ("17.5", "gave code 17.5")])
def test_trim_code_range(design, table, code, message):
    log, count = re.subn(r"^trim_code = \S+$", f"trim_code = {code}", CASE.read_text(), flags=re.M)
    assert count == 1
    print(f"trim_code {code}: {'fails' if message else 'passes'}")
    if message is None:
        assert predict.analyse_log(TT_27, log, design, table).code == int(code)
    else:
        with pytest.raises(predict.PredictError, match=message):
            predict.analyse_log(TT_27, log, design, table)


@pytest.mark.parametrize("probe", ["xmm5_1_ids", "iref", "trim_code"])
def test_garbled_probe_fails(design, table, probe):
    log, count = re.subn(rf"^{probe} = \S+$", f"{probe} = abc", CASE.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(predict.PredictError, match=f"garbled: {probe} = 'abc'"):
        predict.analyse_log(TT_27, log, design, table)
    print(f"{probe} = abc fails")


def test_missing_probe_fails(design, table):
    log, count = re.subn(r"^xmm4_vds = \S+\n", "", CASE.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(predict.PredictError, match="the log has no probe xmm4_vds"):
        predict.analyse_log(TT_27, log, design, table)


# pending rows
@pytest.mark.parametrize("error, missed", [(14.9, False), (15.1, True), (-15.1, True)])
def test_pending_rows_carry_the_block_key(design, error, missed):
    found = predict.misses([result_with([check_with_error("M1", error)])], design.bench)
    reference = predict.misses([result_with([check_with_error("M1", error)], {"iout": 10e-6, "istart": 0.0})],
                               betaref_prediction.Prediction())
    print(f"gm {error:+.1f} %: {[miss.pending for miss in found]} against {[miss.pending for miss in reference]}")
    assert bool(found) is missed
    if missed:
        assert found[0].pending.startswith("volinv:predict:ota5t:M1_tt_27C      gm ")
        assert reference[0].pending.startswith("volinv:predict:M1_tt_27C            gm ")


def test_pending_carries_every_miss_of_the_report():
    rows = [line for line in PENDING.read_text().splitlines() if line.startswith(OTA_ROWS)]
    if REPORT.exists():
        expected = [line for line in REPORT.read_text().splitlines() if line.startswith(OTA_ROWS)]
        print(f"{len(expected)} misses in {REPORT.name}, {len(rows)} {OTA_ROWS} rows in signoff/pending")
    else:
        expected = []
        print(f"no {REPORT.name}, so signoff/pending must hold no {OTA_ROWS} row; it holds {len(rows)}")
    assert rows == expected


# ngspice through the whole path
def test_real_run_matches_the_report(tmp_path, design, table):
    result = predict.run_condition(TT_27, design, table, tmp_path / "build")
    text = predict.report_text([result], design, "python3 -m volinv predict --block ota5t")
    print("\n".join(line for line in text.splitlines() if line.startswith("| tt | 27 |")))
    assert [check.name for check in result.devices] == DEVICES
    assert all(check.state == "saturation" for check in result.devices)
    assert result.code == reference_code("tt_typ")
    assert result.figures["iref"] == pytest.approx(10e-6, rel=0.02)
    assert f"| tt | 27 | {result.code} | " in text
    pending = [line for line in text.splitlines() if line.startswith("volinv:predict:")]
    assert pending == [miss.pending for miss in predict.misses([result], design.bench)]
    assert all(line.startswith(OTA_ROWS) for line in pending)


def test_failed_run_fails(tmp_path, monkeypatch, design, table):
    def fail(text, folder):
        raise spice.SimulationError("ngspice failed in run")

    monkeypatch.setattr(spice, "run", fail)
    with pytest.raises(predict.PredictError, match="tt_27C: ngspice failed"):
        predict.run_condition(TT_27, design, table, tmp_path / "build")
