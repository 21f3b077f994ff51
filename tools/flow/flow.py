#!/usr/bin/env python3
"""rhs_test_seq through the stock OpenROAD flow on sg13g2_stdcell, then its violations and slacks.

python3 tools/flow/flow.py [--check] [WORK]    (WORK defaults to $SIGNOFF_DIR/flow, else build/flow)
"""
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DESIGN = "rhs_test_seq"
PLATFORM = "ihp-sg13g2"

# Liberty of the timing corners
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ITEM = re.compile(r"^\s*violation type:", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)$", re.M)


class FlowError(RuntimeError):
    pass


def routing_violations(log_text, report_text):
    """Violations left by the detailed router; its log and its report must agree."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("detailed-route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed routing did not complete")
    count = int(counts[-1])
    listed = len(ROUTE_ITEM.findall(report_text))
    if listed != count:
        raise FlowError(f"detailed-route log counts {count} violations, its report lists {listed}")
    return count


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last check after detailed routing."""
    counts = ANTENNA_NETS.findall(log_text)
    if not counts:
        raise FlowError("detailed-route log has no antenna check")
    return int(counts[-1])


def drc_violations(lyrdb_text):
    """Markers in a KLayout report database, counting each item's multiplicity."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError("DRC report lacks its categories or items")
    total = 0
    for item in root.find("items").iter("item"):
        text = item.findtext("multiplicity", "1")
        try:
            total += int(text)
        except ValueError:
            raise FlowError(f"DRC item with multiplicity '{text}'") from None
    return total


def slack(output, name):
    """The one slack line that sta.tcl prints."""
    found = [float(value) for key, value in SLACK.findall(output) if key == name]
    if len(found) != 1:
        raise FlowError(f"{name}: expected one printed value, found {len(found)}")
    return found[0]


def run(command, log, env=None, cwd=ROOT):
    """Run one tool with its output in a log file; a non-zero exit fails the flow."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited {result.returncode} (log {log}):\n{tail}")
    return text


def main(argv):
    strict = "--check" in argv
    argv = [word for word in argv if word != "--check"]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    platform_dir = Path(flow_home) / "platforms" / PLATFORM

    if len(argv) > 1:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    # Start from an empty folder, so every run builds the sequencer from its RTL.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # One thread per tool, because OpenMP threads spin on a busy machine. Global placement with
    # eight threads took 150 CPU seconds here against 0.3 with one.
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={HERE}/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=1"], work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.gds", results / "6_final.odb", results / "6_final.spef",
                 logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    route_log = (logs / "5_2_route.log").read_text()
    routing = routing_violations(route_log, (reports / "5_route_drc.rpt").read_text())
    antenna = antenna_violations(route_log)

    # The stock rule deck without its global density rules: those hold for a whole die, whose
    # fill is placed at the chip level, and their 800 um windows are larger than this block.
    lyrdb = work / "drc.lyrdb"
    run(["klayout", "-b", "-r", str(platform_dir / "drc" / "sg13g2_minimal.lydrc"),
         "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={lyrdb}",
         "-rd", "densityRules=false"], work / "drc.log")
    if not lyrdb.is_file():
        raise FlowError("KLayout wrote no DRC report")
    drc = drc_violations(lyrdb.read_text())

    # setup at the slow corner, hold at the fast one, each alone in its session
    figures = {}
    for check, lib in (("setup", SLOW_LIB), ("hold", FAST_LIB)):
        env = dict(os.environ, STA_LIB=str(platform_dir / "lib" / lib),
                   STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                   STA_SDC=str(HERE / f"{DESIGN}.sdc"), STA_CHECK=check)
        output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(HERE / "sta.tcl")],
                     work / f"sta_{check}.log", env=env)
        figures[check] = slack(output, f"{check}_slack_ns")

    violations = routing + antenna + drc
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {figures['setup']:.3f}")
    print(f"hold_slack_ns = {figures['hold']:.3f}")
    if strict and (violations or figures["setup"] < 0 or figures["hold"] < 0):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
