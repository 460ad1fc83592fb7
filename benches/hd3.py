"""Third harmonic at f0 with a 200 mV peak-to-peak differential output."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import benchlib, measure, sim, trim  # noqa: E402

TARGET_PP = 0.200
SETTLE_CYCLES = 24
CYCLES = 16


def tone(folder, header, netlist, codes, f0, amplitude, attempt):
    period = 1.0 / f0
    stop = (SETTLE_CYCLES + CYCLES) * period
    body = (benchlib.codes_line(*codes) + benchlib.MACRO
            + "xtester inp inn tone yarnel_tester\n"
            + f"Vtone tone 0 sin(0 {amplitude:.6g} {f0:.6g})\n"
            + ".options reltol=1e-5 vntol=1e-8\n.control\n"
            + f"tran {period / 200:.4g} {stop:.6g} 0 {period / 200:.4g}\n"
            + "let vout = v(outp) - v(outn)\n"
            + f"wrdata tone_{attempt}.txt vout\n.endc")
    sim.run(folder, f"tone_{attempt}", "yarnel tone at f0", body, header, netlist)
    data = sim.table(pathlib.Path(folder) / f"tone_{attempt}.txt", 1)
    time, vout = data[:, 0], data[:, 1]
    start = SETTLE_CYCLES * period
    peak_to_peak = 2 * measure.amplitude(time, vout, start, stop)
    return time, vout, peak_to_peak


def main():
    header, netlist, folder = sim.environment()
    try:
        result, _, _ = benchlib.trim_part(folder, header, netlist)
    except trim.TrimError as error:
        print(f"trim refused the part: {error}", flush=True)
        return 1
    codes = (result.f0_code, result.q_code)

    # Size the tone from the gain at f0, then correct it once from the output.
    f0, _, curve = benchlib.response(folder, "corner", header, netlist, *codes)
    gain = float(curve[abs(curve[:, 0] - f0).argmin(), 1])
    amplitude = TARGET_PP / 2 / gain
    for attempt in range(2):
        print(f"tone {amplitude * 1e3:.2f} mV at {f0 / 1e6:.4f} MHz", flush=True)
        time, vout, peak_to_peak = tone(folder, header, netlist, codes, f0, amplitude, attempt)
        if abs(peak_to_peak / TARGET_PP - 1) < 0.03:
            break
        amplitude *= TARGET_PP / peak_to_peak
    else:
        print(f"output {peak_to_peak * 1e3:.1f} mVpp missed 200 mVpp after two tones")
        return 1
    print(f"vout_pp_mv = {peak_to_peak * 1e3:.2f}")
    print(f"hd3_dbc = {measure.hd3_dbc(time, vout, f0, CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
