import shutil

import pytest

from measure import metrics, netlist, oxide, waves

CASE = __import__("pathlib").Path(__file__).parent / "cases" / "oxide"


def case_devices():
    subckts, top = netlist.read(CASE)
    return oxide.devices(subckts, top, cells=("rhs_switches",))


# netlist

def test_nets_resolve_through_two_levels():
    found = dict(case_devices())
    assert found == {
        "xtop.xsw.xm1": ["a", "vdd", "xtop.xsw.inner", "0"],
        "xtop.xsw.xm2": ["xtop.xsw.inner", "xtop.mid", "xtop.xsw.vdd", "xtop.xsw.vdd"],
    }


def test_capacitor_is_not_a_device():
    assert all(not name.endswith("xc1") for name, _ in case_devices())


def test_port_count_mismatch_fails():
    deck = "title\n.subckt cell a b\nxm a b a a sg13_lv_nmos\n.ends\nx1 n1 cell\n"
    subckts, top = netlist.parse(deck)
    with pytest.raises(netlist.NetlistError):
        netlist.placements(subckts, top, "cell")


def test_unclosed_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse("title\n.subckt cell a b\nxm a b a a sg13_lv_nmos\n")


def test_missing_cells_file_fails(tmp_path):
    shutil.copy(CASE / "run.sp", tmp_path)
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path)


def test_cell_not_placed_fails():
    subckts, top = netlist.read(CASE)
    with pytest.raises(metrics.MeasureError):
        oxide.devices(subckts, top, cells=("rhs_switches", "rhs_cmfb"))


# stress

def case_table(found):
    nets = sorted({n for _, nets in found for n in nets if n != "0"})
    return oxide.stress(waves.load(CASE / "oxide.dat", ["time", *nets]), found)


def test_known_stress_per_terminal():
    table = case_table(case_devices())
    first = table["xtop.xsw.xm1"]
    assert first["vgs"] == pytest.approx((1.1, 2e-9))
    assert first["vgd"] == pytest.approx((1.6, 2e-9))
    assert first["vgb"] == pytest.approx((1.2, 0.0))
    second = table["xtop.xsw.xm2"]
    assert second["vgs"] == pytest.approx((1.0, 1e-9))
    assert second["vgd"] == pytest.approx((1.7, 0.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_either_order(reverse):
    found = case_devices()
    table = case_table(found[::-1] if reverse else found)
    assert oxide.worst(table, "vgd") == pytest.approx((1.7, "xtop.xsw.xm2", 0.0))
    assert oxide.worst(table, "vgs") == pytest.approx((1.1, "xtop.xsw.xm1", 2e-9))


def test_missing_net_fails(tmp_path):
    found = case_devices()
    nets = sorted({n for _, nets in found for n in nets if n != "0"})
    with pytest.raises(waves.WaveError):
        waves.load(CASE.parent / "oxide_missing_net.dat", ["time", *nets])


def test_whole_case_figures(capsys):
    figures = oxide.oxide(CASE, cells=("rhs_switches",))
    assert figures["oxide_max_v"] == pytest.approx(1.7)
    assert figures["oxide_channel_max_v"] == pytest.approx(1.7)
    assert figures["oxide_vgb_max_v"] == pytest.approx(1.2)
    assert figures["oxide_devices"] == 2
    assert figures["oxide_devices_over"] == 1
    assert "VGD 1.700 V on xtop.xsw.xm2" in capsys.readouterr().out


def test_garbled_waveform_fails(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path)
    (tmp_path / "oxide.dat").write_text((CASE / "oxide.dat").read_text().replace("0.9", "x"))
    with pytest.raises(waves.WaveError):
        oxide.oxide(tmp_path, cells=("rhs_switches",))
