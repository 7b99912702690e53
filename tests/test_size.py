"""Sizing of volinv_betaref"""

import re
import shutil
from pathlib import Path

import pytest

from volinv import fit, records, size, spice

ROOT = Path(__file__).resolve().parents[1]


def ngspice_resistance(tmp_path, model, w_um, l_um):
    deck = "\n".join([f"* {model} value", ".lib cornerRES.lib res_typ", "v1 a 0 1",
                      f"xr1 a 0 0 {model} w={w_um}u l={l_um}u m=1 b=0",
                      ".control", "set num_threads=1", "op", "let ohms = -1/i(v1)", "print ohms", ".endc", ".end", ""])
    return spice.figures(spice.run(deck, tmp_path / f"{model}_{w_um}_{l_um}"))["ohms"]


@pytest.mark.parametrize("model, w_um, l_um", [("rppd", 2.0, 1.11), ("rppd", 2.0, 24.0), ("rhigh", 0.5, 27.0)])
def test_resistor_values_agree_with_ngspice(tmp_path, model, w_um, l_um):
    hand = size.resistance(model, w_um, l_um)
    simulated = ngspice_resistance(tmp_path, model, w_um, l_um)
    print(f"{model} {w_um}/{l_um}: {hand:.1f} Ohm by the card, {simulated:.1f} Ohm in ngspice")
    assert hand == pytest.approx(simulated, rel=0.005)


def test_length_for_inverts_resistance():
    length = size.length_for("rppd", 2.0, 5000.0)
    assert size.resistance("rppd", 2.0, length) == pytest.approx(5000.0, rel=0.002)


def test_piece_below_its_heads_fails():
    with pytest.raises(size.SizingError, match="heads"):
        size.length_for("rppd", 2.0, 30.0)


def test_fingers_keep_each_finger_under_the_limit():
    assert size.fingers(84.33, 10.0) == (9, pytest.approx(84.33, abs=0.05))
    assert size.fingers(10.0, 10.0)[0] == 1
    assert size.fingers(10.01, 10.0)[0] == 2


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    table = fit.load_table(ROOT / "data/ekv/sg13_hv.csv")
    return size.size(table, build=tmp_path_factory.mktemp("size"))


def test_committed_record_is_what_the_sizer_writes(sized):
    record, _ = sized
    text = size.record_text(record, "data/ekv/sg13_hv.csv")
    assert (ROOT / "designs/betaref.toml").read_text() == text, "designs/betaref.toml is stale: run make size"


def test_committed_report_is_what_the_sizer_writes(sized):
    record, notes = sized
    text = size.report_text(record, notes, "data/ekv/sg13_hv.csv")
    assert (ROOT / "doc/sizing_report.md").read_text() == text, "doc/sizing_report.md is stale: run make size"


def test_record_holds_the_circuit(sized, tmp_path):
    record, _ = sized
    path = tmp_path / "record.toml"
    path.write_text(size.record_text(record, "test"))
    loaded = records.load(path)
    m1, m2, m3, m4 = (records.device(loaded, name) for name in ("M1", "M2", "M3", "M4"))
    mo, s1 = records.device(loaded, "MO"), records.device(loaded, "S1")
    assert m3["units"] == 4 * m4["units"] and m3["w_um"] == m4["w_um"]
    assert (m1["w_um"], m1["units"]) == (m2["w_um"], m2["units"])
    assert mo["w_um"] == pytest.approx(m1["w_um"] * m1["units"] / 4, abs=0.05)
    assert s1["w_um"] / (m1["w_um"] * m1["units"]) <= 0.25 / 4 + 1e-3
    widths = [records.device(loaded, f"SW{bit}")["w_um"] for bit in range(5)]
    for bit in range(1, 5):
        assert widths[bit] == pytest.approx(widths[0] / 2**bit, rel=0.02)
    segments = [records.device(loaded, f"RSEG{bit}")["units"] for bit in range(5)]
    assert segments == [1, 2, 4, 8, 16]


def test_tt_code_lands_mid_range(sized):
    _, notes = sized
    code = float(dict((name, value) for name, value, _ in notes)["code at Rs"])
    assert 12 <= code <= 20


def test_predicted_step_is_inside_the_limit(sized):
    record, _ = sized
    assert record["sizing"]["step_max_pct_predicted"] < 3.0


def test_missing_table_row_fails(tmp_path):
    table = fit.load_table(ROOT / "data/ekv/sg13_hv.csv")
    rows = {key: value for key, value in table.rows.items() if key[0] != "sg13_hv_pmos"}
    with pytest.raises(fit.MissingRowError):
        size.size(fit.EkvTable(table.path, rows), build=tmp_path)


def test_rstar_bound_holds_s3_near_its_share_in_ngspice(sized, tmp_path):
    """Second calculation of the R* bound: R* set to the 27 C, 3.6 V bound leaves I(S3) near 1 % of Iout.

    I(S3) moves about a decade for 36 kOhm of R* here, so a band of a decade each side of 1 % still
    catches a bound off by 10 % or more. The EKV bound came out about 5 % low (6.5 % of Iout at the bound).
    """
    _, notes = sized
    bound = float(dict((name, value) for name, value, _ in notes)["R* bound at 27 C, 3.6 V"].split()[0]) * 1e3
    pieces = sum(1 for line in (ROOT / "netlist/volinv_betaref.spice").read_text().splitlines()
                 if line.startswith("XRRSTAR_"))
    length = size.length_for("rhigh", 0.5, bound / pieces)
    folder = tmp_path / "benches"
    folder.mkdir()
    (tmp_path / "netlist").mkdir()
    netlist = (ROOT / "netlist/volinv_betaref.spice").read_text()
    netlist = "\n".join(re.sub(r" l=[\d.]+u", f" l={length}u", line) if line.startswith("XRRSTAR_") else line
                        for line in netlist.splitlines())
    (tmp_path / "netlist/volinv_betaref.spice").write_text(netlist)
    for name in ("op.sp", "trim_search.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    at_bound = spice.run_bench(folder / "op.sp", tmp_path / "bound", vdd=3.6)
    drawn = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "drawn", vdd=3.6)
    print(f"R* {bound / 1e3:.0f} kOhm: I(S3) {at_bound['startup_leg_pct']:.3g} % of Iout; "
          f"drawn R*: {drawn['startup_leg_pct']:.3g} %")
    assert 0.1 < at_bound["startup_leg_pct"] < 10.0
    assert drawn["startup_leg_pct"] < 0.1


def test_predicted_step_agrees_with_the_trim_bench(sized, tmp_path):
    """Second calculation of the largest step: the trim bench at tt with the bcs sheet."""
    record, _ = sized
    predicted = record["sizing"]["step_max_pct_predicted"]
    simulated = spice.run_bench(ROOT / "benches/trim.sp", tmp_path / "tt_bcs", process="tt", res="bcs")["step_max_pct"]
    print(f"largest step: {predicted:.2f} % predicted, {simulated:.2f} % in the trim bench at tt_bcs")
    assert simulated == pytest.approx(predicted, rel=0.2)
