"""Temperature study"""

import math

import pytest

from volinv import spice
from volinv.betaref import size, study


def drift(cold, hot, reference=10.0):
    return {"iout_ua": reference, "iout_cold_ua": cold, "iout_hot_ua": hot, "trim_code": 16.0,
            "iout_drift_pct": max(100 * (cold / reference - 1), 100 * (hot / reference - 1), key=abs)}


def test_required_fraction_by_hand():
    figures = {"tt_typ": drift(8.6, 13.1), "ss_typ": drift(8.5, 13.2)}
    fraction, rate, required = study.required_fraction(figures, 1.7, 170e-6)
    hand_rate = (math.log(13.1 / 8.6) + math.log(13.2 / 8.5)) / 2 / 165
    hand_required = 170e-6 + hand_rate / 1.7
    print(f"rate {rate * 1e6:.1f} ppm/K by hand {hand_rate * 1e6:.1f}, share {fraction:.4f}")
    assert rate == pytest.approx(hand_rate, rel=1e-12)
    assert required == pytest.approx(hand_required, rel=1e-12)
    assert fraction == pytest.approx((hand_required - 170e-6) / (3100e-6 - 170e-6), rel=1e-12)


@pytest.mark.parametrize("values, expected", [((-14.4, 31.0), 31.0), ((31.0, -14.4), 31.0), ((12.0, -30.0), -30.0)])
def test_worst_keeps_the_sign_in_both_orders(values, expected):
    assert study.worst(values) == expected


def test_rsil_piece_against_ngspice(tmp_path):
    """The interpolated rsil length gives its value in a separate ngspice run."""
    length = study.rsil_length(1300.0, tmp_path)
    deck = "\n".join(["* rsil check", ".lib cornerRES.lib res_typ", "v1 a 0 1",
                      f"xr1 a 0 0 rsil w=0.5u l={length}u m=1 b=0", ".control", "set num_threads=1", "op",
                      "let ohms = -1/i(v1)", "print ohms", ".endc", ".end", ""])
    ohms = spice.figures(spice.run(deck, tmp_path / "check"))["ohms"]
    print(f"rsil 0.5 um x {length} um: {ohms:.1f} Ohm against 1300 Ohm asked")
    assert ohms == pytest.approx(1300.0, rel=0.005)


def test_variant_moves_the_share_out_of_the_fixed_part(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "rsil_length", lambda ohms, build, width=study.RSIL_W_UM: 100.0)
    record = {"res": [{"name": "RFIX", "model": "rppd", "w_um": 2.0, "l_um": 32.0, "units": 4,
                       "plus": "VRS", "minus": "RS5"}]}
    before = 4 * size.resistance("rppd", 2.0, 32.0)
    variant = study.with_rsil(record, 5000.0, tmp_path)
    fixed = next(entry for entry in variant["res"] if entry["name"] == "RFIX")
    after = 4 * size.resistance("rppd", 2.0, fixed["l_um"])
    print(f"fixed rppd {before:.0f} Ohm before, {after:.0f} Ohm after")
    assert after == pytest.approx(before - 5000.0, rel=0.002)
    assert [entry["name"] for entry in variant["res"]] == ["RTC", "RFIX"]
    assert (variant["res"][0]["plus"], variant["res"][0]["minus"], fixed["plus"]) == ("VRS", "VTC", "VTC")
    assert record["res"][0]["plus"] == "VRS", "the design record itself was changed"


def test_share_larger_than_the_fixed_part_fails(tmp_path):
    record = {"res": [{"name": "RFIX", "model": "rppd", "w_um": 2.0, "l_um": 1.0, "units": 1,
                       "plus": "VRS", "minus": "RS5"}]}
    with pytest.raises(study.StudyError, match="holds less than"):
        study.with_rsil(record, 5000.0, tmp_path)


def test_missing_drift_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_benches", lambda root, corners, deck, workers: {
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
