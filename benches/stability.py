"""Every feedback loop of the macro, opened one at a time, and a ring-down at the Q code of highest Q."""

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


def breaks():
    """One copy of the macro with a break in every loop. The break of loop k is
    open while the parameter opened equals k and closed otherwise."""
    lines = ["xblocks inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 "
             + " ".join(NODES) + " vdd vdd vdd vdd 0 yarnel_blocks",
             "Vtest test 0 dc 0 ac 1"]

    # Close DC through 1 MH and drive AC through 1 F, so that above 1 Hz an open
    # loop is driven only by the test source; a closed break is 1 nH and 1e-20 F.
    for index, (loop, pairs) in enumerate(LOOPS):
        for source, sense in pairs:
            lines.append(f"Lbreak_{sense} {source} {sense} {{opened == {index} ? 1e6 : 1e-9}}")
            lines.append(f"Cbreak_{sense} {sense} test {{opened == {index} ? 1 : 1e-20}}")
    return lines


def returned(pairs):
    signal = " + ".join(f"v({source})" for source, _ in pairs)
    return f"-({signal}) / {len(pairs)}"


def main():
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()
    f0_codes = (0, f0_reset, 63)
    control = []
    for code in f0_codes:
        for index, (loop, pairs) in enumerate(LOOPS):
            control += [f"alterparam f0code = {code}", f"alterparam opened = {index}", "reset",
                        "ac dec 20 100 1g", f"let t = {returned(pairs)}",
                        f"wrdata loop_{loop}_{code}.txt t"]
    body = (f".param f0code={f0_reset} qcode={q_reset} opened=0\n"
            "Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            "xload outp outn yarnel_load\nxtester inp inn 0 yarnel_tester\n"
            + "\n".join(breaks()) + "\n.control\n" + "\n".join(control) + "\n.endc")
    print("opening each loop at f0 codes " + ", ".join(map(str, f0_codes)), flush=True)
    sim.run(folder, "loops", "yarnel loops opened", body, header, netlist)

    margins = {}
    for code in f0_codes:
        for loop, _ in LOOPS:
            path = pathlib.Path(folder) / f"loop_{loop}_{code}.txt"
            if not path.exists():
                raise sim.SimulationError(f"{path.name} was not written")
            data = numpy.loadtxt(path, ndmin=2)
            if data.shape[1] != 3 or data.shape[0] < 10:
                raise sim.SimulationError(f"{path.name} has shape {data.shape}")
            gain = data[:, 1] + 1j * data[:, 2]
            margin = measure.phase_margin_deg(data[:, 0], gain)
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
    """Kick the filter at Q code 0, where its Q is highest, and check that it rings down."""
    body = (f".param f0code={f0_code} qcode=0\n"
            "Vsup vsup 0 {vdd}\nRsup vsup vdd 1\n"
            "xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            "xload outp outn yarnel_load\n"
            "xtester inp inn kick yarnel_tester\n"
            "Vkick kick 0 pulse(0 0.05 2u 2n 2n 250n 1)\n"
            ".control\ntran 2n 22u 0 2n\nlet vout = v(outp) - v(outn)\n"
            "wrdata ring.txt vout\n.endc")
    print("ring-down at Q code 0", flush=True)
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
