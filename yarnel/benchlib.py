"""Shared pieces of the macro benches."""

import math
import pathlib
import re

from yarnel import measure, sim

BURSTS = ((1.0e6, 12e-6, 15e-6), (2.0e6, 32e-6, 35e-6), (4.0e6, 52e-6, 55e-6))
PASS_HZ = 2.0e6

MACRO = """Vsup vsup 0 {vdd}
Rsup vsup vdd 1
xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel
xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}
xload outp outn yarnel_load
"""

GRID_HZ = 100e3

TESTER = """xtester inp inn tone yarnel_tester
Vtone tone 0 dc 0 ac 1
"""


def db(value):
    return 20.0 * math.log10(value)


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
                + f"wrdata {name}.txt gain\n.endc")
        sim.run(self.folder, name, "yarnel tester AC", body, self.header, self.netlist, self.at)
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
            f"wrdata {name}.txt gain\n.endc")
    sim.run(folder, name, "yarnel AC response", body, header, netlist, at)
    data = sim.table(pathlib.Path(folder) / f"{name}.txt", 1)
    f0, q = measure.f0_q_from_ac(data[:, 0], data[:, 1])
    return f0, q, data


# trim settings of this design, measured on the schematic at typical
DESIGN = {"n0": 98.0, "alpha": 1.2, "n0q": 33.0, "beta": 2.0, "a_vo": 100.0}


def design_settings():
    from yarnel import trim
    f0_reset, q_reset = sim.reset_codes()
    return trim.TrimSettings(f0_reset_code=f0_reset, q_reset_code=q_reset, **DESIGN)


TRIM_POINT = (1.8, 27)


def trim_part(folder, header, netlist):
    """Run the production trim at 27 C and 1.8 V; return the result and the
    trimmed f0 and Q from a fine sweep at that point."""
    from yarnel import trim
    settings = design_settings()
    tester = Tester(pathlib.Path(folder) / "trim", header, netlist, at=TRIM_POINT)
    print("trim at 27 C and 1.8 V", flush=True)
    result = trim.trim(lambda f0code, qcode: tester(f0code, qcode, settings.frequencies_hz),
                       settings)
    print(f"  codes f0 {result.f0_code} Q {result.q_code} after "
          f"{result.measurement_count} measurements", flush=True)
    f0, q, _ = response(folder, "trimmed", header, netlist, result.f0_code, result.q_code,
                        at=TRIM_POINT)
    return result, f0, q
