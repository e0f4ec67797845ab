# shovek

shovek sizes weak-inversion circuits from the EKV model and proves the sizing on real SKY130 blocks at a
1.0 V supply, with the kit's nfet_01v8_lvt and pfet_01v8_lvt only. The product block is a current-mode
variable-gain amplifier for duty-cycled biopotential channels. The first blocks are the two transconductors
of the sizing proof, sinh_gm (class AB) and tanh_gm (class A).

## Setting up a machine

Two commands, as root, from the repository's root:

    apt-get update && apt-get install -y make patch git
    make venv

The first installs the Debian packages that the build uses. The second makes a virtual environment in
.venv with the Python packages that shovek imports (numpy, scipy, spicelib, gdstk, jinja2, pytest), all from
PyPI. The EDA tools are not installed by these commands: ngspice 45, Magic 8.3, netgen, KLayout 0.30 and the
sky130A kit under $PDK_ROOT come with the machine image, and so does the sign-off command below.

## Running

The main job builds every netlist and layout and runs the sign-off of both configurations:

    make signoff

The tests:

    make test

.ci/run does the setup, builds everything from source, runs `make test`, runs `signoff run` on
signoff/gm.toml and signoff/vga.toml and prints signoff/pending.

## Sign-off

The project needs the installed command `signoff` (see `signoff help`). It runs DRC, LVS and extraction of
the drawn cells and simulates every row of the specification after extraction over the corners. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which holds every row, cell and fault that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| shovek/ | the Python package: cell sizes, netlist writer, ngspice runner, operating-point tables, layout generators |
| templates/ | Jinja2 SPICE templates of every cell |
| cells/ | netlists rendered from templates/ (generated, committed) |
| benches/ | ngspice testbenches |
| signoff/ | gm.toml, vga.toml, the copied specification and the pending list |
| doc/ | design notes, operating-point tables, the design review table |
| tests/ | pytest tests, with our own inputs in tests/cases/ |

The specification under signoff/*.limits.toml is a copy of the locked one and is never edited.
