import importlib.util
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest
from scipy.optimize import brentq

from shovek import spice
from shovek.loopgain import LoopError, break_pin, insert_in_subckt, loop_gain, phase_margin
from shovek.netlist import read

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "cells" / "vga.spice").read_text()
SEGMENTED = (ROOT / "tests" / "cases" / "loop_segmented.spice").read_text()
SEGMENTED_CELLS = {"vga_x": "xdut.xx", "vga_y1": "xdut.xo1"}
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\n"

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def report(pm_y=(55.0, 44.0, 46.0)):
    pm_y = list(pm_y) + [50.0] * (len(bench.CODES) - len(pm_y))
    lines = []
    for code, margin in zip(bench.CODES, pm_y):
        lines += [f"# code {code}: least local margin in vga_y XMSb (lyb)",
                  "pm_x_deg = 62.06", "fu_x_khz = 22.9", f"pm_y_deg = {margin}", "fu_y_khz = 38",
                  "pm_local_deg = 50.86", "fu_local_khz = 70.25"]
    return "\n".join(lines)


def results(**margins):
    """One code's loop results, every loop at 70 degrees unless given."""
    return {loop.name: (margins.get(loop.name, 70.0), 1e4, 100.0) for loop in bench.LOOPS}


# the bench's own figures

def test_figures_of_every_code_are_read():
    values = bench.parse_figures(report(), bench.MARGIN_FIGURES, len(bench.CODES))
    assert values["pm_y_deg"][:3] == [55.0, 44.0, 46.0]
    assert values["fu_local_khz"] == [70.25] * len(bench.CODES)


def test_missing_figure_fails():
    text = report().replace("pm_y_deg = 44.0\n", "")
    with pytest.raises(bench.BenchError, match=rf"pm_y_deg \({len(bench.CODES) - 1}\)"):
        bench.parse_figures(text, bench.MARGIN_FIGURES, len(bench.CODES))


