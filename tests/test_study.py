"""Temperature study"""

import pytest

from volinv import spice
from volinv.betaref import size, study


def drift(cold, hot, reference=10.0):
    return {"iout_ua": reference, "iout_cold_ua": cold, "iout_hot_ua": hot, "trim_code": 16.0,
            "iout_drift_pct": max(100 * (cold / reference - 1), 100 * (hot / reference - 1), key=abs)}


@pytest.mark.parametrize("values, expected", [((-14.4, 31.0), 31.0), ((31.0, -14.4), 31.0), ((12.0, -30.0), -30.0)])
def test_worst_keeps_the_sign_in_both_orders(values, expected):
    assert study.worst(values) == expected


def test_rsil_piece_against_ngspice(tmp_path):
    """The rsil length of attempt 1's pieces gives its value in a separate ngspice run."""
    length = size.length_for("rsil", study.RSIL_W_UM, 1300.0)
    deck = "\n".join(["* rsil check", ".lib cornerRES.lib res_typ", "v1 a 0 1",
                      f"xr1 a 0 0 rsil w=0.5u l={length}u m=1 b=0", ".control", "set num_threads=1", "op",
                      "let ohms = -1/i(v1)", "print ohms", ".endc", ".end", ""])
    ohms = spice.figures(spice.run(deck, tmp_path / "check"))["ohms"]
    print(f"rsil 0.5 um x {length} um: {ohms:.1f} Ohm against 1300 Ohm asked")
    assert ohms == pytest.approx(1300.0, rel=0.005)


def test_variant_moves_the_share_out_of_the_fixed_part():
    record = {"res": [{"name": "RFIX", "model": "rppd", "w_um": 2.0, "l_um": 32.0, "units": 4,
                       "plus": "VRS", "minus": "RS5"}]}
    before = 4 * size.resistance("rppd", 2.0, 32.0)
    variant = study.with_rsil(record, 5000.0)
    fixed = next(entry for entry in variant["res"] if entry["name"] == "RFIX")
    after = 4 * size.resistance("rppd", 2.0, fixed["l_um"])
    print(f"fixed rppd {before:.0f} Ohm before, {after:.0f} Ohm after")
    assert after == pytest.approx(before - 5000.0, rel=0.002)
    assert [entry["name"] for entry in variant["res"]] == ["RTC", "RFIX"]
    assert (variant["res"][0]["plus"], variant["res"][0]["minus"], fixed["plus"]) == ("VRS", "VTC", "VTC")
    assert record["res"][0]["plus"] == "VRS", "the design record itself was changed"


def test_share_larger_than_the_fixed_part_fails():
    record = {"res": [{"name": "RFIX", "model": "rppd", "w_um": 2.0, "l_um": 1.0, "units": 1,
                       "plus": "VRS", "minus": "RS5"}]}
    with pytest.raises(study.StudyError, match="holds less than"):
        study.with_rsil(record, 5000.0)


def test_missing_drift_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_benches", lambda root, corners, deck, workers, **conditions: {
        corner: ({"trim_code": 1.0} if deck == "drift.sp" else {}) for corner in corners})
    with pytest.raises(study.StudyError, match="no iout_ua"):
        study.measure(tmp_path / "variant", 1)


def test_a_variant_gets_its_own_schematic_and_benches(tmp_path):
    from volinv import records

    record = records.load(study.ROOT / "designs" / "betaref.toml")
    print("writing the views of the unchanged design as a variant")
    root = study.prepare(record, "same", tmp_path)
    netlist = (root / "netlist" / "volinv_betaref.spice").read_text()
    assert ".subckt volinv_betaref VDD VDD_START VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4" in netlist.splitlines()
    assert (root / "benches" / "drift.sp").is_file()


def test_missing_hot_supply_figure_fails(tmp_path, monkeypatch):
    figures = {"drift.sp": drift(8.6, 13.1), "trim.sp": {"trim_code": 16.0, "iout_err_pct": 0.1, "step_max_pct": 2.0},
               "op.sp": {"iout_ua": 13.0}}
    monkeypatch.setattr(study, "run_benches", lambda root, corners, deck, workers, **conditions: {
        corner: figures[deck] for corner in corners})
    with pytest.raises(study.StudyError, match="no idd_ua"):
        study.measure(tmp_path / "variant", 1)


