"""Production trim of f0 and Q"""

from __future__ import annotations

import math
import numbers
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

DESIGN_FILE = Path(__file__).with_name("design.toml")
CODES_FILE = Path(__file__).resolve().parents[1] / "spice" / "yarnel_codes.spice"


class TrimError(Exception):
    """The part cannot be trimmed, and no code is to be written to it.

    ``measurements`` holds every measurement taken before the failure.
    """

    def __init__(self, message: str, measurements: Iterable["Measurement"] = ()):
        super().__init__(message)
        self.measurements = tuple(measurements)


def design_constants(design_file: Path = DESIGN_FILE, codes_file: Path = CODES_FILE) -> dict:
    """The trim constants of this macro.

    The reset codes come from the file that the netlists read, and the DAC laws and the unit's
    DC gain from the design file. Raises ValueError when either is missing or garbled.
    """
    constants = {}
    try:
        text = Path(codes_file).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the reset codes: {error}") from None
    for name, key in (("f0_reset", "f0_reset_code"), ("q_reset", "q_reset_code")):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise ValueError(f"{codes_file} must set {name} once to a whole number")
        constants[key] = int(found[0])

    try:
        design = tomllib.loads(Path(design_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the design constants: {error}") from None
    for section, key in (("f0_dac", "n0"), ("f0_dac", "alpha"), ("q_dac", "n0q"), ("q_dac", "beta"), ("unit", "a_vo")):
        value = design.get(section, {}).get(key)
        if not _number(value) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{design_file} needs a positive number {section}.{key}, not {value!r}")
        constants[key] = float(value)
    return constants


def _number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, (bool, np.bool_))


DESIGN = design_constants()


@dataclass(frozen=True)
class TrimSettings:
    # tester frequencies
    frequencies_hz: tuple[float, ...] = (1.4e6, 1.7e6, 2.0e6, 2.4e6, 2.8e6)
    # Tags are compared with the requested frequencies to 0.1%, which moves f0 by 0.1% at most.
    frequency_tolerance: float = 1e-3

    # targets and acceptance
    f0_target_hz: float = 2.00e6
    q_target: float = 8.0
    f0_limits_hz: tuple[float, float] = (1.96e6, 2.04e6)
    q_limits: tuple[float, float] = (7.2, 8.8)

    # f0 DAC, f0 proportional to (n0 + code) ** alpha
    n0: float = DESIGN["n0"]
    alpha: float = DESIGN["alpha"]
    f0_reset_code: int = DESIGN["f0_reset_code"]
    f0_codes: int = 64

    # Q DAC, gQ proportional to (n0q + code) ** beta
    n0q: float = DESIGN["n0q"]
    beta: float = DESIGN["beta"]
    q_reset_code: int = DESIGN["q_reset_code"]
    q_codes: int = 32

    # DC gain of one transconductor unit
    a_vo: float = DESIGN["a_vo"]

    # The weighted fit's largest relative residual reached 0.09 with 0.1 dB rms reading errors
    # over 20000 trials at any f0 from 1.5 to 2.6 MHz, and a reading doubled or halved away
    # from the peak gives 0.5 or more.
    residual_bound: float = 0.2

    # The reading at the peak has a leverage near 1 in the weighted fit, so it is checked on an
    # unweighted fit instead, while f0 lies within peak_check_window of target and Q is used.
    # There 0.1 dB rms errors reached 0.6 at Q = 8 and 1.05 at Q = 11, and a doubled 2.0 MHz
    # reading gives 1.57.
    peak_residual_bound: float = 1.0
    peak_check_window: float = 0.1

    # Stop when this close to target. The f0 aim exceeds half the largest f0 step (0.75%). The Q
    # aim is 3 sigma of the Q estimate at 0.1 dB (1.4%), so a part does not hunt between codes.
    f0_aim: float = 0.01
    q_aim: float = 0.04

    # A re-measured change in ln f0 or ln Q may differ from the predicted one by floor + slope
    # times the predicted change. Each floor is 5 sigma of the difference of two estimates at
    # 0.1 dB (0.19% for f0, 1.9% for Q). The f0 slope covers alpha within 30% of 1.16. The Q
    # slope covers the excess-phase loss that Q_a leaves out, which moves a Q step by up to 50%.
    f0_prediction_floor: float = 0.01
    f0_prediction_slope: float = 0.3
    q_prediction_floor: float = 0.10
    q_prediction_slope: float = 0.5

    # Spread of one estimate at the stated reading accuracy (0.1 dB rms) near target. A final
    # estimate must clear each limit by guard_sigmas of it, or by guard_sigmas / sqrt(2) for the
    # mean of two readings at the same codes, so that a part at a DAC end whose true value lies
    # just outside a limit is not accepted on a lucky reading.
    f0_estimate_sigma: float = 0.0014
    q_estimate_sigma: float = 0.014
    guard_sigmas: float = 3.0

    # With 0.1 dB rms errors, parts across the design range took six or fewer. A Q law 50%
    # steeper than assumed settles in a damped swing and took up to nine, so 12 leaves margin.
    max_measurements: int = 12

    def __post_init__(self):
        frequencies = np.asarray(self.frequencies_hz, dtype=float)
        if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
            raise ValueError("frequencies_hz must hold three or more increasing frequencies")
        if not self.f0_limits_hz[0] < self.f0_target_hz < self.f0_limits_hz[1]:
            raise ValueError("f0 target must lie inside the f0 limits")
        if not self.q_limits[0] < self.q_target < self.q_limits[1]:
            raise ValueError("Q target must lie inside the Q limits")
        if not 0 <= self.f0_reset_code < self.f0_codes or not 0 <= self.q_reset_code < self.q_codes:
            raise ValueError("reset codes must lie inside the DAC ranges")
        if self.alpha <= 0 or self.beta <= 0 or self.a_vo <= 0 or self.max_measurements < 1:
            raise ValueError("alpha, beta, a_vo and max_measurements must be positive")
        if self.f0_estimate_sigma < 0 or self.q_estimate_sigma < 0 or self.guard_sigmas < 0:
            raise ValueError("estimate spreads and guard_sigmas must not be negative")


@dataclass(frozen=True)
class BandpassFit:
    """Fit of 1/|H|^2 = a + b f^2 + c / f^2, with f in MHz."""

    f0_hz: float
    q: float
    peak_gain: float
    coefficients: tuple[float, float, float]
    largest_residual: float


@dataclass(frozen=True)
class Measurement:
    f0_code: int
    q_code: int
    readings: tuple[tuple[float, float], ...]
    fit: BandpassFit
    peak_residual: float


@dataclass(frozen=True)
class TrimResult:
    f0_code: int
    q_code: int
    f0_hz: float
    q: float
    measurements: tuple[Measurement, ...] = field(repr=False)

    @property
    def measurement_count(self) -> int:
        return len(self.measurements)


def _least_squares(frequencies_hz, gains, weighted):
    x = np.asarray(frequencies_hz, dtype=float) / 1e6
    y = 1.0 / np.asarray(gains, dtype=float) ** 2
    matrix = np.column_stack([np.ones_like(x), x**2, 1.0 / x**2])

    # Weight by |H|^2 so that every reading counts by its relative error.
    weights = 1.0 / y if weighted else np.ones_like(y)
    coefficients, *_ = np.linalg.lstsq(matrix * weights[:, None], y * weights, rcond=None)

    residuals = matrix @ coefficients / y - 1.0
    return coefficients, float(np.max(np.abs(residuals)))


def fit_bandpass(frequencies_hz: Sequence[float], gains: Sequence[float], weighted: bool = True) -> BandpassFit:
    """Fit an ideal bandpass to gain magnitudes and return f0, Q and the peak gain.

    Raises TrimError when the readings cannot be fitted or describe no resonance.
    """
    try:
        frequencies = np.asarray(frequencies_hz, dtype=float)
        magnitudes = np.asarray(gains, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("a bandpass fit needs numeric readings") from None
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or frequencies.size < 3:
        raise TrimError("a bandpass fit needs three or more readings, one gain per frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitudes))):
        raise TrimError("a bandpass fit needs finite readings")
    if np.any(frequencies <= 0) or np.any(magnitudes <= 0):
        raise TrimError("a bandpass fit needs positive frequencies and gains")

    (a, b, c), largest = _least_squares(frequencies, magnitudes, weighted)

    # derive f0, Q and peak
    if not (b > 0 and c > 0):
        raise TrimError(f"fit has B = {b:.4g} and C = {c:.4g}, and both must be positive")
    root = math.sqrt(b * c)
    peak_inverse = a + 2.0 * root
    if not peak_inverse > 0:
        raise TrimError(f"fit gives Q^2 of {root:.4g} / {peak_inverse:.4g}, which is not positive")
    f0_hz = 1e6 * (c / b) ** 0.25
    q = math.sqrt(root / peak_inverse)
    return BandpassFit(f0_hz, q, 1.0 / math.sqrt(peak_inverse), (float(a), float(b), float(c)), largest)


def parse_readings(readings, settings: TrimSettings) -> tuple[np.ndarray, np.ndarray]:
    """Check one measurement against the fixed frequency list and return its tags and gains."""
    if readings is None:
        raise TrimError("the tester returned no readings")
    try:
        entries = list(readings)
    except TypeError:
        raise TrimError(f"the tester returned {type(readings).__name__}, not a list of readings") from None
    expected = settings.frequencies_hz
    if len(entries) != len(expected):
        raise TrimError(f"{len(entries)} readings returned, {len(expected)} expected")

    tags = []
    gains = []
    for index, entry in enumerate(entries):
        if isinstance(entry, (str, bytes)) or not isinstance(entry, (Sequence, np.ndarray)):
            raise TrimError(f"reading {index} is {entry!r}, not a (frequency, gain) pair")
        if len(entry) != 2:
            raise TrimError(f"reading {index} has {len(entry)} fields, not a (frequency, gain) pair")
        tag, gain = entry

        # check the frequency tag
        if tag is None:
            raise TrimError(f"reading {index} has no frequency tag")
        if not _number(tag) or not math.isfinite(tag):
            raise TrimError(f"reading {index} has frequency tag {tag!r}, not a finite number")

        # check the gain
        if gain is None:
            raise TrimError(f"reading at {tag / 1e6:g} MHz is missing")
        if not _number(gain):
            raise TrimError(f"reading at {tag / 1e6:g} MHz is {gain!r}, not a number")
        if not math.isfinite(gain):
            raise TrimError(f"reading at {tag / 1e6:g} MHz is {gain}, not finite")
        if gain <= 0:
            raise TrimError(f"reading at {tag / 1e6:g} MHz is {gain}, not positive")
        tags.append(float(tag))
        gains.append(float(gain))

    # match tags to the fixed list
    tolerance = settings.frequency_tolerance
    for index, tag in enumerate(tags):
        if any(abs(tag / other - 1) <= tolerance for other in tags[:index]):
            raise TrimError(f"frequency {tag / 1e6:g} MHz is reported twice")
    for index, (tag, wanted) in enumerate(zip(tags, expected)):
        if abs(tag / wanted - 1) > tolerance:
            if any(abs(tag / other - 1) <= tolerance for other in expected):
                raise TrimError(
                    f"reading {index} is tagged {tag / 1e6:g} MHz, out of order against {wanted / 1e6:g} MHz"
                )
            raise TrimError(f"reading {index} is tagged {tag / 1e6:g} MHz, but {wanted / 1e6:g} MHz was requested")
    return np.array(tags), np.array(gains)


class _Tester:
    def __init__(self, measure, settings):
        self.measure = measure
        self.settings = settings
        self.measurements: list[Measurement] = []

    def take(self, f0_code: int, q_code: int) -> Measurement:
        settings = self.settings
        if len(self.measurements) >= settings.max_measurements:
            raise TrimError(f"measurement bound of {settings.max_measurements} reached before the trim converged")
        raw = self.measure(f0_code, q_code)
        frequencies, gains = parse_readings(raw, settings)
        readings = tuple(zip(frequencies.tolist(), gains.tolist()))
        fit = fit_bandpass(frequencies, gains)

        _, peak_residual = _least_squares(frequencies, gains, weighted=False)
        measurement = Measurement(f0_code, q_code, readings, fit, peak_residual)
        self.measurements.append(measurement)

        # check both residuals
        if fit.largest_residual > settings.residual_bound:
            raise TrimError(
                f"largest relative residual {fit.largest_residual:.3g} of the weighted fit at codes"
                f" ({f0_code}, {q_code}) exceeds {settings.residual_bound}"
            )
        near = abs(fit.f0_hz / settings.f0_target_hz - 1) <= settings.peak_check_window
        if near and peak_residual > settings.peak_residual_bound:
            raise TrimError(
                f"largest relative residual {peak_residual:.3g} of the unweighted fit at codes"
                f" ({f0_code}, {q_code}) exceeds {settings.peak_residual_bound}"
            )
        return measurement


def _round_code(exact: float, codes: int) -> tuple[int, bool]:
    if not math.isfinite(exact):
        return 0, False
    code = int(round(exact))
    return min(max(code, 0), codes - 1), 0 <= code < codes


def _f0_step(settings: TrimSettings, code: int, f0_hz: float) -> tuple[int, float]:
    exact = (settings.n0 + code) * (settings.f0_target_hz / f0_hz) ** (1.0 / settings.alpha) - settings.n0
    new, inside = _round_code(exact, settings.f0_codes)
    predicted = f0_hz * ((settings.n0 + new) / (settings.n0 + code)) ** settings.alpha

    # Take the end code when the exact code is just past it but still predicted inside the limits.
    low, high = settings.f0_limits_hz
    if not inside and not low <= predicted <= high:
        raise TrimError(
            f"f0 of {f0_hz / 1e6:.4f} MHz needs f0 code {exact:.1f}, outside 0 to {settings.f0_codes - 1}"
        )
    return new, predicted


def _q_step(settings: TrimSettings, code: int, q: float) -> tuple[int, float]:
    # Remove the finite-gain loss 2 / A_vo to get the gQ / g of this code.
    loss = 2.0 / settings.a_vo
    damping = 1.0 / q - loss
    wanted = 1.0 / settings.q_target - loss
    if not (damping > 0 and wanted > 0):
        raise TrimError(f"Q of {q:.3f} leaves no damping to trim with A_vo = {settings.a_vo:g}")

    exact = (settings.n0q + code) * (wanted / damping) ** (1.0 / settings.beta) - settings.n0q
    new, inside = _round_code(exact, settings.q_codes)
    predicted = 1.0 / (damping * ((settings.n0q + new) / (settings.n0q + code)) ** settings.beta + loss)

    low, high = settings.q_limits
    if not inside and not low <= predicted <= high:
        raise TrimError(f"Q of {q:.3f} needs Q code {exact:.1f}, outside 0 to {settings.q_codes - 1}")
    return new, predicted


def _check_prediction(name, before, predicted, measured, floor, slope):
    expected = math.log(predicted / before)
    seen = math.log(measured / before)
    if abs(seen - expected) > floor + slope * abs(expected):
        raise TrimError(
            f"{name} moved from {before:.5g} to {measured:.5g}, but the new code was predicted to give {predicted:.5g}"
        )


def trim(measure: Callable[[int, int], Sequence], settings: TrimSettings | None = None) -> TrimResult:
    """Trim one part through ``measure(f0_code, q_code)``, which returns (frequency_hz, gain) pairs.

    Raises TrimError, with no code set, when the part or its readings fail.
    """
    settings = settings or TrimSettings()
    tester = _Tester(measure, settings)
    try:
        return _run(tester, settings)
    except TrimError as error:
        if not error.measurements:
            error.measurements = tuple(tester.measurements)
        raise


def _run(tester: _Tester, settings: TrimSettings) -> TrimResult:
    f0_code = settings.f0_reset_code
    q_code = settings.q_reset_code
    last = tester.take(f0_code, q_code)

    # centre f0
    while abs(last.fit.f0_hz / settings.f0_target_hz - 1) > settings.f0_aim:
        new, predicted = _f0_step(settings, f0_code, last.fit.f0_hz)
        if new == f0_code:
            break
        before = last.fit.f0_hz
        f0_code = new
        last = tester.take(f0_code, q_code)
        _check_prediction(
            "f0", before, predicted, last.fit.f0_hz, settings.f0_prediction_floor, settings.f0_prediction_slope
        )

    # Seed Q from Q_a = Q / (1 + 2Q / A_vo), then correct from the measured Q.
    while abs(last.fit.q / settings.q_target - 1) > settings.q_aim:
        new, predicted = _q_step(settings, q_code, last.fit.q)
        if new == q_code:
            break
        before = last.fit.q
        q_code = new
        last = tester.take(f0_code, q_code)
        _check_prediction(
            "Q", before, predicted, last.fit.q, settings.q_prediction_floor, settings.q_prediction_slope
        )

    # accept inside the guarded limits, or measure once more at the same codes
    f0_hz, q = last.fit.f0_hz, last.fit.q
    _check_final(settings, f0_hz, q)
    if not _guarded(settings, f0_hz, q, 1.0):
        again = tester.take(f0_code, q_code)
        f0_hz = math.sqrt(f0_hz * again.fit.f0_hz)
        q = 0.5 * (q + again.fit.q)
        if not _guarded(settings, f0_hz, q, math.sqrt(0.5)):
            raise TrimError(
                f"final f0 of {f0_hz / 1e6:.4f} MHz and Q of {q:.3f} (mean of two readings at codes"
                f" {f0_code}, {q_code}) lie within the estimate's error of a limit"
            )
    return TrimResult(f0_code, q_code, f0_hz, q, tuple(tester.measurements))


def _margins(settings: TrimSettings, scale: float) -> tuple[float, float]:
    return (settings.guard_sigmas * settings.f0_estimate_sigma * scale,
            settings.guard_sigmas * settings.q_estimate_sigma * scale)


def _guarded(settings: TrimSettings, f0_hz: float, q: float, scale: float) -> bool:
    f0_margin, q_margin = _margins(settings, scale)
    low, high = settings.f0_limits_hz
    f0_inside = low * (1 + f0_margin) <= f0_hz <= high * (1 - f0_margin)
    low, high = settings.q_limits
    return f0_inside and low * (1 + q_margin) <= q <= high * (1 - q_margin)


def _check_final(settings: TrimSettings, f0_hz: float, q: float):
    low, high = settings.f0_limits_hz
    if not low <= f0_hz <= high:
        raise TrimError(f"final f0 of {f0_hz / 1e6:.4f} MHz is outside {low / 1e6:g} to {high / 1e6:g} MHz")
    low, high = settings.q_limits
    if not low <= q <= high:
        raise TrimError(f"final Q of {q:.3f} is outside {low:g} to {high:g}")
