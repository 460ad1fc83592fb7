"""Every feedback loop of the macro, opened one at a time, and a ring-down at the highest Q code."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import measure, sim  # noqa: E402

# loop name, the pins that the break separates, and how the loop gain is read
LOOPS = (
    ("cm_bp", (("bpp", "sbpp"), ("bpn", "sbpn"))),
    ("cm_lp", (("lpp", "slpp"), ("lpn", "slpn"))),
    ("servo_vg5", (("vg5", "vg5r"),)),
    ("servo_vg5q", (("vg5q", "vg5qr"),)),
)
NODES = ("bpp", "bpn", "lpp", "lpn", "sbpp", "sbpn", "slpp", "slpn", "vg5", "vg5r", "vg5q", "vg5qr")
TIES = {"sbpp": "bpp", "sbpn": "bpn", "slpp": "lpp", "slpn": "lpn", "vg5r": "vg5", "vg5qr": "vg5q"}


def instance(loop, pairs):
    """One copy of the macro with this loop opened and every other loop closed."""
    node = {name: f"{name}_{loop}" for name in NODES}
    lines = [f"x{loop} inp_{loop} inn_{loop} outp_{loop} outn_{loop} "
             "f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 "
             + " ".join(node[name] for name in NODES) + " vdd vdd vdd vdd 0 yarnel_blocks",
             f"xload_{loop} outp_{loop} outn_{loop} yarnel_load",
             f"xtester_{loop} inp_{loop} inn_{loop} 0 yarnel_tester"]
    opened = {sense for _, sense in pairs}
    for sense, source in TIES.items():
        if sense not in opened:
            lines.append(f"Rtie_{sense}_{loop} {node[source]} {node[sense]} 1m")

    # Close DC through 1 MH and drive AC through 1 F, so that above 1 Hz the
    # loop is open and the injected signal is the whole input of the break.
    lines.append(f"Vtest_{loop} test_{loop} 0 dc 0 ac 1")
    for source, sense in pairs:
        lines.append(f"Lbreak_{sense}_{loop} {node[source]} {node[sense]} 1meg")
        lines.append(f"Cbreak_{sense}_{loop} {node[sense]} test_{loop} 1")
    returned = " + ".join(f"v({node[source]})" for source, _ in pairs)
    lines.append(f"let t_{loop} = -({returned}) / {len(pairs)}")
    return lines


def main():
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()
    elements, measures = [], []
    for loop, pairs in LOOPS:
        lines = instance(loop, pairs)
        elements += [line for line in lines if not line.startswith("let ")]
        measures += [line for line in lines if line.startswith("let ")]
    f0_codes = (0, f0_reset, 63)
    control = []
    for code in f0_codes:
        control += [f"alterparam f0code = {code}", "reset", "ac dec 40 100 1g"]
        control += measures
        control.append(f"wrdata loops_{code}.txt " + " ".join(f"t_{loop}" for loop, _ in LOOPS))
    body = (f".param f0code={f0_reset} qcode={q_reset}\n"
            "Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            + "\n".join(elements) + "\n.control\n" + "\n".join(control) + "\n.endc")
    print("opening each loop at f0 codes " + ", ".join(map(str, f0_codes)), flush=True)
    sim.run(folder, "loops", "yarnel loops opened", body, header, netlist)

    margins = {}
    for code in f0_codes:
        data = numpy.loadtxt(pathlib.Path(folder) / f"loops_{code}.txt", ndmin=2)
        if data.shape[1] != 3 * len(LOOPS):
            raise sim.SimulationError(f"loops_{code}.txt has {data.shape[1]} columns")
        for index, (loop, _) in enumerate(LOOPS):
            frequency = data[:, 3 * index]
            gain = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
            margin = measure.phase_margin_deg(frequency, gain)
            margins[f"{loop}_code{code}"] = margin
            print(f"pm_{loop}_code{code} = {margin:.2f}")
            print(f"dc_gain_{loop}_code{code} = {abs(gain[0]):.4g}")

    ring = ringdown(folder, header, netlist, f0_reset)
    print(f"ring_q = {ring:.3f}")
    name, worst = measure.worst(margins, "min")
    print(f"worst loop: {name}")
    print(f"pm_deg = {worst:.2f}")
    return 0


def ringdown(folder, header, netlist, f0_code):
    """Kick the filter at the highest Q code and check that it rings down."""
    body = (f".param f0code={f0_code} qcode=31\n"
            "Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
            "xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            "xload outp outn yarnel_load\n"
            "xtester inp inn kick yarnel_tester\n"
            "Vkick kick 0 pulse(0 0.05 2u 2n 2n 250n 1)\n"
            ".control\ntran 2n 22u 0 2n\nlet vout = v(outp) - v(outn)\n"
            "wrdata ring.txt vout\n.endc")
    print("ring-down at Q code 31", flush=True)
    sim.run(folder, "ring", "yarnel ring-down", body, header, netlist)
    data = sim.table(pathlib.Path(folder) / "ring.txt", 1)
    time, vout = data[:, 0], data[:, 1]
    early = measure.amplitude(time, vout, 4e-6, 6e-6)
    late = measure.amplitude(time, vout, 10e-6, 12e-6)
    print(f"ring_early_mv = {early * 1e3:.4f}")
    print(f"ring_late_mv = {late * 1e3:.4f}")
    if not late < early:
        raise sim.SimulationError(f"the filter does not ring down: {early:g} V then {late:g} V")
    # Q from the decay of the envelope over 6 us at 2 MHz
    return 2 * math.pi * 2e6 * 6e-6 / (2 * math.log(early / late))


if __name__ == "__main__":
    sys.exit(main())
