#!/usr/bin/env python3
# yarnel datasheet from a sign-off run

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from yarnel.trim import DESIGN_FILE, TrimError, TrimSettings, fit_bandpass  # noqa: E402

RECORDS = ("linearity", "spectrum", "yield")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STARTUP_SIGNALS = ("time", "i_supply", "v_cm", "v_cmi", "v_out")
STARTUP_RAMPS = ("1u", "1m")
STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout))?(?: \((stretch)\))?$")
NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# short names of the rows, where a row without one shows its own words
LABELS = {
    "function_tt": "Selectivity at the reset codes",
    "function": "Selectivity after trim",
    "f0_trimmed": "f0 after trim",
    "q_trimmed": "Q after trim",
    "f0_drift": "f0 drift, codes held",
    "f0_drift_stretch": "f0 drift, codes held (stretch)",
    "offset": "Output offset, before trim",
    "hd3": "HD3 at 200 mVpp",
    "hd3_stretch": "HD3 at 200 mVpp (stretch)",
    "power": "Supply power",
    "model_f0": "Model f0 against transistors",
    "loop_stability": "Least phase margin",
    "startup": "Start-up time",
    "startup_cm": "BP and LP common modes after start-up, against VCM",
    "startup_vcmi": "VCMI after start-up, against VCM",
    "startup_supply": "Supply current after start-up, against the operating point",
    "q_dac_beta": "Q DAC exponent β at the reset Q code",
    "output_cm": "Output common mode",
    "output_cm_cold": "Output common mode at -40 °C and 1.62 V",
    "pins_settle": "Pins' common mode within 1% after power-up, tester fixture",
    "code_wait": "Pins' common mode within 3 mV after an f0 code change, tester fixture",
    "f0_step": "Largest f0 step",
    "q_step": "Largest Q step",
    "reach_top": "f0 at f0 code 63",
    "reach_bottom": "f0 at f0 code 0",
    "f0_step_mismatch_slow": "Largest f0 step, mismatch",
    "f0_step_mismatch_fast": "Largest f0 step, mismatch",
    "q_step_mismatch_slow": "Largest Q step at f0 code 63, mismatch",
    "q_step_mismatch_fast": "Largest Q step at f0 code 0, mismatch",
    "node_parasitic": "Node capacitance beyond the MIM units",
    "bp_balance": "BPP less BPN capacitance",
    "lp_balance": "LPP less LPN capacitance",
}


class DatasheetError(Exception):
    pass


# configuration

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: tuple | None
    samples: int | None
    at: dict


@dataclasses.dataclass(frozen=True)
class Config:
    name: str
    corners: tuple
    rows: tuple
    drawn: tuple
    schematic: tuple


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def load_config(path):
    """The corners, rows and netlists of one signoff configuration, with its included limits."""
    path = Path(path)
    own = read_toml(path)
    parts = []
    if "include" in own:
        candidates = [ROOT / own["include"], path.parent / Path(own["include"]).name]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise DatasheetError(f"{path} includes {own['include']}, which is not there")
        parts.append(read_toml(found))
    parts.append(own)

    corners = tuple(corner for part in parts for corner in part.get("corner", []))
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
                raise DatasheetError(f"{path} has a row without a name, figure or limit: {spec}")
            corner_list = spec.get("corners")
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), spec["figure"], spec.get("min"),
                            spec.get("max"), spec.get("unit", ""), bool(spec.get("stretch", False)),
                            tuple(corner_list) if corner_list else None, spec.get("samples"), spec.get("at", {})))

    # cells drawn and extracted, and cells simulated from their schematics
    library = own.get("library", {})
    cells = list(library.get("cells", []))
    drawn = {cell["name"] for cell in own.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(cells)
    return Config(path.stem, corners, tuple(rows), tuple(cell for cell in cells if cell in drawn),
                  tuple(cell for cell in cells if cell not in drawn))


# run tables

def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        raise DatasheetError(f"not a table line: {line}")
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Rows of signoff's table.md in order."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not have signoff's table columns")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path} line {number} has {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    condition: str
    value: float
    unit: str


def read_values(path, corner_names):
    """Every figure of signoff's values.csv, with its corner and condition."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise DatasheetError(f"{path} has columns {reader.fieldnames}, not {VALUE_COLUMNS}")
            entries = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    values = []
    for number, entry in enumerate(entries, 2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} line {number}: {entry['row']} has value {entry['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {entry['row']} has value {entry['value']}")
        where = entry["where"] or ""
        corner = re.match(r"[^\s,]*", where).group(0)
        if corner not in corner_names:
            raise DatasheetError(f"{path} line {number}: {entry['row']} is at '{where}', which names no corner")
        values.append(Value(entry["row"], corner, where[len(corner):].lstrip(", ").strip(), value, entry["unit"]))
    return values


def limits_of(text):
    low = re.search(r"at least (-?[\d.]+(?:e-?\d+)?)", text)
    high = re.search(r"at most (-?[\d.]+(?:e-?\d+)?)", text)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def margin(value, low, high):
    if low is None and high is None:
        raise DatasheetError("a worst figure needs a limit")
    candidates = []
    if low is not None:
        candidates.append(value - low)
    if high is not None:
        candidates.append(high - value)
    return min(candidates)


def worst(entries, low, high):
    """The entry nearest to failing its limits, or furthest past them; the first of equals."""
    if not entries:
        raise DatasheetError("no figure to pick a worst from")
    return min(entries, key=lambda entry: margin(entry.value, low, high))


@dataclasses.dataclass(frozen=True)
class Characteristic:
    row: Row
    status: str
    corners: tuple
    per_corner: dict
    worst: Value | None
    points: int = 1


def characteristics(config, table, values, unmeasured=()):
    """Each row of the configuration with its worst figure at each corner, checked against table.md."""
    names = [corner["name"] for corner in config.corners]
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    unknown = set(by_row) - {row.name for row in config.rows}
    if unknown:
        raise DatasheetError(f"values.csv holds rows that {config.name} lacks: {', '.join(sorted(unknown))}")

    # Two rows may share their words, so table.md is read in the configuration's order.
    if len(table) != len(config.rows):
        raise DatasheetError(f"table.md holds {len(table)} rows and {config.name} {len(config.rows)}")
    result = []
    for row, entry in zip(config.rows, table):
        if entry["Row"] != row.about:
            raise DatasheetError(f"row {row.name} of {config.name} is missing from table.md, which has "
                                 f"'{entry['Row']}' in its place")
        status = STATUS.match(entry["Status"])
        if status is None:
            raise DatasheetError(f"row {row.name} has status '{entry['Status']}'")
        if bool(status.group(2)) != row.stretch:
            raise DatasheetError(f"row {row.name} is {'not ' if not row.stretch else ''}a stretch row, "
                                 f"but table.md says '{entry['Status']}'")
        if limits_of(entry["Limit"]) != (row.low, row.high):
            raise DatasheetError(f"row {row.name} has limit '{entry['Limit']}' in table.md, "
                                 f"not {row.low} to {row.high}")
        if entry["Unit"] != row.unit:
            raise DatasheetError(f"row {row.name} is in '{entry['Unit']}' in table.md, not '{row.unit}'")
        expected = tuple(name for name in names if row.corners is None or name in row.corners)
        entries = by_row.get(row.name, [])

        # a row that did not run
        if status.group(1) == "not measured":
            if entries:
                raise DatasheetError(f"row {row.name} is not measured in table.md but has values")
            if row.name not in unmeasured:
                raise DatasheetError(f"row {row.name} was not measured in this run")
            result.append(Characteristic(row, "not measured", expected, {}, None))
            continue

        # worst at each corner, then over the corners
        per_corner = {}
        for value in entries:
            if value.corner not in expected:
                raise DatasheetError(f"row {row.name} has a value at {value.corner}, which the row does not name")
            if value.unit != row.unit:
                raise DatasheetError(f"row {row.name} has a value in '{value.unit}', not '{row.unit}'")
        for corner in expected:
            here = [value for value in entries if value.corner == corner]
            if not here:
                raise DatasheetError(f"row {row.name} has no value at corner {corner}")
            per_corner[corner] = worst(here, row.low, row.high)
        overall = worst([per_corner[corner] for corner in expected], row.low, row.high)

        # the run's own table must agree
        try:
            printed = float(entry["Worst"])
        except ValueError:
            raise DatasheetError(f"row {row.name} has worst figure '{entry['Worst']}' in table.md") from None
        if not math.isclose(printed, overall.value, rel_tol=5e-4, abs_tol=1e-9):
            raise DatasheetError(f"row {row.name}: table.md gives {printed} as worst, values.csv {overall.value}")
        if not entry["Where"].startswith(overall.corner):
            raise DatasheetError(f"row {row.name}: table.md puts the worst at '{entry['Where']}', "
                                 f"values.csv at {overall.corner}")
        met = margin(overall.value, row.low, row.high) >= 0
        if met != (status.group(1) == "met"):
            raise DatasheetError(f"row {row.name}: table.md says {status.group(1)}, but {overall.value} is "
                                 f"{'inside' if met else 'outside'} its limits")
        points = max(len({value.condition for value in entries if value.corner == corner}) for corner in expected)
        result.append(Characteristic(row, "met" if met else "missed", expected, per_corner, overall, points))
    return result


# steps bench

@dataclasses.dataclass(frozen=True)
class Steps:
    f0_mhz: tuple
    q: tuple
    figures: dict


def name_values(text, source):
    """Every 'name = value' line, each value a number."""
    found = {}
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{source}: '{line.strip()}' has no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: '{line.strip()}' is not finite")
        if match.group(1) in found:
            raise DatasheetError(f"{source} prints {match.group(1)} twice")
        found[match.group(1)] = value
    return found


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def largest_step_pct(values):
    values = np.asarray(values, dtype=float)
    return float(np.max(np.abs(values[1:] / values[:-1] - 1.0)) * 100.0)


def read_steps(folder, f0_reset, f0_codes=64, q_codes=32):
    """f0 of every f0 code and Q of every Q code, as benches/steps.py prints them."""
    log = Path(folder) / "command.log"
    text = read_text(log)
    f0 = {}
    q = {}
    for line in text.splitlines():
        match = re.match(r"^\s*f0 code\s+(\d+):\s+(\S+) MHz\s*$", line)
        if match:
            f0[int(match.group(1))] = match.group(2)
        match = re.match(r"^\s*Q code\s+(\d+):\s+(.*)$", line)
        if match:
            q[int(match.group(1))] = match.group(2).split()
    if sorted(f0) != list(range(f0_codes)):
        raise DatasheetError(f"{log} gives f0 at {len(f0)} f0 codes, not the {f0_codes} codes 0 to {f0_codes - 1}")
    if sorted(q) != list(range(q_codes)):
        raise DatasheetError(f"{log} gives Q at {len(q)} Q codes, not the {q_codes} codes 0 to {q_codes - 1}")
    try:
        f0_mhz = tuple(float(f0[code]) for code in range(f0_codes))
        q_table = tuple(tuple(float(value) for value in q[code]) for code in range(q_codes))
    except ValueError as error:
        raise DatasheetError(f"{log}: {error}") from None
    if any(len(columns) != 3 for columns in q_table):
        raise DatasheetError(f"{log}: every Q code needs three columns (f0 codes 63, reset and 0)")
    if not all(math.isfinite(value) and value > 0 for value in f0_mhz + sum(q_table, ())):
        raise DatasheetError(f"{log} holds an f0 or Q that is not a positive number")
    figures = name_values(text, log)

    # The Q columns are at f0 codes 63, reset and 0 (q_at in benches/steps.py). The printed
    # figures pin the order: the middle column ends in q_code0 and q_code31, and each column's
    # largest step is printed apart.
    checks = [("f0_code0_mhz", f0_mhz[0], 1e-4), ("f0_code63_mhz", f0_mhz[-1], 1e-4),
              ("f0_reset_mhz", f0_mhz[f0_reset], 1e-4), ("q_code0", q_table[0][1], 1e-3),
              ("q_code31", q_table[-1][1], 1e-3),
              ("q_step_f0code63_pct", largest_step_pct([row[0] for row in q_table]), 0.05),
              ("q_step_f0reset_pct", largest_step_pct([row[1] for row in q_table]), 0.05),
              ("q_step_f0code0_pct", largest_step_pct([row[2] for row in q_table]), 0.05)]
    for name, seen, tolerance in checks:
        if name not in figures:
            raise DatasheetError(f"{log} does not print {name}")
        if abs(figures[name] - seen) > tolerance:
            raise DatasheetError(f"{log}: {name} = {figures[name]} disagrees with its table ({seen:.5g})")
    return Steps(f0_mhz, q_table, figures)


def anchor_codes(deck):
    """(f0 code, Q code) at each anchor file that a steps anchors.sp writes."""
    text = read_text(deck)
    bits = {}
    codes = {}
    for line in text.splitlines():
        match = re.match(r"^alter v\w*?([fq])(\d) dc = (\S+)$", line.strip())
        if match:
            bits[(match.group(1), int(match.group(2)))] = float(match.group(3)) > 0
            continue
        match = re.match(r"^wrdata anchor_(\d+)\.txt", line.strip())
        if match:
            needed = [("f", bit) for bit in range(6)] + [("q", bit) for bit in range(5)]
            if any(key not in bits for key in needed):
                raise DatasheetError(f"{deck} writes anchor_{match.group(1)} before it sets every code pin")
            f0_code = sum(bits[("f", bit)] << bit for bit in range(6))
            q_code = sum(bits[("q", bit)] << bit for bit in range(5))
            codes[int(match.group(1))] = (f0_code, q_code)
    return codes


def read_response(folder, f0_reset, q_reset):
    """The macro's AC gain at the reset codes, 0.8 to 5 MHz, from the steps bench."""
    folder = Path(folder)
    codes = anchor_codes(folder / "anchors.sp")
    if codes.get(0) != (f0_reset, q_reset):
        raise DatasheetError(f"{folder}/anchor_0.txt is at codes {codes.get(0)}, not the reset codes "
                             f"({f0_reset}, {q_reset})")
    path = folder / "anchor_0.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 50:
        raise DatasheetError(f"{path} must hold two columns and 50 or more points, not {data.shape}")
    frequency, gain = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(gain > 0)):
        raise DatasheetError(f"{path} holds a frequency out of order or a gain that is not positive")
    if frequency[0] > 1.0e6 or frequency[-1] < 4.0e6:
        raise DatasheetError(f"{path} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not 1 to 4 MHz")
    return frequency, gain


