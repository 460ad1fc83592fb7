"""Device-by-device netlist comparison"""

import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "compare_netlists.py"
BASE = (ROOT / "tests" / "cases" / "netlists" / "yarnel_ota.spice").read_text()

spec = importlib.util.spec_from_file_location("compare_netlists", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def device_lines(text):
    """Header, device lines with their continuations, and footer of a one-subcircuit netlist."""
    lines = text.splitlines()
    header = lines[:2]
    body = lines[2:-1]
    devices = []
    for line in body:
        if line.startswith("+"):
            devices[-1].append(line)
        else:
            devices.append([line])
    return header, devices, lines[-1:]


def join(header, devices, footer):
    return "\n".join(header + [line for device in devices for line in device] + footer) + "\n"


def differences(text):
    return compare.differences(compare.parse(BASE), compare.parse(text))


def test_the_base_case_parses():
    circuits = compare.parse(BASE)
    print(f"base case: {compare.device_count(circuits)} devices")
    assert list(circuits) == ["yarnel_ota"]
    assert compare.device_count(circuits) == 61
    nets, model, params = circuits["yarnel_ota"]["devices"]["XM1PA"]
    assert nets == ("OUTP", "INN", "SP", "VSS")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert params["W"] == "1" and params["L"] == "1"
    assert params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert circuits["yarnel_ota"]["devices"]["CA"] == (("A", "VSS"), "5f", {"m": "1"})


def test_an_unchanged_netlist_in_another_line_order_matches():
    header, devices, footer = device_lines(BASE)
    reordered = join(header, devices[::-1], footer)
    assert reordered != BASE
    print("devices in reverse order")
    assert differences(reordered) == []


def test_a_renamed_net_is_found():
    renamed = re.sub(r"\bSP1\b", "SPX", BASE)
    found = differences(renamed)
    print("\n".join(found))
    assert found == ["yarnel_ota: XM5PA nets SP VG5 SP1 VSS became SP VG5 SPX VSS",
                     "yarnel_ota: XM5PB nets SP1 VG5 VSS VSS became SPX VG5 VSS VSS"]


def test_two_swapped_nets_are_found():
    swapped = BASE.replace("XMC1P OUTP VSS XP VDD", "XMC1P XP VSS OUTP VDD")
    found = differences(swapped)
    print("\n".join(found))
    assert found == ["yarnel_ota: XMC1P nets OUTP VSS XP VDD became XP VSS OUTP VDD"]


def test_a_changed_size_is_found():
    changed = BASE.replace("XM1PA OUTP INN SP VSS sky130_fd_pr__nfet_01v8 L=1 W=1",
                           "XM1PA OUTP INN SP VSS sky130_fd_pr__nfet_01v8 L=1 W=2")
    assert changed != BASE
    found = differences(changed)
    print("\n".join(found))
    assert found == ["yarnel_ota: XM1PA W 1 became 2"]


def test_a_changed_model_and_a_dropped_parameter_are_found():
    changed = BASE.replace("XMD A A VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1",
                           "XMD A A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 nf=1")
    found = differences(changed)
    print("\n".join(found))
    assert found == ["yarnel_ota: XMD model sky130_fd_pr__pfet_01v8 became sky130_fd_pr__pfet_01v8_lvt",
                     "yarnel_ota: XMD W 2 became (unset)"]


def test_a_missing_device_is_found_both_ways():
    header, devices, footer = device_lines(BASE)
    fewer = join(header, [device for device in devices if not device[0].startswith("XMD ")], footer)
    found = differences(fewer)
    print("\n".join(found))
    assert found == ["yarnel_ota: device XMD is missing"]
    backwards = compare.differences(compare.parse(fewer), compare.parse(BASE))
    assert backwards == ["yarnel_ota: device XMD is new"]


def test_port_order_and_pin_directions_are_compared():
    ports = BASE.replace(".subckt yarnel_ota INP INN OUTP", ".subckt yarnel_ota INN INP OUTP")
    assert differences(ports) == ["yarnel_ota: ports INP INN OUTP OUTN SENP SENN VCM VG5 VDD VSS became "
                                  "INN INP OUTP OUTN SENP SENN VCM VG5 VDD VSS"]
    pins = BASE.replace("*.PININFO INP:I INN:I", "*.PININFO INN:I INP:I")
    assert len(differences(pins)) == 1 and "PININFO" in differences(pins)[0]


@pytest.mark.parametrize("broken, message", [
    ("", "no subcircuit"),
    (BASE.replace(".ends", ""), "has no .ends"),
    (BASE.replace("ad='int((nf+1)/2) * W/nf * 0.29' as=", "ad='int((nf+1)/2) * W/nf * 0.29 as=", 1), "unbalanced"),
    ("XM1 a b c d nfet\n" + BASE, "outside a subcircuit"),
    (BASE.replace("CA A VSS 5f m=1", "CA A VSS 5f m=1\nCA A VSS 5f m=1"), "appears twice"),
    (BASE.replace("CA A VSS 5f m=1", "CA 5f m=1"), "too few fields"),
    ("+ W=1\n" + BASE, "continues nothing"),
])
def test_a_garbled_netlist_raises(broken, message):
    print(f"expecting: {message}")
    with pytest.raises(compare.NetlistError, match=message):
        compare.parse(broken)


def test_the_command_reports_and_sets_its_status(tmp_path):
    reference = tmp_path / "reference.spice"
    candidate = tmp_path / "candidate.spice"
    reference.write_text(BASE)
    candidate.write_text(BASE.replace("XM1PA OUTP INN SP VSS", "XM1PA OUTP INP SP VSS"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(reference), str(candidate)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "XM1PA nets OUTP INN SP VSS became OUTP INP SP VSS" in result.stdout

    same = subprocess.run([sys.executable, str(SCRIPT), str(reference), str(reference)],
                          capture_output=True, text=True)
    assert same.returncode == 0 and "0 differences, match" in same.stdout

    missing = subprocess.run([sys.executable, str(SCRIPT), str(reference), str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
