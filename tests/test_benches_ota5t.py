"""Bench decks of volinv_ota5t"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from volinv import records, spice
from volinv.ota5t import benches

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "ota5t.toml"
REFERENCE = ROOT / "netlist" / "volinv_betaref.spice"
MACRO = ROOT / "tests" / "cases" / "ota5t_macro.spice"


def run(name, tmp_path, temp=27, vdd=3.3, deck=None):
    deck = deck or ROOT / "benches" / name
    print(f"running {Path(deck).name} at tt_typ {temp} C {vdd} V")
    return spice.run_bench(deck, tmp_path / Path(deck).stem, "tt", "typ", temp, vdd, includes=[REFERENCE])


def sizing():
    return records.load(RECORD)["sizing"]


# the writer
def test_committed_decks_are_what_the_writer_gives():
    for relative, text in benches.render("designs/ota5t.toml", ROOT).items():
        print(f"comparing {relative}")
        assert (ROOT / relative).read_text() == text, f"{relative} is stale: run make benches BLOCK=ota5t"


def test_decks_leave_the_reference_to_the_runner():
    for name in benches.DECKS:
        text = (ROOT / "benches" / name).read_text()
        assert ".include ../netlist/volinv_ota5t.spice" in text
        assert "volinv_betaref.spice" not in text, name


@pytest.mark.parametrize("field, value", [("vcm_v", '"high"'), ("cl_f", "-1e-12"), ("vcm_v", None)])
def test_record_with_a_bad_input_fails_and_writes_nothing(tmp_path, field, value):
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs" / "betaref.toml", tmp_path / "designs")
    lines = RECORD.read_text().splitlines()
    lines = [line for line in lines if not line.startswith(f"{field} ")]
    if value is not None:
        lines.insert(lines.index("[input]") + 1, f"{field} = {value}")
    (tmp_path / "designs" / "ota5t.toml").write_text("\n".join(lines) + "\n")
    code = benches.main(["designs/ota5t.toml", "--root", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "benches").exists()


# the second calculation of the sizing
def test_ac_bench_against_the_sizing(tmp_path):
    """The sizer's GBW within 15 %, its gain within 1 dB and its fp2 within 30 % of the ac bench (R12, R13)."""
    found = run("ota5t_ac.sp", tmp_path)
    sized = sizing()
    print(f"GBW {sized['gbw_tt27_mhz']:.2f} MHz by the sizer, {found['gbw_mhz']:.2f} MHz on the bench; gain "
          f"{sized['gain_tt27_db']:.2f} against {found['gain_db']:.2f} dB; fp2 {sized['fp2_tt27_mhz']:.1f} against "
          f"{found['fp2_mhz']:.1f} MHz; PM {sized['pm_tt27_deg']:.2f} against {found['pm_deg']:.2f} deg")
    assert sized["gbw_tt27_mhz"] == pytest.approx(found["gbw_mhz"], rel=0.15)
    assert abs(sized["gain_tt27_db"] - found["gain_db"]) <= 1.0
    assert sized["fp2_tt27_mhz"] == pytest.approx(found["fp2_mhz"], rel=0.30)
    assert found["idd_ua"] == pytest.approx(3 * 10.0, rel=0.02)


def test_follower_slew_rate_against_the_tail_current(tmp_path):
    """I0/CL from the record against the 20 to 80 % slope of a 1 V step, tight enough for a factor of 2."""
    found = run("ota5t_tran.sp", tmp_path)
    record = records.load(RECORD)
    hand = sizing()["i0_a"] / record["input"]["cl_f"] / 1e6
    print(f"I0/CL {hand:.2f} V/us, bench {found['slew_rise_v_per_us']:.2f} rising and "
          f"{found['slew_fall_v_per_us']:.2f} V/us falling")
    assert found["slew_rise_v_per_us"] == pytest.approx(hand, rel=0.15)
    assert found["slew_fall_v_per_us"] == pytest.approx(hand, rel=0.15)
    assert 0 < found["settle_rise_ns"] < 1000 and 0 < found["settle_fall_ns"] < 1000


def test_common_mode_range_against_the_sizing(tmp_path):
    """The sizer's saturation edges against the bench's 1 dB drop of GBW, at 3.0 V."""
    found = run("ota5t_cmir.sp", tmp_path, vdd=3.0)
    sized = sizing()
    print(f"bottom {sized['cmir_low_tt27_v']:.3f} V by the sizer, {found['cmir_low_v']:.3f} V on the bench; top "
          f"{sized['cmir_high_tt27_v']:.3f} against {found['cmir_high_v']:.3f} V")
    assert sized["cmir_low_tt27_v"] == pytest.approx(found["cmir_low_v"], rel=0.35)
    assert sized["cmir_high_tt27_v"] == pytest.approx(found["cmir_high_v"], rel=0.35)
    assert found["cmir_low_v"] < records.load(RECORD)["input"]["vcm_v"] < found["cmir_high_v"]


# the bench on a stand-in of known gain and poles
def macro_deck(tmp_path, **values):
    text = (ROOT / "benches" / "ota5t_ac.sp").read_text()
    model = MACRO.read_text()
    for name, value in values.items():
        model = model.replace(f" {name}=", f" {name}={value} {name}_unused=", 1)
    (tmp_path / "macro.spice").write_text(model)
    deck = tmp_path / "deck" / "ota5t_ac.sp"
    deck.parent.mkdir()
    shutil.copy(ROOT / "benches" / "trim_search.inc", deck.parent)
    deck.write_text(text.replace(".include ../netlist/volinv_ota5t.spice", f".include {tmp_path / 'macro.spice'}"))
    return deck


def macro_figures(gm1=1e-3, r1=10e3, c1=15.9155e-15, gm2=100e-6, rout=1e6, cl=1e-12):
    """Gain, unity-gain frequency, phase margin and N1 pole of the stand-in, from its transfer function."""
    def gain(f):
        s = 2j * math.pi * f
        return gm1 * r1 / (1 + s * r1 * c1) * gm2 * rout / (1 + s * rout * cl)

    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return {"gain_db": 20 * math.log10(abs(gain(1.0))), "gbw_mhz": unity / 1e6,
            "pm_deg": 180 + math.degrees(np.angle(gain(unity))), "fp2_mhz": 1 / (2 * math.pi * r1 * c1) / 1e6}


@pytest.mark.parametrize("values", [{}, {"c1": "159.155f"}, {"gm2": "20u"}])
def test_bench_on_a_stand_in_of_known_poles(tmp_path, values):
    deck = macro_deck(tmp_path, **values)
    numbers = {name: float(value.replace("f", "e-15").replace("u", "e-6")) for name, value in values.items()}
    expected = macro_figures(**numbers)
    found = spice.run_bench(deck, tmp_path / "run", includes=[REFERENCE])
    for name, value in expected.items():
        print(f"{name}: {found[name]:.4f} on the bench, {value:.4f} by hand")
    for name in ("gain_db", "gbw_mhz", "fp2_mhz"):
        assert found[name] == pytest.approx(expected[name], rel=0.01), name
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], rel=0.01)


def test_unity_gain_crossing_outside_the_band_fails(tmp_path):
    """A stand-in whose gain stays below 0 dB over the whole sweep prints no GBW and fails."""
    deck = macro_deck(tmp_path, gm2="0.05u")
    assert macro_figures(gm2=0.05e-6)["gain_db"] < 0
    with pytest.raises(spice.SimulationError) as error:
        spice.run_bench(deck, tmp_path / "run", includes=[REFERENCE])
    print(error.value)
    assert "gbw_hz" in str(error.value)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "gbw_mhz =" not in log and "pm_deg =" not in log
