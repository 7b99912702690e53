"""EKV relations against the worked example"""

import math

import numpy as np
import pytest

from volinv import ekv

# generic set of I/gm Design Methodology, EKV parameters
KP_N = 300e-6
N_N = 1.2
VT0_N = 0.4
KP_P = 110e-6
N_P = 1.3
UT = 0.026
VDD = 1.2

IBIAS = 10e-6
IF_BIAS = 10.0
K = 4


def close(value, target, tolerance=0.03):
    return abs(value / target - 1.0) <= tolerance


# reproduce the sizing of circuit (b)
def test_nmos_aspect_ratio():
    w_over_l = ekv.aspect_ratio(IBIAS, IF_BIAS, N_N, KP_N, UT)
    print(f"nMOS W/L {w_over_l:.4f} against 2.05")
    assert close(w_over_l, 2.05)


def test_pmos_aspect_ratio():
    w_over_l = ekv.aspect_ratio(IBIAS, IF_BIAS, N_P, KP_P, UT)
    print(f"pMOS W/L {w_over_l:.4f} against 5.2")
    assert close(w_over_l, 5.2)


def test_rs_square_law():
    w_over_l = ekv.aspect_ratio(IBIAS, IF_BIAS, N_N, KP_N, UT)
    rs = ekv.rs_square_law(IBIAS, K, KP_N, w_over_l)
    print(f"Rs {rs:.1f} Ohm against 18.3 kOhm")
    assert close(rs, 18.3e3)


def test_rs_ekv_hand_value():
    # q = (sqrt(1 + 4*IF) - 1)/2 is 2.70156 at IF 10 and 5.84436 at IF 40, so v(40) - v(10) = 7.0571
    ut = ekv.thermal_voltage(27.0)
    rs = ekv.rs_ekv(IBIAS, K, IF_BIAS, ut)
    print(f"Rs EKV {rs:.1f} Ohm against 7.057*UT/Ibias = {7.057 * ut / IBIAS:.1f} Ohm")
    assert rs == pytest.approx(7.057 * ut / IBIAS, rel=0.005)
    assert rs == pytest.approx(18.25e3, rel=0.005)


def test_rs_ekv_against_the_example():
    # The example's 18.3 kOhm comes from the square-law form at W/L rounded to 2.
    square = ekv.rs_square_law(IBIAS, K, KP_N, 2.0)
    ekv_form = ekv.rs_ekv(IBIAS, K, IF_BIAS, UT)
    print(f"Rs EKV {ekv_form:.1f} Ohm, square law {square:.1f} Ohm, {100 * (ekv_form / square - 1):+.2f} %")
    assert close(ekv_form, 18.3e3)


def test_rs_ekv_pair_needs_m1_above_m2():
    assert ekv.rs_ekv_pair(IBIAS, 40.0, 10.0, UT) == pytest.approx(ekv.rs_ekv(IBIAS, K, IF_BIAS, UT), rel=1e-12)
    with pytest.raises(ValueError, match="must exceed"):
        ekv.rs_ekv_pair(IBIAS, 10.0, 40.0, UT)


def test_rs_ekv_matches_drain_current():
    ispec = 1e-6
    vs = ekv.rs_ekv(IBIAS, K, IF_BIAS, UT) * IBIAS
    vp = UT * ekv.normalized_overdrive(K * IF_BIAS)
    assert math.isclose(ekv.drain_current(ispec, vp, 0.0, UT), K * IF_BIAS * ispec, rel_tol=1e-9)
    assert math.isclose(ekv.drain_current(ispec, vp, vs, UT), IF_BIAS * ispec, rel_tol=1e-9)


# reproduce the OTA sizing table
def test_pair_inversion_factor_and_aspect_ratio():
    gm_id = 157e-6 / IBIAS
    inversion = ekv.inversion_factor(gm_id, N_P, UT)
    w_over_l = ekv.aspect_ratio(IBIAS, inversion, N_P, KP_P, UT)
    print(f"pair IF {inversion:.3f} against 1.67, W/L {w_over_l:.2f} against 31")
    assert close(inversion, 1.67)
    assert close(w_over_l, 31.0)


def test_load_transconductance():
    gm = ekv.transconductance(IBIAS, IF_BIAS, N_N, UT)
    print(f"gm {gm * 1e6:.2f} uS against 86.6 uS")
    assert close(gm, 86.6e-6)


# bound the start-up resistor R*
def test_rstar_rounded_chain():
    iref = K * IBIAS
    rstar = ekv.rstar_min_square_law(VDD, 0.77, VT0_N, iref)
    print(f"R* {rstar:.1f} Ohm on the rounded chain against 750 Ohm")
    assert close(rstar, 750.0)


