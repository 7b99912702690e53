"""Sizing of volinv_ota5t"""

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from volinv import ekv, fit, records, spice
from volinv.ota5t import size

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "ota5t.toml"
LIMITS = ROOT / "signoff" / "ota5t.limits.toml"
TABLE = ROOT / "data" / "ekv" / "sg13_hv.csv"

# generic EKV set of I/gm Design Methodology
GENERIC = {size.NMOS: fit.EkvParams(1.2, 300e-6, 0.0, 0.4, 10.0, 0.0),
           size.PMOS: fit.EkvParams(1.3, 110e-6, 0.0, 0.4, 10.0, 0.0)}
EXAMPLE_INPUT = {"cl_f": 1e-12, "slew_v_per_us": 20.0, "if5": 10.0, "if4": 10.0, "l5_um": 0.5, "vcm_v": 0.6,
                 "gbw_margin_pct": 10.0, "gain_margin_db": 1.0, "pm_margin_deg": 5.0}


def generic(model, l_um):
    return GENERIC[model]


def figures(corner="tt_typ", temp=27.0, gm2=80e-6, gds=0.6e-6, gm4=80e-6, c_n1=40e-15, **extra):
    condition = size.Condition(corner, corner.split("_")[0], corner.split("_")[1], temp)
    return size.Figures(condition=condition, iref_a=10e-6, gm2_s=gm2, gm4_s=gm4, gds2_s=gds / 4, gds4_s=gds * 3 / 4,
                        c_out_f=1e-12, c_n1_f=c_n1, **extra)


# the worked example
def test_example_steps_reproduce_the_brief():
    """IF 1.67 and W/L 31 for a 157 uS pair at 10 uA with n 1.3, and gm 86.6 uS at IF 10 with n 1.2."""
    gm2 = 2 * math.pi * 25e6 * 1e-12
    sizes = size.steps(EXAMPLE_INPUT, generic, 10e-6, gm2, 20 * math.log10(56), 0.7, ut=0.026)
    print(f"gm2 {sizes.gm2_s * 1e6:.1f} uS, IF {sizes.if12:.3f}, W/L {sizes.wl12:.2f}, Rout {sizes.rout_ohm / 1e3:.0f} "
          f"kOhm, L {sizes.l12_um} um, W {sizes.w12_um:.2f} um, W/L4 {sizes.wl4:.3f}, gm4 {sizes.gm4_s * 1e6:.2f} uS, "
          f"I0 {sizes.i0_a * 1e6:g} uA, W5 {sizes.w6_um * sizes.tail_units:.2f} um")
    assert sizes.gm2_s == pytest.approx(157e-6, rel=0.03)
    assert sizes.if12 == pytest.approx(1.67, rel=0.03)
    assert sizes.wl12 == pytest.approx(31, rel=0.03)
    assert sizes.gm4_s == pytest.approx(86.6e-6, rel=0.03)
    assert sizes.i0_a == pytest.approx(20e-6) and sizes.tail_units == 2
    assert sizes.rout_ohm == pytest.approx(357e3, rel=0.03)
    assert sizes.l12_um == pytest.approx(0.7, rel=0.03)
    assert sizes.w12_um == pytest.approx(22, rel=0.03)
    assert sizes.wl4 == pytest.approx(2.05, rel=0.03)
    assert sizes.w6_um * sizes.tail_units == pytest.approx(5.0, rel=0.05)


def test_slew_rate_sets_whole_tail_units():
    for slew, units in ((10.0, 1), (20.0, 2), (20.5, 3), (30.0, 3)):
        given = dict(EXAMPLE_INPUT, slew_v_per_us=slew)
        sizes = size.steps(given, generic, 10e-6, 100e-6, 35.0, 0.7, ut=0.026)
        print(f"{slew:g} V/us: {sizes.tail_units} units, I0 {sizes.i0_a * 1e6:g} uA")
        assert sizes.tail_units == units and sizes.i0_a == pytest.approx(units * 10e-6)


