import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")

SINK = "xmnr_2 nbias nbias vss vss sg13_lv_nmos w=0.15u l=100u"
TAIL = "xmpt_16 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u"
UNIT = 'UNIT = "sg13_lv_nmos w=0.15u l=100u"'


def build(tmp_path, old, new, changed="circuits/ota.sp"):
    """Runs the layout script on a copy of the project whose file changed has old replaced by new."""
    for folder in ("circuits", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    source = tmp_path / changed
    assert old in source.read_text()
    source.write_text(source.read_text().replace(old, new))
    (tmp_path / "tmp").mkdir()
    environment = os.environ | {"KLAYOUT_PATH": KLAYOUT_PATH, "TMPDIR": str(tmp_path / "tmp")}
    return subprocess.run([PYTHON_EXE, str(tmp_path / "layout/gyrator.py"), str(tmp_path / "gyrator.gds")],
                          capture_output=True, text=True, env=environment, cwd=tmp_path)


# DEVICES DRAWN APART
# A device that the layout draws as several single-finger devices must be as many instances in the schematic,
# because the kit's mismatch model draws one width error for each instance.
@pytest.mark.parametrize("changed, old, new, says", [
    ("circuits/ota.sp", SINK, SINK.replace("w=0.15u", "w=0.3u") + " ng=2", "xmnr_2 is drawn as single-finger devices"),
    ("circuits/ota.sp", SINK, SINK.replace("xmnr_2", "xmnr"), "places xmnr_2 in x1 (ota)"),
    ("circuits/ota.sp", "xmp1_4 foldn", "xmp1_5 foldn", "places xmp1_4 in x1 (ota)"),
    ("circuits/ota.sp", TAIL, TAIL.replace("w=2.8u", "w=5.6u") + " ng=2", "xmpt_16 is drawn as single-finger devices"),
    ("circuits/gyrator.py", UNIT, UNIT.replace('l=100u"', 'l=100u ng=2"'), "xmd01 is drawn as single-finger devices"),
], ids=["merged_sinks", "renamed_sink", "renamed_quarter", "merged_tail_pieces", "merged_bank_units"])
def test_layout_stops_on_a_schematic_unlike_the_drawing(tmp_path, changed, old, new, says):
    result = build(tmp_path, old, new, changed)
    assert result.returncode != 0
    assert says in result.stderr
    assert not (tmp_path / "gyrator.gds").exists()
