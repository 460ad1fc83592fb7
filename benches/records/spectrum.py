"""Output spectrum of a 2 MHz burst with the estimated noise floor"""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.records import recordlib  # noqa: E402
from yarnel import benchlib, measure, sim  # noqa: E402

BURST_HZ = 2.0e6
BURST_CYCLES = 100
BURST_START = 5e-6
BURST_VOLTS = 0.05
RECORD = 100e-6
STEP = 1e-9

NOISE_START = 1e5
NOISE_STOP = 1e7
NOISE_POINTS_PER_DECADE = 40
BAND = (1.0e6, 4.0e6)

BOLTZMANN = 1.380649e-23

# The poly resistor's noise from .noise must lie within this of 4kTR.
RESISTOR_TOLERANCE = 0.05


def header_without_klu(text):
    """A corner header with klu taken out of every .option line, because KLU breaks .noise."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\s*\.options?\b", line, re.IGNORECASE):
            line = re.sub(r"(?<=\s)klu(?=\s|$)", "", line, flags=re.IGNORECASE)
            line = re.sub(r"[ \t]+", " ", line).rstrip()
            if re.fullmatch(r"\s*\.options?", line, re.IGNORECASE):
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def burst(folder, params, codes):
    stop = BURST_START + BURST_CYCLES / BURST_HZ
    lines = recordlib.model_lines(params, *codes, recordlib.CORNER_POINTS["tt"][0]) + [
        "xtransducer inp inn drive yarnel_transducer",
        f"Bburst drive inn v = {BURST_VOLTS:g}*sin(2*pi*{BURST_HZ:g}*(time-{BURST_START:g}))"
        f"*(time>={BURST_START:g})*(time<{stop:.9g})",
        recordlib.TOLERANCES,
    ]
    control = [f"tran {STEP:g} {RECORD:g} 0 {STEP:g}", "let vout = v(outp) - v(outn)", "wrdata burst.txt vout"]
    print(f"model burst, {BURST_CYCLES} cycles at {BURST_HZ / 1e6:g} MHz", flush=True)
    recordlib.run_model_deck(folder, "burst", "yarnel model burst through the transducer", lines, control)
    data = sim.table(pathlib.Path(folder) / "burst.txt", 1)
    return data[:, 0], data[:, 1]


def resistor_check(folder, header):
    """.noise of one input bias resistor against 4kTR at the header's temperature."""
    temperature = float(re.findall(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)[-1])
    body = "\n".join([
        ".include " + str(header),
        "Iin 0 a dc 1u ac 1",
        "xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=35 mult=1",
        ".control", "op", "let resistance = v(a) / 1u", 'echo "resistance = $&resistance"',
        "noise v(a) iin dec 1 10k 100k", "setplot noise1",
        "let density = onoise_spectrum[0]", 'echo "density = $&density"', ".endc", ".end"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    deck = folder / "resistor.sp"
    deck.write_text("yarnel poly resistor noise\n" + body + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "resistor.log").write_text(log)
    if done.returncode != 0:
        raise recordlib.RecordError(f"{deck} exited {done.returncode}")
    sim.check_log(log)
    values = sim.figures(log, ["resistance", "density"])
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * values["resistance"])
    ratio = values["density"] / expected
    return {"device": "sky130_fd_pr__res_high_po_0p35, l = 35", "resistance_ohm": round(values["resistance"], 1),
            "density_nv_rthz": round(values["density"] * 1e9, 4), "four_ktr_nv_rthz": round(expected * 1e9, 4),
            "ratio": round(ratio, 4), "passed": abs(ratio - 1) <= RESISTOR_TOLERANCE}


def noise(folder, run_folder, codes):
    """Output noise density of the transistor macro, driven from the transducer."""
    source_header = run_folder / "header.spice"
    cells = run_folder / "cells.spice"
    for path in (source_header, cells):
        if not path.is_file():
            raise recordlib.RecordError(f"{path} does not exist; the noise run needs the model bench's tt run folder")
    text = cells.read_text(errors="replace")
    for cell in ("yarnel_core", "yarnel_bias", "yarnel_qdac", "yarnel_buf", "yarnel_inbias"):
        if not re.search(rf"^\.subckt\s+{cell}\b", text, re.MULTILINE | re.IGNORECASE):
            raise recordlib.RecordError(f"{cells} holds no {cell}")
    first = source_header.read_text(errors="replace").splitlines()[:1]
    if not first or first[0].lstrip("* ").split()[:1] != ["tt"]:
        raise recordlib.RecordError(f"{source_header} is not a tt header")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_without_klu(source_header.read_text()))

    print("poly resistor noise against 4kTR", flush=True)
    check = resistor_check(folder, header)
    print(f"  {check['density_nv_rthz']:.3f} nV/rtHz against {check['four_ktr_nv_rthz']:.3f}", flush=True)

    body = (benchlib.codes_line(*codes) + benchlib.MACRO
            + "xtransducer inp inn drive yarnel_transducer\nVdrive drive inn dc 0 ac 1\n.control\nop\n"
            + "let cm_bp = (v(xdut.bpp) + v(xdut.bpn)) / 2 - v(xdut.xblocks.vcm)\n"
            + "let cm_lp = (v(xdut.lpp) + v(xdut.lpn)) / 2 - v(xdut.xblocks.vcm)\n"
            + 'echo "cm_bp = $&cm_bp"\necho "cm_lp = $&cm_lp"\n'
            + f"noise v(outp,outn) vdrive dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}\n"
            + "setplot noise1\nwrdata noise.txt onoise_spectrum\n.endc")
    print("transistor macro .noise at the reset codes", flush=True)
    log = sim.run(folder, "noise", "yarnel macro output noise", body, header, cells)
    sim.check_common_mode(sim.figures(log, ["cm_bp", "cm_lp"]))
    data = sim.table(folder / "noise.txt", 1)
    return data[:, 0], data[:, 1], check


