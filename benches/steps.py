"""f0 over the 64 f0 codes and Q over the 32 Q codes, in one ngspice session."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, measure, sim  # noqa: E402

F0_CODES = 64
Q_CODES = 32


def sweep(kind, codes, fixed):
    """Control lines that step one code and write an AC curve for each."""
    return f"""let code = 0
while code < {codes}
  alterparam {kind}code = $&code
  alterparam {fixed}
  reset
  ac dec 200 0.8meg 6meg
  let gain = mag(v(outp) - v(outn))
  set fname = {kind}_{{$&code}}.txt
  wrdata $fname gain
  let code = code + 1
end
"""


def curves(folder, kind, codes):
    f0s, qs = [], []
    for code in range(codes):
        data = sim.table(pathlib.Path(folder) / f"{kind}_{code}.txt", 1)
        f0, q = measure.f0_q_from_ac(data[:, 0], data[:, 1])
        f0s.append(f0)
        qs.append(q)
    return f0s, qs


def main():
    header, netlist, folder = sim.environment()
    f0_reset, q_reset = sim.reset_codes()
    body = (benchlib.codes_line(f0_reset, q_reset) + benchlib.MACRO + benchlib.TESTER
            + ".control\n" + sweep("f0", F0_CODES, f"qcode = {q_reset}")
            + sweep("q", Q_CODES, f"f0code = {f0_reset}") + ".endc")
    print(f"stepping {F0_CODES} f0 codes and {Q_CODES} Q codes", flush=True)
    sim.run(folder, "steps", "yarnel code steps", body, header, netlist)

    f0s, _ = curves(folder, "f0", F0_CODES)
    _, qs = curves(folder, "q", Q_CODES)
    f0_step, f0_where = measure.largest_step_pct(f0s)
    q_step, q_where = measure.largest_step_pct(qs)
    for code, f0 in enumerate(f0s):
        print(f"  f0 code {code:2d}: {f0 / 1e6:.4f} MHz")
    for code, q in enumerate(qs):
        print(f"  Q code {code:2d}: {q:.3f}")
    print(f"f0_code0_mhz = {f0s[0] / 1e6:.4f}")
    print(f"f0_code63_mhz = {f0s[-1] / 1e6:.4f}")
    print(f"f0_span = {f0s[-1] / f0s[0]:.4f}")
    print(f"f0_alpha_code0 = {math.log(f0s[1] / f0s[0]) / math.log(1 + 1 / benchlib.DESIGN['n0']):.3f}")
    print(f"q_code0 = {qs[0]:.3f}")
    print(f"q_code31 = {qs[-1]:.3f}")
    print(f"f0_step_code = {f0_where}")
    print(f"q_step_code = {q_where}")
    print(f"f0_step_pct = {f0_step:.4f}")
    print(f"q_step_pct = {q_step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
