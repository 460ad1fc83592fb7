"""Model parameters from block figures"""

from __future__ import annotations

import math
from typing import Mapping

import numpy as np

# Integrator units on each node of the core: Gin, GQ and G2 on BP, G1 on LP
UNITS_PER_INTEGRATOR = 8

# Units biased from VG5 (Gin, G1 and G2) and the damping unit on VG5Q
VG5_UNITS = 17


class FitError(ValueError):
    """A block figure is missing, garbled or outside what the model can hold."""


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise FitError(f"{name} must be positive, got {value:g}")
    return value


def odd_cubic(x, y, span):
    """Slope a1 and cubic coefficient a3/a1 of y = a1 x + a3 x^3 + a5 x^5 over |x| <= span.

    The fifth-order term takes up the curvature beyond the cubic, so that a3 stays the
    small-signal coefficient. The even part, an offset or a square term, is fitted and
    dropped, because a differential transfer carries none to first order."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("the sweep and its values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the sweep holds NaN or infinity")
    inside = np.abs(x) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 9 or np.count_nonzero(x[inside] > 0) < 4 or np.count_nonzero(x[inside] < 0) < 4:
        raise FitError(f"the sweep needs four or more points on each side within {span:g}")
    xs, ys = x[inside] / span, y[inside]
    basis = np.stack([np.ones_like(xs), xs, xs ** 2, xs ** 3, xs ** 4, xs ** 5], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, ys, rcond=None)
    a1 = coefficients[1] / span
    a3 = coefficients[3] / span ** 3
    if a1 == 0:
        raise FitError("the sweep has no slope")
    return float(a1), float(a3 / a1)


def law_exponents(values: Mapping[int, float], offset, reset, low, high):
    """Exponents of values ~ (offset + code) ** e below and above the reset code, from the
    values at codes low, reset and high."""
    for code in (low, reset, high):
        if code not in values:
            raise FitError(f"no value at code {code}")
        _positive(values[code], f"value at code {code}")
    if not low < reset < high:
        raise FitError(f"codes {low}, {reset} and {high} are not in order")
    offset = _positive(offset, "offset")

    def exponent(code):
        return math.log(values[code] / values[reset]) / math.log((offset + code) / (offset + reset))

    return exponent(low), exponent(high)


def lag_time(phase_rad, frequency_hz):
    """Delay of a transconductance with this excess phase at frequency (negative phase for a
    lag). A lead gives a negative delay, which the model takes as a zero."""
    phase = _finite(phase_rad, "phase")
    frequency = _positive(frequency_hz, "frequency")
    if not -math.pi / 4 < phase < math.pi / 4:
        raise FitError(f"a phase of {math.degrees(phase):.3f} degrees is no small excess phase")
    return math.tan(-phase) / (2 * math.pi * frequency)


def parameters(figures: Mapping[str, float], f0_reset, q_reset, n0, nq0, phase_hz=2e6):
    """Model parameters of one corner from its block figures.

    figures: gm at f0 codes 0, reset and 63 (gm_0, gm_reset, gm_63, siemens per half), the
    damping unit's in-phase current per volt at Q codes 0, reset and 31 and at f0 codes 0 and
    63 (d_q0, d_reset, d_q31, d_f0, d_f63), the unit's phase at phase_hz (phase_rad), its output
    conductance (go), its and the damping unit's cubic coefficients (k3, k3_q), the
    capacitance of each side of BP and LP (c_bp, c_lp), the buffer's gain, cubic
    coefficient, output common mode and output resistance (a_buf, k3_buf, vocm, r_out), the
    nominal differential output offset (voff), the input resistor and its level (r_in,
    vcmi), and the supply current (idd)."""
    need = ("gm_0", "gm_reset", "gm_63", "d_q0", "d_reset", "d_q31", "d_f0", "d_f63",
            "phase_rad", "go", "k3", "k3_q", "c_bp", "c_lp", "a_buf", "k3_buf", "vocm",
            "r_out", "voff", "r_in", "vcmi", "idd")
    missing = [name for name in need if name not in figures]
    if missing:
        raise FitError(f"block figures missing: {', '.join(missing)}")
    value = {name: _finite(figures[name], name) for name in need}
    for name in ("gm_0", "gm_reset", "gm_63", "d_q0", "d_reset", "d_q31", "d_f0", "d_f63", "go",
                 "c_bp", "c_lp", "a_buf", "r_out", "r_in", "vcmi", "idd", "vocm"):
        _positive(value[name], name)

    alpha_below, alpha_above = law_exponents(
        {0: value["gm_0"], f0_reset: value["gm_reset"], 63: value["gm_63"]}, n0, f0_reset, 0, 63)
    a_vo = value["gm_reset"] / value["go"]

    # The damping unit's output sits on its own input, crossed, so its current per volt
    # holds its output conductance too.
    gq = {name: value[name] / (1 + 1 / a_vo) for name in ("d_q0", "d_reset", "d_q31", "d_f0", "d_f63")}
    beta_below, beta_above = law_exponents(
        {0: gq["d_q0"], q_reset: gq["d_reset"], 31: gq["d_q31"]}, nq0, q_reset, 0, 31)
    kappa_below, kappa_above = law_exponents(
        {0: gq["d_f0"], f0_reset: gq["d_reset"], 63: gq["d_f63"]}, n0, f0_reset, 0, 63)

    return {
        "c_bp": value["c_bp"], "c_lp": value["c_lp"],
        "gm_ref": value["gm_reset"], "f0_ref": f0_reset, "n0": n0,
        "alpha_below": alpha_below, "alpha_above": alpha_above,
        "gq_ref": gq["d_reset"], "q_ref": q_reset, "nq0": nq0,
        "beta_below": beta_below, "beta_above": beta_above,
        "kappa": (kappa_below + kappa_above) / 2,
        "a_vo": a_vo, "tau": lag_time(value["phase_rad"], phase_hz),
        "k3": value["k3"], "k3_q": value["k3_q"],
        "a_buf": value["a_buf"], "k3_buf": value["k3_buf"], "vocm": value["vocm"],
        "r_out": value["r_out"], "voff": value["voff"], "r_in": value["r_in"],
        "vcmi": value["vcmi"], "idd": value["idd"],
    }
