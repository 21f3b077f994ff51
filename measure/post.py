"""Figures from the waveforms that a bench wrote into its run folder.

Called as a signoff post script: python3 -m measure.post BENCH
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import metrics, waves
from . import oxide as gate_oxide

LSB = 0.78e-3
WARMUP = 8
RECORD = 64
CYCLES = 31
SETTLED_TAIL = 0.5e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise metrics.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def half(vdd_wave):
    return 0.5 * float(np.max(vdd_wave))


def clock_windows(w, first=0):
    level = half(w["clk"])
    rises = metrics.crossings(w["time"], w["clk"], level)
    return metrics.periods(rises, first)


def last_edge(edges, start, end, name):
    inside = edges[(edges > start) & (edges < end)]
    if inside.size == 0:
        raise metrics.MeasureError(f"no {name} edge in the period at {start:.4g} s")
    return inside[-1]


def function(folder):
    w = waves.load(folder / "function.dat", ["time", "vin", "vout", "clk", "phse", "phh", "vopin", "outcm"])
    t = w["time"]
    # The wake preset holds until the fourth rising CLK edge, and its last sample is taken
    # with the inputs parked, so judging starts with the first full period after it.
    windows = clock_windows(w, first=4)
    se_falls = metrics.crossings(t, w["phse"], half(w["clk"]), rising=False)
    refs = metrics.sample_references(t, w["vin"], se_falls, windows)
    held = metrics.held_values(t, w["vout"], windows)
    shares = metrics.hold_fractions(t, w["vout"], windows, LSB)
    # op-amp input at each phi_se edge, against its median
    starts = windows[:, 0]
    edges = [se_falls[np.argmin(np.abs(se_falls - s))] for s in starts]
    vopin = metrics.value_at(t, w["vopin"], edges)
    # output through the sample phase, from the fall of PHH, against the held value
    h_falls = metrics.crossings(t, w["phh"], half(w["clk"]), rising=False)
    sample_starts = [last_edge(h_falls, a, b, "PHH falling") for a, b in windows]
    excursions = metrics.sample_phase_excursions(t, w["vout"], windows, sample_starts)
    held_cm = metrics.held_values(t, w["outcm"], windows)
    return {
        "sample_error_mv": 1e3 * abs(metrics.worst(held - refs)),
        "hold_fraction": float(np.min(shares)),
        "opamp_input_error_mv": 1e3 * abs(metrics.worst(vopin - np.median(vopin))),
        "sample_phase_excursion_mv": 1e3 * abs(metrics.worst(excursions)),
        "output_cm_mv": 1e3 * metrics.worst(held_cm),
        "periods": len(windows),
    }


def thd(folder):
    w = waves.load(folder / "thd.dat", ["time", "vout", "clk"])
    windows = clock_windows(w)
    held = metrics.held_values(w["time"], w["vout"], windows)
    if held.size < WARMUP + RECORD:
        raise metrics.MeasureError(f"{held.size} held samples, need {WARMUP + RECORD}")
    record = held[WARMUP:WARMUP + RECORD]
    return {"thd_dbc": metrics.thd_dbc(record, CYCLES), "amplitude_v": float(np.ptp(record) / 2)}


FULL_SCALE = 0.4
VALID = 5e-3


def sampled(path):
    """Reference and held value of every period after the first two of a DC-level bench."""
    w = waves.load(path, ["time", "vin", "vout", "clk", "phse"])
    t = w["time"]
    windows = clock_windows(w, first=2)
    se_falls = metrics.crossings(t, w["phse"], half(w["clk"]), rising=False)
    refs = metrics.sample_references(t, w["vin"], se_falls, windows)
    return refs, metrics.held_values(t, w["vout"], windows)


def overload(folder):
    """Periods after each out-of-range burst until every held sample is valid again."""
    refs, values = sampled(folder / "overload.dat")
    return {"recovery_periods": float(metrics.recovery_periods(refs, values, FULL_SCALE, VALID))}


HELD_LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)


def held(folder):
    refs, values = sampled(folder / "held.dat")
    # last period of each level, counted from the first level
    first = np.nonzero(np.abs(refs - HELD_LEVELS[0]) < 5e-3)[0]
    if first.size == 0:
        raise metrics.MeasureError("the first input level never appears")
    errors = []
    for level in HELD_LEVELS:
        at = np.nonzero(np.abs(refs - level) < 5e-3)[0]
        at = at[at >= first[0]]
        if at.size == 0:
            raise metrics.MeasureError(f"level {level} V never held")
        errors.append(values[at[-1]] - refs[at[-1]])
    return {"error_mv": 1e3 * abs(metrics.worst(errors))}


def offset(folder):
    w = waves.load(folder / "offset.dat", ["time", "vout", "clk"])
    windows = clock_windows(w)
    values = metrics.held_values(w["time"], w["vout"], windows)
    # the preset ends in the fourth period, so the fifth and sixth held values are settled
    if values.size < 6:
        raise metrics.MeasureError("too few periods for the offset")
    return {"residual_mv": 1e3 * float(np.mean(values[-2:]))}


def settling(folder, name, start, extra=()):
    """Time to a held sample within 1 mV of the final one, from PD falling or VDD settling."""
    w = waves.load(folder / name, ["time", "vout", "clk", "ref", *extra])
    t = w["time"]
    if start == "pd":
        falls = metrics.crossings(t, w["ref"], half(w["ref"]), rising=False)
        if falls.size != 1:
            raise metrics.MeasureError(f"{falls.size} PD falling edges")
        t0 = falls[0]
    else:
        # a supply that is up from the start counts from the first instant
        final = w["ref"][-1]
        if final < 0.5:
            raise metrics.MeasureError(f"supply at {final:.3g} V at the end of the run")
        low = np.nonzero(w["ref"] < 0.999 * final)[0]
        t0 = t[low[-1] + 1] if low.size else t[0]
    windows = clock_windows(w)
    windows = windows[windows[:, 0] > t0]
    values = metrics.held_values(t, w["vout"], windows)
    valid = metrics.settle_time(windows[:, 1], values, 1e-3)
    # a settled value needs held samples after it to be judged against
    if t[-1] - valid < SETTLED_TAIL:
        raise metrics.MeasureError(f"only {1e9 * (t[-1] - valid):.0f} ns of run after the first valid sample")
    return valid - t0, valid, w


def wake(folder):
    delay, valid, w = settling(folder, "wake.dat", "pd", extra=("x", "out_cm", "in_cm"))
    t = w["time"]
    # state at the first valid hold against the end of the run
    logs = {}
    for name in ("x", "out_cm", "in_cm"):
        at_valid = metrics.value_at(t, w[name], [valid])[0]
        logs[f"{name}_error_mv"] = 1e3 * (at_valid - w[name][-1])
    return {"wake_us": 1e6 * delay, **logs}


def startup(folder):
    # armed, finished and latched start states, each judged
    return [("settle_us", 1e6 * settling(folder, name, "vdd")[0])
            for name in ("startup.dat", "startup_finished.dat", "startup_latched.dat")]


def loop_gain(folder, stem):
    """Loop gain from the two Tian injections written as STEM_v.dat and STEM_i.dat."""
    freq, a = waves.load_complex(folder / f"{stem}_v.dat", "a")
    freq_i, d = waves.load_complex(folder / f"{stem}_i.dat", "d")
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise metrics.MeasureError("the two injections have different frequencies")
    return freq, metrics.tian_loop_gain(a, d)


def stability(folder):
    figures = {}
    for phase in ("sample", "hold"):
        for loop in ("dm", "cm"):
            freq, gain = loop_gain(folder, f"stab_{phase}_{loop}")
            key = f"{phase}_{loop}"
            figures[f"pm_{key}_deg"] = metrics.phase_margin(freq, gain)
            figures[f"dc_gain_{key}_db"] = 20 * np.log10(abs(gain[0]))
            figures[f"dc_sign_{key}"] = float(np.sign(gain[0].real))
            figures[f"unity_{key}_mhz"] = 1e-6 * metrics.unity_frequency(freq, gain)
    return figures


def core(folder):
    freq, gain = loop_gain(folder, "core_hold")
    return {
        "pm_hold_deg": metrics.phase_margin(freq, gain),
        "dc_gain_hold_db": 20 * np.log10(abs(gain[0])),
        "dc_sign_hold": float(np.sign(gain[0].real)),
        "unity_hold_mhz": 1e-6 * metrics.unity_frequency(freq, gain),
    }


def stability_lines(figures):
    """The row figures, with the common-mode margin printed once for each phase."""
    yield "pm_sample_deg", figures["pm_sample_dm_deg"]
    yield "pm_hold_deg", figures["pm_hold_dm_deg"]
    yield "pm_cm_deg", figures["pm_sample_cm_deg"]
    yield "pm_cm_deg", figures["pm_hold_cm_deg"]
    for name, value in figures.items():
        if not name.startswith("pm_"):
            yield name, value


BENCHES = {
    "function": function,
    "thd": thd,
    "thd20": thd,
    "held": held,
    "overload": overload,
    "offset": offset,
    "wake": wake,
    "startup": startup,
    "stability": lambda folder: list(stability_lines(stability(folder))),
    "core": core,
    "oxide": gate_oxide.oxide,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}")
    figures = BENCHES[argv[1]](run_folder())
    lines = figures.items() if isinstance(figures, dict) else figures
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
