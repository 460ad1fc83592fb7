"""Behavioural model of the trimmed biquad"""

from __future__ import annotations

import math
import numbers
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

MODULE = "yarnel_va"

PORTS = ("inp", "inn", "outp", "outn", "f0_5", "f0_4", "f0_3", "f0_2", "f0_1", "f0_0",
         "q_4", "q_3", "q_2", "q_1", "q_0", "vdd", "vss")

# Typical values at tt, in SI units
DEFAULTS = {
    "c_bp": 4.57e-12,
    "c_lp": 4.57e-12,
    "gm_ref": 7.18e-6,
    "f0_ref": 28.0,
    "n0": 94.0,
    "alpha_below": 1.16,
    "alpha_above": 1.16,
    "gq_ref": 7.18e-6,
    "q_ref": 19.0,
    "nq0": 33.0,
    "beta_below": 2.0,
    "beta_above": 2.0,
    "kappa": 1.0,
    "a_vo": 115.0,
    "tau": -0.5e-9,
    "k3": -2.0,
    "k3_q": -2.0,
    "a_buf": 0.85,
    "k3_buf": -0.5,
    "vocm": 0.45,
    "r_out": 5e3,
    "voff": 0.0,
    "r_in": 36e3,
    "vcmi": 0.85,
    "idd": 170e-6,
}

F0_BITS = 6
Q_BITS = 5

# Units in G1 and in G2
INTEGRATOR_UNITS = 8

LOG_LINE = re.compile(r"^\s*param_(\w*)\s*(.*)$", re.IGNORECASE)
LOG_VALUE = re.compile(r"^=\s*(\S+)\s*$")


class ModelError(ValueError):
    """A model parameter, code or path is missing or garbled."""


def checked(params) -> dict:
    """Every model parameter as a finite float; raises on a missing, unknown or garbled one."""
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a dict, got {type(params).__name__}")
    unknown = sorted(set(params) - set(DEFAULTS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(map(str, unknown))}")
    missing = [name for name in DEFAULTS if name not in params]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    values = {}
    for name in DEFAULTS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"parameter {name} must be a finite number, got {value!r}")
        values[name] = float(value)
    return values


def card(params, name="yarnel_model") -> str:
    """The .model card of the compiled model."""
    values = checked(params)
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ModelError(f"model name {name!r} is not a SPICE name")
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {key}={value!r}" for key, value in values.items()]
    return "\n".join(lines)


def instance(name, nodes, model="yarnel_model") -> str:
    """The instance line; ngspice takes an OSDI device only under a name that starts with N."""
    if not re.fullmatch(r"\w+", str(name)):
        raise ModelError(f"instance name {name!r} is not a SPICE name")
    name = str(name)
    if name[0] not in "Nn":
        name = "N" + name
    nodes = list(nodes)
    if len(nodes) != len(PORTS):
        raise ModelError(f"{len(nodes)} nodes given, the model has {len(PORTS)} ports")
    return f"{name} {' '.join(map(str, nodes))} {model}"


def code_nodes(f0_code, q_code, high="vdd", low="vss") -> list[str]:
    """Pin nodes for the code bits, MSB first: high for a set bit, low for a clear one."""
    f0_code, q_code = codes(f0_code, q_code)
    f0_pins = [high if f0_code >> bit & 1 else low for bit in reversed(range(F0_BITS))]
    q_pins = [high if q_code >> bit & 1 else low for bit in reversed(range(Q_BITS))]
    return f0_pins + q_pins


def osdi_path() -> Path:
    """The compiled model; raises until make model has built it."""
    path = ROOT / "build" / "model" / "yarnel.osdi"
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"{path} is missing; run make model")
    return path


def osdi_control() -> str:
    """Deck lines that load the compiled model before ngspice reads the netlist.

    pre_osdi in a .control block works in batch mode next to dot analyses, and leaves the
    .spiceinit that sim.run writes alone."""
    return f".control\npre_osdi {osdi_path()}\n.endc"


def codes(f0_code, q_code) -> tuple[int, int]:
    for value, bits, label in ((f0_code, F0_BITS, "f0 code"), (q_code, Q_BITS, "Q code")):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ModelError(f"{label} must be a whole number, got {value!r}")
        if not 0 <= value < 2**bits:
            raise ModelError(f"{label} {value} is outside 0 to {2**bits - 1}")
    return int(f0_code), int(q_code)


def transconductances(params, f0_code, q_code) -> tuple[float, float]:
    """Unit gm and damping gq, per half, at the given codes."""
    values = checked(params)
    f0_code, q_code = codes(f0_code, q_code)
    ratio = (values["n0"] + f0_code) / (values["n0"] + values["f0_ref"])
    alpha = values["alpha_below"] if f0_code < values["f0_ref"] else values["alpha_above"]
    beta = values["beta_below"] if q_code < values["q_ref"] else values["beta_above"]
    q_ratio = (values["nq0"] + q_code) / (values["nq0"] + values["q_ref"])
    gm = values["gm_ref"] * ratio**alpha
    gq = values["gq_ref"] * ratio**values["kappa"] * q_ratio**beta
    return gm, gq


def transfer(params, f0_code, q_code, frequency):
    """(OUTP - OUTN) / (INP - INN) of the model around its zero operating point.

    The input is driven by an ideal source and the outputs are unloaded, so neither r_in nor
    r_out enters. Every cubic term has unit slope at zero and drops out."""
    values = checked(params)
    gm, gq = transconductances(values, f0_code, q_code)
    g = INTEGRATOR_UNITS * gm
    f = np.asarray(frequency, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be finite and positive")
    s = 2j * np.pi * f
    delay = 1.0 - s * values["tau"] * values["gm_ref"] / gm
    delay_q = 1.0 - s * values["tau"] * values["gm_ref"] / gq
    a_vo = values["a_vo"]

    # LP node from BP
    lp_per_bp = g * delay / (s * values["c_lp"] + g / a_vo)

    # BP node from the input
    admittance = (s * values["c_bp"] + (gm + gq + g) / a_vo
                  + gq * delay_q + g * delay * lp_per_bp)
    bp = gm / admittance
    return values["a_buf"] * bp


def parameters_from_log(text) -> dict:
    """Model parameters from 'param_NAME = VALUE' lines; every one present exactly once."""
    if not isinstance(text, str):
        raise ModelError("the log must be text")
    found = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in DEFAULTS:
            raise ModelError(f"unknown parameter in the log: {line.strip()!r}")
        value = LOG_VALUE.match(match.group(2))
        if not value:
            raise ModelError(f"garbled parameter line: {line.strip()!r}")
        try:
            number = float(value.group(1))
        except ValueError:
            raise ModelError(f"parameter {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"parameter {name} is {number}")
        if name in found and found[name] != number:
            raise ModelError(f"parameter {name} is given twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in DEFAULTS if name not in found]
    if missing:
        raise ModelError(f"parameters missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in DEFAULTS}
