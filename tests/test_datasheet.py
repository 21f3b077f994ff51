import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import datasheet  # noqa: E402

CORNERS = ["typ", "slow", "cold", "fast", "tt_wcs"]


# limits and margins

def test_margin_to_the_nearer_limit():
    row = {"min": 0.5, "max": 1.0}
    assert datasheet.margin(row, 0.6) == pytest.approx(0.1)
    assert datasheet.margin(row, 0.9) == pytest.approx(0.1)
    assert datasheet.margin({"max": 5}, 7.0) == pytest.approx(-2.0)
    assert datasheet.margin({"min": 50}, 62.0) == pytest.approx(12.0)


@pytest.mark.parametrize("values", [[0.3, 4.0, 1.0], [4.0, 1.0, 0.3]])
def test_judged_takes_the_value_nearest_its_limit_in_any_order(values):
    assert datasheet.judged({"max": 5}, values) == pytest.approx((4.0, 1.0))


@pytest.mark.parametrize("values", [[55.0, 70.0], [70.0, 55.0]])
def test_judged_minimum_row_in_any_order(values):
    assert datasheet.judged({"min": 50}, values) == pytest.approx((55.0, 5.0))


@pytest.mark.parametrize("values", [[-0.4049, 0.1554], [0.1554, -0.4049]])
def test_judged_three_sigma_takes_the_ends_that_signoff_gives(values):
    # values.csv holds mean - 3 sigma and mean + 3 sigma of a 3sigma row, not its samples
    (low, high), room = datasheet.judged({"min": -3, "max": 3, "statistic": "3sigma"}, values)
    assert (low, high) == pytest.approx((-0.4049, 0.1554))
    assert room == pytest.approx(2.5951)


def test_judged_three_sigma_outside_a_limit():
    (low, high), room = datasheet.judged({"min": -3, "max": 3, "statistic": "3sigma"}, [-1.0, 5.0])
    assert (low, high) == pytest.approx((-1.0, 5.0))
    assert room == pytest.approx(-2.0)


def test_judged_without_values():
    assert datasheet.judged({"max": 1}, []) == (None, None)


# run folders

def test_corner_of_takes_the_longest_name():
    assert datasheet.corner_of("typ_incm_mv_50", CORNERS) == "typ"
    assert datasheet.corner_of("tt_wcs", CORNERS) == "tt_wcs"
    assert datasheet.corner_of("fastest", CORNERS) is None


def test_figures_read_from_the_logs(tmp_path):
    point = tmp_path / "spec" / "noise" / "slow"
    point.mkdir(parents=True)
    (point / "run.log").write_text("Doing analysis\nnoise_uv = 2.2305808616e+02\nnoise_hold_uv = 1.7e2\n")
    (point / "post.log").write_text("largest VGB 1.986 V on xs1p\noxide_max_v = 1.986\nbad = x1\n")
    figures = datasheet.Run(tmp_path, "").figures("noise", CORNERS)
    assert figures == {"slow": {"noise_uv": pytest.approx(223.058), "noise_hold_uv": 170.0, "oxide_max_v": 1.986}}


def test_netlist_label(tmp_path):
    run = datasheet.Run(tmp_path, "")
    assert run.netlist_label() == "netlist not recorded"
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "rhs_cmfb.schematic.spice").write_text("")
    assert run.netlist_label() == "schematic"
    (tmp_path / "netlists" / "rhs_opamp_core.spice").write_text("")
    assert run.netlist_label() == "extracted"


# spectrum

def test_spectrum_levels_against_the_tone():
    k = np.arange(64)
    record = np.sin(2 * np.pi * 31 * k / 64) + 0.01 * np.sin(2 * np.pi * 2 * 31 * k / 64)
    levels = datasheet.spectrum(record)
    assert levels[31] == pytest.approx(0.0)
    # the second harmonic folds to bin 2
    assert levels[2] == pytest.approx(-40.0, abs=0.01)
    assert levels[5] < -150


# model files

def test_model_figures_read_plain_and_corner_lines(tmp_path):
    (tmp_path / "thd_long.txt").write_text("model, 4096 samples, 1983 cycles\n"
                                           "typ thd_dbc = -75.53 sfdr_db = 75.54\n"
                                           "slow thd_dbc = -61.40 sfdr_db = 61.79\n")
    (tmp_path / "fit.log").write_text("thd_delta_db = 1.011\nnot a figure = x\n")
    found = datasheet.model_figures(tmp_path)
    assert found["thd_long.txt"] == {"typ thd_dbc": -75.53, "typ sfdr_db": 75.54,
                                     "slow thd_dbc": -61.40, "slow sfdr_db": 61.79}
    assert found["fit.log"] == {"thd_delta_db": 1.011}


def test_model_figures_skip_garbled_corner_lines(tmp_path):
    (tmp_path / "thd_long.txt").write_text("typ thd_dbc = -75.5 and more\n")
    assert datasheet.model_figures(tmp_path) == {}


@pytest.mark.parametrize("values, first", [([0.1, 0.2, 3.0, 0.1], 1), ([-4.0, 0.1, 0.2, 0.1], 0), ([0.1, 0.2, 0.1, -2.5], 2)])
def test_worst_pair_holds_the_largest_excursion(values, first):
    assert datasheet.worst_pair(values) == first


def test_worst_pair_needs_two_periods():
    with pytest.raises(datasheet.metrics.MeasureError):
        datasheet.worst_pair([1.0])


def test_figures_of_a_command_bench(tmp_path):
    point = tmp_path / "spec" / "readout" / "typ_sample_2"
    point.mkdir(parents=True)
    (point / "command.log").write_text("offset_dc_mv = -0.41\nsigma_uv = 162.5\nreads = 25\nerror_ratio = 0.31\n")
    figures = datasheet.Run(tmp_path, "").figures_of(point)
    assert figures == {"offset_dc_mv": -0.41, "sigma_uv": 162.5, "reads": 25.0, "error_ratio": 0.31}


# bench conditions named in the rows

def test_wake_input_of_the_wake_bench():
    assert datasheet.wake_input() == pytest.approx(0.3)
    about = datasheet.row_about("wakeup", {"about": "Wake-up within 1 mV"})
    assert about == "Wake-up within 1 mV, with 0.3 V differential in"


def test_wake_input_that_cannot_be_read_stops(tmp_path):
    deck = tmp_path / "wake.sp"
    deck.write_text("wake bench\nbinp inp_src 0 v = v(vcm) + v(vd)/2\nbinn inn_src 0 v = v(vcm) - v(vd)/2\n")
    with pytest.raises(SystemExit):
        datasheet.wake_input(deck)


def test_other_rows_keep_their_words():
    assert datasheet.row_about("offset", {"about": "Residual offset"}) == "Residual offset"


def test_offset_samples_from_each_sample_folder(tmp_path):
    for name, value in (("typ_s1", "-0.2"), ("typ_s2", "0.1"), ("typ_s3", "0.05"), ("slow", "0.3")):
        folder = tmp_path / "spec" / "offset" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"residual_mv = {value}\n")
    samples = datasheet.offset_samples([datasheet.Run(tmp_path, "make x")], CORNERS)
    assert samples == [("typ, make x", pytest.approx([-0.2, 0.1, 0.05]))]


def test_readout_count_of_the_readout_bench(tmp_path):
    assert datasheet.readout_count() == 4
    deck = tmp_path / "readout.sp"
    deck.write_text("readout bench\n.param per=100n\n")
    with pytest.raises(SystemExit):
        datasheet.readout_count(deck)
