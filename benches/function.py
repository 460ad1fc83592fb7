"""Trim at 27 C and 1.8 V, then the burst bench at the corner with the codes held."""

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
        return 1
    print(f"f0_code = {result.f0_code}")
    print(f"q_code = {result.q_code}")
    title, body = benchlib.burst_deck(result.f0_code, result.q_code)
    print("bursts at the corner", flush=True)
    sim.run(folder, "burst", title, body, header, netlist)
    selected = benchlib.burst_selectivity(pathlib.Path(folder) / "burst.txt")
    for frequency, gain in sorted(selected["gains"].items()):
        print(f"gain_{frequency / 1e6:g}mhz_db = {benchlib.db(gain):.3f}")
    print(f"selectivity_db = {selected['selectivity_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