def test_ua_scale_lengthens_the_pair():
    plain = size.steps(EXAMPLE_INPUT, generic, 10e-6, 157e-6, 35.0, 0.7, ut=0.026)
    scaled = size.steps(EXAMPLE_INPUT, generic, 10e-6, 157e-6, 35.0, 0.7, ua_scale=(2.0, 1.0), ut=0.026)
    print(f"L {plain.l12_um} um with the table's Ua, {scaled.l12_um} um with the nMOS gds doubled")
    assert scaled.l12_um == pytest.approx(1.5 * plain.l12_um, rel=0.01)


# the range of the search
def test_gm_beyond_weak_inversion_fails():
    with pytest.raises(size.RangeError, match="gm/ID") as error:
        size.steps(EXAMPLE_INPUT, generic, 10e-6, 2 * math.pi * 1e9 * 1e-12, 35.0, 0.7, ut=0.026)
    assert error.value.row == "gbw"


def test_pair_if_just_past_the_range_fails():
    ut = 0.026
    edge = ekv.gm_over_id(size.PAIR_IF_RANGE[0], 1.3, ut) * 10e-6
    size.steps(EXAMPLE_INPUT, generic, 10e-6, edge * 0.999, 35.0, 0.7, ut=ut)
    with pytest.raises(size.RangeError, match="gm/ID"):
        size.steps(EXAMPLE_INPUT, generic, 10e-6, edge * 1.001, 35.0, 0.7, ut=ut)


def test_gain_beyond_the_longest_l_fails():
    with pytest.raises(size.RangeError, match="L above 8 um") as error:
        size.steps(EXAMPLE_INPUT, generic, 10e-6, 157e-6, 60.0, 0.7, ut=0.026)
    assert error.value.row == "dc_gain"


# worst corner and the next targets
@pytest.mark.parametrize("row, low, high", [
    ("gbw", {"gm2": 60e-6}, {"gm2": 70e-6}),
    ("dc_gain", {"gds": 0.8e-6}, {"gds": 0.6e-6}),
    ("phase_margin", {"c_n1": 200e-15}, {"c_n1": 40e-15}),
])
def test_worst_is_the_least_in_both_orders(row, low, high):
    first, second = figures("ss_typ", 125.0, **low), figures("ff_typ", -40.0, **high)
    print(f"{row}: {first.row(row):.3f} at ss_typ 125 C, {second.row(row):.3f} at ff_typ -40 C")
    assert size.worst([first, second], row) is first
    assert size.worst([second, first], row) is first


def test_worst_of_nothing_fails():
    with pytest.raises(size.SizingError, match="no condition"):
        size.worst([], "gbw")


def need_around(item, factor):
    return {row: item.row(row) * factor for row in size.ROWS}


def test_targets_stay_when_every_row_just_meets():
    item = figures()
    need = need_around(item, 0.999)
    worst_of = {row: item for row in size.ROWS}
    short, gm2, gain = size.next_targets(worst_of, need, 80e-6, 41.0, True)
    assert short == [] and gm2 == 80e-6 and gain == 41.0


def test_gbw_just_short_raises_the_gm_target():
    item = figures()
    need = dict(need_around(item, 0.999), gbw=item.row("gbw") * 1.001)
    short, gm2, gain = size.next_targets({row: item for row in size.ROWS}, need, 80e-6, 41.0, True)
    print(f"short {short}, gm2 {gm2 * 1e6:.3f} uS")
    assert short == ["gbw"] and gm2 == pytest.approx(80e-6 * 1.001 * 1.002) and gain == 41.0


def test_gain_just_short_raises_the_gain_target_once_ua_settles():
    item = figures()
    need = dict(need_around(item, 0.999), dc_gain=item.gain_db + 0.01)
    worst_of = {row: item for row in size.ROWS}
    short, gm2, gain = size.next_targets(worst_of, need, 80e-6, 41.0, True)
    assert short == ["dc_gain"] and gain == pytest.approx(41.03) and gm2 == 80e-6
    short, _, gain = size.next_targets(worst_of, need, 80e-6, 41.0, False)
    assert short == ["dc_gain"] and gain == 41.0


def test_phase_margin_just_short_fails_with_row_and_corner():
    item = figures("sf_wcs", -40.0)
    need = dict(need_around(item, 0.999), phase_margin=item.pm_deg + 0.01)
    with pytest.raises(size.SizingError, match="phase_margin: .* at sf_wcs -40 C"):
        size.next_targets({row: item for row in size.ROWS}, need, 80e-6, 41.0, True)


# hand values of the small-signal figures
def test_phase_margin_of_the_review():
    """Halving the mirror pole from 195 to 98 MHz moves the margin from 87.4 to 85.0 degrees at 17.5 MHz."""
    high = size.phase_margin(17.5e6, 1e3, 195e6)
    low = size.phase_margin(17.5e6, 1e3, 98e6)
    print(f"PM {high:.2f} deg at 195 MHz, {low:.2f} deg at 98 MHz")
    assert high == pytest.approx(87.4, abs=0.1) and low == pytest.approx(85.0, abs=0.1)


def test_lag_of_a_pole_and_a_zero():
    equal = size.lag_45(300e6, 300e6)
    print(f"45 degrees at {equal / 1e6:.2f} MHz for a pole and a zero at 300 MHz")
    assert equal == pytest.approx(300e6 * math.tan(math.pi / 8), rel=1e-9)
    assert size.lag_45(300e6) == 300e6
    for pole, zero in ((336e6, 533e6), (533e6, 336e6)):
        found = size.lag_45(pole, zero)
        assert math.degrees(math.atan(found / pole) + math.atan(found / zero)) == pytest.approx(45.0, abs=1e-9)


def test_pair_zero_lowers_the_margin():
    plain = size.phase_margin(14e6, 0.11e6, 336e6)
    with_zero = size.phase_margin(14e6, 0.11e6, 336e6, 533e6)
    print(f"PM {plain:.2f} deg without the zero, {with_zero:.2f} deg with it")
    assert plain - with_zero == pytest.approx(math.degrees(math.atan(14 / 533)), rel=1e-9)


def test_figures_by_hand():
    item = figures(gm2=62.83e-6, gds=0.5e-6, gm4=100e-6, c_n1=50e-15)
    assert item.gbw_hz == pytest.approx(10e6, rel=1e-3)
    assert item.gain_db == pytest.approx(20 * math.log10(62.83 / 0.5), rel=1e-9)
    assert item.fp2_hz == pytest.approx(100e-6 / (2 * math.pi * 50e-15))


def test_cmir_just_inside_and_just_outside():
    item = figures(vsg1_v=0.9, vgs3_v=0.8, vsdsat1_v=0.15, vsdsat5_v=0.2)
    top, bottom = size.cmir(item, 3.0)
    assert top == pytest.approx(1.9) and bottom == pytest.approx(0.05)
    final = size.Pass(1, 80e-6, 41.0, None, (1.0, 1.0), [item])
    size.check_cmir(final, {"vcm_v": 1.899})
    size.check_cmir(final, {"vcm_v": 0.051})
    for vcm in (1.901, 0.049):
        with pytest.raises(size.SizingError, match="cmir: .* at tt_typ 27 C and 3 V"):
            size.check_cmir(final, {"vcm_v": vcm})


# inputs
def test_record_without_a_field_fails(tmp_path):
    text = RECORD.read_text()
    for field in ("slew_v_per_us", "cl_f"):
        broken = tmp_path / f"no_{field}.toml"
        broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith(f"{field} ")))
        with pytest.raises(size.SizingError, match=f"missing field {field}"):
            size.read_input(broken)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("if5 = ", 'if5 = "ten" #'))
    with pytest.raises(size.SizingError, match="if5 must be a positive number"):
        size.read_input(garbled)
    with pytest.raises(size.SizingError, match="cannot read"):
        size.read_input(tmp_path / "none.toml")


def test_limits_without_a_row_fail(tmp_path):
    text = LIMITS.read_text()
    broken = tmp_path / "limits.toml"
    broken.write_text(text.replace('name = "gbw"', 'name = "bandwidth"'))
    with pytest.raises(size.SizingError, match="no row gbw"):
        size.read_limits(broken)


