"""Fail a deck's run whose operating point fell back to ngspice's transient solution."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import sim  # noqa: E402


def check(folder):
    path = pathlib.Path(folder) / "run.log"
    print(f"checking the operating points in {path}", flush=True)
    if not path.exists():
        raise sim.SimulationError(f"{path} was not written")
    sim.check_log(path.read_text(errors="replace"))


def main():
    try:
        check(os.environ.get("SIGNOFF_DIR", "."))
    except sim.SimulationError as error:
        print(f"operating point check failed: {error}", file=sys.stderr)
        return 1
    print("operating points converged without the transient fallback")
    return 0


if __name__ == "__main__":
    sys.exit(main())
