"""Measurements of the long records, on inputs with known answers"""

import json
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches.records import linearity, recordlib, spectrum, trim_yield
from benches.records.recordlib import RecordError
from yarnel import model, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CI_RUN = CASES / "records_ci_run"
MODEL_RUN = CASES / "records_model_tt"
NAN = float("nan")


# corner spread

def test_process_draw_is_normal_and_clipped():
    print("20000 process draws, sigma 1/3, clipped at 1")
    generator = np.random.default_rng(7)
    draws = np.array([recordlib.draw_process(generator) for _ in range(20000)])
    assert abs(draws.mean()) < 0.01
    assert draws.std() == pytest.approx(0.3317, abs=0.006)
    assert draws.min() >= -1.0 and draws.max() <= 1.0

    # about 0.27% of normal draws lie beyond 3 sigma, and they land on the clip
    clipped = np.count_nonzero(np.abs(draws) == 1.0)
    assert 25 <= clipped <= 90


def test_process_draw_clips_a_wide_spread_at_the_limit():
    print("sigma 2 clipped at 1 puts 62% of the draws on the limits")
    generator = np.random.default_rng(11)
    draws = np.array([recordlib.draw_process(generator, sigma=2.0) for _ in range(4000)])
    assert np.count_nonzero(draws == 1.0) / draws.size == pytest.approx(0.3085, abs=0.03)
    assert np.count_nonzero(draws == -1.0) / draws.size == pytest.approx(0.3085, abs=0.03)


@pytest.mark.parametrize("sigma, limit", [(0.0, 1.0), (-0.3, 1.0), (0.3, 0.0), (NAN, 1.0), (0.3, "1")])
def test_process_draw_refuses_bad_settings(sigma, limit):
    with pytest.raises(RecordError):
        recordlib.draw_process(np.random.default_rng(1), sigma, limit)


SPREAD = {
    "tt": {"positive": 1.0, "signed": 0.0},
    "slow": {"positive": 4.0, "signed": -2.0},
    "fast": {"positive": 0.25, "signed": 1.0},
}


@pytest.mark.parametrize("coordinate, positive, signed", [
    (0.0, 1.0, 0.0), (-1.0, 4.0, -2.0), (1.0, 0.25, 1.0),
    (-0.5, 2.0, -1.0), (0.5, 0.5, 0.5), (0.25, 0.25**0.25, 0.25),
])
def test_corner_interpolation(coordinate, positive, signed):
    print(f"coordinate {coordinate}: positive parameter in its log, signed one linearly")
    result = recordlib.interpolate_corners(SPREAD, coordinate)
    assert result["positive"] == pytest.approx(positive, rel=1e-12)
    assert result["signed"] == pytest.approx(signed, abs=1e-12)


def test_corner_interpolation_takes_the_side_of_the_sign():
    print("the slow set lies at -1 and the fast set at +1, not the other way")
    swapped = {"tt": SPREAD["tt"], "slow": SPREAD["fast"], "fast": SPREAD["slow"]}
    assert recordlib.interpolate_corners(SPREAD, -1.0)["positive"] == 4.0
    assert recordlib.interpolate_corners(swapped, -1.0)["positive"] == 0.25


@pytest.mark.parametrize("corners, coordinate", [
    (SPREAD, 1.5), (SPREAD, -1.01), (SPREAD, NAN), (SPREAD, "0.5"),
    ({"tt": SPREAD["tt"], "slow": SPREAD["slow"]}, 0.5),
    ({**SPREAD, "fast": {"positive": 0.25}}, 0.5),
    ({**SPREAD, "fast": {"positive": NAN, "signed": 1.0}}, 0.5),
])
def test_corner_interpolation_refuses_bad_input(corners, coordinate):
    with pytest.raises(RecordError):
        recordlib.interpolate_corners(corners, coordinate)


