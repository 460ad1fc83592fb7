"""The generated schematics equal what their generator writes now."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_generated_schematics_are_current(tmp_path):
    print("regenerating yarnel_bias, yarnel_qdac and yarnel_inbias")
    for script in ("gen_bias.py", "gen_inbias.py"):
        subprocess.run([sys.executable, str(ROOT / "xschem" / script), "--output", str(tmp_path)],
                       check=True, capture_output=True, cwd=ROOT / "xschem")
    for name in ("yarnel_bias.sch", "yarnel_bias.sym", "yarnel_qdac.sch", "yarnel_qdac.sym",
                 "yarnel_inbias.sch", "yarnel_inbias.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
