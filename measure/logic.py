"""Sequencer testbench around the model and reset test, both in Icarus.

Run by signoff as a command bench: python3 -m measure.logic [--check]
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import metrics

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "rhs_test_seq.sv"
MODEL = ROOT / "rtl" / "rhs_sampler_model.sv"
BENCH = ROOT / "benches" / "rhs_test_seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "rhs_test_seq_reset_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "sequencer_model.params"
SEED = 1
TROUBLE = re.compile(r"^(FATAL|ERROR|VVP error)|\$fatal|error:", re.I | re.M)


def figure(text, name):
    """The one integer that a bench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise metrics.MeasureError(f"{name}: expected one printed value, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise metrics.MeasureError(f"{name}: unreadable value '{found[0]}'")
    return int(found[0])


def simulate(folder, top, sources, plusargs=()):
    """Compile one bench with iverilog and run it; any complaint fails."""
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise metrics.MeasureError(f"missing sources: {missing}")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise metrics.MeasureError(f"{top}: iverilog exit {compiled.returncode}\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0 or TROUBLE.search(log):
        raise metrics.MeasureError(f"{top}: vvp exit {result.returncode}\n{log[-2000:]}")
    return log


def bench(folder, sequencer=SEQUENCER, seed=SEED):
    """Failures and checks of the testbench around the model."""
    log = simulate(folder, "rhs_test_seq_tb", [sequencer, MODEL, BENCH],
                   [f"+params={PARAMS}", f"+seed={seed}"])
    checks = figure(log, "checks")
    if checks == 0:
        raise metrics.MeasureError("the testbench made no check")
    return figure(log, "failures"), checks


def reset_test(folder, sequencer=SEQUENCER):
    """Unknown outputs and checks of the reset test."""
    log = simulate(folder, "rhs_test_seq_reset_tb", [sequencer, RESET_BENCH])
    checks = figure(log, "reset_checks")
    if checks == 0:
        raise metrics.MeasureError("the reset test made no check")
    return figure(log, "reset_unknowns"), checks


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    failures, checks = bench(folder)
    unknowns, reset_checks = reset_test(folder)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_unknowns = {unknowns}")
    if "--check" in argv and (failures or unknowns):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except metrics.MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
