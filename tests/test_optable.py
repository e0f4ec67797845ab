import pytest

from shovek import optable
from shovek.netlist import Device, NetlistError

PORTS = ["vdd", "vss", "a", "b"]


def pfet(name, d, g, s, w=2.0):
    return Device(name, d, g, s, "vdd", "pfet", w, 8.0, 1, 0)


def nfet(name, d, g, s, w=2.0):
    return Device(name, d, g, s, "vss", "nfet", w, 8.0, 1, 0)


def test_chain_joins_series_devices_on_one_gate():
    devices = [nfet("N1", "a", "b", "x"), nfet("N2", "x", "b", "vss")]
    groups = optable.chains(devices, PORTS)
    assert [[d.name for d in group] for group in groups] == [["N1", "N2"]]


def test_chain_splits_at_a_change_of_width():
    devices = [pfet("R", "a", "a", "x", w=0.5), pfet("S", "x", "a", "vdd", w=0.42)]
    assert len(optable.chains(devices, PORTS)) == 2


def judge_one(voltages, temp=85.0):
    devices = [pfet("P", "b", "a", "x"), pfet("F", "x", "b", "vdd", w=0.42)]
    currents = {"p": 5e-9, "f": 5e-9}
    return optable.judge(PORTS, devices, dict(voltages, vdd=1.0), currents, temp)


def test_vsg_just_under_four_ut_is_flagged():
    four_ut = 4 * optable.thermal_voltage(85.0)
    under = judge_one({"a": 0.9 - four_ut + 0.001, "b": 0.3, "x": 0.9})
    over = judge_one({"a": 0.9 - four_ut - 0.001, "b": 0.3, "x": 0.9})
    assert under[0]["bias_pfet_low"] and not over[0]["bias_pfet_low"]


def test_margin_just_past_four_ut():
    ut = optable.thermal_voltage(85.0)
    inside = judge_one({"a": 0.5, "b": 0.3, "x": 1.0 - 4 * ut - 0.001})
    outside = judge_one({"a": 0.5, "b": 0.3, "x": 1.0 - 4 * ut + 0.001})
    assert inside[1]["margin_ut"] > 0 > outside[1]["margin_ut"]


def test_smallest_margin_in_both_orders():
    low, high = {"device": "low", "margin_ut": 0.5}, {"device": "high", "margin_ut": 3.0}
    assert optable.smallest_margin([low, high])["device"] == "low"
    assert optable.smallest_margin([high, low])["device"] == "low"


def test_empty_table_fails():
    with pytest.raises(ValueError):
        optable.smallest_margin([])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        optable.parse(tmp_path / "none.spice")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad a b\nXM1 a b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError, match="bad.spice:2"):
        optable.parse(path)


def test_bad_size_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad a b\nXM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=x l=1\n.ends\n")
    with pytest.raises(NetlistError, match="not a length"):
        optable.parse(path)


def test_committed_tables_are_current():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    for cell in ("sinh_gm", "tanh_gm"):
        assert (root / "doc" / f"op_{cell}.md").read_text() == optable.markdown(cell)