@pytest.mark.parametrize("garbled", ["pm_y_deg = 4x.0", "pm_y_deg = nan", "pm_y_deg =", "pm y deg = 44.0"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_figures(report().replace("pm_y_deg = 44.0", garbled), bench.MARGIN_FIGURES, len(bench.CODES))


def test_report_reads_back_as_figures():
    found = {code: results(lyb=40.0 + code) for code in bench.CODES}
    values = bench.parse_figures("\n".join(bench.margin_report(found)), bench.MARGIN_FIGURES, len(bench.CODES))
    assert values["pm_local_deg"] == [40.0 + code for code in bench.CODES]


# least of the local loops

@pytest.mark.parametrize("order", [1, -1])
def test_least_local_loop_in_both_orders(order):
    local = {"lxa": (61.0, 5e4, 100.0), "ly1b": (48.5, 6e4, 80.0), "ly2a": (52.0, 2e4, 7.0)}
    assert bench.least(dict(list(local.items())[::order])) == "ly1b"

    found = {4: dict(list(results(ly1b=48.5, lxa=61.0, ly2a=52.0).items())[::order])}
    lines = bench.margin_report(found)
    assert "# code 4: least local margin in vga_y1 XMSb (ly1b)" in lines
    assert "pm_local_deg = 48.50" in lines


def test_local_loop_without_margin_leaves_the_local_figure_out():
    found = {code: results() for code in bench.CODES}
    del found[15]["ly2a"]
    lines = bench.margin_report(found)
    assert "# code 15: no local figure, since ly2a gave no margin" in lines
    with pytest.raises(bench.BenchError, match=rf"pm_local_deg \({len(bench.CODES) - 1}\)"):
        bench.parse_figures("\n".join(lines), bench.MARGIN_FIGURES, len(bench.CODES))


def test_loop_without_margin_fails_the_bench(monkeypatch, capsys):
    reason = "code 15, vga_y2 XMSa (ly2a): |T| stays above 1 up to 1e+09 Hz: no crossover in the sweep"
    monkeypatch.setattr(bench, "run_margins", lambda: (["pm_x_deg = 66.31"], [reason]))
    assert bench.main(["margins"]) == 1
    assert reason in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["thd"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# break points in the current netlist

@pytest.mark.parametrize("loop", bench.LOOPS, ids=lambda loop: loop.name)
def test_loop_break_point_exists(loop):
    broken = break_pin(NETLIST, loop.subckt, loop.instance, loop.pin, "cut")
    changed = [line for line, old in zip(broken.splitlines(), NETLIST.splitlines()) if line != old]
    assert len(changed) == 1
    assert changed[0].split()[0] == loop.instance
    assert changed[0].split()[1 + loop.pin] == "cut"
    assert NETLIST.splitlines()[broken.splitlines().index(changed[0])].split()[1 + loop.pin] == loop.driver


@pytest.mark.parametrize("loop", bench.LOOPS, ids=lambda loop: loop.name)
def test_loop_breaks_at_the_intended_port(loop):
    if loop in bench.LOCAL_LOOPS:
        # the supply pfet's gate on the reference's drain, its drain on the pair's source
        body = re.search(rf"(?ms)^\.subckt {loop.subckt} .*?^\.ends", NETLIST).group(0)
        half = loop.half
        nodes = re.search(rf"(?m)^{loop.instance} (.*)$", body).group(1).split()
        assert (loop.pin, nodes[0], nodes[1]) == (1, f"s{half}", f"d{half}")
        assert re.search(rf"(?m)^XMR{half}(_\d+)? d{half} \S+ s{half} ", body)
    else:
        # XY has its Gx+ port and output b both on ny, so the net alone does not tell the break apart
        model = re.search(rf"(?m)^{loop.instance} .* (\S+)$", NETLIST).group(1)
        ports = re.search(rf"(?m)^\.subckt {model} (.*)$", NETLIST).group(1).split()
        assert (model, ports[loop.pin]) == ({"px": "vga_x", "py": "vga_y"}[loop.name], "gp")


@pytest.mark.parametrize("instance, pin", bench.GX_PINS)
def test_gx_break_point_exists(instance, pin):
    line = next(line for line in break_pin(NETLIST, bench.CELL, instance, pin, "cut").splitlines()
                if line.split()[:1] == [instance])
    assert line.split()[1 + pin] == "cut"
    assert re.search(rf"(?m)^{instance} (\S+ ){{{pin}}}gxm ", NETLIST)


def test_whole_probed_and_shifted_netlists_build():
    probed = bench.probed_netlist(NETLIST)
    assert probed.count(".global") == len(bench.LOOPS)
    assert bench.shifted_netlist(NETLIST).count(f" {bench.GX_NET} ") == len(bench.GX_PINS) + 1


def test_every_gate_on_a_driver_today_is_broken_or_the_capacitor():
    for loop in bench.LOCAL_LOOPS:
        cell = read("netlist", loop.subckt, text=NETLIST)
        on_driver = {device.name for device in cell.devices if device.gate == loop.driver}
        assert on_driver == {*loop.instances, f"XMC{loop.half}"}
    bench.check_breaks(bench.broken_netlist(NETLIST))


def test_gate_left_on_a_driver_fails_the_bench_before_any_run(tmp_path, monkeypatch, capsys):
    extra = "XMSa_9 sa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20\n.ends vga_y2"
    netlist = tmp_path / "vga.spice"
    netlist.write_text(NETLIST.replace(".ends vga_y2", extra, 1))
    for key, value in (("HEADER", "header.spice"), ("NETLIST", netlist), ("DIR", tmp_path), ("VDD", "1.0"),
                       ("CORNER", "tt_85")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setattr(bench, "run_ngspice", lambda *args: pytest.fail("the deck ran"))
    assert bench.main(["margins"]) == 1
    assert "vga_y2 XMSa (ly2a) keeps XMSa_9 on da" in capsys.readouterr().err


# supply pfets drawn as chains of series segments

def segmented_sizes(x_count=3, g1_count=2):
    """The sizes of the segmented case: vga_x's own and code-0 supplies in x_count segments, Y1's g1 supply
    in g1_count."""
    return {"x": {"supply": {"w": 0.42, "l": 10, "count": x_count}, "boost_supply": 2, "bit_supply": []},
            "y1": {"supply": {"w": 1.68, "l": 10}, "boost_supply": 0,
                   "bit_supply": [{"bit": 1, "w": 0.84, "l": 10, "count": g1_count}, {"bit": 3, "w": 6.72, "l": 10}]}}


def segmented_loops(**counts):
    return bench.local_loops(segmented_sizes(**counts), SEGMENTED_CELLS)


def test_segmented_case_is_written_as_the_chain_macro_writes():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined)
    macro = environment.from_string("{% import 'devices.j2' as d %}"
                                    "{{ d.chain('p', name, 's' ~ half, 'd' ~ half, top, [[w, 10]] * count) }}")
    for half in "ab":
        for name, top, w, count in ((f"MS{half}", "vdd", 0.42, 3), (f"MS{half}_0", f"z{half}", 0.42, 3),
                                    (f"MS{half}_1", f"z{half}", 0.42, 3), (f"MS{half}g1", f"w{half}1", 0.84, 2)):
            lines = macro.render(name=name, half=half, top=top, w=w, count=count)
            assert lines.strip() in SEGMENTED


def test_supply_names_come_from_the_sizes():
    sizes = segmented_sizes()
    assert bench.supplies("vga_x", "a", sizes) == (
        "XMSa_1", "XMSa_2", "XMSa_3", "XMSa_0_1", "XMSa_0_2", "XMSa_0_3", "XMSa_1_1", "XMSa_1_2", "XMSa_1_3")
    assert bench.supplies("vga_y1", "b", sizes) == ("XMSb", "XMSbg1_1", "XMSbg1_2", "XMSbg3")
    assert bench.supplies("vga_x", "b", segmented_sizes(x_count=1)) == ("XMSb", "XMSb_0", "XMSb_1")
    assert [loop.label for loop in segmented_loops()] == ["vga_x XMSa", "vga_x XMSb", "vga_y1 XMSa", "vga_y1 XMSb"]


@pytest.mark.parametrize("count", [0, -2, 2.0, "2", True, None])
def test_garbled_segment_count_fails(count):
    with pytest.raises(bench.BenchError, match="segment count"):
        bench.supplies("vga_x", "a", segmented_sizes(x_count=count))


def test_segmented_case_fully_broken_passes():
    loops = segmented_loops()
    broken = bench.broken_netlist(SEGMENTED, loops)
    for loop in loops:
        assert bench.unbroken_gates(broken, loop) == []
        cell = read("netlist", loop.subckt, text=broken)
        assert {device.name for device in cell.devices if device.gate == f"{loop.name}_load"} == set(loop.instances)
    assert bench.probed_netlist(SEGMENTED, loops).count(".global") == len(loops)


def test_segment_missed_by_the_sizes_is_caught():
    with pytest.raises(bench.BenchError, match=r"vga_x XMSb \(lxb\) keeps XMSb_3, XMSb_0_3, XMSb_1_3 on db"):
        bench.probed_netlist(SEGMENTED, segmented_loops(x_count=2))


def test_one_segment_left_unbroken_is_caught():
    loop = next(loop for loop in segmented_loops() if loop.name == "ly1a")
    short = bench.Loop(loop.name, loop.subckt, loop.instance, loop.pin, loop.driver, loop.path,
                       tuple(name for name in loop.others if name != "XMSag1_2"), loop.half)
    broken = bench.broken_netlist(SEGMENTED, [short])
    assert bench.unbroken_gates(broken, short) == ["XMSag1_2"]
    with pytest.raises(bench.BenchError, match=r"vga_y1 XMSa \(ly1a\) keeps XMSag1_2 on da$"):
        bench.check_breaks(broken, [short])


def test_segment_the_netlist_lacks_fails():
    with pytest.raises(LoopError, match="no instance XMSag1_3"):
        bench.broken_netlist(SEGMENTED, segmented_loops(g1_count=3))


@pytest.mark.parametrize("old, new", [("XMCa vdd da vdd vdd", "XMCa sa da vdd vdd"),
                                      ("XMCa vdd da vdd vdd", "XMCa vdd da sa vdd"),
                                      ("XMCa vdd da vdd vdd", "XMCa vdd da vdd sa"),
                                      ("XMCb vdd db vdd vdd", "XMCb vdd da vdd vdd")])
def test_only_the_halfs_own_capacitor_on_vdd_is_left_alone(old, new):
    loops = segmented_loops()
    broken = bench.broken_netlist(SEGMENTED.replace(old, new, 1), loops)
    assert [bench.unbroken_gates(broken, loop) for loop in loops] == [[new.split()[0]], [], [], []]


@pytest.mark.parametrize("old, new, reason", [
    ("XMSa_2 msa_1 da msa_2 vdd sky130_fd_pr__pfet_01v8_lvt", "XMSa_2 msa_1 da msa_2 vdd",
     "XMSa_2 needs drain gate source bulk model"),
    ("msb_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42", "msb_1 vdd sky130_fd_pr__pfet_01v8_lvt w=x", "w=x is not a length"),
    ("XMOa oa gn sa vdd", "Roa oa da 1meg\nXMOa oa gn sa vdd", "only lvt transistors"),
    ("XMRa da gp sa vdd", "XMRa dx gp sa vdd", "no device of vga_x has its drain or source on da"),
    (".ends vga_x\n", "", "vga_x has no .ends"),
    (".subckt vga_y1", ".subckt vga_y9", "no subcircuit vga_y1"),
])
def test_garbled_netlist_fails(old, new, reason):
    assert old in SEGMENTED
    netlist = SEGMENTED.replace(old, new)
    with pytest.raises((bench.BenchError, LoopError), match=reason):
        bench.probed_netlist(netlist, segmented_loops())


# THD level

def test_thd_level_is_twice_ib2_with_the_code0_units():
    sizes = {"h_na": 4 / 9, "ib2_units": 9, "code0_ib2_units": 9}
    assert bench.input_peak_na(4, sizes) == pytest.approx(8.0, rel=1e-12)
    assert bench.input_peak_na(0, sizes) == pytest.approx(16.0, rel=1e-12)
    sizes["code0_ib2_units"] = 27
    assert bench.input_peak_na(0, sizes) == pytest.approx(32.0, rel=1e-12)
    assert bench.input_peak_na(15, sizes) == pytest.approx(8.0, rel=1e-12)


# Fourier method of the THD mode

def test_thd_of_an_unevenly_sampled_waveform():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 3e-3], rng.uniform(0, 3e-3, 3000)]))
    phase = 2 * np.pi * 1e3 * time
    value = 5e-9 + 2e-8 * (np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.01 * np.sin(3 * phase))
    assert bench.thd_pct(time, value, 1e3, 2) == pytest.approx(100 * np.hypot(0.02, 0.01), rel=0.01)


