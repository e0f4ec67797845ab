import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / ".venv" / "bin" / "shovek"


def test_installed_script_prints_its_commands():
    result = subprocess.run([str(SCRIPT), "--help"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    for command in ("netlist", "layout", "optable", "probe"):
        assert command in result.stdout


def test_installed_script_renders_a_netlist(tmp_path):
    result = subprocess.run([str(SCRIPT), "netlist", "--out", str(tmp_path), "sinh_gm"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sinh_gm.spice").read_text() == (ROOT / "cells" / "sinh_gm.spice").read_text()


def test_installed_script_refuses_an_unknown_command():
    result = subprocess.run([str(SCRIPT), "nocommand"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
