import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import run_summary  # noqa: E402

CONFIG = '''include = "limits.toml"

[[spec]]
name = "own_row"
figure = "bench.value"
max = 1
'''

LIMITS = '''[[spec]]
name = "locked_row"
figure = "bench.value"
max = 1

[[spec]]
name = "fast_row"
figure = "bench.value"
max = 1
stretch = true
'''

PENDING = '''rideholdsampler:spec:locked_row   0.2 short of its limit
stretch-fast-row                  a stretch row, printed only
'''


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "rideholdsampler.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text(PENDING)
    return tmp_path


def judge(project, lines):
    (project / "sim.log").write_text("bench typ: value=1.2\n" + "\n".join(lines) + "\n")
    return run_summary.summary("rideholdsampler.toml", "sim.log", "pending")


def test_pending_and_stretch_misses_pass(project):
    line, passed = judge(project, [
        "row own_row, met on the schematic: 0.5 (at most 1) at typ",
        "row locked_row, missed: 1.2 (at most 1) at typ",
        "row fast_row, missed: 3 (at most 1) at typ",
    ])
    assert passed
    assert line == "1 rows met, 2 missed or not measured: locked_row (pending), fast_row (stretch)"


def test_miss_off_the_pending_list_fails(project):
    line, passed = judge(project, ["row own_row, missed: 1.5 (at most 1) at typ"])
    assert not passed
    assert "own_row (NOT ON THE PENDING LIST)" in line


def test_row_not_measured_fails(project):
    line, passed = judge(project, ["row locked_row, not measured: 1 of 1 runs gave no value"])
    assert not passed
    assert "locked_row (not measured)" in line


def test_log_without_rows_fails(project):
    line, passed = judge(project, ["Traceback (most recent call last):"])
    assert not passed


def test_missing_log_fails(project):
    with pytest.raises(FileNotFoundError):
        run_summary.summary("rideholdsampler.toml", "absent.log", "pending")
