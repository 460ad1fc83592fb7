"""Bench measurements on signals with known answers"""

import math

import numpy as np
import pytest

from yarnel.measure import (
    MeasurementError,
    amplitude,
    burst_selectivity_db,
    f0_from_gm,
    f0_q_from_ac,
    hd3_dbc,
    largest_step_pct,
    q_from_damping,
    settle_time,
)

NAN = float("nan")


def biquad_magnitude(frequency_hz, f0_hz, q, peak_gain=1.0):
    x = np.asarray(frequency_hz) / f0_hz
    return peak_gain / np.sqrt(1.0 + q**2 * (x - 1.0 / x) ** 2)


def garbled_axes(axis, values):
    """Pairs of (axis, values) that every function must refuse."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    nan_values = values.astype(complex if np.iscomplexobj(values) else float)
    nan_values[len(values) // 2] = NAN
    nan_axis = axis.copy()
    nan_axis[3] = NAN
    backwards = axis.copy()
    backwards[[4, 5]] = backwards[[5, 4]]
    repeated = axis.copy()
    repeated[5] = repeated[4]
    return {
        "empty": (axis[:0], values[:0]),
        "one point": (axis[:1], values[:1]),
        "NaN value": (axis, nan_values),
        "NaN axis": (nan_axis, values),
        "unequal lengths": (axis, values[:-1]),
        "unequal lengths other way": (axis[:-1], values),
        "axis out of order": (backwards, values),
        "axis repeated": (repeated, values),
        "two-dimensional": (np.stack([axis, axis]), np.stack([values, values])),
    }


# f0_q_from_ac

AC_FREQUENCIES = np.logspace(math.log10(1.0e6), math.log10(4.0e6), 601)


@pytest.mark.parametrize("f0_hz, q", [(2.0e6, 8.0), (1.7e6, 3.0), (2.3e6, 20.0)])
def test_f0_q_of_a_pure_biquad(f0_hz, q):
    f0, measured_q = f0_q_from_ac(AC_FREQUENCIES, biquad_magnitude(AC_FREQUENCIES, f0_hz, q, 0.3))
    assert f0 == pytest.approx(f0_hz, rel=1e-4)
    assert measured_q == pytest.approx(q, rel=2e-3)


def test_f0_q_on_a_coarse_grid():
    # 11 points a decade, far coarser than a bench sweep
    frequencies = np.logspace(5, 8, 34)
    f0, q = f0_q_from_ac(frequencies, biquad_magnitude(frequencies, 2.0e6, 2.0))
    assert f0 == pytest.approx(2.0e6, rel=0.02)
    assert q == pytest.approx(2.0, rel=0.05)


def test_f0_q_needs_the_peak_inside():
    rising = biquad_magnitude(AC_FREQUENCIES, 5.0e6, 8.0)
    with pytest.raises(MeasurementError, match="edge"):
        f0_q_from_ac(AC_FREQUENCIES, rising)
    with pytest.raises(MeasurementError, match="edge"):
        f0_q_from_ac(AC_FREQUENCIES, biquad_magnitude(AC_FREQUENCIES, 0.5e6, 8.0))


def test_f0_q_needs_both_half_power_points():
    low = np.linspace(1.95e6, 3.0e6, 400)
    with pytest.raises(MeasurementError, match="lower"):
        f0_q_from_ac(low, biquad_magnitude(low, 2.0e6, 8.0))
    high = np.linspace(1.0e6, 2.05e6, 400)
    with pytest.raises(MeasurementError, match="upper"):
        f0_q_from_ac(high, biquad_magnitude(high, 2.0e6, 8.0))


@pytest.mark.parametrize("case", list(garbled_axes(AC_FREQUENCIES[:40], np.ones(40))))
def test_f0_q_refuses_garbled_input(case):
    axis, values = garbled_axes(AC_FREQUENCIES, biquad_magnitude(AC_FREQUENCIES, 2.0e6, 8.0))[case]
    with pytest.raises(MeasurementError):
        f0_q_from_ac(axis, values)


def test_f0_q_refuses_non_positive_magnitude():
    magnitude = biquad_magnitude(AC_FREQUENCIES, 2.0e6, 8.0)
    magnitude[10] = 0.0
    with pytest.raises(MeasurementError):
        f0_q_from_ac(AC_FREQUENCIES, magnitude)
    with pytest.raises(MeasurementError):
        f0_q_from_ac(-AC_FREQUENCIES[::-1], magnitude)


# hd3_dbc

F0 = 2.0e6


def jittered_time(periods, points_per_period, seed=3):
    rng = np.random.default_rng(seed)
    count = periods * points_per_period
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * periods / F0


def test_hd3_of_a_known_third_harmonic():
    t = jittered_time(20, 500)
    phase = 2 * math.pi * F0 * t
    value = 0.9 + 0.1 * np.sin(phase) + 0.001 * np.sin(3 * phase + 0.7)
    assert hd3_dbc(t, value, F0, 10) == pytest.approx(-40.0, abs=0.1)


def test_hd3_ignores_the_second_harmonic():
    t = jittered_time(12, 500)
    phase = 2 * math.pi * F0 * t
    value = np.sin(phase) + 0.1 * np.sin(2 * phase) + 0.001 * np.cos(3 * phase)
    assert hd3_dbc(t, value, F0, 8) == pytest.approx(-60.0, abs=0.2)


def test_hd3_uses_the_end_of_the_record():
    # The early periods carry -20 dBc of third harmonic, the last ten -40 dBc.
    t = jittered_time(30, 400)
    phase = 2 * math.pi * F0 * t
    third = np.where(t < 20 / F0, 0.1, 0.01)
    value = np.sin(phase) + third * np.sin(3 * phase)
    assert hd3_dbc(t, value, F0, 10) == pytest.approx(-40.0, abs=0.1)


def test_hd3_refuses_a_record_with_no_tone():
    t = jittered_time(10, 200)
    with pytest.raises(MeasurementError, match="no tone"):
        hd3_dbc(t, np.full(t.size, 0.9), F0, 5)

    # A 2 MHz tone analysed at 2.5 MHz over a whole number of both periods
    with pytest.raises(MeasurementError, match="no tone"):
        hd3_dbc(t, np.sin(2 * math.pi * F0 * t), 2.5e6, 5)


def test_hd3_refuses_a_short_record_or_bad_arguments():
    t = jittered_time(10, 200)
    value = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="shorter"):
        hd3_dbc(t, value, F0, 11)
    with pytest.raises(MeasurementError, match="shorter"):
        hd3_dbc(t, value, 2.0, 1)
    for cycles in (0, -3, 2.5, True, "5"):
        with pytest.raises(MeasurementError):
            hd3_dbc(t, value, F0, cycles)
    for f0 in (0.0, -F0, NAN):
        with pytest.raises(MeasurementError):
            hd3_dbc(t, value, f0, 5)


@pytest.mark.parametrize("case", list(garbled_axes(np.arange(10.0), np.ones(10))))
def test_hd3_refuses_garbled_input(case):
    t = jittered_time(10, 200)
    axis, values = garbled_axes(t, np.sin(2 * math.pi * F0 * t))[case]
    with pytest.raises(MeasurementError):
        hd3_dbc(axis, values, F0, 5)


# burst_selectivity_db


def test_selectivity_against_the_largest_other_burst():
    assert burst_selectivity_db({1.0e6: 0.05, 2.0e6: 1.0, 4.0e6: 0.1}, 2.0e6) == pytest.approx(20.0)
    assert burst_selectivity_db({1.0e6: 0.1, 2.0e6: 1.0, 4.0e6: 0.05}, 2.0e6) == pytest.approx(20.0)
    assert burst_selectivity_db({4.0e6: 0.1, 1.0e6: 0.05, 2.0e6: 1.0}, 2.0e6) == pytest.approx(20.0)


def test_selectivity_can_be_negative():
    value = burst_selectivity_db({1.0e6: 0.5, 2.0e6: 0.25, 4.0e6: 0.1}, 2.0e6)
    assert value == pytest.approx(-20 * math.log10(2))


@pytest.mark.parametrize(
    "amplitudes",
    [
        {1.0e6: 0.05, 4.0e6: 0.1},
        {2.0e6: 1.0},
        {},
        {1.0e6: 0.0, 2.0e6: 1.0},
        {1.0e6: 0.1, 2.0e6: -1.0},
        {1.0e6: NAN, 2.0e6: 1.0},
        {1.0e6: 0.1, 2.0e6: None},
        [(1.0e6, 0.1), (2.0e6, 1.0)],
    ],
)
def test_selectivity_refuses_garbled_input(amplitudes):
    with pytest.raises(MeasurementError):
        burst_selectivity_db(amplitudes, 2.0e6)


# amplitude

WAVE_TIME = np.linspace(0.0, 10.0e-6, 10001)


def test_amplitude_is_half_peak_to_peak():
    value = 0.9 + 0.1 * np.sin(2 * math.pi * F0 * WAVE_TIME)
    assert amplitude(WAVE_TIME, value, 0.0, 10.0e-6) == pytest.approx(0.1, rel=1e-4)


def test_amplitude_reads_only_its_window():
    size = np.where(WAVE_TIME < 5.0e-6, 0.2, 0.1)
    value = 0.5 + size * np.sin(2 * math.pi * F0 * WAVE_TIME)
    assert amplitude(WAVE_TIME, value, 6.0e-6, 10.0e-6) == pytest.approx(0.1, rel=1e-4)
    assert amplitude(WAVE_TIME, value, 0.0, 4.0e-6) == pytest.approx(0.2, rel=1e-4)


def test_amplitude_refuses_an_empty_window():
    value = np.sin(2 * math.pi * F0 * WAVE_TIME)
    for t0, t1 in ((5.0e-6, 5.0e-6), (6.0e-6, 5.0e-6), (20.0e-6, 30.0e-6), (5.0e-6, 5.0005e-6), (NAN, 1.0e-6)):
        with pytest.raises(MeasurementError):
            amplitude(WAVE_TIME, value, t0, t1)


@pytest.mark.parametrize("case", list(garbled_axes(np.arange(10.0), np.ones(10))))
def test_amplitude_refuses_garbled_input(case):
    axis, values = garbled_axes(WAVE_TIME, np.sin(2 * math.pi * F0 * WAVE_TIME))[case]
    with pytest.raises(MeasurementError):
        amplitude(axis, values, 0.0, 10.0e-6)


# largest_step_pct


def test_largest_step_in_both_orders():
    values = [100.0, 101.0, 103.0, 103.5]
    step, index = largest_step_pct(values)
    assert (step, index) == (pytest.approx(100 * 2 / 101), 1)
    step, index = largest_step_pct(values[::-1])
    assert (step, index) == (pytest.approx(100 * 2 / 103), 1)


def test_largest_step_at_either_end():
    assert largest_step_pct([1.0, 1.05, 1.06]) == (pytest.approx(5.0), 0)
    assert largest_step_pct([1.0, 1.01, 1.1]) == (pytest.approx(100 * 0.09 / 1.01), 1)
    assert largest_step_pct([2.0, 1.0, 1.01]) == (pytest.approx(50.0), 0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, NAN, 1.1], [1.0, 0.0, 1.1], [[1.0, 1.1], [1.2, 1.3]]])
def test_largest_step_refuses_garbled_input(values):
    with pytest.raises(MeasurementError):
        largest_step_pct(values)


# q_from_damping


def ideal_q(g, damping, loss):
    return g / (np.asarray(damping) + loss)


def test_q_law_of_an_ideal_biquad():
    # Q = g / (D + L) with g = 50 uS and L = 2 uS: the law needs only one Q and the D values.
    g, loss = 50e-6, 2e-6
    damping = np.linspace(2e-6, 9e-6, 32)
    q = q_from_damping(ideal_q(g, damping, loss)[21], damping, 21, g)
    assert q == pytest.approx(ideal_q(g, damping, loss), rel=1e-12)
    assert q[0] == pytest.approx(12.5, rel=1e-12)


def test_q_law_follows_the_anchor_index_and_sign():
    g, loss = 50e-6, 2e-6
    damping = np.linspace(2e-6, 9e-6, 32)
    exact = ideal_q(g, damping, loss)
    for index in (0, 13, 31):
        assert q_from_damping(exact[index], damping, index, g) == pytest.approx(exact, rel=1e-12)

    # A damping law read half as steep again, or upside down, gives other Q values.
    assert q_from_damping(exact[21], 1.5 * damping, 21, g)[0] > 2 * exact[0]
    assert q_from_damping(exact[21], damping[::-1], 21, g)[0] < exact[0] / 2


@pytest.mark.parametrize("args", [
    (8.0, [1e-6], 0, 5e-5),
    (8.0, [1e-6, NAN], 0, 5e-5),
    (8.0, [1e-6, 2e-6], 2, 5e-5),
    (8.0, [1e-6, 2e-6], True, 5e-5),
    (0.0, [1e-6, 2e-6], 0, 5e-5),
    (8.0, [1e-6, 2e-6], 0, -5e-5),
    (NAN, [1e-6, 2e-6], 0, 5e-5),
    (8.0, [1e-6, -1e-4], 0, 5e-5),
])
def test_q_law_refuses_garbled_input(args):
    with pytest.raises(MeasurementError):
        q_from_damping(*args)



# f0_from_gm


def power_law(g, reset, below, above, f_reset=2e6):
    g = np.asarray(g)
    p = np.where(np.arange(g.size) < reset, below, above)
    return f_reset * (g / g[reset]) ** p


def law(g, exact, reset=28):
    f0, below, above = f0_from_gm(dict(enumerate(g)), {0: exact[0], reset: exact[reset], 63: exact[63]}, reset)
    return np.array([f0[code] for code in range(len(g))]), below, above


def test_f0_law_recovers_two_exponents():
    # g rises 1% a code over 64 codes; f0 follows g ** 1.04 below code 28 and g ** 1.02 above.
    g = 5e-6 * 1.01 ** np.arange(64)
    exact = power_law(g, 28, 1.04, 1.02)
    f0, below, above = law(g, exact)
    assert (below, above) == (pytest.approx(1.04, rel=1e-9), pytest.approx(1.02, rel=1e-9))
    assert f0 == pytest.approx(exact, rel=1e-12)
    # the step at code 0 is 1.04 times the step of g, not the step of g
    assert f0[1] / f0[0] - 1 == pytest.approx(1.01 ** 1.04 - 1, rel=1e-9)


def test_f0_law_keeps_the_segments_apart():
    # exponents swapped between the segments give other f0 on both sides
    g = 5e-6 * 1.01 ** np.arange(64)
    exact = power_law(g, 28, 1.10, 0.95)
    f0, below, above = law(g, exact)
    assert below == pytest.approx(1.10) and above == pytest.approx(0.95)
    swapped = power_law(g, 28, 0.95, 1.10)
    assert abs(f0[10] / swapped[10] - 1) > 0.01 and abs(f0[50] / swapped[50] - 1) > 0.01


def test_f0_law_on_some_codes_only():
    # the codes around the carries and the anchors, as the DAC bench reads them
    g = 5e-6 * 1.01 ** np.arange(64)
    exact = power_law(g, 28, 1.04, 1.02)
    codes = (0, 1, 15, 16, 28, 31, 32, 63)
    f0, _, _ = f0_from_gm({code: g[code] for code in codes}, {0: exact[0], 28: exact[28], 63: exact[63]}, 28)
    assert sorted(f0) == list(codes)
    assert [f0[code] for code in codes] == pytest.approx([exact[code] for code in codes], rel=1e-12)


G4 = {0: 1e-6, 1: 2e-6, 2: 3e-6, 3: 4e-6}


@pytest.mark.parametrize("args", [
    ({0: 1e-6, 1: 2e-6}, {0: 1.0, 1: 2.0}, 1),
    ({0: 1e-6, 1: 2e-6, 2: NAN, 3: 4e-6}, {0: 1.0, 2: 2.0, 3: 3.0}, 2),
    ({0: 1e-6, 1: 2e-6, 2: -3e-6, 3: 4e-6}, {0: 1.0, 2: 2.0, 3: 3.0}, 2),
    (G4, {0: 1.0, 2: 2.0}, 2),
    (G4, {0: 1.0, 1: 2.0, 3: 3.0}, 2),
    (G4, {1: 1.0, 2: 2.0, 3: 3.0}, 2),
    (G4, {0: 1.0, 2: NAN, 3: 3.0}, 2),
    (G4, {0: 1.0, 2: 0.0, 3: 3.0}, 2),
    ({0: 3e-6, 1: 2e-6, 2: 3e-6, 3: 4e-6}, {0: 1.0, 2: 2.0, 3: 3.0}, 2),
    ({0: 1e-6, 2: 3e-6}, {0: 1.0, 2: 2.0, 3: 3.0}, 2),
    ({**G4, 5: 5e-6}, {0: 1.0, 2: 2.0, 3: 3.0}, 2),
    (G4, {0: 1.0, 2: 2.0, 3: 3.0}, True),
    (G4, {0: 1.0, 2: 2.0, 3: 3.0}, "2"),
])
def test_f0_law_refuses_garbled_input(args):
    with pytest.raises(MeasurementError):
        f0_from_gm(*args)


def test_peak_frequency_inside_and_at_ends():
    from yarnel import measure
    print("peak_frequency: vertex inside the data, the end's frequency outside")
    f = np.geomspace(1.7e6, 2.3e6, 301)
    for centre in (1.9e6, 2.1e6):
        gain = 1 / np.abs(1 + 1j * 8 * (f / centre - centre / f))
        f0, inside = measure.peak_frequency(f, gain)
        assert inside and f0 == pytest.approx(centre, rel=1e-4)
        assert f0 == pytest.approx(measure.f0_q_from_ac(f, gain)[0], rel=1e-12)
    low = 1 / np.abs(1 + 1j * 8 * (f / 1.5e6 - 1.5e6 / f))
    assert measure.peak_frequency(f, low) == (pytest.approx(1.7e6), False)
    high = 1 / np.abs(1 + 1j * 8 * (f / 2.6e6 - 2.6e6 / f))
    assert measure.peak_frequency(f, high) == (pytest.approx(2.3e6), False)


def test_peak_frequency_refuses_garbled():
    from yarnel import measure
    print("peak_frequency refuses NaN, a negative gain and a short sweep")
    f = np.geomspace(1.7e6, 2.3e6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.peak_frequency(f, np.where(np.arange(11) == 3, np.nan, 1.0))
    with pytest.raises(measure.MeasurementError):
        measure.peak_frequency(f, -np.ones(11))
    with pytest.raises(measure.MeasurementError):
        measure.peak_frequency(f[:2], np.ones(2))


@pytest.mark.parametrize("q", [8.0, 16.0, 25.0])
def test_f0_and_q_at_the_anchor_grid(q):
    print(f"biquad of Q {q} at 400 points a decade, as the macro anchors sample it")
    freq = np.logspace(np.log10(0.8e6), np.log10(5e6), int(400 * np.log10(5 / 0.8)) + 1)
    s = 1j * freq / 2.013e6
    f0, read_q = f0_q_from_ac(freq, np.abs((s / q) / (s * s + s / q + 1)))
    assert f0 == pytest.approx(2.013e6, rel=5e-5)
    assert read_q == pytest.approx(q, rel=2e-4)


# settle_time


def exponential(final, step, tau, start=100e-6, stop=2e-3):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, final - step, final - step * np.exp(-(time - start) / tau))
    return time, value


def test_settle_time_known_answer():
    print("an exponential approach settles after tau ln(step / band)")
    time, value = exponential(0.85, 0.013, 360e-6)
    answer = 360e-6 * math.log(0.013 / 0.003)
    assert settle_time(time, value, 0.85, 0.003, 100e-6) == pytest.approx(answer, abs=2e-7)


def test_settle_time_from_either_side():
    print("a fall settles as a rise of the same size")
    time, rise = exponential(0.85, 0.013, 360e-6)
    fall = 2 * 0.85 - rise
    assert settle_time(time, fall, 0.85, 0.003, 100e-6) == pytest.approx(
        settle_time(time, rise, 0.85, 0.003, 100e-6), abs=2e-7)


def test_settle_time_scales_with_tau():
    print("twice the time constant gives twice the wait")
    time, fast = exponential(0.85, 0.013, 100e-6)
    _, slow = exponential(0.85, 0.013, 200e-6)
    ratio = settle_time(time, slow, 0.85, 0.003, 100e-6) / settle_time(time, fast, 0.85, 0.003, 100e-6)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_settle_time_already_inside():
    print("a signal inside the band from the start gives zero")
    time, value = exponential(0.85, 0.001, 100e-6)
    assert settle_time(time, value, 0.85, 0.003, 100e-6) == 0.0


def test_settle_time_late_excursion_counts():
    print("a late excursion outside the band moves the answer to after it")
    time, value = exponential(0.85, 0.013, 50e-6)
    value = np.where((time > 1.5e-3) & (time < 1.6e-3), 0.86, value)
    assert settle_time(time, value, 0.85, 0.003, 100e-6) == pytest.approx(1.5e-3, abs=2e-7)


def test_settle_time_refuses():
    print("an unsettled record, a bad band or garbled input fails")
    time, value = exponential(0.85, 0.013, 2e-3)
    with pytest.raises(MeasurementError):
        settle_time(time, value, 0.85, 0.003, 100e-6)
    time, value = exponential(0.85, 0.013, 100e-6)
    for band in (0.0, -0.003, NAN):
        with pytest.raises(MeasurementError):
            settle_time(time, value, 0.85, band, 100e-6)
    for start in (-1e-3, 5e-3, NAN):
        with pytest.raises(MeasurementError):
            settle_time(time, value, 0.85, 0.003, start)
    with pytest.raises(MeasurementError):
        settle_time(time, value, NAN, 0.003, 100e-6)
    with pytest.raises(MeasurementError):
        settle_time(time[:-1], value, 0.85, 0.003, 100e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, np.where(time > 1e-3, NAN, value), 0.85, 0.003, 100e-6)
    with pytest.raises(MeasurementError):
        settle_time(time[::-1], value, 0.85, 0.003, 100e-6)
