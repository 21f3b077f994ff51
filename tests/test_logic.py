import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic, metrics

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "tools" / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def patched_sequencer(folder, patch):
    """A copy of the sequencer with one of our deliberate bugs applied."""
    (folder / "rtl").mkdir()
    shutil.copy(logic.SEQUENCER, folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
    return folder / "rtl" / "rhs_test_seq.sv"


# printed figures

def test_figure_read():
    assert logic.figure("checks = 12\nfailures = 3\n", "failures") == 3


def test_figure_missing_fails():
    with pytest.raises(metrics.MeasureError):
        logic.figure("checks = 12\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(metrics.MeasureError):
        logic.figure("failures = 0\nfailures = 0\n", "failures")


def test_figure_garbled_fails():
    with pytest.raises(metrics.MeasureError):
        logic.figure("failures = x\n", "failures")


# reset test

def test_reset_test_passes_on_the_sequencer(tmp_path):
    unknowns, checks = logic.reset_test(tmp_path)
    assert unknowns == 0
    assert checks > 100


def test_reset_test_counts_an_unreset_output(tmp_path):
    sequencer = patched_sequencer(tmp_path, CASES / "tcon_unreset.patch")
    unknowns, _ = logic.reset_test(tmp_path, sequencer)
    assert unknowns > 0


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(metrics.MeasureError):
        logic.reset_test(tmp_path, tmp_path / "absent.sv")


# testbench around the model

def test_bench_needs_vos(tmp_path, monkeypatch):
    params = tmp_path / "model.params"
    params.write_text("offset 0.001\n")
    monkeypatch.setattr(logic, "PARAMS", params)
    with pytest.raises(metrics.MeasureError):
        logic.bench(tmp_path)


# flow reports

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

ROUTE_ITEM = """  violation type: Short
    srcs: net12 net40
    bbox = ( 20.1, 31.5 ) - ( 20.3, 31.7 ) on Layer Metal2
"""


def test_routing_count_is_the_last_iteration():
    assert flow.routing_violations(ROUTE_LOG.format(count=2), 2 * ROUTE_ITEM) == 2


def test_routing_clean():
    assert flow.routing_violations(ROUTE_LOG.format(count=0), "") == 0


def test_routing_log_and_report_disagree():
    with pytest.raises(flow.FlowError):
        flow.routing_violations(ROUTE_LOG.format(count=0), ROUTE_ITEM)


def test_routing_unfinished_fails():
    log = ROUTE_LOG.format(count=0).replace("Complete detail routing.", "")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(log, "")


def test_routing_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.routing_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_drc_counts_multiplicity():
    assert flow.drc_violations((CASES / "drc_three_markers.lyrdb").read_text()) == 3


def test_drc_garbled_fails():
    text = (CASES / "drc_three_markers.lyrdb").read_text()
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text[: len(text) // 2])


def test_drc_without_items_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("<report-database><categories/></report-database>")


def test_slack_negative_and_positive():
    text = "report\nsetup_slack_ns = -0.250\nhold_slack_ns = 0.125\n"
    assert flow.slack(text, "setup_slack_ns") == -0.25
    assert flow.slack(text, "hold_slack_ns") == 0.125


def test_slack_missing_or_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.slack("hold_slack_ns = 0.1\n", "setup_slack_ns")
    with pytest.raises(flow.FlowError):
        flow.slack("setup_slack_ns = 1\nsetup_slack_ns = 2\n", "setup_slack_ns")


def test_antenna_count_is_the_last_check():
    log = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert flow.antenna_violations(log) == 1


def test_antenna_check_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ROUTE_LOG.format(count=0))
