"""Model bench: fits the real-number model from block simulations and compares its THD with
the transistors on the thd bench's tone.

Run by signoff as a command bench: python3 -m measure.model
"""
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import metrics, post, readout, waves

ROOT = readout.ROOT
RSOURCE = 500.0
S1_SPAN = 0.25
S1_WINDOW = (122e-9, 143e-9)
PERIOD = 100e-9
LEVELS = (0.0, 0.4, -0.4, 0.2, -0.2)
FIRST_SAMPLE = 4
BURST_SAMPLES = 16
BURST_FREQUENCY = 15 / (32 * PERIOD)
BURST_START = 8.8 * PERIOD
BURST_AMPLITUDE = 0.4
HOLD_FIT_NS = 40e-9
BEFORE_OPEN = 1e-9
AFTER_OPEN = 5e-9

# model parameters in the order of the file
NAMES = ("vcm", "offset", "gain_error", "pedestal", "held_a2", "held_a3", "csample", "rsource",
         "ron0", "ron1", "ron2", "aux_slope", "aux_curve", "aux_curve_slope2", "aux_slope3",
         "tau_hold", "slew", "hold_delay", "vos")


# parameter files

def write_params(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise metrics.MeasureError(f"parameters missing: {missing}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} {params[name]:.9g}\n" for name in NAMES))


