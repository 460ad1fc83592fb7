"""The pins_settle bench's figures from records with known answers."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "pins_post.py"

# code schedule of benches/pins_settle.sp
STEPS = [(400e-6, 0), (1600e-6, 28), (2800e-6, 63)]
LEVEL = {28: 0.85, 0: 0.835, 63: 0.866}


def record(folder, power_tau=10e-6, code_tau=2e-6, columns=4):
    time = np.unique(np.concatenate([np.linspace(1e-8, 4e-3, 40001),
                                     np.linspace(0, 3e-6, 301)[1:]]))
    code = np.full_like(time, 28.0)
    vcmi = np.full_like(time, LEVEL[28])
    pins = LEVEL[28] * (1 - np.exp(-time / power_tau))
    for start, new in STEPS:
        after = time >= start
        old = vcmi[np.searchsorted(time, start) - 1]
        code[after] = new
        vcmi[after] = LEVEL[new]
        pins[after] = LEVEL[new] + (old - LEVEL[new]) * np.exp(-(time[after] - start) / code_tau)
    vectors = [pins, vcmi, vcmi + 0.001, code][:columns]
    data = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(folder / "pins.txt", data)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")


def run(folder):
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def test_known_waits(tmp_path):
    print("exponential pins: 10 us after power-up, 2 us after each code step")
    record(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pins_settle_us"] == pytest.approx(10 * math.log(100), abs=0.2)
    assert figures["code_wait_28_0_us"] == pytest.approx(2 * math.log(15 / 3), abs=0.2)
    assert figures["code_wait_28_63_us"] == pytest.approx(2 * math.log(16 / 3), abs=0.2)
    assert figures["code_wait_us"] == pytest.approx(2 * math.log(16 / 3), abs=0.2)
    assert figures["vcmi_step_28_0_mv"] == pytest.approx(-15.0, abs=0.01)
    assert figures["pins_final_v"] == pytest.approx(0.85, abs=1e-6)


def test_slower_pins_wait_twice_as_long(tmp_path):
    print("twice the time constants give twice the waits")
    record(tmp_path, power_tau=20e-6, code_tau=4e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pins_settle_us"] == pytest.approx(20 * math.log(100), abs=0.2)
    assert figures["code_wait_us"] == pytest.approx(4 * math.log(16 / 3), abs=0.2)


def test_refuses_unsettled_missing_or_garbled(tmp_path):
    print("pins that never settle, a missing record or a short one fail")
    record(tmp_path, code_tau=2e-3)
    assert run(tmp_path)[0] != 0
    (tmp_path / "pins.txt").unlink()
    assert run(tmp_path)[0] != 0
    record(tmp_path, columns=3)
    assert run(tmp_path)[0] != 0
    record(tmp_path)
    (tmp_path / "run.log").unlink()
    assert run(tmp_path)[0] != 0
