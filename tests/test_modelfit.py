"""Tests of the model's parameter fit"""

import math

import numpy as np
import pytest

from yarnel import modelfit

N0, NQ0, F0_RESET, Q_RESET = 94, 33, 28, 19


def figures(**changes):
    """Block figures of a made-up corner whose laws and values are known."""
    gm_reset = 7.0e-6
    d_reset = 5.0e-6 * (1 + 1 / 120)
    values = {
        "gm_0": gm_reset * (94 / 122) ** 1.20, "gm_reset": gm_reset,
        "gm_63": gm_reset * (157 / 122) ** 1.10,
        "d_q0": d_reset * (33 / 52) ** 2.4, "d_reset": d_reset, "d_q31": d_reset * (64 / 52) ** 1.7,
        "d_f0": d_reset * (94 / 122) ** 1.3, "d_f63": d_reset * (157 / 122) ** 1.1,
        "phase_rad": -math.atan(2 * math.pi * 2e6 * 0.5e-9), "go": gm_reset / 120,
        "k3": -0.4, "k3_q": -0.5, "c_bp": 4.6e-12, "c_lp": 4.5e-12, "a_buf": 0.85,
        "k3_buf": -0.01, "vocm": 0.31, "r_out": 2300.0, "voff": 1e-4, "r_in": 36e3,
        "vcmi": 0.85, "idd": 171e-6,
    }
    values.update(changes)
    return values


def test_odd_cubic_known_answer():
    print("slope and cubic of a known odd transfer, with an offset and a square term")
    x = np.linspace(-0.2, 0.2, 41)
    y = 1e-3 + 7e-6 * (x - 0.4 * x ** 3) + 2e-7 * x ** 2 + 3e-6 * x ** 5
    slope, k3 = modelfit.odd_cubic(x, y, 0.15)
    assert slope == pytest.approx(7e-6, rel=1e-6)
    assert k3 == pytest.approx(-0.4 + 0.0, abs=1e-3 * 0.4 + 1e-9)


def test_odd_cubic_sign_and_scale():
    print("a doubled slope and a flipped cubic are read as such")
    x = np.linspace(-0.2, 0.2, 41)
    slope, k3 = modelfit.odd_cubic(x, 2 * (x + 0.4 * x ** 3), 0.15)
    assert slope == pytest.approx(2.0, rel=1e-9)
    assert k3 == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("x, y, why", [
    (np.linspace(-0.2, 0.2, 41), np.full(40, 1.0), "unequal lengths"),
    (np.linspace(0, 0.2, 21), np.linspace(0, 0.2, 21), "one side only"),
    (np.linspace(-0.2, 0.2, 41), np.where(np.arange(41) == 7, np.nan, 1.0), "NaN"),
    (np.linspace(-0.2, 0.2, 41), np.zeros(41), "no slope"),
])
def test_odd_cubic_refuses(x, y, why):
    print(f"odd_cubic refuses {why}")
    with pytest.raises(modelfit.FitError):
        modelfit.odd_cubic(x, y, 0.15)


def test_law_exponents_both_orders():
    print("exponents below and above the reset code, unequal, in both orders")
    values = {0: (94 / 122) ** 1.3, 28: 1.0, 63: (157 / 122) ** 1.05}
    below, above = modelfit.law_exponents(values, 94, 28, 0, 63)
    assert below == pytest.approx(1.3, rel=1e-12)
    assert above == pytest.approx(1.05, rel=1e-12)
    values = {0: (94 / 122) ** 1.05, 28: 1.0, 63: (157 / 122) ** 1.3}
    below, above = modelfit.law_exponents(values, 94, 28, 0, 63)
    assert (below, above) == pytest.approx((1.05, 1.3), rel=1e-12)


@pytest.mark.parametrize("values, why", [
    ({0: 0.8, 28: 1.0}, "a missing code"),
    ({0: 0.8, 28: -1.0, 63: 1.2}, "a negative value"),
    ({0: 0.8, 28: float("nan"), 63: 1.2}, "NaN"),
])
def test_law_exponents_refuse(values, why):
    print(f"law_exponents refuses {why}")
    with pytest.raises(modelfit.FitError):
        modelfit.law_exponents(values, 94, 28, 0, 63)


def test_lag_time_sign():
    print("a lag gives a positive delay and a lead a negative one")
    assert modelfit.lag_time(-0.01, 2e6) == pytest.approx(math.tan(0.01) / (2 * math.pi * 2e6))
    assert modelfit.lag_time(0.006, 2e6) == pytest.approx(-math.tan(0.006) / (2 * math.pi * 2e6))
    with pytest.raises(modelfit.FitError):
        modelfit.lag_time(1.0, 2e6)
    with pytest.raises(modelfit.FitError):
        modelfit.lag_time(0.01, 0)


def test_parameters_known_answer():
    print("parameters of a made-up corner")
    params = modelfit.parameters(figures(), F0_RESET, Q_RESET, N0, NQ0)
    assert params["gm_ref"] == pytest.approx(7.0e-6)
    assert params["a_vo"] == pytest.approx(120, rel=1e-9)
    assert params["gq_ref"] == pytest.approx(5.0e-6, rel=1e-9)
    assert params["alpha_below"] == pytest.approx(1.20, rel=1e-9)
    assert params["alpha_above"] == pytest.approx(1.10, rel=1e-9)
    assert params["beta_below"] == pytest.approx(2.4, rel=1e-9)
    assert params["beta_above"] == pytest.approx(1.7, rel=1e-9)
    assert params["kappa"] == pytest.approx(1.2, rel=1e-9)
    assert params["tau"] == pytest.approx(0.5e-9, rel=1e-9)
    assert params["c_bp"] == 4.6e-12 and params["c_lp"] == 4.5e-12
    assert (params["f0_ref"], params["q_ref"], params["n0"], params["nq0"]) == (28, 19, 94, 33)


@pytest.mark.parametrize("changes, why", [
    ({"gm_63": None}, "a missing figure"),
    ({"c_bp": float("nan")}, "NaN"),
    ({"go": -1e-8}, "a negative output conductance"),
    ({"r_in": "36k"}, "text"),
])
def test_parameters_refuse(changes, why):
    print(f"parameters refuses {why}")
    values = figures(**changes)
    if changes.get("gm_63", 0) is None:
        del values["gm_63"]
    with pytest.raises(modelfit.FitError):
        modelfit.parameters(values, F0_RESET, Q_RESET, N0, NQ0)


def test_parameters_take_the_phase_at_its_own_frequency():
    print("the same phase read at half the frequency doubles the delay, to first order")
    at_2mhz = modelfit.parameters(figures(), F0_RESET, Q_RESET, N0, NQ0, 2e6)["tau"]
    at_1mhz = modelfit.parameters(figures(), F0_RESET, Q_RESET, N0, NQ0, 1e6)["tau"]
    assert at_1mhz == pytest.approx(2 * at_2mhz, rel=1e-12)
