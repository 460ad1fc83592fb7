"""Start-up from a 1 us and a 1 ms supply ramp, with no initial conditions."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import measure, sim  # noqa: E402

RAMPS = (("fast", 1e-6), ("slow", 1e-3))
AFTER = 60e-6
TOLERANCE = 0.01
SIGNALS = ("supply current", "VCM", "VCMI", "VG5", "VG5Q", "output common mode")


def ramp(folder, header, netlist, name, rise):
    f0_reset, q_reset = sim.reset_codes()
    stop = rise + AFTER
    step = min(rise / 50, 50e-9)
    body = (f".param f0code={f0_reset} qcode={q_reset}\n"
            f"Vsup vsup 0 pwl(0 0 {rise:g} {{vdd}})\nRsup vsup vdd 1\n"
            "xdut inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            "xload outp outn yarnel_load\n"
            "* transducer with its capacitors discharged and no signal\n"
            "xtransducer inp inn inn yarnel_transducer\n"
            ".control\n"
            f"tran {step:g} {stop:g} 0 {step:g} uic\n"
            "let isup = -i(vsup)\n"
            "let vcm = v(xdut.xblocks.vcm)\nlet vcmi = v(xdut.xblocks.vcmi)\n"
            "let vg5 = v(xdut.vg5)\nlet vg5q = v(xdut.vg5q)\n"
            "let vocm = (v(outp) + v(outn)) / 2\n"
            f"wrdata startup_{name}.txt isup vcm vcmi vg5 vg5q vocm\n.endc")
    print(f"{name} ramp of {rise * 1e6:g} us", flush=True)
    sim.run(folder, f"startup_{name}", "yarnel start-up", body, header, netlist)
    data = sim.table(pathlib.Path(folder) / f"startup_{name}.txt", len(SIGNALS))
    time = data[:, 0]
    times = {}
    for index, signal in enumerate(SIGNALS):
        settled = measure.settling_time(time, data[:, 2 * index + 1], TOLERANCE, t_start=rise)
        times[signal] = settled
        print(f"  {signal}: {times[signal] * 1e6:.3f} us after the ramp", flush=True)
    return measure.worst(times, "max")


def main():
    header, netlist, folder = sim.environment()
    latest = {}
    for name, rise in RAMPS:
        signal, settled = ramp(folder, header, netlist, name, rise)
        print(f"settle_{name}_us = {settled * 1e6:.4f}")
        latest[f"{name} ramp, {signal}"] = settled
    which, settled = measure.worst(latest, "max")
    print(f"latest: {which}")
    print(f"settle_us = {settled * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
