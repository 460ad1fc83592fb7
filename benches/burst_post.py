"""Selectivity of the burst bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, sim  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"checking the operating point in {folder / 'run.log'}", flush=True)
    if not (folder / "run.log").exists():
        raise sim.SimulationError(f"{folder / 'run.log'} was not written")
    sim.check_log((folder / "run.log").read_text(errors="replace"))
    print(f"reading {folder / 'burst.txt'}", flush=True)
    result = benchlib.burst_selectivity(folder / "burst.txt")
    for frequency, gain in sorted(result["gains"].items()):
        print(f"gain_{frequency / 1e6:g}mhz_db = {benchlib.db(gain):.3f}")
    print(f"selectivity_db = {result['selectivity_db']:.3f}")


if __name__ == "__main__":
    main()
