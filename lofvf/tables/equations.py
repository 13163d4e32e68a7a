"""Hand equations of the follower in SI units.

Bias voltages use one sign convention for both device types, with PMOS
values taken as magnitudes: vbs is negative for reverse bias. Equation 1 of
"High slew rate and low output resistance class-AB flipped voltage follower
cell with increased current driving capability" (section 2) writes
|2phiF + VBS| with the PMOS's own VBS, which is positive for reverse bias, so
it reads phi2 - vbs here, and forward bias past phi2 is refused rather than
folded back by the modulus.
"""

import math

import numpy as np
from scipy import optimize


def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def _surface(phi2, vbs):
    _positive("phi2", phi2)
    if not phi2 - vbs > 0:
        raise ValueError(f"vbs = {vbs!r} V forward-biases past 2phiF = {phi2!r} V")
    return math.sqrt(phi2 - vbs)


# square law

def gm(beta, drain_current):
    _positive("beta", beta)
    _positive("drain current", drain_current)
    return math.sqrt(2 * beta * drain_current)


def gmb(gamma, beta, drain_current, vbs, phi2):
    _positive("gamma", gamma)
    return gamma * gm(beta, drain_current) / (2 * _surface(phi2, vbs))


def vdsat(beta, drain_current):
    """Square-law VDSsat, which is also the overdrive that carries the current."""
    _positive("beta", beta)
    _positive("drain current", drain_current)
    return math.sqrt(2 * drain_current / beta)


def threshold(vbs, vt0, gamma, phi2):
    return vt0 + gamma * (_surface(phi2, vbs) - math.sqrt(phi2))


# bulk charge

def body_factor(gamma, phi2, vbs):
    """n = 1 + gamma / (2 sqrt(2phiF - VBS))."""
    _positive("gamma", gamma)
    return 1 + gamma / (2 * _surface(phi2, vbs))


def vdsat_bulk_charge(beta, drain_current, gamma, phi2, vbs):
    """VDSsat with the bulk charge, the overdrive over the body factor."""
    return vdsat(beta, drain_current) / body_factor(gamma, phi2, vbs)


def operating_point(beta, gamma, phi2, drain_current, vbs):
    """gm, gmb and VDSsat of one device at a drain current and vbs."""
    return {
        "gm": gm(beta, drain_current),
        "gmb": gmb(gamma, beta, drain_current, vbs, phi2),
        "vdsat": vdsat_bulk_charge(beta, drain_current, gamma, phi2, vbs),
    }


# output resistance, equations 2 and 3 of the class-AB FVF paper (section 3.1)

def cascode_factor(gm6, gmb6, ro6):
    for name, value in (("gm6", gm6), ("gmb6", gmb6), ("ro6", ro6)):
        _positive(name, value)
    return (gm6 + gmb6) * ro6


def _rout(gmb1, gm1, gm2, gm3, gm4, gm5, factor):
    for name, value in (("gmb1", gmb1), ("gm1", gm1), ("gm2", gm2), ("gm3", gm3), ("gm4", gm4)):
        _positive(name, value)
    if gm5 < 0:
        raise ValueError(f"gm5 must not be negative, got {gm5!r}")
    denominator = gmb1 * gm2 * gm4 + gmb1 * gm5 * (gm1 + gm2) + gmb1 * gm2 * gm3 * factor
    return gm2 * gm4 / denominator


def rout_with_cascode(gmb1, gm1, gm2, gm3, gm4, gm5, gm6, gmb6, ro6):
    return _rout(gmb1, gm1, gm2, gm3, gm4, gm5, cascode_factor(gm6, gmb6, ro6))


def rout_without_cascode(gmb1, gm1, gm2, gm3, gm4, gm5):
    return _rout(gmb1, gm1, gm2, gm3, gm4, gm5, 1.0)


# plain FVF, equations 3 to 5 of "Flipped Voltage Follower Design Technique for
# Maximised Linear Operation" (section 1)

def fvf_vg_min(vss, ix, beta_n, vtn):
    """Least VG with M2 saturated (equation 3); the negative rail is at -vss."""
    return -vss + 2 * vdsat(beta_n, ix) + vtn


def fvf_vg_max(vss, ix, beta_n, vtn):
    """Greatest VG with M1 saturated (equation 4)."""
    return -vss + vdsat(beta_n, ix) + 2 * vtn


