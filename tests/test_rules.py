import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Shapes in um: (layer, datatype, x1, y1, x2, y2). The N+ active and its tie are 3 um apart.
CLEAN = [
    (1, 0, 0, 0, 2, 1), (1, 0, 5, 0, 6, 1), (14, 0, 4.9, -0.1, 6.1, 1.1),
    (8, 0, 0, 10, 5, 11), (8, 0, 0, 11.3, 5, 11.5),            # 0.3 um beside a 1 um line
    (10, 0, 0, 20, 5, 21), (10, 0, 0, 21.25, 0.5, 21.45),      # 0.25 um, and a run of 0.5 um only
    (10, 0, 0, 30, 5, 30.2), (10, 0, 0, 30.42, 5, 30.62),      # two narrow lines 0.22 um apart
]
FAR_TIE = [(1, 0, 30, 0, 32, 1), (1, 0, 5, 0, 6, 1), (14, 0, 4.9, -0.1, 6.1, 1.1)]
CLOSE_PAIR = [(10, 0, 0, 20, 5, 21), (10, 0, 0, 21.22, 5, 21.42)]

WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for layer, datatype, x1, y1, x2, y2 in eval(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def rules(path):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/rules.py"), str(path)], capture_output=True, text=True)


def case(tmp_path, shapes):
    path = tmp_path / "case.gds"
    subprocess.run([PYTHON_EXE, "-c", WRITER, str(path), repr(shapes)], check=True)
    return path


@pytest.mark.parametrize("shapes, count", [(CLEAN, 0), (FAR_TIE, 1), (CLOSE_PAIR, 1)], ids=["clean", "far_tie", "close_pair"])
def test_violations_are_counted(tmp_path, shapes, count):
    result = rules(case(tmp_path, shapes))
    assert f"violations = {count}" in result.stdout
    assert (result.returncode != 0) == (count > 0)


def test_missing_gds_fails(tmp_path):
    result = rules(tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout
