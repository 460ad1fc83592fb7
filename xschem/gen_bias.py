#!/usr/bin/env python3
# yarnel bias and Q DAC schematics

import argparse
import pathlib

# f0 DAC settings: I_h = I_u (N0 + code), I_u = DAC_REFERENCE I_ref / (DAC_DIODE_UNITS REPLICAS).
# DAC_DIODE_UNITS centres the reset code, N0 sets the step at code 0 against the span.
N0 = 94
REPLICAS = 3
DAC_DIODE_UNITS = 77
DAC_REFERENCE = 4

# dummy devices of the drawn f0 DAC: four rows of three columns of four gates
DAC_DUMMIES = 48

# Q DAC settings: I_Q = I_uq (N0Q + code), I_uq / I_h = 1 / (QDAC_DIODE_UNITS Q_REPLICAS)
N0Q = 33
Q_REPLICAS = 2
QDAC_DIODE_UNITS = 31

# unit current sources, each a series stack of equal devices
F0_UNIT = dict(model="pfet_01v8", w=0.5, l=20, stack=2)
Q_UNIT = dict(model="pfet_01v8_lvt", w=0.5, l=20, stack=1)

# unit half of yarnel_ota, which every replica copies piece for piece: M1 as
# parallel pieces (W, L, count) over M5 as series pieces (W, L, count)
UNIT_M1 = (1, 1, 2)
UNIT_M5 = (0.6, 2, 2)

# core resistor R_B and its copy R_x for V_R, as series segments of one unit so
# that the layout can interleave them, and the core mirror device (W, L) at 1 uA.
# The unit length keeps R_B at its former single 202 um resistor (each segment
# adds a head), and R_x = 25 units stands for the former 460 um.
R_UNIT = dict(w=1, l=17.3)
R_B_SEGMENTS = 11
R_X_SEGMENTS = 25
PB_UNIT = (4, 20)

HERE = pathlib.Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
KIT = "sky130_fd_pr/"

MOS_PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
WIRE_CAP_PINS = {"p": (0, -30), "m": (0, 30)}
MOS_EXTRA = ('nf=1\nad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\nspiceprefix=X')


def bus(name, count):
    return f"{name}[{count - 1}:0]" if count > 1 else name


class Sheet:
    """One generated schematic: instances with a net label on every pin."""

    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0
        self.column = 0
        self.row = 0
        self.group_x = 0
        self.group_y = 0

    def group(self, title, x, y):
        self.group_x, self.group_y = x, y
        self.row = self.column = 0
        self.lines.append(f"T {{{title}}} {x - 60} {y - 110} 0 0 0.5 0.5 {{}}")

    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def place(self, columns=4):
        x = self.group_x + 220 * self.column
        y = self.group_y + 180 * self.row
        self.column += 1
        if self.column == columns:
            self.column = 0
            self.row += 1
        return x, y

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def instance(self, symbol, attributes, pins, nets, columns=4):
        x, y = self.place(columns)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            self.label(x + px, y + py, net, px > 0)

    def mos(self, kind, name, d, g, s, w, l, mult=1, model=None, b=None):
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        b = b or ("VSS" if kind == "n" else "VDD")
        symbol = KIT + model + ".sym"
        attributes = f"name={name}\nW={w}\nL={l}\nmult={mult}\nmodel={model}\n{MOS_EXTRA}"
        self.instance(symbol, attributes, MOS_PINS[kind], {"D": d, "G": g, "S": s, "B": b})

    def nmos(self, *args, **kwargs):
        self.mos("n", *args, **kwargs)

    def pmos(self, *args, **kwargs):
        self.mos("p", *args, **kwargs)

    def resistor(self, name, p, m, w, l, model="res_high_po"):
        width = "" if model.endswith("_0p35") else f"W={w}\n"
        attributes = f"name={name}\n{width}L={l}\nmodel={model}\nspiceprefix=X\nmult=1"
        self.instance(KIT + model + ".sym", attributes, RES_PINS, {"P": p, "M": m, "B": "VSS"})

    def mim(self, name, top, bottom, w, l):
        attributes = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self.instance(KIT + "cap_mim_m3_1.sym", attributes, CAP_PINS, {"c0": top, "c1": bottom})

    def wire(self, name, net, value):
        attributes = (f"name={name} m=1 value={value} footprint=1206 "
                      f"device=\"ceramic capacitor\" lvs_ignore=open")
        self.instance("devices/capa.sym", attributes, WIRE_CAP_PINS, {"p": net, "m": "VSS"}, 8)

    def port(self, kind, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} -600 {40 * index} 0 0 "
                          f"{{name=p{index + 1} lab={net}}}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def symbol(name, left, right):
    """Box symbol with the given pins, in .subckt order, left then right."""
    height = 20 * max(len(left), len(right)) + 20
    lines = [HEADER.split("K {}")[0].rstrip("\n"),
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -130 -10 130 -10 130 {height} -130 {height} -130 -10 {{}}"]
    for side, pins in ((-1, left), (1, right)):
        for index, (pin, direction) in enumerate(pins):
            y = 20 * index + 10
            x = 150 * side
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
            lines.append(f"L 7 {x} {y} {130 * side} {y} {{}}")
            anchor = (-125, 0) if side < 0 else (125, 1)
            lines.append(f"T {{{pin}}} {anchor[0]} {y - 4} 0 {anchor[1]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -70 {height + 5} 0 0 0.3 0.3 {{}}")
    lines.append("T {@name} 135 -30 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def unit_array(sheet, prefix, count, gate, drain, unit):
    """count unit sources from VDD to drain, each its own stack and mismatch draw."""
    nodes = [bus(f"{prefix}_S{k}", count) for k in range(1, unit["stack"])]
    chain = ["VDD"] + nodes + [drain]
    for k in range(unit["stack"]):
        sheet.pmos(bus(f"M{prefix}{chr(65 + k)}", count), chain[k + 1], gate, chain[k],
                   unit["w"], unit["l"], model=unit["model"])
    for k, node in enumerate(nodes):
        sheet.wire(bus(f"C{prefix}_S{k + 1}", count), node, "1f")


def code_buffers(sheet, pins):
    """Two inverters per code pin: BN low turns the bit on, BP low dumps it."""
    for pin in pins:
        bit = pin.split("_")[1]
        sheet.nmos(f"MIN{bit}", f"BN{bit}", pin, "VSS", 0.42, 0.15)
        sheet.pmos(f"MIP{bit}", f"BN{bit}", pin, "VDD", 0.84, 0.15)
        sheet.nmos(f"MON{bit}", f"BP{bit}", f"BN{bit}", "VSS", 0.42, 0.15)
        sheet.pmos(f"MOP{bit}", f"BP{bit}", f"BN{bit}", "VDD", 0.84, 0.15)


def switched_dac(sheet, prefix, bits, fixed, gate, output, unit):
    """Binary DAC: fixed units always on, bit b of 2**b units steered to output or VSS."""
    unit_array(sheet, prefix + "F", fixed, gate, prefix + "F_D", unit)
    sheet.pmos(f"MS{prefix}F", output, "VSS", prefix + "F_D", 1, 0.5, model="pfet_01v8_lvt")
    sheet.wire(f"C{prefix}F_D", prefix + "F_D", "10f")
    for bit in range(bits):
        drain = f"{prefix}{bit}_D"
        unit_array(sheet, f"{prefix}{bit}", 2 ** bit, gate, drain, unit)
        sheet.pmos(f"MS{prefix}{bit}", output, f"BN{bit}", drain, 1, 0.5, model="pfet_01v8_lvt")
        sheet.pmos(f"MD{prefix}{bit}", "VSS", f"BP{bit}", drain, 1, 0.5, model="pfet_01v8_lvt")
        sheet.wire(f"C{prefix}{bit}_D", drain, f"{2 + bit}f")


def replica(sheet, prefix, count, drain, gate1, source, gate5):
    """count copies of one unit half, M1 over its triode M5, built from the unit's pieces."""
    w1, l1, parallel = UNIT_M1
    w5, l5, series = UNIT_M5
    for k in range(parallel):
        sheet.nmos(bus(f"M1{prefix}{chr(65 + k)}", count), drain, gate1, source, w1, l1)
    chain = [source] + [bus(f"{prefix}_M{k}", count) for k in range(1, series)] + ["VSS"]
    for k in range(series):
        sheet.nmos(bus(f"M5{prefix}{chr(65 + k)}", count), chain[k], gate5, chain[k + 1], w5, l5)


class DrawnSheet(Sheet):
    """Sheet of a drawn block: its extraction gives the wire loads, so no estimates."""

    def wire(self, name, net, value):
        pass


def resistor_chain(sheet, prefix, top, bottom, count):
    """count unit segments of res_high_po in series from top to bottom."""
    nets = [top] + [f"{prefix}_{k}" for k in range(1, count)] + [bottom]
    for k in range(count):
        sheet.resistor(f"{prefix}{k}", nets[k], nets[k + 1], **R_UNIT)


def bias_sheet():
    sheet = DrawnSheet()

    # ports in symbol order
    pins = ["F0_5", "F0_4", "F0_3", "F0_2", "F0_1", "F0_0"]
    ports = ([("ipin", p) for p in pins] +
             [("opin", "VCM"), ("opin", "VG5"), ("ipin", "VG5R"),
              ("iopin", "IQ"), ("opin", "VBB"), ("iopin", "VDD"), ("iopin", "VSS")])
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, index)
    sheet.note(f"Generated by gen_bias.py (N0 = {N0}, {REPLICAS} replicas, "
               f"{DAC_DIODE_UNITS} diode units). Edit the script, not this file.", -600, -200)

    sheet.group("constant-gm core and start-up", 0, 0)
    sheet.nmos("MN1", "NB", "NB", "VSS", 8, 16)
    sheet.nmos("MN2", "PB", "NB", "NR", 8, 16, mult=4)
    resistor_chain(sheet, "RB", "NR", "VSS", R_B_SEGMENTS)
    sheet.pmos("MP1", "PB", "PB", "VDD", *PB_UNIT, model="pfet_01v8_lvt")
    sheet.pmos("MP2", "NB", "PB", "VDD", *PB_UNIT, model="pfet_01v8_lvt")
    sheet.pmos("MSTART1", "SU1", "VSS", "VDD", 0.5, 20)
    sheet.pmos("MSTART2", "SU", "VSS", "SU1", 0.5, 20)
    sheet.nmos("MSTART3", "SU", "NB", "VSS", 8, 0.5)
    sheet.nmos("MSTART4", "PB", "SU", "NB", 1, 1)

    sheet.group("core copies: V_R, VBB, servo tail, DAC reference", 0, 900)
    sheet.pmos("MPR", "VR", "PB", "VDD", *PB_UNIT, model="pfet_01v8_lvt")
    resistor_chain(sheet, "RX", "VR", "VSS", R_X_SEGMENTS)
    sheet.pmos("MPB", "VBB", "PB", "VDD", 0.75 * PB_UNIT[0], PB_UNIT[1] / 2, model="pfet_01v8_lvt")
    sheet.nmos("MBB", "VBB", "VBB", "VSS", 2, 2)
    sheet.pmos("MPT", "TAIL", "PB", "VDD", PB_UNIT[0], PB_UNIT[1] / 2, model="pfet_01v8_lvt")
    sheet.nmos("MND", "PD", "NB", "VSS", 8, 16, mult=DAC_REFERENCE)

    # Hold the DAC gate line low until the core runs, so that it charges up
    # through the reference diode instead of slewing down on its own current.
    sheet.nmos("MNC", "PD", "SU", "VSS", 1, 1)

    sheet.group("f0 servo amplifier", 0, 1700)
    # Tie the pair's well to its source to keep the tail in saturation at 1.62 V and -40 C.
    sheet.pmos("MA1", "OA", "SR", "TAIL", 60, 3, b="TAIL")
    sheet.pmos("MA2", "OB", "VR", "TAIL", 60, 3, b="TAIL")
    sheet.nmos("MA3", "OA", "OA", "VSS", 4, 20)
    sheet.nmos("MA4", "OB", "OB", "VSS", 4, 20)
    sheet.nmos("MA5", "VG5", "OA", "VSS", 4, 20)
    sheet.nmos("MA6", "OC", "OB", "VSS", 4, 20)
    sheet.pmos("MA7", "OC", "OC", "VDD", 4, 10)
    sheet.pmos("MA8", "VG5", "OC", "VDD", 4, 10)

    # Pull VG5 up while VCM sits near VDD at power-up. The servo alone slews
    # VG5 with its tail current, and the DAC holds VCM at the rail until it
    # has. The device is off by 0.13 V or more once the loop has settled.
    sheet.nmos("MBOOST", "VDD", "VCM", "VG5", 1, 0.5)

    # Add 2 pF at VG5 to bring the loop's crossing under the mirror poles.
    sheet.mim("CG5", "VG5", "VSS", 32, 32)

    sheet.group("replica and IQ copy", 0, 2500)
    # replica of the unit halves, and a copy of one half for IQ
    replica(sheet, "R", REPLICAS, "VCM", "VCM", "SR", "VG5R")
    replica(sheet, "Q", 1, "IQ", "VCM", "SQ", "VG5")

    sheet.group("f0 DAC (generated), code buffers", 1200, 0)
    sheet.note(f"Every unit is a stack of {F0_UNIT['stack']} {F0_UNIT['model']} "
               f"W={F0_UNIT['w']} L={F0_UNIT['l']}, about 20 um2 a unit in strong inversion, "
               "because the kit's Vth mismatch then gives a unit current sigma under 1%.",
               1140, -160)
    code_buffers(sheet, pins)

    # reference diode of unit stacks, then the DAC
    unit_array(sheet, "UD", DAC_DIODE_UNITS, "PD", "PD", F0_UNIT)
    switched_dac(sheet, "U", 6, N0, "PD", "VCM", F0_UNIT)

    # The dummy rows of the drawn array share the units' gate poly, so their
    # devices sit on PD with both contacts on VDD and stay in the netlist.
    sheet.pmos(bus("MUDUMMY", DAC_DUMMIES), "VDD", "PD", "VDD",
               F0_UNIT["w"], F0_UNIT["l"], model=F0_UNIT["model"])
    return sheet, ports


def qdac_sheet():
    sheet = Sheet()

    # ports in symbol order
    pins = ["Q_4", "Q_3", "Q_2", "Q_1", "Q_0"]
    ports = ([("ipin", p) for p in pins] +
             [("iopin", "IQ"), ("ipin", "VCM"), ("opin", "VG5Q"), ("ipin", "VG5QR"),
              ("iopin", "VDD"), ("iopin", "VSS")])
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, index)
    sheet.note(f"Generated by gen_bias.py (N0Q = {N0Q}, {Q_REPLICAS} replicas, "
               f"{QDAC_DIODE_UNITS} diode units). Edit the script, not this file.", -600, -200)

    sheet.group("Q servo: replica stack whose drain drives its own M5 gate", 0, 0)
    sheet.note("The DAC current is forced into the replica drains, which drive the M5 copies "
               "through VG5Q and VG5QR. The loop has one pole at VG5Q. The drains sit at VG5Q, "
               "not VCM, which moves I_Q by well under 1% because the degenerated stack has "
               "tens of megohms of output resistance.", -60, -170)
    replica(sheet, "Q", Q_REPLICAS, "VG5Q", "VCM", "QS", "VG5QR")
    for net, value in (("VG5Q", "10f"), ("QS", "2f"), ("IQ", "10f")):
        sheet.wire(f"C{net}", net, value)

    sheet.group("Q DAC (generated), code buffers", 1200, 0)
    code_buffers(sheet, pins)

    # IQ diode of units, then the DAC
    unit_array(sheet, "QU", QDAC_DIODE_UNITS, "IQ", "IQ", Q_UNIT)
    switched_dac(sheet, "V", 5, N0Q, "IQ", "VG5Q", Q_UNIT)
    for bit in range(5):
        sheet.wire(f"CBN{bit}", f"BN{bit}", "2f")
        sheet.wire(f"CBP{bit}", f"BP{bit}", "2f")
    return sheet, ports


def write(name, sheet, ports, output):
    inputs = [(net, "in" if kind == "ipin" else "out" if kind == "opin" else "inout")
              for kind, net in ports]
    half = (len(inputs) + 1) // 2
    (output / f"{name}.sch").write_text(sheet.text())
    (output / f"{name}.sym").write_text(symbol(name, inputs[:half], inputs[half:]))
    print(f"wrote {output / name}.sch and .sym")


def main():
    parser = argparse.ArgumentParser(description="Write the yarnel_bias and yarnel_qdac "
                                                 "schematics and symbols.")
    parser.add_argument("--output", type=pathlib.Path, default=HERE)
    args = parser.parse_args()
    write("yarnel_bias", *bias_sheet(), args.output)
    write("yarnel_qdac", *qdac_sheet(), args.output)


if __name__ == "__main__":
    main()
