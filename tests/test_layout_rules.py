"""Own LU.b and wide-metal spacing checks, each on a clean and a violating layout."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

DRAW = """
import sys
import klayout.db as db
path, shapes = sys.argv[1], eval(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for (layer, datatype), (x1, y1, x2, y2) in shapes:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
"""

ACTIV, PSD, NWELL, M1, M2, TM2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def draw(tmp_path, name, shapes):
    path = tmp_path / f"{name}.gds"
    subprocess.run([PYTHON, "-c", DRAW, str(path), repr(shapes)], check=True)
    return path


def check(script, path):
    run = subprocess.run([PYTHON, str(ROOT / "tools" / "layout" / script), str(path)],
                         capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


# LU.b

def test_lu_b_clean(tmp_path):
    # N+ 10 um from a tie, and an N+ tap in a well far from any tie
    shapes = [(ACTIV, (0, 0, 2, 1))] + tie(12) + [(ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2))]
    code, out = check("lu_b.py", draw(tmp_path, "clean", shapes))
    assert code == 0 and "LU.b violations: 0" in out


def test_lu_b_far_area(tmp_path):
    code, out = check("lu_b.py", draw(tmp_path, "far", [(ACTIV, (0, 0, 2, 1))] + tie(30)))
    assert code == 1 and "LU.b violations: 1" in out


def test_lu_b_part_of_an_area(tmp_path):
    # one long N+ strip whose far end is out of reach
    code, out = check("lu_b.py", draw(tmp_path, "long", [(ACTIV, (0, 0, 40, 1))] + tie(-3)))
    assert code == 1 and "LU.b violations: 1" in out


def test_lu_b_no_tie(tmp_path):
    code, out = check("lu_b.py", draw(tmp_path, "none", [(ACTIV, (0, 0, 2, 1))]))
    assert code == 1 and "LU.b violations: 1" in out


# wide-metal spacing

def test_wide_metal_clean(tmp_path):
    shapes = [
        (M2, (0, 0, 5, 1)), (M2, (0, 1.3, 5, 2.3)),          # wide pair at 0.3 um
        (M1, (0, 10, 5, 10.2)), (M1, (0, 10.4, 5, 10.6)),    # narrow pair at 0.2 um
        (M1, (0, 20, 5, 21)), (M1, (4.2, 21.2, 8, 21.4)),    # 0.2 um over a run of 0.8 um
        (M2, (0, 30, 12, 42)), (M2, (0, 42.6, 12, 43)),      # 0.6 um beside a 12 um plate
    ]
    code, out = check("wide_metal.py", draw(tmp_path, "clean", shapes))
    assert code == 0 and "violations: 0" in out


def test_wide_metal_m1(tmp_path):
    shapes = [(M1, (0, 0, 5, 0.5)), (M1, (0, 0.7, 5, 0.9))]
    code, out = check("wide_metal.py", draw(tmp_path, "m1", shapes))
    assert code == 1 and "violations: 1" in out and "M1.e" in out


def test_wide_metal_m2(tmp_path):
    shapes = [(M2, (0, 0, 5, 1)), (M2, (0, 1.22, 5, 2.22))]
    code, out = check("wide_metal.py", draw(tmp_path, "m2", shapes))
    assert code == 1 and "M2.e" in out


def test_wide_metal_large_plate(tmp_path):
    shapes = [(M2, (0, 0, 12, 12)), (M2, (0, 12.4, 12, 12.8))]
    code, out = check("wide_metal.py", draw(tmp_path, "plate", shapes))
    assert code == 1 and "M2.f" in out and "M2.e" not in out


def test_wide_metal_top_metal(tmp_path):
    shapes = [(TM2, (0, 0, 60, 6)), (TM2, (0, 10, 60, 16))]
    code, out = check("wide_metal.py", draw(tmp_path, "tm2", shapes))
    assert code == 1 and "TM2.c" in out


# a layout that cannot be read fails both

def test_missing_layout(tmp_path):
    for script in ("lu_b.py", "wide_metal.py"):
        code, out = check(script, tmp_path / "absent.gds")
        assert code == 2 and "cannot run" in out


def test_unreadable_layout(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    for script in ("lu_b.py", "wide_metal.py"):
        code, out = check(script, path)
        assert code == 2 and "cannot run" in out
