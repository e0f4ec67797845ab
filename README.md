# shovek

shovek sizes weak-inversion circuits from the EKV model and proves the sizing on real SKY130 blocks at a
1.0 V supply, with the kit's nfet_01v8_lvt and pfet_01v8_lvt only. The product block is a current-mode
variable-gain amplifier for duty-cycled biopotential channels. The first blocks are the two transconductors
of the sizing proof, sinh_gm (class AB) and tanh_gm (class A).

## Running

On a fresh machine, two commands from the repository's root do everything:

    make signoff
    make test

The first builds every netlist and layout and runs the sign-off of both configurations, and the second runs
the tests. Each makes the virtual environment in .venv on first use, with the Python packages that shovek
imports (numpy, scipy, spicelib, gdstk, jinja2, pytest) from PyPI, and makes it again whenever
pyproject.toml changes. The machine image brings the rest: make, git and patch, Python 3.11, ngspice 45,
Magic 8.3, netgen, KLayout 0.30, the sky130A kit under $PDK_ROOT and the sign-off command below.

.ci/run installs its Debian packages itself, runs `make test`, runs `signoff run` on signoff/gm.toml and
signoff/vga.toml and prints signoff/pending.

The package's tools are also one command, `.venv/bin/shovek COMMAND` (netlist, layout, optable, probe).
`make probes` runs the short probe decks under benches/probes/ at every corner of the specification and
prints one table for each deck. The design notes name the probe deck behind each figure they take from one.

## Sign-off

The project needs the installed command `signoff` (see `signoff help`). It runs DRC, LVS and extraction of
the drawn cells and simulates every row of the specification after extraction over the corners. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which holds every row, cell and fault that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| shovek/ | the Python package: cell sizes, netlist renderer (render.py), ngspice runner, probe runner, operating-point tables, layout generators with their netlist reader (layout/spice_reader.py) |
| templates/ | Jinja2 SPICE templates of every cell |
| cells/ | netlists rendered from templates/ (generated, committed) |
| benches/ | ngspice testbenches, and short probe decks under benches/probes/ |
| signoff/ | gm.toml, vga.toml, the copied specification and the pending list |
| doc/ | design notes, operating-point tables, the design review table |
| tests/ | pytest tests, with our own inputs in tests/cases/ |

The specification under signoff/*.limits.toml is a copy of the locked one and is never edited.
