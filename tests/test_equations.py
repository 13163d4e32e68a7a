import math

import numpy as np
import pytest

from lofvf.tables import equations


# square law

def test_gm():
    # 2 * 400 uA/V2 * 50 uA = 4e-8 A2/V2
    assert equations.gm(400e-6, 50e-6) == pytest.approx(2e-4)


def test_vdsat():
    # 2 * 50 uA / 400 uA/V2 = 0.25 V2
    assert equations.vdsat(400e-6, 50e-6) == pytest.approx(0.5)


def test_gmb_reverse_bias():
    # phi2 - vbs = 0.7 + 0.3 = 1 V, so gmb = gamma gm / 2
    assert equations.gmb(0.4, 400e-6, 50e-6, -0.3, 0.7) == pytest.approx(0.4 * 2e-4 / 2)


def test_gmb_forward_bias():
    # phi2 - vbs = 0.7 - 0.34 = 0.36 V, root 0.6
    assert equations.gmb(0.4, 400e-6, 50e-6, 0.34, 0.7) == pytest.approx(0.4 * 2e-4 / (2 * 0.6))


def test_gmb_grows_with_forward_bias():
    reverse = equations.gmb(0.4, 400e-6, 50e-6, -0.3, 0.7)
    forward = equations.gmb(0.4, 400e-6, 50e-6, 0.3, 0.7)
    assert forward > reverse


def test_threshold():
    # reverse: sqrt(0.81 + 0.19) - sqrt(0.81) = 1 - 0.9
    assert equations.threshold(-0.19, 0.45, 0.4, 0.81) == pytest.approx(0.45 + 0.4 * 0.1)
    # forward: sqrt(0.81 - 0.45) - 0.9 = 0.6 - 0.9
    assert equations.threshold(0.45, 0.45, 0.4, 0.81) == pytest.approx(0.45 - 0.4 * 0.3)
    assert equations.threshold(0.0, 0.45, 0.4, 0.81) == pytest.approx(0.45)


def test_gmb_over_gm_is_the_gate_slope():
    # at fixed current the gate voltage moves with the threshold, whose slope at -0.3 V is
    # gamma / (2 sqrt(0.7 + 0.3)) = 0.2
    step = 1e-4
    low = equations.threshold(-0.3 - step, 0.45, 0.4, 0.7)
    high = equations.threshold(-0.3 + step, 0.45, 0.4, 0.7)
    slope = (low - high) / (2 * step)
    ratio = equations.gmb(0.4, 400e-6, 50e-6, -0.3, 0.7) / equations.gm(400e-6, 50e-6)
    assert ratio == pytest.approx(0.2)
    assert slope == pytest.approx(ratio, rel=1e-6)


def test_operating_point():
    # VDSsat is the 0.5 V overdrive over n = 1 + 0.4 / (2 sqrt(0.7 + 0.3)) = 1.2
    point = equations.operating_point(400e-6, 0.4, 0.7, 50e-6, -0.3)
    assert point["gm"] == pytest.approx(2e-4)
    assert point["gmb"] == pytest.approx(4e-5)
    assert point["vdsat"] == pytest.approx(0.5 / 1.2)


# bulk charge

@pytest.mark.parametrize(
    "vbs, expected",
    [
        # sqrt(0.7 + 0.3) = 1, so n = 1 + 0.4 / 2
        (-0.3, 1.2),
        # sqrt(0.7) = 0.83666, so n = 1 + 0.4 / 1.67332
        (0.0, 1.0 + 0.4 / 1.67332),
        # sqrt(0.7 - 0.34) = 0.6, so n = 1 + 0.4 / 1.2
        (0.34, 1.0 + 1.0 / 3.0),
        # sqrt(0.7 - 0.69) = 0.1, so n = 1 + 0.4 / 0.2, just short of 2phiF
        (0.69, 3.0),
    ],
    ids=["reverse", "zero", "forward", "just short of 2phiF"],
)
def test_body_factor(vbs, expected):
    assert equations.body_factor(0.4, 0.7, vbs) == pytest.approx(expected, rel=1e-5)


