#!/usr/bin/env python3
"""Type out doc/datasheet.rst and its plots from the runs that build/signoff holds.

Usage: datasheet.py [--runs build/signoff] [--model build/model] [--run FOLDER ...] [--doc doc]
"""
import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import metrics, netlist, oxide, post, readout, waves  # noqa: E402
import results_table  # noqa: E402

CONFIG = "signoff/rideholdsampler.toml"
LIMITS = "signoff/rideholdsampler.limits.toml"
CORNERS = ("typ", "slow", "cold", "fast")
RATE = 10.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CORNER_FIGURES = re.compile(r"([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")

# the runs that make datasheet reads, by folder under build/signoff, first choice first
KNOWN_RUNS = (
    ("rideholdsampler", "signoff run signoff/rideholdsampler.toml"),
    ("corners", "make corners"),
    ("mismatch", "make mismatch"),
    ("typ", "make typ"),
    ("noise", "make datasheet"),
    ("oxide", "make datasheet"),
)

PORTS = {
    "VDD": ("supply", "1.14 to 1.26 V"),
    "VSS": ("supply", "ground"),
    "INP": ("in", "positive input, 0.8 Vpp differential full scale, common mode VCM +- 50 mV, from 500 ohm"),
    "INN": ("in", "negative input, as INP"),
    "OUTP": ("out", "held sample into 2 pF, OUTP - OUTN = INP - INN"),
    "OUTN": ("out", "held sample into 2 pF"),
    "VCM": ("in", "mid-supply reference, VDD/2"),
    "IBIAS": ("in", "10 uA sunk, from a PMOS mirror output"),
    "CLK": ("in", "sample clock, low samples and high holds"),
    "PD": ("in", "power-down, active high"),
    "PARK": ("in", "from the test sequencer, forces the hold phase"),
    "TCON": ("in", "from the test sequencer, connects the auxiliary outputs to the test bus"),
    "ATBP": ("inout", "analog test bus, 5 pF, precharged to VCM"),
    "ATBN": ("inout", "analog test bus, 5 pF, precharged to VCM"),
}

CONDITIONS = (
    ("sample rate", "10 MS/s, 50 % duty, 200 ps edges from 50 ohm"),
    ("input", "0.8 Vpp differential full scale, common mode VCM +- 50 mV, 500 ohm per side"),
    ("load", "2 pF per side"),
    ("bias", "10 uA into IBIAS from a kit PMOS mirror"),
    ("test bus", "5 pF per line, precharged to VCM"),
)


