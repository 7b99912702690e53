"""Sizing of volinv_betaref"""

import re
import shutil
from pathlib import Path

import pytest

from volinv import fit, records, spice
from volinv.betaref import size

ROOT = Path(__file__).resolve().parents[1]

# one worker runs the file, so that the costly module fixtures are built once
pytestmark = pytest.mark.xdist_group("size")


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


@pytest.mark.parametrize("order", [1, -1])
def test_setting_condition_is_the_greatest_drawn_bound(order):
    bounds = [(780e3, 680e3, -40.0, 3.6), (820e3, 615e3, 27.0, 3.6), (500e3, 375e3, 27.0, 3.0)][::order]
    assert size.setting_condition(bounds)[2:] == (27.0, 3.6)


def test_setting_condition_needs_a_bound():
    with pytest.raises(size.SizingError, match="not set"):
        size.setting_condition([(0.0, 0.0, 27.0, 3.0)])
    with pytest.raises(size.SizingError, match="not set"):
        size.setting_condition([])


def setting(figures):
    process, temp, _, vdd, _ = figures["rstar_condition"].split()
    return {"process": process, "res": "typ", "temp": float(temp), "vdd": float(vdd)}


def startup_leg_with_rstar(tmp_path, name, rstar, condition):
    """startup_leg_pct of the op bench at the setting condition, typical resistors, with R* redrawn."""
    pieces = sum(1 for line in (ROOT / "netlist/volinv_betaref.spice").read_text().splitlines()
                 if line.startswith("XRRSTAR_"))
    # the sizing's R* is an ideal value at the condition's temperature, so rhigh is drawn for it there
    length = size.length_for("rhigh", 0.5, rstar / (1 + size.card_tc("rhigh", condition["temp"])) / pieces)
    folder = tmp_path / name
    (folder / "benches").mkdir(parents=True)
    (folder / "netlist").mkdir()
    netlist = (ROOT / "netlist/volinv_betaref.spice").read_text()
    netlist = "\n".join(re.sub(r" l=[\d.]+u", f" l={length}u", line) if line.startswith("XRRSTAR_") else line
                        for line in netlist.splitlines())
    (folder / "netlist/volinv_betaref.spice").write_text(netlist)
    for deck in ("op.sp", "code_search.inc"):
        shutil.copy(ROOT / "benches" / deck, folder / "benches" / deck)
    return spice.run_bench(folder / "benches/op.sp", folder / "run", **condition)["startup_leg_pct"]


def test_rstar_in_ngspice_holds_s3_at_its_share_in_the_block(sized, tmp_path):
    """Second simulation of the ngspice R*: the drawn block at the setting condition, with R* redrawn in rhigh.

    The sizing finds that R* with an ideal Rs and R*. Near 1 % the share falls about a decade for 80 kOhm,
    so a factor of 2 in either direction from 1 % is about 25 kOhm of R*.
    """
    record, _ = sized
    figures = record["sizing"]
    condition = setting(figures)
    at_simulated = startup_leg_with_rstar(tmp_path, "simulated", figures["rstar_simulated_ohm"], condition)
    at_ekv = startup_leg_with_rstar(tmp_path, "ekv", figures["rstar_ekv_ohm"], condition)
    drawn = spice.run_bench(ROOT / "benches/op.sp", tmp_path / "drawn", **condition)["startup_leg_pct"]
    print(f"at {figures['rstar_condition']}, I(S3) in % of Iout: {at_simulated:.3g} at the ngspice R* ({figures['rstar_simulated_ohm'] / 1e3:.0f} kOhm), "
          f"{at_ekv:.3g} at the EKV bound ({figures['rstar_ekv_ohm'] / 1e3:.0f} kOhm), {drawn:.3g} as drawn")
    assert 0.5 < at_simulated < 2.0
    assert (at_ekv > 1.0) is (figures["rstar_ekv_ohm"] < figures["rstar_simulated_ohm"])
    assert drawn < 0.1


def test_predicted_step_agrees_with_the_trim_bench(sized, tmp_path):
    """Second calculation of the largest step: the trim bench at tt with the bcs sheet."""
    record, _ = sized
    predicted = record["sizing"]["step_max_pct_predicted"]
    simulated = spice.run_bench(ROOT / "benches/trim.sp", tmp_path / "tt_bcs", process="tt", res="bcs")["step_max_pct"]
    print(f"largest step: {predicted:.2f} % predicted, {simulated:.2f} % in the trim bench at tt_bcs")
    assert simulated == pytest.approx(predicted, rel=0.2)


