import shutil
import subprocess

import numpy as np
import pytest

from measure import metrics, model

CASES = __import__("pathlib").Path(__file__).parent / "cases"
TYPICAL = dict(vcm=0.6, offset=0.0, gain_error=0.0, pedestal=0.0, held_a2=0.0, held_a3=0.0,
               csample=1.2e-12, rsource=500.0, ron0=50.0, ron1=0.0, ron2=0.0, aux_slope=0.0,
               aux_curve=0.0, aux_curve_slope2=0.0, aux_slope3=0.0, tau_hold=3e-9,
               slew=5e7, hold_delay=2e-9, vos=0.0)


# parameter files

def test_params_round_trip(tmp_path):
    path = tmp_path / "typ.params"
    model.write_params(path, dict(TYPICAL, held_a3=-3.5e-3))
    assert model.read_params(path) == pytest.approx(dict(TYPICAL, held_a3=-3.5e-3))


@pytest.mark.parametrize("text", ["vcm 0.6 1\n", "vcm\n", "vcm zero\n", "volume 3\n", "vcm nan\n"])
def test_params_refuse_garbled_lines(tmp_path, text):
    path = tmp_path / "bad.params"
    model.write_params(path, TYPICAL)
    path.write_text(path.read_text() + text)
    with pytest.raises(metrics.MeasureError):
        model.read_params(path)


