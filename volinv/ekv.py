"""EKV relations"""

import math

import numpy as np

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


def drain_current(ispec, vp, vs, ut):
    """Saturation current ID = Ispec*ln^2(1 + exp((VP - VS)/(2*UT)))."""
    _positive("specific current", ispec)
    _finite("VP", vp)
    _finite("VS", vs)
    _positive("UT", ut)
    x = (np.asarray(vp, dtype=float) - np.asarray(vs, dtype=float)) / (2.0 * ut)
    current = ispec * np.logaddexp(0.0, x) ** 2
    return float(current) if np.ndim(current) == 0 else current


def normalized_overdrive(inversion_factor):
    """(VP - VS)/UT in saturation, v(i) = 2*ln(exp(sqrt(i)) - 1)."""
    _positive("inversion factor", inversion_factor)
    root = np.sqrt(np.asarray(inversion_factor, dtype=float))

    # ln(exp(x) - 1) rewritten so that large and small x neither overflow nor cancel
    value = 2.0 * (root + np.log(-np.expm1(-root)))
    return float(value) if np.ndim(value) == 0 else value


def gm_over_id(inversion_factor, n, ut):
    _positive("inversion factor", inversion_factor)
    _positive("slope factor n", n)
    _positive("UT", ut)
    ratio = np.asarray(inversion_factor, dtype=float)
    value = 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * ratio)))
    return float(value) if np.ndim(value) == 0 else value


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
    value = (1.0 / normalized - 0.5) ** 2 - 0.25
    return float(value) if np.ndim(value) == 0 else value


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


def rs_square_law(ibias, k, kp, w_over_l):
    """Rs from Ibias = 2*(sqrt(k) - 1)^2/(kp*(W/L)*Rs^2)."""
    _positive("bias current", ibias)
    _ratio_above_one(k)
    _positive("kp", kp)
    _positive("W/L", w_over_l)
    return math.sqrt(2.0) * (math.sqrt(k) - 1.0) / math.sqrt(kp * w_over_l * ibias)


def rs_ekv(ibias, k, inversion_factor_value, ut):
    """Rs from Rs*Ibias = UT*(v(k*IF) - v(IF)), IF being that of M2."""
    _positive("bias current", ibias)
    _ratio_above_one(k)
    _positive("inversion factor", inversion_factor_value)
    _positive("UT", ut)
    span = normalized_overdrive(k * inversion_factor_value) - normalized_overdrive(inversion_factor_value)
    return ut * span / ibias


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
    _finite("VT0", vt0)
    ispec = specific_current(n, kp, w_over_l_s3, ut)
    vx_max = vt0 + n * (vgs_m1 + ut * normalized_overdrive(i_allowed / ispec))
    return max(0.0, (vdd - vx_max) / i_s1)