def test_mismatch_moves_f0_and_q_of_the_twin():
    print("f0 factor 1.03 on the twin's defaults, then a damping factor of 1.1")
    base = recordlib.twin_f0_q(model.DEFAULTS, 28, 19)
    part = recordlib.apply_mismatch(model.DEFAULTS, 1.03, 1.0)
    assert part["c_bp"] == pytest.approx(model.DEFAULTS["c_bp"] / 1.03)
    f0, q = recordlib.twin_f0_q(part, 28, 19)
    assert f0 / base[0] == pytest.approx(1.03, rel=2e-3)
    assert q == pytest.approx(base[1], rel=0.01)

    damped = recordlib.twin_f0_q(recordlib.apply_mismatch(model.DEFAULTS, 1.0, 1.1), 28, 19)
    assert damped[1] < base[1] * 0.93
    with pytest.raises(RecordError):
        recordlib.apply_mismatch(model.DEFAULTS, 0.0, 1.0)
    with pytest.raises(RecordError):
        recordlib.apply_mismatch(model.DEFAULTS, 1.0, NAN)


# mismatch sigmas from a CI run

def test_f0_sigma_from_the_reach_rows():
    print("reach_top 2.00 to 2.12 MHz, reach_bottom given high first, 1.95 and 1.89 MHz")
    rows = recordlib.f0_sigma_from_values(CI_RUN / "values.csv")
    assert rows["reach_top"]["mean"] == pytest.approx(2.06)
    assert rows["reach_top"]["sigma_relative"] == pytest.approx(0.12 / 6 / 2.06)
    assert rows["reach_bottom"]["low"] == 1.89
    assert rows["reach_bottom"]["sigma_relative"] == pytest.approx(0.06 / 6 / 1.92)


def test_q_sigma_from_the_sample_logs():
    print("Q anchors 8.0, 8.2, 8.4 at the top and 7.8 to 8.4 at the bottom")
    benches = recordlib.q_sigma_from_samples(CI_RUN)
    assert benches["dac_top"]["samples"] == 3
    assert benches["dac_top"]["sigma_relative"] == pytest.approx(0.2 / 8.2)
    assert benches["dac_bottom"]["samples"] == 4
    assert benches["dac_bottom"]["sigma_relative"] == pytest.approx(math.sqrt(0.2 / 3) / 8.1)


def test_yield_takes_the_larger_sigma_of_each():
    print("the f0 sigma comes from the top end here and the Q sigma from the bottom end")
    f0_sigma, q_sigma, source = trim_yield.mismatch_sigmas(CI_RUN)
    assert f0_sigma == pytest.approx(0.12 / 6 / 2.06)
    assert q_sigma == pytest.approx(math.sqrt(0.2 / 3) / 8.1)
    assert source["f0"]["used"] == "the larger"


def edited_values(tmp_path, edit):
    text = (CI_RUN / "values.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("reach_top")),
    lambda text: "\n".join(line for line in text.splitlines() if "1.95" not in line),
    lambda text: text.replace("2.12,MHz", "two,MHz"),
    lambda text: text.replace("2.12,MHz", "nan,MHz"),
    lambda text: text.replace("2.12,MHz", "2.0,MHz"),
    lambda text: text + 'reach_top,"slow",2.05,MHz,schematic\n',
    lambda text: text.replace("row,where,value", "name,where,figure"),
    lambda text: "",
])
def test_f0_sigma_refuses_a_garbled_values_file(tmp_path, edit):
    with pytest.raises(RecordError):
        recordlib.f0_sigma_from_values(edited_values(tmp_path, edit))


def test_f0_sigma_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError):
        recordlib.f0_sigma_from_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["q_end = \n", "q_end = eight\n", "q_step_pct = 3.7\n", "q_end = 8.1\nq_end = 8.2\n",
                                  "q_end = -8.1\n", "q_end = nan\n"])
def test_q_sigma_refuses_a_garbled_sample_log(tmp_path, text):
    run = tmp_path / "run"
    shutil.copytree(CI_RUN, run)
    (run / "dac_bottom" / "fast_temp_27_vdd_1.8_sample_2" / "command.log").write_text(text)
    with pytest.raises(RecordError):
        recordlib.q_sigma_from_samples(run)


