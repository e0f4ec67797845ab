import importlib.util
from pathlib import Path

import pytest

from shovek.netlist import Device

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vga_device_ft", ROOT / "benches" / "probes" / "vga_device_ft.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def device(name, kind="pfet"):
    return Device(name=name, drain="d", gate="g", source="s", bulk="vdd", kind=kind, w=0.42, l=1.0, nf=1, line=1,
                  copies=1)


DEVICES = [device("XO1.XMSa"), device("XMSXaF", "nfet")]


@pytest.mark.parametrize("first, second, name", [(2e6, 7e6, "XMSXaF"), (7e6, 2e6, "XO1.XMSa")])
def test_greatest_in_both_orders(first, second, name):
    found = {"ft_0_0": first, "ft_0_1": second, "ft_8_0": 1e3, "ft_8_1": 1e3}
    assert probe.greatest(found, DEVICES, (0, 8))[1:] == (name, 0)


def test_greatest_across_codes():
    found = {"ft_0_0": 1e6, "ft_0_1": 1e6, "ft_8_0": 1e6, "ft_8_1": 3e6}
    assert probe.greatest(found, DEVICES, (0, 8)) == (3e6, "XMSXaF", 8)


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        probe.greatest({"ft_0_0": 1e6}, DEVICES, (0,))


def test_kit_vector_names():
    assert probe.vector(DEVICES[0]) == "@m.x1.xo1.xmsa.msky130_fd_pr__pfet_01v8_lvt"
    assert probe.vector(DEVICES[1]) == "@m.x1.xmsxaf.msky130_fd_pr__nfet_01v8_lvt"


def test_missing_netlist_fails(tmp_path):
    assert probe.main(["--netlist", str(tmp_path / "none.spice"), "--corners", "tt_27"]) == 1


def test_greatest_within_the_cells():
    found = {"ft_0_0": 1e6, "ft_0_1": 7e6}
    assert probe.greatest(found, DEVICES, (0,), probe.CELLS) == (1e6, "XO1.XMSa", 0)
    with pytest.raises(ValueError):
        probe.greatest(found, [DEVICES[1]], (0,), probe.CELLS)
