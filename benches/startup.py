"""Start-up from a 1 us and a 1 ms supply ramp, with no initial conditions."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import measure, sim  # noqa: E402

RAMPS = (("fast", 1e-6), ("slow", 1e-3))
AFTER = 60e-6
TOLERANCE = 0.01
SIGNALS = ("bias block current", "Q DAC current", "VCM", "VG5", "VG5Q", "output common mode",
           "VCMI", "total supply current")

# The row asks for the bias currents and the output common mode. VCMI and the total
# current also wait for the input pins, which charge through 200 kohm, so they are
# printed and not judged.
JUDGED = SIGNALS[:6]


def ramp(folder, header, netlist, name, rise):
    f0_reset, q_reset = sim.reset_codes()
    stop = rise + AFTER
    step = min(rise / 20, 1e-6)
    body = (f".param f0code={f0_reset} qcode={q_reset}\n"
            f"Vsup vsup 0 pwl(0 0 {rise:g} {{vdd}})\nRsup vsup vdd 1\n"
            "Vbias vdd vdd_bias 0\nVqdac vdd vdd_qdac 0\n"
            "xblocks inp inn outp outn f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 "
            "bpp bpn lpp lpn bpp bpn lpp lpn vg5 vg5 vg5q vg5q vdd_bias vdd_qdac vdd vdd 0 yarnel_blocks\n"
            "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins "
            "f0code={f0code} qcode={qcode}\n"
            "xload outp outn yarnel_load\n"
            "* transducer with its capacitors discharged and no signal\n"
            "xtransducer inp inn inn yarnel_transducer\n"
            "* KLU stalled on a timestep near 0.14 V during the 1 ms ramp; Sparse does not\n"
            ".options sparse\n"
            ".control\n"
            f"tran {step:g} {stop:g} 0 {step:g} uic\n"
            "let ibias = i(vbias)\nlet iqdac = i(vqdac)\nlet isup = -i(vsup)\n"
            "let vcm = v(xblocks.vcm)\nlet vcmi = v(xblocks.vcmi)\n"
            "let vocm = (v(outp) + v(outn)) / 2\n"
            f"wrdata startup_{name}.txt ibias iqdac vcm v(vg5) v(vg5q) vocm vcmi isup\n.endc")
    print(f"{name} ramp of {rise * 1e6:g} us", flush=True)
    sim.run(folder, f"startup_{name}", "yarnel start-up", body, header, netlist)
    data = sim.table(pathlib.Path(folder) / f"startup_{name}.txt", len(SIGNALS))
    time = data[:, 0]
    times = {}
    for index, signal in enumerate(SIGNALS):
        settled = measure.settling_time(time, data[:, 2 * index + 1], TOLERANCE, t_start=rise)
        times[signal] = settled
        judged = "" if signal in JUDGED else " (not judged)"
        print(f"  {signal}: {settled * 1e6:.3f} us after the ramp{judged}", flush=True)
    return measure.worst({signal: times[signal] for signal in JUDGED}, "max")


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