def test_q_sigma_refuses_missing_samples(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CI_RUN, run)
    (run / "dac_top" / "slow_temp_27_vdd_1.8_sample_3" / "command.log").unlink()
    with pytest.raises(RecordError, match="does not exist"):
        recordlib.q_sigma_from_samples(run)
    shutil.rmtree(run / "dac_top" / "slow_temp_27_vdd_1.8_sample_3")
    with pytest.raises(RecordError, match="fewer than"):
        recordlib.q_sigma_from_samples(run)
    shutil.rmtree(run / "dac_bottom")
    with pytest.raises(RecordError):
        recordlib.q_sigma_from_samples(run)


def test_hd3_rows_by_corner():
    print("hd3 rows given fast first, and the stretch row left out")
    assert recordlib.figure_rows(CI_RUN / "values.csv", "hd3") == {"tt": -65.96, "slow": -67.56, "fast": -63.07}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hd3,slow,-67.56", "hd3,ss,-67.56"),
    lambda text: text.replace("hd3,slow,-67.56", "hd3,tt,-67.56"),
    lambda text: text.replace("-67.56", "low"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hd3,fast")),
    lambda text: text.replace("row,where,value", "row,place,value"),
])
def test_hd3_rows_refuse_a_garbled_values_file(tmp_path, edit):
    with pytest.raises(RecordError):
        recordlib.figure_rows(edited_values(tmp_path, edit), "hd3")


# parameter logs

def test_parameters_from_a_model_bench_log():
    print("a tt log with every parameter, beside its header and cells")
    corner, params, source = recordlib.read_log(MODEL_RUN / "command.log")
    assert corner == "tt"
    assert params["gm_ref"] == 7.02e-6 and params["alpha_below"] == 1.21 and params["alpha_above"] == 1.12
    assert source["fitted_from"] == "transistors: yarnel_core extracted; yarnel_bias schematic"
    assert recordlib.read_log(MODEL_RUN)[1] == params


def test_a_log_without_a_parameter_raises(tmp_path):
    for path in ("header.spice", "cells.spice"):
        shutil.copy(MODEL_RUN / path, tmp_path / path)
    text = (MODEL_RUN / "command.log").read_text()
    (tmp_path / "command.log").write_text(text.replace("param_k3_q = -2.2\n", ""))
    with pytest.raises(RecordError, match="k3_q"):
        recordlib.read_log(tmp_path / "command.log")
    (tmp_path / "command.log").write_text(text.replace("param_k3_q = -2.2", "param_k3_q = minus two"))
    with pytest.raises(RecordError):
        recordlib.read_log(tmp_path / "command.log")


def test_a_log_of_another_corner_raises(tmp_path):
    shutil.copytree(MODEL_RUN, tmp_path / "slow")
    with pytest.raises(RecordError, match="not slow"):
        recordlib.read_log(tmp_path / "slow" / "command.log", "slow")


def test_folder_of_three_corners(tmp_path):
    print("tt, slow and fast runs, each with its own header")
    for corner, scale in (("tt", 1.0), ("slow", 0.8), ("fast", 1.25)):
        shutil.copytree(MODEL_RUN, tmp_path / corner)
        header = tmp_path / corner / "header.spice"
        header.write_text(header.read_text().replace("* tt", f"* {corner}"))
        log = tmp_path / corner / "command.log"
        log.write_text(log.read_text().replace("param_gm_ref = 7.02e-06", f"param_gm_ref = {7.02e-6 * scale!r}"))
    corners, sources = recordlib.corner_parameters(tmp_path)
    assert corners["slow"]["gm_ref"] == pytest.approx(7.02e-6 * 0.8)
    assert corners["fast"]["gm_ref"] == pytest.approx(7.02e-6 * 1.25)
    assert sources["fast"]["log"].endswith("fast/command.log")

    shutil.rmtree(tmp_path / "fast")
    with pytest.raises(RecordError, match="fast"):
        recordlib.corner_parameters(tmp_path)
    with pytest.raises(RecordError):
        recordlib.corner_parameters(tmp_path / "nothing")


def test_development_corners_spread_f0_as_the_kit():
    print("the development set puts slow at 0.788 and fast at 1.311 of typical f0")
    corners, sources = recordlib.corner_parameters("defaults")
    f0 = {corner: recordlib.twin_f0_q(params, 28, 19)[0] for corner, params in corners.items()}
    assert f0["slow"] / f0["tt"] == pytest.approx(1 / (1.138 * 1.115), rel=3e-3)
    assert f0["fast"] / f0["tt"] == pytest.approx(1 / (0.862 * 0.885), rel=3e-3)
    assert "not fitted" in sources["slow"]["fitted_from"]


