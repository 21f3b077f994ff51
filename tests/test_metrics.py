import re

import numpy as np
import pytest

from measure import metrics, post, readout, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def tone(n=64, cycles=31, harmonics=()):
    k = np.arange(n)
    x = np.sin(2 * np.pi * cycles * k / n + 0.3)
    for order, level_db in harmonics:
        x = x + 10 ** (level_db / 20) * np.sin(2 * np.pi * order * cycles * k / n + 1.1)
    return 0.4 * x + 0.6


# THD

def test_thd_two_harmonics():
    expected = 10 * np.log10(10 ** (-50 / 10) + 10 ** (-56 / 10))
    assert metrics.thd_dbc(tone(harmonics=[(2, -50), (3, -56)]), 31) == pytest.approx(expected, abs=0.05)


def test_thd_folds_ninth_harmonic():
    # the 9th lands on bin 23 after folding
    assert metrics.harmonic_bins(64, 31)[-1] == 23
    assert metrics.thd_dbc(tone(harmonics=[(9, -70)]), 31) == pytest.approx(-70, abs=0.05)


def test_thd_ignores_tenth_and_dc():
    assert metrics.thd_dbc(tone(harmonics=[(10, -40)]) + 5.0, 31) < -200


def test_thd_rejects_incoherent_record():
    with pytest.raises(metrics.MeasureError):
        metrics.thd_dbc(tone(n=64, cycles=32), 32)


# edges and instants

def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert metrics.crossings(t, v, 0.5) == pytest.approx([0.5])
    assert metrics.crossings(t, v, 0.5, rising=False) == pytest.approx([2.5])


def test_value_at_refuses_outside():
    with pytest.raises(metrics.MeasureError):
        metrics.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# worst picks

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert metrics.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(metrics.MeasureError):
        metrics.worst([])


# settling

def test_settle_time_picks_last_excursion():
    ends = np.arange(1, 9) * 100e-9
    held = [0.0, 0.28, 0.2995, 0.303, 0.2998, 0.3001, 0.3002, 0.3]
    # sample 3 is 3 mV off, so settling ends with period 4
    assert metrics.settle_time(ends, held, 1e-3) == pytest.approx(500e-9)


@pytest.mark.parametrize("held", [[0.2, 0.3, 0.25, 0.3, 0.3, 0.3], [0.25, 0.3, 0.2, 0.3, 0.3, 0.3]])
def test_settle_time_in_both_orders(held):
    ends = np.arange(1, 7) * 1.0
    assert metrics.settle_time(ends, held, 1e-3) == 4.0


def test_settle_time_not_settled_fails():
    with pytest.raises(metrics.MeasureError):
        metrics.settle_time(np.arange(4) * 1.0, [0.0, 0.1, 0.2, 0.3], 1e-3)


# hold fraction

def test_hold_fraction_of_a_late_settling_period():
    t = np.array([0.0, 40e-9, 40.001e-9, 100e-9])
    v = np.array([0.1, 0.1, 0.2, 0.2])
    share = metrics.hold_fractions(t, v, np.array([[0.0, 100e-9]]), 0.78e-3)
    assert share[0] == pytest.approx(0.6, abs=0.01)


# sample-phase excursion

def bumped(bumps, period=100e-9, step=0.1e-9, level=0.1):
    """A held level with short bumps of (time, height) added."""
    t = np.arange(0, 2 * period + step / 2, step)
    v = np.full_like(t, level)
    for at, height in bumps:
        v = v + np.where((t >= at) & (t < at + 2e-9), height, 0.0)
    return t, v


def test_excursion_counts_only_after_the_start():
    t, v = bumped([(40e-9, 5e-3), (60e-9, 2e-3)])
    values = metrics.sample_phase_excursions(t, v, np.array([[0.0, 100e-9]]), [50e-9])
    assert values[0] == pytest.approx(2e-3, abs=1e-6)