def plot(path, record, frequency, level_dbv, noise_frequency, noise_bin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5))
    shown = (frequency > 0) & (frequency <= 6e6)
    axis.plot(frequency[shown] / 1e6, level_dbv[shown], linewidth=0.6,
              label="model output, 100-cycle 2 MHz burst (transient FFT)")
    if noise_frequency is not None:
        axis.plot(noise_frequency / 1e6, 20 * np.log10(noise_bin), "r--", linewidth=1.2,
                  label=f"noise in a {record['spectrum']['bin_width_hz'] / 1e3:g} kHz bin, "
                        "estimate from .noise (transistors)")
    axis.set_xlim(0, 6)
    axis.set_ylim(max(level_dbv[shown].max() - 200, -260), level_dbv[shown].max() + 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("differential output, RMS in a bin (dBV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("yarnel model at the reset codes, tt", fontsize=10)
    note = recordlib.figure_note(record["run"], record["figures_from"], record["parameters"])
    figure.text(0.01, 0.005, note, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True,
                        help="model-bench log or folder of runs holding tt, or 'defaults'")
    parser.add_argument("--noise-run", required=True,
                        help="run folder of the model bench at tt, with header.spice and cells.spice")
    parser.add_argument("--json", default=str(ROOT / "doc" / "records" / "spectrum.json"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "spectrum.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "spectrum"))
    arguments = parser.parse_args()

    identity = recordlib.run_identity()
    corners, sources = recordlib.corner_parameters(arguments.parameters, wanted=("tt",))
    codes = sim.reset_codes()
    work = pathlib.Path(arguments.work).resolve()
    failures = []

    # burst on the model and its spectrum
    time, vout = burst(work, corners["tt"], codes)
    frequency, rms = recordlib.spectrum_per_bin(time, vout, STEP)
    bin_width = float(frequency[1])
    level_dbv = 20 * np.log10(np.maximum(rms, 1e-30))
    near = (frequency > 1.5e6) & (frequency < 2.5e6)
    peak = int(np.nonzero(near)[0][np.argmax(rms[near])])
    peak_mv = 1e3 * float(np.max(np.abs(vout - vout[0])))
    print(f"tone {level_dbv[peak]:.2f} dBV in the bin at {frequency[peak] / 1e6:.3f} MHz, "
          f"peak {peak_mv:.1f} mV", flush=True)
    spectrum = {"record_us": RECORD * 1e6, "step_ns": STEP * 1e9, "bin_width_hz": bin_width,
                "tone_bin_mhz": round(frequency[peak] / 1e6, 4), "tone_dbv_rms_in_bin": round(level_dbv[peak], 2),
                "tone_peak_mv": round(peak_mv, 2)}

    # noise estimate of the transistors
    noise_record = {"source": "ngspice .noise of the transistor macro at tt and the reset codes, driven from "
                              "the transducer model; an estimate, because the transient has no noise"}
    noise_frequency = noise_bin = None
    try:
        run_folder = pathlib.Path(arguments.noise_run).resolve()
        nf, density, check = noise(work / "noise", run_folder, codes)
        noise_record.update({"header": recordlib.shown_path(run_folder / "header.spice"),
                             "cells": recordlib.shown_path(run_folder / "cells.spice"),
                             "netlist": recordlib.netlist_kind(run_folder), "klu": "taken out of the .option line",
                             "resistor_check": check})
        if not check["passed"]:
            failures.append({"stage": "resistor noise", "message": f"res_high_po gives {check['ratio']} of 4kTR"})
        at_f0 = float(recordlib.density_at(nf, density, BURST_HZ))
        in_bin = float(recordlib.noise_in_bin(nf, density, BURST_HZ, bin_width))
        band = recordlib.integrated_noise(nf, density, *BAND)
        noise_record.update({
            "density_at_2mhz_nv_rthz": round(at_f0 * 1e9, 3),
            "in_bin_at_2mhz_uv_rms": round(in_bin * 1e6, 4),
            "in_bin_at_2mhz_dbv": round(20 * math.log10(in_bin), 2),
            "band_1_to_4mhz_uv_rms": round(band * 1e6, 3),
            "tone_over_noise_in_bin_db": round(level_dbv[peak] - 20 * math.log10(in_bin), 2),
        })
        print(f"noise {at_f0 * 1e9:.2f} nV/rtHz at 2 MHz, {in_bin * 1e6:.3f} uV in the bin, "
              f"{band * 1e6:.2f} uV over 1 to 4 MHz", flush=True)
        shown = (frequency >= nf[0]) & (frequency <= min(nf[-1], 6e6))
        noise_frequency = frequency[shown]
        noise_bin = recordlib.noise_in_bin(nf, density, noise_frequency, bin_width)
    except (recordlib.RecordError, sim.SimulationError, measure.MeasurementError) as error:
        failures.append({"stage": "noise", "message": str(error)})
        print(f"noise estimate failed: {error}", flush=True)

    record = {
        "record": "spectrum",
        "run": identity,
        "figures_from": "spectrum from the model (compiled, ngspice transient); noise estimate from the "
                        + noise_record.get("netlist", "transistors (not run)"),
        "parameters": sources,
        "conditions": {"codes": {"f0": codes[0], "q": codes[1]}, "corner": "tt",
                       "burst": f"{BURST_CYCLES} cycles at {BURST_HZ / 1e6:g} MHz, {BURST_VOLTS * 1e3:g} mV "
                                f"from DRIVE to N of the transducer model, starting at {BURST_START * 1e6:g} us",
                       "load": "0.5 pF on each output", "window": "none; the record starts and ends quiet"},
        "spectrum": spectrum,
        "noise": noise_record,
        "failures": failures,
    }
    json_path = pathlib.Path(arguments.json)
    recordlib.write_json(json_path, record, "make spectrum (benches/records/spectrum.py)")
    plot(arguments.png, record, frequency, level_dbv, noise_frequency, noise_bin)
    print(f"wrote {json_path} and {arguments.png}", flush=True)
    return recordlib.finish(failures)


if __name__ == "__main__":
    recordlib.run(main)
