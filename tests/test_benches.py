"""Tests of the bench helpers: figure parsing, data files and burst selectivity."""

import math

import numpy
import pytest

from yarnel import benchlib, sim


def write_bursts(path, gains, into=0.01, shift=0.0):
    """A burst record like the bench's, with a known gain at each frequency."""
    time = numpy.arange(0, 56e-6, 5e-9)
    vout = numpy.zeros_like(time)
    vin = numpy.zeros_like(time)
    for (frequency, start, stop), gain in zip(benchlib.BURSTS, gains):
        on = (time >= start - 7e-6) & (time < stop)
        wave = numpy.sin(2 * math.pi * frequency * time)
        vin[on] = into * wave[on]
        vout[on] = gain * into * wave[on] + shift
    columns = numpy.column_stack([time, vout, time, vin])
    numpy.savetxt(path, columns)


def test_selectivity_known_answer(tmp_path):
    print("bursts with gains 0.1, 1.0 and 0.05")
    write_bursts(tmp_path / "burst.txt", (0.1, 1.0, 0.05))
    result = benchlib.burst_selectivity(tmp_path / "burst.txt")
    assert result["selectivity_db"] == pytest.approx(20.0, abs=0.05)
    assert result["gains"][2e6] == pytest.approx(1.0, rel=2e-3)


def test_selectivity_worst_neighbour_either_side(tmp_path):
    print("the larger neighbour sets the figure, below and above the band")
    write_bursts(tmp_path / "low.txt", (0.2, 1.0, 0.05))
    write_bursts(tmp_path / "high.txt", (0.05, 1.0, 0.2))
    low = benchlib.burst_selectivity(tmp_path / "low.txt")["selectivity_db"]
    high = benchlib.burst_selectivity(tmp_path / "high.txt")["selectivity_db"]
    assert low == pytest.approx(13.98, abs=0.05)
    assert high == pytest.approx(13.98, abs=0.05)


def test_selectivity_sign(tmp_path):
    print("a band-stop record gives a negative selectivity")
    write_bursts(tmp_path / "burst.txt", (1.0, 0.1, 1.0))
    assert benchlib.burst_selectivity(tmp_path / "burst.txt")["selectivity_db"] < -19.9


def test_selectivity_missing_or_garbled(tmp_path):
    print("a missing, short or garbled record fails")
    with pytest.raises(sim.SimulationError):
        benchlib.burst_selectivity(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("0 0 0 0\n")
    with pytest.raises(sim.SimulationError):
        benchlib.burst_selectivity(tmp_path / "short.txt")
    (tmp_path / "three.txt").write_text("0 0 0\n1 1 1\n")
    with pytest.raises(sim.SimulationError):
        benchlib.burst_selectivity(tmp_path / "three.txt")
    (tmp_path / "nan.txt").write_text("0 0 0 0\n1e-6 nan 1e-6 0\n")
    with pytest.raises((sim.SimulationError, ValueError)):
        benchlib.burst_selectivity(tmp_path / "nan.txt")


def test_selectivity_no_input(tmp_path):
    print("a record with no input signal fails")
    write_bursts(tmp_path / "burst.txt", (0.1, 1.0, 0.05), into=0.0)
    with pytest.raises((sim.SimulationError, ValueError)):
        benchlib.burst_selectivity(tmp_path / "burst.txt")


def test_figures_parse_and_refuse():
    print("figures are read by name and must be finite numbers")
    log = "noise line\ngain_0 = 1.25\n  selectivity_db = -3.5e1\nbad = nan\nword = abc\n"
    assert sim.figures(log, ["gain_0", "selectivity_db"]) == {"gain_0": 1.25,
                                                               "selectivity_db": -35.0}
    for name in ("bad", "word", "absent"):
        with pytest.raises(sim.SimulationError):
            sim.figures(log, [name])


def test_reset_codes_are_in_range():
    print("the reset codes lie inside the DACs")
    f0_reset, q_reset = sim.reset_codes()
    assert 0 <= f0_reset <= 63
    assert 0 <= q_reset <= 31


def test_burst_deck_sets_codes():
    print("the function bench sets the codes of the burst deck once")
    title, body = benchlib.burst_deck(12, 7)
    assert title.startswith("yarnel")
    assert ".param f0code=12 qcode=7" in body
    assert ".include" not in body.lower()


def test_environment_refuses_a_missing_header(monkeypatch, tmp_path):
    print("a command bench outside signoff fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimulationError):
        sim.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError):
        sim.environment()
