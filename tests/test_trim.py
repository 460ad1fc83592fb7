"""Production trim on ideal biquad parts"""

import collections
import dataclasses
import math

import numpy as np
import pytest

from yarnel.trim import TrimError, TrimResult, TrimSettings, fit_bandpass, parse_readings, trim

# Ideal parts carry these round DAC constants, so that the codes below follow from short arithmetic.
# The product defaults are the macro's own (tests/test_design.py).
IDEAL = dict(n0=72.0, alpha=1.0, f0_reset_code=24, n0q=30.0, beta=1.0, q_reset_code=16, a_vo=100.0)
SETTINGS = TrimSettings(**IDEAL)
FREQUENCIES = SETTINGS.frequencies_hz


def bandpass_gain(frequency_hz, f0_hz, q, peak_gain):
    x = np.asarray(frequency_hz, dtype=float) / f0_hz
    return peak_gain / np.sqrt(1.0 + q**2 * (x - 1.0 / x) ** 2)


class Part:
    """Ideal biquad whose f0 and Q follow its own DAC laws.

    f0 = f0_at_reset * ((n0 + code) / (n0 + reset)) ** alpha, and 1/Q = gQ/g + loss with
    gQ proportional to (n0q + code) ** beta. The peak gain is Q / 8 (gin = g / 8).
    """

    def __init__(
        self,
        f0_at_reset=2.0e6,
        q_at_reset=8.0,
        alpha=1.0,
        beta=1.0,
        loss=0.02,
        n0=72,
        n0q=30,
        f0_reset_code=24,
        q_reset_code=16,
        error_db=0.0,
        seed=0,
    ):
        self.f0_at_reset = f0_at_reset
        self.damping_at_reset = 1.0 / q_at_reset - loss
        self.alpha = alpha
        self.beta = beta
        self.loss = loss
        self.n0 = n0
        self.n0q = n0q
        self.f0_reset_code = f0_reset_code
        self.q_reset_code = q_reset_code
        self.error_db = error_db
        self.rng = np.random.default_rng(seed)
        self.calls = []

    def f0_hz(self, f0_code, q_code):
        return self.f0_at_reset * ((self.n0 + f0_code) / (self.n0 + self.f0_reset_code)) ** self.alpha

    def q(self, f0_code, q_code):
        ratio = ((self.n0q + q_code) / (self.n0q + self.q_reset_code)) ** self.beta
        return 1.0 / (self.damping_at_reset * ratio + self.loss)

    def gains(self, f0_code, q_code):
        q = self.q(f0_code, q_code)
        gains = bandpass_gain(FREQUENCIES, self.f0_hz(f0_code, q_code), q, q / 8.0)
        if self.error_db:
            gains = gains * 10.0 ** (self.rng.normal(0.0, self.error_db, gains.size) / 20.0)
        return gains

    def readings(self, f0_code, q_code):
        return [(f, float(g)) for f, g in zip(FREQUENCIES, self.gains(f0_code, q_code))]

    def __call__(self, f0_code, q_code):
        assert isinstance(f0_code, int) and 0 <= f0_code <= 63
        assert isinstance(q_code, int) and 0 <= q_code <= 31
        self.calls.append((f0_code, q_code))
        return self.readings(f0_code, q_code)


def assert_landed(part, result):
    assert isinstance(result, TrimResult)
    assert result.measurement_count == len(part.calls) <= SETTINGS.max_measurements
    assert (result.f0_code, result.q_code) == part.calls[-1]
    true_f0 = part.f0_hz(result.f0_code, result.q_code)
    true_q = part.q(result.f0_code, result.q_code)
    assert 1.96e6 <= true_f0 <= 2.04e6
    assert 7.2 <= true_q <= 8.8
    assert 1.96e6 <= result.f0_hz <= 2.04e6
    assert 7.2 <= result.q <= 8.8
    return true_f0, true_q


# exact fit