# trim over corners
def test_trim_over_corners_by_hand():
    needed = {"tt": (20000.0, 1.7), "ss": (20400.0, 1.75)}
    lowest, highest = 17000.0, 23000.0
    step = (highest - lowest) / 31
    rows = {row["corner"]: row for row in size.trim_over_corners(needed, lowest, highest, step, 0.005, 10e-6)}
    sheet = size.RESISTORS["rppd"]["rsh"]
    scale = sheet["bcs"] / sheet["typ"]
    code = (highest - 20400.0 / scale) / step
    smallest = lowest * scale
    step_pct = 100 * 1.75 * step * scale / smallest * (20400.0 / smallest) ** 1.75
    print(f"ss_bcs: code {rows['ss_bcs']['code']:.3f} by hand {code:.3f}, step {rows['ss_bcs']['step_pct']:.4f} % "
          f"by hand {step_pct:.4f} %")
    assert len(rows) == 6
    assert rows["ss_bcs"]["code"] == pytest.approx(code, rel=1e-12)
    assert rows["ss_bcs"]["above"] == pytest.approx(31 - code, rel=1e-12)
    assert rows["ss_bcs"]["step_pct"] == pytest.approx(step_pct, rel=1e-12)
    assert rows["tt_typ"]["sigma_codes"] == pytest.approx(0.005 * 20000.0 / step, rel=1e-12)


@pytest.mark.parametrize("needed_ohm", [16000.0, 26500.0])
def test_corner_outside_the_ladder_fails(needed_ohm):
    with pytest.raises(size.SizingError, match="outside 0 to 31"):
        size.trim_over_corners({"ff": (needed_ohm, 1.7)}, 17000.0, 23000.0, 6000.0 / 31, 0.005, 10e-6)


def test_committed_trim_margins_hold_three_sigma(sized):
    record, _ = sized
    for row in record["trim"]:
        # The range ends at three sigma beyond the extreme corners, so there the two are equal but for rounding.
        assert min(row["below"], row["above"]) >= 3 * row["sigma_codes"] * (1 - 1e-9), f"{row['corner']} has no margin"


# drift at a fixed code
def test_resistor_scales_by_hand():
    rppd, rsil = size.RESISTORS["rppd"], size.RESISTORS["rsil"]
    bcs = 0.6 * rppd["rsh"]["bcs"] / rppd["rsh"]["typ"] + 0.4 * rsil["rsh"]["bcs"] / rsil["rsh"]["typ"]
    hot = 1 + 0.6 * (rppd["tc1"] * 98 + rppd["tc2"] * 98**2) + 0.4 * (rsil["tc1"] * 98 + rsil["tc2"] * 98**2)
    print(f"bcs scale {size.sheet_scale('bcs', 0.4):.5f} by hand {bcs:.5f}, 125 C scale "
          f"{size.temperature_scale(125.0, 0.4):.5f} by hand {hot:.5f}")
    assert size.sheet_scale("bcs", 0.4) == pytest.approx(bcs, rel=1e-12)
    assert size.sheet_scale("typ", 0.4) == pytest.approx(1.0, rel=1e-12)
    assert size.temperature_scale(125.0, 0.4) == pytest.approx(hot, rel=1e-12)
    assert size.temperature_scale(27.0, 0.4) == 1.0


def test_rsil_card_against_ngspice(tmp_path):
    predicted = size.resistance("rsil", 0.5, 20.0)
    simulated = ngspice_resistance(tmp_path, "rsil", 0.5, 20.0)
    print(f"rsil 0.5 x 20 um: card {predicted:.2f} Ohm, ngspice {simulated:.2f} Ohm")
    assert simulated == pytest.approx(predicted, rel=0.005)


def test_fixed_code_drift_by_hand():
    points = {27.0: (10000.0, 1.7), -40.0: (9000.0, 1.6), 125.0: (11500.0, 1.8)}
    drift = size.fixed_code_drift(points, 0.3)
    hot = 100 * ((11500.0 / (10000.0 * size.temperature_scale(125.0, 0.3))) ** 1.8 - 1)
    cold = 100 * ((9000.0 / (10000.0 * size.temperature_scale(-40.0, 0.3))) ** 1.6 - 1)
    print(f"first-order drift {drift[-40.0]:+.3f} and {drift[125.0]:+.3f} %, by hand {cold:+.3f} and {hot:+.3f} %")
    assert drift[125.0] == pytest.approx(hot, rel=1e-12)
    assert drift[-40.0] == pytest.approx(cold, rel=1e-12)
    assert set(drift) == {-40.0, 125.0}


