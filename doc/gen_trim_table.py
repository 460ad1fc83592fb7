#!/usr/bin/env python3
# Table of trim settings for the production trim document

import argparse
import dataclasses
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from yarnel.trim import TrimSettings  # noqa: E402

ROWS = (
    (("n0", "alpha"), "f0 ∝ (n0 + code)\\ :sup:`alpha`"),
    (("f0_reset_code",), "f0 code that the tester drives first"),
    (("n0q", "beta"), "gQ ∝ (n0q + code)\\ :sup:`beta`"),
    (("q_reset_code",), "Q code that the tester drives first"),
    (("a_vo",), "DC gain of one transconductor unit"),
    (("f0_aim", "q_aim"), "a step is taken only when the reading is further from target"),
    (("residual_bound",), "largest relative residual of 1/\\|H\\|² in the weighted fit"),
    (("peak_residual_bound",), "largest relative residual of an unweighted fit, within 10% of 2.00 MHz"),
    (("f0_prediction_floor", "f0_prediction_slope"), "allowed error of the f0 change in ln f0"),
    (("q_prediction_floor", "q_prediction_slope"), "allowed error of the Q change in ln Q"),
    (("f0_estimate_sigma", "q_estimate_sigma"), "spread of one f0 and Q estimate at 0.1 dB rms"),
    (("guard_sigmas",), "final estimates clear each limit by this many spreads"),
    (("max_measurements",), "measurement bound"),
    (("frequency_tolerance",), "allowed error of a frequency tag"),
)


def value(number):
    if isinstance(number, int):
        return str(number)
    return f"{number:.6g}"


def table(settings):
    names = {field.name for field in dataclasses.fields(settings)}
    lines = [".. This table is written by doc/gen_trim_table.py from yarnel.trim.TrimSettings.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 52", "",
             "   * - Field", "     - Default", "     - Meaning"]
    for fields, meaning in ROWS:
        missing = [name for name in fields if name not in names]
        if missing:
            raise SystemExit(f"TrimSettings has no field {missing[0]}")
        lines += ["   * - " + ", ".join(f"``{name}``" for name in fields),
                  "     - " + ", ".join(value(getattr(settings, name)) for name in fields),
                  f"     - {meaning}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=HERE / "trim_table.rst")
    arguments = parser.parse_args()
    arguments.output.write_text(table(TrimSettings()))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
