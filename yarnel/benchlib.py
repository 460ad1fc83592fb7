"""Shared pieces of the macro benches."""

import math
import pathlib
import re

from yarnel import measure, sim

BURSTS = ((1.0e6, 12e-6, 15e-6), (2.0e6, 32e-6, 35e-6), (4.0e6, 52e-6, 55e-6))
PASS_HZ = 2.0e6

CM_PROBES = """Vcmprobe cmprobe 0 dc 0 ac 1
Bcmbp cmbp 0 v = ((v(xdut.bpp) + v(xdut.bpn)) / 2 - v(xdut.xblocks.vcm)) * v(cmprobe)
Bcmlp cmlp 0 v = ((v(xdut.lpp) + v(xdut.lpn)) / 2 - v(xdut.xblocks.vcm)) * v(cmprobe)
"""

MACRO = """Vsup vsup 0 {vdd}
Rsup vsup vdd 1
xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
""" + CM_PROBES

# The probe sources above carry the DC common-mode error of BP and LP into an AC run: each
# B-source multiplies it by a probe that is 0 V at DC and 1 V in AC, so its AC value is the
# error itself. Print both after an AC analysis and check them before any AC figure counts.
COMMON_MODE = """let cm_bp = real(v(cmbp)[0])
let cm_lp = real(v(cmlp)[0])
echo "cm_bp = $&cm_bp"
echo "cm_lp = $&cm_lp"
"""

GRID_HZ = 100e3

TESTER = """xtester inp inn tone yarnel_tester
Vtone tone 0 dc 0 ac 1
"""


def db(value):
    return 20.0 * math.log10(value)


def check_common_mode(log):
    """The BP and LP common-mode errors printed after an AC run, checked against VCM."""
    sim.check_common_mode(sim.figures(log, ["cm_bp", "cm_lp"]))


def burst_selectivity(path):
    """Gains out/in of each burst window and the selectivity at 2 MHz."""
    data = sim.table(path, 2)
    time, vout, vin = data[:, 0], data[:, 1], data[:, 3]
    gains = {}
    for frequency, start, stop in BURSTS:
        out = measure.amplitude(time, vout, start, stop)
        into = measure.amplitude(time, vin, start, stop)
        if into <= 0:
            raise sim.SimulationError(f"no input signal in the {frequency / 1e6:g} MHz burst")
        gains[frequency] = out / into
    return {"gains": gains, "selectivity_db": measure.burst_selectivity_db(gains, PASS_HZ)}


def burst_deck(f0code, qcode):
    """benches/burst.sp with its codes set, and its includes left to the caller."""
    text = (sim.ROOT / "benches" / "burst.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")
            and line.strip().lower() != ".end"]
    body = "\n".join(body)
    body, count = re.subn(r"^\.param f0code=\S+ qcode=\S+$",
                          f".param f0code={f0code} qcode={qcode}", body, flags=re.MULTILINE)
    if count != 1:
        raise sim.SimulationError("benches/burst.sp has no single code line to set")
    return lines[0], body


def codes_line(f0code, qcode):
    return f".param f0code={f0code} qcode={qcode}\n"


class Tester:
    """AC analysis of the macro as the production tester: gain from the tester
    tone to the differential output at the trim frequencies."""

    def __init__(self, folder, header, netlist, at=None):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.at = at
        self.count = 0

    def __call__(self, f0code, qcode, frequencies):
        self.count += 1
        name = f"tester_{self.count}"

        # One linear sweep on a 100 kHz grid holds every trim frequency, so the
        # operating point is solved once for each measurement.
        low, high = min(frequencies), max(frequencies)
        points = int(round((high - low) / GRID_HZ)) + 1
        body = (codes_line(f0code, qcode) + MACRO + TESTER + ".control\n"
                + f"ac lin {points} {low:.6g} {high:.6g}\n"
                + "let gain = mag(v(outp) - v(outn))\n"
                + f"wrdata {name}.txt gain\n" + COMMON_MODE + ".endc")
        log = sim.run(self.folder, name, "yarnel tester AC", body, self.header, self.netlist, self.at)
        check_common_mode(log)
        data = sim.table(self.folder / f"{name}.txt", 1)
        readings = []
        for frequency in frequencies:
            index = int(abs(data[:, 0] - frequency).argmin())
            if abs(data[index, 0] / frequency - 1) > 1e-6:
                raise sim.SimulationError(f"{frequency:g} Hz is not on the tester's grid")
            readings.append((frequency, float(data[index, 1])))
        return readings


