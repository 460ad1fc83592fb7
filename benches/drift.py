"""f0 with the trim codes of 27 C and 1.8 V held at another supply and temperature."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, sim, trim  # noqa: E402


def main():
    header, netlist, folder = sim.environment()
    name, vdd, temp = sim.corner()
    try:
        result, f0_trimmed, _ = benchlib.trim_part(folder, header, netlist)
    except trim.TrimError as error:
        print(f"trim refused the part: {error}", flush=True)
        return 1
    print(f"codes held at {vdd} V and {temp} C", flush=True)
    f0, q, _ = benchlib.response(folder, "held", header, netlist, result.f0_code, result.q_code)
    print(f"f0_trimmed_mhz = {f0_trimmed / 1e6:.5f}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"q = {q:.4f}")
    print(f"f0_drift_pct = {abs(f0 / f0_trimmed - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
