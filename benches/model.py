"""Verilog-A model of the trimmed biquad against the extracted transistors."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, measure, model, modelfit, sim, trim  # noqa: E402

SWEEP_SPAN = 0.2
FIT_SPAN = 0.15
SETTLE = 10e-6
RAMP = 100e-6

# Each sweep of the macro spans this ratio around the model's f0, wide enough for the
# half-power edges at the lowest Q and for a model that misses by several percent.
BAND = 1.35

# frequency of the block figures, where the filter runs
BLOCK_HZ = 2.0e6

HD3_PP = 0.200
SETTLE_CYCLES = 40
CYCLES = 16

BLOCKS = """* The unit, the damping unit and the buffer on the corner's own bias. Their inputs and
* outputs sit at the filter's own common mode (VCM shifted as the core settles) plus or minus
* half of X, so one source drives every block differentially in DC and AC. Each block has its
* own supply to give the supply current.
xbias uf5 uf4 uf3 uf2 uf1 uf0 vcm vg5 vg5 iq vbb vbias 0 yarnel_bias
xinbias inbp inbn vcmi vcm vg5 vbias 0 yarnel_inbias
xqdac uq4 uq3 uq2 uq1 uq0 iq vcm vg5q vg5q vbias 0 yarnel_qdac
xpins uf5 uf4 uf3 uf2 uf1 uf0 uq4 uq3 uq2 uq1 uq0 duf5 duf4 duf3 duf2 duf1 duf0 duq4 duq3 duq2 duq1 duq0 yarnel_pin_drivers
Vbias vbias 0 {vdd}
Vunit vunit 0 {vdd}
Vdamp vdamp 0 {vdd}
Vbuf vbuf 0 {vdd}
Ehold vcmcopy 0 vcm 0 1
Vshift hold vcmcopy SHIFT
Vx x 0 dc 0 ac 0 RAMP
Ep pos hold x 0 0.5
En neg hold x 0 -0.5

* integrator unit, outputs held
Vgip pos gip 0
Vgin neg gin 0
xg gip gin gop gon gop gon vcm vg5 vunit 0 yarnel_ota
Vgop hold gop dc 0 ac 0
Vgon hold gon dc 0 ac 0

* damping unit, output crossed onto its input as in the core
Vqbp pos qbp 0
Vqbn neg qbn 0
xq qbp qbn qbn qbp qbn qbp vcm vg5q vdamp 0 yarnel_ota

* output buffer, unloaded, with a test current into OUTP
xbuf pos neg bop bon vbb vbuf 0 yarnel_buf
Ibop 0 bop dc 0 ac 0

