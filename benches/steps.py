"""f0 over the 64 f0 codes and Q over the 32 Q codes at f0 codes 63, reset and 0."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, measure, sim  # noqa: E402

F0_CODES = 64
Q_CODES = 32

# The f0 law, exact at codes 0, reset and 63, may miss the macro's f0 at a code halfway
# between them by this much (0.2% over half a segment bounds the error of a step near
# 0.03 points), and the Q law's step at Q code 0, where the Q steps are largest, may miss
# the macro's step by this much.
F0_LAW_TOLERANCE_PCT = 0.2
Q_STEP_TOLERANCE_PCT = 0.25


def main():
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()
    q_at = (63, f0_reset, 0)

    # The unit block and the macro run apart: in one circuit every operating point of the
    # unit block also solves the powered-down macro, which needs gmin stepping each time.
    points = [(code, q_reset) for code in range(F0_CODES)]
    points += [(f0_code, code) for f0_code in q_at for code in range(Q_CODES)]
    g, damping = benchlib.unit_block(folder, header, netlist, points)
    checks = (f0_reset // 2, (f0_reset + F0_CODES) // 2)
    anchor_points = [(f0_reset, q_reset), (0, q_reset), (63, q_reset), (f0_reset, 0), (f0_reset, 1)]
    anchor_points += [(code, q_reset) for code in checks]
    anchor = benchlib.anchors(folder, header, netlist, anchor_points)

    # f0 of every code from g, through the macro's f0 at codes 0, reset and 63
    law, below, above = measure.f0_from_gm(
        dict(enumerate(g[:F0_CODES])), {f0_reset: anchor[0][0], 0: anchor[1][0], 63: anchor[2][0]}, f0_reset)
    f0 = [law[code] for code in range(F0_CODES)]
    f0_step, f0_where = measure.largest_step_pct(f0)
    law_f0 = [(f0[code] / anchor[5 + index][0] - 1) * 100 for index, code in enumerate(checks)]
    print(f"f0_exponent_below_reset = {below:.4f}")
    print(f"f0_exponent_above_reset = {above:.4f}")
    for code in range(F0_CODES):
        print(f"  f0 code {code:2d}: {f0[code] / 1e6:.4f} MHz")
    print(f"f0_code0_mhz = {f0[0] / 1e6:.5f}")
    print(f"f0_code63_mhz = {f0[63] / 1e6:.5f}")
    print(f"f0_span = {f0[63] / f0[0]:.4f}")
    print(f"f0_below_reset_mhz = {f0[f0_reset - 1] / 1e6:.5f}")
    print(f"f0_reset_mhz = {anchor[0][0] / 1e6:.5f}")
    print(f"f0_above_reset_mhz = {f0[f0_reset + 1] / 1e6:.5f}")
    for code, error in zip(checks, law_f0):
        print(f"f0_law_error_code{code}_pct = {error:.3f}")

    # Q of every Q code: the macro's Q at the reset Q code, and the change of damping
    # against the eight integrator units of the first integrator
    q_steps = {}
    q_tables = {}
    anchors_at = {63: anchor[2][1], f0_reset: anchor[0][1], 0: anchor[1][1]}
    for segment, f0_code in enumerate(q_at):
        part = damping[F0_CODES + Q_CODES * segment:F0_CODES + Q_CODES * (segment + 1)]
        q = measure.q_from_damping(anchors_at[f0_code], part, q_reset, 8 * g[f0_code])
        q_tables[f0_code] = q
        q_steps[f0_code] = measure.largest_step_pct(q)
        name = "reset" if f0_code == f0_reset else f"code{f0_code}"
        print(f"q_step_f0{name}_pct = {q_steps[f0_code][0]:.4f}")
        print(f"q_step_f0{name}_code = {q_steps[f0_code][1]}")
    for code in range(Q_CODES):
        print(f"  Q code {code:2d}: " + "  ".join(f"{q_tables[f0_code][code]:.3f}" for f0_code in q_at))
    law_step = abs(q_tables[f0_reset][1] / q_tables[f0_reset][0] - 1) * 100
    macro_step = abs(anchor[4][1] / anchor[3][1] - 1) * 100
    print(f"q_code0 = {q_tables[f0_reset][0]:.4f}")
    print(f"q_code31 = {q_tables[f0_reset][31]:.4f}")
    print(f"q_macro_code0 = {anchor[3][1]:.4f}")
    print(f"q_macro_code1 = {anchor[4][1]:.4f}")
    print(f"q_step_code0_law_pct = {law_step:.4f}")
    print(f"q_step_code0_macro_pct = {macro_step:.4f}")

    # judge the laws before their steps count
    if max(abs(error) for error in law_f0) > F0_LAW_TOLERANCE_PCT:
        print(f"the f0 law misses the macro by more than {F0_LAW_TOLERANCE_PCT}% between its anchors",
              file=sys.stderr)
        return 1
    if abs(law_step - macro_step) > Q_STEP_TOLERANCE_PCT:
        print(f"the Q law's step at Q code 0 misses the macro's by more than {Q_STEP_TOLERANCE_PCT} points",
              file=sys.stderr)
        return 1
    print(f"f0_step_code = {f0_where}")
    print(f"f0_step_pct = {f0_step:.4f}")
    print(f"q_step_pct = {max(step for step, _ in q_steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