def test_body_factor_is_one_plus_gmb_over_gm():
    for vbs in (-0.3, 0.0, 0.3):
        ratio = equations.gmb(0.44, 100e-6, 3e-6, vbs, 1.05) / equations.gm(100e-6, 3e-6)
        assert equations.body_factor(0.44, 1.05, vbs) == pytest.approx(1 + ratio)


def test_vdsat_bulk_charge():
    # overdrive sqrt(2 * 50 uA / 400 uA/V2) = 0.5 V, n = 1.2 reverse and 4 / 3 forward
    assert equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, -0.3) == pytest.approx(0.5 / 1.2)
    assert equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, 0.34) == pytest.approx(0.375)


def test_vdsat_bulk_charge_falls_with_forward_bias():
    reverse = equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, -0.3)
    forward = equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, 0.3)
    assert forward < reverse < equations.vdsat(400e-6, 50e-6)


def test_vdsat_bulk_charge_calls_no_gm_or_gmb(monkeypatch):
    # a gm and gmb exchange must not reach VDSsat
    def refuse(*arguments, **keywords):
        raise AssertionError("VDSsat called gm or gmb")

    monkeypatch.setattr(equations, "gm", refuse)
    monkeypatch.setattr(equations, "gmb", refuse)
    assert equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, -0.3) == pytest.approx(0.5 / 1.2)


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.body_factor(0.4, 0.7, 0.7 + 1e-6),
        lambda: equations.body_factor(0.4, 0.7, 0.7),
        lambda: equations.body_factor(-0.4, 0.7, -0.3),
        lambda: equations.body_factor(0.4, -0.7, -0.3),
        lambda: equations.body_factor(0.4, 0.7, float("nan")),
        lambda: equations.body_factor(float("nan"), 0.7, -0.3),
        lambda: equations.vdsat_bulk_charge(400e-6, -50e-6, 0.4, 0.7, -0.3),
        lambda: equations.vdsat_bulk_charge(0.0, 50e-6, 0.4, 0.7, -0.3),
        lambda: equations.vdsat_bulk_charge(400e-6, 50e-6, 0.4, 0.7, 0.7 + 1e-6),
        lambda: equations.vdsat_bulk_charge(400e-6, 50e-6, float("nan"), 0.7, -0.3),
    ],
    ids=[
        "n just past 2phiF",
        "n at 2phiF",
        "n negative gamma",
        "n negative 2phiF",
        "n vbs not a number",
        "n gamma not a number",
        "vdsat negative current",
        "vdsat zero beta",
        "vdsat just past 2phiF",
        "vdsat gamma not a number",
    ],
)
def test_bulk_charge_refuses(call):
    with pytest.raises(ValueError):
        call()


def test_bulk_charge_refuses_text():
    with pytest.raises(TypeError):
        equations.body_factor(0.4, 0.7, "-0.3")


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.gm(400e-6, -1e-6),
        lambda: equations.gm(-400e-6, 1e-6),
        lambda: equations.vdsat(400e-6, -1e-6),
        lambda: equations.vdsat(0.0, 1e-6),
        lambda: equations.gmb(0.4, 400e-6, -50e-6, -0.3, 0.7),
        lambda: equations.gmb(-0.4, 400e-6, 50e-6, -0.3, 0.7),
        # forward bias past 2phiF makes the root imaginary
        lambda: equations.gmb(0.4, 400e-6, 50e-6, 0.75, 0.7),
        lambda: equations.gmb(0.4, 400e-6, 50e-6, 0.7, 0.7),
        lambda: equations.threshold(0.9, 0.45, 0.4, 0.81),
        lambda: equations.threshold(0.0, 0.45, 0.4, -0.81),
    ],
    ids=[
        "gm negative current",
        "gm negative beta",
        "vdsat negative current",
        "vdsat zero beta",
        "gmb negative current",
        "gmb negative gamma",
        "gmb past 2phiF",
        "gmb at 2phiF",
        "threshold past 2phiF",
        "threshold negative 2phiF",
    ],
)
def test_square_law_refuses(call):
    with pytest.raises(ValueError):
        call()