# judge an attempt
def measured(drifts=(2.0, 3.0), errors=(0.5, -0.4), steps=(2.5, 2.9), codes=(4, 28), supplies=(60.0, 65.0)):
    names = ("a_typ", "b_typ")
    return {"drift": {name: {"iout_drift_pct": value} for name, value in zip(names, drifts)},
            "trim": {name: {"iout_err_pct": error, "step_max_pct": step, "trim_code": float(code)}
                     for name, error, step, code in zip(names, errors, steps, codes)},
            "hot": {name: {"idd_ua": value} for name, value in zip(names, supplies)}}


def test_attempt_within_every_limit_has_no_reason():
    judged = study.verdict(measured())
    assert judged["reasons"] == []
    assert (judged["drift"], judged["step"], judged["step_corner"], judged["supply"]) == (3.0, 2.9, "b_typ", 65.0)


@pytest.mark.parametrize("change, reason", [
    ({"drifts": (2.0, -10.05)}, "trimmed_drift"),
    ({"steps": (3.01, 2.0)}, "trim_step"),
    ({"errors": (0.2, 3.01)}, "trim_accuracy"),
    ({"codes": (0, 20)}, "end of the code range"),
    ({"codes": (5, 31)}, "end of the code range"),
])
def test_attempt_just_past_a_limit_is_left(change, reason):
    judged = study.verdict(measured(**change))
    print(judged["reasons"])
    assert len(judged["reasons"]) == 1 and reason in judged["reasons"][0]


@pytest.mark.parametrize("supplies, expected", [((60.0, 65.0), ("b_typ", 65.0)), ((65.0, 60.0), ("a_typ", 65.0))])
def test_verdict_keeps_the_greatest_supply_in_both_orders(supplies, expected):
    judged = study.verdict(measured(supplies=supplies))
    assert (judged["supply_corner"], judged["supply"]) == expected


@pytest.mark.parametrize("steps, expected", [((2.5, 2.9), "b_typ"), ((2.9, 2.5), "a_typ")])
def test_verdict_keeps_the_largest_step_in_both_orders(steps, expected):
    assert study.verdict(measured(steps=steps))["step_corner"] == expected


# first-order drift of the sizing against the drift bench
@pytest.fixture(scope="module")
def attempts(tmp_path_factory):
    from volinv import fit

    build = tmp_path_factory.mktemp("study")
    print("sizing the starting design and the three attempts")
    _, found = study.attempts_of(fit.load_table(study.TABLE), build)
    return build, found


@pytest.mark.xdist_group("study")
@pytest.mark.parametrize("name", ["start", "rsil_fixed", "rsil_ladder", "low_if"])
def test_first_order_drift_against_the_drift_bench(attempts, name):
    """A sign error in either resistor term moves the 125 C figure by 5 points or more, past the tolerance."""
    build, found = attempts
    attempt = next(item for item in found if item["name"] == name)
    root = study.prepare(attempt["record"], name, build)
    bench = study.run_benches(root, ["tt_typ"], "drift.sp", 1)["tt_typ"]
    predicted = size.fixed_code_drift(attempt["points"]["candidates"][0]["points"], attempt["share"])
    cold = 100 * (bench["iout_cold_ua"] / bench["iout_ua"] - 1)
    hot = 100 * (bench["iout_hot_ua"] / bench["iout_ua"] - 1)
    print(f"{name}: first order {predicted[-40.0]:+.2f} and {predicted[125.0]:+.2f} %, bench {cold:+.2f} and "
          f"{hot:+.2f} %")
    assert predicted[-40.0] == pytest.approx(cold, abs=study.FIRST_ORDER_TOLERANCE_PCT)
    assert predicted[125.0] == pytest.approx(hot, abs=study.FIRST_ORDER_TOLERANCE_PCT)


@pytest.mark.xdist_group("study")
def test_the_design_record_is_attempt_3(attempts):
    from volinv import records

    _, found = attempts
    third = next(item for item in found if item["name"] == "low_if")
    assert study.same_devices(third["record"], records.load(study.RECORD))
