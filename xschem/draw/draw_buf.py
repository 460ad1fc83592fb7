"""yarnel_buf placed with wires"""

import subprocess
import tempfile
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from draw import ROOT, Sheet  # noqa: E402

# Devices and their attributes come from the label-only schematic of commit 2ff8e07.
original = Path(tempfile.mkdtemp()) / "yarnel_buf.sch"
original.write_text(subprocess.run(["git", "-C", str(ROOT), "show", "2ff8e07:xschem/yarnel_buf.sch"],
                                   capture_output=True, text=True, check=True).stdout)
sheet = Sheet(original)

VDD_Y = -420
VSS_Y = 0

for side in (-1, 1):
    left = side < 0
    suffix = "P" if left else "N"
    out = "OUT" + suffix
    sheet.device("MF" + suffix, side * 220, -320, flip=not left,
                 nets={"D": "VDD", "G": "IN" + suffix, "S": out, "B": "VSS"})
    sheet.device("MS" + suffix, side * 180, -140, flip=left,
                 nets={"D": out, "G": "VBB", "S": "VSS", "B": "VSS"})
    sheet.label("IN" + suffix, side * 240, -320, right=not left)
    sheet.label("VSS", side * 200, -320, right=left)
    sheet.label("VSS", side * 200, -140, right=not left)
    sheet.wire("VDD", (side * 200, -350), (side * 200, VDD_Y))
    sheet.wire(out, (side * 200, -290), (side * 200, -230), (side * 200, -170))
    sheet.wire(out, (side * 200, -230), (side * 320, -230))
    sheet.wire_label(out, side * 260, -230)
    sheet.device("CW" + suffix, side * 320, -200, nets={"p": out, "m": "VSS"})
    sheet.wire("VSS", (side * 320, -170), (side * 320, VSS_Y))
    sheet.wire("VSS", (side * 200, -110), (side * 200, VSS_Y))
sheet.wire("VBB", (-160, -140), (0, -140), (160, -140))
sheet.wire("VBB", (0, -140), (0, -80))
sheet.label("VBB", 0, -80)

sheet.wire("VDD", (-560, VDD_Y), (400, VDD_Y))
sheet.wire("VSS", (-560, VSS_Y), (400, VSS_Y))
sheet.pin("p6", -560, VDD_Y)
sheet.pin("p7", -560, VSS_Y)
for index, name in enumerate(("p1", "p2", "p5")):
    sheet.pin(name, -620, -320 + 40 * index)
for index, name in enumerate(("p3", "p4")):
    sheet.pin(name, 560, -320 + 40 * index)

sheet.text("yarnel output buffer", -560, -600, 0.5)
sheet.text("Low-threshold followers, 40/1: wide enough to sit near\nweak inversion, so that the output common mode stays\n"
           "about 0.3 V with the sinks saturated (10/1 gave 0.24 V),\nand 40 um2 keeps their VT mismatch under 1 mV a side.\n"
           "The gate load on the BP node is about 60 fF.", -560, 60, 0.2)
sheet.text("Sinks are ten times the W=2 L=2 diode that\nmakes VBB, drawn as one 20/2 device so that the\n"
           "mismatch draw matches its area (15 uA a side).", 60, 60, 0.2)
sheet.text("CWP and CWN: wire loads,\nleft out of LVS", -500, -300, 0.2)
sheet.text("Placed by xschem/draw/draw_buf.py. Edit the script, not this file.", -560, 200, 0.2)

header = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
sheet.write(ROOT / "xschem" / "yarnel_buf.sch", header)