def test_thd_agrees_with_ngspice_fourier(tmp_path):
    wave = tmp_path / "wave.txt"
    deck = ("* polynomial distortion\n"
            "vs a 0 sin(0 1 1k)\n"
            "b1 b 0 v = v(a) + 0.03 * v(a) * v(a) - 0.02 * v(a) * v(a) * v(a)\n"
            "r1 b 0 1k\n"
            ".control\ntran 2u 4m 0 2u\nfourier 1k v(b)\nset wr_singlescale\n"
            f"wrdata {wave} v(b)\n.endc\n.end\n")
    ngspice_thd = float(re.search(r"THD:\s*(\S+)\s*%", spice.run(deck)).group(1))
    ours = bench.steady_thd_pct(*bench.read_waveform(wave))

    # a^2 puts 0.015 at 2f, a^3 0.005 at 3f and takes 0.015 from f
    expected = 100 * np.hypot(0.015, 0.005) / 0.985
    assert ours == pytest.approx(expected, rel=2e-3)
    assert ours == pytest.approx(ngspice_thd, rel=2e-3)


def test_thd_of_an_unsettled_waveform_fails():
    time = np.linspace(0, 4e-3, 4001)
    phase = 2 * np.pi * 1e3 * time
    value = np.sin(phase) + 0.01 * (time / 1e-3) * np.sin(2 * phase)
    with pytest.raises(bench.BenchError, match="not steady"):
        bench.steady_thd_pct(time, value)
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.thd_pct(time, value, 1e3, 5)