def read_params(path):
    """A parameter file, refused unless every line is a known name and a finite number."""
    path = Path(path)
    if not path.is_file():
        raise metrics.MeasureError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise metrics.MeasureError(f"{path}:{number}: not a 'name value' line: '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise metrics.MeasureError(f"{path}:{number}: unreadable value '{words[1]}'") from None
        if not np.isfinite(value):
            raise metrics.MeasureError(f"{path}:{number}: value is not finite")
        params[words[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise metrics.MeasureError(f"{path}: parameters missing: {missing}")
    return params


# S1 and C

def fit_ron(vin, plate, current, vcm, order=2):
    """S1 on-resistance against the input level, as polynomial coefficients from order 0 up."""
    vin, plate, current = (np.asarray(a, dtype=float) for a in (vin, plate, current))
    if vin.size < 3 * (order + 1):
        raise metrics.MeasureError("too few points for the on-resistance fit")
    if np.min(np.abs(current)) <= 0:
        raise metrics.MeasureError("no current through S1 at some point of the ramp")
    ron = (vin - plate) / current
    coefficients = np.polynomial.polynomial.polyfit(vin - vcm, ron, order)
    return list(coefficients)


def fit_capacitance(time, plate, current):
    """Capacitance on the sampling plate from the ramp current and the plate's slope."""
    time = np.asarray(time, dtype=float)
    slope = np.polyfit(time, np.asarray(plate, dtype=float), 1)[0]
    if abs(slope) * (time[-1] - time[0]) < 1e-3:
        raise metrics.MeasureError("the sampling plate does not move")
    return float(np.mean(current) / slope)


def s1_params(path, vcm, window):
    """On-resistance and capacitance from both sides' ramps, the ends of the ramps left out."""
    w = waves.load(path, ["time", "inp", "inn", "lp", "ln", "ipos", "ineg"])
    t = w["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 20:
        raise metrics.MeasureError("too few points on the S1 ramp")
    sides = (("inp", "lp", "ipos"), ("inn", "ln", "ineg"))
    vin, plate, current = (np.concatenate([w[side[i]][inside] for side in sides]) for i in range(3))
    ron = fit_ron(vin, plate, current, vcm)
    capacitance = np.mean([fit_capacitance(t[inside], w[p][inside], w[i][inside]) for _, p, i in sides])
    span = np.polynomial.polynomial.polyval(np.linspace(-S1_SPAN, S1_SPAN, 101), ron)
    return {"ron0": ron[0], "ron1": ron[1], "ron2": ron[2], "csample": float(capacitance),
            "ron_variation_ohm": float(np.ptp(span))}


# static held error

def fit_static(levels, held):
    """Held value against the DC input: offset, gain error, second and third order."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or np.unique(levels).size < 4:
        raise metrics.MeasureError("the static fit needs four distinct levels and one value each")
    c = np.polynomial.polynomial.polyfit(levels, held, 3)
    return {"offset": c[0], "gain_error": c[1] - 1.0, "held_a2": c[2], "held_a3": c[3]}


# hold-phase settling

def settled(start, target, elapsed, tau, slew):
    """The model's hold step: slew at slew, then settle with tau; elapsed in seconds."""
    elapsed = np.asarray(elapsed, dtype=float)
    step = target - start
    size = abs(step)
    direction = 1.0 if step >= 0 else -1.0
    knee = (size - slew * tau) / slew
    t = np.maximum(elapsed, 0.0)
    if knee <= 0:
        value = target - step * np.exp(-t / tau)
    else:
        ramp = start + direction * slew * t
        tail = target - direction * slew * tau * np.exp(-(t - knee) / tau)
        value = np.where(t < knee, ramp, tail)
    return np.where(elapsed <= 0, start, value)


def fit_settling(steps):
    """hold_delay, tau_hold and slew from hold-phase steps.

    steps holds (time from the hold-start edge, output, start value, final value) for each step.
    """
    if len(steps) < 2:
        raise metrics.MeasureError("the settling fit needs two steps")
    for elapsed, out, start, final in steps:
        if abs(final - start) < 0.1:
            raise metrics.MeasureError(f"step of {final - start:.3g} V is too small to fit")

    def residuals(x):
        delay, tau, slew = 1e-9 * x[0], 1e-9 * x[1], 1e9 * x[2]
        parts = []
        for elapsed, out, start, final in steps:
            model = settled(start, final, elapsed - delay, tau, slew)
            parts.append((model - out) / abs(final - start))
        return np.concatenate(parts)

    # units: ns, ns, V/ns
    result = optimize.least_squares(residuals, x0=[1.0, 3.0, 0.1], bounds=([0.01, 0.05, 0.001], [20, 30, 10]))
    if not result.success:
        raise metrics.MeasureError(f"settling fit failed: {result.message}")
    delay, tau, slew = result.x
    return {"hold_delay": 1e-9 * delay, "tau_hold": 1e-9 * tau, "slew": 1e9 * slew,
            "settle_fit_rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def fit_aux(slope, curve, error):
    """Auxiliary virtual-ground error against the input's slope and curvature at the sampling
    edge: aux_slope, aux_curve, aux_curve_slope2 and aux_slope3, after a constant."""
    slope, curve, error = (np.asarray(a, dtype=float) for a in (slope, curve, error))
    if not slope.size == curve.size == error.size or slope.size < 7:
        raise metrics.MeasureError("the virtual-ground fit needs seven edges or more")
    columns = np.column_stack([np.ones_like(slope), slope, curve, curve * slope ** 2, slope ** 3])
    scale = np.max(np.abs(columns), axis=0)
    if np.any(scale == 0):
        raise metrics.MeasureError("the burst gives no slope or curvature to fit")
    c, _, rank, _ = np.linalg.lstsq(columns / scale, error, rcond=None)
    if rank < columns.shape[1]:
        raise metrics.MeasureError("the burst's edges do not separate slope and curvature")
    c = c / scale
    return {"aux_slope": c[1], "aux_curve": c[2], "aux_curve_slope2": c[3], "aux_slope3": c[4]}


def sampler_params(path):
    """Static, pedestal, settling, virtual-ground and offset figures from the sampler block."""
    w = waves.load(path, ["time", "vin", "vout", "clk", "phhe", "phse", "aux", "vopin"])
    t = w["time"]
    level = post.half(w["clk"])
    rises = metrics.crossings(t, w["clk"], level)
    opens = metrics.crossings(t, w["phhe"], level, rising=False)
    edges = metrics.crossings(t, w["phse"], level, rising=False)
    last = FIRST_SAMPLE + len(LEVELS) + BURST_SAMPLES
    if rises.size < last:
        raise metrics.MeasureError(f"{rises.size} clock rises, need {last}")
    period = rises[1] - rises[0]

    def one_after(instants, rise, span):
        found = instants[(instants > rise) & (instants < rise + span)]
        if found.size != 1:
            raise metrics.MeasureError(f"{found.size} phase edges after the clock edge at {rise:.4g} s")
        return found[0]

    # Level j is sampled at rise 4+j and held from there. The held value is taken just after
    # S5 opens, because the next sample phase pulls the output by an amount that follows the
    # next input, which a DC level does not have.
    held, finals = [], []
    for j, target in enumerate(LEVELS):
        rise = rises[FIRST_SAMPLE + j]
        reference = metrics.value_at(t, w["vin"], [rise - 5e-9])[0]
        if abs(reference - target) > 1e-3:
            raise metrics.MeasureError(f"input at {reference:.4g} V where level {target} V was due")
        opened = one_after(opens, rise, 0.9 * period)
        finals.append(metrics.value_at(t, w["vout"], [opened - BEFORE_OPEN])[0])
        held.append(metrics.value_at(t, w["vout"], [opened + AFTER_OPEN])[0])
    params = fit_static(LEVELS, held)
    params["pedestal"] = float(np.mean(np.array(held) - np.array(finals)))
    params["offset"] -= params["pedestal"]

    # every level change is a step in the hold phase that follows it
    steps = []
    for j in range(1, len(LEVELS)):
        rise = rises[FIRST_SAMPLE + j]
        window = (t >= rise) & (t <= rise + HOLD_FIT_NS)
        start = metrics.value_at(t, w["vout"], [rise])[0]
        steps.append((t[window] - rise, w["vout"][window], start, finals[j]))
    params.update(fit_settling(steps))

    # op-amp input at the burst's sampling edges
    instants = np.array([one_after(edges, rises[k] - 0.1 * period, 0.2 * period)
                         for k in range(FIRST_SAMPLE + len(LEVELS), last)])
    phase = 2 * np.pi * BURST_FREQUENCY * (instants - BURST_START)
    expected = BURST_AMPLITUDE * np.sin(phase)
    if np.max(np.abs(metrics.value_at(t, w["vin"], instants) - expected)) > 1e-3:
        raise metrics.MeasureError("the burst is not the tone that the fit assumes")
    slope = BURST_AMPLITUDE * 2 * np.pi * BURST_FREQUENCY * np.cos(phase)
    curve = -(2 * np.pi * BURST_FREQUENCY) ** 2 * expected
    params.update(fit_aux(slope, curve, metrics.value_at(t, w["vopin"], instants)))

    # auxiliary outputs at the end of the zero level's hold
    zero = rises[FIRST_SAMPLE + LEVELS.index(0.0)]
    params["vos"] = float(metrics.value_at(t, w["aux"], [one_after(opens, zero, 0.9 * period)])[0])
    params["level_error_mv"] = 1e3 * metrics.worst(np.array(held) - np.array(LEVELS))
    return params


# model runs

def run_model(folder, params_path, cycles, samples, warmup, input_cm):
    """Held values of the model on a coherent tone, one per period after the first edge."""
    folder = Path(folder)
    program = folder / "model_tone.vvp"
    sources = [ROOT / "benches" / "model_tone.sv", ROOT / "rtl" / "rhs_sampler_model.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise metrics.MeasureError(f"iverilog: {build.stderr.strip()[:400]}")
    out = folder / f"model_tone_{samples}.txt"
    run = subprocess.run(["vvp", "-n", str(program), f"+params={params_path}", f"+out={out}",
                          f"+cycles={cycles}", f"+samples={samples}", f"+warmup={warmup}",
                          f"+incm={input_cm}"], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"model_tone_{samples}.log").write_text(log)
    if run.returncode != 0 or "FATAL" in log or "error" in log.lower():
        raise metrics.MeasureError(f"vvp: exit {run.returncode}; {log.strip()[-400:]}")
    return held_record(out, samples, warmup)


def held_record(path, samples, warmup):
    """The record after warmup from the values written at each rising edge."""
    path = Path(path)
    if not path.is_file():
        raise metrics.MeasureError(f"{path}: the model wrote no output")
    try:
        values = np.array([float(line) for line in path.read_text().split()])
    except ValueError as err:
        raise metrics.MeasureError(f"{path}: {err}") from None
    # the value at a rising edge ends the period before it, so the first edge ends none
    held = values[1:]
    if held.size < warmup + samples:
        raise metrics.MeasureError(f"{held.size} held samples from the model, need {warmup + samples}")
    if not np.all(np.isfinite(held)):
        raise metrics.MeasureError(f"{path}: values that are not finite")
    return held[warmup:warmup + samples]


def thd_delta(model_dbc, transistor_dbc):
    return abs(model_dbc - transistor_dbc)


# decks

def deck(name, header, netlist):
    """A bench deck with the run's models and cells; the fixture's own copy of the drawn core
    is left out, because the run's netlist holds the core as it is simulated."""
    text = readout.prepare(ROOT / "benches" / name, header, netlist)
    core = f".include {ROOT}/netlist/rhs_opamp_core.spice"
    return "\n".join(line for line in text.splitlines() if line.strip() != core) + "\n"


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder.is_dir() and header and netlist and corner):
        raise metrics.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = vdd / 2

    cpu = {}

    def timed(name, step, *args):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = step(*args)
        cpu[f"cpu_{name}_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return result

    # blocks
    timed("s1", readout.simulate, folder, "model_s1.sp", deck("model_s1.sp", header, netlist))
    figures = s1_params(folder / "model_s1.dat", vcm, S1_WINDOW)
    if argv[1:] == ["s1"]:
        # S1's fit alone, the model's cheapest figure, for the rows that need no THD
        for name, value in {**figures, **cpu}.items():
            print(f"{name} = {value:.6g}")
        return
    if argv[1:]:
        raise metrics.MeasureError(f"unknown step {argv[1:]}; give none, or s1")
    timed("sampler", readout.simulate, folder, "model_sampler.sp", deck("model_sampler.sp", header, netlist))
    figures.update(sampler_params(folder / "model_sampler.dat"))
    params = {"vcm": vcm, "rsource": RSOURCE}
    params.update({name: figures.pop(name) for name in NAMES if name in figures})

    for path in (folder / "model.params", ROOT / "build" / "model" / f"{corner}.params"):
        write_params(path, params)

    # transistor reference on the thd bench's tone
    timed("thd", readout.simulate, folder, "thd.sp", deck("thd.sp", header, netlist))
    transistor = post.thd(folder)["thd_dbc"]

    record = timed("model", run_model, folder, folder / "model.params", post.CYCLES, post.RECORD,
                   post.WARMUP, vcm)
    model = metrics.thd_dbc(record, post.CYCLES)
    figures.update(cpu)

    print(f"thd_delta_db = {thd_delta(model, transistor):.6g}")
    print(f"thd_model_dbc = {model:.6g}")
    print(f"thd_transistor_dbc = {transistor:.6g}")
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (metrics.MeasureError, waves.WaveError, KeyError, ValueError) as err:
        sys.exit(f"model: {err}")