# tones and compression

def jittered_time(periods, frequency, points_per_period=500, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * periods / frequency


def test_harmonic_amplitudes_of_a_known_signal():
    print("0.3 V at 2 MHz with 3 mV of third harmonic and 30 mV of second")
    t = jittered_time(20, 2e6)
    phase = 2 * math.pi * 2e6 * t
    value = 0.1 + 0.3 * np.sin(phase + 0.4) + 0.03 * np.sin(2 * phase) + 0.003 * np.cos(3 * phase)
    amplitudes = recordlib.harmonic_amplitudes(t, value, 2e6, 12, (1, 2, 3))
    assert amplitudes[1] == pytest.approx(0.3, rel=1e-4)
    assert amplitudes[2] == pytest.approx(0.03, rel=1e-3)
    assert amplitudes[3] == pytest.approx(0.003, rel=1e-3)


def test_compression_of_a_cubic():
    print("y = x - 0.5 x^3 at 0.6 V: the fundamental drops by 1 + 0.75 k3 A^2")
    t = jittered_time(20, 2e6)
    x = 0.6 * np.sin(2 * math.pi * 2e6 * t)
    y = 2.0 * (x - 0.5 * x**3)
    fundamental = recordlib.harmonic_amplitudes(t, y, 2e6, 10)[1]
    expected = -20 * math.log10(1 - 0.75 * 0.5 * 0.36)
    assert recordlib.compression_db(fundamental, 0.6, 2.0) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(1.26, abs=0.01)

    # an expanding cubic reads negative
    y = 2.0 * (x + 0.5 * x**3)
    fundamental = recordlib.harmonic_amplitudes(t, y, 2e6, 10)[1]
    assert recordlib.compression_db(fundamental, 0.6, 2.0) == pytest.approx(-20 * math.log10(1.135), abs=1e-3)


def test_compression_sign_and_arguments():
    assert recordlib.compression_db(0.9, 1.0, 1.0) == pytest.approx(0.9151, abs=1e-4)
    assert recordlib.compression_db(1.0, 0.9, 1.0) == pytest.approx(-0.9151, abs=1e-4)
    assert recordlib.compression_db(1.0, 0.5, 2.0) == pytest.approx(0.0)
    for arguments in ((0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, 0.0), (NAN, 1.0, 1.0), (1.0, None, 1.0)):
        with pytest.raises(RecordError):
            recordlib.compression_db(*arguments)


def test_harmonic_amplitudes_refuse_bad_records():
    t = jittered_time(10, 2e6)
    value = np.sin(2 * math.pi * 2e6 * t)
    with pytest.raises(RecordError, match="shorter"):
        recordlib.harmonic_amplitudes(t, value, 2e6, 11)
    for cycles in (0, 2.5, True):
        with pytest.raises(RecordError):
            recordlib.harmonic_amplitudes(t, value, 2e6, cycles)
    with pytest.raises(RecordError):
        recordlib.harmonic_amplitudes(t[::-1], value, 2e6, 5)
    broken = value.copy()
    broken[4] = NAN
    with pytest.raises(RecordError):
        recordlib.harmonic_amplitudes(t, broken, 2e6, 5)
    with pytest.raises(RecordError):
        recordlib.harmonic_amplitudes(t, value[:-1], 2e6, 5)
    with pytest.raises(RecordError):
        recordlib.harmonic_amplitudes(t, value, -2e6, 5)


# spectrum per bin and noise

def test_spectrum_reads_a_tone_as_its_rms():
    print("0.2 V at 2 MHz over 100 us sampled at 1 ns reads 141 mV in its bin")
    time = np.arange(100001) * 1e-9
    value = 0.5 + 0.2 * np.sin(2 * math.pi * 2e6 * time)
    frequency, rms = recordlib.spectrum_per_bin(time, value, 1e-9)
    assert frequency[1] == pytest.approx(10e3)
    peak = int(np.argmax(rms[1:])) + 1
    assert frequency[peak] == pytest.approx(2e6)
    assert rms[peak] == pytest.approx(0.2 / math.sqrt(2), rel=1e-6)
    assert rms[0] == pytest.approx(0.5, rel=1e-6)


def test_spectrum_reads_white_noise_as_its_density_times_the_bin():
    print("white noise of known density: the mean power in a bin is S times the bin width")
    step = 1e-9
    sigma = 1e-3
    time = np.arange(200001) * step
    value = np.random.default_rng(5).normal(0.0, sigma, time.size)
    frequency, rms = recordlib.spectrum_per_bin(time, value, step)
    density = 2 * sigma**2 * step
    assert np.mean(rms[1:-1] ** 2) == pytest.approx(density * frequency[1], rel=0.02)


def test_spectrum_refuses_bad_records():
    time = np.arange(1001) * 1e-9
    with pytest.raises(RecordError):
        recordlib.spectrum_per_bin(time, np.zeros(1000), 1e-9)
    with pytest.raises(RecordError):
        recordlib.spectrum_per_bin(time, np.zeros(1001), 0.0)
    with pytest.raises(RecordError):
        recordlib.spectrum_per_bin(time[:3], np.zeros(3), 1e-9)


NOISE_GRID = np.logspace(5, 7, 21)


def test_white_noise_over_a_band():
    print("100 nV/rtHz from 1 to 4 MHz is 173.2 uV, and double the density doubles it")
    density = np.full(NOISE_GRID.size, 100e-9)
    assert recordlib.integrated_noise(NOISE_GRID, density, 1e6, 4e6) == pytest.approx(100e-9 * math.sqrt(3e6))
    assert recordlib.integrated_noise(NOISE_GRID, 2 * density, 1e6, 4e6) == pytest.approx(200e-9 * math.sqrt(3e6))


def test_rising_and_falling_noise_over_a_band():
    print("density a f and b / sqrt(f) on a grid of ten points a decade")
    rising = 1e-13 * NOISE_GRID
    expected = math.sqrt(1e-26 * (4e6**3 - 1e6**3) / 3)
    assert recordlib.integrated_noise(NOISE_GRID, rising, 1e6, 4e6) == pytest.approx(expected, rel=1e-9)
    falling = 1e-4 / np.sqrt(NOISE_GRID)
    expected = math.sqrt(1e-8 * math.log(4))
    assert recordlib.integrated_noise(NOISE_GRID, falling, 1e6, 4e6) == pytest.approx(expected, rel=1e-9)


def test_noise_in_a_bin():
    print("100 nV/rtHz in a 10 kHz bin is 10 uV; a rising density is read at the bin's frequency")
    white = np.full(NOISE_GRID.size, 100e-9)
    assert recordlib.noise_in_bin(NOISE_GRID, white, 2e6, 10e3) == pytest.approx(10e-6)
    rising = 1e-13 * NOISE_GRID
    values = recordlib.noise_in_bin(NOISE_GRID, rising, np.array([1.5e6, 3e6]), 10e3)
    assert values == pytest.approx([1.5e-7 * 100, 3e-7 * 100], rel=1e-9)


@pytest.mark.parametrize("frequency, density, low, high", [
    (NOISE_GRID, np.full(21, 1e-7), 4e6, 1e6),
    (NOISE_GRID, np.full(21, 1e-7), 5e4, 1e6),
    (NOISE_GRID, np.full(21, 1e-7), 1e6, 2e7),
    (NOISE_GRID, np.full(20, 1e-7), 1e6, 4e6),
    (NOISE_GRID[::-1], np.full(21, 1e-7), 1e6, 4e6),
    (NOISE_GRID, np.where(NOISE_GRID > 2e6, NAN, 1e-7), 1e6, 4e6),
    (NOISE_GRID, np.where(NOISE_GRID > 2e6, 0.0, 1e-7), 1e6, 4e6),
    (NOISE_GRID, np.full(21, 1e-7), NAN, 4e6),
])
def test_noise_integration_refuses_bad_input(frequency, density, low, high):
    with pytest.raises(RecordError):
        recordlib.integrated_noise(frequency, density, low, high)


def test_noise_in_a_bin_refuses_bad_input():
    white = np.full(NOISE_GRID.size, 100e-9)
    with pytest.raises(RecordError):
        recordlib.noise_in_bin(NOISE_GRID, white, 2e6, 0.0)
    with pytest.raises(RecordError):
        recordlib.noise_in_bin(NOISE_GRID, white, 2e7, 10e3)


def test_klu_leaves_the_noise_header():
    print("klu is taken out of every .option line and nothing else changes")
    text = ("* tt\n.include models.spice\n.option seed=1 reltol=1e-4 klu gminfactor=100\n"
            ".options KLU\n.option klu num_threads=1\n* klu stays in a comment\n.temp 27\n")
    assert spectrum.header_without_klu(text) == (
        "* tt\n.include models.spice\n.option seed=1 reltol=1e-4 gminfactor=100\n"
        ".option num_threads=1\n* klu stays in a comment\n.temp 27\n")


def test_noise_run_needs_its_files(tmp_path):
    with pytest.raises(RecordError, match="does not exist"):
        spectrum.noise(tmp_path / "work", tmp_path, (28, 19))
    shutil.copy(MODEL_RUN / "header.spice", tmp_path / "header.spice")
    shutil.copy(MODEL_RUN / "cells.spice", tmp_path / "cells.spice")
    with pytest.raises(RecordError, match="yarnel_qdac"):
        spectrum.noise(tmp_path / "work", tmp_path, (28, 19))
    cells = (MODEL_RUN / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells + ".subckt yarnel_qdac Q\n.ends\n.subckt yarnel_buf INP\n.ends\n"
                                         ".subckt yarnel_inbias INP\n.ends\n")
    (tmp_path / "header.spice").write_text("* slow\n.temp -40\n")
    with pytest.raises(RecordError, match="not a tt header"):
        spectrum.noise(tmp_path / "work", tmp_path, (28, 19))


def test_poly_resistor_noise_is_4ktr(tmp_path):
    print("res_high_po in .noise against 4kTR at 27 C, on the kit's tt models")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    library = kit / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"the SKY130 models are not at {library}"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {library} tt\n.temp 27\n")
    check = spectrum.resistor_check(tmp_path, header)
    print(f"  {check}")
    assert check["passed"]
    assert check["resistance_ohm"] == pytest.approx(36e3, rel=0.1)
    assert check["ratio"] == pytest.approx(1.0, abs=0.05)


def test_burst_record_starts_and_ends_quiet(tmp_path):
    print("model burst at the reset codes: the peak bin at 2 MHz and a quiet end, so no window is needed")
    time, vout = spectrum.burst(tmp_path, model.DEFAULTS, (28, 19))
    frequency, rms = recordlib.spectrum_per_bin(time, vout, spectrum.STEP)
    peak = int(np.argmax(rms[1:])) + 1
    assert frequency[peak] == pytest.approx(2e6)
    swing = np.max(np.abs(vout - vout[0]))
    assert swing > 1e-3
    assert np.max(np.abs(vout[time > 90e-6] - vout[0])) < 1e-4 * swing


# linearity bench on the compiled model

def test_tone_on_a_model_with_only_the_buffer_cubic(tmp_path):
    print("k3_buf = -0.5 alone at 200 mVpp: HD3 and compression of the buffer's cubic")
    params = dict(model.DEFAULTS, k3=0.0, k3_q=0.0, k3_buf=-0.5)
    f0, _ = linearity.small_signal(tmp_path, params, (28, 19), 1.8)
    point = linearity.level_point(tmp_path, "tt", params, (28, 19), 1.8, f0, 0.8, 200)
    assert point["output_mvpp"] == pytest.approx(200, rel=linearity.LEVEL_TOLERANCE)

    # the BP amplitude from the tone and the small-signal gain, then the buffer's cubic
    bp = point["tone_mv_peak"] * 1e-3 * point["small_signal_gain"] / params["a_buf"]
    gain = 1 - 0.375 * bp**2
    assert point["hd3_dbc"] == pytest.approx(20 * math.log10(0.125 * bp**2 / gain), abs=0.2)
    assert point["compression_db"] == pytest.approx(-20 * math.log10(gain), abs=0.005)


# yield tallies

def outcome(accepted, measurements, f0_hz=None, q=None):
    return {"accepted": accepted, "measurements": measurements, "f0_hz": f0_hz, "q": q}


LIMITS = ((1.96e6, 2.04e6), (7.2, 8.8))

PARTS = [
    outcome(True, 3, 2.00e6, 8.0),
    outcome(True, 2, 2.05e6, 8.0),
    outcome(True, 4, 1.99e6, 7.1),
    outcome(True, 3, 1.96e6, 8.8),
    outcome(False, 5),
    outcome(False, 0),
]


def test_tallies_of_known_parts():
    print("six parts: two inside (one on both limits), two escapes, two refused")
    tallies = recordlib.tally(PARTS, *LIMITS, 12)
    assert (tallies["parts"], tallies["accepted"], tallies["refused"]) == (6, 4, 2)
    assert (tallies["inside"], tallies["escapes"]) == (2, 2)
    assert tallies["fraction_inside"] == pytest.approx(2 / 6)
    assert tallies["fraction_refused"] == pytest.approx(2 / 6)
    assert tallies["histogram"]["accepted"] == [0, 0, 1, 2, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert tallies["histogram"]["refused"] == [1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert tallies["over_bound"] == 0
    assert recordlib.tally(PARTS[::-1], *LIMITS, 12) == tallies


def test_tallies_count_a_part_over_the_bound():
    tallies = recordlib.tally(PARTS + [outcome(False, 13)], *LIMITS, 12)
    assert tallies["over_bound"] == 1 and tallies["refused"] == 3
    assert sum(tallies["histogram"]["refused"]) == 2


@pytest.mark.parametrize("parts, limits, bound", [
    ([], LIMITS, 12),
    (PARTS + [{"accepted": True}], LIMITS, 12),
    (PARTS + [outcome(True, 3)], LIMITS, 12),
    (PARTS + [outcome(True, 3, NAN, 8.0)], LIMITS, 12),
    (PARTS + [outcome(True, 2.5, 2e6, 8.0)], LIMITS, 12),
    (PARTS + [outcome(True, -1, 2e6, 8.0)], LIMITS, 12),
    (PARTS + [outcome("yes", 2, 2e6, 8.0)], LIMITS, 12),
    (PARTS, ((2.04e6, 1.96e6), (7.2, 8.8)), 12),
    (PARTS, LIMITS, 0),
    (PARTS, LIMITS, 12.0),
])
def test_tallies_refuse_garbled_outcomes(parts, limits, bound):
    with pytest.raises(RecordError):
        recordlib.tally(parts, *limits, bound)


def test_trim_of_one_part_is_seeded():
    print("the same part twice gives the same draws and codes, another part other draws")
    corners, _ = recordlib.corner_parameters("defaults")
    settings = trim.TrimSettings()
    first = trim_yield.run_part(5, corners, 0.012, 0.029, -0.9, settings, (28, 19))
    again = trim_yield.run_part(5, corners, 0.012, 0.029, -0.9, settings, (28, 19))
    other = trim_yield.run_part(6, corners, 0.012, 0.029, -0.9, settings, (28, 19))
    assert first == again
    assert other["process"] != first["process"]
    assert first["accepted"] and 1.96e6 <= first["f0_hz"] <= 2.04e6


# record files

def test_record_says_that_it_is_generated(tmp_path):
    path = tmp_path / "record.json"
    recordlib.write_json(path, {"record": "x", "values": [1, 2]}, "make x (benches/records/x.py)")
    lines = path.read_text().splitlines()
    assert lines[0].startswith('{"generated": "generated by make x')
    assert json.loads(path.read_text())["values"] == [1, 2]
    with pytest.raises(RecordError):
        recordlib.write_json(path, [1, 2], "make x")


def test_records_stay_out_of_ci():
    print("make -n test names none of the records")
    done = subprocess.run(["make", "-n", "test"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pytest" in done.stdout
    assert "benches/records" not in done.stdout
    for target in ("linearity", "spectrum", "yield"):
        dry = subprocess.run(["make", "-n", target, "MODEL_RUNS=defaults"], cwd=ROOT, capture_output=True, text=True)
        assert dry.returncode == 0, dry.stderr
        assert "benches/records" in dry.stdout
