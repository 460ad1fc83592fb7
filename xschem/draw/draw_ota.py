"""yarnel_ota placed with wires"""

import subprocess
import tempfile
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import ROOT, Sheet  # noqa: E402

# Devices and their attributes come from the label-only schematic of commit 2ff8e07.
original = Path(tempfile.mkdtemp()) / "yarnel_ota.sch"
original.write_text(subprocess.run(["git", "-C", str(ROOT), "show", "2ff8e07:xschem/yarnel_ota.sch"],
                                   capture_output=True, text=True, check=True).stdout)
sheet = Sheet(original)

VDD_Y = -780
VSS_Y = 560
A_Y = -440

P_TO_N = {"INP": "INN", "INN": "INP", "OUTP": "OUTN", "SENP": "SENN", "XP": "XN", "SP": "SN", "SP1": "SN1",
          "FP": "FN", "TP": "TN", **{f"FP{k}": f"FN{k}" for k in range(1, 8)}, **{f"TP{k}": f"TN{k}" for k in range(1, 4)}}


def half(side):
    left = side < 0

    def X(d):
        return side * d

    def net(name):
        return name if left else P_TO_N.get(name, name)

    def dev(name, d, y, nets):
        if not left:
            name = {"ML1P": "ML1N", "ML2P": "ML2N", "MC1P": "MC1N", "MC2P": "MC2N"}.get(name) or (
                name.replace("P", "N", 1) if name.startswith(("M1P", "M5P", "MFP", "MSP", "MRP", "MTP")) else name)
        return sheet.device(name, X(d), y, flip=not left, nets={pin: net(value) for pin, value in nets.items()})

    def label(name, d, y, outward):
        # text away from the centre when outward
        sheet.label(net(name), X(d), y, right=(not left) if outward else left)

    # loads, cascodes, input pieces, degeneration
    for piece, d in (("1", 1160), ("2", 1000)):
        ds = d - 20
        dev(f"ML{piece}P", d, -660, {"S": "VDD", "G": "A", "D": "XP", "B": "VDD"})
        dev(f"MC{piece}P", d, -500, {"S": "XP", "G": "VSS", "D": "OUTP", "B": "VDD"})
        label("A", d + 20, -660, True)
        label("VDD", ds, -660, False)
        label("VSS", d + 20, -500, True)
        label("VDD", ds, -500, False)
        sheet.wire("VDD", (X(ds), -690), (X(ds), VDD_Y))
        sheet.wire(net("XP"), (X(ds), -630), (X(ds), -530))
        sheet.wire(net("OUTP"), (X(ds), -470), (X(ds), -370))
    for piece, d in (("A", 1160), ("B", 1000)):
        ds = d - 20
        dev(f"M1P{piece}", d, -340, {"D": "OUTP", "G": "INN", "S": "SP", "B": "VSS"})
        label("INN", d + 20, -340, True)
        label("VSS", ds, -340, False)
        sheet.wire(net("SP"), (X(ds), -310), (X(ds), -260))
    sheet.wire(net("XP"), (X(1140), -580), (X(980), -580))
    sheet.wire_label(net("XP"), X(1060), -580)
    sheet.wire(net("OUTP"), (X(1140), -420), (X(980), -420))
    sheet.wire_label(net("OUTP"), X(1060), -420)
    sheet.wire(net("SP"), (X(1140), -260), (X(980), -260))
    sheet.wire(net("SP"), (X(1060), -260), (X(1060), -210))
    sheet.wire_label(net("SP"), X(1100), -260)
    dev("M5PA", 1080, -180, {"D": "SP", "G": "VG5", "S": "SP1", "B": "VSS"})
    dev("M5PB", 1080, -80, {"D": "SP1", "G": "VG5", "S": "VSS", "B": "VSS"})
    label("VSS", 1060, -180, False)
    label("VSS", 1060, -80, False)
    sheet.wire(net("SP1"), (X(1060), -150), (X(1060), -110))
    label("SP1", 1060, -130, False)
    sheet.wire("VSS", (X(1060), -50), (X(1060), VSS_Y))
    sheet.wire("VG5", (X(1100), -180), (X(1120), -180), (X(1120), -80), (X(1100), -80))
    label("VG5", 1120, -180, True)

    # CMFF replica stack
    stack = ["A", "FP1", "FP2", "FP3", "FP", "FP5", "FP6", "FP7", "VSS"]
    for k in range(8):
        y = -300 + 100 * k
        dev(f"MFP{k + 1}", 800, y, {"D": stack[k], "G": "INP" if k < 4 else "VG5", "S": stack[k + 1], "B": "VSS"})
        label("VSS", 780, y, False)
        sheet.wire("VG5" if k >= 4 else net("INP"), (X(820), y), (X(840), y))
        if k < 7:
            sheet.wire(net(stack[k + 1]), (X(780), y + 30), (X(780), y + 70))
            label(stack[k + 1], 780, y + 50, False)
    sheet.wire(net("INP"), (X(840), -300), (X(840), 0))
    label("INP", 840, -300, True)
    sheet.wire("VG5", (X(840), 100), (X(840), 400))
    label("VG5", 840, 100, True)
    sheet.wire("A", (X(780), -330), (X(780), A_Y))
    sheet.wire("VSS", (X(780), 430), (X(780), VSS_Y))

    # CMFB pair and tail
    for name, d, drain, gate in (("MSPA", 620, "B", "SENP"), ("MSPB", 460, "B", "SENP"),
                                 ("MRPA", 300, "A", "VCM"), ("MRPB", 140, "A", "VCM")):
        ds = d - 20
        dev(name, d, -240, {"D": drain, "G": gate, "S": "TP", "B": "VSS"})
        label(gate, d + 20, -240, True)
        label("VSS", ds, -240, False)
        sheet.wire(drain, (X(ds), -270), (X(ds), -300))
        sheet.wire(net("TP"), (X(ds), -210), (X(ds), -170))
    sheet.wire("B", (X(600), -300), (X(440), -300))
    sheet.wire_label("B", X(520), -300)
    sheet.wire("A", (X(280), -300), (X(120), -300))
    sheet.wire("A", (X(200), -300), (X(200), A_Y))
    sheet.wire(net("TP"), (X(600), -170), (X(120), -170))
    sheet.wire_label(net("TP"), X(520), -170)
    tail = ["TP", "TP1", "TP2", "TP3", "VSS"]
    sheet.wire(net("TP"), (X(360), -170), (X(360), -130))
    for k in range(4):
        y = -100 + 100 * k
        dev(f"MTP{k + 1}", 380, y, {"D": tail[k], "G": "VG5", "S": tail[k + 1], "B": "VSS"})
        label("VSS", 360, y, False)
        sheet.wire("VG5", (X(400), y), (X(420), y))
        if k < 3:
            sheet.wire(net(tail[k + 1]), (X(360), y + 30), (X(360), y + 70))
            label(tail[k + 1], 360, y + 50, False)
    sheet.wire("VG5", (X(420), -100), (X(420), 200))
    label("VG5", 420, -100, True)
    sheet.wire("VSS", (X(360), 230), (X(360), VSS_Y))

    # wire loads of this half
    for name, d, node in (("CXP", 1140, "XP"), ("CSP", 980, "SP"), ("CFP", 700, "FP"), ("CTP", 520, "TP")):
        if not left:
            name = name[:-1] + "N"
        sheet.device(name, X(d), 470, nets={"p": net(node), "m": "VSS"})
        label(node, d, 440, True)
        sheet.wire("VSS", (X(d), 500), (X(d), VSS_Y))


half(-1)
half(1)

# CMFF diode, CMFB diode and its copy into node A
sheet.device("MD", -300, -660, nets={"S": "VDD", "G": "A", "D": "A", "B": "VDD"})
sheet.label("VDD", -280, -660, right=True)
sheet.wire("VDD", (-280, -690), (-280, VDD_Y))
sheet.wire("A", (-280, -630), (-280, -580), (-280, A_Y))
sheet.wire("A", (-320, -660), (-340, -660), (-340, -580), (-280, -580))
sheet.device("MB", -60, -660, flip=True, nets={"S": "VDD", "G": "B", "D": "B", "B": "VDD"})
sheet.label("VDD", -80, -660)
sheet.wire("VDD", (-80, -690), (-80, VDD_Y))
sheet.wire("B", (-80, -630), (-80, -580), (0, -580), (0, -660))
sheet.wire("B", (-40, -660), (40, -660))
sheet.wire_label("B", -40, -580)
sheet.device("MPU", 60, -660, nets={"S": "VDD", "G": "B", "D": "A", "B": "VDD"})
sheet.label("VDD", 80, -660, right=True)
sheet.wire("VDD", (80, -690), (80, VDD_Y))
sheet.wire("A", (80, -630), (80, A_Y))
sheet.wire("A", (-780, A_Y), (780, A_Y))
sheet.wire_label("A", -520, A_Y)
sheet.wire_label("A", 520, A_Y)
for name, x, node in (("CA", -60, "A"), ("CB", 60, "B")):
    sheet.device(name, x, 470, nets={"p": node, "m": "VSS"})
    sheet.label(node, x, 440, right=x > 0)
    sheet.wire("VSS", (x, 500), (x, VSS_Y))

# rails and pins
sheet.wire("VDD", (-1640, VDD_Y), (1240, VDD_Y))
sheet.wire("VSS", (-1640, VSS_Y), (1240, VSS_Y))
sheet.pin("p9", -1640, VDD_Y)
sheet.pin("p10", -1640, VSS_Y)
for index, name in enumerate(("p1", "p2", "p5", "p6", "p7", "p8")):
    sheet.pin(name, -1700, -640 + 40 * index)
for index, name in enumerate(("p3", "p4")):
    sheet.pin(name, 1400, -640 + 40 * index)

# notes
sheet.text("yarnel_ota, CMFF and CMFB transconductor unit", -1640, -960, 0.5)
sheet.text("Every size has its reason in the device's comment attribute. The OUTP half is on the left and the OUTN half,"
           " its mirror image, on the right.", -1640, -900)
sheet.text("loads, gates on A", -1500, -680, 0.3)
sheet.text("cascodes, gates on VSS", -1500, -520, 0.3)
sheet.text("input pieces, gates on INN", -1500, -360, 0.3)
sheet.text("M5 degeneration, gates on VG5", -1500, -150, 0.3)
sheet.text("CMFF replica on INP", -860, -390, 0.3)
sheet.text("CMFB pair on SENP and VCM", -640, -350, 0.3)
sheet.text("CMFB tail", -640, 20, 0.3)
sheet.text("MD: CMFF diode, node A", -420, -740, 0.3)
sheet.text("MB: CMFB diode, node B. MPU copies it into A.", -100, -740, 0.3)
sheet.text("wire loads, dropped from LVS", -1500, 460, 0.3)
sheet.text("The nodes inside the series stacks (FP1..FP7, FN1..FN7, SP1, SN1, TP1..TP3, TN1..TN3) carry no estimated"
           " wire load.", -1640, 600, 0.25)
sheet.text("Placed by xschem/draw/draw_ota.py. Edit the script, not this file.", -1640, 640, 0.25)

header = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
sheet.write(ROOT / "xschem" / "yarnel_ota.sch", header)
