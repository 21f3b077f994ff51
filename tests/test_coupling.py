"""Coupling onto the floating main-stage nets of an extracted core."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "layout"))
import coupling  # noqa: E402

SCRIPT = ROOT / "tools" / "layout" / "coupling.py"
CASE = ROOT / "tests" / "cases" / "coupling.spice"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_swinging_pairs_are_summed_by_half():
    pairs, totals = coupling.couplings(CASE.read_text().splitlines())
    found = {(floating, other): value for half, floating, other, value in pairs}
    # quiet nets, the other half and the unconnected piece of metal are left out
    assert set(found) == {("MIA", "XIA"), ("xmain_batterya", "AUXP"), ("MIB", "AUXN"), ("xmain_xb", "XIB")}
    assert found["MIA", "XIA"] == pytest.approx(1.5e-16)
    assert totals["A"] == pytest.approx(2.5e-16)
    assert totals["B"] == pytest.approx(3.2e-16)


def test_within_limits_passes():
    result = run(CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "half B: 0.320 fF in all" in result.stdout


def test_large_pair_or_half_fails(tmp_path):
    pair = tmp_path / "pair.spice"
    pair.write_text(CASE.read_text().replace("C3 MIB AUXN 2e-16", "C3 MIB AUXN 4e-16"))
    result = run(pair)
    assert result.returncode == 1
    assert any(line.split() == ["B", "MIB", "AUXN", "0.400", "fF", "over"] for line in result.stdout.splitlines())
    half = tmp_path / "half.spice"
    text = CASE.read_text().replace("C1 XIA MIA 5e-17", "C1 XIA MIA 1.5e-16")
    half.write_text(text.replace("C2 xmain_batterya AUXP 1e-16", "C2 xmain_batterya AUXP 2.9e-16"))
    result = run(half)
    assert result.returncode == 1
    assert "half A: 0.540 fF in all  over" in result.stdout


def test_garbled_capacitor_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("C4 xmain_xb XIB 1.2e-16", "C4 xmain_xb XIB 1.2e-16f"))
    with pytest.raises(coupling.CouplingError):
        coupling.couplings(garbled.read_text().splitlines())
    assert run(garbled).returncode == 2


def test_missing_floating_net_or_file_fails(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(CASE.read_text().replace("xmain_millerb", "xmain_mb"))
    result = run(renamed)
    assert result.returncode == 2
    assert "xmain_millerb" in result.stderr
    assert run(tmp_path / "none.spice").returncode == 2
