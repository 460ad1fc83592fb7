"""Shared pieces of the long records"""

from __future__ import annotations

import csv
import datetime
import json
import math
import numbers
import os
import pathlib
import re
import resource
import subprocess
import sys
import textwrap

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from yarnel import measure, model, sim  # noqa: E402

CORNERS = ("tt", "slow", "fast")

# supply and temperature of each corner of the sign-off
CORNER_POINTS = {"tt": (1.8, 27.0), "slow": (1.62, -40.0), "fast": (1.98, 85.0)}

# The kit's corners move res_high_po by 13.8% and the MIM capacitance by 11.5%. The development
# set scales the typical defaults by them alone, so it is no fit of any corner.
DEVELOPMENT_SPREAD = {"slow": (1.138, 1.115), "fast": (0.862, 0.885)}

# Transient tolerances of the model decks. The model's input zero is an implicit node that
# carries dV/dt of the input pins, and the truncation check on it stalls ngspice at
# femtosecond steps, even at rest, behind the transducer or the tester source. A loose chgtol
# takes that check off, so the maximum step of each deck sets the accuracy.
TOLERANCES = ".options reltol=1e-5 vntol=1e-8 chgtol=1e-10"

# A model run that stalls at tiny steps stores points without end, so its memory is capped.
MEMORY_LIMIT = 1 << 30

PORT_NODES = ("inp", "inn", "outp", "outn", "f0_5", "f0_4", "f0_3", "f0_2", "f0_1", "f0_0",
              "q_4", "q_3", "q_2", "q_1", "q_0", "vdd", "0")


class RecordError(RuntimeError):
    """A record cannot be made from its inputs."""


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise RecordError(f"{name} must be a finite number, got {value!r}")
    return float(value)


# run identity

def run_identity(argv=None) -> dict:
    """Commit of the worktree, whether it has local changes, the command and the time."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "HEAD").strip()
    changed = bool(git("status", "--porcelain").strip())
    argv = sys.argv if argv is None else argv
    command = " ".join(["python3", *argv])
    if os.environ.get("RECORD_MAKE"):
        command = f"{os.environ['RECORD_MAKE']} ({command})"
    return {
        "commit": commit,
        "local_changes": changed,
        "label": commit[:7] + (" with local changes" if changed else ""),
        "command": command,
        "date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
    }


# parameter sources

def netlist_kind(folder) -> str:
    """Which cells of a run folder's cells.spice are extracted and which are schematic."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.exists():
        return "not stated (no cells.spice beside the log)"
    text = cells.read_text(errors="replace")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not names:
        return "not stated (no subcircuit in cells.spice)"
    extracted = [name for name in names
                 if re.search(rf"^\*\s*{re.escape(name)}, extracted", text, re.MULTILINE | re.IGNORECASE)]
    schematic = [name for name in names if name not in extracted]
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "transistors: " + "; ".join(parts)


def _log_corner(path: pathlib.Path):
    header = path.parent / "header.spice"
    if header.exists():
        first = header.read_text(errors="replace").splitlines()[:1]
        if first:
            words = first[0].lstrip("* ").split()
            if words and words[0] in CORNERS:
                return words[0]
    return path.parent.name if path.parent.name in CORNERS else None


def read_log(path, corner=None):
    """Parameters of one model-bench log, with the description of where they came from."""
    path = pathlib.Path(path)
    if path.is_dir():
        path = path / "command.log"
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    found = _log_corner(path)
    if corner is not None and found is not None and found != corner:
        raise RecordError(f"{path} is a run at {found}, not {corner}")
    corner = corner or found
    if corner is None:
        raise RecordError(f"the corner of {path} is not stated by its folder or header.spice")
    try:
        params = model.parameters_from_log(path.read_text(errors="replace"))
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    return corner, params, {"log": shown_path(path), "corner": corner, "fitted_from": netlist_kind(path.parent)}


def development_corners():
    """The typical defaults of the model, and slow and fast sets scaled from them."""
    corners = {"tt": dict(model.DEFAULTS)}
    for corner, (resistance, capacitance) in DEVELOPMENT_SPREAD.items():
        params = dict(model.DEFAULTS)
        for name in ("gm_ref", "gq_ref"):
            params[name] = model.DEFAULTS[name] / resistance
        for name in ("c_bp", "c_lp"):
            params[name] = model.DEFAULTS[name] * capacitance
        corners[corner] = params
    sources = {corner: {"log": None, "corner": corner,
                        "fitted_from": "not fitted: the model's typical defaults"
                                       + ("" if corner == "tt" else
                                          f", gm and gq divided by {DEVELOPMENT_SPREAD[corner][0]} and C"
                                          f" multiplied by {DEVELOPMENT_SPREAD[corner][1]}")}
               for corner in corners}
    return corners, sources


def corner_parameters(source, wanted=CORNERS):
    """Parameters of each wanted corner from 'defaults', a log, or a folder of three runs.

    A folder holds tt/, slow/ and fast/, each with command.log as the model bench leaves it,
    or tt.log, slow.log and fast.log.
    """
    if str(source) == "defaults":
        corners, sources = development_corners()
        return {c: corners[c] for c in wanted}, {c: sources[c] for c in wanted}
    path = pathlib.Path(source)
    if path.is_file():
        corner, params, description = read_log(path)
        if corner not in wanted:
            raise RecordError(f"{path} is a run at {corner}, and this record needs {', '.join(wanted)}")
        return {corner: params}, {corner: description}
    if not path.is_dir():
        raise RecordError(f"{path} is neither a model-bench log nor a folder of them")
    corners, sources = {}, {}
    for corner in wanted:
        candidates = [path / corner / "command.log", path / f"{corner}.log"]
        log = next((candidate for candidate in candidates if candidate.is_file()), None)
        if log is None:
            raise RecordError(f"{path} holds no log of the {corner} corner ({corner}/command.log or {corner}.log)")
        _, corners[corner], sources[corner] = read_log(log, corner)
    return corners, sources


# corner spread and mismatch

def draw_process(generator, sigma=1.0 / 3.0, limit=1.0) -> float:
    """One process coordinate: normal with sigma, clipped at plus and minus limit."""
    sigma = _finite(sigma, "sigma")
    limit = _finite(limit, "limit")
    if sigma <= 0 or limit <= 0:
        raise RecordError("sigma and limit must be positive")
    return float(np.clip(generator.normal(0.0, sigma), -limit, limit))


def interpolate_corners(corners, coordinate) -> dict:
    """Parameters at a process coordinate from -1 (slow) through 0 (tt) to +1 (fast).

    A parameter positive at all three corners is interpolated in its logarithm, any other
    linearly, each between tt and the corner on the coordinate's side.
    """
    coordinate = _finite(coordinate, "coordinate")
    if not -1.0 <= coordinate <= 1.0:
        raise RecordError(f"process coordinate {coordinate} lies outside -1 to 1")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise RecordError(f"the corner spread needs the {', '.join(missing)} set")
    names = set(corners["tt"])
    for corner in CORNERS:
        if set(corners[corner]) != names:
            raise RecordError(f"the {corner} set does not hold the same parameters as tt")
    side = corners["slow"] if coordinate < 0 else corners["fast"]
    weight = abs(coordinate)
    result = {}
    for name in corners["tt"]:
        values = [_finite(corners[corner][name], f"{corner} {name}") for corner in CORNERS]
        centre = values[0]
        end = _finite(side[name], name)
        if all(value > 0 for value in values):
            result[name] = math.exp((1 - weight) * math.log(centre) + weight * math.log(end))
        else:
            result[name] = (1 - weight) * centre + weight * end
    return result


def apply_mismatch(params, f0_factor, q_damping_factor) -> dict:
    """A part's own f0 and Q: both node capacitances divided by f0_factor, gq_ref scaled."""
    f0_factor = _finite(f0_factor, "f0_factor")
    q_damping_factor = _finite(q_damping_factor, "q_damping_factor")
    if f0_factor <= 0 or q_damping_factor <= 0:
        raise RecordError("mismatch factors must be positive")
    part = dict(params)
    part["c_bp"] = params["c_bp"] / f0_factor
    part["c_lp"] = params["c_lp"] / f0_factor
    part["gq_ref"] = params["gq_ref"] * q_damping_factor
    return part


