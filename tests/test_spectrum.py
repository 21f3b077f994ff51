import numpy as np
import pytest

from measure import metrics, spectrum


def tone(n, cycles, harmonics=(), offset=0.6):
    k = np.arange(n)
    x = np.sin(2 * np.pi * cycles * k / n + 0.3)
    for order, level_db in harmonics:
        x = x + 10 ** (level_db / 20) * np.sin(2 * np.pi * order * cycles * k / n + 1.1)
    return 0.4 * x + offset


def test_long_record_thd_and_sfdr():
    record = tone(4096, 1983, [(3, -70), (5, -80)])
    found = spectrum.figures(record, 1983)
    expected = 10 * np.log10(10 ** (-7) + 10 ** (-8))
    assert found["thd_dbc"] == pytest.approx(expected, abs=0.02)
    assert found["sfdr_db"] == pytest.approx(70, abs=0.02)


@pytest.mark.parametrize("harmonics", [[(2, -66), (7, -75)], [(2, -75), (7, -66)]])
def test_sfdr_takes_the_larger_spur_in_either_order(harmonics):
    assert spectrum.sfdr_db(tone(4096, 1983, harmonics), 1983) == pytest.approx(66, abs=0.02)


def test_sfdr_counts_a_spur_that_is_no_harmonic():
    record = tone(4096, 1983) + 0.4 * 10 ** (-62 / 20) * np.sin(2 * np.pi * 517 * np.arange(4096) / 4096)
    assert spectrum.sfdr_db(record, 1983) == pytest.approx(62, abs=0.02)
    assert spectrum.figures(record, 1983)["thd_dbc"] < -200


def test_power_is_relative_to_the_fundamental():
    power = spectrum.power_dbc(tone(4096, 1983, [(3, -70)], offset=3.0), 1983)
    assert power[1983] == 0
    # the third harmonic folds to 3 * 1983 - 4096 = 1853
    assert power[1853] == pytest.approx(-70, abs=0.02)
    assert power[0] < -200


@pytest.mark.parametrize("n, cycles", [(4096, 1984), (4096, 0), (4096, 2048), (8, 3)])
def test_refuses_incoherent_records(n, cycles):
    with pytest.raises(metrics.MeasureError):
        spectrum.figures(tone(n, 1983 if n == 4096 else 3), cycles)


def test_refuses_values_that_are_not_finite():
    record = tone(4096, 1983)
    record[100] = np.nan
    with pytest.raises(metrics.MeasureError):
        spectrum.figures(record, 1983)
