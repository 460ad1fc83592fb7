"""Placement of the wired unit and buffer schematics"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def blocks(text):
    """Top-level records of an .sch file: (kind, header, attribute text)."""
    records = []
    index = 0
    while index < len(text):
        if text[index] in " \n":
            index += 1
            continue
        start = index
        kind = text[index]
        # header up to the last top-level brace block on the record
        depth = 0
        braces = []
        while index < len(text):
            character = text[index]
            if character == "\\":
                index += 2
                continue
            if character == "{":
                if depth == 0:
                    braces.append(index)
                depth += 1
            elif character == "}":
                depth -= 1
            elif character == "\n" and depth == 0:
                break
            index += 1
        records.append((kind, text[start:index]))
        index += 1
    return records


def devices_of(path):
    found = {}
    for kind, record in blocks(Path(path).read_text()):
        if kind != "C":
            continue
        match = re.match(r"C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", record, re.S)
        assert match, record[:80]
        symbol, attributes = match.group(1), match.group(6)
        name = re.search(r"name=(\S+)", attributes).group(1)
        if symbol.endswith(("lab_pin.sym",)):
            continue
        found[name] = (symbol, attributes)
    return found


PIN_OFFSETS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "pin": {"p": (0, 0)},
}


def kind_of(symbol):
    if "pfet" in symbol:
        return "pfet"
    if "nfet" in symbol:
        return "nfet"
    if "capa" in symbol:
        return "capa"
    return "pin"


class Sheet:
    def __init__(self, original):
        self.original = devices_of(original)
        self.lines = []
        self.wires = []  # (x1, y1, x2, y2, net)
        self.pins = []  # (x, y, net, owner)
        self.labels = 0
        self.placed = set()
        self.pin_lines = []

    def device(self, name, x, y, flip=False, nets=None):
        symbol, attributes = self.original[name]
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {1 if flip else 0} {{{attributes}}}")
        self.placed.add(name)
        offsets = PIN_OFFSETS[kind_of(symbol)]
        points = {}
        for pin, (dx, dy) in offsets.items():
            points[pin] = (x - dx if flip else x + dx, y + dy)
            if nets and pin in nets:
                self.pins.append((*points[pin], nets[pin], f"{name}.{pin}"))
        return points

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, (net, points)
            self.wires.append((x1, y1, x2, y2, net))

    def label(self, net, x, y, right=False):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} lab={net}}}")
        self.pins.append((x, y, net, f"label {net}"))

    def wire_label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")
        self.pins.append((x, y, net, f"wire label {net}"))

    def pin(self, name, x, y):
        # Pins keep their order in the file, which sets the order of xschem's PININFO line.
        symbol, attributes = self.original[name]
        self.pin_lines.append((list(self.original).index(name), f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}"))
        net = re.search(r"lab=(\S+)", attributes).group(1)
        self.pins.append((x, y, net, f"pin {net}"))
        self.placed.add(name)

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def check(self):
        # split wires at every point where another wire ends or a pin sits, and check the nets
        def on(wire, x, y):
            x1, y1, x2, y2, _ = wire
            return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2) and (
                (x1 == x2 == x) or (y1 == y2 == y))

        problems = []
        points = [(x, y, net, owner) for x, y, net, owner in self.pins]
        for x1, y1, x2, y2, net in self.wires:
            points += [(x1, y1, net, f"wire {net}"), (x2, y2, net, f"wire {net}")]
        for wire in self.wires:
            for x, y, net, owner in points:
                if on(wire, x, y) and net != wire[4]:
                    problems.append(f"{owner} at {x},{y} on wire of {wire[4]}")
        # crossings of wires of different nets without a shared point
        for index, first in enumerate(self.wires):
            for second in self.wires[index + 1:]:
                if first[4] == second[4]:
                    continue
                a, b = (first, second) if first[0] == first[2] else (second, first)
                if a[0] == a[2] and b[1] == b[3]:
                    if min(b[0], b[2]) < a[0] < max(b[0], b[2]) and min(a[1], a[3]) < b[1] < max(a[1], a[3]):
                        problems.append(f"crossing of {a[4]} and {b[4]} at {a[0]},{b[1]}")
        # collinear overlaps of different nets
        for index, first in enumerate(self.wires):
            for second in self.wires[index + 1:]:
                if first[4] != second[4] and first[0] == first[2] == second[0] == second[2]:
                    low = max(min(first[1], first[3]), min(second[1], second[3]))
                    high = min(max(first[1], first[3]), max(second[1], second[3]))
                    if low <= high:
                        problems.append(f"overlap of {first[4]} and {second[4]} at x={first[0]}")
                if first[4] != second[4] and first[1] == first[3] == second[1] == second[3]:
                    low = max(min(first[0], first[2]), min(second[0], second[2]))
                    high = min(max(first[0], first[2]), max(second[0], second[2]))
                    if low <= high:
                        problems.append(f"overlap of {first[4]} and {second[4]} at y={first[1]}")
        # every device pin must meet a wire or a label of its own net
        for x, y, net, owner in self.pins:
            if owner.startswith(("label", "wire label", "pin")):
                continue
            touching = [wire for wire in self.wires if on(wire, x, y)]
            labelled = [p for p in self.pins if p[:2] == (x, y) and p[3].startswith(("label", "pin"))]
            if not touching and not labelled:
                problems.append(f"{owner} at {x},{y} ({net}) meets nothing")
        # split at interior points so that every junction is an end point
        split = []
        for wire in self.wires:
            x1, y1, x2, y2, net = wire
            cuts = sorted({(x, y) for x, y, n, _ in points if n == net and on(wire, x, y)
                           and (x, y) not in ((x1, y1), (x2, y2))},
                          key=lambda point: abs(point[0] - x1) + abs(point[1] - y1))
            chain = [(x1, y1)] + cuts + [(x2, y2)]
            split += [(a[0], a[1], b[0], b[1], net) for a, b in zip(chain, chain[1:])]
        self.wires = split
        return problems

    def write(self, path, header):
        problems = self.check()
        missing = set(self.original) - self.placed
        if problems or missing:
            print("\n".join(problems))
            print("not placed:", sorted(missing))
            sys.exit(1)
        wires = [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for x1, y1, x2, y2, net in self.wires]
        pins = [line for _, line in sorted(self.pin_lines)]
        Path(path).write_text(header + "\n".join(pins + wires + self.lines) + "\n")
        print(f"wrote {path}: {len(self.wires)} wires, {len(self.lines)} items")