# output resistance

def test_cascode_factor():
    # (100 uS + 25 uS) * 160 kohm
    assert equations.cascode_factor(100e-6, 25e-6, 160e3) == pytest.approx(20.0)


def test_rout_without_cascode():
    # numerator 200u * 100u = 2e-8
    # denominator 50u * (200u * 100u + 50u * (200u + 200u) + 200u * 100u) = 50u * 6e-8
    rout = equations.rout_without_cascode(50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6)
    assert rout == pytest.approx(2e-8 / (50e-6 * 6e-8))


def test_rout_with_cascode():
    # the last term of the denominator is multiplied by the cascode factor 20
    rout = equations.rout_with_cascode(
        50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6, 100e-6, 25e-6, 160e3
    )
    assert rout == pytest.approx(2e-8 / (50e-6 * (2e-8 + 2e-8 + 20 * 2e-8)))


def test_cascode_lowers_rout():
    plain = equations.rout_without_cascode(50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6)
    cascoded = equations.rout_with_cascode(
        50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6, 100e-6, 25e-6, 160e3
    )
    assert cascoded < plain


def test_rout_without_sink_term():
    # gm5 = 0 leaves gm2 gm4 / (gmb1 gm2 (gm4 + gm3))
    rout = equations.rout_without_cascode(50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 0.0)
    assert rout == pytest.approx(1 / (50e-6 * 2))


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.rout_without_cascode(0.0, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6),
        lambda: equations.rout_without_cascode(50e-6, 200e-6, 200e-6, 100e-6, 100e-6, -1e-6),
        lambda: equations.rout_with_cascode(
            50e-6, 200e-6, 200e-6, 100e-6, 100e-6, 50e-6, 100e-6, 25e-6, -160e3
        ),
        lambda: equations.cascode_factor(-100e-6, 25e-6, 160e3),
    ],
    ids=["zero gmb1", "negative gm5", "negative ro6", "negative gm6"],
)
def test_rout_refuses(call):
    with pytest.raises(ValueError):
        call()


# plain FVF

def test_fvf_limits():
    # overdrive sqrt(2 * 8 uA / 400 uA/V2) = 0.2 V, VTN = 0.5 V, rail at 0 V
    assert equations.fvf_vg_min(0.0, 8e-6, 400e-6, 0.5) == pytest.approx(2 * 0.2 + 0.5)
    assert equations.fvf_vg_max(0.0, 8e-6, 400e-6, 0.5) == pytest.approx(0.2 + 2 * 0.5)
    assert equations.fvf_linear_range(0.5, 8e-6, 400e-6) == pytest.approx(0.5 - 0.2)


def test_fvf_limits_follow_the_rail():
    # a rail at -0.9 V moves both limits down by 0.9 V
    assert equations.fvf_vg_min(0.9, 8e-6, 400e-6, 0.5) == pytest.approx(0.9 - 0.9)
    assert equations.fvf_vg_max(0.9, 8e-6, 400e-6, 0.5) == pytest.approx(1.2 - 0.9)


def test_fvf_range_is_the_distance_between_limits():
    span = equations.fvf_vg_max(0.0, 8e-6, 400e-6, 0.5) - equations.fvf_vg_min(0.0, 8e-6, 400e-6, 0.5)
    assert span == pytest.approx(equations.fvf_linear_range(0.5, 8e-6, 400e-6))


@pytest.mark.parametrize(
    "vg, linear",
    [(0.9 - 1e-6, False), (0.9 + 1e-6, True), (1.05, True), (1.2 - 1e-6, True), (1.2 + 1e-6, False)],
    ids=["below condition 3", "just meets condition 3", "mid-range", "just meets condition 4", "past condition 4"],
)
def test_fvf_linear(vg, linear):
    assert equations.fvf_linear(vg, 0.0, 8e-6, 400e-6, 0.5) is linear


