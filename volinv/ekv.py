"""EKV relations"""

import math

import numpy as np
from scipy.special import wrightomega

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def _positive(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _ratio_above_one(k):
    if not math.isfinite(k) or k <= 1:
        raise ValueError(f"current ratio k must be greater than 1, got {k!r}")
    return k


def _scalar(value):
    return float(value) if np.ndim(value) == 0 else value


def thermal_voltage(temp_c):
    """kT/q in volts at temp_c degrees Celsius."""
    _finite("temperature", temp_c)
    kelvin = temp_c + ZERO_CELSIUS
    _positive("absolute temperature", kelvin)
    return BOLTZMANN * kelvin / ELECTRON_CHARGE


def specific_current(n, kp, w_over_l, ut):
    _positive("slope factor n", n)
    _positive("kp", kp)
    _positive("W/L", w_over_l)
    _positive("UT", ut)
    return 2.0 * n * kp * w_over_l * ut**2


def pinch_off_voltage(vg, vt0, n):
    _finite("VG", vg)
    _finite("VT0", vt0)
    _positive("slope factor n", n)
    return (np.asarray(vg, dtype=float) - vt0) / n


# charge-based interpolation in saturation: IF = q^2 + q, (VP - VS)/UT = 2*q + ln(q)
def charge(inversion_factor_value):
    """Normalised inversion charge q at the source."""
    _positive("inversion factor", inversion_factor_value)
    factor = np.asarray(inversion_factor_value, dtype=float)

    # 2*IF/(sqrt(1 + 4*IF) + 1) is (sqrt(1 + 4*IF) - 1)/2 without the cancellation at small IF
    return _scalar(2.0 * factor / (np.sqrt(1.0 + 4.0 * factor) + 1.0))


def inversion_factor_from_charge(q):
    _positive("inversion charge", q)
    q = np.asarray(q, dtype=float)
    return _scalar(q * q + q)


def normalized_overdrive(inversion_factor_value):
    """(VP - VS)/UT in saturation, v = 2*q + ln(q).

    The constant of the relation is zero here, so the fitted VT0 is the gate voltage at VP = VS = 0, IF 0.608.
    """
    q = np.asarray(charge(inversion_factor_value), dtype=float)
    return _scalar(2.0 * q + np.log(q))


def charge_from_overdrive(overdrive):
    """q that solves 2*q + ln(q) = (VP - VS)/UT.

    With u = 2*q the relation is u + ln(u) = v + ln(2), whose root is the Wright omega function.
    """
    _finite("normalized overdrive", overdrive)
    value = np.real(wrightomega(np.asarray(overdrive, dtype=float) + math.log(2.0))) / 2.0
    return _scalar(value)


def inversion_factor_from_overdrive(overdrive):
    return inversion_factor_from_charge(charge_from_overdrive(overdrive))


def gm_over_id(inversion_factor_value, n, ut):
    """gm/ID = 1/(n*UT*(q + 1))."""
    _positive("slope factor n", n)
    _positive("UT", ut)
    q = np.asarray(charge(inversion_factor_value), dtype=float)
    return _scalar(1.0 / (n * ut * (q + 1.0)))


def inversion_factor(gm_id, n, ut):
    """IF from gm/ID, which must lie below the weak-inversion limit 1/(n*UT)."""
    _positive("gm/ID", gm_id)
    _positive("slope factor n", n)
    _positive("UT", ut)
    normalized = n * ut * np.asarray(gm_id, dtype=float)
    if np.any(normalized >= 1.0):
        raise ValueError(
            f"gm/ID {gm_id!r} is at or above the weak-inversion limit 1/(n*UT) = {1.0 / (n * ut):.4g} /V"
        )
    return _scalar((1.0 / normalized - 0.5) ** 2 - 0.25)


def drain_current(ispec, vp, vs, ut):
    """Saturation current Ispec*(q^2 + q) with q from (VP - VS)/UT."""
    _positive("specific current", ispec)
    _finite("VP", vp)
    _finite("VS", vs)
    _positive("UT", ut)
    overdrive = (np.asarray(vp, dtype=float) - np.asarray(vs, dtype=float)) / ut
    return _scalar(ispec * np.asarray(inversion_factor_from_overdrive(overdrive)))


def gate_voltage(drain_current_a, ispec, n, vt0, ut, vs=0.0):
    """VG = VT0 + n*(VS + UT*v(ID/Ispec)), all to the bulk."""
    _positive("drain current", drain_current_a)
    _positive("specific current", ispec)
    _positive("slope factor n", n)
    _finite("VT0", vt0)
    _finite("VS", vs)
    factor = np.asarray(drain_current_a, dtype=float) / ispec
    return _scalar(vt0 + n * (vs + ut * np.asarray(normalized_overdrive(factor))))


def aspect_ratio(drain_current_a, inversion_factor_value, n, kp, ut):
    """W/L = ID/(2*n*kp*IF*UT^2)."""
    _positive("drain current", drain_current_a)
    _positive("inversion factor", inversion_factor_value)
    _positive("slope factor n", n)
    _positive("kp", kp)
    _positive("UT", ut)
    return drain_current_a / (2.0 * n * kp * inversion_factor_value * ut**2)


def transconductance(drain_current_a, inversion_factor_value, n, ut):
    _positive("drain current", drain_current_a)
    return drain_current_a * gm_over_id(inversion_factor_value, n, ut)


def rs_ekv_pair(ibias, if_m1, if_m2, ut):
    """Rs from Rs*Ibias = UT*(v(IF of M1) - v(IF of M2)), M1 and M2 sharing gate and bulk."""
    _positive("bias current", ibias)
    _positive("UT", ut)
    if if_m1 <= if_m2:
        raise ValueError(f"IF of M1 ({if_m1!r}) must exceed IF of M2 ({if_m2!r})")
    return ut * (normalized_overdrive(if_m1) - normalized_overdrive(if_m2)) / ibias


def rs_ekv(ibias, k, inversion_factor_value, ut):
    """Rs from Rs*Ibias = UT*(v(k*IF) - v(IF)), IF being that of M2."""
    _positive("bias current", ibias)
    _ratio_above_one(k)
    _positive("inversion factor", inversion_factor_value)
    return rs_ekv_pair(ibias, k * inversion_factor_value, inversion_factor_value, ut)


# square-law forms, kept as the cross-check of I/gm Design Methodology
def rs_square_law(ibias, k, kp, w_over_l):
    """Rs from Ibias = 2*(sqrt(k) - 1)^2/(kp*(W/L)*Rs^2)."""
    _positive("bias current", ibias)
    _ratio_above_one(k)
    _positive("kp", kp)
    _positive("W/L", w_over_l)
    return math.sqrt(2.0) * (math.sqrt(k) - 1.0) / math.sqrt(kp * w_over_l * ibias)


def gate_voltage_square_law(drain_current_a, kp, w_over_l, vt0):
    """VGS of a diode in strong inversion, sqrt(2*ID/(kp*W/L)) + VT0."""
    _positive("drain current", drain_current_a)
    _positive("kp", kp)
    _positive("W/L", w_over_l)
    _finite("VT0", vt0)
    return math.sqrt(2.0 * drain_current_a / (kp * w_over_l)) + vt0


def rstar_min_square_law(vdd, vgs_m1, vt0, i_s1):
    """Least R* with VGS(S3) = VDD - R*·I(S1) - VGS(M1) below VT0; 0 when any R* will do."""
    _finite("VDD", vdd)
    _finite("VGS(M1)", vgs_m1)
    _finite("VT0", vt0)
    _positive("I(S1)", i_s1)
    return max(0.0, (vdd - vgs_m1 - vt0) / i_s1)


def rstar_min_ekv(vdd, vgs_m1, i_s1, i_allowed, w_over_l_s3, n, kp, vt0, ut):
    """Least R* that holds S3 at or below i_allowed in the EKV saturation current.

    S3 has its bulk on VSS and its source on VBN, so VS = VGS(M1) and the body effect enters through n.
    Returns 0 when S3 stays below i_allowed with R* = 0.
    """
    _finite("VDD", vdd)
    _finite("VGS(M1)", vgs_m1)
    _positive("I(S1)", i_s1)
    _positive("allowed S3 current", i_allowed)
    ispec = specific_current(n, kp, w_over_l_s3, ut)
    vx_max = gate_voltage(i_allowed, ispec, n, vt0, ut, vs=vgs_m1)
    return max(0.0, (vdd - vx_max) / i_s1)