def response(folder, name, header, netlist, f0code, qcode, at=None, start=0.8e6, stop=5e6):
    """Fine AC sweep of the macro from the tester; f0 and Q from it."""
    body = (codes_line(f0code, qcode) + MACRO + TESTER + ".control\n"
            f"ac dec 400 {start:g} {stop:g}\n"
            "let gain = mag(v(outp) - v(outn))\n"
            f"wrdata {name}.txt gain\n" + COMMON_MODE + ".endc")
    log = sim.run(folder, name, "yarnel AC response", body, header, netlist, at)
    check_common_mode(log)
    data = sim.table(pathlib.Path(folder) / f"{name}.txt", 1)
    f0, q = measure.f0_q_from_ac(data[:, 0], data[:, 1])
    return f0, q, data


TRIM_POINT = (1.8, 27)


def trim_part(folder, header, netlist):
    """Run the production trim at 27 C and 1.8 V; return the result and the
    trimmed f0 and Q from a fine sweep at that point."""
    from yarnel import trim
    settings = trim.TrimSettings()
    tester = Tester(pathlib.Path(folder) / "trim", header, netlist, at=TRIM_POINT)
    print("trim at 27 C and 1.8 V", flush=True)
    result = trim.trim(lambda f0code, qcode: tester(f0code, qcode, settings.frequencies_hz),
                       settings)
    print(f"  codes f0 {result.f0_code} Q {result.q_code} after "
          f"{result.measurement_count} measurements", flush=True)
    f0, q, _ = response(folder, "trimmed", header, netlist, result.f0_code, result.q_code,
                        at=TRIM_POINT)
    return result, f0, q


# Pins of the macro and of the unit block driven from sources that a control loop can alter,
# so that one parse serves every code.
PIN_SOURCES = ("f5", "f4", "f3", "f2", "f1", "f0", "q4", "q3", "q2", "q1", "q0")


def pin_sources(prefix):
    """Sources for the pin drivers, one a bit, named v<prefix><pin>."""
    return "\n".join(f"V{prefix}{pin} {prefix}{pin} 0 0" for pin in PIN_SOURCES)


def set_codes(prefix, f0_code, q_code, supply):
    """Control lines that set the pins of one set of drivers to the codes."""
    lines = []
    for bit in range(6):
        lines.append(f"alter v{prefix}f{bit} dc = {supply * ((f0_code >> bit) & 1):g}")
    for bit in range(5):
        lines.append(f"alter v{prefix}q{bit} dc = {supply * ((q_code >> bit) & 1):g}")
    return lines


UNIT_BLOCK = """* The unit block is the bias block and Q DAC with one integrator unit and one damping unit,
* their outputs and the damping unit's BP node held at a buffered copy of its VCM. Every
* transconductor of the filter follows the integrator unit's transconductance g, so f0
* steps with g exactly, and the damping unit's current D per volt of BP sets the change of Q
* with the Q code. Both are read at 2 MHz, where the filter runs, D in phase with the drive.
xbias uf5 uf4 uf3 uf2 uf1 uf0 vcm vg5 vg5 iq vbb vdd 0 yarnel_bias
xqdac uq4 uq3 uq2 uq1 uq0 iq vcm vg5q vg5q vdd 0 yarnel_qdac
xpins uf5 uf4 uf3 uf2 uf1 uf0 uq4 uq3 uq2 uq1 uq0 duf5 duf4 duf3 duf2 duf1 duf0 duq4 duq3 duq2 duq1 duq0 yarnel_pin_drivers
Ehold hold 0 vcm 0 1
Vgip gip hold dc 0 ac 0.5
Vgin gin hold dc 0 ac -0.5
xg gip gin gop gon gop gon vcm vg5 vdd 0 yarnel_ota
Vgop hold gop 0
Vgon hold gon 0
Vqbp qbp hold dc 0 ac 0.5
Vqbn qbn hold dc 0 ac -0.5
xq qbp qbn qbn qbp qbn qbp vcm vg5q vdd 0 yarnel_ota
"""


