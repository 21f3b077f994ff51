"""Long coherent spectrum of the sampler model at each corner, from the parameters that the
model bench fitted there.

Run from the project root: python3 -m measure.thd_long
"""
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import metrics, model, spectrum

SAMPLES = 4096
CYCLES = 1983
WARMUP = 8
CORNERS = ("typ", "slow", "cold", "fast")
PARAMS = model.ROOT / "build" / "model"
TABLE = PARAMS / "thd_long.txt"
PICTURE = model.ROOT / "doc" / "thd_long.png"


def plot(spectra, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    # the model has no noise, so each corner's spurs are marked where the lines would overlap
    for (corner, power), marker in zip(spectra.items(), "osv^"):
        frequency = np.arange(power.size) * 10.0 / SAMPLES
        lines = axes.plot(frequency, power, linewidth=0.5)
        spurs = power > -150
        axes.plot(frequency[spurs], power[spurs], marker, markersize=4, fillstyle="none",
                  color=lines[0].get_color(), label=corner)
    axes.set_xlabel("frequency (MHz) at 10 MS/s")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 5)
    axes.set_xlim(0, 5)
    axes.set_title(f"Sampler model, {SAMPLES} samples, {CYCLES} cycles (make thd-long)", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    rows, spectra = [], {}
    with tempfile.TemporaryDirectory() as work:
        for corner in CORNERS:
            params = PARAMS / f"{corner}.params"
            values = model.read_params(params)
            record = model.run_model(work, params, CYCLES, SAMPLES, WARMUP, values["vcm"])
            found = spectrum.figures(record, CYCLES)
            spectra[corner] = spectrum.power_dbc(record, CYCLES)
            rows.append(f"{corner} thd_dbc = {found['thd_dbc']:.2f} sfdr_db = {found['sfdr_db']:.2f}")
    text = (f"model, {SAMPLES} samples, {CYCLES} cycles, 0.8 Vpp differential at 10 MS/s\n"
            + "\n".join(rows) + "\n")
    TABLE.write_text(text)
    print(text, end="")
    plot(spectra, PICTURE)
    print(f"spectrum plot in {PICTURE.relative_to(model.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (metrics.MeasureError, OSError) as err:
        sys.exit(f"thd-long: {err}")
