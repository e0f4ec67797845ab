import shlex
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ".venv/bin/shovek"
WALK_THROUGH = ("readme_size_ic", "readme_size_gmid", "readme_size_cell")


def case(name):
    """The command of a README example and its printed lines."""
    text = (CASES / f"{name}.txt").read_text()
    command, *lines = text.splitlines()
    assert command.startswith(f"$ {SCRIPT} "), command
    return text, shlex.split(command[2:]), lines


def run(words, progress=False):
    """The printed lines of a command; only a command that reports its progress may write to stderr."""
    result = subprocess.run([str(ROOT / words[0]), *words[1:]], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert progress or result.stderr == ""
    return result.stdout.splitlines()


@pytest.mark.parametrize("name", WALK_THROUGH)
def test_readme_block_is_the_case(name):
    text, _, _ = case(name)
    assert textwrap.indent(text, "    ") in (ROOT / "README.md").read_text()


@pytest.mark.parametrize("name", ["readme_size_ic", "readme_size_gmid"])
def test_sizing_answer_is_the_case(name):
    _, words, lines = case(name)
    assert run(words) == lines


def test_cell_table_is_the_case():
    _, words, lines = case("readme_size_cell")
    printed = run(words, progress=True)
    assert lines[0].startswith("## Devices at ") and len(lines) >= 7
    start = printed.index(lines[0])
    assert printed[start:start + len(lines)] == lines
