import importlib.util
import re
from pathlib import Path

import pytest

from shovek import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vga_in_source", ROOT / "benches" / "probes" / "vga_in_source.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def lets(text):
    return dict(re.findall(r"^let (settle|step|most) = (\S+)$", text, re.MULTILINE))


def test_five_kilohertz_scales_every_time():
    body = probe.thd_body(5e3)
    assert "sin(0 {peak} 5000)" in body
    assert body.count("2 * pi * 5000 *") == 3
    assert "1k" not in body.replace("1 kHz", "")
    assert {name: float(value) for name, value in lets(body).items()} == pytest.approx(
        {"settle": 1e-4, "step": 4e-7, "most": 8e-7})
    assert "let stop = settle + 0.0002" in body
    assert "floor(0.0002 / step" in body


def test_code_range():
    body = probe.thd_body(1e3, range(1, 3))
    assert "let code = 1\n" in body and "dowhile code < 3" in body


def test_one_kilohertz_keeps_the_bench():
    bench = probe.THD_DECK.read_text().split("\n", 1)[1]
    body = probe.thd_body(1e3)
    assert len(body.splitlines()) == len(bench.splitlines())
    assert {name: spice.suffixed(value, "") for name, value in lets(body).items()} == pytest.approx(
        {name: spice.suffixed(value, "") for name, value in lets(bench).items()})


def test_capacitor_and_resistor_follow_the_source():
    lines = probe.ac_body(3e-12).splitlines()
    at = lines.index("iin 0 in dc 0 ac 1")
    assert lines[at + 1:at + 3] == ["cin in 0 3e-12", "rin in 0 1g"]


def test_missing_token_fails():
    with pytest.raises(probe.ProbeError, match="expected 1"):
        probe.replaced("let stop = settle + 2m", "let stop = settle + 1m", "x", 1)


def test_extra_token_fails():
    with pytest.raises(probe.ProbeError, match="found 2"):
        probe.replaced("2 * pi * 1k * 2 * pi * 1k *", "2 * pi * 1k *", "x", 1)


def test_missing_netlist_fails(tmp_path, capsys):
    assert probe.main(["--netlist", str(tmp_path / "absent.spice"), "--corners", "tt_27", "--workers", "1"]) == 1
    assert "vga_in_source" in capsys.readouterr().err


def test_five_kilohertz_against_the_loop_bench_reading(tmp_path, monkeypatch):
    """Code 1's THD at 5 kHz, tt_27, from the probe's deck and from the loop bench's own transient and
    Fourier reading with Gx- not moved, which settles two periods and reads two more."""
    loop_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(loop_spec)
    loop_spec.loader.exec_module(loop)
    monkeypatch.setattr(loop, "THD_FREQ", 5e3)

    netlist = ROOT / "cells" / "vga.spice"
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header("tt_27")) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(loop.shifted_netlist(netlist.read_text()))
    loop.run_ngspice(loop.thd_deck(header, cells, tmp_path, 1.0, codes=(1,), shifts_mv=(0,)), tmp_path, "thd")
    second = loop.steady_thd_pct(*loop.read_waveform(loop.thd_file(tmp_path, 1, 0)))

    first = probe.thd_figures("tt_27", 5e3, str(netlist), range(1, 2))["thd_pct_c1"]
    assert first > 2
    assert first == pytest.approx(second, rel=0.05)