def fvf_linear(vg, vss, ix, beta_n, vtn):
    return fvf_vg_min(vss, ix, beta_n, vtn) <= vg <= fvf_vg_max(vss, ix, beta_n, vtn)


def fvf_linear_range(vtn, ix, beta_n):
    """Equation 5; zero or less means no input keeps both devices saturated."""
    return vtn - vdsat(beta_n, ix)


# folded FVF, equations 6 and 7 of the same paper (section 2)

def _m1_current(iy, iz):
    _positive("iz", iz)
    if not iy > iz:
        raise ValueError(f"iy = {iy!r} A leaves no current for M1 with iz = {iz!r} A")
    return iy - iz


def ffvf_margin(iy, iz, beta_n, beta_p, vtp):
    """Left side of equation 6 less its right side; M1 saturates when it is not negative."""
    return vdsat(beta_p, iz) + abs(vtp) - vdsat(beta_n, _m1_current(iy, iz))


def ffvf_saturated(iy, iz, beta_n, beta_p, vtp):
    return ffvf_margin(iy, iz, beta_n, beta_p, vtp) >= 0


def ffvf_worst_margin(iy, iz, beta_n, beta_p, vtp):
    """Equation 6 at its worst case, each argument a (low, high) pair in either order.

    The worst case takes iy and beta_p high, and iz, |vtp| and beta_n low.
    """
    return ffvf_margin(
        max(iy), min(iz), min(beta_n), max(beta_p), min(abs(value) for value in vtp)
    )


def ffvf_vs_max(vdd, iy, iz, beta_n, beta_p):
    """Equation 7, where MX leaves saturation."""
    return vdd - vdsat(beta_n, _m1_current(iy, iz)) - vdsat(beta_p, iy)


# fits

def fit_body(vbs, vt):
    """vt0, gamma and phi2 (2phiF) by least squares over the vbs axis.

    vt is the threshold or the gate voltage at one drain current, which the square law moves
    alike. gmb/gm is exactly minus the slope of the gate voltage, so that is the one to fit
    where a model's threshold moves further with vbs than its gate voltage does, and vt0 is
    then the gate voltage at vbs = 0.
    """
    vbs = np.asarray(vbs, dtype=float)
    vt = np.asarray(vt, dtype=float)
    if vbs.shape != vt.shape or vbs.size < 3:
        raise ValueError("fit_body needs matching vbs and vt arrays of three points or more")
    if not np.all(np.isfinite(vbs)) or not np.all(np.isfinite(vt)):
        raise ValueError("fit_body needs finite vbs and vt values")

    # the model is written out here so that the fit shares no code with the predictions
    def residual(parameters):
        vt0, gamma, phi2 = parameters
        return vt0 + gamma * (np.sqrt(phi2 - vbs) - np.sqrt(phi2)) - vt

    # phi2 stays above the most forward vbs, or the root turns imaginary
    floor = max(vbs.max(), 0.0) + 0.05
    start = (float(vt[np.argmin(np.abs(vbs))]), 0.5, max(0.8, floor + 0.1))
    fit = optimize.least_squares(
        residual,
        start,
        bounds=([-np.inf, 0.0, floor], [np.inf, 5.0, 5.0]),
        x_scale=(0.1, 0.1, 0.1),
        xtol=1e-12,
        ftol=1e-12,
    )
    if not fit.success:
        raise ValueError(f"body-effect fit did not converge: {fit.message}")
    vt0, gamma, phi2 = (float(value) for value in fit.x)
    return vt0, gamma, phi2


def fit_beta(drain_current, vgs, vt):
    """beta from ID = beta / 2 (VGS - VT)^2 at VBS = 0, by least squares on sqrt(2 ID)."""
    drain_current = np.atleast_1d(np.asarray(drain_current, dtype=float))
    vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
    if drain_current.shape != vgs.shape:
        raise ValueError("fit_beta needs matching current and vgs arrays")
    if np.any(drain_current <= 0):
        raise ValueError("fit_beta needs positive drain currents")
    drive = vgs - vt
    if np.any(drive <= 0):
        raise ValueError("fit_beta needs every vgs above vt, in strong inversion")

    # sqrt(2 ID) = sqrt(beta) (VGS - VT) is linear in sqrt(beta)
    root = np.sum(drive * np.sqrt(2 * drain_current)) / np.sum(drive**2)
    return float(root**2)