def test_rstar_unrounded_gate_voltage():
    # VGS(M1) is left unrounded at W/L 2, giving 871 Ohm. The unrounded W/L of 2.055 would give 994 Ohm,
    # because the bound is the difference of near-equal voltages.
    iref = K * IBIAS
    vgs = ekv.gate_voltage_square_law(iref, KP_N, 2.0, VT0_N)
    rstar = ekv.rstar_min_square_law(VDD, vgs, VT0_N, iref)
    print(f"VGS(M1) {vgs:.4f} V, R* {rstar:.1f} Ohm against 871 Ohm")
    assert close(rstar, 871.0)


def test_rstar_square_law_floor_at_zero():
    assert ekv.rstar_min_square_law(VDD, 0.801, VT0_N, 40e-6) == 0.0
    assert ekv.rstar_min_square_law(VDD, 0.799, VT0_N, 40e-6) > 0.0


def test_rstar_ekv_holds_allowed_current():
    vdd = 3.3
    vgs_m1 = 0.8
    i_s1 = 2.5e-6
    allowed = 0.1e-6
    w_over_l, n, kp, vt0, ut = 0.5, 1.37, 157e-6, 0.6, ekv.thermal_voltage(27.0)
    rstar = ekv.rstar_min_ekv(vdd, vgs_m1, i_s1, allowed, w_over_l, n, kp, vt0, ut)
    print(f"EKV R* {rstar / 1e3:.1f} kOhm")
    assert rstar > 0.0

    # S3 at the bound carries the allowed current, and less above it
    ispec = ekv.specific_current(n, kp, w_over_l, ut)
    for scale, expect in ((1.0, allowed), (1.01, None)):
        vx = vdd - scale * rstar * i_s1
        current = ekv.drain_current(ispec, ekv.pinch_off_voltage(vx, vt0, n), vgs_m1, ut)
        if expect is None:
            assert current < allowed
        else:
            assert math.isclose(current, expect, rel_tol=1e-9)


def test_rstar_ekv_grows_as_allowed_current_falls():
    args = dict(vdd=3.3, vgs_m1=0.8, i_s1=2.5e-6, w_over_l_s3=0.5, n=1.37, kp=157e-6, vt0=0.6, ut=0.0259)
    loose = ekv.rstar_min_ekv(i_allowed=1e-6, **args)
    tight = ekv.rstar_min_ekv(i_allowed=1e-8, **args)
    assert tight > loose


def test_rstar_ekv_floor_at_zero():
    rstar = ekv.rstar_min_ekv(VDD, 0.765, 40e-6, 0.1e-6, 2.0, N_N, KP_N, VT0_N, UT)
    assert rstar == 0.0


# check the relations
def test_round_trip_inversion_factor():
    factors = np.array([1e-3, 0.1, 1.0, 1.67, 10.0, 40.0, 100.0, 1e3])
    back = ekv.inversion_factor(ekv.gm_over_id(factors, N_N, UT), N_N, UT)
    assert np.allclose(back, factors, rtol=1e-9)


def test_specific_current_and_aspect_ratio_agree():
    ispec = ekv.specific_current(N_N, KP_N, 2.0, UT)
    assert math.isclose(ekv.aspect_ratio(IF_BIAS * ispec, IF_BIAS, N_N, KP_N, UT), 2.0, rel_tol=1e-12)


def test_drain_current_weak_and_strong_limits():
    ispec = 1e-6
    assert math.isclose(ekv.drain_current(ispec, -0.5, 0.0, UT), ispec * math.exp(-0.5 / UT), rel_tol=1e-3)

    # in strong inversion q tends to v/2, so IF tends to (v/2)^2
    overdrive = 1e5
    strong = ekv.drain_current(ispec, overdrive * UT, 0.0, UT)
    assert math.isclose(strong, ispec * (overdrive / 2) ** 2, rel_tol=1e-3)


def test_charge_relations_by_hand():
    for factor in (1e-4, 0.5, 10.0, 40.0, 1e4):
        q = (math.sqrt(1.0 + 4.0 * factor) - 1.0) / 2.0
        assert ekv.charge(factor) == pytest.approx(q, rel=1e-9)
        assert ekv.inversion_factor_from_charge(q) == pytest.approx(factor, rel=1e-9)
        assert ekv.normalized_overdrive(factor) == pytest.approx(2.0 * q + math.log(q), rel=1e-9)
        assert ekv.gm_over_id(factor, N_N, UT) == pytest.approx(1.0 / (N_N * UT * (q + 1.0)), rel=1e-9)


@pytest.mark.parametrize("overdrive", [-60.0, -3.0, 0.0, 6.39695, 13.4541, 1e4])
def test_charge_from_overdrive_solves_the_relation(overdrive):
    q = ekv.charge_from_overdrive(overdrive)
    assert 2.0 * q + math.log(q) == pytest.approx(overdrive, abs=1e-9)