def f0_sigma_from_values(path) -> dict:
    """Relative f0 sigma of the reach_top and reach_bottom rows of a values.csv.

    Each row gives mean - 3 sigma and mean + 3 sigma of f0 over the mismatch samples.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    rows = {"reach_top": [], "reach_bottom": []}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row and value columns")
        for entry in reader:
            if entry["row"] in rows:
                try:
                    rows[entry["row"]].append(float(entry["value"]))
                except (TypeError, ValueError):
                    raise RecordError(f"{path}: {entry['row']} holds {entry['value']!r}, not a number") from None
    result = {}
    for name, values in rows.items():
        if len(values) != 2:
            raise RecordError(f"{path} holds {len(values)} values of {name}, not its two 3-sigma ends")
        low, high = sorted(values)
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise RecordError(f"{path}: {name} ends {values} are not two increasing positive numbers")
        mean = 0.5 * (low + high)
        result[name] = {"low": low, "high": high, "mean": mean, "sigma_relative": (high - low) / 6.0 / mean}
    return result


def figure_rows(path, row) -> dict:
    """One figure of a values.csv at each corner of the sign-off, by corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row, where and value columns")
        for entry in reader:
            if entry["row"] != row:
                continue
            corner = (entry["where"] or "").split()[:1]
            if not corner or corner[0] not in CORNERS or corner[0] in found:
                raise RecordError(f"{path}: {row} at {entry['where']!r} is not one corner of {', '.join(CORNERS)}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: {row} holds {entry['value']!r}, not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {row} at {corner[0]} is {value}")
            found[corner[0]] = value
    if set(found) != set(CORNERS):
        raise RecordError(f"{path} holds {row} at {', '.join(sorted(found)) or 'no corner'}, not at every corner")
    return {corner: found[corner] for corner in CORNERS}


Q_ANCHOR = re.compile(r"^q_end\s*=\s*(\S+)\s*$", re.MULTILINE)


def q_sigma_from_samples(run_folder, benches=("dac_top", "dac_bottom"), minimum=3) -> dict:
    """Relative sigma of the Q anchor (q_end) over the mismatch samples of each DAC bench."""
    run_folder = pathlib.Path(run_folder)
    result = {}
    for bench in benches:
        folders = sorted((run_folder / bench).glob("*sample_*"))
        if len(folders) < minimum:
            raise RecordError(f"{run_folder / bench} holds {len(folders)} sample runs, fewer than {minimum}")
        values = []
        for folder in folders:
            log = folder / "command.log"
            if not log.is_file():
                raise RecordError(f"{log} does not exist")
            found = Q_ANCHOR.findall(log.read_text(errors="replace"))
            if len(found) != 1:
                raise RecordError(f"{log} prints q_end {len(found)} times, not once")
            try:
                value = float(found[0])
            except ValueError:
                raise RecordError(f"{log}: q_end = {found[0]} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise RecordError(f"{log}: q_end = {found[0]} is not a positive number")
            values.append(value)
        values = np.array(values)
        mean = float(values.mean())
        sigma = float(values.std(ddof=1))
        result[bench] = {"samples": int(values.size), "mean": mean, "sigma": sigma, "sigma_relative": sigma / mean}
    return result


# signals

def _record(time_s, value, minimum=4):
    t = np.asarray(time_s, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise RecordError("time and values must be one-dimensional and of one length")
    if t.size < minimum:
        raise RecordError(f"a record needs {minimum} or more points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RecordError("the record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise RecordError("time is not strictly increasing")
    return t, v


def harmonic_amplitudes(time_s, value, frequency_hz, cycles, harmonics=(1, 3), points_per_period=256):
    """Peak amplitude of each harmonic of frequency_hz over the last whole cycles of a record."""
    t, v = _record(time_s, value)
    frequency = _finite(frequency_hz, "frequency_hz")
    if frequency <= 0:
        raise RecordError("frequency_hz must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise RecordError(f"cycles must be a positive whole number, got {cycles!r}")
    span = cycles / frequency
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise RecordError(f"record of {t[-1] - t[0]:g} s is shorter than {cycles} cycles")

    # resample the last whole cycles
    points = cycles * points_per_period
    if max(harmonics) >= points_per_period // 2:
        raise RecordError("a harmonic lies above half the resampling rate")
    grid = start + span * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, t, v))
    return {harmonic: 2.0 * abs(spectrum[harmonic * cycles]) / points for harmonic in harmonics}


def compression_db(output_amplitude, input_amplitude, small_signal_gain) -> float:
    """Gain compression in dB, positive when the large-signal gain lies below the small-signal gain."""
    output_amplitude = _finite(output_amplitude, "output_amplitude")
    input_amplitude = _finite(input_amplitude, "input_amplitude")
    small_signal_gain = _finite(small_signal_gain, "small_signal_gain")
    if output_amplitude <= 0 or input_amplitude <= 0 or small_signal_gain <= 0:
        raise RecordError("amplitudes and the small-signal gain must be positive")
    return 20.0 * math.log10(input_amplitude * small_signal_gain / output_amplitude)


def spectrum_per_bin(time_s, value, step_s):
    """Frequencies and RMS value in each bin of the whole record, resampled at step_s.

    A tone on a bin reads its RMS value, and white noise of one-sided density S reads
    sqrt(S / (N step_s)), so noise in a bin compares with it directly. No window is applied,
    so the record must start and end quiet.
    """
    t, v = _record(time_s, value)
    step = _finite(step_s, "step_s")
    if step <= 0:
        raise RecordError("step_s must be positive")
    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12)))
    if count < 4:
        raise RecordError("the record holds fewer than four steps")
    grid = t[0] + step * np.arange(count)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:] *= math.sqrt(2.0)
    if count % 2 == 0:
        spectrum[-1] /= math.sqrt(2.0)
    return np.fft.rfftfreq(count, step), spectrum