def test_params_refuse_missing_names(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("vcm 0.6\n")
    with pytest.raises(metrics.MeasureError):
        model.read_params(path)
    with pytest.raises(metrics.MeasureError):
        model.read_params(tmp_path / "none.params")


# S1 and C

def test_ron_fit_known_answer():
    vin = np.linspace(0.35, 0.85, 200)
    x = vin - 0.6
    current = 20e-6 * np.ones_like(vin)
    ron = 50 + 12 * x + 40 * x ** 2
    coefficients = model.fit_ron(vin, vin - ron * current, current, 0.6)
    assert coefficients == pytest.approx([50, 12, 40], rel=1e-6)


def test_ron_fit_sign_follows_the_current():
    vin = np.linspace(0.35, 0.85, 200)
    current = -20e-6 * np.ones_like(vin)
    # plate ahead of a falling input: the resistance stays positive
    assert model.fit_ron(vin, vin - 60 * current, current, 0.6)[0] == pytest.approx(60)


def test_ron_fit_refuses_a_dead_ramp():
    vin = np.linspace(0.35, 0.85, 50)
    with pytest.raises(metrics.MeasureError):
        model.fit_ron(vin, vin, np.zeros_like(vin), 0.6)


def test_capacitance_from_ramp():
    t = np.linspace(0, 20e-9, 100)
    plate = 0.35 + 2e7 * t
    assert model.fit_capacitance(t, plate, 1.2e-12 * 2e7 * np.ones_like(t)) == pytest.approx(1.2e-12)
    with pytest.raises(metrics.MeasureError):
        model.fit_capacitance(t, np.ones_like(t), np.ones_like(t))


# static held error

@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_static_fit_known_answer_in_any_order(order):
    levels = np.array([0.0, 0.4, -0.4, 0.2, -0.2])[order]
    held = 1e-4 + (1 - 3e-4) * levels + 2e-3 * levels ** 2 - 5e-3 * levels ** 3
    found = model.fit_static(levels, held)
    assert found["offset"] == pytest.approx(1e-4, abs=1e-9)
    assert found["gain_error"] == pytest.approx(-3e-4, abs=1e-9)
    assert found["held_a2"] == pytest.approx(2e-3, abs=1e-8)
    assert found["held_a3"] == pytest.approx(-5e-3, abs=1e-8)


def test_static_fit_refuses_too_few_levels():
    with pytest.raises(metrics.MeasureError):
        model.fit_static([0.0, 0.4, 0.4, -0.4], [0.0, 0.4, 0.4, -0.4])


# auxiliary virtual ground

def burst_edges(n=8, cycles=15, samples=32):
    phase = 2 * np.pi * cycles / samples * np.arange(n) + 0.2
    omega = 2 * np.pi * 4.6875e6
    return 0.4 * omega * np.cos(phase), -0.4 * omega ** 2 * np.sin(phase)


def test_aux_fit_known_answer():
    slope, curve = burst_edges()
    error = 3e-5 + 4e-10 * slope - 1.2e-17 * curve + 2e-31 * curve * slope ** 2 - 5e-24 * slope ** 3
    found = model.fit_aux(slope, curve, error)
    assert found["aux_slope"] == pytest.approx(4e-10, rel=1e-6)
    assert found["aux_curve"] == pytest.approx(-1.2e-17, rel=1e-6)
    assert found["aux_curve_slope2"] == pytest.approx(2e-31, rel=1e-6)
    assert found["aux_slope3"] == pytest.approx(-5e-24, rel=1e-6)


def test_aux_fit_refuses_edges_without_spread():
    slope, curve = burst_edges()
    with pytest.raises(metrics.MeasureError):
        model.fit_aux(slope[:5], curve[:5], np.zeros(5))
    with pytest.raises(metrics.MeasureError):
        model.fit_aux(np.full(8, 1e7), np.full(8, 1e14), np.zeros(8))


# hold-phase settling

def test_settled_slews_then_settles():
    # 0.8 V at 0.05 V/ns with tau 2 ns: slewing ends 0.1 V short, at 14 ns
    t = np.array([0.0, 7e-9, 14e-9, 16e-9])
    v = model.settled(-0.4, 0.4, t, 2e-9, 5e7)
    assert v == pytest.approx([-0.4, -0.05, 0.3, 0.4 - 0.1 * np.exp(-1)], abs=1e-9)
    falling = model.settled(0.4, -0.4, t, 2e-9, 5e7)
    assert falling == pytest.approx(-v, abs=1e-9)


def test_settled_small_step_is_exponential():
    v = model.settled(0.0, 0.05, np.array([-1e-9, 0.0, 2e-9]), 2e-9, 5e7)
    assert v == pytest.approx([0.0, 0.0, 0.05 * (1 - np.exp(-1))], abs=1e-12)


def synthetic_steps(delay, tau, slew, pairs):
    elapsed = np.linspace(0, 40e-9, 400)
    return [(elapsed, model.settled(a, b, elapsed - delay, tau, slew), a, b) for a, b in pairs]


@pytest.mark.parametrize("pairs", [[(0.0, 0.4), (0.4, -0.4), (-0.4, 0.2)], [(0.2, -0.4), (-0.4, 0.4), (0.4, 0.0)]])
def test_settling_fit_known_answer(pairs):
    found = model.fit_settling(synthetic_steps(2.5e-9, 2.2e-9, 4.5e7, pairs))
    assert found["hold_delay"] == pytest.approx(2.5e-9, rel=0.01)
    assert found["tau_hold"] == pytest.approx(2.2e-9, rel=0.01)
    assert found["slew"] == pytest.approx(4.5e7, rel=0.01)


def test_settling_fit_refuses_small_steps():
    with pytest.raises(metrics.MeasureError):
        model.fit_settling(synthetic_steps(2e-9, 2e-9, 5e7, [(0.0, 0.05), (0.05, 0.0)]))


# model records

def test_held_record_skips_the_first_edge(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("\n".join(str(v) for v in range(20)))
    assert list(model.held_record(path, 4, 3)) == [4, 5, 6, 7]


@pytest.mark.parametrize("text", ["1\n2\n3\n", "1\n2\nthree\n4\n5\n6\n", "1\n2\nnan\n4\n5\n6\n"])
def test_held_record_refuses_short_or_garbled(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(metrics.MeasureError):
        model.held_record(path, 3, 2)


@pytest.mark.parametrize("a, b", [(-72.0, -75.5), (-75.5, -72.0)])
def test_thd_delta_is_absolute(a, b):
    assert model.thd_delta(a, b) == pytest.approx(3.5)


# the model itself in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus Verilog")


@needs_icarus
def test_model_third_order_known_answer(tmp_path):
    # a3 x^3 on a 0.4 V tone gives a third harmonic of a3 * 0.4^3 / 4
    params = tmp_path / "cubic.params"
    model.write_params(params, dict(TYPICAL, held_a3=-4e-3))
    record = model.run_model(tmp_path, params, 31, 64, 8, 0.6)
    expected = 20 * np.log10(4e-3 * 0.4 ** 2 / 4)
    assert metrics.thd_dbc(record, 31) == pytest.approx(expected, abs=0.1)
    assert np.ptp(record) / 2 == pytest.approx(0.4 * (1 - 4e-3 * 0.4 ** 2 * 3 / 4), abs=2e-3)


@needs_icarus
def test_model_refuses_garbled_parameters(tmp_path):
    params = tmp_path / "bad.params"
    params.write_text("vcm 0.6\nslew fast\n")
    with pytest.raises(metrics.MeasureError):
        model.run_model(tmp_path, params, 31, 64, 8, 0.6)


@needs_icarus
def test_model_virtual_ground_known_answer(tmp_path):
    # q c s^2 on a tone A sin(wt) takes q A^3 w^4 / 4 off the third harmonic, and k c adds k w^2 A
    omega = 2 * np.pi * 31 / 64 * 1e7
    params = tmp_path / "aux.params"
    model.write_params(params, dict(TYPICAL, aux_curve=1.2e-17, aux_curve_slope2=4e-33))
    record = model.run_model(tmp_path, params, 31, 64, 8, 0.6)
    spectrum = np.fft.rfft(record) / 32
    third = 4e-33 * 0.4 ** 3 * omega ** 4 / 4
    assert abs(spectrum[29]) == pytest.approx(third, rel=0.03)
    assert abs(spectrum[31]) == pytest.approx(0.4 * (1 + 1.2e-17 * omega ** 2) + third, abs=2e-4)


@needs_icarus
def test_model_pins(tmp_path):
    params = tmp_path / "pins.params"
    params.write_text("vos 2e-3\n")
    program = tmp_path / "pins.vvp"
    sources = [CASES / "model_pins.sv", model.ROOT / "rtl" / "rhs_sampler_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(model.ROOT / "benches"), "-o", str(program), *map(str, sources)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+params={params}"], capture_output=True, text=True)
    assert run.returncode == 0
    assert "failures = 0" in run.stdout and "FAIL" not in run.stdout, run.stdout
