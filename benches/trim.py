"""Production trim against the macro, with AC analysis as the tester."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, sim, trim  # noqa: E402


def main():
    header, netlist, folder = sim.environment()
    try:
        result, f0, q = benchlib.trim_part(folder, header, netlist)
    except trim.TrimError as error:
        print(f"trim refused the part: {error}", flush=True)
        for taken in error.measurements:
            print(f"  f0 code {taken.f0_code} Q code {taken.q_code}: "
                  f"f0 {taken.fit.f0_hz / 1e6:.4f} MHz Q {taken.fit.q:.3f}")
        return 1
    print(f"f0_code = {result.f0_code}")
    print(f"q_code = {result.q_code}")
    print(f"measurements = {result.measurement_count}")
    print(f"trim_f0_mhz = {result.f0_hz / 1e6:.5f}")
    print(f"trim_q = {result.q:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"q = {q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