@pytest.mark.parametrize("f0_hz, q", [(2.0e6, 8.0), (1.5e6, 6.5), (2.62e6, 9.5), (1.96e6, 7.2), (2.2e6, 12.0)])
@pytest.mark.parametrize("weighted", [True, False])
def test_fit_recovers_f0_q_and_peak(f0_hz, q, weighted):
    gains = bandpass_gain(FREQUENCIES, f0_hz, q, 0.9)
    fit = fit_bandpass(FREQUENCIES, gains, weighted=weighted)
    assert fit.f0_hz == pytest.approx(f0_hz, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fit.peak_gain == pytest.approx(0.9, rel=1e-6)
    assert fit.largest_residual < 1e-9


def test_fit_coefficients_match_the_ideal_bandpass():
    # 1/|H|^2 = (1 - 2Q^2)/H0^2 + Q^2/(H0 f0)^2 f^2 + Q^2 f0^2/H0^2 / f^2, with f in MHz
    f0, q, peak = 2.0, 8.0, 1.0
    fit = fit_bandpass(FREQUENCIES, bandpass_gain(FREQUENCIES, f0 * 1e6, q, peak))
    a, b, c = fit.coefficients
    assert a == pytest.approx(1 - 2 * q**2, rel=1e-6)
    assert b == pytest.approx(q**2 / f0**2, rel=1e-6)
    assert c == pytest.approx(q**2 * f0**2, rel=1e-6)


def gains_from_coefficients(a, b, c):
    x = np.array(FREQUENCIES) / 1e6
    inverse_square = a + b * x**2 + c / x**2
    assert np.all(inverse_square > 0)
    return 1.0 / np.sqrt(inverse_square)


@pytest.mark.parametrize(
    "coefficients, message",
    [((2.0, 0.1, -1.0), "C = -1"), ((5.0, -0.2, 4.0), "B = -0.2"), ((-6.9, 1.0, 1.85**4), "Q\\^2")],
)
def test_fit_refuses_a_response_with_no_resonance(coefficients, message):
    with pytest.raises(TrimError, match=message):
        fit_bandpass(FREQUENCIES, gains_from_coefficients(*coefficients))


# trim of ideal parts


@pytest.mark.parametrize(
    "f0_at_reset, alpha",
    [(1.5e6, 1.0), (2.62e6, 1.0), (1.5e6, 0.9), (2.62e6, 0.9), (1.5e6, 1.1), (2.62e6, 1.1), (2.0e6, 1.0)],
)
@pytest.mark.parametrize("q_at_reset, loss", [(8.0, 0.02), (6.5, 0.02), (9.5, 0.02), (9.5, 0.035), (6.5, -0.01)])
def test_trim_lands_inside_the_limits(f0_at_reset, alpha, q_at_reset, loss):
    part = Part(f0_at_reset=f0_at_reset, q_at_reset=q_at_reset, alpha=alpha, loss=loss)
    result = trim(part, SETTINGS)
    assert_landed(part, result)
    assert result.f0_hz == pytest.approx(part.f0_hz(result.f0_code, result.q_code), rel=1e-6)
    assert result.q == pytest.approx(part.q(result.f0_code, result.q_code), rel=1e-6)
    assert len(result.measurements) == result.measurement_count
    for measurement, call in zip(result.measurements, part.calls):
        assert (measurement.f0_code, measurement.q_code) == call
        assert [f for f, _ in measurement.readings] == list(FREQUENCIES)


def test_trim_codes_follow_the_dac_laws():
    # slow end: (72 + c) = 96 * 2.0 / 1.5 gives c = 56 exactly
    part = Part(f0_at_reset=1.5e6)
    result = trim(part, SETTINGS)
    assert part.calls == [(24, 16), (56, 16)]
    assert result.f0_hz == pytest.approx(2.0e6, rel=1e-9)

    # fast end: 96 / 1.31 - 72 = 1.28 rounds to 1
    part = Part(f0_at_reset=2.62e6)
    result = trim(part, SETTINGS)
    assert result.f0_code == 1
    assert result.f0_hz == pytest.approx(2.62e6 * 73 / 96, rel=1e-9)

    # Q seed: gQ/g = 1/9.5 - 0.02 must become 1/8 - 0.02, so 30 + c = 46 * 0.105 / 0.08526
    part = Part(q_at_reset=9.5)
    result = trim(part, SETTINGS)
    exact = 46 * (1 / 8 - 0.02) / (1 / 9.5 - 0.02) - 30
    assert result.q_code == round(exact) == 27
    assert result.f0_code == 24

    # an untrimmed part at target is measured once and keeps the reset codes
    part = Part()
    result = trim(part, SETTINGS)
    assert (result.f0_code, result.q_code, result.measurement_count) == (24, 16, 1)


def test_trim_uses_the_exponents_of_the_settings():
    # With alpha = 0.8: 96 * (2.0 / 1.7) ** 1.25 - 72 = 45.6. With beta = 1.5:
    # 46 * (0.105 / 0.08526) ** (1 / 1.5) - 30 = 22.9.
    settings = dataclasses.replace(SETTINGS, alpha=0.8, beta=1.5)
    part = Part(f0_at_reset=1.7e6, alpha=0.8, q_at_reset=9.5, beta=1.5)
    result = trim(part, settings)
    assert part.calls[:3] == [(24, 16), (46, 16), (46, 23)]
    assert_landed(part, result)


def test_trim_takes_the_end_code_when_it_still_lands():
    # At alpha 0.9 the fast part needs code -0.7, but code 0 gives 2.022 MHz.
    part = Part(f0_at_reset=2.62e6, alpha=0.9)
    result = trim(part, SETTINGS)
    assert result.f0_code == 0
    assert_landed(part, result)


def test_trim_leaves_the_settings_to_the_caller():
    # A part built on other DAC constants trims when the settings describe it.
    settings = dataclasses.replace(SETTINGS, n0=60, f0_reset_code=30, n0q=25, q_reset_code=10, a_vo=60)
    part = Part(f0_at_reset=1.6e6, q_at_reset=9.0, n0=60, n0q=25, f0_reset_code=30, q_reset_code=10, loss=2 / 60)
    result = trim(part, settings)
    assert 1.96e6 <= part.f0_hz(result.f0_code, 0) <= 2.04e6
    assert 7.2 <= part.q(0, result.q_code) <= 8.8


# reading errors


def noisy_fits(weighted, trials=500, seed=500):
    rng = np.random.default_rng(seed)
    exact = bandpass_gain(FREQUENCIES, 2.0e6, 8.0, 1.0)
    fits = []
    for _ in range(trials):
        gains = exact * 10.0 ** (rng.normal(0.0, 0.1, exact.size) / 20.0)
        try:
            fits.append(fit_bandpass(FREQUENCIES, gains, weighted=weighted))
        except TrimError:
            fits.append(None)
    return fits


def test_weighted_fit_keeps_every_noisy_part_inside():
    fits = noisy_fits(weighted=True)
    q = np.array([fit.q for fit in fits])
    f0 = np.array([fit.f0_hz for fit in fits])
    print(
        f"\nweighted fit, 0.1 dB rms, 500 trials: Q {q.min():.3f} to {q.max():.3f}, sigma {q.std() / 8:.2%},"
        f" f0 sigma {f0.std() / 2.0e6:.3%}"
    )
    assert np.all((q >= 7.2) & (q <= 8.8))
    assert np.all(np.abs(f0 / 2.0e6 - 1) < 0.005)
    assert max(fit.largest_residual for fit in fits) < SETTINGS.residual_bound


def test_unweighted_fit_loses_parts_to_the_same_errors():
    fits = noisy_fits(weighted=False)
    outside = sum(1 for fit in fits if fit is None or not 7.2 <= fit.q <= 8.8)
    fraction = outside / len(fits)
    print(f"\nunweighted fit, 0.1 dB rms, 500 trials: {outside} parts ({fraction:.1%}) outside 7.2 to 8.8")
    assert fraction > 0.10


def test_trim_passes_every_noisy_part_at_target():
    for trial in range(500):
        part = Part(error_db=0.1, seed=500 + trial)
        result = trim(part, SETTINGS)
        assert 7.2 <= result.q <= 8.8
        assert 7.2 <= part.q(result.f0_code, result.q_code) <= 8.8


def test_trim_lands_noisy_parts_across_the_design_range():
    rng = np.random.default_rng(2026)
    counts = collections.Counter()
    worst_f0 = worst_q = 0.0
    for trial in range(400):
        part = Part(
            f0_at_reset=rng.uniform(1.5e6, 2.55e6),
            q_at_reset=rng.uniform(6.5, 9.5),
            alpha=rng.uniform(0.85, 1.2),
            beta=rng.uniform(0.9, 1.1),
            loss=rng.uniform(0.0, 0.035),
            error_db=0.1,
            seed=trial,
        )
        true_f0, true_q = assert_landed(part, trim(part, SETTINGS))
        counts[len(part.calls)] += 1
        worst_f0 = max(worst_f0, abs(true_f0 / 2.0e6 - 1))
        worst_q = max(worst_q, abs(true_q / 8.0 - 1))
    print(
        f"\n400 noisy parts: measurements {dict(sorted(counts.items()))},"
        f" worst f0 {worst_f0:.2%}, worst Q {worst_q:.2%}"
    )
    assert max(counts) <= SETTINGS.max_measurements


def test_trim_lands_noisy_parts_with_a_steep_q_law():
    # Excess phase makes the loss negative, so each Q step moves Q about 1.5 times as far as
    # Q_a predicts and Q settles in a damped swing.
    rng = np.random.default_rng(77)
    counts = collections.Counter()
    for trial in range(200):
        part = Part(
            f0_at_reset=rng.uniform(1.5e6, 2.55e6),
            q_at_reset=rng.uniform(6.5, 9.5),
            beta=1.15,
            loss=-0.015,
            error_db=0.1,
            seed=trial,
        )
        assert_landed(part, trim(part, SETTINGS))
        counts[len(part.calls)] += 1
    print(f"\n200 noisy parts with a steep Q law: measurements {dict(sorted(counts.items()))}")


# garbled readings


def doubled_at_2mhz(readings):
    return [(f, g * 2 if f == 2.0e6 else g) for f, g in readings]


def replace_gain(value):
    return lambda readings: [(f, value if f == 2.0e6 else g) for f, g in readings]


def replace_tag(value):
    return lambda readings: [(value if f == 2.0e6 else f, g) for f, g in readings]


GARBLED = {
    "doubled 2.0 MHz": (doubled_at_2mhz, "of the unweighted fit"),
    "halved 2.0 MHz": (lambda readings: [(f, g / 2 if f == 2.0e6 else g) for f, g in readings], "outside 0 to 31"),
    "doubled 1.7 MHz": (lambda readings: [(f, g * 2 if f == 1.7e6 else g) for f, g in readings], "of the weighted fit"),
    "doubled 2.8 MHz": (lambda readings: [(f, g * 2 if f == 2.8e6 else g) for f, g in readings], "of the weighted fit"),
    "reversed": (lambda readings: readings[::-1], "out of order"),
    "two swapped": (lambda readings: [readings[0], readings[2], readings[1], *readings[3:]], "out of order"),
    "short": (lambda readings: readings[:4], "4 readings returned, 5 expected"),
    "long": (lambda readings: readings + [(3.2e6, 0.05)], "6 readings returned"),
    "empty": (lambda readings: [], "0 readings returned"),
    "NaN": (replace_gain(float("nan")), "not finite"),
    "infinite": (replace_gain(float("inf")), "not finite"),
    "negative": (replace_gain(-0.5), "not positive"),
    "zero": (replace_gain(0.0), "not positive"),
    "missing": (replace_gain(None), "missing"),
    "string": (replace_gain("1.0"), "not a number"),
    "boolean": (replace_gain(True), "not a number"),
    "wrong tag": (replace_tag(2.1e6), "2 MHz was requested"),
    "missing tag": (replace_tag(None), "no frequency tag"),
    "NaN tag": (replace_tag(float("nan")), "not a finite number"),
    "string tag": (replace_tag("2e6"), "not a finite number"),
    "duplicated tag": (replace_tag(1.7e6), "reported twice"),
    "bare gains": (lambda readings: [g for _, g in readings], "not a \\(frequency, gain\\) pair"),
    "three fields": (lambda readings: [(f, g, 0.0) for f, g in readings], "3 fields"),
    "no readings": (lambda readings: None, "no readings"),
    "not a list": (lambda readings: 1.0, "not a list"),
}


class GarbledPart(Part):
    def __init__(self, garble, at_call=0, **kwargs):
        super().__init__(**kwargs)
        self.garble = garble
        self.at_call = at_call

    def __call__(self, f0_code, q_code):
        readings = super().__call__(f0_code, q_code)
        if len(self.calls) - 1 == self.at_call:
            return self.garble(readings)
        return readings


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_reading_stops_the_trim(name):
    garble, message = GARBLED[name]
    part = GarbledPart(garble)
    result = None
    with pytest.raises(TrimError, match=message) as error:
        result = trim(part, SETTINGS)
    assert result is None
    assert len(part.calls) == 1
    assert isinstance(error.value.measurements, tuple)


@pytest.mark.parametrize("name", ["doubled 2.0 MHz", "NaN", "missing", "reversed", "wrong tag"])
def test_garbled_final_reading_stops_the_trim(name):
    # The slow part is measured twice, and the second, final measurement is garbled.
    garble, message = GARBLED[name]
    part = GarbledPart(garble, at_call=1, f0_at_reset=1.5e6)
    with pytest.raises(TrimError, match=message) as error:
        trim(part, SETTINGS)
    assert len(part.calls) == 2
    assert len(error.value.measurements) in (1, 2)


def test_doubled_reading_fails_the_peak_residual():
    readings = doubled_at_2mhz(Part().readings(24, 16))
    frequencies, gains = parse_readings(readings, SETTINGS)

    # The weighted fit follows the doubled reading to Q = 16.4 with almost no residual.
    fit = fit_bandpass(frequencies, gains)
    assert fit.q == pytest.approx(16.44, abs=0.01)
    assert fit.largest_residual < SETTINGS.residual_bound

    # The unweighted fit gives Q = 10.06, and its residual shows the fault.
    check = fit_bandpass(frequencies, gains, weighted=False)
    assert check.q == pytest.approx(10.06, abs=0.01)
    assert check.largest_residual > 1.5 > SETTINGS.peak_residual_bound
    with pytest.raises(TrimError, match="unweighted"):
        trim(GarbledPart(doubled_at_2mhz), SETTINGS)


def test_doubled_skirt_reading_off_target_fails_the_weighted_residual():
    # At 1.5 MHz the peak check is off, and the 2.8 MHz reading lies far down the skirt.
    garble, _ = GARBLED["doubled 2.8 MHz"]
    with pytest.raises(TrimError, match="of the weighted fit"):
        trim(GarbledPart(garble, f0_at_reset=1.5e6), SETTINGS)


def test_doubled_reading_with_noise_never_trims():
    # With 0.1 dB errors on top, the residual misses some doubled readings, but their Q of
    # about 16 then fails the Q code range, the prediction or the final window.
    for trial in range(200):
        at_call = trial % 2
        f0_at_reset = (2.0e6, 1.6e6)[at_call]
        part = GarbledPart(doubled_at_2mhz, at_call=at_call, f0_at_reset=f0_at_reset, error_db=0.1, seed=trial)
        with pytest.raises(TrimError):
            trim(part, SETTINGS)


def test_peak_check_waits_until_f0_is_near_target():
    # Off target the peak falls on the 1.7 MHz reading, and noise alone can push the
    # unweighted residual past its bound (seed 306 reaches 1.14 at the reset codes).
    part = Part(f0_at_reset=1.71e6, q_at_reset=9.5, error_db=0.1, seed=306)
    result = trim(part, SETTINGS)
    assert result.measurements[0].peak_residual > SETTINGS.peak_residual_bound
    assert_landed(part, result)


def test_parse_accepts_numpy_rows_and_tag_jitter():
    readings = np.array([(f * (1 + 2e-4), 0.5) for f in FREQUENCIES])
    frequencies, gains = parse_readings(readings, SETTINGS)
    assert frequencies == pytest.approx(np.array(FREQUENCIES) * (1 + 2e-4))
    assert np.all(gains == 0.5)


# disagreement with the prediction


class StuckF0Part(Part):
    def f0_hz(self, f0_code, q_code):
        return self.f0_at_reset


class ReversedQPart(Part):
    def q(self, f0_code, q_code):
        return super().q(f0_code, 2 * self.q_reset_code - q_code)


def test_stuck_f0_dac_stops_the_trim():
    part = StuckF0Part(f0_at_reset=1.5e6)
    with pytest.raises(TrimError, match="predicted"):
        trim(part, SETTINGS)
    assert len(part.calls) == 2


def test_reversed_q_dac_stops_the_trim():
    part = ReversedQPart(q_at_reset=9.5)
    with pytest.raises(TrimError, match="predicted"):
        trim(part, SETTINGS)
    assert len(part.calls) == 2


def test_f0_law_twice_as_steep_stops_the_trim():
    part = Part(f0_at_reset=1.5e6, alpha=2.0)
    with pytest.raises(TrimError, match="predicted"):
        trim(part, SETTINGS)


# codes out of range


@pytest.mark.parametrize("f0_at_reset", [1.2e6, 3.0e6])
def test_f0_beyond_the_dac_range_stops_the_trim(f0_at_reset):
    part = Part(f0_at_reset=f0_at_reset)
    with pytest.raises(TrimError, match="outside 0 to 63"):
        trim(part, SETTINGS)
    assert len(part.calls) == 1


@pytest.mark.parametrize("q_at_reset", [4.5, 14.0])
def test_q_beyond_the_dac_range_stops_the_trim(q_at_reset):
    part = Part(q_at_reset=q_at_reset)
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim(part, SETTINGS)
    assert len(part.calls) == 1


# final limits


class CoupledPart(Part):
    def f0_hz(self, f0_code, q_code):
        return super().f0_hz(f0_code, q_code) * (1 + 0.01 * (q_code - self.q_reset_code))


def test_final_f0_outside_the_limits_stops_the_trim():
    # The Q code pulls f0 by 1% a code, and Q needs 11 codes.
    part = CoupledPart(q_at_reset=9.5)
    with pytest.raises(TrimError, match="final f0"):
        trim(part, SETTINGS)


def test_final_q_outside_the_limits_stops_the_trim():
    # On a Q DAC this coarse the nearest code leaves Q at 7.0.
    settings = dataclasses.replace(SETTINGS, n0q=1, q_reset_code=2)
    part = Part(q_at_reset=1 / (0.105 * 1.17 + 0.02), n0q=1, q_reset_code=2)
    with pytest.raises(TrimError, match="final Q"):
        trim(part, settings)
    assert part.q(24, 2) == pytest.approx(7.0, abs=0.01)


# measurement bound


def test_measurement_bound_is_never_exceeded():
    for bound in range(1, 8):
        settings = dataclasses.replace(SETTINGS, max_measurements=bound)
        part = Part(f0_at_reset=1.5e6, alpha=0.9, q_at_reset=9.5, beta=1.2, loss=0.0)
        try:
            result = trim(part, settings)
        except TrimError as error:
            assert "bound" in str(error)
            assert len(error.measurements) == bound
        else:
            assert_landed(part, result)
        assert len(part.calls) <= bound


def test_measurement_bound_stops_a_hunting_part():
    # This part needs a third f0 step, and only two measurements are allowed.
    settings = dataclasses.replace(SETTINGS, max_measurements=2)
    part = Part(f0_at_reset=1.5e6, alpha=0.9)
    with pytest.raises(TrimError, match="bound of 2"):
        trim(part, settings)
    assert len(part.calls) == 2
    assert math.isclose(part.f0_hz(*part.calls[-1]), 1.943e6, rel_tol=1e-3)


# acceptance at a DAC end


def part_with_end_value(end, value, **kwargs):
    """An ideal part whose f0 or Q at one end of a DAC is the given value."""
    loss = kwargs.pop("loss", 0.02)
    n0, n0q = IDEAL["n0"], IDEAL["n0q"]
    if end == "f0 code 0":
        return Part(f0_at_reset=value * (n0 + 24) / n0, loss=loss, **kwargs)
    if end == "f0 code 63":
        return Part(f0_at_reset=value * (n0 + 24) / (n0 + 63), loss=loss, **kwargs)
    code = {"Q code 0": 0, "Q code 31": 31}[end]
    damping = (1.0 / value - loss) * (n0q + 16) / (n0q + code)
    return Part(q_at_reset=1.0 / (damping + loss), loss=loss, **kwargs)


END_CODES = {"f0 code 0": (0, None), "f0 code 63": (63, None), "Q code 0": (None, 0), "Q code 31": (None, 31)}
JUST_OUTSIDE = {"f0 code 0": 2.0415e6, "f0 code 63": 1.9585e6, "Q code 0": 7.18, "Q code 31": 8.83}
WELL_INSIDE = {"f0 code 0": 2.025e6, "f0 code 63": 1.975e6, "Q code 0": 7.65, "Q code 31": 8.3}


def trim_many(end, value, trials, seed):
    accepted = []
    for trial in range(trials):
        part = part_with_end_value(end, value, error_db=0.1, seed=seed + trial)
        try:
            result = trim(part, SETTINGS)
        except TrimError:
            continue
        accepted.append((part, result))
    return accepted


@pytest.mark.parametrize("end", list(JUST_OUTSIDE))
def test_part_just_outside_at_a_dac_end_is_refused(end):
    value = JUST_OUTSIDE[end]
    part = part_with_end_value(end, value)
    f0_code, q_code = END_CODES[end]
    true = part.f0_hz(f0_code or 0, 16) if q_code is None else part.q(24, q_code)
    assert true == pytest.approx(value, rel=1e-9)

    # Without reading errors the estimate is exact, so the part fails the final limits.
    with pytest.raises(TrimError, match="final|outside"):
        trim(part, SETTINGS)

    # With 0.1 dB errors some estimates fall inside the limits, and the guard must hold them off.
    accepted = trim_many(end, value, trials=200, seed=9000)
    print(f"\n{end} at {value:g}, 200 noisy parts: {len(accepted)} accepted")
    assert accepted == []


@pytest.mark.parametrize("end", list(WELL_INSIDE))
def test_part_inside_at_a_dac_end_is_accepted(end):
    accepted = trim_many(end, WELL_INSIDE[end], trials=100, seed=7000)
    print(f"\n{end} at {WELL_INSIDE[end]:g}, 100 noisy parts: {len(accepted)} accepted")
    assert len(accepted) >= 90
    for part, result in accepted:
        assert_landed(part, result)
        f0_code, q_code = END_CODES[end]
        assert (f0_code is None or result.f0_code == f0_code) and (q_code is None or result.q_code == q_code)


def test_estimate_near_a_limit_is_read_twice():
    # Exact readings at Q = 8.5 on code 31 lie inside the limits but inside the 4.2% guard of
    # one reading, so the part is measured again at the same codes and accepted on the mean,
    # whose guard is 3.0%. At Q = 8.6 the mean is refused.
    part = part_with_end_value("Q code 31", 8.5)
    result = trim(part, SETTINGS)
    assert result.q_code == 31
    assert part.calls[-1] == part.calls[-2] == (24, 31)
    assert result.q == pytest.approx(8.5, rel=1e-9)
    with pytest.raises(TrimError, match="within the estimate's error"):
        trim(part_with_end_value("Q code 31", 8.6), SETTINGS)


def test_guard_follows_the_settings():
    # With no guard a part at Q = 8.6 is accepted on one reading, and with a wider one refused.
    part = part_with_end_value("Q code 31", 8.6)
    result = trim(part, dataclasses.replace(SETTINGS, guard_sigmas=0.0))
    assert part.calls[-1] != part.calls[-2]
    assert result.q == pytest.approx(8.6, rel=1e-9)
    with pytest.raises(TrimError, match="within the estimate's error"):
        trim(part_with_end_value("Q code 31", 8.6), dataclasses.replace(SETTINGS, guard_sigmas=4.0))
