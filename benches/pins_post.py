"""Settling of the input pins' common mode after power-up and after each f0 code change."""

import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from yarnel import measure, sim  # noqa: E402

# band after power-up, as a fraction of the final value, and after a code change, in volts
POWER_UP_BAND = 0.01
CODE_BAND = 0.003

# the supply ramp and the code edges last less than this
EDGE = 2e-6

# VCMI sets the pins' final value; it is taken over this tail of each segment
TAIL = 10e-6

# the pins must come to rest within this of VCM, where the input unit is biased
PIN_OFFSET_BOUND = 0.015


def segments(time, code):
    """Start and stop indices of each span of one f0 code, after the supply ramp."""
    bounds = [0]
    for index in numpy.flatnonzero(numpy.diff(numpy.rint(code)) != 0) + 1:
        # one edge of the pins passes through several codes; it starts one segment
        if time[index] > EDGE and time[index] > time[bounds[-1]] + EDGE:
            bounds.append(int(index))
    bounds.append(len(time))
    return list(zip(bounds[:-1], bounds[1:]))


def final_value(time, vcmi, start, stop):
    """Mean of VCMI over the tail of a segment, refused while VCMI still moves."""
    tail = (time >= time[stop - 1] - TAIL) & (numpy.arange(len(time)) < stop)
    early = (time >= time[stop - 1] - 5 * TAIL) & (time < time[stop - 1] - 4 * TAIL)
    if tail.sum() < 2 or early.sum() < 1 or time[start] > time[stop - 1] - 5 * TAIL:
        raise sim.SimulationError(f"segment from {time[start] * 1e6:.1f} us is too short")
    final = float(vcmi[tail].mean())
    drift = float(vcmi[early].mean()) - final
    if abs(drift) > CODE_BAND / 10:
        raise sim.SimulationError(f"VCMI still moves {drift * 1e3:+.3f} mV at the end of the "
                                  f"segment from {time[start] * 1e6:.1f} us")
    return final


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"checking {log}", flush=True)
    if not log.exists():
        raise sim.SimulationError(f"{log} was not written")
    sim.check_log(log.read_text(errors="replace"))

    print(f"reading {folder / 'pins.txt'}", flush=True)
    data = sim.table(folder / "pins.txt", 4)
    time, pins, vcmi, vcm, code = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    spans = segments(time, code)
    if len(spans) < 3:
        raise sim.SimulationError(f"the record holds {len(spans) - 1} code changes, expected 2 or more")

    # power-up
    start, stop = spans[0]
    final = final_value(time, vcmi, start, stop)
    offset = final - float(vcm[stop - 1])
    if abs(offset) > PIN_OFFSET_BOUND:
        raise sim.SimulationError(f"the pins rest {offset * 1e3:+.2f} mV from VCM")
    # The ramp starts at 0, one time step before the first sample.
    settle = time[0] + measure.settle_time(time[:stop], pins[:stop], final,
                                           POWER_UP_BAND * final, float(time[0]))
    print(f"pins_final_v = {final:.5f}")
    print(f"pins_offset_mv = {offset * 1e3:.3f}")
    print(f"pins_settle_us = {settle * 1e6:.2f}")

    # code changes
    waits = []
    previous = int(numpy.rint(code[stop - 1]))
    for start, stop in spans[1:]:
        new = int(numpy.rint(code[stop - 1]))
        final = final_value(time, vcmi, start, stop)
        step = final - float(vcmi[start - 1])
        wait = measure.settle_time(time[start - 1:stop], pins[start - 1:stop], final, CODE_BAND,
                                   float(time[start - 1]))
        print(f"vcmi_step_{previous}_{new}_mv = {step * 1e3:.3f}")
        print(f"code_wait_{previous}_{new}_us = {wait * 1e6:.2f}")
        waits.append(wait)
        previous = new
    print(f"code_wait_us = {max(waits) * 1e6:.2f}")


if __name__ == "__main__":
    main()