def test_gate_voltage_inverts_drain_current():
    ispec, n, vt0 = 2e-6, 1.37, 0.59
    for current, vs in ((1e-9, 0.0), (20e-6, 0.0), (80e-6, 0.2)):
        vg = ekv.gate_voltage(current, ispec, n, vt0, UT, vs=vs)
        vp = ekv.pinch_off_voltage(vg, vt0, n)
        assert ekv.drain_current(ispec, vp, vs, UT) == pytest.approx(current, rel=1e-9)


def test_normalized_overdrive_inverts_drain_current():
    for factor in (1e-6, 0.5, 10.0, 1e6):
        vp = UT * ekv.normalized_overdrive(factor)
        assert math.isclose(ekv.drain_current(1.0, vp, 0.0, UT), factor, rel_tol=1e-9)


def test_thermal_voltage():
    assert math.isclose(ekv.thermal_voltage(27.0), 0.025865, rel_tol=1e-4)
    assert ekv.thermal_voltage(125.0) > ekv.thermal_voltage(-40.0)


# reject invalid inputs
@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_gm_over_id_rejects_inversion_factor(factor):
    with pytest.raises(ValueError, match="inversion factor"):
        ekv.gm_over_id(factor, N_N, UT)


@pytest.mark.parametrize("factor", [0.0, -0.5])
def test_aspect_ratio_rejects_inversion_factor(factor):
    with pytest.raises(ValueError, match="inversion factor"):
        ekv.aspect_ratio(IBIAS, factor, N_N, KP_N, UT)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_aspect_ratio_rejects_current(current):
    with pytest.raises(ValueError, match="drain current"):
        ekv.aspect_ratio(current, IF_BIAS, N_N, KP_N, UT)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_rs_rejects_current(current):
    with pytest.raises(ValueError, match="bias current"):
        ekv.rs_square_law(current, K, KP_N, 2.0)
    with pytest.raises(ValueError, match="bias current"):
        ekv.rs_ekv(current, K, IF_BIAS, UT)


@pytest.mark.parametrize("ratio", [1.0, 0.5, -4.0])
def test_rs_rejects_ratio(ratio):
    with pytest.raises(ValueError, match="k must be greater than 1"):
        ekv.rs_square_law(IBIAS, ratio, KP_N, 2.0)
    with pytest.raises(ValueError, match="k must be greater than 1"):
        ekv.rs_ekv(IBIAS, ratio, IF_BIAS, UT)


def test_rs_accepts_ratio_just_above_one():
    assert ekv.rs_ekv(IBIAS, 1.0001, IF_BIAS, UT) > 0.0
    assert ekv.rs_square_law(IBIAS, 1.0001, KP_N, 2.0) > 0.0


@pytest.mark.parametrize("slope", [0.0, -1.2])
def test_rejects_slope_factor(slope):
    with pytest.raises(ValueError, match="slope factor n"):
        ekv.gm_over_id(IF_BIAS, slope, UT)
    with pytest.raises(ValueError, match="slope factor n"):
        ekv.aspect_ratio(IBIAS, IF_BIAS, slope, KP_N, UT)
    with pytest.raises(ValueError, match="slope factor n"):
        ekv.specific_current(slope, KP_N, 2.0, UT)


@pytest.mark.parametrize("kp", [0.0, -300e-6])
def test_rejects_kp(kp):
    with pytest.raises(ValueError, match="kp"):
        ekv.aspect_ratio(IBIAS, IF_BIAS, N_N, kp, UT)
    with pytest.raises(ValueError, match="kp"):
        ekv.rs_square_law(IBIAS, K, kp, 2.0)
    with pytest.raises(ValueError, match="kp"):
        ekv.rstar_min_ekv(3.3, 0.8, 2.5e-6, 1e-7, 0.5, N_N, kp, VT0_N, UT)


def test_inversion_factor_rejects_gm_over_id_at_limit():
    limit = 1.0 / (N_N * UT)
    assert ekv.inversion_factor(0.999 * limit, N_N, UT) > 0.0
    with pytest.raises(ValueError, match="weak-inversion limit"):
        ekv.inversion_factor(limit, N_N, UT)
    with pytest.raises(ValueError, match="gm/ID"):
        ekv.inversion_factor(-1.0, N_N, UT)


def test_rstar_rejects_current():
    with pytest.raises(ValueError, match="I\\(S1\\)"):
        ekv.rstar_min_square_law(VDD, 0.77, VT0_N, 0.0)
    with pytest.raises(ValueError, match="allowed S3 current"):
        ekv.rstar_min_ekv(3.3, 0.8, 2.5e-6, -1e-7, 0.5, N_N, KP_N, VT0_N, UT)


def test_rejects_nan():
    with pytest.raises(ValueError, match="inversion factor"):
        ekv.gm_over_id(float("nan"), N_N, UT)


def test_thermal_voltage_rejects_below_absolute_zero():
    with pytest.raises(ValueError, match="absolute temperature"):
        ekv.thermal_voltage(-274.0)