# noise

def _density(frequency_hz, density):
    f = np.asarray(frequency_hz, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or d.ndim != 1 or f.size != d.size or f.size < 2:
        raise RecordError("a noise density needs two or more points, one density per frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise RecordError("the noise density holds NaN or infinity")
    if np.any(f <= 0) or np.any(d <= 0):
        raise RecordError("noise frequencies and densities must be positive")
    if np.any(np.diff(f) <= 0):
        raise RecordError("noise frequencies are not strictly increasing")
    return f, d


def density_at(frequency_hz, density, at_hz):
    """Noise density at the given frequencies, interpolated on log density against log frequency."""
    f, d = _density(frequency_hz, density)
    at = np.asarray(at_hz, dtype=float)
    if not np.all(np.isfinite(at)) or np.any(at < f[0] * (1 - 1e-9)) or np.any(at > f[-1] * (1 + 1e-9)):
        raise RecordError(f"the noise density covers {f[0]:g} to {f[-1]:g} Hz only")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(d)))


def integrated_noise(frequency_hz, density, low_hz, high_hz) -> float:
    """RMS noise from low_hz to high_hz of a density in units per root hertz.

    The power density is taken as a power law between neighbouring points, which is exact
    for white, 1/f and f^2 noise on any grid.
    """
    f, d = _density(frequency_hz, density)
    low = _finite(low_hz, "low_hz")
    high = _finite(high_hz, "high_hz")
    if not low < high:
        raise RecordError(f"band {low:g} to {high:g} Hz is empty")
    inside = f[(f > low) & (f < high)]
    edges = np.concatenate(([low], inside, [high]))
    power = density_at(f, d, edges) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def noise_in_bin(frequency_hz, density, at_hz, bin_width_hz):
    """RMS noise in one FFT bin of width bin_width_hz centred at each frequency of at_hz."""
    width = _finite(bin_width_hz, "bin_width_hz")
    if width <= 0:
        raise RecordError("the bin width must be positive")
    return density_at(frequency_hz, density, at_hz) * math.sqrt(width)


# yield tallies

def tally(outcomes, f0_limits_hz, q_limits, bound) -> dict:
    """Counts of a trim run over many parts.

    Each outcome is a dict with accepted (bool), measurements (whole number) and, for an
    accepted part, the true f0_hz and q at its final codes. A part is inside when it is
    accepted and both lie within their limits; an accepted part outside is an escape.
    """
    if isinstance(bound, bool) or not isinstance(bound, numbers.Integral) or bound < 1:
        raise RecordError(f"the measurement bound must be a positive whole number, got {bound!r}")
    (f0_low, f0_high), (q_low, q_high) = f0_limits_hz, q_limits
    if not (f0_low < f0_high and q_low < q_high):
        raise RecordError("each pair of limits must be increasing")
    outcomes = list(outcomes)
    if not outcomes:
        raise RecordError("no parts to tally")

    accepted = refused = inside = escapes = over_bound = 0
    histogram = {"accepted": [0] * (bound + 1), "refused": [0] * (bound + 1)}
    for index, outcome in enumerate(outcomes):
        try:
            taken = outcome["measurements"]
            passed = outcome["accepted"]
        except (KeyError, TypeError):
            raise RecordError(f"part {index} has no accepted or measurements entry") from None
        if not isinstance(passed, (bool, np.bool_)):
            raise RecordError(f"part {index}: accepted is {passed!r}, not true or false")
        if isinstance(taken, bool) or not isinstance(taken, numbers.Integral) or taken < 0:
            raise RecordError(f"part {index}: {taken!r} measurements is not a whole number")
        if taken > bound:
            over_bound += 1
        else:
            histogram["accepted" if passed else "refused"][taken] += 1
        if not passed:
            refused += 1
            continue
        accepted += 1
        f0 = _finite(outcome.get("f0_hz"), f"part {index} f0_hz")
        q = _finite(outcome.get("q"), f"part {index} q")
        if f0_low <= f0 <= f0_high and q_low <= q <= q_high:
            inside += 1
        else:
            escapes += 1
    parts = len(outcomes)
    return {
        "parts": parts,
        "accepted": accepted,
        "refused": refused,
        "inside": inside,
        "escapes": escapes,
        "fraction_inside": inside / parts,
        "fraction_refused": refused / parts,
        "measurement_bound": int(bound),
        "over_bound": over_bound,
        "histogram": histogram,
    }