# start-up, power and model bench

def read_startup(folder):
    """The decimated waveforms that benches/startup.sp writes for each supply ramp."""
    waves = {}
    for ramp in STARTUP_RAMPS:
        path = Path(folder) / f"startup_{ramp}.txt"
        text = read_text(path)
        lines = text.splitlines()
        if not lines or lines[0].split() != list(STARTUP_SIGNALS):
            raise DatasheetError(f"{path} must begin with the columns {' '.join(STARTUP_SIGNALS)}")
        try:
            data = np.loadtxt(lines[1:], ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if data.shape[1] != len(STARTUP_SIGNALS) or not 20 <= data.shape[0] <= 1000:
            raise DatasheetError(f"{path} has {data.shape[0]} points of {data.shape[1]} columns")
        if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
            raise DatasheetError(f"{path} holds a value that is not finite or a time out of order")
        waves[ramp] = dict(zip(STARTUP_SIGNALS, data.T))
    return waves


def read_power(folder):
    """The supply current of each block from the power bench."""
    log = Path(folder) / "run.log"
    figures = name_values(read_text(log), log)
    names = ["i_total_ua", "i_bias_ua", "i_qdac_ua", "i_core_ua", "i_buf_ua", "power_uw"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{log} does not print {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_model(folder, corner_names):
    """Every 'name = value' line of the model bench at each corner, in the order printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the model bench folder {folder} is missing")
    found = {}
    for corner in corner_names:
        log = folder / corner / "command.log"
        found[corner] = name_values(read_text(log), log)
        if not found[corner]:
            raise DatasheetError(f"{log} prints no 'name = value' line")
    names = list(found[corner_names[0]])
    for corner in corner_names[1:]:
        if set(found[corner]) != set(names):
            odd = sorted(set(found[corner]) ^ set(names))
            raise DatasheetError(f"the model bench prints {', '.join(odd)} at some corners only")
    return names, found


# long records

def find_key(data, pattern):
    """The first value, depth first, under a key that matches pattern."""
    if isinstance(data, dict):
        for key, value in data.items():
            if re.search(pattern, key, re.I) and isinstance(value, (str, int, float)):
                return value
        for value in data.values():
            found = find_key(value, pattern)
            if found is not None:
                return found
    elif isinstance(data, list):
        for value in data:
            found = find_key(value, pattern)
            if found is not None:
                return found
    return None


def record_run(record, name):
    run = {}
    for field, pattern in (("commit", r"commit"), ("command", r"command"), ("date", r"date|time")):
        value = find_key(record, pattern)
        if not isinstance(value, str) or not value.strip():
            raise DatasheetError(f"record {name} does not name the {field} of its run")
        run[field] = value.strip()
    return run


def read_records(folder):
    records = {}
    for name in RECORDS:
        path = Path(folder) / f"{name}.json"
        try:
            record = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} is not JSON: {error}") from None
        if not isinstance(record, dict):
            raise DatasheetError(f"{path} must hold an object")
        records[name] = (record, record_run(record, name))
    return records


def linearity_points(record, corner_names):
    """(corner, output level, HD3, compression) of every point of the linearity record."""
    points = record.get("points")
    if not isinstance(points, list) or not points:
        raise DatasheetError("the linearity record holds no (corner, level, HD3) points")
    found = []
    for point in points:
        if not isinstance(point, dict) or not {"corner", "level_mvpp", "hd3_dbc", "compression_db"} <= set(point):
            raise DatasheetError(f"linearity record: a point has no corner, level or HD3: {point}")
        values = (point["level_mvpp"], point["hd3_dbc"], point["compression_db"])
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            raise DatasheetError(f"linearity record: a point at {point['corner']} is not numeric {values}")
        found.append((point["corner"], *map(float, values)))
    unknown = {corner for corner, *_ in found} - set(corner_names)
    if unknown:
        raise DatasheetError(f"the linearity record names unknown corners {', '.join(sorted(unknown))}")
    return found


def record_value(record, name, *keys):
    """A number of a record under its keys, or an error naming the record."""
    value = record
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DatasheetError(f"record {name} has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"record {name}: {'.'.join(keys)} is not a number ({value!r})")
    return float(value)


def record_failures(record, name):
    failures = record.get("failures")
    if not isinstance(failures, list):
        raise DatasheetError(f"record {name} has no list of failures")
    return [str(item.get("message", item)) if isinstance(item, dict) else str(item) for item in failures]


def read_core_report(path, gds):
    """Area, width and height of the drawn core, and its layout checks, from the core run."""
    return read_block_report(path, gds, "yarnel_core", required=("drc", "lvs", "pex", "faults"))


def read_block_report(path, gds, cell, required=("drc", "lvs", "pex")):
    """Area, width and height of one drawn block, and its layout checks, from that block's run.

    A check outside required is kept when the run made it (a planted fault, say) and left out when the
    report gives it no item."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    figures = report.get("figures", {})
    area = figures.get(f"{cell}.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise DatasheetError(f"{path} has no {cell}.area_um2")
    width = figures.get(f"{cell}.width_um")
    height = figures.get(f"{cell}.height_um")

    # signoff's report gives the area alone, so the size comes from the drawn block's bounding box
    if width is None or height is None:
        width, height = layout_size(gds)
        if not math.isclose(width * height, area, rel_tol=1e-4):
            raise DatasheetError(f"{gds} is {width:.2f} x {height:.2f} um, which is not the run's area of "
                                 f"{area:.0f} um2, so it is not the run's layout")
    checks = {}
    for name in ("drc", "lvs", "pex", "faults"):
        check = report.get("checks", {}).get(name)
        if not check or not check.get("items"):
            if name in required:
                raise DatasheetError(f"{path} has no {name} check")
            continue
        checks[name] = (check["status"], "; ".join(item["text"] for item in check["items"]))
    return {"area": float(area), "width": float(width), "height": float(height), "checks": checks,
            "verdict": report.get("verdict"), "inputs": report.get("inputs", {})}


def layout_size(gds):
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the core's size needs KLayout's Python module (klayout.db)") from None
    if not Path(gds).is_file():
        raise DatasheetError(f"the layout {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


@dataclasses.dataclass(frozen=True)
class Run:
    commit: str
    date: str
    command: str


def verify_commit(commit, report_inputs, repository=ROOT):
    """The full hash of commit, after checking that the run's tracked inputs are that commit's files."""
    result = subprocess.run(["git", "-C", str(repository), "rev-parse", "--verify", f"{commit}^{{commit}}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"commit {commit} is not in {repository}")
    full = result.stdout.strip()
    compared = 0
    for path, digest in sorted(report_inputs.items()):
        blob = subprocess.run(["git", "-C", str(repository), "show", f"{full}:{path}"], capture_output=True)
        if blob.returncode != 0:
            continue
        compared += 1
        if hashlib.sha256(blob.stdout).hexdigest() != digest:
            raise DatasheetError(f"{path} of commit {commit} is not the file that the run read")
    if compared == 0:
        raise DatasheetError(f"no input of the run is a file of commit {commit}, so the commit cannot be checked")
    return full


# production trim

def reading_accuracy_db(settings, trials=4000, seed=1):
    """The random gain error (dB rms) at which one fit gives the estimate spreads that the trim assumes."""
    if not (settings.f0_estimate_sigma > 0 and settings.q_estimate_sigma > 0):
        raise DatasheetError("the trim's estimate spreads must be positive")
    frequencies = np.asarray(settings.frequencies_hz, dtype=float)
    x = frequencies / settings.f0_target_hz
    gains = 1.0 / np.sqrt(1.0 + settings.q_target**2 * (x - 1.0 / x) ** 2)

    # The spreads grow in proportion to small errors, so one probe level scales to the answer.
    probe = 0.1
    rng = np.random.default_rng(seed)
    f0s = []
    qs = []
    for _ in range(trials):
        try:
            fit = fit_bandpass(frequencies, gains * 10 ** (rng.normal(0.0, probe, gains.size) / 20))
        except TrimError as error:
            raise DatasheetError(f"a fit at {probe} dB failed: {error}") from None
        f0s.append(fit.f0_hz)
        qs.append(fit.q)
    f0_spread = np.std(f0s) / settings.f0_target_hz
    q_spread = np.std(qs) / settings.q_target
    return probe * min(settings.f0_estimate_sigma / f0_spread, settings.q_estimate_sigma / q_spread)


def design_sources(path=DESIGN_FILE):
    """The DAC laws and unit gain of design.toml, each with the testbench named beside it."""
    text = read_text(path)
    design = read_toml(path)
    sources = {}
    for key in ("n0", "alpha", "n0q", "beta", "a_vo"):
        # the comment lines just above the key, which may run over several lines
        match = re.search(rf"((?:^#[^\n]*\n)+){key} = ", text, re.M)
        comment = " ".join(line.lstrip("# ") for line in match.group(1).splitlines()) if match else ""
        bench = re.search(r"\(([^)]*?\.(?:sp|py))\b", comment)
        sources[key] = bench.group(1) if bench else None
    return design, sources


# numbers and tables

def number(value, digits=6):
    """A constant or limit, in its shortest form."""
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa} × 10^{int(exponent)}"
    return text


def figure(value, digits=4):
    """A measured figure to a fixed count of significant digits."""
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return number(value, digits)
    return f"{value:#.{digits}g}".rstrip(".")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [str(cell).replace("|", "\\|") for cell in row]
        if any(not cell.strip() for cell in cells):
            raise DatasheetError(f"a table cell is blank in {row}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def limit_text(row):
    def unit(text):
        return with_unit(text, row.unit)

    if row.low is not None and row.high is not None:
        if row.low == -row.high:
            return unit(f"within ±{number(row.high)}")
        return unit(f"{number(row.low)} to {number(row.high)}")
    if row.low is not None:
        return unit(f"at least {number(row.low)}")
    return unit(f"at most {number(row.high)}")


def join_words(items):
    items = [str(item) for item in items]
    if not items:
        return ""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def condition_text(row):
    parts = []
    temps = row.at.get("temp")
    vdds = row.at.get("vdd")
    if temps is not None:
        parts.append(join_words(temps if isinstance(temps, list) else [temps]) + " °C")
    if vdds is not None:
        parts.append(join_words(vdds if isinstance(vdds, list) else [vdds]) + " V")
    if not parts:
        parts.append("corner supply and temperature")
    if row.samples:
        parts.append(f"{row.samples} mismatch samples, mean ± 3 sigma")
    return ", ".join(parts)


def point_words(condition):
    """'temp=-40 vdd=1.62' as '-40 °C, 1.62 V', without signoff's note on samples."""
    condition = re.sub(r",?\s*3sigma of \d+ samples", "", condition).strip()
    words = []
    for part in condition.split():
        name, _, value = part.partition("=")
        if not value:
            raise DatasheetError(f"cannot read the point '{condition}'")
        words.append({"temp": f"{value} °C", "vdd": f"{value} V"}.get(name, f"{name} {value}"))
    return ", ".join(words)


def corner_cell(characteristic, corner):
    if corner not in characteristic.corners:
        return "not specified"
    if characteristic.status == "not measured":
        return "not measured"
    value = characteristic.per_corner[corner]
    if characteristic.points > 1:
        return f"{figure(value.value)} ({point_words(value.condition)})"
    return figure(value.value)


def status_text(characteristic):
    if characteristic.status == "not measured":
        return "not measured"
    return characteristic.status + (" (stretch)" if characteristic.row.stretch else "")


# plots

def plot_style():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def save(chart, path, footer):
    chart.text(0.01, 0.01, textwrap.fill(footer, 150), fontsize=6, color="0.35")
    chart.savefig(path, dpi=100)
    print(f"wrote {path}")


def plot_response(responses, path, footer):
    plt = plot_style()
    chart, axes = plt.subplots(figsize=(6, 4))
    for corner, (frequency, gain) in responses.items():
        axes.semilogx(frequency / 1e6, 20 * np.log10(gain), label=corner, color=CORNER_COLOURS.get(corner))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain, tester source to OUTP - OUTN (dB)")
    axes.set_title("Response at the reset codes")
    axes.set_xticks([1, 2, 3, 4, 5], ["1", "2", "3", "4", "5"])
    axes.legend()
    chart.tight_layout(rect=(0, 0.05, 1, 1))
    save(chart, path, footer)
    plt.close(chart)


def plot_codes(steps, f0_path, q_path, footer, f0_limits, q_limits):
    plt = plot_style()
    chart, axes = plt.subplots(figsize=(6, 4))
    for corner, result in steps.items():
        axes.plot(range(len(result.f0_mhz)), result.f0_mhz, ".-", markersize=3, label=corner,
                  color=CORNER_COLOURS.get(corner))
    for limit in f0_limits:
        axes.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("f0 code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("f0 against f0 code, Q code at reset (dashed: trim window)")
    axes.legend()
    chart.tight_layout(rect=(0, 0.05, 1, 1))
    save(chart, f0_path, footer)
    plt.close(chart)

    chart, axes = plt.subplots(figsize=(6, 4))
    for corner, result in steps.items():
        axes.plot(range(len(result.q)), [columns[1] for columns in result.q], ".-", markersize=3, label=corner,
                  color=CORNER_COLOURS.get(corner))
    for limit in q_limits:
        axes.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Q code")
    axes.set_ylabel("Q")
    axes.set_title("Q against Q code, f0 code at reset (dashed: trim window)")
    axes.legend()
    chart.tight_layout(rect=(0, 0.05, 1, 1))
    save(chart, q_path, footer)
    plt.close(chart)


def plot_startup(waves, path, footer):
    plt = plot_style()
    chart, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    styles = {"v_cm": "-", "v_cmi": "--", "v_out": ":"}
    names = {"v_cm": "VCM", "v_cmi": "VCMI", "v_out": "output common mode"}
    for corner, ramps in waves.items():
        wave = ramps["1u"]
        for signal, style in styles.items():
            top.plot(wave["time"] * 1e6, wave[signal], style, color=CORNER_COLOURS.get(corner),
                     label=f"{names[signal]}, {corner}")
        bottom.plot(wave["time"] * 1e6, wave["i_supply"] * 1e6, color=CORNER_COLOURS.get(corner), label=corner)
    top.set_xlim(0, 30)
    top.set_ylabel("V")
    top.set_title("Start-up from a 1 us supply ramp")
    top.legend(fontsize=5, ncol=3)
    bottom.set_ylabel("supply current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=6)
    chart.tight_layout(rect=(0, 0.05, 1, 1))
    save(chart, path, footer)
    plt.close(chart)


def plot_hd3(points, transistors, hd3_limits, corner_names, path, footer):
    plt = plot_style()
    chart, axes = plt.subplots(figsize=(6, 4))
    for corner in [name for name in corner_names if any(point[0] == name for point in points)]:
        chosen = sorted((level, hd3) for name, level, hd3, _ in points if name == corner)
        axes.plot([level for level, _ in chosen], [hd3 for _, hd3 in chosen], ".-", label=f"{corner}, model",
                  color=CORNER_COLOURS.get(corner))
        if corner in transistors:
            axes.plot([200], [transistors[corner]], "s", color=CORNER_COLOURS.get(corner), markersize=5)
    for name, limit in hd3_limits:
        axes.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
        axes.annotate(name, (axes.get_xlim()[0], limit), fontsize=6, va="bottom")
    axes.set_xlabel("output level (mV peak-to-peak differential); squares: transistors, trimmed")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 at f0 against output level")
    axes.legend()
    chart.tight_layout(rect=(0, 0.05, 1, 1))
    save(chart, path, footer)
    plt.close(chart)


def schematic_png(svg, png, width=1600):
    """PNG of an xschem SVG through ImageMagick, with xschem's style classes written out."""
    if shutil.which("magick") is None:
        raise DatasheetError("ImageMagick's magick is not installed")
    text = read_text(svg)
    styles = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text):
        pairs = [part.split(":", 1) for part in body.split(";") if ":" in part]
        styles[name] = " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)
    if not styles:
        raise DatasheetError(f"{svg} has no xschem layer styles")

    # ImageMagick's own SVG renderer nests one level for each class it meets and gives up on a
    # whole schematic, so each class becomes plain attributes.
    plain = re.sub(r'class="(l\d+)"', lambda match: styles[match.group(1)], text)
    plain = re.sub(r"<style.*?</style>", "", plain, flags=re.S)
    flat = Path(svg).with_suffix(".flat.svg")
    flat.write_text(plain)
    try:
        subprocess.run(["magick", "-font", "DejaVu-Sans", "-density", "200", str(flat), "-trim", "+repage",
                        "-bordercolor", "white", "-border", "20", "-resize", f"{width}x", "-colors", "64",
                        "-depth", "8", str(png)], check=True)
    except subprocess.CalledProcessError as error:
        raise DatasheetError(f"magick could not draw {svg}: {error}") from None
    finally:
        flat.unlink()
    print(f"wrote {png}")


# project documents

def readme_parts(path):
    """The README's first paragraph, block diagram and pin table."""
    text = read_text(path)
    body = text.split("\n", 1)[1] if text.startswith("# ") else text
    paragraph = body.strip().split("\n\n", 1)[0]
    diagram = re.search(r"^```\n(.*?)^```", text, re.M | re.S)
    pins = re.search(r"^## Pins\n+((?:\|.*\n)+)", text, re.M)
    if not paragraph or paragraph.startswith(("```", "#")) or diagram is None or pins is None:
        raise DatasheetError(f"{path} needs an opening paragraph, a block diagram and a pin table")
    return " ".join(paragraph.split()), diagram.group(1).rstrip("\n"), pins.group(1).rstrip("\n")


def pending_reasons(path):
    reasons = {}
    for line in read_text(path).splitlines():
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) == 2:
            reasons[parts[0]] = parts[1]
    return reasons


def picture_origin(path):
    """The commit that holds a committed picture, or the working tree that made a new one."""
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", str(path)],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise DatasheetError(f"git cannot tell where {path} comes from")
    if status.stdout.strip():
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        return f"made in the working tree on top of {head}, not yet committed"
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h %cs", "--", str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{path} is neither committed nor new in the working tree")
    commit, date = result.stdout.split()
    return f"committed with {commit} on {date}"


# the datasheet

@dataclasses.dataclass
class Paths:
    yarnel_spec: Path
    core_spec: Path
    core_report: Path
    gds: Path
    startup: Path
    model: Path
    records: Path
    yarnel_config: Path = ROOT / "signoff" / "yarnel.toml"
    core_config: Path = ROOT / "signoff" / "core.toml"
    readme: Path = ROOT / "README.md"
    pending: Path = ROOT / "signoff" / "pending"
    layout_picture: Path = HERE / "layout_core.png"
    schematic_picture: Path = HERE / "unit_schematic.png"
    blocks: tuple = ()


@dataclasses.dataclass(frozen=True)
class Block:
    """A drawn leaf block beside the core, with its own sign-off run."""
    label: str
    cell: str
    report: Path
    gds: Path
    picture: Path


# the drawn leaf blocks beside the core: name in the datasheet, cell, configuration and picture
BLOCKS = (("Bias block", "yarnel_bias", "bias", "layout_bias.png"),
          ("Q DAC", "yarnel_qdac", "qdac", "layout_qdac.png"),
          ("Output buffer", "yarnel_buf", "buf", "layout_buf.png"),
          ("Input pin bias", "yarnel_inbias", "inbias", "layout_inbias.png"))


def gather(paths, run, without=(), startup_run=None, trials=4000):
    """Everything that the datasheet shows, read and checked."""
    settings = TrimSettings()
    yarnel = load_config(paths.yarnel_config)
    core = load_config(paths.core_config)
    names = [corner["name"] for corner in yarnel.corners]
    if "tt" not in names:
        raise DatasheetError(f"{paths.yarnel_config} has no corner tt")

    # rows of both configurations
    model_present = (paths.yarnel_spec / "model").exists() or paths.model.exists()
    if "model" in without and model_present:
        raise DatasheetError("this run has a model bench folder, so it cannot be left out")
    unmeasured = {row.name for row in yarnel.rows if row.figure.startswith("model.")} if "model" in without else set()
    print(f"reading {paths.yarnel_spec}")
    macro_rows = characteristics(yarnel, read_table(paths.yarnel_spec / "table.md"),
                                 read_values(paths.yarnel_spec / "values.csv", names), unmeasured)
    print(f"reading {paths.core_spec}")
    core_names = [corner["name"] for corner in core.corners]
    core_rows = characteristics(core, read_table(paths.core_spec / "table.md"),
                                read_values(paths.core_spec / "values.csv", core_names))

    # benches
    steps = {corner: read_steps(paths.yarnel_spec / "steps" / corner, settings.f0_reset_code) for corner in names}
    responses = {corner: read_response(paths.yarnel_spec / "steps" / corner, settings.f0_reset_code,
                                       settings.q_reset_code) for corner in names}
    startup = {corner: read_startup(paths.startup / corner) for corner in names}
    power = read_power(paths.yarnel_spec / "power" / "tt")
    model = None if "model" in without else read_model(paths.model, names)
    records = None if "records" in without else read_records(paths.records)
    layout = read_core_report(paths.core_report, paths.gds)
    blocks = []
    for block in paths.blocks:
        print(f"reading {block.report}")
        blocks.append((block, read_block_report(block.report, block.gds, block.cell)))

    # figures that the project keeps
    for picture in (paths.layout_picture, paths.schematic_picture, *(block.picture for block in paths.blocks)):
        if not picture.is_file():
            raise DatasheetError(f"the picture {picture} is missing")
    design, design_benches = design_sources()
    print("estimating the reading accuracy that the trim assumes")
    return dict(run=run, startup_run=startup_run, without=tuple(without), settings=settings, yarnel=yarnel,
                core=core, names=names, macro_rows=macro_rows, core_rows=core_rows, steps=steps,
                responses=responses, startup=startup, power=power, model=model, records=records, layout=layout,
                readme=readme_parts(paths.readme), pending=pending_reasons(paths.pending), design=design,
                design_benches=design_benches, accuracy=reading_accuracy_db(settings, trials),
                layout_origin=picture_origin(paths.layout_picture), blocks=blocks,
                block_origins=[picture_origin(block.picture) for block in paths.blocks],
                schematic_origin=picture_origin(paths.schematic_picture), paths=paths)


def netlist_words(config):
    """The macro's netlist in words: which leaf blocks are extracted and which come from schematics."""
    drawn = join_words(config.drawn)
    if not config.schematic:
        return f"macro with every leaf block ({drawn}) extracted"
    return f"macro with {drawn} extracted and {join_words(config.schematic)} from schematics"


def row_of(rows, name):
    found = [item for item in rows if item.row.name == name]
    if not found:
        raise DatasheetError(f"the datasheet needs the row {name}")
    return found[0]


def characteristics_table(rows, names, netlist):
    lines = []
    for item in rows:
        lines.append([LABELS.get(item.row.name, item.row.about), condition_text(item.row),
                      limit_text(item.row)] + [corner_cell(item, corner) for corner in names]
                     + [status_text(item), netlist(item.row)])
    return table(["Parameter", "Conditions", "Limit"] + names + ["Status", "Netlist"], lines)


def unmet_lines(rows, config_name, pending):
    lines = []
    for item in rows:
        if item.status == "met":
            continue
        label = LABELS.get(item.row.name, item.row.about)
        if item.status == "not measured":
            lines.append(f"- {label} (`{item.row.name}`) was not measured in this run.")
            continue
        point = point_words(item.worst.condition)
        where = item.worst.corner + (f" ({point})" if point else "")
        kind = "a stretch row, which gates nothing" if item.row.stretch else "missed"
        text = (f"- {label} (`{item.row.name}`) reads {with_unit(figure(item.worst.value), item.row.unit)} at "
                f"{where} against {limit_text(item.row)}, {kind}.")
        reason = pending.get(f"{config_name}:spec:{item.row.name}")
        if reason:
            text += f' The pending list says: "{reason}".'
        lines.append(text)
    return lines


MODEL_FIGURES = ("model_hd3_dbc", "model_offset_mv", "transistor_offset_mv", "model_vocm", "transistor_vocm",
                 "model_idd_ua", "transistor_idd_ua", "f0_err_pct")


def model_section(model, names, macro_rows, short, netlist="the macro with its core extracted"):
    """Tables of the model bench: f0 and Q at each compared pair of codes, the other figures side
    by side, and the fitted parameters."""
    _, found = model
    tags = [name[len("model_f0_mhz_"):] for name in found[names[0]] if name.startswith("model_f0_mhz_")]
    if not tags:
        raise DatasheetError("the model bench prints no model_f0_mhz_ line")
    for corner in names:
        need = [f"{kind}_{tag}" for tag in tags for kind in ("model_f0_mhz", "transistor_f0_mhz", "model_q",
                                                               "transistor_q", "f0_err_pct")]
        missing = [name for name in need + list(MODEL_FIGURES) if name not in found[corner]]
        if missing:
            raise DatasheetError(f"the model bench at {corner} does not print {', '.join(missing)}")
    out = [f"The model bench of run {short} fits the Verilog-A model from each corner's block simulations "
           f"(the extracted core for the node capacitance) and runs the model and {netlist} "
           "through the same tester source and loads. Row model_f0 takes the largest f0 error.\n"]
    rows = []
    for corner in names:
        for tag in tags:
            codes = re.fullmatch(r"f(\d+)_q(\d+)", tag)
            if not codes:
                raise DatasheetError(f"the model bench's code tag {tag} is garbled")
            value = found[corner]
            rows.append([corner, f"{codes.group(1)}, {codes.group(2)}", figure(value[f"model_f0_mhz_{tag}"], 5),
                         figure(value[f"transistor_f0_mhz_{tag}"], 5), figure(value[f"f0_err_pct_{tag}"], 3),
                         figure(value[f"model_q_{tag}"]), figure(value[f"transistor_q_{tag}"])])
    out.append(table(["Corner", "Codes f0, Q", "f0 model (MHz)", "f0 transistors (MHz)", "f0 error (%)",
                      "Q model", "Q transistors"], rows) + "\n")
    hd3 = row_of(macro_rows, "hd3")
    out.append("The model's HD3 is taken at its own f0 at the reset codes with 200 mV peak-to-peak out. The "
               "transistors' HD3 is the hd3 row, at the codes of the production trim. The offsets are those "
               "of the nominal part, with no mismatch; the offset row gives the spread.\n")
    out.append(table(["Figure"] + names, [
        ["HD3, model (dBc)"] + [figure(found[corner]["model_hd3_dbc"], 3) for corner in names],
        ["HD3, transistors, hd3 row (dBc)"] + [corner_cell(hd3, corner) for corner in names],
        ["Output offset, model (mV)"] + [figure(found[corner]["model_offset_mv"], 3) for corner in names],
        ["Output offset, transistors (mV)"] + [figure(found[corner]["transistor_offset_mv"], 3) for corner in names],
        ["Output common mode, model (V)"] + [figure(found[corner]["model_vocm"]) for corner in names],
        ["Output common mode, transistors (V)"] + [figure(found[corner]["transistor_vocm"]) for corner in names],
        ["Supply current, model (uA)"] + [figure(found[corner]["model_idd_ua"]) for corner in names],
        ["Supply current, transistors (uA)"] + [figure(found[corner]["transistor_idd_ua"]) for corner in names],
    ]) + "\n")
    parameters = [name for name in found[names[0]] if name.startswith("param_")]
    if not parameters:
        raise DatasheetError("the model bench prints no param_ line")
    out.append("The fitted parameters (SI units; see the model's notes for each):\n")
    out.append(table(["Parameter"] + names, [[f"`{name[len('param_'):]}`"]
                                             + [figure(found[corner][name]) for corner in names]
                                             for name in parameters]) + "\n")
    return "\n".join(out)


def records_section(records, names, figures):
    """The results of the three long records."""
    out = []
    record, run = records["linearity"]
    points = linearity_points(record, names)
    out.append("### Linearity\n")
    out.append(f"Run: commit {run['commit'][:7]}, {run['date']}, `{run['command']}`. HD3 and gain compression of "
               "the trimmed model against the differential output level, a tone at the model's f0.\n")
    levels = sorted({level for _, level, _, _ in points})
    cells = {(corner, level): (hd3, compression) for corner, level, hd3, compression in points}

    def cell(corner, level):
        if (corner, level) not in cells:
            return "not reached"
        hd3, compression = cells[(corner, level)]
        return f"{figure(hd3, 3)} dBc, {compression:.2f} dB"

    out.append(table(["Level (mVpp)"] + names, [[number(level)] + [cell(corner, level) for corner in names]
                                                 for level in levels]) + "\n")
    failures = record_failures(record, "linearity")
    out.append(("Failures kept in the record: " + "; ".join(failures) + ".\n") if failures
               else "The record holds no failure.\n")
    out.append(f"![HD3 against output level]({figures['hd3'].name})\n")
    out.append(f"*HD3 against output level at each corner: model, linearity record of commit {run['commit'][:7]}; "
               "squares: transistors at 200 mVpp (hd3 row of the run that the record names).*\n")

    record, run = records["spectrum"]
    out.append("### Spectrum\n")
    out.append(f"Run: commit {run['commit'][:7]}, {run['date']}, `{run['command']}`. A 100-cycle burst at 2 MHz "
               "through the transducer model into the model at tt and the reset codes. The noise floor is an "
               "estimate from `.noise` on the transistors (core extracted), because the model's transient has "
               "no noise.\n")
    out.append(table(["Figure", "Value"], [
        ["Tone, RMS in its 10 kHz bin", f"{record_value(record, 'spectrum', 'spectrum', 'tone_dbv_rms_in_bin'):.1f} dBV"],
        ["Noise density at the output at 2 MHz (estimate)",
         f"{figure(record_value(record, 'spectrum', 'noise', 'density_at_2mhz_nv_rthz'))} nV/√Hz"],
        ["Noise in the bin at 2 MHz (estimate)",
         f"{figure(record_value(record, 'spectrum', 'noise', 'in_bin_at_2mhz_uv_rms'), 3)} uV rms"],
        ["Noise over 1 to 4 MHz (estimate)",
         f"{figure(record_value(record, 'spectrum', 'noise', 'band_1_to_4mhz_uv_rms'), 3)} uV rms"],
        ["Tone over noise in the bin", f"{record_value(record, 'spectrum', 'noise', 'tone_over_noise_in_bin_db'):.1f} dB"],
    ]) + "\n")
    out.append("![spectrum](spectrum.png)\n")

    record, run = records["yield"]
    out.append("### Trim yield\n")
    parts = record_value(record, "yield", "tallies", "parts")
    bound = int(record_value(record, "yield", "tallies", "measurement_bound"))
    out.append(f"Run: commit {run['commit'][:7]}, {run['date']}, `{run['command']}`. The production trim on "
               f"{parts:.0f} model parts drawn from the corner spread and the mismatch of the run that the record "
               "names, with 0.1 dB rms reading errors, judged on the model's true response.\n")
    out.append(table(["Figure", "Value"], [
        ["f0 sigma, mismatch", f"{100 * record_value(record, 'yield', 'mismatch', 'f0', 'sigma_relative'):.2f}%"],
        ["Q sigma, mismatch", f"{100 * record_value(record, 'yield', 'mismatch', 'q', 'sigma_relative'):.2f}%"],
        ["Inside 1.96 to 2.04 MHz and Q 7.2 to 8.8",
         f"{100 * record_value(record, 'yield', 'tallies', 'fraction_inside'):.1f}%"],
        ["Refused", f"{100 * record_value(record, 'yield', 'tallies', 'fraction_refused'):.1f}%"],
        ["Accepted outside the window", f"{record_value(record, 'yield', 'tallies', 'escapes'):.0f}"],
        ["Trims over the bound of {bound} measurements".format(bound=bound),
         f"{record_value(record, 'yield', 'tallies', 'over_bound'):.0f}"],
    ]) + "\n")
    histogram = record.get("tallies", {}).get("histogram", {})
    accepted, refused = histogram.get("accepted"), histogram.get("refused")
    if not (isinstance(accepted, list) and isinstance(refused, list) and len(accepted) == len(refused) == bound + 1):
        raise DatasheetError("record yield has no histogram of measurement counts up to its bound")
    out.append(table(["Measurements"] + [str(count) for count in range(1, bound + 1)],
                     [["Parts accepted"] + [str(value) for value in accepted[1:]],
                      ["Parts refused"] + [str(value) for value in refused[1:]]]) + "\n")
    out.append("![trim yield](yield.png)\n")
    return "\n".join(out)


def render(data, figures):
    run = data["run"]
    settings = data["settings"]
    names = data["names"]
    short = run.commit[:7]
    intro, diagram, pins = data["readme"]
    yarnel = data["yarnel"]
    drawn = join_words(yarnel.drawn)
    schematic = join_words(yarnel.schematic)
    out = []
    add = out.append

    add(f"<!-- Generated by doc/gen_datasheet.py from the sign-off run of commit {short} ({run.date}). "
        "Edit the generator, not this file. -->")
    add("# yarnel datasheet\n")
    add(intro + "\n")
    add("```\n" + diagram + "\n```\n")
    add(f"Every figure below comes from the sign-off run of commit {short} on {run.date} (`{run.command}`), "
        "unless its caption names another run, and says which netlist it comes from.\n")

    # pins and operation
    add("## Pins\n")
    add(pins + "\n")
    add("## Operation\n")
    vdds = [corner["vdd"] for corner in yarnel.corners]
    temps = [corner["temp"] for corner in yarnel.corners]
    power = data["power"]
    startup_row = row_of(data["macro_rows"], "startup")
    typical = data["startup"]["tt"]["1u"]
    add(f"You supply VDD from {min(vdds)} to {max(vdds)} V, from {min(temps)} to {max(temps)} °C. The macro "
        "biases itself from a constant-gm core with a start-up circuit, so it needs no reference current or "
        f"voltage. From a fast or a slow supply ramp its bias currents and output common mode settle within "
        f"1% in {figure(startup_row.worst.value, 3)} us at worst ({startup_row.worst.corner}). At typical the "
        f"macro draws {figure(power['i_total_ua'])} uA ({figure(power['power_uw'], 3)} uW), of which "
        f"{figure(power['i_bias_ua'], 3)} uA go to the bias block and the input pin bias, {figure(power['i_qdac_ua'], 3)} uA to the Q "
        f"DAC, {figure(power['i_core_ua'], 4)} uA to the core and {figure(power['i_buf_ua'], 3)} uA to the "
        f"output buffer. The input pins then sit at VCMI = {figure(typical['v_cmi'][-1], 3)} V and the outputs "
        f"at {figure(typical['v_out'][-1], 3)} V common mode.\n")
    pin_rows = {item.row.name: item for item in data["macro_rows"] if item.row.name in ("pins_settle", "code_wait")}
    if pin_rows:
        if len(pin_rows) != 2 or any(item.worst is None for item in pin_rows.values()):
            raise DatasheetError("the rows pins_settle and code_wait must both be measured")
        settle, wait = pin_rows["pins_settle"], pin_rows["code_wait"]
        add(f"Through coupling capacitors the pins' common mode settles more slowly than the macro. With the "
            f"production tester's 50 ohm and 10 nF on each pin it comes within 1% of its final value "
            f"{figure(settle.worst.value, 3)} us after a 1 us supply ramp at worst ({settle.worst.corner}), "
            f"because a power-up timer shorts the pin resistors while the pins charge. After a change of the "
            f"f0 code it comes within 3 mV of its new value in {figure(wait.worst.value, 3)} us at worst "
            f"({wait.worst.corner}). The trim procedure therefore waits {number(settle.row.high)} us after "
            f"power-up and {number(wait.row.high)} us after each change of the f0 code before it measures.\n")
    design = data["design"]
    benches = data["design_benches"]
    add(f"The f0 code (F0_5 .. F0_0) scales the current of every transconductor together, so it moves f0 and "
        f"leaves Q alone. The trim takes f0 ∝ (N0 + code)^α with N0 = {number(design['f0_dac']['n0'])} and "
        f"α = {number(design['f0_dac']['alpha'])} ({benches['alpha']}, schematic). The Q code (Q_4 .. Q_0) sets "
        f"the current of the damping transconductor GQ alone, and the trim takes its transconductance as "
        f"∝ (N0Q + code)^β with N0Q = {number(design['q_dac']['n0q'])} and β = {number(design['q_dac']['beta'])} "
        f"({benches['beta']}, schematic). Both codes are static CMOS levels.\n")
    add(f"Before any trim the pins must hold the reset codes, f0 code {settings.f0_reset_code} and Q code "
        f"{settings.q_reset_code}. Every untrimmed figure in this datasheet is taken at these codes. The steps "
        "bench gives the reach of both codes at each corner's own supply and temperature (f0 in MHz):\n")
    rows = []
    for corner in names:
        result = data["steps"][corner]
        q_reset = [columns[1] for columns in result.q]
        rows.append([corner, figure(result.f0_mhz[0]), figure(result.f0_mhz[settings.f0_reset_code]),
                     figure(result.f0_mhz[-1]), figure(largest_step_pct(result.f0_mhz), 3) + "%",
                     figure(q_reset[0]), figure(q_reset[settings.q_reset_code]), figure(q_reset[-1]),
                     figure(largest_step_pct(q_reset), 3) + "%"])
    add(table(["Corner", "f0, code 0", f"f0, code {settings.f0_reset_code}", "f0, code 63",
               "largest f0 step", "Q, code 0", f"Q, code {settings.q_reset_code}", "Q, code 31",
               f"largest Q step, f0 code {settings.f0_reset_code}"], rows) + "\n")
    add("The Q columns are at the reset f0 code. The steps bench takes f0 and Q of each code from the "
        "transconductance of a unit block through the macro's own f0 and Q at a few codes, so these columns "
        "are laws fitted to the macro rather than one macro run per code.\n")
    macro_netlist = netlist_words(yarnel)
    add(f"![response at the reset codes]({figures['response'].name})\n")
    add(f"*Response at the reset codes at each corner: {macro_netlist}, steps bench, run {short}.*\n")
    add(f"![f0 against f0 code]({figures['f0'].name})\n")
    add(f"*f0 against f0 code at each corner, Q code {settings.q_reset_code}: {macro_netlist}, steps bench, "
        f"run {short}.*\n")
    add(f"![Q against Q code]({figures['q'].name})\n")
    add(f"*Q against Q code at each corner, f0 code {settings.f0_reset_code}: {macro_netlist}, steps bench, "
        f"run {short}.*\n")
    startup_source = data["startup_run"] or f"run {short}"
    add(f"![start-up]({figures['startup'].name})\n")
    add(f"*Start-up from a 1 us supply ramp at each corner (the 1 ms ramp settles within its ramp): "
        f"{macro_netlist}, start-up bench, {startup_source}.*\n")

    # production trim
    add("## Production trim\n")
    f0_row = row_of(data["macro_rows"], "f0_trimmed")
    q_row = row_of(data["macro_rows"], "q_trimmed")
    if f0_row.status == "not measured" or q_row.status == "not measured":
        raise DatasheetError("the trim rows f0_trimmed and q_trimmed were not measured")
    if "temp" not in f0_row.row.at or "vdd" not in f0_row.row.at:
        raise DatasheetError("the row f0_trimmed must give the temperature and supply of the trim")
    trim_at = f"{f0_row.row.at['temp']} °C and {f0_row.row.at['vdd']} V"
    frequencies = join_words(f"{value / 1e6:.1f}" for value in settings.frequencies_hz)
    target = f"{settings.f0_target_hz / 1e6:.2f}"
    f0_margin = settings.guard_sigmas * settings.f0_estimate_sigma * 100
    q_margin = settings.guard_sigmas * settings.q_estimate_sigma * 100
    add(f"Each part is trimmed once, at {trim_at}, by the Python function `yarnel.trim.trim`. Your tester "
        "supplies one function, `measure(f0_code, q_code)`, which applies both codes, measures the gain from "
        f"its source to OUTP - OUTN at {frequencies} MHz and returns the readings as (frequency in Hz, linear "
        f"gain) pairs in that order. Each frequency tag must match the requested frequency within "
        f"{number(settings.frequency_tolerance * 100)}%. A gain error common to all five readings changes "
        f"neither f0 nor Q, but the readings need a random error of {number(data['accuracy'], 2)} dB rms or "
        f"better between the frequencies. At that accuracy one estimate of f0 spreads by "
        f"{number(settings.f0_estimate_sigma * 100)}% and one of Q by {number(settings.q_estimate_sigma * 100)}% "
        "(one sigma). The trim fits 1/|H|² = A + B f² + C/f² to the readings, each weighted by its own |H|², "
        "and takes f0⁴ = C/B and Q² = √(BC)/(A + 2√(BC)).\n")
    steps_text = [
        f"Apply the reset codes (f0 code {settings.f0_reset_code}, Q code {settings.q_reset_code}) and measure.",
        f"If f0 is more than {number(settings.f0_aim * 100)}% from {target} MHz, "
        f"set the f0 code from f0 ∝ (N0 + code)^α, rounded to the nearest code, and measure again. The change "
        f"of ln f0 must match its prediction within {number(settings.f0_prediction_floor)} + "
        f"{number(settings.f0_prediction_slope)} × the predicted change. Repeat until f0 is within "
        f"{number(settings.f0_aim * 100)}% or the code no longer changes.",
        f"If Q is more than {number(settings.q_aim * 100)}% from {number(settings.q_target)}, seed the Q code "
        f"from Q_a = Q/(1 + 2Q/A_vo) with the unit's DC gain A_vo = {number(settings.a_vo)}. The damping of the "
        f"present code is 1/Q - 2/A_vo, the damping needed is 1/{number(settings.q_target)} - 2/A_vo, and their "
        "ratio gives the new code through gQ ∝ (N0Q + code)^β. Measure again. The change of ln Q must match its "
        f"prediction within {number(settings.q_prediction_floor)} + {number(settings.q_prediction_slope)} × "
        f"the predicted change. Repeat until Q is within {number(settings.q_aim * 100)}% or the code no longer "
        "changes.",
        f"Accept the part when the last estimate lies inside {number(settings.f0_limits_hz[0] / 1e6)} to "
        f"{number(settings.f0_limits_hz[1] / 1e6)} MHz and Q {number(settings.q_limits[0])} to "
        f"{number(settings.q_limits[1])}, each limit narrowed by {number(settings.guard_sigmas)} spreads of its "
        f"estimate ({number(f0_margin, 2)}% for f0, {number(q_margin, 2)}% for Q), and write the codes.",
        "If the estimate lies inside the limits but not inside the narrowed ones, measure once more at the same "
        f"codes. Accept the part when the mean of the two estimates lies inside the limits narrowed by "
        f"{number(f0_margin / math.sqrt(2), 2)}% and {number(q_margin / math.sqrt(2), 2)}%, and refuse it "
        "otherwise."]
    add("\n".join(f"{index}. {text}" for index, text in enumerate(steps_text, 1)) + "\n")
    trimmed = [f0_row.per_corner[corner].value for corner in f0_row.corners]
    trimmed_q = [q_row.per_corner[corner].value for corner in q_row.corners]
    add(f"In the sign-off run the trim, run against the macro as the tester, left f0 between "
        f"{figure(min(trimmed))} and {figure(max(trimmed))} MHz and Q between {figure(min(trimmed_q))} and "
        f"{figure(max(trimmed_q))} at the {join_words(f0_row.corners)} corners (rows f0_trimmed and q_trimmed "
        "below).\n")
    add(f"The trim stops after {settings.max_measurements} measurements at most "
        f"({settings.max_measurements * len(settings.frequencies_hz)} gain readings), which is its measurement "
        "bound. When the code needed lies just beyond either end of a DAC, the end code is taken if it is "
        "predicted to land inside the limits.\n")
    window = number(settings.peak_check_window * 100)
    add("The trim raises `TrimError` and returns no code, and you must not write codes to the part, when:\n")
    refusals = [
        "a reading is missing, not a number, not finite or not positive, a frequency is reported twice or out "
        "of order, or a tag is not a requested frequency",
        "the fit has no resonance (B or C not positive, or Q² not positive)",
        f"the largest relative residual of the weighted fit exceeds {number(settings.residual_bound)}",
        f"while f0 lies within {window}% of {target} MHz, the largest relative "
        f"residual of an unweighted fit exceeds {number(settings.peak_residual_bound)}, which catches a wrong "
        "reading at the peak",
        "f0 or Q does not move as the new code predicted",
        f"the code needed lies outside 0 to {settings.f0_codes - 1} or 0 to {settings.q_codes - 1} and the end "
        "code is not predicted to land inside the limits",
        f"Q is so high that 1/Q - 2/A_vo leaves no damping to trim with A_vo = {number(settings.a_vo)}",
        "the final f0 or Q lies outside its limits, or the mean of two final estimates lies within the narrowed "
        "margin of a limit",
        f"{settings.max_measurements} measurements are taken without convergence"]
    add("\n".join(f"- {text}" for text in refusals) + "\n")
    add("The constants above are the defaults of `yarnel.trim.TrimSettings`, with the DAC laws and A_vo from "
        "`yarnel/design.toml` and the reset codes from `spice/yarnel_codes.spice`. The document *Production "
        "trim* (sections Procedure and Errors) gives the reasons for each bound and the messages of "
        "`TrimError`.\n")

    # electrical characteristics
    add("## Electrical characteristics\n")
    if yarnel.schematic:
        add(f"The sign-off run simulates every row of the macro with {drawn} drawn and extracted with "
            f"capacitance, and {schematic} from their schematics. The table that signoff prints calls these rows "
            "\"met on the schematic\" because those blocks have no layout. The corners are:\n")
    else:
        add(f"The sign-off run simulates every row of the macro with every leaf block ({drawn}) drawn and "
            "extracted with capacitance. The blocks are not yet placed in one cell, so the nets between them "
            "carry estimated wire loads. The corners are:\n")
    add(table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
              [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} °C",
                corner.get("res", "typical")] for corner in yarnel.corners]) + "\n")
    add("A row that names its own supply and temperature holds them at each corner's process. Each cell is the "
        "worst figure at that corner, the one nearest its limit, with its supply and temperature where the row "
        "has several.\n")

    short_netlist = "leaf blocks extracted" if not yarnel.schematic else "core extracted"

    def macro_netlist_of(row):
        return f"model, and macro with {short_netlist}" if row.figure.startswith("model.") else \
            f"macro, {short_netlist}"

    add(characteristics_table(data["macro_rows"], names, macro_netlist_of) + "\n")
    add("The core's own configuration holds the drawn core alone, extracted with capacitance:\n")
    core_names = [corner["name"] for corner in data["core"].corners]
    add(characteristics_table(data["core_rows"], core_names, lambda row: "core, extracted") + "\n")
    unmet = (unmet_lines(data["macro_rows"], data["yarnel"].name, data["pending"])
             + unmet_lines(data["core_rows"], data["core"].name, data["pending"]))
    if unmet:
        add("These rows are not met:\n")
        add("\n".join(unmet) + "\n")
    else:
        add("Every row is met.\n")

    # model
    add("## Model and transistors\n")
    if data["model"] is None:
        add("The model bench was not part of this run, so this datasheet gives no model figure and does not "
            "compare the model with the transistors.\n")
    else:
        add(model_section(data["model"], names, data["macro_rows"], short, macro_netlist.replace("macro", "the macro", 1)))

    # long records
    add("## Long records\n")
    if data["records"] is None:
        add("The long records (linearity, spectrum and trim yield, run on the model) were not part of this "
            "run.\n")
    else:
        add("The long records run on the model outside CI (`make linearity`, `make spectrum` and `make yield`). "
            "Each names its own run, and the parameters of its model come from the model bench of the run "
            "that it names.\n")
        add(records_section(data["records"], names, figures))

    # layout
    add("## Layout and schematic\n")
    layout = data["layout"]
    checks = layout["checks"]
    blocks = data["blocks"]
    add(f"The core (the 18 transconductor units and the MIM units of both integrators) is drawn. It measures "
        f"{figure(layout['width'])} × {figure(layout['height'])} um, {figure(layout['area'], 5)} um², as the "
        "bounding box of its layout. The core run's layout checks give:\n")
    add(table(["Check", "Result", "signoff's words"],
              [[name, status, words] for name, (status, words) in checks.items()]) + "\n")
    if blocks:
        total = layout["area"] + sum(report["area"] for _, report in blocks)
        add(f"The other leaf blocks are drawn as well, each checked in its own sign-off run of the same commit. "
            "Each size is the bounding box of the block's layout:\n")
        rows = [["Core", "yarnel_core", f"{figure(layout['width'])} × {figure(layout['height'])}",
                 figure(layout["area"], 5), layout["verdict"] or "none",
                 *(layout["checks"].get(name, ("not run", ""))[1] or "not run" for name in ("drc", "lvs"))]]
        for block, report in blocks:
            rows.append([block.label, block.cell, f"{figure(report['width'])} × {figure(report['height'])}",
                         figure(report["area"], 5), report["verdict"] or "none",
                         *(report["checks"].get(name, ("not run", ""))[1] or "not run" for name in ("drc", "lvs"))])
        add(table(["Block", "Cell", "Size (um)", "Area (um²)", "Verdict of its run", "DRC", "LVS"], rows) + "\n")
        add(f"The drawn blocks take {figure(total, 5)} um² together. They are not yet placed in one cell, so "
            "the macro's rows carry estimated wire loads on the nets between blocks.\n")
    else:
        add("The other leaf blocks have no layout.\n")
    add(f"![core layout]({data['paths'].layout_picture.name})\n")
    add(f"*The core as drawn (layout, `make pictures`, {data['layout_origin']}).*\n")
    for (block, _), origin in zip(blocks, data["block_origins"]):
        add(f"![{block.label} layout]({block.picture.name})\n")
        add(f"*{block.label} as drawn (layout, `make pictures`, {origin}).*\n")
    add(f"![unit schematic]({data['paths'].schematic_picture.name})\n")
    add(f"*The transconductor unit yarnel_ota (schematic, `make schematic-figure`, {data['schematic_origin']}).*\n")

    # source
    add("## Source of the figures\n")
    sources = [
        ["Macro rows, steps, response, power", f"sign-off run {short}, {run.date}, `{run.command}`", macro_netlist],
        ["Core rows, area, DRC and LVS", f"sign-off run {short}, {run.date}, `{run.command}`", "core extracted"],
        ["Start-up waveforms", startup_source, macro_netlist],
        ["Trim constants", "`yarnel.trim.TrimSettings`, `yarnel/design.toml`", "schematic block testbenches"],
    ]
    if data["model"] is not None:
        sources.append(["Model and transistors", f"sign-off run {short}, model bench", f"model and {short_netlist}"])
    if data["records"] is not None:
        for name, (_, record_run_info) in data["records"].items():
            sources.append([f"{name.capitalize()} record", f"commit {record_run_info['commit']}, "
                            f"{record_run_info['date']}", "model"])
    add(table(["Figures", "Run", "Netlist"], sources) + "\n")
    return "\n".join(out)


def build(paths, run, output, without=(), startup_run=None, trials=4000):
    data = gather(paths, run, without, startup_run, trials)
    folder = Path(output).parent
    figures = {key: folder / f"datasheet_{key}.png" for key in ("response", "f0", "q", "startup", "hd3")}
    short = run.commit[:7]
    macro = "core extracted, other blocks schematic" if data["yarnel"].schematic else "leaf blocks extracted"
    footer = f"sign-off run {short}, {run.date}; {macro}"
    plot_response(data["responses"], figures["response"], footer)
    f0_row = row_of(data["macro_rows"], "f0_trimmed").row
    q_row = row_of(data["macro_rows"], "q_trimmed").row
    plot_codes(data["steps"], figures["f0"], figures["q"], footer, (f0_row.low, f0_row.high), (q_row.low, q_row.high))
    plot_startup(data["startup"], figures["startup"], f"{startup_run or 'sign-off run ' + short}; {macro}")
    if data["records"] is not None:
        record, record_run_info = data["records"]["linearity"]
        points = linearity_points(record, data["names"])
        transistors = {corner: record_value(record, "linearity", "transistors_hd3_dbc", corner)
                       for corner in data["names"]}
        limits = [(LABELS.get(row.name, row.name), row.high) for row in data["yarnel"].rows
                  if row.figure == "hd3.hd3_dbc" and row.high is not None]
        plot_hd3(points, transistors, limits, data["names"], figures["hd3"],
                 f"linearity record, commit {record_run_info['commit']}; model")
    text = render(data, figures)
    Path(output).write_text(text + "\n")
    print(f"wrote {output}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="yarnel datasheet and its figures from a sign-off run")
    commands = parser.add_subparsers(dest="command", required=True)

    sheet = commands.add_parser("sheet", help="write the datasheet and its plots")
    build_root = ROOT / "build" / "signoff"
    sheet.add_argument("--commit", required=True, help="commit of the sign-off run")
    sheet.add_argument("--date", required=True, help="date of the sign-off run (YYYY-MM-DD)")
    sheet.add_argument("--command", default="bash .ci/run", help="command of the sign-off run")
    sheet.add_argument("--yarnel-spec", type=Path, default=build_root / "yarnel" / "spec")
    sheet.add_argument("--core-spec", type=Path, default=build_root / "core" / "spec")
    sheet.add_argument("--core-report", type=Path, default=build_root / "core" / "report.json")
    sheet.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "yarnel_core.gds",
                       help="the run's core layout, read for its width and height")
    sheet.add_argument("--signoff-root", type=Path, default=build_root,
                       help="folder of the run's configurations, whose bias, qdac, buf and inbias reports are read")
    sheet.add_argument("--model", type=Path, help="model bench folder (default: SPEC/model)")
    sheet.add_argument("--records", type=Path, default=HERE / "records")
    sheet.add_argument("--startup", type=Path, help="start-up bench folder (default: SPEC/startup)")
    sheet.add_argument("--startup-run", help="the run of --startup, in words, when it is not the sign-off run")
    sheet.add_argument("--without", action="append", choices=["model", "records"], default=[],
                       help="leave out a part that this run does not have, and say so")
    sheet.add_argument("--output", type=Path, default=HERE / "datasheet.md")

    drawing = commands.add_parser("schematic", help="turn xschem's SVG of a schematic into a PNG")
    drawing.add_argument("svg", type=Path)
    drawing.add_argument("png", type=Path)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "schematic":
            schematic_png(arguments.svg, arguments.png)
            return 0
        if arguments.startup and not arguments.startup_run:
            raise DatasheetError("--startup needs --startup-run to name its run")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", arguments.date):
            raise DatasheetError(f"--date {arguments.date} is not YYYY-MM-DD")
        blocks = tuple(Block(label, cell, arguments.signoff_root / config / "report.json",
                             arguments.gds.parent / f"{cell}.gds", HERE / picture)
                       for label, cell, config, picture in BLOCKS)
        paths = Paths(arguments.yarnel_spec, arguments.core_spec, arguments.core_report, arguments.gds,
                      arguments.startup or arguments.yarnel_spec / "startup",
                      arguments.model or arguments.yarnel_spec / "model", arguments.records, blocks=blocks)
        commit = verify_commit(arguments.commit, read_core_report(paths.core_report, paths.gds)["inputs"])
        build(paths, Run(commit, arguments.date, arguments.command), arguments.output, arguments.without,
              arguments.startup_run)
    except DatasheetError as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
