"""Bench measurements on simulated traces"""

from __future__ import annotations

import math
import numbers
from typing import Mapping

import numpy as np

# Half-power level, so that an ideal biquad gives Q = f0 / bandwidth exactly
HALF_POWER_DB = 10.0 * math.log10(2.0)

# Resampling density of hd3_dbc
SAMPLES_PER_PERIOD = 128


class MeasurementError(ValueError):
    """The input is garbled or the signal holds no answer."""


def _axis(axis, values, name, minimum=2):
    x = np.asarray(axis, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise MeasurementError(f"{name} and its values must be one-dimensional")
    if x.size != y.size:
        raise MeasurementError(f"{name} has {x.size} points but there are {y.size} values")
    if x.size < minimum:
        raise MeasurementError(f"{name} needs {minimum} or more points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name} or its values hold NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return x, y


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasurementError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _window(t0, t1):
    t0 = _finite(t0, "t0")
    t1 = _finite(t1, "t1")
    if not t1 > t0:
        raise MeasurementError(f"window {t0:g} to {t1:g} s is empty")
    return t0, t1


def _levels(freq_hz, magnitude):
    f, m = _axis(freq_hz, magnitude, "frequency", minimum=3)
    if np.any(f <= 0) or np.any(m <= 0):
        raise MeasurementError("frequencies and magnitudes must be positive")
    level = 20.0 * np.log10(m)
    return f, np.log(f), level, int(np.argmax(level))


def _vertex(u, level, k):
    offset = u[k - 1 : k + 2] - u[k]
    a, b, c = np.polyfit(offset, level[k - 1 : k + 2], 2)
    if a < 0:
        return math.exp(u[k] - b / (2 * a)), c - b * b / (4 * a)
    return math.exp(u[k]), level[k]


def peak_frequency(freq_hz, magnitude) -> tuple[float, bool]:
    """Frequency of the largest point of an AC magnitude, and whether it lies inside the data.

    Inside, it is the vertex of f0_q_from_ac. At either end it is that end's frequency, which
    bounds the true peak."""
    f, u, level, k = _levels(freq_hz, magnitude)
    if k == 0 or k == f.size - 1:
        return float(f[k]), False
    return _vertex(u, level, k)[0], True


def f0_q_from_ac(freq_hz, magnitude) -> tuple[float, float]:
    """Centre frequency and Q of a resonance in an AC magnitude (linear, any scale).

    f0 is the vertex of a parabola through the three points nearest the peak on dB against
    log frequency. Q is f0 over the half-power (-3.01 dB) bandwidth, each edge interpolated
    linearly on dB against log frequency.
    """
    f, u, level, k = _levels(freq_hz, magnitude)
    if k == 0 or k == f.size - 1:
        raise MeasurementError(f"the peak lies at the edge of the data ({f[k]:g} Hz)")
    f0, peak_db = _vertex(u, level, k)

    # find the half-power edges
    edge = peak_db - HALF_POWER_DB
    below = np.nonzero(level[:k] < edge)[0]
    above = np.nonzero(level[k + 1 :] < edge)[0]
    if below.size == 0:
        raise MeasurementError("the lower -3 dB point lies below the data")
    if above.size == 0:
        raise MeasurementError("the upper -3 dB point lies above the data")
    i = below[-1]
    j = k + 1 + above[0]
    lower = math.exp(np.interp(edge, [level[i], level[i + 1]], [u[i], u[i + 1]]))
    upper = math.exp(np.interp(edge, [level[j], level[j - 1]], [u[j], u[j - 1]]))
    return f0, f0 / (upper - lower)


def hd3_dbc(time_s, value, f0_hz, cycles) -> float:
    """Third harmonic against the fundamental, in dBc, over the last ``cycles`` periods.

    The record is resampled linearly onto SAMPLES_PER_PERIOD points a period, so the
    simulator's time step must be fine enough to follow the third harmonic.
    """
    t, v = _axis(time_s, value, "time", minimum=4)
    f0 = _finite(f0_hz, "f0_hz")
    if f0 <= 0:
        raise MeasurementError("f0_hz must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles!r}")

    # resample the last whole periods
    span = cycles / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise MeasurementError(f"record of {t[-1] - t[0]:g} s is shorter than {cycles} periods")
    points = cycles * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, t, v)

    # compare the harmonic bins
    spectrum = np.fft.rfft(samples)
    fundamental = 2.0 * abs(spectrum[cycles]) / points
    third = 2.0 * abs(spectrum[3 * cycles]) / points
    swing = 0.5 * (samples.max() - samples.min())
    if not swing > 0 or fundamental < 0.01 * swing:
        raise MeasurementError(f"no tone at {f0:g} Hz in the record")
    if third == 0:
        raise MeasurementError("the third harmonic is exactly zero")
    return 20.0 * math.log10(third / fundamental)


def burst_selectivity_db(amplitudes: Mapping[float, float], pass_hz: float) -> float:
    """20 log10 of the amplitude at pass_hz over the largest amplitude at any other frequency."""
    if not isinstance(amplitudes, Mapping):
        raise MeasurementError("amplitudes must map frequency to amplitude")
    if len(amplitudes) < 2:
        raise MeasurementError("selectivity needs the pass frequency and at least one other")
    wanted = _finite(pass_hz, "pass_hz")
    passed = None
    others = []
    for frequency, amplitude in amplitudes.items():
        frequency = _finite(frequency, "frequency")
        amplitude = _finite(amplitude, f"amplitude at {frequency:g} Hz")
        if amplitude <= 0:
            raise MeasurementError(f"amplitude at {frequency:g} Hz is {amplitude:g}, not positive")
        if abs(frequency - wanted) <= 1e-9 * abs(wanted):
            passed = amplitude
        else:
            others.append(amplitude)
    if passed is None:
        raise MeasurementError(f"no amplitude at the pass frequency {wanted:g} Hz")
    return 20.0 * math.log10(passed / max(others))


def amplitude(time_s, value, t0, t1) -> float:
    """Half of the peak-to-peak value of the samples from t0 to t1."""
    t, v = _axis(time_s, value, "time")
    t0, t1 = _window(t0, t1)
    chosen = v[(t >= t0) & (t <= t1)]
    if chosen.size < 2:
        raise MeasurementError(f"window {t0:g} to {t1:g} s holds fewer than two samples")
    return float(0.5 * (chosen.max() - chosen.min()))


def largest_step_pct(values_in_code_order) -> tuple[float, int]:
    """Largest |v[i+1] / v[i] - 1| in percent, and the lower code i of that step."""
    v = np.asarray(values_in_code_order, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise MeasurementError("steps need two or more values in a one-dimensional array")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("values hold NaN or infinity")
    if np.any(v[:-1] == 0):
        raise MeasurementError("a value of zero has no relative step")
    steps = np.abs(v[1:] / v[:-1] - 1.0) * 100.0
    index = int(np.argmax(steps))
    return float(steps[index]), index


def q_from_damping(q_anchor, damping, anchor_index, integrator_gm) -> np.ndarray:
    """Q of every Q code from one measured Q and the damping transconductance of each code.

    Only the damping unit changes with the Q code, so 1/Q = 1/Q_anchor + (D - D_anchor) / g,
    where D is the damping unit's current per volt of BP and g the integrators' transconductance.
    """
    anchor = _finite(q_anchor, "q_anchor")
    g = _finite(integrator_gm, "integrator_gm")
    d = np.asarray(damping, dtype=float)
    if d.ndim != 1 or d.size < 2 or not np.all(np.isfinite(d)):
        raise MeasurementError("damping needs two or more finite values in code order")
    if isinstance(anchor_index, bool) or not isinstance(anchor_index, numbers.Integral) \
            or not 0 <= anchor_index < d.size:
        raise MeasurementError(f"anchor index {anchor_index!r} is not a code of the damping values")
    if not anchor > 0 or not g > 0:
        raise MeasurementError("the anchor Q and the integrators' transconductance must be positive")
    inverse = 1.0 / anchor + (d - d[anchor_index]) / g
    if np.any(inverse <= 0):
        raise MeasurementError("the damping law gives no positive Q at some code")
    return 1.0 / inverse



def f0_from_gm(g: Mapping[int, float], anchors: Mapping[int, float], reset) -> tuple[dict, float, float]:
    """f0 of each f0 code in g from the unit's transconductance there and three macro f0.

    The macro's f0 follows g with an exponent near one, f0 = f0(reset) * (g / g(reset)) ** p,
    because the node capacitance and the units' losses also move with the bias. anchors holds
    the macro's f0 at code 0, the reset code and the top code, and g must hold those codes
    too; p is taken from code 0 for the codes below the reset code and from the top code for
    the others, so the law is exact at all three. Returns f0 by code and the two exponents
    (below, above).
    """
    if isinstance(reset, bool) or not isinstance(reset, numbers.Integral):
        raise MeasurementError(f"reset code {reset!r} is not a code")
    ends = sorted(anchors)
    if len(ends) != 3 or ends[0] != 0 or ends[1] != reset:
        raise MeasurementError(f"anchors must be the f0 at code 0, the reset code {reset} and the top code, "
                               f"got {ends}")
    top = ends[2]
    gm = {code: _finite(value, f"g at code {code}") for code, value in g.items()}
    f = {code: _finite(value, f"f0 at code {code}") for code, value in anchors.items()}
    if any(code not in gm for code in ends):
        raise MeasurementError(f"g must hold the anchor codes {ends}")
    if any(not 0 <= code <= top for code in gm):
        raise MeasurementError(f"g holds a code outside 0 to {top}")
    if any(value <= 0 for value in gm.values()) or any(value <= 0 for value in f.values()):
        raise MeasurementError("g and the anchor f0 must be positive")
    exponents = []
    for end in (0, top):
        if gm[end] == gm[reset]:
            raise MeasurementError(f"g at code {end} equals g at the reset code, so no exponent follows")
        exponents.append(math.log(f[end] / f[reset]) / math.log(gm[end] / gm[reset]))
    f0 = {code: f[reset] * (value / gm[reset]) ** exponents[code >= reset] for code, value in gm.items()}
    return f0, exponents[0], exponents[1]


def settle_time(time_s, value, final, band, start) -> float:
    """Time from start until value stays within band of final to the end of the record.

    The answer is the time of the first sample after the last one outside the band, so it
    is exact to one time step. A record that ends outside the band has not settled.
    """
    t, v = _axis(time_s, value, "time")
    final = _finite(final, "final")
    band = _finite(band, "band")
    start = _finite(start, "start")
    if not band > 0:
        raise MeasurementError(f"band must be positive, got {band:g}")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the record")
    after = t >= start
    outside = after & (np.abs(v - final) > band)
    if outside[-1]:
        raise MeasurementError(f"the record ends {v[-1] - final:+.4g} from its final value, "
                               f"outside the band of {band:g}")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return float(t[last + 1] - start)
