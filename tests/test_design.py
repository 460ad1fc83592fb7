"""The trim's product defaults are the macro's own constants."""

import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from yarnel import trim

ROOT = pathlib.Path(__file__).resolve().parents[1]


def netlist_codes():
    text = (ROOT / "spice" / "yarnel_codes.spice").read_text()
    return {name: int(re.search(rf"^\.param {name} = (\d+)$", text, re.M).group(1)) for name in ("f0_reset", "q_reset")}


def generator_setting(name):
    text = (ROOT / "xschem" / "gen_bias.py").read_text()
    return int(re.search(rf"^{name} = (\d+)$", text, re.M).group(1))


def test_defaults_are_the_reset_codes_of_the_netlists():
    print("reset codes of spice/yarnel_codes.spice against TrimSettings()")
    codes = netlist_codes()
    settings = trim.TrimSettings()
    assert settings.f0_reset_code == codes["f0_reset"]
    assert settings.q_reset_code == codes["q_reset"]


def test_dac_offsets_are_the_generator_settings():
    print("N0 and N0Q of xschem/gen_bias.py against TrimSettings()")
    settings = trim.TrimSettings()
    assert settings.n0 == generator_setting("N0")
    assert settings.n0q == generator_setting("N0Q")


def test_design_constants_refuse_missing_or_garbled_files(tmp_path):
    print("missing and garbled design and code files")
    design = ROOT / "yarnel" / "design.toml"
    codes = ROOT / "spice" / "yarnel_codes.spice"
    with pytest.raises(ValueError, match="cannot read"):
        trim.design_constants(tmp_path / "absent.toml", codes)
    with pytest.raises(ValueError, match="cannot read"):
        trim.design_constants(design, tmp_path / "absent.spice")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(design.read_text().replace("alpha = ", "alpha = -"))
    with pytest.raises(ValueError, match="f0_dac.alpha"):
        trim.design_constants(garbled, codes)
    garbled.write_text("[f0_dac\n")
    with pytest.raises(ValueError, match="cannot read"):
        trim.design_constants(garbled, codes)

    twice = tmp_path / "twice.spice"
    twice.write_text(codes.read_text() + ".param q_reset = 3\n")
    with pytest.raises(ValueError, match="q_reset once"):
        trim.design_constants(design, twice)


def test_procedure_table_is_current(tmp_path):
    print("regenerating the settings table of the trim procedure")
    output = tmp_path / "trim_table.rst"
    subprocess.run([sys.executable, str(ROOT / "doc" / "gen_trim_table.py"), "--output", str(output)],
                   check=True, capture_output=True)
    assert output.read_text() == (ROOT / "doc" / "trim_table.rst").read_text()


def test_beta_window_is_the_design_value_within_its_tolerance():
    print("q_dac.beta of yarnel/design.toml against the q_dac_beta row of signoff/yarnel.toml")
    design = tomllib.loads((ROOT / "yarnel" / "design.toml").read_text())["q_dac"]
    rows = tomllib.loads((ROOT / "signoff" / "yarnel.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "q_dac_beta")
    assert row["figure"] == "qdac_beta.beta_reset"
    beta, tolerance = design["beta"], design["beta_tolerance"]
    assert 0 < tolerance < 0.5
    assert row["min"] == pytest.approx(beta * (1 - tolerance), abs=0.005)
    assert row["max"] == pytest.approx(beta * (1 + tolerance), abs=0.005)
    assert trim.TrimSettings().beta == beta
