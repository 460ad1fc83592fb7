"""The macro at typical, core extracted: its response at the reset codes and the burst selectivity."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from yarnel import benchlib, sim  # noqa: E402


def main():
    folder = sim.ROOT / "build" / "main"
    header, netlist = sim.local_environment(folder)
    f0_reset, q_reset = sim.reset_codes()
    print(f"macro at tt, 1.8 V, 27 C, reset codes f0 {f0_reset} Q {q_reset}", flush=True)
    f0, q, curve = benchlib.response(folder, "response", header, netlist, f0_reset, q_reset,
                                     start=0.5e6, stop=8e6)
    title, body = benchlib.burst_deck(f0_reset, q_reset)
    sim.run(folder, "burst", title, body.replace("$ROOT", str(sim.ROOT)), header, netlist)
    selected = benchlib.burst_selectivity(folder / "burst.txt")

    print(f"f0 = {f0 / 1e6:.4f} MHz")
    print(f"Q = {q:.3f}")
    print(f"peak gain = {benchlib.db(curve[:, 1].max()):.2f} dB")
    print(f"burst selectivity = {selected['selectivity_db']:.2f} dB")

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(curve[:, 0] / 1e6, [benchlib.db(value) for value in curve[:, 1]])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"yarnel at tt, reset codes (extracted core): f0 {f0 / 1e6:.3f} MHz, Q {q:.2f}")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "response.png")
    print(f"wrote {folder / 'response.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
