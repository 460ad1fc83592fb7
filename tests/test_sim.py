"""Tests of the run checks: failed operating points and the filter's common mode."""

import pathlib
import subprocess
import sys

import pytest

from yarnel import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_fallback_log_fails():
    print("a log whose operating point fell back to the transient solution")
    log = (CASES / "op_fallback.log").read_text()
    assert len(sim.operating_point_failures(log)) == 3
    with pytest.raises(sim.SimulationError, match="operating point failed"):
        sim.check_log(log)


def test_gmin_stepping_that_completes_passes():
    print("a log whose dynamic gmin stepping failed and true gmin stepping completed")
    log = (CASES / "op_gmin.log").read_text()
    assert sim.operating_point_failures(log) == []
    sim.check_log(log)


@pytest.mark.parametrize("line", ["Warning: spice3 gmin stepping failed", "Warning: source stepping failed",
                                  "Note: Transient op started", "Warning: True gmin stepping failed"])
def test_each_fallback_message_fails(line):
    print(f"one fallback message: {line}")
    with pytest.raises(sim.SimulationError):
        sim.check_log((CASES / "op_gmin.log").read_text() + line + "\n")


def test_empty_or_failed_log_fails():
    print("an empty log and a log with an error")
    with pytest.raises(sim.SimulationError, match="empty"):
        sim.check_log("\n  \n")
    with pytest.raises(sim.SimulationError, match="singular"):
        sim.check_log("Error: singular matrix: check node xdut.bpp\n")


def test_second_view_of_a_cell_fails():
    print("a log in which ngspice dropped a second definition of a subcircuit")
    with pytest.raises(sim.SimulationError, match="redefinition"):
        sim.check_log((CASES / "op_gmin.log").read_text()
                      + "Warning: redefinition of .subckt yarnel_ota, ignored\n")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "check_op.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_post_script_on_each_log(tmp_path):
    print("the deck post script on a clean, a fallback and a missing log")
    (tmp_path / "run.log").write_text((CASES / "op_gmin.log").read_text())
    assert run_post(tmp_path).returncode == 0
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 1 and "Transient op started" in done.stderr
    (tmp_path / "run.log").unlink()
    done = run_post(tmp_path)
    assert done.returncode == 1 and "was not written" in done.stderr


def test_common_mode_within_and_beyond_the_bound():
    print("common-mode errors of -10 mV pass, 45 mV and -0.57 V fail, in either entry")
    sim.check_common_mode({"cm_bp": -0.0099, "cm_lp": -0.0098})
    with pytest.raises(sim.SimulationError, match="cm_lp is 45.0 mV"):
        sim.check_common_mode({"cm_bp": -0.0099, "cm_lp": 0.045})
    with pytest.raises(sim.SimulationError, match="cm_bp is -570.0 mV"):
        sim.check_common_mode({"cm_bp": -0.57, "cm_lp": -0.0098})
    with pytest.raises(sim.SimulationError):
        sim.check_common_mode({"cm_bp": float("nan"), "cm_lp": 0.0})
    with pytest.raises(sim.SimulationError, match="no common-mode"):
        sim.check_common_mode({})
