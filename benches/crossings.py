#!/usr/bin/env python3
# Block benches at the crossings of the supply, temperature and process ranges

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name, process, resistor and capacitor corner, temperature, supply
CROSSINGS = (
    ("cold_high", "ss", "high", -40, 1.98, "slow and cold at the high supply"),
    ("hot_low", "ff", "low", 85, 1.62, "fast and hot at the low supply"),
    ("ss_rc_low", "ss", "low", -40, 1.62, "slow transistors with low R and C"),
    ("ff_rc_high", "ff", "high", 85, 1.98, "fast transistors with high R and C"),
    ("sf_cold_low", "sf", "nom", -40, 1.62, "slow NMOS, fast PMOS, cold at the low supply"),
    ("fs_cold_low", "fs", "nom", -40, 1.62, "fast NMOS, slow PMOS, cold at the low supply"),
)

# block, deck, and the figures that go into the table
BLOCKS = (
    ("unit", "ota_block.sp", ("vcm", "unit_current", "gm_eff", "avo", "alpha", "cmfb_pm",
                              "cm_offset", "load_sat_margin", "cascode_sat_margin")),
    ("bias", "bias_block.sp", ("i_ref_ua", "i_h_ua", "v_r", "vcm", "vcmi_error_mv", "vg5", "servo_error_mv",
                               "i_supply_ua", "f0_step_max_pct", "f0_span", "loop_pm_min_deg",
                               "startup_settle_us_1u")),
    ("Q DAC", "qdac_block.sp", ("i_q_ua", "vg5q", "iq_step_max_pct", "gq_step_max_pct", "gq_span",
                                "loop_pm_min_deg", "startup_settle_us_1u")),
    ("core", "core_block.sp", ("vcm", "core_current_80", "f0_80", "q_80", "bp_cm_offset_80", "out_cm_80", "sink_margin_80", "bp_cm_pm",
                               "lp_cm_pm", "ring_ratio")),
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def header(process, passives, temp, vdd):
    """The kit's section for the process with the resistor and capacitor corner swapped in."""
    text = (KIT / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.S | re.M).group(1)
    lines = []
    for line in section.splitlines():
        line = line.strip()
        if passives != "nom":
            line = line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
            line = line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {KIT / words[1].strip(chr(34))}")
        elif line.startswith(".lib"):
            lines.append(f".lib {KIT / words[1].strip(chr(34))} {words[2]}")
        elif line.startswith("."):
            lines.append(line)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def deck_at(deck, crossing):
    """A block deck with its corner lines replaced and its includes made absolute."""
    name, process, passives, temp, vdd, _ = crossing
    text = (ROOT / "benches" / deck).read_text()
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"^\.lib .*sky130\.lib\.spice", line) or re.match(r"^\.temp\b", line) \
                or re.match(r"^\.param vdd=", line):
            continue
        body.append(line.replace(".include ../", f".include {ROOT}/"))
    return "\n".join([lines[0], header(process, passives, temp, vdd)] + body) + "\n"


def run_block(block, deck, crossing, folder):
    """Run one block deck at one crossing; return its status and figures."""
    place = folder / f"{deck.removesuffix('.sp')}_{crossing[0]}"
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (place / "deck.sp").write_text(deck_at(deck, crossing))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "deck.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    fallback = "Transient op started" in log
    failed = done.returncode != 0 or fallback or not figures
    reason = ("exit status %d" % done.returncode if done.returncode else
              "operating point fell back to the transient one" if fallback else
              "no figures" if not figures else "")
    print(f"  {block} at {crossing[0]}: {'failed, ' + reason if failed else 'ran'}", flush=True)
    return block, crossing[0], failed, reason, figures


def macro_rows(crossing_name, corner, vdd, temp):
    """The macro's short benches through the sign-off command at a supply and temperature of a corner."""
    results = []
    for bench in ("startup", "offset"):
        out = ROOT / "build" / "crossings" / f"macro_{bench}_{crossing_name}"
        done = subprocess.run(["signoff", "sim", "signoff/yarnel.toml", bench, "--corner", corner,
                               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--samples", "0",
                               "--out", str(out), "-j", "1"],
                              cwd=ROOT, capture_output=True, text=True)
        rows = [line.strip() for line in done.stdout.splitlines() if line.startswith("row ")]
        figures = done.stdout.splitlines()[0].strip() if done.stdout else "no output"
        results.append((bench, done.returncode, rows, figures))
        print(f"  macro {bench} at {crossing_name}: exit {done.returncode}", flush=True)
    return results


def rst_table(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "crossings_results.rst")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    print(f"crossings of the block benches on {commit}", flush=True)
    jobs = [(block, deck, crossing) for block, deck, _ in BLOCKS for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run_block(*job, arguments.folder), jobs))

    # the macro at the two crossings that a corner reaches with another supply and temperature
    macro = {"cold_high": macro_rows("cold_high", "slow", 1.98, -40),
             "hot_low": macro_rows("hot_low", "fast", 1.62, 85)}

    # write the results
    lines = [".. This file is written by benches/crossings.py (make crossings).", "",
             f"Run of ``make crossings`` on commit {commit}, "
             f"{datetime.date.today().isoformat()}, schematic netlists.", ""]
    for block, deck, wanted in BLOCKS:
        found = [result for result in results if result[0] == block]
        names = wanted or sorted({name for result in found for name in result[4]})[:12]
        rows = [["figure"] + [crossing[0] for crossing in CROSSINGS]]
        rows.append(["deck ran"] + ["no" if result[2] else "yes" for result in found])
        for name in names:
            rows.append([name] + [f"{result[4][name]:.4g}" if name in result[4] else "-" for result in found])
        lines += [f"{block} (``benches/{deck}``)", "~" * (len(block) + len(deck) + 13), "", rst_table(rows), ""]
        for result in found:
            if result[2]:
                lines.append(f"- At {result[1]} the deck failed: {result[3]}.")
        lines.append("")
    lines += ["macro (``signoff sim``)", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
    for name, benches in macro.items():
        for bench, status, rows, figures in benches:
            lines.append(f"- {bench} at {name}, exit status {status}: " + (" ".join(rows) or figures))
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
