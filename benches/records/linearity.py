"""Linearity of the trimmed model against output level"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.records import recordlib  # noqa: E402
from yarnel import measure, sim, trim  # noqa: E402

LEVELS_MVPP = (20, 30, 50, 70, 100, 150, 200, 300, 400, 500, 600)
SETTLE_CYCLES = 40
CYCLES = 16

# The compression compares the transient's gain with the AC gain, so the integration error of
# the transient must stay far below the smallest compression. A step of a thousandth of a
# period reads 0.0001 dB from the finest step at 20 mVpp, where period/100 reads 0.003 dB.
STEPS_PER_PERIOD = 1000

# The tone is sized again from the output, up to ATTEMPTS tones in all, while the output
# misses its level by more than LEVEL_TOLERANCE.
LEVEL_TOLERANCE = 0.02
ATTEMPTS = 4

TESTER = ["xtester inp inn tone yarnel_tester"]


def small_signal(folder, params, codes, vdd):
    """f0 and Q of the compiled model through the tester source."""
    lines = recordlib.model_lines(params, *codes, vdd) + TESTER + ["Vtone tone 0 dc 0 ac 1"]
    control = ["ac dec 4000 1meg 4meg", "let gain = mag(v(outp) - v(outn))", "wrdata ac.txt gain"]
    recordlib.run_model_deck(folder, "ac", "yarnel model AC through the tester", lines, control)
    data = sim.table(pathlib.Path(folder) / "ac.txt", 1)
    return measure.f0_q_from_ac(data[:, 0], data[:, 1])


def tone(folder, name, params, codes, vdd, f0, amplitude):
    """Small-signal gain at f0, then the settled output for a tone of the given amplitude."""
    period = 1.0 / f0
    step = period / STEPS_PER_PERIOD
    stop = (SETTLE_CYCLES + CYCLES) * period
    lines = (recordlib.model_lines(params, *codes, vdd) + TESTER
             + [f"Vtone tone 0 dc 0 ac 1 sin(0 {amplitude:.8g} {f0:.8g})",
                recordlib.TOLERANCES])
    control = [f"ac lin 1 {f0:.8g} {f0:.8g}",
               "let small = mag(v(outp) - v(outn))",
               'echo "small_signal_gain = $&small"',
               f"tran {step:.6g} {stop:.8g} 0 {step:.6g}",
               "let vout = v(outp) - v(outn)",
               f"wrdata {name}.txt vout"]
    log = recordlib.run_model_deck(folder, name, "yarnel model tone at f0", lines, control)
    gain = sim.figures(log, ["small_signal_gain"])["small_signal_gain"]
    data = sim.table(pathlib.Path(folder) / f"{name}.txt", 1)
    return gain, data[:, 0], data[:, 1]


def level_point(folder, corner, params, codes, vdd, f0, gain_estimate, level_mvpp):
    target = level_mvpp / 1e3
    amplitude = target / 2.0 / gain_estimate
    seen = []
    for attempt in range(ATTEMPTS):
        name = f"tone_{level_mvpp}mv_{attempt}"
        print(f"  {corner}: {level_mvpp} mVpp, tone {amplitude * 1e3:.4f} mV", flush=True)
        gain, time, vout = tone(folder, name, params, codes, vdd, f0, amplitude)
        start = time[-1] - CYCLES / f0
        output_pp = 2.0 * measure.amplitude(time, vout, start, time[-1])
        if abs(output_pp / target - 1.0) <= LEVEL_TOLERANCE:
            break

        # A larger tone that gives less output means the model is past its largest output.
        if any(amplitude > before and output_pp <= output for before, output in seen):
            largest = max(output for _, output in seen + [(amplitude, output_pp)])
            raise recordlib.RecordError(f"{corner}: the output falls as the tone grows, and {level_mvpp} mVpp "
                                        f"is out of reach (largest {largest * 1e3:.1f} mVpp)")
        seen.append((amplitude, output_pp))
        amplitude *= target / output_pp
    else:
        raise recordlib.RecordError(f"{corner}: the output reached {output_pp * 1e3:.2f} mVpp "
                                    f"against {level_mvpp} mVpp after {ATTEMPTS} tones")
    fundamental = recordlib.harmonic_amplitudes(time, vout, f0, CYCLES)[1]
    return {
        "corner": corner,
        "level_mvpp": level_mvpp,
        "output_mvpp": round(output_pp * 1e3, 3),
        "tone_mv_peak": round(amplitude * 1e3, 5),
        "small_signal_gain": round(gain, 6),
        "hd3_dbc": round(measure.hd3_dbc(time, vout, f0, CYCLES), 2),
        "compression_db": round(recordlib.compression_db(fundamental, amplitude, gain), 4),
    }


def run_corner(work, corner, params, failures):
    vdd, temperature = recordlib.CORNER_POINTS[corner]
    folder = work / corner
    settings = trim.TrimSettings()

    # trim the model part with the twin as an exact tester
    print(f"{corner}: trim on the twin", flush=True)
    try:
        result = trim.trim(recordlib.twin_tester(params, settings.frequencies_hz), settings)
    except trim.TrimError as error:
        failures.append({"corner": corner, "stage": "trim", "message": str(error)})
        print(f"{corner}: trim refused the part: {error}", flush=True)
        return None, []
    codes = (result.f0_code, result.q_code)
    twin_f0, twin_q = recordlib.twin_f0_q(params, *codes)
    print(f"{corner}: codes f0 {codes[0]} Q {codes[1]} after {result.measurement_count} measurements, "
          f"twin f0 {twin_f0 / 1e6:.4f} MHz Q {twin_q:.3f}", flush=True)

    # compiled model's own resonance
    f0, q = small_signal(folder, params, codes, vdd)
    print(f"{corner}: compiled model f0 {f0 / 1e6:.4f} MHz Q {q:.3f}", flush=True)
    summary = {"vdd": vdd, "temp": temperature, "f0_code": codes[0], "q_code": codes[1],
               "trim_measurements": result.measurement_count,
               "twin_f0_mhz": round(twin_f0 / 1e6, 5), "twin_q": round(twin_q, 4),
               "model_f0_mhz": round(f0 / 1e6, 5), "model_q": round(q, 4)}
    if abs(f0 / twin_f0 - 1) > 1e-3:
        failures.append({"corner": corner, "stage": "model against twin",
                         "message": f"compiled model f0 {f0 / 1e6:.5f} MHz against twin {twin_f0 / 1e6:.5f} MHz"})

    # tone at each level
    gain_estimate = abs(complex(recordlib.model.transfer(params, *codes, [f0])[0]))
    points = []
    for level in LEVELS_MVPP:
        try:
            point = level_point(folder, corner, params, codes, vdd, f0, gain_estimate, level)
        except (recordlib.RecordError, measure.MeasurementError, sim.SimulationError) as error:
            failures.append({"corner": corner, "stage": f"{level} mVpp", "message": str(error)})
            print(f"{corner}: {level} mVpp failed: {error}", flush=True)
            continue
        gain_estimate = point["small_signal_gain"]
        print(f"  {corner}: {point['output_mvpp']:.1f} mVpp, HD3 {point['hd3_dbc']:.2f} dBc, "
              f"compression {point['compression_db']:.3f} dB", flush=True)
        points.append(point)
    return summary, points


def plot(path, record):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 7.5), sharex=True)
    colours = dict(zip(recordlib.CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for corner in recordlib.CORNERS:
        points = [point for point in record["points"] if point["corner"] == corner]
        if not points:
            continue
        level = [point["output_mvpp"] for point in points]
        upper.semilogx(level, [point["hd3_dbc"] for point in points], "o-", color=colours[corner],
                       label=f"{corner}, model")
        lower.semilogx(level, [point["compression_db"] for point in points], "o-", color=colours[corner],
                       label=corner)

    # transistor figures of the CI run at 200 mVpp
    for corner, value in record.get("transistors_hd3_dbc", {}).items():
        upper.plot([200], [value], "s", color=colours.get(corner, "k"), markerfacecolor="none", markersize=9,
                   label=f"{corner}, transistors (CI run)")
    upper.plot([200], [-35], "kx", markersize=9, label="specification at 200 mVpp")
    upper.set_ylabel("HD3 (dBc)")
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(True, which="both", alpha=0.3)
    lower.set_ylabel("gain compression (dB)")
    lower.set_xlabel("differential output (mV peak-to-peak)")
    lower.grid(True, which="both", alpha=0.3)
    lower.set_xlim(15, 700)
    lower.set_xticks([20, 50, 100, 200, 500])
    lower.get_xaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    lower.get_xaxis().set_minor_formatter(matplotlib.ticker.NullFormatter())
    upper.set_title("yarnel model, trimmed, tone at its own f0", fontsize=10)
    note = recordlib.figure_note(record["run"], record["figures_from"], record["parameters"])
    figure.text(0.01, 0.005, note, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True,
                        help="model-bench log, folder of the three corner runs, or 'defaults'")
    parser.add_argument("--ci-run", help="spec folder of a sign-off run, whose hd3 rows are drawn for comparison")
    parser.add_argument("--json", default=str(ROOT / "doc" / "records" / "linearity.json"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "linearity.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "linearity"))
    arguments = parser.parse_args()

    identity = recordlib.run_identity()
    corners, sources = recordlib.corner_parameters(arguments.parameters)
    transistors = {}
    transistors_source = "not given"
    if arguments.ci_run:
        ci_run = pathlib.Path(arguments.ci_run)
        transistors = recordlib.figure_rows(ci_run / "values.csv", "hd3")
        transistors_source = (f"hd3 rows of {recordlib.shown_path(ci_run / 'values.csv')} at 200 mVpp, "
                              f"{recordlib.netlist_kind(ci_run / 'hd3' / 'tt')} (cells.spice of its hd3 run at tt)")
    work = pathlib.Path(arguments.work).resolve()
    failures = []
    summaries = {}
    points = []
    for corner in recordlib.CORNERS:
        if corner not in corners:
            continue
        try:
            summary, corner_points = run_corner(work, corner, corners[corner], failures)
        except (recordlib.RecordError, measure.MeasurementError, sim.SimulationError) as error:
            failures.append({"corner": corner, "stage": "small signal", "message": str(error)})
            print(f"{corner} failed: {error}", flush=True)
            continue
        if summary is not None:
            summaries[corner] = summary
        points += corner_points

    record = {
        "record": "linearity",
        "run": identity,
        "figures_from": "the model, compiled with OpenVAF, in ngspice transient",
        "parameters": sources,
        "conditions": {
            "trim": "yarnel.trim.trim with its default settings, exact readings from the twin",
            "source": "tester source (50 ohm a side through 10 nF), outputs loaded with 0.5 pF",
            "tone": "at the compiled model's own f0 after trim, sized from the small-signal gain "
                    f"and sized again from the output, {ATTEMPTS} tones at most, until within {LEVEL_TOLERANCE:.0%}",
            "settle_cycles": SETTLE_CYCLES,
            "analysed_cycles": CYCLES,
            "steps_per_period": STEPS_PER_PERIOD,
            "compression": "20 log10 of the small-signal gain over the gain of the fundamental, "
                           "positive when the gain drops",
        },
        "corners": summaries,
        "points": points,
        "transistors_hd3_dbc": transistors,
        "transistors_source": transistors_source,
        "failures": failures,
    }
    json_path = pathlib.Path(arguments.json)
    recordlib.write_json(json_path, record, "make linearity (benches/records/linearity.py)")
    plot(arguments.png, record)
    print(f"wrote {json_path} and {arguments.png}", flush=True)
    return recordlib.finish(failures)


if __name__ == "__main__":
    recordlib.run(main)
