import math

import pytest

from measure import metrics, readout


# error ratio with the frozen noise

def test_known_answer():
    # 0.1 mV error and 3 * 100 uV / 4 over 0.1 mV + 0.2 mV
    assert readout.error_ratio(1.1e-3, 1.0e-3, 100e-6, reads=16) == pytest.approx(0.175e-3 / 0.3e-3)


def test_noise_falls_with_the_root_of_the_reads():
    one = readout.error_ratio(0.0, 0.0, 100e-6, reads=1)
    four = readout.error_ratio(0.0, 0.0, 100e-6, reads=4)
    assert one == pytest.approx(1.5)
    assert four == pytest.approx(one / 2)


def test_reading_of_the_wrong_sign_fails():
    assert readout.error_ratio(-1.0e-3, 1.0e-3, 0.0) == pytest.approx(2e-3 / 0.3e-3)
    assert readout.error_ratio(-1.0e-3, 1.0e-3, 0.0) > 1


def test_reading_twice_the_offset_fails():
    assert readout.error_ratio(2.0e-3, 1.0e-3, 0.0) > 1


def test_noise_alone_can_fail_a_sample():
    assert readout.error_ratio(0.0, 0.0, 300e-6, reads=4) > 1


@pytest.mark.parametrize("sigma, reads", [(-1e-6, 16), (math.nan, 16), (100e-6, 0)])
def test_impossible_noise_or_reads_fail(sigma, reads):
    with pytest.raises(metrics.MeasureError):
        readout.error_ratio(0.0, 0.0, sigma, reads=reads)


# printed noise

def test_frozen_noise_is_read_from_its_print_line():
    log = "noise analysis\nfrozen_uv = 1.6687880740e+02\n"
    assert readout.printed_values(log, ["frozen_uv"]) == {"frozen_uv": pytest.approx(166.8788074)}


def test_missing_frozen_noise_fails():
    with pytest.raises(metrics.MeasureError):
        readout.printed_values("frozen = 1.0\n", ["frozen_uv"])


def test_garbled_frozen_noise_fails():
    with pytest.raises(metrics.MeasureError):
        readout.printed_values("frozen_uv = 1.6e+0x2\n", ["frozen_uv"])


def test_core_kind_from_the_netlist():
    assert readout.hierarchical(".subckt rhs_opamp_core a b\nxaux a b rhs_aux_stage\n.ends\n"
                                ".SUBCKT rhs_aux_stage a b\n.ends\n")
    assert not readout.hierarchical(".subckt rhs_opamp_core a b\nX17 a b c d sg13_lv_pmos\n.ends\n")


@pytest.mark.parametrize("log", ["frozen_uv = 0\n", "frozen_uv = nan\n", "no analysis\n"])
def test_frozen_sigma_refuses_a_bad_run(tmp_path, monkeypatch, log):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rhs_opamp_core a b\n.ends\n")
    monkeypatch.setattr(readout, "simulate", lambda folder, name, text: log)
    with pytest.raises(metrics.MeasureError):
        readout.frozen_sigma(tmp_path, tmp_path / "header.spice", netlist)


def test_frozen_sigma_probes_the_schematic_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rhs_aux_stage a b\n.ends\n")
    decks = []
    monkeypatch.setattr(readout, "simulate", lambda folder, name, text: decks.append(text) or "frozen_uv = 150\n")
    assert readout.frozen_sigma(tmp_path, tmp_path / "header.spice", netlist) == pytest.approx(150e-6)
    assert "xcore.xaux.millera" in decks[0] and "xcore.xaux_" not in decks[0]