def test_a_resistor_that_rises_with_temperature_lowers_the_hot_drift():
    points = {27.0: (10000.0, 1.7), -40.0: (9000.0, 1.7), 125.0: (11500.0, 1.7)}
    plain, mixed = size.fixed_code_drift(points, 0.0), size.fixed_code_drift(points, 0.5)
    assert mixed[125.0] < plain[125.0]
    assert mixed[-40.0] > plain[-40.0]


def test_drift_without_its_27_c_point_fails():
    with pytest.raises(size.SizingError, match="27 C"):
        size.fixed_code_drift({-40.0: (9000.0, 1.7), 125.0: (11500.0, 1.7)})


@pytest.mark.parametrize("cold, hot, expected", [(-14.0, 31.0, 31.0), (31.0, -14.0, 31.0), (-20.0, 5.0, -20.0),
                                                 (5.0, -20.0, -20.0)])
def test_worst_drift_in_both_orders(cold, hot, expected):
    assert size.worst_drift({-40.0: cold, 125.0: hot}) == expected


def test_balancing_share_gives_the_least_worst_drift():
    points = {27.0: (10000.0, 1.7), -40.0: (8800.0, 1.7), 125.0: (12500.0, 1.7)}
    share = size.balancing_share(points)
    best = abs(size.worst_drift(size.fixed_code_drift(points, share)))
    neighbours = [abs(size.worst_drift(size.fixed_code_drift(points, share + delta))) for delta in (-0.01, 0.01)]
    print(f"share {share:.3f}: worst {best:.3f} %, neighbours {neighbours[0]:.3f} and {neighbours[1]:.3f} %")
    assert 0.0 < share < 1.0
    assert best <= min(neighbours)


def test_drift_that_needs_no_share_gets_none():
    flat = {27.0: (10000.0, 1.7), -40.0: (10000.0 * size.temperature_scale(-40.0), 1.7),
            125.0: (10000.0 * size.temperature_scale(125.0), 1.7)}
    assert size.balancing_share(flat) == 0.0


def test_piece_width_just_past_the_length():
    ohms = size.resistance("rppd", 3.0, 0.99)
    width = size.piece_width("rppd", ohms, 2.0, 1.0)
    print(f"{ohms:.1f} Ohm: w {width} um, l {size.length_for('rppd', width, ohms)} um")
    assert width == 3.5
    assert size.piece_width("rppd", size.resistance("rppd", 2.0, 1.0), 2.0, 1.0) == 2.0


def test_piece_too_small_for_any_width_fails():
    with pytest.raises(size.SizingError, match="any width"):
        size.piece_width("rppd", 0.5, 2.0, 1.0)


def test_trim_range_widens_with_the_rsil_share():
    needed = {"tt": (10000.0, 1.5), "ss": (10200.0, 1.5)}
    plain = size.trim_range(needed, 0.005, 0.0, 0.0)
    mixed = size.trim_range(needed, 0.005, 0.0, 0.5)
    print(f"range {plain[0]:.0f} to {plain[1]:.0f} Ohm, with half in rsil {mixed[0]:.0f} to {mixed[1]:.0f} Ohm")
    assert mixed[1] - mixed[0] > plain[1] - plain[0]
    assert mixed[0] == pytest.approx(10000.0 / size.sheet_scale("wcs", 0.5) * 0.985, rel=1e-12)
    assert mixed[1] == pytest.approx(10200.0 / size.sheet_scale("bcs", 0.5) * 1.015, rel=1e-12)


def test_committed_record_holds_the_rsil_share(sized):
    record, _ = sized
    share = record["sizing"]["rsil_share"]
    for entry in record["res"]:
        if entry["name"].startswith(("RFIX", "RSEG")) and not entry["name"].endswith("_SIL"):
            partner = next(other for other in record["res"] if other["name"] == entry["name"] + "_SIL")
            rppd = entry["units"] * size.resistance("rppd", entry["w_um"], entry["l_um"])
            rsil = partner["units"] * size.resistance("rsil", partner["w_um"], partner["l_um"])
            assert rsil / (rppd + rsil) == pytest.approx(share, abs=0.01), entry["name"]
            assert (entry["minus"], partner["plus"]) == (f"{entry['plus']}_SIL", f"{entry['plus']}_SIL")