class Run:
    """One signoff output folder and the command that made it."""

    def __init__(self, folder, command):
        self.folder = Path(folder)
        self.command = command
        self.spec = self.folder / "spec"

    @property
    def present(self):
        return (self.spec / "values.csv").is_file()

    def netlist_label(self):
        """extracted where a drawn cell ran from its layout, schematic where every cell ran from its schematic."""
        made = sorted((self.folder / "netlists").glob("*.spice"))
        if not made:
            return "netlist not recorded"
        return "extracted" if any(".schematic." not in p.name for p in made) else "schematic"

    def verdict(self):
        report = self.folder / "report.json"
        if not report.is_file():
            return ""
        return "SIGNOFF " + json.loads(report.read_text()).get("verdict", "without a verdict")

    def values(self):
        if not self.present:
            return [], {}
        return results_table.values_of(self.spec / "values.csv")

    def statuses(self):
        table = self.spec / "table.md"
        return results_table.statuses_of(table) if table.is_file() else {}

    def points(self, bench, corners):
        """(corner, folder) of every run of a bench, corners in the configuration's order."""
        found = []
        for folder in sorted((self.spec / bench).glob("*")):
            if folder.is_dir():
                corner = corner_of(folder.name, corners)
                if corner:
                    found.append((corner, folder))
        order = {c: i for i, c in enumerate(corners)}
        return sorted(found, key=lambda item: order[item[0]])

    def figures(self, bench, corners):
        """{corner: {name: value}} from what the runs of a bench printed."""
        return {corner: self.figures_of(folder) for corner, folder in self.points(bench, corners)}

    @staticmethod
    def figures_of(folder):
        """{name: value} that one run printed."""
        printed = {}
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).is_file():
                for line in (folder / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        printed[match.group(1)] = float(match.group(2))
        return printed

    def lines(self, bench, corner, pattern):
        for point, folder in self.points(bench, [corner]):
            log = folder / "post.log"
            if log.is_file():
                return [line for line in log.read_text().splitlines() if re.match(pattern, line)]
        return []


def display_path(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def points_of(run, bench):
    return run.points(bench, CORNERS) if run else []


def corner_of(point, corners):
    names = sorted((c for c in corners if point == c or point.startswith(c + "_")), key=len, reverse=True)
    return names[0] if names else None


def wake_input(deck=None):
    """The wake bench's differential input in volts, from its two input sources."""
    text = Path(deck or ROOT / "benches" / "wake.sp").read_text()
    sides = [re.search(rf"^b{pin}\s+{pin}_src\s+0\s+v\s*=\s*v\(vcm\)\s*([-+])\s*([\d.]+)\s*$", text, re.M)
             for pin in ("inp", "inn")]
    if not all(sides):
        sys.exit("tools/datasheet.py: the wake bench's inputs are not v(vcm) +- a number")
    (sign_p, volts_p), (sign_n, volts_n) = (side.groups() for side in sides)
    return float(sign_p + volts_p) - float(sign_n + volts_n)


def readout_count(deck=None):
    """The count that the readout bench gives the sequencer: TCON stays closed that many periods."""
    text = Path(deck or ROOT / "benches" / "readout.sp").read_text()
    found = re.search(r"^\.param\b.*\btest_count\s*=\s*(\d+)\b", text, re.M)
    if not found:
        sys.exit("tools/datasheet.py: the readout bench sets no test_count")
    return int(found.group(1))


# rows whose bench holds a condition that the row's own words leave out
def row_about(name, row):
    about = row.get("about", "")
    if name == "wakeup":
        about += f", with {wake_input():g} V differential in"
    return about


def corner_table():
    data = tomllib.loads((ROOT / LIMITS).read_text())
    return data.get("corner", [])


# figures against limits

def margin(row, value):
    """Distance from value to the nearer limit of a row, positive inside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def judged(row, values):
    """The figure that a row judges from its values at one corner (as signoff's values.csv
    holds them), and its margin. For a row with a statistic over its samples, values.csv holds
    that statistic already (mean - 3 sigma and mean + 3 sigma for 3sigma), not the samples."""
    if not values:
        return None, None
    if row.get("statistic", "worst") != "worst" and len(values) > 1:
        low, high = min(values), max(values)
        return (low, high), min(margin(row, low), margin(row, high))
    margins = [margin(row, v) for v in values]
    at = int(np.argmin(margins)) if margins[0] is not None else 0
    return values[at], margins[at]


def volts(value):
    return "" if value is None else f"{value:.2f}"


def number(value, digits=4):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if isinstance(value, tuple):
        return f"{value[0]:.{digits}g} to {value[1]:.{digits}g}"
    return f"{value:.{digits}g}"


# reStructuredText

def list_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(w) for w in widths))
    out.append("")
    for cells in [header, *rows]:
        for i, cell in enumerate(cells):
            out.append(("   * - " if i == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return out + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def figure(name, caption, made):
    if name not in made:
        return [f"*{caption}* Not run: {made.get('missing', {}).get(name, 'no run holds its data')}.", ""]
    return [f".. figure:: {name}", "   :width: 90 %", "", f"   {caption}", ""]


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        sys.exit("tools/datasheet.py needs matplotlib (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90, metadata={"Software": None})
    pyplot().close(fig)


def plot_held(run, out):
    points = dict(points_of(run, "function"))
    if "typ" not in points:
        return None
    w = waves.load(points["typ"] / "function.dat", ["time", "vin", "vout", "clk", "phse", "phh"])
    windows = post.clock_windows(w, first=4)
    start, stop = windows[0][0], windows[min(4, len(windows) - 1)][1]
    keep = (w["time"] >= start) & (w["time"] <= stop)
    t = 1e9 * w["time"][keep]
    fig, (top, bottom) = pyplot().subplots(2, 1, figsize=(7, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, w["vin"][keep], color="0.6", label="input INP - INN")
    top.plot(t, w["vout"][keep], color="C0", label="output OUTP - OUTN")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    phase_panel(bottom, t, w, keep)
    save(fig, out)
    return "typ"


def phase_panel(axis, ns, w, keep):
    """phi_se and PHH as logic levels under a waveform plot."""
    level = post.half(w["clk"])
    axis.plot(ns, w["phse"][keep] > level, color="C1", label="phi_se")
    axis.plot(ns, 1.2 * (w["phh"][keep] > level), color="C2", label="PHH")
    axis.set_yticks([])
    axis.set_xlabel("time (ns)")
    axis.legend(loc="upper right", fontsize=8, ncol=2)


def worst_pair(excursions):
    """Index of the first of the two consecutive periods whose larger excursion is largest."""
    excursions = np.abs(np.asarray(excursions, dtype=float))
    if excursions.size < 2:
        raise metrics.MeasureError("fewer than two periods to show")
    return int(np.argmax(np.maximum(excursions[:-1], excursions[1:])))


def plot_sample_phase(run, out, corner="cold"):
    """The output over the two periods at a corner that leave their held values the most."""
    points = dict(points_of(run, "function"))
    if corner not in points:
        return None
    w = waves.load(points[corner] / "function.dat", ["time", "vout", "clk", "phse", "phh"])
    t = w["time"]
    level = post.half(w["clk"])
    windows = post.clock_windows(w, first=4)
    h_falls = metrics.crossings(t, w["phh"], level, rising=False)
    starts = [post.last_edge(h_falls, a, b, "PHH falling") for a, b in windows]
    excursions = metrics.sample_phase_excursions(t, w["vout"], windows, starts)
    k = worst_pair(excursions)
    start, stop = windows[k][0], windows[k + 1][1]
    keep = (t >= start) & (t <= stop)
    ends = np.where(t[keep] <= windows[k][1], metrics.value_at(t, w["vout"], [windows[k][1]])[0],
                    metrics.value_at(t, w["vout"], [stop])[0])
    # only the sample phases, from the fall of PHH to the period end
    sampling = ((t[keep] >= starts[k]) & (t[keep] <= windows[k][1])) | (t[keep] >= starts[k + 1])
    ns = 1e9 * t[keep]
    fig, (top, middle, bottom) = pyplot().subplots(3, 1, figsize=(7, 5), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 3, 1]})
    top.plot(ns, w["vout"][keep], color="C0")
    top.set_ylabel("OUTP - OUTN (V)")
    middle.plot(ns, np.where(sampling, 1e3 * (w["vout"][keep] - ends), np.nan), color="C0",
                label="sample phase, against the period's end value")
    for edge in (-post.LSB / 2, post.LSB / 2):
        middle.axhline(1e3 * edge, color="0.5", linestyle="--", linewidth=0.8)
    middle.set_ylim(-3, 3)
    middle.set_ylabel("mV")
    middle.legend(loc="upper right", fontsize=8)
    phase_panel(bottom, ns, w, keep)
    save(fig, out)
    return f"{corner}, periods from {1e9 * start:.0f} ns, worst {1e3 * np.max(np.abs(excursions[k:k + 2])):.2f} mV"


def spectrum(held):
    """Bins 0 to N/2 of a coherent record in dB against the largest bin."""
    magnitude = np.abs(np.fft.rfft(held - np.mean(held)))
    return 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude.max())


def plot_thd(run, model_record, out):
    points = points_of(run, "thd")
    if not points and model_record is None:
        return None
    fig, axis = pyplot().subplots(figsize=(7, 3.2))
    width = 0.8 / max(1, len(points))
    shown = []
    for index, (corner, folder) in enumerate(points):
        w = waves.load(folder / "thd.dat", ["time", "vout", "clk"])
        held = metrics.held_values(w["time"], w["vout"], post.clock_windows(w))
        record = held[post.WARMUP:post.WARMUP + post.RECORD]
        if record.size != post.RECORD:
            raise metrics.MeasureError(f"{held.size} held samples in the thd run at {corner}")
        bins = np.arange(record.size // 2 + 1) * RATE / record.size
        thd = metrics.thd_dbc(record, post.CYCLES)
        step = RATE / record.size
        axis.bar(bins + index * width * step, spectrum(record) + 140, width * step, bottom=-140,
                 label=f"{corner}, THD {thd:.1f} dBc")
        shown.append(corner)
    if model_record is not None:
        values = model_record
        bins = np.arange(values.size // 2 + 1) * RATE / values.size
        axis.plot(bins, spectrum(values), color="k", lw=0.6, label=f"model, {values.size} samples")
        shown.append("model")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("MHz")
    axis.set_ylabel("dBc")
    axis.legend(fontsize=7, loc="upper left")
    save(fig, out)
    return ", ".join(shown)


LOOPS = (("sample", "dm", "sampling loop"), ("hold", "dm", "hold loop"), ("sample", "cm", "CM loop, sampling"),
         ("hold", "cm", "CM loop, hold"))


def plot_loops(run, out):
    points = points_of(run, "stability")
    if not points:
        return None
    fig, axes = pyplot().subplots(2, len(LOOPS), figsize=(9, 4), sharex=True)
    for index, (corner, folder) in enumerate(points):
        for column, (phase, loop, title) in enumerate(LOOPS):
            freq, gain = post.loop_gain(folder, f"stab_{phase}_{loop}")
            # the bench's DC chokes resonate below 100 kHz
            freq, gain = freq[freq >= 1e5], gain[freq >= 1e5]
            axes[0, column].semilogx(freq, 20 * np.log10(np.abs(gain)), color=f"C{index}", lw=0.8, label=corner)
            axes[1, column].semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=f"C{index}", lw=0.8)
            axes[0, column].set_title(title, fontsize=8)
    for column in range(len(LOOPS)):
        axes[0, column].axhline(0, color="0.5", lw=0.5)
        axes[1, column].set_xlabel("Hz", fontsize=8)
        for axis in axes[:, column]:
            axis.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase (deg)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    save(fig, out)
    return ", ".join(c for c, _ in points)


def offset_samples(runs, corners):
    """[(label, residual offsets in mV)] of each run and corner with more than one mismatch
    sample, each from its own run folder, since values.csv holds only the offset row's
    mean - 3 sigma and mean + 3 sigma."""
    samples = []
    for run in runs:
        for corner in corners:
            values = [run.figures_of(folder).get("residual_mv") for point, folder in run.points("offset", corners)
                      if point == corner]
            values = [v for v in values if v is not None]
            if len(values) > 1:
                samples.append((f"{corner}, {run.command}", values))
    return samples


def plot_offsets(samples, out):
    """samples: [(label, values in mV)]"""
    if not samples:
        return None
    fig, axis = pyplot().subplots(figsize=(6, 3))
    low, high = min(min(v) for _, v in samples), max(max(v) for _, v in samples)
    edges = np.linspace(low - 0.01, high + 0.01, 16)
    axis.hist([v for _, v in samples], bins=edges, label=[f"{label} ({len(v)})" for label, v in samples])
    axis.set_xlabel("residual offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    save(fig, out)
    return ", ".join(label for label, _ in samples)


def plot_wake(run, out):
    points = dict(points_of(run, "wake"))
    if "typ" not in points:
        return None
    w = waves.load(points["typ"] / "wake.dat", ["time", "vout", "clk", "ref"])
    falls = metrics.crossings(w["time"], w["ref"], post.half(w["ref"]), rising=False)
    if falls.size != 1:
        raise metrics.MeasureError(f"{falls.size} PD falling edges in the wake run")
    keep = w["time"] >= falls[0] - 0.2e-6
    t = w["time"][keep]
    windows = post.clock_windows({"time": t, "clk": w["clk"][keep]})
    held = metrics.held_values(t, w["vout"][keep], windows)
    fig, (top, bottom) = pyplot().subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(1e6 * t, w["vout"][keep], lw=0.6, label="OUTP - OUTN")
    top.plot(1e6 * t, 0.25 * w["ref"][keep] / w["ref"].max(), color="C3", lw=0.8, label="PD (scaled)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left")
    error = np.abs(held - held[-1]) * 1e3
    bottom.semilogy(1e6 * windows[:, 1], np.maximum(error, 1e-3), "o", ms=2.5)
    bottom.axhline(1.0, color="0.5", lw=0.6)
    bottom.set_ylabel("|held - final| (mV)")
    bottom.set_xlabel("time (us)")
    save(fig, out)
    return "typ"


def plot_noise(run, out):
    points = points_of(run, "noise")
    if not points:
        return None
    fig, axis = pyplot().subplots(figsize=(6, 3))
    for index, (corner, folder) in enumerate(points):
        for name, style in (("noise_sample.dat", "-"), ("noise_hold.dat", "--"), ("noise_free.dat", ":")):
            path = folder / name
            if path.is_file():
                w = waves.load(path, ["frequency", "density"])
                axis.loglog(w["frequency"], 1e9 * w["density"], style, color=f"C{index}", lw=0.8,
                            label=f"{corner}, {name[6:-4]}")
    # the free term's weight has zeros at multiples of 1/T, which would stretch the axis
    axis.set_ylim(bottom=0.1)
    axis.set_xlabel("Hz")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.legend(fontsize=6, ncol=2)
    save(fig, out)
    return ", ".join(c for c, _ in points)


# model

def model_figures(folder):
    """{file: {name: value}} from every text file that make model and make thd-long left."""
    found = {}
    if not folder.is_dir():
        return found
    for path in sorted(folder.glob("*")):
        if path.suffix in (".txt", ".log") and path.is_file():
            printed = {}
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    printed[match.group(1)] = float(match.group(2))
                    continue
                # make thd-long writes a corner and then its figures on one line
                words = line.split()
                pairs = CORNER_FIGURES.findall(" ".join(words[1:])) if words else []
                if pairs and CORNER_FIGURES.sub("", " ".join(words[1:])).strip() == "":
                    printed.update({f"{words[0]} {name}": float(value) for name, value in pairs})
            if printed:
                found[path.name] = printed
    return found


def model_record(folder):
    """Held samples of the long model spectrum, one a line in thd_long_samples.txt."""
    path = folder / "thd_long_samples.txt"
    if not path.is_file():
        return None
    values = np.loadtxt(path, ndmin=1)
    if values.size < post.RECORD:
        raise metrics.MeasureError(f"{path}: {values.size} samples")
    return values


# the document

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--run", action="append", default=[], help="another signoff output folder to read")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    runs = [Run(ROOT / args.runs / name, command) for name, command in KNOWN_RUNS]
    for folder in args.run:
        extra = Run(ROOT / folder, "")
        benches = sorted(p.name for p in extra.spec.glob("*") if p.is_dir())
        names = [c["name"] for c in corner_table()]
        corners = [c for c in names if any(c == point for b in benches for point, _ in extra.points(b, names))]
        extra.command = f"signoff sim of {', '.join(benches)} at {', '.join(corners)} ({folder})"
        runs.append(extra)
    present = [r for r in runs if r.present]
    corners = [c["name"] for c in corner_table()]
    specs = results_table.specs_of(ROOT / CONFIG)
    doc = ROOT / args.doc
    model_dir = ROOT / args.model

    def first(bench):
        return next((r for r in present if r.points(bench, corners)), None)

    def cite(run):
        return f"``{run.command}``, {run.netlist_label()}" if run else "not run"

    # plots
    made = {"missing": {}}
    plots = (
        ("datasheet_held.png", "function", lambda r, p: plot_held(r, p)),
        ("datasheet_sample_phase.png", "function", lambda r, p: plot_sample_phase(r, p)),
        ("datasheet_thd.png", "thd", lambda r, p: plot_thd(r, model_record(model_dir), p)),
        ("datasheet_loops.png", "stability", lambda r, p: plot_loops(r, p)),
        ("datasheet_wake.png", "wake", lambda r, p: plot_wake(r, p)),
        ("datasheet_noise.png", "noise", lambda r, p: plot_noise(r, p)),
    )
    sources = {}
    for name, bench, draw in plots:
        # the first run whose data draws, so a run that kept no waveforms gives way to the next
        shown = None
        for run in [r for r in present if r.points(bench, corners)] or [None]:
            try:
                shown = draw(run, doc / name)
            except (metrics.MeasureError, waves.WaveError, OSError, ValueError) as err:
                made["missing"][name] = f"its data could not be read ({err})"
                continue
            if shown:
                made[name] = shown
                sources[name] = run
                break
        if not shown:
            (doc / name).unlink(missing_ok=True)

    samples = offset_samples(present, corners)
    if plot_offsets(samples, doc / "datasheet_offset.png"):
        made["datasheet_offset.png"] = "; ".join(label for label, _ in samples)
    else:
        (doc / "datasheet_offset.png").unlink(missing_ok=True)
        made["missing"]["datasheet_offset.png"] = "no run holds more than one offset sample at a corner"

    text = []
    title = "rideholdsampler datasheet"
    text += [title, "=" * len(title), ""]
    text += [
        "rideholdsampler is a fully differential true sample-and-hold for IHP SG13G2 at 1.2 V. It samples at",
        "10 MS/s onto 1.15 pF per side and holds its output into 2 pF per side for the whole clock period. A",
        "Miller op-amp with a telescopic input stage drives a class-AB main output stage that is never reset,",
        "and a class-A auxiliary stage closes the offset-storing loop during sampling.",
        "",
        "This page is typed out by ``tools/datasheet.py`` (``make datasheet``) from the runs that",
        "``build/signoff`` held when it ran. Every figure names the run that made it and its netlist:",
        "*extracted* means the drawn op-amp core from its extracted layout with the other cells on their",
        "schematics, *schematic* means every cell on its schematic, and *model* means the real-number model.",
        "A figure that no run holds is marked not run.",
        "",
    ]

    text += heading("Ports of rhs_sampler")
    subckts, _ = netlist.parse((ROOT / "netlist/rhs_sampler.spice").read_text())
    ports = [p.upper() for p in subckts["rhs_sampler"][0]]
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"port table and rhs_sampler disagree: {sorted(set(ports) ^ set(PORTS))}")
    text += list_table(["Port", "Direction", "Description"], [[p, *PORTS[p]] for p in ports], [12, 12, 76])

    text += heading("Operating conditions")
    text += ["The sampler is specified over the four corners of the sign-off configuration.", ""]
    text += list_table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "Passives"],
                       [[c["name"], c["process"], f"{c['vdd']:.2f}", c["temp"], c.get("res", "typical")]
                        for c in corner_table()])
    text += list_table(["Condition", "Value"], [list(c) for c in CONDITIONS])

    text += heading("Results against the specification")
    text += ["Each row of the specification, with its worst figure over the corners that its run reached. The",
             "margin is the distance to the nearer limit, positive inside. Rows of a mismatch run are judged",
             "as the row states.", *results_table.statistic_sentences(specs, list(specs)), ""]
    rows, at_corners = [], []
    for name, row in specs.items():
        run = next((r for r in present if name in r.values()[1]), None)
        if run is None:
            rows.append([name, row_about(name, row), results_table.limit(row), "", "", "not run", "not run"])
            continue
        values = run.values()[1][name]
        cells = []
        worst = None
        for corner in corners + [c for c in values if c not in corners]:
            figure_, room = judged(row, values.get(corner, []))
            cells.append(f"{number(figure_)} ({number(room, 3)})" if figure_ is not None else "")
            if room is not None and (worst is None or room < worst[1]):
                worst = (figure_, room)
        # signoff adds "on the schematic" whenever any cell of the bench has no layout
        status = run.statuses().get(row.get("about", ""), "not in the run's table").split(" on the ")[0]
        if row.get("stretch"):
            status += " (stretch)"
        rows.append([name, row_about(name, row), results_table.limit(row), number(worst[0]), number(worst[1], 3),
                     status, cite(run)])
        at_corners.append([name, results_table.limit(row), *cells[:len(corners)]])
    text += list_table(["Row", "About", "Limit", "Worst", "Margin", "Status", "Run"], rows, [10, 30, 10, 9, 7, 10, 24])

    text += heading("Figures at every corner")
    text += ["Each cell gives the judged figure and, in parentheses, its margin to the limit, from the same run",
             "as in the table above. An empty cell is a corner that the row or its run does not reach.", ""]
    text += list_table(["Row", "Limit", *corners], at_corners)

    text += heading("Noise")
    run = first("noise")
    text += ["ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise",
             "is an estimate from three .noise runs of the sampler with its clock held, one for each way the",
             "noise reaches a held value. The sampled term is the density of the voltage across both",
             "sampling capacitors in the sampling configuration, which holds kT/C and the op-amp noise that",
             "the offset-storing loop puts onto them. The hold term is the differential output density",
             "through the flip-around loop, which S5 freezes onto the main stage's gates as the hold phase",
             "ends. The free term is the main stage's own noise on the loads after S5 opens, with its gates",
             "floating, weighted by 4 sin^2(pi f T) for a value read T = 50 ns later, at the period's end.",
             "Each integral runs from 100 kHz to 10 GHz and the three are added as uncorrelated. The",
             "estimate errs high, since the low-frequency op-amp noise that the offset storing takes out is",
             "counted in two terms, and the free term counts its value at the S5 edge again above the hold",
             "loop's bandwidth (at most twice in power). For scale, kT/C of 1.15 pF is 85 uV rms",
             "differential and the quantization noise of a 0.78 mV LSB is 225 uV rms, which is the",
             "row's limit.", ""]
    if run:
        figures = run.figures("noise", corners)
        resistors = run.figures("resistor_noise", corners)
        text += list_table(["Corner", "Sampled (uV rms)", "Hold (uV rms)", "Free stage (uV rms)", "Total (uV rms)"],
                           [[c, number(f.get("noise_sample_uv")), number(f.get("noise_hold_uv")),
                             number(f.get("noise_free_uv")), number(f.get("total_uv"))]
                            for c, f in figures.items()])
        text += [f"From {cite(run)}.", ""]
        if resistors:
            text += ["The resistor noise bench checks at each corner that the kit's poly resistors make noise in",
                     ".noise. It compares the density of an rppd (0.5/14 um) and an rhigh (0.5/200 um, eight",
                     "bends) at 1 kHz with a plain resistor of the same value, so a ratio of 1 means exactly 4kTR.", ""]
            text += list_table(["Corner", "rppd ratio", "rhigh ratio", "rhigh (Mohm)"],
                               [[c, number(f.get("rppd_noise_ratio")), number(f.get("rhigh_noise_ratio")),
                                 number(f.get("rhigh_kohm", math.nan) / 1e3)] for c, f in resistors.items()])
            text += [f"From {cite(first('resistor_noise'))}.", ""]
    else:
        text += ["Not run.", ""]
    text += figure("datasheet_noise.png", "Noise densities: sampled (solid), hold (dashed) and the free stage's "
                   "weighted density (dotted).", made)

    text += heading("Offset readout")
    run = first("readout")
    text += ["In test mode the sequencer parks the switches in hold and connects the auxiliary outputs to the",
             "test bus, where the tester reads the op-amp's input offset as V(ATBP) - V(ATBN). When S2 and",
             "S3 open at the last phi_se edge, the auxiliary stage keeps the sampling loop's noise of that",
             "instant along with the offset, so a single read carries one frozen noise sample. The test",
             f"procedure therefore averages N = {readout.READS} reads, each started by a new rising TEST so that it",
             f"takes a fresh sample, and reads just before TCON opens, with a count of {readout_count()} (TCON closed for",
             f"{readout_count() * 1e3 / RATE:g} ns at {RATE:g} MS/s), as the readout bench does. A read 200 ns after TCON "
             "closes fails the",
             "readout row at cold; longer counts were not run.",
             "The readout row judges each mismatch sample by its error against a separate DC",
             "offset bench of the same sample plus 3 sigma / sqrt(N) of the frozen noise, where sigma comes",
             "from a .noise run of the sampling configuration at the run's corner (an estimate).", ""]
    if run:
        rows = []
        for corner in corners:
            samples = [run.figures_of(folder) for point, folder in run.points("readout", corners) if point == corner]
            samples = [f for f in samples if "error_ratio" in f]
            if samples:
                rows.append([corner, len(samples), number(max(f.get("sigma_uv", math.nan) for f in samples)),
                             number(samples[0].get("reads")), number(max(f["error_ratio"] for f in samples))])
        text += list_table(["Corner", "Samples", "Largest sigma (uV rms)", "Reads N", "Worst error ratio"], rows)
        text += [f"From {cite(run)}.", ""]
    else:
        text += ["Not run.", ""]

    text += heading("Gate-oxide stress")
    run = first("oxide")
    text += ["The bootstrap lifts the gate of S1 to about VDD above its input, so its devices see more than",
             "the supply. The oxide bench runs full-scale steps every period with the input common mode at",
             "VCM + 50 mV and takes the largest magnitude of VGS, VGD and VGB of every MOS device in the",
             "switch array and the CMFB. The kit's model checks all three against its safe operating area,",
             "and the SG13G2 process specification (section 2.1) allows VGS up to 1.65 V at 125 C for",
             "thin-oxide devices. Note that while S1 conducts its channel sits at the input, so the oxide",
             "itself sees VGS and most of VGB falls across the depletion layer under the channel. The kit's",
             "check counts VGB all the same, and so does this table.", ""]
    if run:
        figures = run.figures("oxide", corners)
        rows = []
        for corner, printed in figures.items():
            rows.append([corner, *(volts(printed.get(f"oxide_{k}max_v")) for k in ("vgs_", "vgd_", "vgb_", "")),
                         number(printed.get("oxide_devices_over"))])
        text += list_table(["Corner", "VGS (V)", "VGD (V)", "VGB (V)", "Largest (V)", f"Devices over {oxide.LIMIT} V"], rows)
        for corner in figures:
            lines = run.lines("oxide", corner, r"^(largest|over) ")
            if lines:
                text += [f"At {corner}:", ""] + [f"* {line}" for line in lines] + [""]
        text += [f"From {cite(run)}.", ""]
    else:
        text += ["Not run.", ""]

    text += heading("Model")
    found = model_figures(model_dir)
    model_rows = [n for n in specs if n.startswith("model")]
    for name in model_rows:
        run = next((r for r in present if name in r.values()[1]), None)
        text += [f"Row {name}: " + ("not run." if run is None else
                 f"{number(min(v for vs in run.values()[1][name].values() for v in vs))} "
                 f"{specs[name].get('unit', '')}, from {cite(run)}."), ""]
    if found:
        text += list_table(["File", "Figure", "Value"], [[f, n, number(v)] for f, printed in found.items()
                                                         for n, v in printed.items()])
        text += [f"From ``make model`` and ``make thd-long`` (model, ``{args.model}``).", ""]
    else:
        text += [f"``make model`` and ``make thd-long``: not run (nothing in ``{args.model}``).", ""]

    text += heading("Plots")
    captions = (
        ("datasheet_held.png", "Held output over four periods after the wake preset, with the sampling-end (phi_se) "
                               "and hold (PHH) phases"),
        ("datasheet_sample_phase.png", "Output over the two periods at cold that leave their held values "
                                       "the most, against each period's end value, with the half-LSB band "
                                       "and the hold (PHH) and sampling-end (phi_se) phases"),
        ("datasheet_thd.png", "Output spectrum of the held samples with 0.8 Vpp differential at 4.84 MHz, 64 from "
                              "the transistors and the model's long record where there is one"),
        ("datasheet_loops.png", "Loop gains of the sampling, hold and common-mode loops"),
        ("datasheet_offset.png", "Residual offset over the mismatch samples"),
        ("datasheet_wake.png", f"Wake-up from power-down with {wake_input():g} V differential in, and the held "
                               "error at each period end"),
    )
    for name, caption in captions:
        if name in made:
            run = sources.get(name)
            caption += f" ({made[name]}; {cite(run)})." if run else f" ({made[name]})."
        text += figure(name, caption, made)
    text += [".. figure:: rhs_opamp_core.png", "   :width: 60 %", "",
             "   Layout of the drawn op-amp core (``make picture``).", ""]

    text += heading("Runs read")
    text += list_table(["Folder", "Command", "Netlist", "Verdict"],
                       [[f"``{display_path(r.folder)}``", f"``{r.command}``" if r.present else "not run",
                         r.netlist_label() if r.present else "", r.verdict()] for r in runs])

    (doc / "datasheet.rst").write_text("\n".join(text).rstrip() + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
