"""Tests of the behavioural model, compiled and in Python"""

import math

import numpy as np
import pytest

from yarnel import measure, model, sim

# Every value differs from its default, and the f0 and Q laws have unequal exponents either
# side of the reference codes, so a parameter that goes astray or a swapped law shows.
PARAMS = {
    "c_bp": 4.21e-12,
    "c_lp": 4.93e-12,
    "gm_ref": 6.9e-6,
    "f0_ref": 30.0,
    "n0": 87.0,
    "alpha_below": 1.08,
    "alpha_above": 1.27,
    "gq_ref": 8.1e-6,
    "q_ref": 17.0,
    "nq0": 29.0,
    "beta_below": 1.85,
    "beta_above": 2.2,
    "kappa": 0.93,
    "a_vo": 140.0,
    "tau": 0.55e-9,
    "k3": -1.6,
    "k3_q": -2.4,
    "a_buf": 0.81,
    "k3_buf": -0.37,
    "vocm": 0.52,
    "r_out": 4.2e3,
    "voff": 3.7e-3,
    "r_in": 33e3,
    "vcmi": 0.91,
    "idd": 183e-6,
}

VDD = 1.8

# G1 and G2 units, typed here so that the known answers do not lean on the model code
UNITS = 8

F0_CODES = (0, 28, 63)
Q_CODES = (0, 19, 31)


