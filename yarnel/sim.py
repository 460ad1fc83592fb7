"""ngspice runs for the command benches."""

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|simulation interrupted|aborted|"
                     r"timestep too small|singular matrix|no convergence)",
                     re.IGNORECASE)

# Operating-point messages of ngspice that mean gmin and source stepping both failed. The
# transient fallback that follows can leave the filter in a wrong state, so such a run fails.
# "Dynamic gmin stepping failed" alone is not among them, because true gmin stepping follows.
FALLBACK = re.compile(r"true gmin stepping failed|spice3 gmin stepping failed|"
                      r"source stepping failed|transient op started", re.IGNORECASE)

# A node that the common-mode loops hold within this of VCM; the filter sits about 10 mV low.
COMMON_MODE_BOUND = 0.040

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def operating_point_failures(log):
    """The lines of an ngspice log that show a failed operating point."""
    return [line.strip() for line in log.splitlines() if FALLBACK.search(line)]


def check_log(log):
    """Raise on any sign of a failed run or a failed operating point in an ngspice log."""
    if not log.strip():
        raise SimulationError("the ngspice log is empty")
    for line in log.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(line.strip())

        # ngspice keeps the first of two subcircuits of one name, so a second view of a cell
        # would be dropped with no more than this warning
        if "redefinition of .subckt" in line.lower():
            raise SimulationError(line.strip())
    failures = operating_point_failures(log)
    if failures:
        raise SimulationError(f"the operating point failed: {'; '.join(failures[:3])}")


def check_common_mode(values, bound=COMMON_MODE_BOUND):
    """Raise unless every common-mode error in values (volts) lies within bound of VCM."""
    if not values:
        raise SimulationError("no common-mode figure to check")
    for name, value in values.items():
        if not math.isfinite(value) or abs(value) > bound:
            raise SimulationError(f"{name} is {value * 1e3:.1f} mV from VCM, beyond {bound * 1e3:g} mV, "
                                  "so the filter is not at its operating point")


def environment():
    """Signoff's corner files and cell netlist for this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", folder)):
        if not value:
            raise SimulationError(f"{name} is not set; run this bench through signoff")
        if not pathlib.Path(value).exists():
            raise SimulationError(f"{name} names {value}, which does not exist")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)


def corner():
    """Name, supply and temperature of the corner that signoff set."""
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"corner variables missing or garbled: {error}") from None


def reset_codes():
    """The reset codes, read from spice/yarnel_codes.spice."""
    text = (ROOT / "spice" / "yarnel_codes.spice").read_text()
    codes = {}
    for name in ("f0_reset", "q_reset"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{name} is missing from spice/yarnel_codes.spice")
        codes[name] = int(found.group(1))
    return codes["f0_reset"], codes["q_reset"]


def includes(header, netlist):
    """Include lines shared by every deck of a command bench."""
    files = [header, netlist,
             ROOT / "spice" / "yarnel_codes.spice",
             ROOT / "spice" / "yarnel.spice",
             ROOT / "spice" / "transducer.spice",
             ROOT / "benches" / "fixture.spice"]
    return "\n".join(f".include {path}" for path in files)


def run(folder, name, title, body, header, netlist, at=None):
    """Write and run one deck, returning its log; raise on any sign of failure.

    at = (vdd, temp) moves the run away from the corner's own supply and
    temperature, after the header has set them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    point = ""
    if at is not None:
        point = f".temp {at[1]}\n.param vdd={at[0]}\n"
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{includes(header, netlist)}\n{point}{body}\n.end\n")
    print(f"  ngspice {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{deck} exited {done.returncode}; see {name}.log")
    try:
        check_log(log)
    except SimulationError as error:
        raise SimulationError(f"{deck}: {error}") from None
    return log


def figures(log, names):
    """The named 'name = value' figures of a log, each finite and present."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"figure {name} is missing from the log")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"figure {name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {value}")
        values[name] = value
    return values


def table(path, columns):
    """Columns of an ngspice wrdata file (pairs of x, y for each vector)."""
    import numpy
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * columns} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    return data


def local_environment(folder, process="tt", vdd=1.8, temp=27):
    """Header and netlist for a run outside signoff (the main job), on the extracted core."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    library = kit / "combined" / "sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"the SKY130 models are not at {library}")
    header = folder / "header.spice"
    header.write_text(f"* {process}\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n")
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("yarnel_bias", "yarnel_qdac", "yarnel_buf", "yarnel_inbias")]
    paths.append(ROOT / "build" / "extracted" / "yarnel_core.spice")
    parts = []
    for path in paths:
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make netlists and make extract")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return header, netlist
