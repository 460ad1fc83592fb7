"""The f0 and Q DACs under mismatch at one end of the f0 DAC, at 27 C and 1.8 V."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, measure, sim  # noqa: E402

# The codes on both sides of every carry, where the mismatch of the DAC units shows.
CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32)
TRIM_POINT = (1.8, 27)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("0", "63"):
        print("usage: dac.py 0|63 (the end of the f0 DAC where this corner trims)", file=sys.stderr)
        return 2
    end = int(sys.argv[1])
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()

    # unit block at every carry of both DACs, then the macro at both ends and the reset code,
    # whose f0 carry the law of f0 against g (see measure.f0_from_gm)
    f0_codes = sorted(set(CARRIES) | {0, f0_reset, 63})
    q_codes = sorted(set(code for code in CARRIES if code < 32) | {q_reset})
    points = [(code, q_reset) for code in f0_codes] + [(end, code) for code in q_codes]
    g, damping = benchlib.unit_block(folder, header, netlist, points, at=TRIM_POINT)
    ends = (0, f0_reset, 63)
    macro = benchlib.anchors(folder, header, netlist, [(code, q_reset) for code in ends], at=TRIM_POINT)
    f0, q = macro[ends.index(end)]

    # f0 steps on both sides of each carry
    g_of = dict(zip(f0_codes, g))
    law, below, above = measure.f0_from_gm(g_of, {code: value[0] for code, value in zip(ends, macro)}, f0_reset)
    f0_steps = {code: abs(law[code + 1] / law[code] - 1) * 100 for code in CARRIES if code + 1 in law}
    d_of = dict(zip(q_codes, damping[len(f0_codes):]))
    law = measure.q_from_damping(q, [d_of[code] for code in q_codes], q_codes.index(q_reset), 8 * g_of[end])
    q_of = dict(zip(q_codes, law))
    q_steps = {code: abs(q_of[code + 1] / q_of[code] - 1) * 100 for code in q_codes if code + 1 in q_of}
    for code, step in f0_steps.items():
        print(f"  f0 step {code} to {code + 1}: {step:.4f}%")
    for code, step in q_steps.items():
        print(f"  Q step {code} to {code + 1} at f0 code {end}: {step:.4f}%")
    print(f"f0_exponent_below_reset = {below:.4f}")
    print(f"f0_exponent_above_reset = {above:.4f}")
    print(f"q_end = {q:.4f}")
    print(f"f0_step_pct = {max(f0_steps.values()):.4f}")
    print(f"q_step_pct = {max(q_steps.values()):.4f}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