@pytest.mark.parametrize("order", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_excursion_worst_period_in_either_order(order):
    t, v = bumped([(60e-9, order[0]), (160e-9, order[1])])
    windows = np.array([[0.0, 100e-9], [100e-9, 200e-9]])
    values = metrics.sample_phase_excursions(t, v, windows, [50e-9, 150e-9])
    assert metrics.worst(values) == pytest.approx(-3e-3, abs=1e-6)


def test_excursion_against_the_end_value():
    # a step that settles at the end: the distance is from the final value
    t, v = bumped([])
    v = np.where(t < 70e-9, 0.1004, 0.1)
    values = metrics.sample_phase_excursions(t, v, np.array([[0.0, 100e-9]]), [50e-9])
    assert values[0] == pytest.approx(0.4e-3, abs=1e-6)


def test_excursion_start_outside_the_period_fails():
    t, v = bumped([])
    with pytest.raises(metrics.MeasureError):
        metrics.sample_phase_excursions(t, v, np.array([[0.0, 100e-9]]), [120e-9])
    with pytest.raises(metrics.MeasureError):
        metrics.sample_phase_excursions(t, v, np.array([[0.0, 100e-9], [100e-9, 200e-9]]), [50e-9])


# waveform files

def test_load_two_periods_case():
    w = waves.load(CASES / "two_periods.dat", ["time", "vout", "clk"])
    windows = post.clock_windows(w)
    assert len(windows) == 2
    assert metrics.held_values(w["time"], w["vout"], windows) == pytest.approx([0.1, 0.3], abs=1e-3)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "missing.dat"])
def test_load_refuses_bad_files(name):
    with pytest.raises(waves.WaveError):
        waves.load(CASES / name, ["time", "vout", "clk"])


def test_load_refuses_missing_column():
    with pytest.raises(waves.WaveError):
        waves.load(CASES / "no_clock.dat", ["time", "vout", "clk"])


# whole benches on synthetic waveforms

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def sampler_waves(levels, gain=1.0, shift=0.0, period=100e-9, step=0.1e-9):
    """An ideal sampler: samples at each clock rise, output moves 5 ns later."""
    n = len(levels)
    t = np.arange(0, (n + 1) * period + step / 2, step)
    phase = np.mod(t, period)
    clk = np.where(phase >= period / 2, 1.2, 0.0)
    phse = np.where(phase < period / 2 - 1e-9, 1.2, 0.0)
    phh = clk.copy()
    index = np.clip(np.floor((t - period / 2) / period).astype(int), 0, n - 1)
    vin = np.asarray(levels)[np.clip(np.floor((t - period / 2 + 5e-9) / period).astype(int) + 0, 0, n - 1)]
    out_index = np.floor((t - period / 2 - 5e-9) / period).astype(int)
    vout = np.where(out_index >= 0, gain * np.asarray(levels)[np.clip(out_index, 0, n - 1)] + shift, 0.0)
    del index
    return {"time": t, "vin": vin, "vout": vout, "clk": clk, "phse": phse, "phh": phh,
            "vopin": np.zeros_like(t), "outcm": np.zeros_like(t)}


