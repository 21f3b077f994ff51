"""Readout bench: the DC offset of one mismatch sample against its test-mode reading.

Run by signoff as a command bench: python3 -m measure.readout
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import metrics, waves

ROOT = Path(__file__).resolve().parent.parent
TROUBLE = re.compile(r"error|timestep too small|mismatched xspice|simulation interrupted", re.I)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
INPUT_CM_BAND = 0.05
DC_NAMES = ["offset", "input_cm", "preset", "sample"]
# Reads that the test procedure averages. Each read re-triggers TEST and so takes a fresh
# sample of the noise that S2 and S3 freeze. 30 samples at each corner needed at least 23.
READS = 25


def inline(text, root):
    """Bench text with $ROOT spelled out and the bench's own include files written in place,
    because d_cosim takes its file names literally."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).parent == root / "benches":
            lines.append(inline(Path(words[1]).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def prepare(deck, header, netlist, root=ROOT):
    """A bench deck with the run's models and cells after its title line."""
    title, body = Path(deck).read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(body, root)}\n"


def troubles(log):
    """ngspice's complaints in a log. A deck's own 'stop when' ends a run segment with one
    'simulation interrupted' before it resumes, which is no complaint."""
    lines = log.splitlines()
    found = [line for line in lines if TROUBLE.search(line)]
    for _ in range(sum("condition met: stop" in line for line in lines)):
        stopped = [line for line in found if "simulation interrupted" in line]
        if stopped:
            found.remove(stopped[0])
    return found


def simulate(folder, name, text):
    """Run one deck in the run folder and return its log; any ngspice complaint fails."""
    (folder / name).write_text(text)
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    trouble = troubles(log)
    if result.returncode != 0 or trouble:
        raise metrics.MeasureError(f"{name}: ngspice exit {result.returncode}; {trouble[:3]}")
    return log


def printed_values(log, names):
    """Scalars that an ngspice print line wrote as 'name = value'."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise metrics.MeasureError(f"unreadable value in '{line.strip()}'") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise metrics.MeasureError(f"not printed: {missing}")
    return found


def reference_offset(values, vdd):
    """The DC offset, refused unless the preset is off, phi_se on and the input CM sane."""
    if values["preset"] > vdd / 2:
        raise metrics.MeasureError("the DC point has the preset active")
    if values["sample"] < vdd / 2:
        raise metrics.MeasureError("the DC point is not in the sample phase")
    if abs(values["input_cm"]) > INPUT_CM_BAND:
        raise metrics.MeasureError(f"input CM {1e3 * values['input_cm']:.0f} mV from VICM at DC")
    return values["offset"]


def reading(path):
    """The test-bus voltage just before TCON opens the test mux."""
    w = waves.load(path, ["time", "atb", "tcon", "park"])
    t = w["time"]
    level = 0.5 * float(np.max(w["tcon"]))
    rises = metrics.crossings(t, w["tcon"], level)
    falls = metrics.crossings(t, w["tcon"], level, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise metrics.MeasureError("TCON did not pulse once")
    return float(metrics.value_at(t, w["atb"], [falls[0] - 1e-9])[0])


def dc_offset(folder, header, netlist, vdd):
    """The DC reference from two starts, the second with the main stage near its working
    point. Where both converge, the one nearer VICM is the stable point that the test mode
    shows; the other is an unstable equilibrium of the CM loop that only the DC solver finds."""
    deck = prepare(ROOT / "benches" / "readout_dc.sp", header, netlist)
    second = (ROOT / "benches" / "readout_dc_main.inc").read_text()
    starts = [deck, deck.replace("\n.control\n", f"\n{second}.control\n", 1)]
    if starts[1] == deck:
        raise metrics.MeasureError("the DC deck has no control block")
    found, trouble = [], []
    for number, text in enumerate(starts, start=1):
        try:
            values = printed_values(simulate(folder, f"dc{number}.sp", text), DC_NAMES)
            found.append((abs(values["input_cm"]), reference_offset(values, vdd), number))
        except metrics.MeasureError as err:
            trouble.append(f"start {number}: {err}")
    if not found:
        raise metrics.MeasureError("; ".join(trouble))
    return nearest(found)


def nearest(found):
    """(offset, start) of the DC point whose input CM lies nearest VICM."""
    _, offset, number = min(found)
    return offset, number


def frozen_sigma(folder, header, netlist):
    """Rms of the noise that the auxiliary outputs hold once S2 and S3 open, in volts."""
    deck = prepare(ROOT / "benches" / "readout_noise.sp", header, netlist)
    if hierarchical(Path(netlist).read_text()):
        deck = deck.replace("xcore.xaux_", "xcore.xaux.")
    sigma = 1e-6 * printed_values(simulate(folder, "noise.sp", deck), ["frozen_uv"])["frozen_uv"]
    if not sigma > 0:
        raise metrics.MeasureError(f"frozen noise of {sigma} V")
    return sigma


def hierarchical(netlist_text):
    """True where the op-amp core is the schematic, whose stages keep their own subcircuits."""
    return re.search(r"^\.subckt\s+rhs_aux_stage\b", netlist_text, re.I | re.M) is not None


def error_ratio(read, offset, sigma, reads=READS):
    """Reading error plus three standard deviations of the averaged frozen noise, over the
    bound of 10 % of the offset plus 0.2 mV."""
    if reads < 1 or not sigma >= 0:
        raise metrics.MeasureError(f"{reads} reads with a noise of {sigma} V")
    return (abs(read - offset) + 3 * sigma / np.sqrt(reads)) / (0.1 * abs(offset) + 0.2e-3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder.is_dir() and header and netlist):
        raise metrics.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    offset, start = dc_offset(folder, header, netlist, vdd)
    sigma = frozen_sigma(folder, header, netlist)

    simulate(folder, "test.sp", prepare(ROOT / "benches" / "readout.sp", header, netlist))
    read = reading(folder / "readout.dat")

    print(f"dc_start = {start}")
    print(f"offset_dc_mv = {1e3 * offset:.6g}")
    print(f"readout_mv = {1e3 * read:.6g}")
    print(f"sigma_uv = {1e6 * sigma:.6g}")
    print(f"reads = {READS}")
    print(f"error_ratio = {error_ratio(read, offset, sigma):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (metrics.MeasureError, waves.WaveError, KeyError, ValueError) as err:
        sys.exit(f"readout: {err}")
