"""Merging the parallel fingers of an extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_merge_with_summed_geometry():
    merged, fingers, count = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (5, 3)
    found = devices(merged)
    nets, values = found["X0"]
    assert nets == ["d1", "g1", "s", "VSS"]
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(3e-6)
    # the middle finger runs from s to d1, so its source area joins the drain
    assert float(values["ad"]) == pytest.approx(0.48e-12)
    assert float(values["as"]) == pytest.approx(0.58e-12)
    assert float(values["pd"]) == pytest.approx(3.56e-6)
    assert float(values["ps"]) == pytest.approx(4.16e-6)


def test_other_gate_or_width_stays_apart():
    found = devices(merge_fingers.merge(CASE.read_text().splitlines())[0])
    assert set(found) == {"X0", "X3", "X4"}
    assert found["X3"][1]["ng"] == "1" and found["X4"][1]["ng"] == "1"
    assert float(found["X4"][1]["w"]) == pytest.approx(2e-6)


def test_other_lines_are_kept_in_order():
    merged = merge_fingers.merge(CASE.read_text().splitlines())[0]
    assert merged[0].startswith("*") and merged[1].startswith(".subckt")
    assert "C0 d1 d2 1.5e-16" in merged and merged[-1] == ".ends pair"


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos w=1u l=0.5u ad=0.1q"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_lv_nmos w=1u ad=0.1p"])


def test_missing_netlist_fails(tmp_path):
    script = ROOT / "tools" / "layout" / "merge_fingers.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