def test_limits_give_fifteen_corners_at_three_temperatures():
    targets = size.read_limits(LIMITS)
    print(f"{len(targets.corners)} corners at {targets.temps_c}, GBW {targets.gbw_hz / 1e6:g} MHz, "
          f"gain {targets.gain_db:g} dB, PM {targets.pm_deg:g} deg")
    assert len(targets.conditions) == 45 and targets.temps_c == (-40.0, 27.0, 125.0)
    assert (targets.gbw_hz, targets.gain_db, targets.pm_deg) == (10e6, 40.0, 60.0)


@pytest.mark.parametrize("row, value, words", [
    ("gbw", 1000, "gbw: no size .* meets 1100 at tt_typ 27 C .*gm/ID"),
    ("dc_gain", 90, "dc_gain: no size .* meets 91 at tt_typ 27 C .*L above 8 um"),
])
def test_specification_no_size_meets_fails(tmp_path, capsys, row, value, words):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    start = text.index(f'name = "{row}"')
    end = text.index("min = ", start)
    line_end = text.index("\n", end)
    limits.write_text(text[:end] + f"min = {value}" + text[line_end:])
    code = size.main(["--limits", str(limits), "--out", str(tmp_path / "out.toml"), "--report",
                      str(tmp_path / "report.md"), "--build", str(tmp_path / "build"), "--workers", "2"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and not (tmp_path / "out.toml").exists()
    assert __import__("re").search(words, error), error


# the committed design
def test_record_devices_follow_from_the_last_pass():
    record = records.load(RECORD)
    sizing = record["sizing"]
    given = size.read_input(RECORD)
    table = fit.load_table(TABLE)
    pair = next(entry for entry in record["mos"] if entry["name"] == "M1")

    def lookup(model, l_um):
        return table.lookup(model, "tt", 27.0, l_um)

    sizes = size.steps(given, lookup, record["block"]["ibias_a"], sizing["gm2_target_s"], sizing["gain_target_db"],
                       pair["l_um"], (sizing["ua_scale_nmos"], sizing["ua_scale_pmos"]))
    expected = size.devices(sizes, given)
    print(f"L {sizes.l12_um} um against {pair['l_um']} um in the record")
    for want, have in zip(expected, record["mos"]):
        assert want["name"] == have["name"]
        assert want["w_um"] == pytest.approx(have["w_um"], rel=2e-3), want["name"]
        assert want["l_um"] == pytest.approx(have["l_um"], abs=0.0051), want["name"]
        assert (want["units"], want["d"], want["g"], want["s"], want["b"]) == \
            (have["units"], have["d"], have["g"], have["s"], have["b"])


def test_hand_calculation_against_an_operating_point(tmp_path):
    """gm2/(2 pi C) and gm2 Rout of the sizer at tt 27 C against one ngspice op of the netlisted OTA."""
    record = records.load(RECORD)
    sizing = record["sizing"]
    given = size.read_input(RECORD)
    reference_record = records.load(ROOT / "designs" / "betaref.toml")
    reference = size.Reference(ROOT / "netlist" / "volinv_betaref.spice", ROOT / "benches" / "trim_search.inc",
                               records.trim_bits(reference_record))
    condition = size.Condition("tt_typ", "tt", "typ", 27.0)
    text = size.deck(condition, ROOT / "netlist" / "volinv_ota5t.spice", reference, record["mos"], given["vcm_v"],
                     3.3, "designs/ota5t.toml")
    op = size.read_op(spice.run(text, tmp_path / "op"), record["mos"], condition)
    c_out = size.output_capacitance(op, given["cl_f"])
    gbw = op["M2"]["gm"] / (2 * math.pi * c_out)
    gain = 20 * math.log10(op["M2"]["gm"] / (op["M2"]["gds"] + op["M4"]["gds"]))
    print(f"GBW {sizing['gbw_tt27_mhz']:.3f} MHz by the sizer, {gbw / 1e6:.3f} MHz from the op's gm2; gain "
          f"{sizing['gain_tt27_db']:.2f} dB by the sizer, {gain:.2f} dB from the op's gm2, gds2 and gds4")
    assert sizing["gbw_tt27_mhz"] == pytest.approx(gbw / 1e6, rel=0.15)
    assert abs(sizing["gain_tt27_db"] - gain) <= 1.0