* input resistor at 100 mV
Vrin rin 0 0.1
xrin rin 0 0 sky130_fd_pr__res_high_po_0p35 l=35 mult=1
"""

NODES = """* The extracted core with each node's sides held together and its common mode left to the
* units' own CMFB, as in the filter at rest, biased from the corner's own bias block and Q
* DAC at the reset codes.
xbias uf5 uf4 uf3 uf2 uf1 uf0 vcm vg5 vg5 iq vbb vdd 0 yarnel_bias
xqdac uq4 uq3 uq2 uq1 uq0 iq vcm vg5q vg5q vdd 0 yarnel_qdac
xpins uf5 uf4 uf3 uf2 uf1 uf0 uq4 uq3 uq2 uq1 uq0 duf5 duf4 duf3 duf2 duf1 duf0 duq4 duq3 duq2 duq1 duq0 yarnel_pin_drivers
Vsup vdd 0 {vdd}
Ehold hold 0 vcm 0 1
Vbpp bpp cmbp dc 0 ac 0
Vbpn bpn cmbp dc 0 ac 0
Vlpp lpp cmlp dc 0 ac 0
Vlpn lpn cmlp dc 0 ac 0
xcore hold hold bpp bpn lpp lpn bpp bpn lpp lpn vcm vg5 vg5q vdd 0 yarnel_core
"""


def block_figures(folder, header, netlist, f0_reset, q_reset, shift):
    """Every figure of the blocks that the model's parameters come from, at this corner, with
    the blocks at VCM + shift."""
    vdd = sim.corner()[1]
    control = []

    # Step the codes of the unit's and the damping unit's laws
    points = {"reset": (f0_reset, q_reset), "f0": (0, q_reset), "f63": (63, q_reset),
              "q0": (f0_reset, 0), "q31": (f0_reset, 31)}
    control += ["alter vx ac 1"]
    for name, (f0_code, q_code) in points.items():
        control += benchlib.set_codes("du", f0_code, q_code, vdd)
        control += [f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}",
                    f"let gm_{name} = abs(i(vgop) - i(vgon))",
                    f"let d_{name} = real(i(vqbp) - i(vqbn))",
                    f"let phase_{name} = cph(i(vgon) - i(vgop))",
                    f'echo "gm_{name} = $&gm_{name}"', f'echo "d_{name} = $&d_{name}"',
                    f'echo "phase_{name} = $&phase_{name}"', "destroy all"]
    control += benchlib.set_codes("du", f0_reset, q_reset, vdd)

    # DC figures at the reset codes
    control += ["op",
                "let i_bias = -i(vbias)", "let i_unit = -i(vunit)", "let i_damp = -i(vdamp)",
                "let i_buf = -i(vbuf)", "let r_in = -0.1 / i(vrin)",
                "let vocm = (v(bop) + v(bon)) / 2", "let vcmi = v(vcmi)", "let vcm = v(vcm)",
                "let offset_unit = i(vgon) - i(vgop)", "let offset_buf = v(bop) - v(bon)"]
    control += [f'echo "{name} = $&{name}"' for name in
                ("i_bias", "i_unit", "i_damp", "i_buf", "r_in", "vocm", "vcmi", "vcm",
                 "offset_unit", "offset_buf")]
    control += ["destroy all"]

    # Unit's transconductance and output conductance at 10 kHz, buffer gain and output resistance
    control += ["ac lin 1 10k 10k",
                "let gm_low = real(i(vgon) - i(vgop))", "let a_buf_low = real(v(bop) - v(bon))",
                'echo "gm_low = $&gm_low"', 'echo "a_buf_low = $&a_buf_low"', "destroy all",
                "alter vx ac 0", "alter vgop ac -0.5", "alter vgon ac 0.5", "alter ibop ac 1",
                "ac lin 1 10k 10k",
                "let go = real(i(vgop) - i(vgon))", "let r_out = real(v(bop))",
                'echo "go = $&go"', 'echo "r_out = $&r_out"', "destroy all",
                "alter vgop ac 0", "alter vgon ac 0", "alter ibop ac 0"]

    # Sweep every block together with a slow ramp. A DC sweep needs gmin stepping at every
    # point here, while a transient carries the bias block from point to point.
    control += [f"tran {RAMP / 400:.4g} {SETTLE + RAMP:.4g} {SETTLE:.4g}",
                "let unit = i(vgon) - i(vgop)", "let damp = i(vqbp) - i(vqbn)",
                "let buf = v(bop) - v(bon)", "wrdata sweeps.txt v(x) unit damp buf", "destroy all"]

    ramp = f"pwl(0 {-SWEEP_SPAN:g} {SETTLE:g} {-SWEEP_SPAN:g} {SETTLE + RAMP:g} {SWEEP_SPAN:g})"
    body = (BLOCKS.replace("RAMP", ramp).replace("SHIFT", f"{shift:.6g}") + ".include " + str(sim.ROOT / "build" / "xschem" / "yarnel_ota.spice") + "\n"
            + benchlib.pin_sources("du") + "\n.control\n" + "\n".join(control) + "\n.endc")
    print("block figures: unit, damping unit, buffer, input resistor", flush=True)
    log = sim.run(folder, "blocks", "yarnel model blocks", body, header, netlist)
    names = [f"{kind}_{name}" for name in points for kind in ("gm", "d", "phase")]
    names += ["i_bias", "i_unit", "i_damp", "i_buf", "r_in", "vocm", "vcmi", "vcm",
              "offset_unit", "offset_buf", "gm_low", "a_buf_low", "go", "r_out"]
    values = sim.figures(log, names)

    data = sim.table(pathlib.Path(folder) / "sweeps.txt", 4)
    x = data[:, 1]
    order = x.argsort()
    gm_large, k3 = modelfit.odd_cubic(x[order], data[order, 3], FIT_SPAN)
    d_large, k3_q = modelfit.odd_cubic(x[order], data[order, 5], FIT_SPAN)
    a_buf, k3_buf = modelfit.odd_cubic(x[order], data[order, 7], FIT_SPAN)
    print(f"sweep slopes: unit {gm_large * 1e6:.4f} uS, damping {d_large * 1e6:.4f} uS, "
          f"buffer {a_buf:.4f}", flush=True)

    # The unit, seen from its pins, must be non-inverting and its sweep agree with its AC slope
    if values["gm_low"] <= 0 or abs(gm_large / values["gm_low"] - 1) > 0.02:
        raise sim.SimulationError(f"the unit's DC slope {gm_large:g} S disagrees with its AC "
                                  f"transconductance {values['gm_low']:g} S")
    if abs(a_buf / values["a_buf_low"] - 1) > 0.02:
        raise sim.SimulationError(f"the buffer's DC slope {a_buf:g} disagrees with its AC gain "
                                  f"{values['a_buf_low']:g}")

    # The offset at BP is what the first integrator's output current at zero input
    # needs across its input; the buffer adds its own.
    voff = a_buf * values["offset_unit"] / values["gm_low"] + values["offset_buf"]
    idd = (values["i_bias"] + modelfit.VG5_UNITS * values["i_unit"] + values["i_damp"]
           + values["i_buf"])
    figures = {"gm_0": values["gm_f0"], "gm_reset": values["gm_reset"], "gm_63": values["gm_f63"],
               "d_q0": values["d_q0"], "d_reset": values["d_reset"], "d_q31": values["d_q31"],
               "d_f0": values["d_f0"], "d_f63": values["d_f63"],
               "phase_rad": values["phase_reset"], "go": values["go"], "k3": k3, "k3_q": k3_q,
               "a_buf": a_buf, "k3_buf": k3_buf, "vocm": values["vocm"], "r_out": values["r_out"],
               "voff": voff, "r_in": values["r_in"], "vcmi": values["vcmi"], "idd": idd}
    return figures, values


def node_capacitance(folder, header, netlist, f0_reset, q_reset):
    """Capacitance of each side of BP and LP of the extracted core, driven differentially at 2 MHz,
    and the common mode at which BP and LP settle, less VCM."""
    vdd = sim.corner()[1]
    control = benchlib.set_codes("du", f0_reset, q_reset, vdd)
    control += ["op", "let cm_bp = v(cmbp) - v(vcm)", "let cm_lp = v(cmlp) - v(vcm)",
                'echo "cm_bp = $&cm_bp"', 'echo "cm_lp = $&cm_lp"', "destroy all"]
    for node in ("bp", "lp"):
        control += [f"alter v{node}p ac 1", f"alter v{node}n ac -1", f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}",
                    "let w = 2 * pi * real(frequency)",
                    f"let c_{node}p = -imag(i(v{node}p)) / w", f"let c_{node}n = imag(i(v{node}n)) / w",
                    f'echo "c_{node}p = $&c_{node}p"', f'echo "c_{node}n = $&c_{node}n"',
                    "destroy all", f"alter v{node}p ac 0", f"alter v{node}n ac 0"]
    body = NODES + benchlib.pin_sources("du") + "\n.control\n" + "\n".join(control) + "\n.endc"
    print("node capacitance of the extracted core", flush=True)
    log = sim.run(folder, "nodes", "yarnel model node capacitance", body, header, netlist)
    values = sim.figures(log, ["c_bpp", "c_bpn", "c_lpp", "c_lpn", "cm_bp", "cm_lp"])
    for name in ("c_bpp", "c_bpn", "c_lpp", "c_lpn"):
        if not 3e-12 < values[name] < 8e-12:
            raise sim.SimulationError(f"{name} reads {values[name] * 1e12:.3f} pF, not a node of about 4.5 pF")
    sim.check_common_mode({name: values[name] for name in ("cm_bp", "cm_lp")})
    return ((values["c_bpp"] + values["c_bpn"]) / 2, (values["c_lpp"] + values["c_lpn"]) / 2,
            (values["cm_bp"] + values["cm_lp"]) / 2)


def model_runs(folder, header, netlist, params, points, f0_reset, q_reset):
    """AC of the model at every pair of codes, its operating point at the reset codes, and the
    tone for HD3 at its f0 there."""
    vdd = sim.corner()[1]
    deck_head = (model.osdi_control() + "\n" + model.card(params) + "\n"
                 + "Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
                 + model.instance("dut", ["inp", "inn", "outp", "outn", "f0_5", "f0_4", "f0_3", "f0_2",
                                          "f0_1", "f0_0", "q_4", "q_3", "q_2", "q_1", "q_0", "vdd", "0"]) + "\n"
                 + "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 "
                 "dmf5 dmf4 dmf3 dmf2 dmf1 dmf0 dmq4 dmq3 dmq2 dmq1 dmq0 yarnel_pin_drivers\n"
                 + benchlib.pin_sources("dm") + "\nxload outp outn yarnel_load\n")
    control = []
    for index, (f0_code, q_code) in enumerate(points):
        control += benchlib.set_codes("dm", f0_code, q_code, vdd)
        control += ["ac dec 4000 0.5meg 8meg", "let gain = mag(v(outp) - v(outn))",
                    f"wrdata model_{index}.txt gain", "destroy all"]
    control += benchlib.set_codes("dm", f0_reset, q_reset, vdd)
    control += ["op", "let offset = v(outp) - v(outn)", "let vocm = (v(outp) + v(outn)) / 2",
                "let idd = -i(vsup)",
                'echo "offset = $&offset"', 'echo "vocm = $&vocm"', 'echo "idd = $&idd"']
    body = deck_head + benchlib.TESTER + ".control\n" + "\n".join(control) + "\n.endc"
    log = sim.run(folder, "model_ac", "yarnel model AC", body, header, netlist)
    dc = sim.figures(log, ["offset", "vocm", "idd"])
    result = []
    for index in range(len(points)):
        data = sim.table(pathlib.Path(folder) / f"model_{index}.txt", 1)
        result.append(measure.f0_q_from_ac(data[:, 0], data[:, 1]))
    return result, dc, deck_head


def model_hd3(folder, header, netlist, deck_head, f0, gain):
    """HD3 of the model at f0 with a 200 mV peak-to-peak differential output."""
    period = 1.0 / f0
    stop = (SETTLE_CYCLES + CYCLES) * period
    amplitude = HD3_PP / 2 / gain
    vdd = sim.corner()[1]
    f0_reset, q_reset = sim.reset_codes()
    control = benchlib.set_codes("dm", f0_reset, q_reset, vdd)
    control += [f"tran {period / 200:.4g} {stop:.6g} 0 {period / 200:.4g}",
                "let vout = v(outp) - v(outn)", "wrdata model_tone.txt vout"]
    body = (deck_head + "xtester inp inn tone yarnel_tester\n"
            + f"Vtone tone 0 sin(0 {amplitude:.6g} {f0:.6g})\n"
            + ".options reltol=1e-5 vntol=1e-8\n.control\n" + "\n".join(control) + "\n.endc")
    sim.run(folder, "model_tone", "yarnel model tone at f0", body, header, netlist)
    data = sim.table(pathlib.Path(folder) / "model_tone.txt", 1)
    time, vout = data[:, 0], data[:, 1]
    peak_to_peak = 2 * measure.amplitude(time, vout, SETTLE_CYCLES * period, stop)
    return peak_to_peak, measure.hd3_dbc(time, vout, f0, CYCLES)


def macro_runs(folder, header, netlist, points, bands, f0_reset, q_reset):
    """f0 and Q of the transistor macro at every pair of codes, and its operating point at
    the reset codes."""
    vdd = sim.corner()[1]
    control = benchlib.set_codes("dm", f0_reset, q_reset, vdd)
    control += ["op", "let offset = v(outp) - v(outn)", "let vocm = (v(outp) + v(outn)) / 2",
                "let idd = -i(vsup)", 'echo "offset = $&offset"', 'echo "vocm = $&vocm"',
                'echo "idd = $&idd"', "destroy all"]
    for index, ((f0_code, q_code), (start, stop)) in enumerate(zip(points, bands)):
        control += benchlib.set_codes("dm", f0_code, q_code, vdd)
        control += ["save outp outn cmbp cmlp", f"ac dec 1000 {start:.6g} {stop:.6g}",
                    "let gain = mag(v(outp) - v(outn))", f"wrdata macro_{index}.txt gain",
                    f"let cm_bp_{index} = real(v(cmbp)[0])", f"let cm_lp_{index} = real(v(cmlp)[0])",
                    f'echo "cm_bp_{index} = $&cm_bp_{index}"', f'echo "cm_lp_{index} = $&cm_lp_{index}"',
                    "destroy all"]
    body = benchlib.driven_macro() + ".control\n" + "\n".join(control) + "\n.endc"
    print(f"macro at {len(points)} pairs of codes", flush=True)
    log = sim.run(folder, "macro", "yarnel macro AC around the model's f0", body, header, netlist)
    dc = sim.figures(log, ["offset", "vocm", "idd"])
    result = []
    for index in range(len(points)):
        sim.check_common_mode(sim.figures(log, [f"cm_bp_{index}", f"cm_lp_{index}"]))
        data = sim.table(pathlib.Path(folder) / f"macro_{index}.txt", 1)
        result.append(macro_f0_q(data[:, 0], data[:, 1]))
    return result, dc


def macro_f0_q(frequency, gain):
    """f0 and Q of one sweep of the macro. When the macro's half-power points or its peak lie
    outside the model's band, Q is NaN, and f0 is the peak or, at an end, the end's frequency,
    which bounds the error from below."""
    try:
        return measure.f0_q_from_ac(frequency, gain)
    except measure.MeasurementError as error:
        f0, inside = measure.peak_frequency(frequency, gain)
        where = "" if inside else ", at the sweep's end"
        print(f"  the macro's response leaves the band ({error}): peak {f0 / 1e6:.4f} MHz{where}", flush=True)
        return f0, math.nan


def main():
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()
    n0, nq0 = trim.DESIGN["n0"], trim.DESIGN["n0q"]

    # Fit the model from the blocks of this corner. The unit's gm moves by about 0.1% per
    # millivolt of common mode, so the blocks run at the common mode where the core settles.
    c_bp, c_lp, shift = node_capacitance(folder, header, netlist, f0_reset, q_reset)
    print(f"block_common_mode_mv = {shift * 1e3:.3f}")
    figures, raw = block_figures(folder, header, netlist, f0_reset, q_reset, shift)
    figures["c_bp"], figures["c_lp"] = c_bp, c_lp
    params = modelfit.parameters(figures, f0_reset, q_reset, n0, nq0, BLOCK_HZ)
    for name, value in params.items():
        print(f"param_{name} = {value:.8g}")
    print(f"block_phase_deg = {math.degrees(raw['phase_reset']):.4f}")

    # Compare at both ends of each DAC and at the reset codes
    points = [(f0_reset, q_reset), (0, q_reset), (63, q_reset), (f0_reset, 0), (f0_reset, 31)]
    modelled, model_dc, deck_head = model_runs(folder, header, netlist, params, points, f0_reset, q_reset)
    bands = [(f0 / math.sqrt(BAND), f0 * math.sqrt(BAND)) for f0, _ in modelled]
    simulated, macro_dc = macro_runs(folder, header, netlist, points, bands, f0_reset, q_reset)

    errors = []
    for (f0_code, q_code), (f0_m, q_m), (f0_t, q_t) in zip(points, modelled, simulated):
        error = (f0_m / f0_t - 1) * 100
        errors.append(abs(error))
        tag = f"f{f0_code}_q{q_code}"
        print(f"model_f0_mhz_{tag} = {f0_m / 1e6:.5f}")
        print(f"transistor_f0_mhz_{tag} = {f0_t / 1e6:.5f}")
        print(f"model_q_{tag} = {q_m:.4f}")
        if math.isfinite(q_t):
            print(f"transistor_q_{tag} = {q_t:.4f}")
        print(f"f0_err_pct_{tag} = {error:.3f}")

    # HD3 of the model at the reset codes, the gain taken from its own AC at f0
    data = sim.table(pathlib.Path(folder) / "model_0.txt", 1)
    gain = float(data[abs(data[:, 0] - modelled[0][0]).argmin(), 1])
    peak_to_peak, hd3 = model_hd3(folder, header, netlist, deck_head, modelled[0][0], gain)
    print(f"model_vout_pp_mv = {peak_to_peak * 1e3:.2f}")
    if abs(peak_to_peak / HD3_PP - 1) > 0.03:
        raise sim.SimulationError(f"the model's tone gave {peak_to_peak * 1e3:.1f} mVpp, not 200 mVpp")
    print(f"model_hd3_dbc = {hd3:.2f}")
    print(f"model_offset_mv = {model_dc['offset'] * 1e3:.4f}")
    print(f"transistor_offset_mv = {macro_dc['offset'] * 1e3:.4f}")
    print(f"model_vocm = {model_dc['vocm']:.4f}")
    print(f"transistor_vocm = {macro_dc['vocm']:.4f}")
    print(f"model_idd_ua = {model_dc['idd'] * 1e6:.2f}")
    print(f"transistor_idd_ua = {macro_dc['idd'] * 1e6:.2f}")
    print(f"f0_err_pct = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, modelfit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