def run(folder, name, body):
    """One deck through sim.run, with the model loaded and no transistor cells."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* model only, no kit\n")
    netlist.write_text("* no cells\n")
    deck = "\n".join([model.osdi_control(), model.card(PARAMS), body])
    return sim.run(folder, name, f"yarnel model {name}", deck, header, netlist)


def ideal_parameters(**changes):
    """PARAMS without excess phase and with a DC gain too large to count."""
    params = dict(PARAMS, tau=0.0, a_vo=1e12, c_lp=PARAMS["c_bp"])
    params.update(changes)
    return params


def f0_of(params, f0_code, q_code):
    gm, _ = model.transconductances(params, f0_code, q_code)
    return UNITS * gm / (2 * math.pi * params["c_bp"])


# compiled model against the twin

def test_ac_matches_twin(tmp_path):
    print("compiled model in AC at f0 codes 0, 28, 63 and Q codes 0, 19, 31, against the twin")
    lines = [f"Vdd vdd 0 {VDD}",
             "Vin inp inn dc 0 ac 1",
             f"Vcm inn 0 {PARAMS['vcmi']}"]
    outputs = []
    for f0_code in F0_CODES:
        for q_code in Q_CODES:
            tag = f"{f0_code}_{q_code}"
            nodes = ["inp", "inn", f"op{tag}", f"on{tag}"] + model.code_nodes(f0_code, q_code, "vdd", "0")
            lines.append(model.instance(f"dut{tag}", nodes + ["vdd", "0"]))
            outputs.append((f0_code, q_code, f"v(op{tag},on{tag})"))

    # pins well inside the rails still read as whole bits
    lines += [f"Vhigh high 0 {0.65 * VDD}", f"Vlow low 0 {0.35 * VDD}"]
    nodes = ["inp", "inn", "opmid", "onmid"] + model.code_nodes(37, 22, "high", "low")
    lines.append(model.instance("dutmid", nodes + ["vdd", "0"]))
    outputs.append((37, 22, "v(opmid,onmid)"))

    lines += [".control", "ac dec 20 1e5 1e8",
              f"wrdata ac.txt {' '.join(vector for _, _, vector in outputs)}", ".endc"]
    run(tmp_path, "ac", "\n".join(lines))

    data = np.loadtxt(tmp_path / "ac.txt", ndmin=2)
    assert data.shape == (61, 3 * len(outputs))
    frequency = data[:, 0]
    worst = 0.0
    for index, (f0_code, q_code, _) in enumerate(outputs):
        simulated = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
        twin = model.transfer(PARAMS, f0_code, q_code, frequency)
        error = float(np.max(np.abs(simulated / twin - 1)))
        print(f"  f0 code {f0_code:2d}, Q code {q_code:2d}: peak {np.max(np.abs(twin)):.3f}, "
              f"largest relative error {error:.2e}")
        worst = max(worst, error)
    assert worst < 1e-4


def test_operating_point_after_ac_stays_at_zero(tmp_path):
    print("an operating point that starts from an AC solution, as in a deck with several analyses")
    nodes = ["inp", "inn", "outp", "outn"] + model.code_nodes(63, 31, "vdd", "0") + ["vdd", "0"]
    body = "\n".join([f"Vdd vdd 0 {VDD}", "Vin inp inn dc 0 ac 1", f"Vcm inn 0 {PARAMS['vcmi']}",
                      model.instance("dut", nodes),
                      ".control", "ac lin 3 1e6 3e6", "op",
                      "let out_diff = v(outp) - v(outn)", "print out_diff", ".endc"])
    log = run(tmp_path, "op_after_ac", body)
    value = sim.figures(log, ["out_diff"])["out_diff"]
    print(f"  out_diff = {value * 1e3:.4f} mV, voff = {PARAMS['voff'] * 1e3:.4f} mV")
    assert value == pytest.approx(PARAMS["voff"], abs=1e-9)


def test_hd3_of_output_cubic(tmp_path):
    print("transient tone at f0 with only the buffer cubic, third harmonic against the closed form")
    params = dict(PARAMS, k3=0.0, k3_q=0.0)
    f0_code, q_code = 30, 17
    frequency = f0_of(params, f0_code, q_code)
    bp_amplitude = 0.4
    gain = abs(model.transfer(params, f0_code, q_code, [frequency])[0]) / params["a_buf"]
    drive = bp_amplitude / gain
    period = 1 / frequency
    cycles = 8
    stop = 30 * period

    nodes = ["inp", "inn", "outp", "outn"] + model.code_nodes(f0_code, q_code, "vdd", "0") + ["vdd", "0"]
    body = "\n".join([f"Vdd vdd 0 {VDD}", f"Vin inp inn dc 0 sin(0 {drive:.9g} {frequency:.9g})",
                      f"Vcm inn 0 {params['vcmi']}",
                      model.card(params, "yarnel_linear"), model.instance("dut", nodes, "yarnel_linear"),
                      ".options reltol=1e-6",
                      ".control", f"tran {period / 200:.6g} {stop:.6g} 0 {period / 200:.6g}",
                      "let out = v(outp) - v(outn)", "wrdata tone.txt out", ".endc"])
    run(tmp_path, "hd3", body)
    data = sim.table(tmp_path / "tone.txt", 1)

    simulated = measure.hd3_dbc(data[:, 0], data[:, 1], frequency, cycles)
    k = params["k3_buf"]
    square = bp_amplitude**2
    expected = 20 * math.log10(abs(k * square / 4) / abs(1 + 3 * k * square / 4))
    print(f"  BP amplitude {bp_amplitude} V at {frequency / 1e6:.4f} MHz: "
          f"HD3 {simulated:.2f} dBc, expected {expected:.2f} dBc")
    assert simulated == pytest.approx(expected, abs=0.3)


def test_dc_output_and_bias(tmp_path):
    print("operating point with the input pins left on their bias resistors")
    nodes = ["inp", "inn", "outp", "outn"] + model.code_nodes(45, 6, "vdd", "0") + ["vdd", "0"]
    body = "\n".join([f"Vdd vdd 0 {VDD}", model.instance("dut", nodes),
                      ".control", "op",
                      "let out_diff = v(outp) - v(outn)",
                      "let out_cm = (v(outp) + v(outn)) / 2",
                      "let in_p = v(inp)", "let in_n = v(inn)",
                      "let supply = -i(Vdd)",
                      "print out_diff out_cm in_p in_n supply", ".endc"])
    log = run(tmp_path, "dc", body)
    values = sim.figures(log, ["out_diff", "out_cm", "in_p", "in_n", "supply"])
    print("  " + ", ".join(f"{name} = {value:.6g}" for name, value in values.items()))
    assert values["out_diff"] == pytest.approx(PARAMS["voff"], abs=1e-9)
    assert values["out_cm"] == pytest.approx(PARAMS["vocm"], abs=1e-9)
    assert values["in_p"] == pytest.approx(PARAMS["vcmi"], abs=1e-9)
    assert values["in_n"] == pytest.approx(PARAMS["vcmi"], abs=1e-9)
    assert values["supply"] == pytest.approx(PARAMS["idd"], rel=1e-6)


# known answers of the twin

@pytest.mark.parametrize("f0_code, q_code", [(30, 17), (0, 0), (63, 31), (11, 26)])
def test_ideal_biquad(f0_code, q_code):
    params = ideal_parameters()
    gm, gq = model.transconductances(params, f0_code, q_code)
    g = UNITS * gm
    f0 = g / (2 * math.pi * params["c_bp"])
    q = g / gq
    peak = params["a_buf"] * gm / gq
    print(f"ideal biquad at codes {f0_code}, {q_code}: f0 {f0 / 1e6:.4f} MHz, Q {q:.3f}, peak {peak:.3f}")

    # peak gain and zero phase at f0
    at_f0 = model.transfer(params, f0_code, q_code, [f0])[0]
    assert abs(at_f0) == pytest.approx(peak, rel=1e-6)
    assert abs(np.angle(at_f0)) < 1e-6

    # half-power edges a bandwidth f0/Q apart
    half = 1 / (2 * q)
    edges = f0 * (math.sqrt(1 + half**2) + np.array([-half, half]))
    assert np.abs(model.transfer(params, f0_code, q_code, edges)) == pytest.approx(
        peak / math.sqrt(2) * np.ones(2), rel=1e-6)

    # no other peak on a fine grid
    grid = f0 * np.linspace(0.5, 2.0, 3001)
    response = np.abs(model.transfer(params, f0_code, q_code, grid))
    assert grid[np.argmax(response)] == pytest.approx(f0, rel=1e-3)


def test_reference_codes_give_reference_transconductances():
    print("gm and gq at f0_ref and q_ref are gm_ref and gq_ref")
    gm, gq = model.transconductances(PARAMS, 30, 17)
    assert gm == pytest.approx(PARAMS["gm_ref"], rel=1e-12)
    assert gq == pytest.approx(PARAMS["gq_ref"], rel=1e-12)


def law_ratio(params, code, reference, offset, exponent):
    return ((params[offset] + code) / (params[offset] + params[reference])) ** params[exponent]


def test_f0_law_each_side():
    params = ideal_parameters()
    f0_ref = f0_of(params, 30, 17)
    above = f0_of(params, 63, 17) / f0_ref
    below = f0_of(params, 0, 17) / f0_ref
    print(f"f0 ratio {above:.5f} at code 63 and {below:.5f} at code 0 against f0_ref")
    assert above == pytest.approx(law_ratio(params, 63, "f0_ref", "n0", "alpha_above"), rel=1e-9)
    assert below == pytest.approx(law_ratio(params, 0, "f0_ref", "n0", "alpha_below"), rel=1e-9)

    # the exponents swapped move both ratios by far more than the tolerance
    assert abs(above / law_ratio(params, 63, "f0_ref", "n0", "alpha_below") - 1) > 0.02
    assert abs(below / law_ratio(params, 0, "f0_ref", "n0", "alpha_above") - 1) > 0.02


def test_swapped_f0_exponents_are_caught():
    print("the twin with alpha_below and alpha_above swapped")
    params = ideal_parameters()
    swapped = dict(params, alpha_below=params["alpha_above"], alpha_above=params["alpha_below"])
    for code in (0, 63):
        right = f0_of(params, code, 17) / f0_of(params, 30, 17)
        wrong = f0_of(swapped, code, 17) / f0_of(swapped, 30, 17)
        print(f"  code {code}: {right:.5f} against {wrong:.5f} swapped")
        assert abs(wrong / right - 1) > 0.02


def test_q_law_each_side():
    params = ideal_parameters()

    def q_of(f0_code, q_code):
        gm, gq = model.transconductances(params, f0_code, q_code)
        return UNITS * gm / gq

    reference = q_of(30, 17)
    for q_code, exponent in ((31, "beta_above"), (0, "beta_below")):
        ratio = q_of(30, q_code) / reference
        print(f"Q ratio {ratio:.5f} at Q code {q_code}")
        assert ratio == pytest.approx(1 / law_ratio(params, q_code, "q_ref", "nq0", exponent), rel=1e-9)

    # gq follows the f0 code with kappa, so Q moves as alpha - kappa
    ratio = q_of(63, 17) / reference
    expected = ((params["n0"] + 63) / (params["n0"] + 30)) ** (params["alpha_above"] - params["kappa"])
    print(f"Q ratio {ratio:.5f} at f0 code 63")
    assert ratio == pytest.approx(expected, rel=1e-9)


def test_finite_gain_and_excess_phase():
    print("finite A_vo and the unit lag against the ideal twin")
    ideal = ideal_parameters()
    lossy = ideal_parameters(a_vo=60.0)
    f0 = f0_of(ideal, 30, 17)
    assert abs(model.transfer(lossy, 30, 17, [f0])[0]) < abs(model.transfer(ideal, 30, 17, [f0])[0])

    # excess phase raises Q
    lagging = ideal_parameters(tau=2e-9)
    grid = f0 * np.linspace(0.8, 1.2, 4001)
    f_ideal, q_ideal = measure.f0_q_from_ac(grid, np.abs(model.transfer(ideal, 30, 17, grid)))
    f_lag, q_lag = measure.f0_q_from_ac(grid, np.abs(model.transfer(lagging, 30, 17, grid)))
    print(f"  Q {q_ideal:.3f} ideal, {q_lag:.3f} with a 2 ns lag")
    assert q_lag > q_ideal

    # a lead, as the degenerated unit shows, lowers it
    leading = ideal_parameters(tau=-2e-9)
    f_lead, q_lead = measure.f0_q_from_ac(grid, np.abs(model.transfer(leading, 30, 17, grid)))
    print(f"  Q {q_lead:.3f} with a 2 ns lead")
    assert q_lead < q_ideal


# card, instance and log

def test_card_round_trip():
    print("card and log lines carry every parameter exactly")
    text = model.card(PARAMS)
    assert text.splitlines()[0] == ".model yarnel_model yarnel_va"
    log = "\n".join(f"param_{line[2:].replace('=', ' = ')}" for line in text.splitlines()[1:])
    assert model.parameters_from_log(log) == PARAMS


def test_log_in_ngspice_format():
    print("parameters among other lines of an ngspice log")
    lines = ["Circuit: fit", "Note: something"]
    lines += [f"PARAM_{name.upper()} = {value:e}" for name, value in PARAMS.items()]
    lines.append("gm = 7.1e-6")
    found = model.parameters_from_log("\n".join(lines))
    for name, value in PARAMS.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("change, label, message", [
    (lambda p: p.pop("tau"), "tau missing", "missing"),
    (lambda p: p.update(tau_typo=1e-9), "an unknown name", "unknown"),
    (lambda p: p.update(a_vo=float("nan")), "a_vo NaN", "finite"),
    (lambda p: p.update(gm_ref=float("inf")), "gm_ref infinite", "finite"),
    (lambda p: p.update(c_bp="4.57p"), "c_bp as text", "finite"),
    (lambda p: p.update(k3=None), "k3 None", "finite"),
    (lambda p: p.update(a_buf=True), "a_buf boolean", "finite"),
])
def test_card_refuses(change, label, message):
    params = dict(PARAMS)
    change(params)
    print(f"card with {label}")
    with pytest.raises(model.ModelError, match=message):
        model.card(params)


def log_lines(params):
    return [f"param_{name} = {value!r}" for name, value in params.items()]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines.pop(3), "missing"),
    (lambda lines: lines.append("param_gm_extra = 1e-6"), "unknown"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref = nan"), "nan"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref = inf"), "inf"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref = 7.18u"), "not a number"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref 7.18e-6"), "garbled"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref = 7.18e-6 S"), "garbled"),
    (lambda lines: lines.__setitem__(2, "param_gm_ref ="), "garbled"),
    (lambda lines: lines.append("param_tau = 1e-9"), "twice"),
])
def test_log_refuses(edit, message):
    lines = log_lines(PARAMS)
    edit(lines)
    print(f"log with a parameter that is {message}")
    with pytest.raises(model.ModelError, match=message):
        model.parameters_from_log("\n".join(lines))


def test_log_refuses_empty():
    print("a log with no parameters")
    with pytest.raises(model.ModelError, match="missing"):
        model.parameters_from_log("")


def test_instance_and_codes():
    print("instance line, pin order and code pins")
    nodes = ["a", "b", "c", "d"] + model.code_nodes(37, 22, "hi", "lo") + ["vdd", "vss"]
    assert model.code_nodes(37, 22, "hi", "lo") == ["hi", "lo", "lo", "hi", "lo", "hi",
                                                    "hi", "lo", "hi", "hi", "lo"]
    assert model.instance("dut", nodes) == "Ndut " + " ".join(nodes) + " yarnel_model"
    assert model.instance("N1", nodes, "other").startswith("N1 a b c d")
    with pytest.raises(model.ModelError):
        model.instance("dut", nodes[:-1])
    for f0_code, q_code in ((64, 0), (-1, 0), (0, 32), (1.0, 0), (0, True)):
        with pytest.raises(model.ModelError):
            model.code_nodes(f0_code, q_code)
    assert len(model.PORTS) == 17 and model.PORTS[-2:] == ("vdd", "vss")
    assert set(model.DEFAULTS) == set(PARAMS)
    assert all(PARAMS[name] != model.DEFAULTS[name] for name in PARAMS)


def test_defaults_are_tt():
    print("the defaults put f0 near 2 MHz and Q near 8 at the reset codes")
    params = dict(model.DEFAULTS)
    grid = np.linspace(1.5e6, 2.6e6, 2201)
    f0, q = measure.f0_q_from_ac(grid, np.abs(model.transfer(params, 28, 19, grid)))
    print(f"  f0 {f0 / 1e6:.4f} MHz, Q {q:.2f}")
    assert f0 == pytest.approx(2.0e6, rel=0.05)
    assert q == pytest.approx(8.0, rel=0.25)