# the twin as tester and judge

# fine sweep of the judge, 4001 points from 1 to 4 MHz
FINE_SWEEP_HZ = np.logspace(math.log10(1.0e6), math.log10(4.0e6), 4001)


def twin_f0_q(params, f0_code, q_code, frequencies_hz=FINE_SWEEP_HZ):
    """True f0 and Q of a model part at its codes, from a fine sweep of the twin."""
    gain = np.abs(model.transfer(params, f0_code, q_code, np.asarray(frequencies_hz, dtype=float)))
    return measure.f0_q_from_ac(frequencies_hz, gain)


def twin_tester(params, frequencies_hz, reading_errors_db=None):
    """measure(f0_code, q_code) for the production trim, read from the twin.

    reading_errors_db(count), when given, returns the error in dB of each reading.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)

    def measure_codes(f0_code, q_code):
        gains = np.abs(model.transfer(params, f0_code, q_code, frequencies))
        if reading_errors_db is not None:
            gains = gains * 10.0 ** (np.asarray(reading_errors_db(frequencies.size)) / 20.0)
        return list(zip(frequencies.tolist(), gains.tolist()))

    return measure_codes


# model runs

def model_lines(params, f0_code, q_code, vdd):
    """The compiled model as the macro in a bench: codes on pins, supply, 0.5 pF loads."""
    return [
        f".param vdd={vdd:g}",
        f".param f0code={int(f0_code)} qcode={int(q_code)}",
        model.card(params),
        "Vsup vdd 0 {vdd}",
        "xpins f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 vdd 0 yarnel_pins f0code={f0code} qcode={qcode}",
        model.instance("dut", list(PORT_NODES)),
        "xload outp outn yarnel_load",
    ]


def _cap_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


def run_model_deck(folder, name, title, lines, control):
    """Write and run one ngspice deck on the compiled model; return its log."""
    try:
        loader = model.osdi_control()
    except ValueError as error:
        raise RecordError(str(error)) from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    includes = [f".include {ROOT / 'spice' / 'transducer.spice'}", f".include {ROOT / 'benches' / 'fixture.spice'}"]
    text = "\n".join([title, *includes, ".options num_threads=1", *lines, loader, ".control",
                      *control, ".endc", ".end", ""])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          preexec_fn=_cap_memory)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RecordError(f"{deck} exited {done.returncode}; see {name}.log")
    try:
        sim.check_log(log)
    except sim.SimulationError as error:
        raise RecordError(f"{deck}: {error}") from None
    return log


# output files

def shown_path(path) -> str:
    """A path as the record prints it, relative to the project where it lies inside."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_json(path, record, generator):
    """Write a record whose first line says that it is generated, and by what."""
    text = json.dumps(record, indent=1)
    if not text.startswith("{\n"):
        raise RecordError("a record must be a JSON object")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"generated": ' + json.dumps(f"generated by {generator}; do not edit") + ",\n" + text[2:] + "\n")


# figure labels

def parameter_note(sources) -> str:
    """Where the parameters of a record came from, in a few words for a figure."""
    origins = sorted({source["fitted_from"] for source in sources.values()})
    if any(origin.startswith("not fitted") for origin in origins):
        return "parameters: the model's typical defaults and the development spread, not fitted"
    return "parameters fitted from " + " and ".join(origins)


def figure_note(identity, source, sources=None) -> str:
    """The run, the source of the figures and of the parameters, wrapped for a figure's foot."""
    note = f"run {identity['label']}, {identity['date'][:16].replace('T', ' ')}; {source}"
    if sources is not None:
        note = f"{note}; {parameter_note(sources)}"
    return "\n".join(textwrap.wrap(note, 125))


# ending a record

def finish(failures):
    """Exit status of a record: 1 when it kept failures, which its make target then reports."""
    if failures:
        print(f"{len(failures)} failures, kept in the record", flush=True)
        return 1
    return 0


def run(main):
    """Run a record's main, and exit 2 with the reason when no record could be written."""
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"no record: {error}", file=sys.stderr)
        sys.exit(2)