def test_function_bench_known_gain_error(tmp_path, monkeypatch):
    levels = [0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1, -0.25, 0.3, -0.1]
    write_table(tmp_path / "function.dat", sampler_waves(levels, gain=0.99))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.function(post.run_folder())
    # 1 % of 0.4 V
    assert figures["sample_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert 0.85 < figures["hold_fraction"] <= 1.0


def test_function_bench_sample_phase_bump(tmp_path, monkeypatch):
    levels = [0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1, -0.25, 0.3, -0.1]
    w = sampler_waves(levels)
    t = w["time"]
    # 1.5 mV for 3 ns, 12 ns after PHH falls in one period; another bump inside hold is not counted
    w["vout"] = w["vout"] + np.where((t > 712e-9) & (t < 715e-9), -1.5e-3, 0.0)
    w["vout"] = w["vout"] + np.where((t > 660e-9) & (t < 663e-9), 9e-3, 0.0)
    write_table(tmp_path / "function.dat", w)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.function(post.run_folder())
    assert figures["sample_phase_excursion_mv"] == pytest.approx(1.5, abs=0.01)


def test_function_bench_without_phh_fall_fails(tmp_path, monkeypatch):
    w = sampler_waves([0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1])
    w["phh"] = np.zeros_like(w["phh"])
    write_table(tmp_path / "function.dat", w)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(metrics.MeasureError):
        post.function(post.run_folder())


def test_function_bench_sign_swap_is_large(tmp_path, monkeypatch):
    levels = [0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1, -0.25, 0.3, -0.1]
    write_table(tmp_path / "function.dat", sampler_waves(levels, gain=-1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.function(post.run_folder())["sample_error_mv"] == pytest.approx(800, abs=1)


@pytest.mark.parametrize("high_first", [True, False])
def test_function_bench_output_cm_worst_period(tmp_path, monkeypatch, high_first):
    levels = [0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1, -0.25, 0.3, -0.1]
    w = sampler_waves(levels)
    # held CM of +4 mV and -9 mV in two periods, taken at the end of each period
    t = w["time"]
    first, second = (4e-3, -9e-3) if high_first else (-9e-3, 4e-3)
    w["outcm"] = np.where((t > 500e-9) & (t < 700e-9), first, 1e-3)
    w["outcm"] = np.where((t > 700e-9) & (t < 900e-9), second, w["outcm"])
    write_table(tmp_path / "function.dat", w)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.function(post.run_folder())["output_cm_mv"] == pytest.approx(-9.0, abs=0.01)


def test_function_bench_without_output_cm_fails(tmp_path, monkeypatch):
    w = sampler_waves([0.0, 0.0, 0.0, 0.0, 0.4, -0.4, 0.1])
    del w["outcm"]
    write_table(tmp_path / "function.dat", w)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        post.function(post.run_folder())


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(metrics.MeasureError):
        post.run_folder()


# loop gain

def two_pole_loop(freq, dc=1000.0, p1=1e4, p2=10e6):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def tian_probes(gain, ratio=0.1):
    """Probe readings of a loop whose amplifier has output over input impedance = ratio."""
    # controlled source K with T = K / (1 + ratio)
    k = gain * (1 + ratio)
    a = 1 / (1 + k + ratio)
    d = (1 + k) / (ratio + 1 + k)
    return a, d


def test_tian_recovers_loop_gain():
    freq = np.logspace(3, 10, 141)
    gain = two_pole_loop(freq)
    a, d = tian_probes(gain)
    assert metrics.tian_loop_gain(a, d) == pytest.approx(gain, rel=1e-9)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    gain = two_pole_loop(freq)
    # crossover where |T| = 1, margin 180 - atan(fc/p1) - atan(fc/p2)
    fc = metrics.unity_frequency(freq, gain)
    expected = 180 - np.degrees(np.arctan(fc / 1e4) + np.arctan(fc / 10e6))
    assert metrics.phase_margin(freq, gain) == pytest.approx(expected, abs=0.3)
    assert 45 < expected < 60


def test_positive_loop_has_no_margin():
    freq = np.logspace(3, 10, 141)
    assert metrics.phase_margin(freq, -two_pole_loop(freq)) == 0.0


def write_complex(path, name, freq, values):
    with open(path, "w") as f:
        f.write(f"frequency {name} {name}\n")
        for x, v in zip(freq, values):
            f.write(f"{x:.9e} {v.real:.12e} {v.imag:.12e}\n")


def test_core_bench_margin_of_known_loop(tmp_path, monkeypatch):
    freq = np.logspace(4, 10, 121)
    gain = two_pole_loop(freq, p2=100e6)
    a, d = tian_probes(gain)
    write_complex(tmp_path / "core_hold_v.dat", "a", freq, a)
    write_complex(tmp_path / "core_hold_i.dat", "d", freq, d)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = post.core(post.run_folder())
    fc = metrics.unity_frequency(freq, gain)
    expected = 180 - np.degrees(np.arctan(fc / 1e4) + np.arctan(fc / 100e6))
    assert figures["pm_hold_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["dc_sign_hold"] == 1.0


def test_core_bench_without_current_injection_fails(tmp_path, monkeypatch):
    freq = np.logspace(4, 10, 121)
    a, _ = tian_probes(two_pole_loop(freq))
    write_complex(tmp_path / "core_hold_v.dat", "a", freq, a)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.WaveError):
        post.core(post.run_folder())


def test_complex_file_refused_when_garbled(tmp_path):
    (tmp_path / "x.dat").write_text("frequency a a\n1 2\n")
    with pytest.raises(waves.WaveError):
        waves.load_complex(tmp_path / "x.dat", "a")


# held, readout and wake benches on synthetic waveforms

HELD_LEVELS = [0.0, 0.0] + [v for v in (-0.4, -0.2, 0.0, 0.2, 0.4) for _ in range(4)]


@pytest.mark.parametrize("shift, worst_mv", [(1e-3, 5.0), (-1e-3, 5.0), (3e-3, 7.0)])
def test_held_bench_picks_worst_level(tmp_path, monkeypatch, shift, worst_mv):
    waves_in = sampler_waves(HELD_LEVELS, gain=0.99, shift=shift)
    write_table(tmp_path / "held.dat", {k: waves_in[k] for k in ("time", "vin", "vout", "clk", "phse")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.held(post.run_folder())["error_mv"] == pytest.approx(worst_mv, abs=0.05)


def readout_waves(reading, pulses=1):
    t = np.arange(0, 2e-6, 1e-9)
    tcon = np.zeros_like(t)
    for k in range(pulses):
        tcon[(t > 0.8e-6 + 0.5e-6 * k) & (t < 1.1e-6 + 0.5e-6 * k)] = 1.2
    return {"time": t, "atb": np.where(tcon > 0, reading, 0.0), "tcon": tcon, "park": tcon}


@pytest.mark.parametrize("order", [1, -1])
def test_readout_dc_point_nearest_vicm_wins(order):
    # start 1 rests 43 mV under VICM, start 2 within 1 mV
    found = [(0.043, -2.58e-3, 1), (0.0009, -2.30e-3, 2)][::order]
    assert readout.nearest(found) == (-2.30e-3, 2)


def test_readout_own_stop_is_no_trouble():
    stopped = "5 : condition met: stop  when time > 4e-07\ntran simulation interrupted\n"
    assert readout.troubles(stopped) == []
    assert readout.troubles(stopped + "tran simulation interrupted\n") == ["tran simulation interrupted"]
    assert readout.troubles("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n") != []


def test_readout_ratio_from_reading():
    # 0.1 mV over 0.2 + 0.2 mV, without noise
    assert readout.error_ratio(2.1e-3, 2e-3, 0.0) == pytest.approx(0.25, rel=1e-6)
    assert readout.error_ratio(-2e-3, 2e-3, 0.0) > 1


def test_readout_reads_before_tcon_falls(tmp_path):
    write_table(tmp_path / "readout.dat", readout_waves(1.5e-3))
    assert readout.reading(tmp_path / "readout.dat") == pytest.approx(1.5e-3, rel=1e-6)


def test_readout_refuses_two_pulses(tmp_path):
    write_table(tmp_path / "readout.dat", readout_waves(1.5e-3, pulses=2))
    with pytest.raises(metrics.MeasureError):
        readout.reading(tmp_path / "readout.dat")


DC_LOG = """Circuit: readout reference
offset = 1.5e-03
input_cm = 2.0e-03
preset = 1.0e-06
sample = 1.2e+00
"""


def test_readout_reference_from_dc_print():
    values = readout.printed_values(DC_LOG, ["offset", "input_cm", "preset", "sample"])
    assert readout.reference_offset(values, 1.2) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("change", [("preset", "1.2e+00"), ("sample", "0.0e+00"), ("input_cm", "6.0e-02"), ("input_cm", "-6.0e-02")])
def test_readout_reference_refuses_wrong_dc_point(change):
    name, value = change
    log = re.sub(rf"^{name} = .*$", f"{name} = {value}", DC_LOG, flags=re.M)
    values = readout.printed_values(log, ["offset", "input_cm", "preset", "sample"])
    with pytest.raises(metrics.MeasureError):
        readout.reference_offset(values, 1.2)


@pytest.mark.parametrize("log", [DC_LOG.replace("offset = 1.5e-03\n", ""), DC_LOG.replace("1.5e-03", "nan?")])
def test_readout_reference_missing_or_garbled_fails(log):
    with pytest.raises(metrics.MeasureError):
        readout.printed_values(log, ["offset", "input_cm", "preset", "sample"])


def test_wake_time_from_pd_falling(tmp_path, monkeypatch):
    levels = [0.0] * 20 + [0.25, 0.29, 0.2995, 0.3004] + [0.3] * 10
    w = sampler_waves(levels)
    t = w["time"]
    # PD falls 2 ns after the 20th hold-start edge
    t_pd = 20 * 100e-9 + 50e-9 + 2e-9
    pd = np.where(t < t_pd, 1.2, 0.0)
    table = {"time": t, "vout": w["vout"], "clk": w["clk"], "ref": pd,
             "x": np.zeros_like(t), "out_cm": np.zeros_like(t), "in_cm": np.zeros_like(t)}
    write_table(tmp_path / "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # samples 20 and 21 are off by more than 1 mV; sample 22 is the first valid one and
    # its period ends at the next hold-start edge, 2.35 us, 0.298 us after PD falls
    assert post.wake(post.run_folder())["wake_us"] == pytest.approx(0.298, abs=1e-3)


def test_wake_refuses_a_run_that_ends_too_soon(tmp_path, monkeypatch):
    levels = [0.0] * 20 + [0.25, 0.29, 0.2995, 0.3004] + [0.3] * 2
    w = sampler_waves(levels)
    t = w["time"]
    pd = np.where(t < 20 * 100e-9 + 52e-9, 1.2, 0.0)
    table = {"time": t, "vout": w["vout"], "clk": w["clk"], "ref": pd,
             "x": np.zeros_like(t), "out_cm": np.zeros_like(t), "in_cm": np.zeros_like(t)}
    write_table(tmp_path / "wake.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the first valid sample leaves less than 0.5 us of run to judge it against
    with pytest.raises(metrics.MeasureError):
        post.wake(post.run_folder())


# overload recovery

OVER_REFS = [0.2, -0.2, 1.2, -1.2, 1.2, 0.3, -0.1, 0.25, 0.1, 1.2, -1.2, 0.1, 0.2, 0.3, -0.3]


def test_recovery_counts_from_the_burst_end():
    held = list(OVER_REFS)
    held[2:5] = [0.4, -0.4, 0.4]
    held[9:11] = [0.4, -0.4]
    # first normal sample after the first burst 10 mV off, second one 6 mV off
    held[5] += 10e-3
    held[6] -= 6e-3
    assert metrics.recovery_periods(OVER_REFS, held, 0.4, 5e-3) == 3


@pytest.mark.parametrize("late", [5, 11])
def test_recovery_worst_burst_in_either_order(late):
    held = list(OVER_REFS)
    held[late] += 20e-3
    assert metrics.recovery_periods(OVER_REFS, held, 0.4, 5e-3) == 2


def test_recovery_clean_stream_is_one():
    assert metrics.recovery_periods(OVER_REFS, OVER_REFS, 0.4, 5e-3) == 1


def test_recovery_never_recovered_fails():
    held = list(OVER_REFS)
    held[-1] -= 50e-3
    with pytest.raises(metrics.MeasureError):
        metrics.recovery_periods(OVER_REFS, held, 0.4, 5e-3)


def test_recovery_without_overload_fails():
    with pytest.raises(metrics.MeasureError):
        metrics.recovery_periods([0.1, 0.2, 0.3, 0.1], [0.1, 0.2, 0.3, 0.1], 0.4, 5e-3)


def test_recovery_burst_at_the_end_fails():
    refs = [0.1, 0.2, 0.3, 0.1, 1.2, 0.1]
    with pytest.raises(metrics.MeasureError):
        metrics.recovery_periods(refs, refs, 0.4, 5e-3)


def test_overload_bench_on_a_sampler_that_clips(tmp_path, monkeypatch):
    levels = [0.0, 0.0, 0.2, -0.2, 1.2, -1.2, 1.2, 0.3, -0.1, 0.25, -0.3, 0.1]
    w = sampler_waves(levels)
    # the output clips at full scale and the first normal sample carries 8 mV
    w["vout"] = np.clip(w["vout"], -0.4, 0.4)
    first_normal = (w["time"] > 7 * 100e-9 + 55e-9) & (w["time"] < 8 * 100e-9 + 55e-9)
    w["vout"][first_normal] += 8e-3
    write_table(tmp_path / "overload.dat", {k: w[k] for k in ("time", "vin", "vout", "clk", "phse")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.overload(post.run_folder())["recovery_periods"] == 2


# start-up from a supply that is already up

def startup_table(path, supply):
    levels = [0.0] * 4 + [0.25, 0.2998] + [0.3] * 8
    w = sampler_waves(levels)
    write_table(path, {"time": w["time"], "vout": w["vout"], "clk": w["clk"], "ref": supply(w["time"])})


def test_startup_latched_counts_from_the_first_instant(tmp_path, monkeypatch):
    startup_table(tmp_path / "flat.dat", lambda t: np.full_like(t, 1.14))
    delay = post.settling(tmp_path, "flat.dat", "vdd")[0]
    # sample 4 (0.25 V) is the last one off, so sample 5 is the first valid one and its
    # period ends at the hold-start edge of 650 ns
    assert delay == pytest.approx(650e-9, abs=1e-9)


def test_startup_ramp_counts_from_the_supply(tmp_path):
    startup_table(tmp_path / "ramp.dat", lambda t: np.minimum(1.14, 1.14 * t / 200e-9))
    # the same 650 ns, counted from the supply reaching its final value at 200 ns
    assert post.settling(tmp_path, "ramp.dat", "vdd")[0] == pytest.approx(450e-9, abs=2e-9)


def test_startup_without_supply_fails(tmp_path):
    startup_table(tmp_path / "dead.dat", lambda t: np.zeros_like(t))
    with pytest.raises(metrics.MeasureError):
        post.settling(tmp_path, "dead.dat", "vdd")


# offset bench

def offset_waves(levels, period=100e-9, step=0.5e-9):
    """A differential output that holds one level a period, each taken at the rising CLK edge."""
    t = np.arange(0, (len(levels) + 0.7) * period, step)
    phase = np.mod(t, period)
    clk = np.where(phase >= period / 2, 1.2, 0.0)
    index = np.clip(np.floor((t - period / 2 - 5e-9) / period).astype(int), 0, len(levels) - 1)
    return {"time": t, "vout": np.asarray(levels)[index], "clk": clk}


def test_offset_averages_the_last_two_held_values(tmp_path, monkeypatch):
    write_table(tmp_path / "offset.dat", offset_waves([0.0, 5e-3, 3e-3, -2e-3, 0.4e-3, 0.6e-3, 0.6e-3]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.offset(post.run_folder())["residual_mv"] == pytest.approx(0.6, abs=1e-6)


def test_offset_of_a_short_run_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "offset.dat", offset_waves([0.0, 5e-3, 3e-3, 0.5e-3]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(metrics.MeasureError):
        post.offset(post.run_folder())