def test_fvf_no_range():
    # overdrive 0.6 V over a 0.5 V threshold leaves no input where both devices saturate
    assert equations.fvf_linear_range(0.5, 72e-6, 400e-6) == pytest.approx(0.5 - 0.6)
    assert not equations.fvf_linear(1.65, 0.0, 72e-6, 400e-6, 0.5)


def test_fvf_refuses_negative_current():
    with pytest.raises(ValueError):
        equations.fvf_linear_range(0.5, -8e-6, 400e-6)
    with pytest.raises(ValueError):
        equations.fvf_vg_min(0.0, -8e-6, 400e-6, 0.5)


# folded FVF

def test_ffvf_margin():
    # left sqrt(2 * 50u / 400u) + 0.4 = 0.9, right sqrt(2 * (130u - 50u) / 200u) = sqrt(0.8)
    margin = equations.ffvf_margin(130e-6, 50e-6, 200e-6, 400e-6, -0.4)
    assert margin == pytest.approx(0.9 - math.sqrt(0.8))


@pytest.mark.parametrize(
    "iy, saturated",
    [(130e-6, True), (131e-6 - 1e-9, True), (131e-6 + 1e-9, False), (132e-6, False)],
    ids=["satisfied", "just satisfied", "just violated", "violated"],
)
def test_ffvf_saturated(iy, saturated):
    # equality at iy - iz = 81 uA, where sqrt(2 * 81u / 200u) = 0.9
    assert equations.ffvf_saturated(iy, 50e-6, 200e-6, 400e-6, -0.4) is saturated


def test_ffvf_vtp_sign():
    assert equations.ffvf_margin(130e-6, 50e-6, 200e-6, 400e-6, 0.4) == pytest.approx(
        equations.ffvf_margin(130e-6, 50e-6, 200e-6, 400e-6, -0.4)
    )


def test_ffvf_worst_margin_either_order():
    # worst case takes iy 130u, iz 50u, beta_n 200u, beta_p 400u and |vtp| 0.4
    expected = 0.9 - math.sqrt(0.8)
    low_first = equations.ffvf_worst_margin(
        (120e-6, 130e-6), (50e-6, 60e-6), (200e-6, 250e-6), (300e-6, 400e-6), (-0.4, -0.45)
    )
    high_first = equations.ffvf_worst_margin(
        (130e-6, 120e-6), (60e-6, 50e-6), (250e-6, 200e-6), (400e-6, 300e-6), (-0.45, -0.4)
    )
    assert low_first == pytest.approx(expected)
    assert high_first == pytest.approx(expected)


def test_ffvf_worst_margin_is_the_least():
    pairs = ((120e-6, 130e-6), (50e-6, 60e-6), (200e-6, 250e-6), (300e-6, 400e-6), (-0.4, -0.45))
    worst = equations.ffvf_worst_margin(*pairs)
    corners = [
        equations.ffvf_margin(iy, iz, beta_n, beta_p, vtp)
        for iy in pairs[0]
        for iz in pairs[1]
        for beta_n in pairs[2]
        for beta_p in pairs[3]
        for vtp in pairs[4]
    ]
    assert worst == pytest.approx(min(corners))


def test_ffvf_vs_max():
    # 1.8 - sqrt(2 * 50u / 400u) - sqrt(2 * 100u / 800u) = 1.8 - 0.5 - 0.5
    assert equations.ffvf_vs_max(1.8, 100e-6, 50e-6, 400e-6, 800e-6) == pytest.approx(0.8)


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.ffvf_margin(50e-6, 50e-6, 200e-6, 400e-6, -0.4),
        lambda: equations.ffvf_margin(40e-6, 50e-6, 200e-6, 400e-6, -0.4),
        lambda: equations.ffvf_margin(130e-6, -50e-6, 200e-6, 400e-6, -0.4),
        lambda: equations.ffvf_vs_max(1.8, 40e-6, 50e-6, 400e-6, 800e-6),
        lambda: equations.ffvf_vs_max(1.8, 100e-6, 50e-6, -400e-6, 800e-6),
    ],
    ids=["iy equals iz", "iy below iz", "negative iz", "vs_max iy below iz", "vs_max negative beta_n"],
)
def test_ffvf_refuses(call):
    with pytest.raises(ValueError):
        call()