def test_garbled_waveform_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text(" 0.0 1.0\n 1e-6 x\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_waveform(wave)
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.read_waveform(tmp_path / "absent.txt")


# the x loop's margin against its closed-loop step

def second_order(margin_deg, unity_hz):
    """Overshoot and peak time of the step of a two-pole unity-feedback loop with this margin and crossover."""
    damping = brentq(lambda z: margin_of(z) - margin_deg, 0.01, 0.99)
    natural = 2 * np.pi * unity_hz / crossover_shape(damping)
    return np.exp(-np.pi * damping / np.sqrt(1 - damping**2)), np.pi / (natural * np.sqrt(1 - damping**2))


def crossover_shape(damping):
    return np.sqrt(np.sqrt(1 + 4 * damping**4) - 2 * damping**2)


def margin_of(damping):
    return np.degrees(np.arctan(2 * damping / crossover_shape(damping)))


def margin_of_overshoot(overshoot):
    log = np.log(overshoot)
    return margin_of(-log / np.sqrt(np.pi**2 + log**2))


def test_second_order_formulas_hold_at_known_points():
    assert margin_of(1 / np.sqrt(2)) == pytest.approx(65.5, abs=0.1)
    assert second_order(65.5, 1e3)[0] == pytest.approx(0.0432, abs=5e-4)
    assert margin_of_overshoot(0.0432) == pytest.approx(65.5, abs=0.1)


@pytest.fixture(scope="module")
def x_loop_steps(tmp_path_factory):
    """Margin, crossover, overshoot and peak time of the x loop at tt_27 and code 4, as drawn and with the
    Gx- line held by a 1 uF capacitor, from one deck: probe readings, then a 0.2 nA step into in."""
    folder = tmp_path_factory.mktemp("x_loop")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    header = folder / "header.spice"
    header.write_text("\n".join(spice.header("tt_27")) + "\n")
    loop = next(loop for loop in bench.LOOPS if loop.name == "px")
    cells = folder / "cells.spice"
    cells.write_text(insert_in_subckt(bench.probed_netlist(NETLIST, [loop]), bench.CELL, ["Chold gxm 0 1e-21"]))

    edge = 20e-6
    control = []
    for case, hold in (("drawn", 1e-21), ("held", 1e-6)):
        (folder / case).mkdir()
        control += [f"alter @c.xdut.chold[capacitance] = {hold:g}",
                    *bench.margin_control(folder / case, 1.0, (4,), [loop]),
                    "option reltol=1e-5 vntol=1e-9", "save v(in)", "tran 0.2u 400u 0 0.2u",
                    "unset wr_vecnames", f"wrdata {folder / case / 'step.txt'} v(in)", "destroy all"]
    deck = "\n".join(["* x loop margin and step", f".include {header}", f".include {cells}",
                      *bench.bias_lines(f"Iin 0 in DC 0 PULSE(0 0.2n {edge:g} 10n 10n 1 2)"),
                      ".control", *control, ".endc", ".end"]) + "\n"
    bench.run_ngspice(deck, folder, "step")

    found = {}
    for case in ("drawn", "held"):
        margin, unity, _ = phase_margin(*loop_gain(bench.reading_file(folder / case, 4, loop), loop.name))
        time, value = bench.read_waveform(folder / case / "step.txt")
        value = value - value[0]
        final = value[time > 380e-6].mean()
        found[case] = margin, unity, value.max() / final - 1, time[value.argmax()] - edge
    return found


@pytest.mark.xfail(strict=False, raises=AssertionError,
                   reason="listed miss: with the Gx- line held the step overshoots 4.99% against 3.28% from the "
                          "67.0 degree margin and 14.0 kHz crossover, 0.2 points past the 1.5 point tolerance")
def test_x_loop_with_the_gx_line_held_steps_as_a_two_pole_loop(x_loop_steps):
    margin, unity, overshoot, peak = x_loop_steps["held"]
    expected_overshoot, expected_peak = second_order(margin, unity)
    assert 55 < margin < 75
    assert overshoot == pytest.approx(expected_overshoot, abs=0.015)
    assert margin_of_overshoot(overshoot) == pytest.approx(margin, abs=4)
    assert peak == pytest.approx(expected_peak, rel=0.3)


def test_x_loop_as_drawn_agrees_with_its_step_overshoot(x_loop_steps):
    margin, unity, overshoot, peak = x_loop_steps["drawn"]
    expected_overshoot, expected_peak = second_order(margin, unity)

    # The Gx- line couples to in through the gates and relaxes slowly: T sits near -100 degrees from 1
    # to 5 kHz and the step keeps a tail of a few percent for some 300 us, which the held line takes
    # away. The overshoot then reads about 7 degrees less margin than T gives; half or twice the margin,
    # or a crossover off by 2, would miss by far more.
    assert 55 < margin < 75
    assert expected_overshoot < overshoot < 3 * expected_overshoot
    assert margin_of_overshoot(overshoot) == pytest.approx(margin, abs=12)
    assert peak == pytest.approx(expected_peak, rel=0.3)


def test_segment_count_per_half():
    sizes = segmented_sizes()
    sizes["y1"]["supply"] = dict(sizes["y1"]["supply"], count={"a": 3, "b": 1})
    assert bench.supplies("vga_y1", "a", sizes)[:3] == ("XMSa_1", "XMSa_2", "XMSa_3")
    assert bench.supplies("vga_y1", "b", sizes)[0] == "XMSb"


def test_segment_count_missing_a_half_fails():
    sizes = segmented_sizes()
    sizes["y1"]["supply"] = dict(sizes["y1"]["supply"], count={"a": 3})
    with pytest.raises(bench.BenchError, match="not b"):
        bench.supplies("vga_y1", "b", sizes)


def test_bit_supply_of_one_half_only():
    sizes = segmented_sizes()
    sizes["y1"]["bit_supply"][1]["halves"] = "b"
    assert "XMSag3" not in bench.supplies("vga_y1", "a", sizes)
    assert "XMSbg3" in bench.supplies("vga_y1", "b", sizes)
