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


# Harnesses

MIRROR_PORTS = ["in", "out", "vss", "sub"]


def mirror_holds(**changes):
    holds = optable.Holds()
    for port, value in (("vss", 0), ("sub", "0"), ("out", "500m")):
        holds.hold(port, value)
    holds.feed("in", "2n")
    holds.stepped("in")
    for key, value in changes.items():
        setattr(holds, key, value)
    return holds


def test_held_harness_sources_and_step():
    harness = optable.held_harness("nmirror", MIRROR_PORTS, mirror_holds())
    assert harness.quiet.sources == ["ih_in 0 in 2e-09", "vh_out out 0 0.5", "vh_vss vss 0 0", "vh_sub sub 0 0"]
    assert harness.moved.sources[0] == "ih_in 0 in 2.2e-09" and harness.moved.sources[1:] == harness.quiet.sources[1:]
    assert harness.held == ("out", "vss", "sub")
    assert optable.bench(harness, MIRROR_PORTS).endswith("xdut in out vss sub nmirror\n")

    stepped = mirror_holds()
    stepped.stepped("out", "2m")
    assert optable.held_harness("nmirror", MIRROR_PORTS, stepped).moved.sources[1] == "vh_out out 0 0.502"
    stepped.stepped("out")
    assert optable.held_harness("nmirror", MIRROR_PORTS, stepped).moved.sources[1] == "vh_out out 0 0.504"


@pytest.mark.parametrize("port", MIRROR_PORTS)
def test_every_port_must_be_held_or_fed(port):
    holds = mirror_holds()
    holds.voltages.pop(port, None)
    holds.currents.pop(port, None)
    with pytest.raises(optable.HarnessError, match=f"port {port} of nmirror is neither held"):
        optable.held_harness("nmirror", MIRROR_PORTS, holds)


def test_a_later_hold_replaces_a_feed_and_the_other_way():
    holds = mirror_holds()
    holds.hold("in", 0.3)
    assert "in" not in holds.currents and holds.voltages["in"] == 0.3
    holds.feed("in", "1n")
    assert "in" not in holds.voltages and holds.currents["in"] == pytest.approx(1e-9)


@pytest.mark.parametrize("value, unit, expected", [
    ("500m", "v", 0.5), ("0.5v", "v", 0.5), (1, "v", 1.0), ("2n", "a", 2e-9), ("2e-9", "a", 2e-9), ("-3pa", "a", -3e-12),
])
def test_quantities_take_their_suffixes(value, unit, expected):
    assert optable.quantity(value, unit, "p") == pytest.approx(expected)


@pytest.mark.parametrize("value", ["half", "2x", "", True, "1e"])
def test_garbled_quantity_fails_naming_its_port(value):
    with pytest.raises(optable.HarnessError, match="^out: "):
        optable.quantity(value, "v", "out")


def test_vga_harness_sets_the_code_bits_and_steps_in():
    harness = optable.vga_harness(5)
    assert [line for line in harness.quiet.sources if line.startswith("vg")] == [
        "vg0 g0 0 {vdd*1}", "vg1 g1 0 {vdd*0}", "vg2 g2 0 {vdd*1}", "vg3 g3 0 {vdd*0}"]
    assert "iin 0 in dc 0" in harness.quiet.sources and "iin 0 in dc 0.4n" in harness.moved.sources
    assert "iiref vdd iref 4n" in harness.quiet.sources
    assert optable.bench(harness, optable.VGA_PORTS).endswith("xdut vdd 0 iref g0 g1 g2 g3 in out vga\n")
    assert optable.builtin_harness("vga").quiet.sources == optable.vga_harness(4).quiet.sources
    assert optable.builtin_harness("nmirror") is None


@pytest.mark.parametrize("code", [-1, 16])
def test_vga_code_outside_its_range_fails(code):
    with pytest.raises(optable.HarnessError, match=f"code {code}"):
        optable.vga_harness(code)


def test_bench_fails_on_ports_it_does_not_know():
    harness = optable.proof_harness("sinh_gm")
    with pytest.raises(optable.HarnessError, match="holds no port vbias"):
        optable.bench(harness, optable.PROOF_PORTS + ["vbias"])
    with pytest.raises(optable.HarnessError, match="has no port vcm"):
        optable.bench(harness, optable.PROOF_PORTS[:-1])


def test_operating_point_needs_every_current_gm_and_node():
    harness = optable.held_harness("nmirror", MIRROR_PORTS, mirror_holds())
    devices = [Device("XMD", "in", "in", "vss", "sub", "nfet", 1, 4, 1, 0)]
    lines = ["v(in) = 3.1e-01", "v(out) = 5e-01", "v(vss) = 0", "v(sub) = 0",
             "@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id] = 2e-09", "@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[gm] = 5e-08"]
    voltages, currents, gms = optable.read_point("\n".join(lines), harness, MIRROR_PORTS, devices)
    assert voltages["in"] == 0.31 and currents == {"xmd": 2e-09} and gms == {"xmd": 5e-08}
    for dropped in range(len(lines)):
        if dropped in (1, 3):
            continue
        with pytest.raises(optable.spice.SpiceError, match="lacks"):
            optable.read_point("\n".join(lines[:dropped] + lines[dropped + 1:]), harness, MIRROR_PORTS, devices)