# fits

VBS_AXIS = np.linspace(-0.4, 0.4, 9)


def test_fit_body_recovers_parameters():
    vt = [equations.threshold(vbs, 0.45, 0.52, 0.74) for vbs in VBS_AXIS]
    vt0, gamma, phi2 = equations.fit_body(VBS_AXIS, vt)
    assert (vt0, gamma, phi2) == pytest.approx((0.45, 0.52, 0.74), rel=1e-6)


def test_fit_body_without_zero():
    axis = VBS_AXIS[np.abs(np.abs(VBS_AXIS) - 0.3) > 1e-9]
    axis = axis[axis != 0]
    vt = [equations.threshold(vbs, 0.36, 0.35, 1.1) for vbs in axis]
    assert equations.fit_body(axis, vt) == pytest.approx((0.36, 0.35, 1.1), rel=1e-6)


def test_fit_body_on_gate_voltage():
    # at fixed current the square law holds VGS - VT at its overdrive, 0.25 V here, so the fit
    # keeps gamma and 2phiF and returns VGS at VBS = 0, 0.45 + 0.25 = 0.70 V
    axis = VBS_AXIS[np.abs(np.abs(VBS_AXIS) - 0.3) > 1e-9]
    gate = [equations.threshold(vbs, 0.45, 0.44, 1.05) + 0.25 for vbs in axis]
    assert equations.fit_body(axis, gate) == pytest.approx((0.70, 0.44, 1.05), rel=1e-6)


def test_fit_beta_recovers_beta():
    vgs = np.array([0.7, 0.75, 0.8])
    current = 300e-6 / 2 * (vgs - 0.45) ** 2
    assert equations.fit_beta(current, vgs, 0.45) == pytest.approx(300e-6)


def test_fit_beta_single_point():
    # 2 * 3.2 uA / 0.2 V squared
    assert equations.fit_beta(3.2e-6, 0.65, 0.45) == pytest.approx(2 * 3.2e-6 / 0.2**2)


def test_fits_share_no_code_with_gm_and_gmb(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("a fit called gm or gmb")

    monkeypatch.setattr(equations, "gm", refuse)
    monkeypatch.setattr(equations, "gmb", refuse)
    vt = [0.45 + 0.52 * (math.sqrt(0.74 - vbs) - math.sqrt(0.74)) for vbs in VBS_AXIS]
    equations.fit_body(VBS_AXIS, vt)
    equations.fit_beta([1e-6, 2e-6], [0.6, 0.65], 0.45)


@pytest.mark.parametrize(
    "call",
    [
        lambda: equations.fit_body([-0.2, 0.0], [0.5, 0.45]),
        lambda: equations.fit_body([-0.2, 0.0, 0.2], [0.5, 0.45]),
        lambda: equations.fit_body([-0.2, 0.0, 0.2], [0.5, float("nan"), 0.4]),
        lambda: equations.fit_body([-0.2, 0.0, 0.2], ["0.5", "0.45", "vt"]),
        lambda: equations.fit_beta([1e-6, -1e-6], [0.6, 0.65], 0.45),
        lambda: equations.fit_beta([1e-6, 2e-6], [0.6, 0.4], 0.45),
        lambda: equations.fit_beta([1e-6, 2e-6], [0.6], 0.45),
    ],
    ids=[
        "two points",
        "unequal lengths",
        "gate voltage not a number",
        "gate voltage as text",
        "negative current",
        "vgs below vt",
        "beta unequal lengths",
    ],
)
def test_fits_refuse(call):
    with pytest.raises(ValueError):
        call()
