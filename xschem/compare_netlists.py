#!/usr/bin/env python3
"""Device-by-device netlist comparison"""

import argparse
import pathlib
import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def tokens(line):
    # Quotes and braces hold expressions with spaces, such as ad='int((nf+1)/2) * W/nf * 0.29'.
    parts = []
    current = ""
    quote = None
    depth = 0
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                parts.append(current)
            current = ""
            continue
        current += character
    if quote or depth:
        raise NetlistError(f"unbalanced quote or brace in: {line}")
    if current:
        parts.append(current)
    return parts


def parse(text):
    """Subcircuits of a SPICE netlist as {name: {"ports", "pininfo", "devices": {name: (nets, model, params)}}}."""
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()

        # pin directions, which xschem writes as a comment after .subckt
        if keyword == "*.pininfo":
            if current is None:
                raise NetlistError(f"line {number}: PININFO outside a subcircuit")
            circuits[current]["pininfo"] = words[1:]
            continue

        # subcircuit boundaries
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            circuits[current] = {"ports": ports, "pininfo": [], "devices": {}}
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
            continue
        if keyword.startswith("."):
            continue
        if current is None:
            raise NetlistError(f"line {number}: device {words[0]} outside a subcircuit")

        # split a device line into nets, model and parameters
        positional = []
        params = {}
        for word in words[1:]:
            if "=" not in word or word.startswith(("'", "{")):
                positional.append(word)
                continue
            key, value = word.split("=", 1)
            if key in params:
                raise NetlistError(f"line {number}: device {words[0]} sets {key} twice")
            params[key] = value
        if len(positional) < 2:
            raise NetlistError(f"line {number}: device {words[0]} has too few fields")
        devices = circuits[current]["devices"]
        if words[0] in devices:
            raise NetlistError(f"line {number}: device {words[0]} appears twice in {current}")
        devices[words[0]] = (tuple(positional[:-1]), positional[-1], params)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    if not circuits:
        raise NetlistError("no subcircuit found")
    return circuits


def differences(reference, candidate):
    """Every difference between two parsed netlists, as readable lines; empty when they agree."""
    found = []
    for name in sorted(set(reference) | set(candidate)):
        if name not in candidate:
            found.append(f"subcircuit {name} is missing")
            continue
        if name not in reference:
            found.append(f"subcircuit {name} is new")
            continue
        old, new = reference[name], candidate[name]
        if old["ports"] != new["ports"]:
            found.append(f"{name}: ports {' '.join(old['ports'])} became {' '.join(new['ports'])}")
        if old["pininfo"] != new["pininfo"]:
            found.append(f"{name}: PININFO {' '.join(old['pininfo'])} became {' '.join(new['pininfo'])}")
        for device in sorted(set(old["devices"]) | set(new["devices"])):
            if device not in new["devices"]:
                found.append(f"{name}: device {device} is missing")
                continue
            if device not in old["devices"]:
                found.append(f"{name}: device {device} is new")
                continue
            old_nets, old_model, old_params = old["devices"][device]
            new_nets, new_model, new_params = new["devices"][device]
            if old_nets != new_nets:
                found.append(f"{name}: {device} nets {' '.join(old_nets)} became {' '.join(new_nets)}")
            if old_model != new_model:
                found.append(f"{name}: {device} model {old_model} became {new_model}")
            for key in sorted(set(old_params) | set(new_params)):
                before = old_params.get(key, "(unset)")
                after = new_params.get(key, "(unset)")
                if before != after:
                    found.append(f"{name}: {device} {key} {before} became {after}")
    return found


def device_count(circuits):
    return sum(len(circuit["devices"]) for circuit in circuits.values())


def main():
    parser = argparse.ArgumentParser(description="Compare two SPICE netlists device by device, in any line order.")
    parser.add_argument("reference", type=pathlib.Path)
    parser.add_argument("candidate", type=pathlib.Path)
    arguments = parser.parse_args()

    try:
        reference = parse(arguments.reference.read_text())
        candidate = parse(arguments.candidate.read_text())
    except (OSError, NetlistError) as error:
        print(f"compare_netlists: {error}", file=sys.stderr)
        return 2

    found = differences(reference, candidate)
    for line in found:
        print(line)
    verdict = "differ" if found else "match"
    print(f"{arguments.reference} and {arguments.candidate}: {device_count(reference)} and "
          f"{device_count(candidate)} devices, {len(found)} differences, {verdict}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
