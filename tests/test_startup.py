"""The start-up study's decks and its reading of a case."""

import re
from pathlib import Path

import numpy as np
import pytest

from shovek import render, settle, startup
from shovek.ekv import ModelError
from shovek.netlist import NetlistError


def events(deck, source):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [source])
    points = re.findall(r"([\d.e+-]+)u ([\d.e+-]+)", line)
    return [(float(t), float(v)) for t, v in points]


def at(points, time):
    matches = [value for t, value in points if abs(t - time) < 1e-6]
    assert len(matches) == 1, f"no single point at {time} us"
    return matches[0]


def test_code_zero_doubles_ib2():
    sizes = startup.arrangement("start")
    assert startup.ib2_na(0, sizes) == pytest.approx(2 * startup.ib2_na(4, sizes))
    assert startup.ib2_na(15, sizes) == pytest.approx(4.0)
    four = startup.arrangement("code0_x4")
    assert startup.ib2_na(0, four) == pytest.approx(4 * startup.ib2_na(4, four))


def test_cold_deck_boosts_and_releases_the_reference():
    deck, edge = startup.deck("cold", 0, 1, startup.arrangement("start"), None)
    iref = events(deck, "iref")
    assert at(iref, 0) == 0 and at(iref, edge) == 0
    assert at(iref, edge + 10) == pytest.approx(10 * startup.IREF_NA * 1e-9)
    assert at(iref, edge + 15) == pytest.approx(3 * startup.IREF_NA * 1e-9)
    assert max(t for t, _ in events(deck, "iref")) == pytest.approx(edge + 15.01)
    iin = events(deck, "iin")
    assert iin[-1][1] == pytest.approx(8e-9)


@pytest.mark.parametrize("case, drive", [("wake_plus", 16e-9), ("wake_minus", -16e-9)])
def test_wake_deck_drives_the_input_through_the_whole_sleep(case, drive):
    deck, edge = startup.deck(case, 0, -1, startup.arrangement("start"), None)
    assert edge - startup.EDGE_US == pytest.approx(startup.SLEEP_US)
    iin = events(deck, "iin")
    assert at(iin, startup.EDGE_US + 0.01) == pytest.approx(drive)
    assert at(iin, edge) == pytest.approx(drive)
    assert at(iin, edge + 0.01) == pytest.approx(-8e-9)
    awake = events(deck, "vawake")
    assert at(awake, startup.EDGE_US + 0.01) == 0 and at(awake, edge + 0.01) == 1


def test_precharge_sources_follow_the_boost():
    deck, edge = startup.deck("cold", 4, 0, startup.arrangement("precharge"), None, {"gxm": 0.43})
    assert "vpre_gxm pre_gxm 0 0.43" in deck
    boost = events(deck, "vboost")
    assert at(boost, edge + 0.01) == 1 and at(boost, edge + 10.01) == 0


def synthetic_runs(edge, gain, tau, offset_tau, drift=None):
    time = np.linspace(0, edge + 400, 4001)
    after = np.clip(time - edge, 0, None)
    shape = 1 - np.exp(-after / tau)
    ib2 = 8e-9
    runs = []
    for sign in (1, -1, 0):
        out = sign * gain * ib2 * shape + 0.2e-9 * (1 - np.exp(-after / offset_tau))
        waves = {"out": out}
        for index, name in enumerate(startup.HELD):
            waves[name] = np.full_like(time, 0.5)
            if drift is not None and name in drift:
                waves[name] = 0.5 + drift[name] * np.clip(time / edge, 0, 1)
        runs.append((time, waves, edge))
    return runs, ib2


def test_case_reading_against_its_hand_value():
    runs, ib2 = synthetic_runs(100.0, 0.111, 10.0, 20.0)
    result = startup.judge_case(runs, ib2)
    assert result["gain"] == pytest.approx(0.111, rel=1e-4)
    assert result["settle_us"] == pytest.approx(10.0 * np.log(100), rel=0.01)
    # the offset's 1% is of the gain's output swing, 0.888 nA: 0.2 nA falls to 8.9 pA at 20 ln(22.5)
    assert result["offset_settle_us"] == pytest.approx(20.0 * np.log(0.2 / (0.01 * 0.111 * 8)), rel=0.01)


def test_case_that_never_settles_fails():
    runs, ib2 = synthetic_runs(100.0, 0.111, 300.0, 20.0)
    with pytest.raises(settle.SettleError):
        startup.judge_case(runs, ib2)


