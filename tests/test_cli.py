import subprocess
from pathlib import Path

import pytest

from shovek import ekv, fit, optable, proof, render, spice, startup, translinear, variance
from shovek.layout import __main__ as layout_main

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


# Messages

@pytest.mark.parametrize("words, message", [
    (["netlist", "nocell"], "shovek netlist: unknown cell nocell; the cells are sinh_gm, tanh_gm, vga"),
    (["optable", "nocell"], "shovek optable: unknown cell nocell; the cells are sinh_gm, tanh_gm, vga"),
    (["optable", "vga"], "shovek optable: vga has no operating-point table; the harness takes the proof cells "
                         "sinh_gm and tanh_gm"),
    (["layout", "nocell"], "shovek layout: unknown cell nocell; the cells are sinh_gm, tanh_gm, vga"),
    (["layout", "vga"], "shovek layout: vga has no layout yet; the generator draws sinh_gm and tanh_gm"),
])
def test_cell_without_a_netlist_or_layout_is_one_line(tmp_path, words, message):
    result = subprocess.run([str(SCRIPT), *words], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert (result.stdout, result.stderr) == ("", message + "\n")


def test_proof_names_the_corners_with_a_table(tmp_path):
    result = subprocess.run([str(SCRIPT), "proof", "compare", str(tmp_path / "iod.txt"), "--corner", "nokit_27"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert result.stderr == (f"shovek proof: no fitted table for corner 'nokit_27' in {ekv.FIT_DIR}; the corners "
                             f"with one are {', '.join(spice.corner_names())}\n")


# Default outputs

def built(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*") if path.is_file())


def test_netlist_without_an_output_path_writes_under_build(tmp_path, monkeypatch):
    monkeypatch.setattr(render, "BUILD", tmp_path / "build")
    assert render.main(["sinh_gm"]) == 0
    assert built(tmp_path) == ["build/cells/sinh_gm.spice"]


def test_layout_without_an_output_path_writes_under_build(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sinh_gm.spice").write_text((ROOT / "cells" / "sinh_gm.spice").read_text())
    monkeypatch.setattr(layout_main, "BUILD", tmp_path / "build")
    monkeypatch.setattr(layout_main, "CELL_DIR", tmp_path / "cells")
    assert layout_main.main(["sinh_gm"]) == 0
    assert built(tmp_path) == ["build/gds/sinh_gm.gds", "cells/sinh_gm.spice"]


def test_optable_without_an_output_path_writes_under_build(tmp_path, monkeypatch):
    monkeypatch.setattr(optable, "BUILD", tmp_path / "build")
    monkeypatch.setattr(optable, "markdown", lambda cell: f"table of {cell}\n")
    assert optable.main([]) == 0
    assert built(tmp_path) == ["build/doc/op_sinh_gm.md", "build/doc/op_tanh_gm.md"]


def test_vga_tables_without_an_output_path_write_under_build(tmp_path, monkeypatch):
    monkeypatch.setattr(variance, "BUILD", tmp_path / "build")
    monkeypatch.setattr(variance, "variance_report", lambda netlist, fits: ())
    monkeypatch.setattr(variance, "node_report", lambda netlist, fits: ())
    monkeypatch.setattr(variance, "variance_markdown", lambda: "variance\n")
    monkeypatch.setattr(variance, "nodes_markdown", lambda: "nodes\n")
    assert variance.main([]) == 0
    assert built(tmp_path) == ["build/doc/vga_nodes.md", "build/doc/vga_variance.md"]


def test_fit_without_an_output_path_writes_under_build(tmp_path, monkeypatch):
    assert fit.BUILD == ROOT / "build"
    asked = []
    monkeypatch.setattr(fit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(fit, "run", lambda corners, out, workers=None, keep=None: asked.append(out) or ({}, []))
    assert fit.main(["--corner", "tt_27"]) == 0
    assert asked == [str(tmp_path / "build" / "fits")]


def test_proof_plot_without_an_output_path_writes_under_build(tmp_path, monkeypatch):
    assert proof.BUILD == ROOT / "build"
    monkeypatch.setattr(proof, "BUILD", tmp_path / "build")
    monkeypatch.setattr(proof, "plot", lambda corners, out, workers=None: Path(out).write_bytes(b"png"))
    (tmp_path / "build" / "doc").mkdir(parents=True)
    assert proof.main(["plot"]) == 0
    assert built(tmp_path) == ["build/doc/transconductor_proof.png"]


def test_startup_study_writes_under_build(tmp_path, monkeypatch):
    assert startup.BUILD == ROOT / "build" / "study"
    monkeypatch.setattr(startup, "BUILD", tmp_path / "build" / "study")
    startup.netlist("start")
    assert built(tmp_path) == ["build/study/start/vga.spice", "build/study/start/vga_plain.spice"]


def test_make_targets_name_their_outputs():
    text = (ROOT / "Makefile").read_text()
    for command in ("shovek.fit --out data/fits", "shovek.render --out cells", "shovek.layout --out build/gds",
                    "shovek.proof plot --workers $(WORKERS) --out doc/", "shovek.optable --out doc", "shovek.variance --out doc",
                    "--plot doc/vga_startup_study.png"):
        assert command in text


# Progress

def test_translinear_prints_a_line_per_corner(monkeypatch, capsys):
    def measure(corner_name):
        if corner_name == "ff_85":
            raise translinear.TranslinearError("no ratio")
        return translinear.Result(corner_name, {code: 1.0 for code in translinear.CODES}, 0.0, 30.0,
                                  {code: {quad: 0.0 for quad in translinear.QUADS} for code in translinear.CODES},
                                  (0.1, "xa at code 4"))

    monkeypatch.setattr(translinear, "measure", measure)
    assert translinear.main(["--corner", "tt_27", "--corner", "ff_85"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert sorted(lines[:2]) == ["translinear: ff_85 failed", "translinear: tt_27 measured"]
