"""Sizing against ngspice"""

import math
import tomllib
from pathlib import Path

import pytest

from volinv import ekv, fit, records, spice
from volinv.betaref import simcheck

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "tests" / "cases" / "rstar_sweep_tt_27C_3.6V.txt"
UT = ekv.thermal_voltage(27.0)
IBIAS = 10e-6
K = 4
ISPEC = 1.0e-6
N_FIT = 1.375
EARLY = 136.0


def case_points():
    return simcheck.read_rstar_sweep(SWEEP.read_text(), simcheck.RSTAR_POINTS)


def case_lines():
    return SWEEP.read_text().splitlines()


def overdrive_by_hand(factor):
    q = (math.sqrt(1.0 + 4.0 * factor) - 1.0) / 2.0
    return 2.0 * q + math.log(q)


# find R* at 1 % of Iout
def test_case_crossing_by_hand():
    points = case_points()
    shares = [100.0 * is3 / iout for _, is3, iout in points]
    index = next(number for number, share in enumerate(shares) if share <= 1.0)
    (r0, s0), (r1, s1) = (points[index - 1][0], shares[index - 1]), (points[index][0], shares[index])
    hand = math.exp(math.log(r0) + (math.log(r1) - math.log(r0)) * math.log(s0) / (math.log(s0) - math.log(s1)))
    found = simcheck.rstar_at_share(points, 1.0)
    print(f"R* at 1 % of Iout: {found / 1e3:.1f} kOhm, by hand {hand / 1e3:.1f} kOhm, "
          f"between {r0 / 1e3:.0f} kOhm ({s0:.2f} %) and {r1 / 1e3:.0f} kOhm ({s1:.2f} %)")
    assert found == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("factor, within", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_rstar_gap_limit(factor, within):
    simulated = simcheck.rstar_at_share(case_points(), 1.0)
    gap, passed = simcheck.judge(factor * simulated, simulated, simcheck.RSTAR_LIMIT_PCT)
    print(f"EKV bound {factor:.3f} times ngspice: gap {gap:+.2f} %, {'within' if passed else 'miss'}")
    assert gap == pytest.approx(100.0 * (factor - 1.0), abs=1e-9)
    assert passed is within


def test_garbled_sweep_fails():
    lines = case_lines()
    lines[10] = lines[10].replace("is3 = ", "is3 = abc")
    with pytest.raises(simcheck.CheckError, match="line 11 is garbled"):
        simcheck.read_rstar_sweep("\n".join(lines), simcheck.RSTAR_POINTS)


def test_sweep_cut_short_fails():
    text = "\n".join(case_lines()[:-1])
    with pytest.raises(simcheck.CheckError, match="40 of 41 'rstar' lines"):
        simcheck.read_rstar_sweep(text, simcheck.RSTAR_POINTS)


def test_missing_sweep_fails():
    with pytest.raises(simcheck.CheckError, match="0 of 41"):
        simcheck.read_rstar_sweep("ngspice stopped before the sweep\n", simcheck.RSTAR_POINTS)


def test_failed_sweep_run_fails(tmp_path):
    devices = [{"name": "S3", "model": "nokit_nmos", "w_um": 1.0, "l_um": 2.0, "ng": 1, "units": 1,
                "d": "VDD_START", "g": "VX", "s": "VSS", "b": "VSS"}]
    load = {"model": "sg13_hv_pmos", "w": "80", "l": "8", "ng": 8}
    print("running ngspice with model nokit_nmos")
    with pytest.raises(simcheck.CheckError, match="ngspice failed"):
        simcheck.rstar_sweep(devices, load, 20e3, 600e3, tmp_path, count=3)


def test_sweep_that_never_crosses_fails():
    points = case_points()[:15]
    with pytest.raises(simcheck.CheckError, match="does not cross 1 %"):
        simcheck.rstar_at_share(points, 1.0)
    with pytest.raises(simcheck.CheckError, match="does not cross 1 %"):
        simcheck.rstar_at_share(case_points()[30:], 1.0)


def test_sweep_that_rises_again_fails():
    points = case_points()
    rstar, _, iout = points[35]
    points[35] = (rstar, 0.02 * iout, iout)
    with pytest.raises(simcheck.CheckError, match="rises above 1 % again"):
        simcheck.rstar_at_share(points, 1.0)


def test_sweep_whose_share_does_not_fall_fails():
    points = case_points()
    rstar, _, iout = points[5]
    points[5] = (rstar, points[4][1] / points[4][2] * iout * 1.01, iout)
    with pytest.raises(simcheck.CheckError, match="does not fall on every point"):
        simcheck.rstar_at_share(points, 1.0)


def test_sweep_with_a_current_that_is_not_positive_fails():
    lines = case_lines()
    lines[3] = lines[3].replace("is3 = ", "is3 = -")
    with pytest.raises(simcheck.CheckError, match="not positive"):
        simcheck.read_rstar_sweep("\n".join(lines), simcheck.RSTAR_POINTS)


# choose Rs
@pytest.mark.parametrize("gap, from_ekv", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_rs_choice_at_the_limit(gap, from_ekv):
    simulated = 19753.0
    rs_ekv = simulated * (1.0 + gap / 100.0)
    rs, within, found = simcheck.choose_rs(rs_ekv, simulated)
    assert within is from_ekv
    assert rs == (rs_ekv if from_ekv else simulated)
    assert found == pytest.approx(gap)


def test_rs_choice_refuses_a_value_that_is_not_positive():
    with pytest.raises(simcheck.CheckError, match="cannot compare"):
        simcheck.choose_rs(float("nan"), 19753.0)
    with pytest.raises(simcheck.CheckError, match="cannot compare"):
        simcheck.choose_rs(18000.0, 0.0)


def test_centring_interpolation():
    points = [(rs, 1e-5 * (20e3 / rs) ** 1.7) for rs in (15e3, 18e3, 21e3, 24e3)]
    rs, slope = simcheck.rs_for_current(points, 1e-5)
    assert rs == pytest.approx(20e3, rel=1e-9)
    assert slope == pytest.approx(1.7, rel=1e-9)
    with pytest.raises(simcheck.CheckError, match="does not reach"):
        simcheck.rs_for_current(points, 2e-5)
    with pytest.raises(simcheck.CheckError, match="does not fall"):
        simcheck.rs_for_current([points[1], points[0], *points[2:]], 1e-5)


# split the Rs gap
def exact_op(**changes):
    """An operating point that the EKV model holds exactly: body factor n, equal VDS, model gate step."""
    step = N_FIT * UT * (overdrive_by_hand(K * IBIAS / ISPEC) - overdrive_by_hand(IBIAS / ISPEC))
    op = {"m1_id": K * IBIAS, "m1_gm": 80e-6, "m1_gmb": 80e-6 * (N_FIT - 1.0), "m1_vds": 1.07,
          "m2_id": IBIAS, "m2_gm": 36e-6, "m2_gmb": 36e-6 * (N_FIT - 1.0), "m2_vds": 1.07,
          "vrs": 0.19, "vbn": 1.07, "replica_vg": 1.07 - step, "iout": IBIAS}
    op.update(changes)
    return op


def split(op):
    base, terms = simcheck.split_rs_gap(op, ISPEC, ISPEC, N_FIT, EARLY, IBIAS, K, UT)
    return base, {term.cause: term.rs_ohm for term in terms}


def test_split_of_an_exact_model_has_no_terms():
    base, terms = split(exact_op())
    assert base == pytest.approx(UT * (overdrive_by_hand(40.0) - overdrive_by_hand(10.0)) / IBIAS, rel=1e-12)
    assert len(terms) == 4
    for cause, rs in terms.items():
        assert rs == pytest.approx(base, rel=1e-9), cause


def test_split_body_factor_by_hand():
    base, terms = split(exact_op(m2_gmb=36e-6 * (N_FIT / 1.1 - 1.0)))
    assert terms["n of M2 at its own VP"] == pytest.approx(1.1 * base, rel=1e-9)


def test_split_channel_length_modulation_by_hand():
    base, terms = split(exact_op(m2_vds=1.07 + 0.1 * EARLY))
    hand = UT * (overdrive_by_hand(40.0) - overdrive_by_hand(10.0 / 1.1)) / IBIAS
    assert terms["channel-length modulation of M2 against M1"] == pytest.approx(hand, rel=1e-9)
    assert hand > base


def test_split_gate_step_by_hand():
    op = exact_op()
    step = op["vbn"] - op["replica_vg"]
    base, terms = split(exact_op(replica_vg=op["replica_vg"] - 0.004))
    assert terms["gate step from IF to k*IF (mobility reduction)"] == pytest.approx(base * (step + 0.004) / step, rel=1e-9)


def test_split_currents_by_hand():
    base, terms = split(exact_op(m1_id=40.4e-6, m2_id=9.9e-6))
    hand = UT * (overdrive_by_hand(40.4) - overdrive_by_hand(9.9)) / 9.9e-6
    assert terms["IF of M1 and M2 from the operating point"] == pytest.approx(hand, rel=1e-9)


# read the operating point
def op_log(**changes):
    return "\n".join(f"{name} = {value:.6e}" for name, value in exact_op(**changes).items())


def test_operating_point_reads_every_figure():
    assert simcheck.read_operating_point(op_log()) == pytest.approx(exact_op())


def test_operating_point_missing_or_garbled_figure_fails():
    with pytest.raises(simcheck.CheckError, match="lacks replica_vg"):
        simcheck.read_operating_point(op_log().replace("replica_vg", "replica"))
    with pytest.raises(simcheck.CheckError, match="lacks m2_gm"):
        simcheck.read_operating_point(op_log().replace("m2_gm = ", "m2_gm = x"))


def test_operating_point_with_no_current_fails():
    with pytest.raises(simcheck.CheckError, match="m2_id is"):
        simcheck.read_operating_point(op_log(m2_id=-1e-9))


# the committed sizing
def sizing():
    return tomllib.loads((ROOT / "designs/betaref.toml").read_text())["sizing"]


def test_operating_point_at_the_ngspice_rs_gives_iout(tmp_path):
    """Second simulation of the centring: the op at the record's ngspice Rs gives Iout within 0.2 %."""
    record = records.load(ROOT / "designs/betaref.toml")
    core = [device for device in record["mos"] if device["name"] in ("M1", "M2", "M3", "M4", "MO")]
    bench = record["bench"]
    load = {"model": bench["load_model"], "w": f"{bench['load_w_um']:g}", "l": f"{bench['load_l_um']:g}",
            "ng": bench["load_ng"]}
    rs = sizing()["rs_simulated_ohm"]
    op = simcheck.rs_operating_point(core, load, rs, tmp_path)
    print(f"Rs {rs / 1e3:.3f} kOhm: Iout {op['iout'] * 1e6:.4f} uA, VRS/I(M2) {op['vrs'] / op['m2_id'] / 1e3:.3f} kOhm")
    assert op["iout"] == pytest.approx(record["block"]["ibias_a"], rel=0.002)
    assert op["vrs"] / op["m2_id"] == pytest.approx(rs, rel=1e-3)


def test_pending_rows_follow_the_sizing():
    figures = sizing()
    pending = (ROOT / "signoff/pending").read_text()
    assert ("volinv:sizing:rs_ekv " in pending) == (figures["rs_source"] == "centring")
    assert ("volinv:sizing:rstar_ekv " in pending) == (not figures["rstar_within"])
    assert figures["rstar_within"] is (abs(figures["rstar_gap_pct"]) <= simcheck.RSTAR_LIMIT_PCT)
    assert (figures["rs_source"] == "ekv") is (abs(figures["rs_gap_pct"]) <= simcheck.RS_LIMIT_PCT)


def test_committed_table_gives_the_record_ekv_rs():
    table = fit.load_table(ROOT / "data/ekv/sg13_hv.csv")
    record = records.load(ROOT / "designs/betaref.toml")
    m2 = records.device(record, "M2")
    params = table.lookup(m2["model"], "tt", 27.0, m2["l_um"])
    ispec = params.ispec_sq_a * m2["w_um"] * m2["units"] / m2["l_um"]
    factor = IBIAS / ispec
    hand = UT * (overdrive_by_hand(K * factor) - overdrive_by_hand(factor)) / IBIAS
    print(f"IF of M2 {factor:.3f}, Rs by hand {hand / 1e3:.3f} kOhm, record {sizing()['rs_ekv_ohm'] / 1e3:.3f} kOhm")
    assert sizing()["rs_ekv_ohm"] == pytest.approx(hand, rel=1e-4)


# mismatch spread and switch Ron
@pytest.mark.parametrize("currents, expected", [((9.9e-6, 10.1e-6), 0.0141421356), ((10.1e-6, 9.9e-6), 0.0141421356)])
def test_spread_by_hand(currents, expected):
    assert simcheck.spread(list(currents)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("currents", [[10e-6], [10e-6, 0.0], []])
def test_spread_needs_two_positive_samples(currents):
    with pytest.raises(simcheck.CheckError, match="fewer than two samples"):
        simcheck.spread(currents)


def test_mismatch_samples_repeat_with_their_seeds(tmp_path):
    record = records.load(ROOT / "designs/betaref.toml")
    core = [device for device in record["mos"] if device["name"] in ("M1", "M2", "M3", "M4", "MO")]
    bench = record["bench"]
    load = {"model": bench["load_model"], "w": f"{bench['load_w_um']:g}", "l": f"{bench['load_l_um']:g}",
            "ng": bench["load_ng"]}
    first = simcheck.mismatch_samples(core, load, 19750.0, tmp_path / "first", samples=3)
    again = simcheck.mismatch_samples(core, load, 19750.0, tmp_path / "again", samples=3)
    print(f"samples {[f'{value * 1e6:.4f}' for value in first]} uA, again {[f'{value * 1e6:.4f}' for value in again]}")
    assert first == again
    assert len(set(first)) == 3


def test_switch_ron_against_a_drain_sweep(tmp_path):
    """The sizing's Ron run against a second deck that sweeps the drain and takes the slope at 0 V."""
    ron = simcheck.switch_ron("sg13_hv_nmos", 10.0, 0.45, 1, tmp_path, process="tt", temp=27.0, vgate=3.3)
    deck = "\n".join(["* drain sweep of one switch", ".lib cornerMOShv.lib mos_tt", ".temp 27", "vg g 0 3.3",
                      "vd d 0 0", "xm d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1", ".control", "set num_threads=1",
                      "dc vd -2m 2m 1m", "let slope = (i(vd)[0] - i(vd)[4]) / 4m", "let ron_sweep = 1 / slope",
                      "print ron_sweep", ".endc", ".end", ""])
    sweep = spice.figures(spice.run(deck, tmp_path / "sweep"))["ron_sweep"]
    print(f"Ron {ron:.2f} Ohm at VDS 5 mV, {sweep:.2f} Ohm from the slope over -2 to 2 mV")
    assert ron == pytest.approx(sweep, rel=0.01)