@pytest.mark.parametrize("first, second", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_largest_drift_in_both_orders(first, second):
    names = startup.HELD[0], startup.HELD[3]
    runs, ib2 = synthetic_runs(100.0, 0.111, 10.0, 20.0, {names[0]: first, names[1]: second})
    result = startup.judge_case(runs, ib2, sleep_start=0.0)
    expected = names[0] if first > second else names[1]
    assert result["drift_node"] == expected
    assert result["drift_mv"] == pytest.approx(max(first, second) * 1e3 * 99 / 100, rel=0.02)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.read_wrdata(tmp_path / "run.txt", ["out"] + startup.HELD)


def test_unknown_arrangement_fails():
    with pytest.raises(KeyError):
        startup.arrangement("nothing")


def test_code_step_switches_only_the_bits():
    sizes = startup.arrangement("precharge_all_x4")
    deck, edge = startup.deck("step_4_0", 0, 1, sizes, None)
    assert edge == startup.EDGE_US
    g2 = next(line for line in deck.splitlines() if line.startswith("vg2 "))
    assert g2 == f"vg2 g2 0 PWL(0u {{vdd * 1}} {edge:g}u {{vdd * 1}} {edge + 0.01:g}u {{vdd * 0}})"
    assert "vg0 g0 0 {vdd * 0}" in deck and "vg3 g3 0 {vdd * 0}" in deck
    assert events(deck, "iref") == [(0, startup.IREF_NA * 1e-9), (edge, startup.IREF_NA * 1e-9)]
    assert events(deck, "iin") == [(0, pytest.approx(16e-9)), (edge, pytest.approx(16e-9))]
    assert {value for _, value in events(deck, "vawake")} == {1}
    assert "vboost boost 0 0\n" in deck
    assert all(f"vpre_{node} pre_{node} 0 0\n" in deck for node in sizes["study_precharge"])


def test_code_step_takes_no_precharge_and_ends_at_its_code():
    sizes = startup.arrangement("precharge_all_x4")
    with pytest.raises(ValueError):
        startup.deck("step_4_0", 0, 1, sizes, None, {"gxm": 0.43})
    with pytest.raises(ValueError):
        startup.deck("step_4_0", 4, 1, sizes, None)


@pytest.mark.parametrize("case, codes", [("step_4_0", (4, 0)), ("step_0_15", (0, 15)), ("cold", None)])
def test_step_codes(case, codes):
    assert startup.step_codes(case) == codes


@pytest.mark.parametrize("case", ["step_4", "step_4_4", "step_4_16", "step_a_0"])
def test_garbled_code_step_fails(case):
    with pytest.raises(KeyError):
        startup.step_codes(case)
    with pytest.raises(SystemExit):
        startup.main(["--case", case, "--reread"])


def test_every_precharged_node_is_a_node_of_the_drawn_core():
    sizes = startup.arrangement("precharge_all_x4")
    assert sizes["study_precharge"] == startup.PRECHARGED + startup.PRECHARGED_LOOPS
    text = startup.render_study(sizes)
    assert startup.dangling(text, sizes["study_precharge"]) == []
    assert all(f"Spre{node} {node} pre_{node} boost 0 study_switch" in text for node in sizes["study_precharge"])


def test_dangling_precharged_node_is_refused():
    sizes = dict(startup.arrangement("precharge_all_x4"), study_precharge=["gc", "nowhere"])
    assert startup.dangling(render.render("vga", sizes), ["gc", "nowhere"]) == ["nowhere"]
    with pytest.raises(KeyError, match="nowhere"):
        startup.render_study(sizes)


# switches with both ends on one node

CASES = Path(__file__).resolve().parent / "cases"


def case_text(name):
    return (CASES / f"study_switch_{name}.spice").read_text()


@pytest.mark.parametrize("name", startup.ARRANGEMENTS)
def test_no_switch_of_any_arrangement_has_both_ends_on_one_node(name):
    text = startup.render_study(startup.arrangement(name))
    found = startup.switches(text)
    elements = [line.split()[0] for line in text.splitlines() if line.startswith("S")]
    assert sorted(switch[0].split(".")[-1] for switch in found if switch[0].split(".")[-1][0] == "S") == sorted(elements)
    assert any(switch[0].startswith("XMSG") for switch in found)
    assert startup.shorted_switches(text) == []


def test_output_drain_switches_part_the_ports():
    found = {name: (one, other) for name, one, other in startup.switches(startup.render_study(
        startup.arrangement("precharge_all_x4")))}
    assert found["xo1.Saqa"] == ("xo1.qa", "out") and found["xo1.Sbqb"] == ("xo1.qb", "pp")


def test_case_with_every_switch_apart_passes():
    text = case_text("cell")
    assert len(startup.switches(text)) == 9
    assert startup.shorted_switches(text) == []


@pytest.mark.parametrize("name, switch", [("shorted", ("xo.Saoa", "out", "out")), ("tied", ("xo.Sara", "out", "out")),
                                          ("kit", ("XMSGF", "dg", "dg"))])
def test_switch_with_both_ends_on_one_node_fails(name, switch, monkeypatch):
    assert startup.shorted_switches(case_text(name)) == [switch]
    monkeypatch.setattr(startup.render, "render", lambda cell, sizes: case_text(name))
    with pytest.raises(KeyError, match=switch[0]):
        startup.render_study({})


@pytest.mark.parametrize("old, new", [("Saqa qa oa awake 0 study_switch", "Saqa qa oa awake 0"),
                                      ("XO vdd vss inx iref da out pair", "XO vdd vss inx iref da pair"),
                                      ("Soffiref iref vss", "Roffiref iref vss"),
                                      (".subckt vga vdd", ".subckt top vdd"),
                                      ("XMG dg iref vss vss sky130_fd_pr__nfet_01v8_lvt", "XMG dg iref vss vss nowhere")])
def test_garbled_switch_netlist_fails(old, new):
    text = case_text("cell")
    assert old in text
    with pytest.raises(NetlistError):
        startup.switches(text.replace(old, new))


# drift of the held nodes

def drift_row(corner, values):
    drifts = {name: 1.0 for name in startup.HELD}
    drifts.update(values)
    return corner, "wake_plus", 4, {"drifts_mv": drifts}


def test_drift_table_counts_nodes_beyond_one_n_ut():
    sizes = startup.arrangement("precharge_all_x4")
    unit = startup.n_ut_mv("ff_85", sizes)
    assert 40 < unit < 60
    rows = [drift_row("ff_85", {"x1.gxm": unit + 0.2, "x1.ny": unit - 0.2}), ("ff_85", "cold", 4, {})]
    lines = startup.drift_table(rows, sizes)
    assert len(lines) == 3
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert cells[3] == f"{unit:.1f}" and cells[5] == f"{unit + 0.2:.1f}" and cells[-1] == "1"


def test_drift_of_an_unknown_corner_fails():
    with pytest.raises(ModelError):
        startup.drift_table([drift_row("xx_99", {})], startup.arrangement("precharge_all_x4"))