# With every block extracted, dynamic gmin stepping by the factor of 10 finishes most of
# these operating points, where the project's factor of 100 gives up and falls back to
# true gmin stepping. A mismatch sample of the f0 DAC bench at slow ran in 72 s against
# 113 s, with the same g, D, f0 and Q to every printed digit.
GMIN_STEPPING = ".options gminfactor=10\n"


def unit_block(folder, header, netlist, points, at=None):
    """g and D of the unit block at each (f0 code, Q code) in points, in one parse."""
    vdd = (at or (sim.corner()[1], None))[0]
    control = []
    for index, (f0_code, q_code) in enumerate(points):
        control += set_codes("du", f0_code, q_code, vdd)
        control += ["ac lin 1 2meg 2meg",
                    f"let g_{index} = abs(i(vgop) - i(vgon))",
                    f"let d_{index} = abs(real(i(vqbp) - i(vqbn)))",
                    f'echo "g_{index} = $&g_{index}"', f'echo "d_{index} = $&d_{index}"',
                    "destroy all"]
    body = ("Vsup vdd 0 {vdd}\n" + UNIT_BLOCK + GMIN_STEPPING
            + ".include " + str(sim.ROOT / "build" / "xschem" / "yarnel_ota.spice") + "\n"
            + pin_sources("du") + "\n.control\n" + "\n".join(control) + "\n.endc")
    print(f"unit block at {len(points)} pairs of codes", flush=True)
    log = sim.run(folder, "units", "yarnel unit block", body, header, netlist, at)
    names = [f"{kind}_{index}" for index in range(len(points)) for kind in ("g", "d")]
    values = sim.figures(log, names)
    g = [values[f"g_{index}"] for index in range(len(points))]
    d = [values[f"d_{index}"] for index in range(len(points))]
    return g, d


def driven_macro():
    """The macro with its pins on the dm sources of set_codes, its load, probes and tester."""
    return ("Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
            "xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 "
            "dmf5 dmf4 dmf3 dmf2 dmf1 dmf0 dmq4 dmq3 dmq2 dmq1 dmq0 yarnel_pin_drivers\n"
            + pin_sources("dm") + "\nxload outp outn yarnel_load\n" + CM_PROBES + TESTER)


def anchors(folder, header, netlist, points, at=None):
    """f0 and Q of the macro at each (f0 code, Q code) in points, after the common-mode check."""
    vdd = (at or (sim.corner()[1], None))[0]
    control = []
    # Sample 400 points a decade, where the peak and the -3 dB edges read within 0.015% of a
    # biquad of Q up to 25, against 1000 a decade, in a third of the time.
    for index, (f0_code, q_code) in enumerate(points):
        control += set_codes("dm", f0_code, q_code, vdd)
        control += ["save outp outn cmbp cmlp", "ac dec 400 0.8meg 5meg", "let gain = mag(v(outp) - v(outn))",
                    f"wrdata anchor_{index}.txt gain",
                    f"let cm_bp_{index} = real(v(cmbp)[0])", f"let cm_lp_{index} = real(v(cmlp)[0])",
                    f'echo "cm_bp_{index} = $&cm_bp_{index}"', f'echo "cm_lp_{index} = $&cm_lp_{index}"',
                    "destroy all"]
    body = driven_macro() + GMIN_STEPPING + ".control\n" + "\n".join(control) + "\n.endc"
    print(f"macro at {len(points)} pairs of codes", flush=True)
    log = sim.run(folder, "anchors", "yarnel macro AC at several codes", body, header, netlist, at)
    result = []
    for index in range(len(points)):
        sim.check_common_mode(sim.figures(log, [f"cm_bp_{index}", f"cm_lp_{index}"]))
        data = sim.table(pathlib.Path(folder) / f"anchor_{index}.txt", 1)
        result.append(measure.f0_q_from_ac(data[:, 0], data[:, 1]))
    return result
