# shovek

shovek sizes weak-inversion circuits from the EKV model and proves the sizing on real SKY130 blocks at a
1.0 V supply, with the kit's nfet_01v8_lvt and pfet_01v8_lvt only. The product block is a current-mode
variable-gain amplifier for duty-cycled biopotential channels. The first blocks are the two transconductors
of the sizing proof, sinh_gm (class AB) and tanh_gm (class A), and the VGA's signal path (cell vga) is drawn
at schematic level.

## Running

On a fresh machine, two commands from the repository's root do everything:

    make signoff
    make test

The first builds every netlist and layout and runs the sign-off of both configurations, and the second runs
the tests. Each makes the virtual environment in .venv on first use, with the Python packages that shovek
imports (numpy, scipy, spicelib, gdstk, jinja2, matplotlib, pytest) from PyPI, and makes it again whenever
pyproject.toml changes. The machine image brings the rest: make, git and patch, Python 3.11, ngspice 45,
Magic 8.3, netgen, KLayout 0.30, the sky130A kit under $PDK_ROOT and the sign-off command below.

.ci/run installs its Debian packages itself and builds the environment, every netlist and layout and the
fit tables. It then runs `make test` beside `signoff run` on signoff/gm.toml and signoff/vga.toml, because
pytest keeps at most one core busy and the sign-off's runs fill the other. It prints the tests' output and
signoff/pending once both are done, fails if the tests fail or a sign-off ends in neither PASS nor OPEN, and
ends with the wall time of each phase. The times below come from one run at commit 883fa6b in a fresh
clone with an empty HOME, pinned to two cores (`taskset -c 0,1`) with nothing else running on the machine.

| Phase | Wall time (m:ss) |
|---|---|
| set-up (packages, environment, netlists, layouts) | 0:29 |
| fit | 0:27 |
| signoff gm | 2:26 |
| signoff vga | 21:31 |
| tests, beside the sign-off | 10:43 |
| total | 24:53 |

Both cores are busy through the sign-off, so the total follows the CPU time of everything that runs. The
VGA's sign-off spent 1291 s in its benches, most of it in the loop bench (seven runs of 16 codes and ten
probes, 79 CPU seconds for the one at tt_85 at commit 88a3251), the 280 unity samples (about 400 CPU seconds
at commit 4bb5a0e, whose unity deck is the same, most of it loading the kit's models once for each sample)
and the thd bench at all 16 codes (22 to 24 CPU seconds a corner at ff_85 and ss_m20). The tests took 377 s
in `pytest --durations=30` on one core at commit 88a3251, of which the bandwidth hand check's benches take
71 s, the translinear bench at tt_27 56 s, the loop bench's step test 34 s and the sizing tables of the VGA
and of a mirror 67 s. The run at 883fa6b ran 803 tests (798 passed, 5 listed misses).

The package's tools are also one command, `.venv/bin/shovek COMMAND` (fit, size, proof, netlist, layout,
optable, probe). For the tools alone, `make venv` makes the virtual environment and nothing else. A command
given no output path writes into build/, and only the make targets write the committed files in cells/,
data/fits/ and doc/. `make fit` fits the EKV model of both lvt devices at every corner of the specification
and writes the tables in data/fits/, and `shovek size` sizes a device from them or tabulates a cell's
devices and nodes.
`make probes` runs the short probe decks under benches/probes/ at every corner of the specification and
prints one table for each deck. The design notes name the probe deck behind each figure they take from one.

The VGA signal path has three tools of its own. `make vga-tables` writes the variance table and the node
table of the netlist into doc/, `make translinear` runs each translinear quad at its real current densities
at codes 0, 4 and 15, and `make startup-study ARRANGEMENT=NAME` runs the code-0 start-up study of one
arrangement (cold and wake transients at codes 0, 4 and 15 at every corner, then its small-signal figures
and the cold-start plot). `make startup-check` runs the three cases that the drawn core must keep inside
enable_settle (code 0 cold at ss_m20 and tt_85, and a step from code 4 to code 0 at ss_m20) one after the
other, prints their table and fails when a case misses or does not run. The study's sleep switches and
pre-charge sources are ideal elements of the study benches only, and no signed-off netlist contains them.

The specification's benches of the VGA (ac, thd, unity and noise, in benches/) run under the sign-off
command, and `signoff sim signoff/vga.toml BENCH --schematic` runs one of them while designing. `make mc
RUNS=N` runs the unity bench with N fixed-seed mismatch samples at every corner (40 by default, as in CI).
Each sample runs codes 4, 0 and 15, so the unity_gain_spread and gain_range_mismatch rows judge the same
simulations. The target writes the tables of both figures to build/mc.md and their histograms to
doc/vga_mismatch.png from the samples that ran, and then fails if a run failed or a row missed, naming
them. A sample that did not run, or whose log shows an ngspice error, is listed as missing, and its corner
gets no mean or sigma. signoff/vga_crossings.toml runs the ac, thd and unity benches outside CI at six
crossings that the specification does not list (sf and fs at -20 and 85 C, and ss_m20 and ff_85 at 0.95 V).
The design note of the block is doc/vga.md.

## Sizing a device

The sizer reads the fitted tables in data/fits, so `make venv` is all it needs. To size an nfet for 20 nA at
an inversion coefficient of 0.1 with L = 2 um at the slow corner at -20 C, run from the repository's root:

    $ .venv/bin/shovek size ic --device nfet --current 20n --ic 0.1 --l 2 --corner ss_m20
    nfet at ss_m20: W = 1.127 um, L = 2 um, ID = 20 nA, IC = 0.1, gm/ID = 29.38 per V, VGS = 0.4445 V with source and bulk tied
    The fit holds in saturation: it was made at VDS = 0.5 V, and a device nearer triode carries less current.

Given a gm/ID instead, the sizer finds the IC from the device's own slope factor at each finger width it tries.
A pfet for 5 nA at 20 per volt with L = 2 um at tt_27:

    $ .venv/bin/shovek size gmid --device pfet --current 5n --gmid 20 --l 2 --corner tt_27
    pfet at tt_27: W = 0.900 um, L = 2 um, ID = 5 nA, IC = 0.09722, gm/ID = 20.00 per V, VSG = 0.3106 V with source and bulk tied
    The fit holds in saturation: it was made at VSD = 0.5 V, and a device nearer triode carries less current.

Both answers hold for a device in saturation, with source and bulk tied, as the model was fitted. The sizer
refuses an IC outside 0.01 to 1, the band over which the fit was judged, and a current outside 1 pA to 10 uA,
which is most often a missing unit suffix (`--current 5` is 5 A). `--force` sizes either with a warning.

For a drawn cell, `shovek size cell` runs ngspice operating points of the cell at the corners that bound its
margins and prints Markdown tables of every device's IC, gm/ID and margins and of its signal and bias nodes.
For the class-AB transconductor the first device table begins:

    $ .venv/bin/shovek size cell sinh_gm
    ## Devices at ss_m20 (UT = 21.81 mV)

    | Device | Type | W/L (um) | ID (nA) | IC | gm/ID (1/V) | VGS (V) | VGS margin (UT) | VDS (V) | VDS margin (UT) |
    |---|---|---|---|---|---|---|---|---|---|
    | MN0_1 to MN0_2 | nfet | 1.56/0.5 + 1.56/8 | 1.25 | 0.0143 | 31.6 | 0.380 | 13.4 | 0.380 | 13.4 |
    | MN1a_1 to MN1a_2 | nfet | 1.56/0.5 + 1.56/8 | 1.22 | 0.014 | 31.7 | 0.380 | 13.4 | 0.262 | 8.0 |
    | MR | pfet | 0.76/8 | 1.22 | 0.102 | 21.6 | 0.577 | 22.4 | 0.577 | 22.4 |
    | MPA_1 to MPA_6 | pfet | 0.42/20 + 0.42/20 + 0.42/20 + 0.42/20 + 0.42/20 + 0.42/20 | 1.22 | 2.05 | 13.0 | 0.738 | 29.9 | 0.162 | 3.4 |

tests/test_readme.py runs each of these commands and compares its printed lines with the text above.

The VGA is tabulated the same way (`shovek size cell vga`, at the unity code unless `--code` gives another),
with every device of the hierarchy named by its instance path (xx.xmra_1 is a unit of the x converter XX's
reference device MRa). A cell of your own is given by path, with each port held at a voltage or fed a current
and one port stepped for the signal and bias split, for example the nfet mirror of
tests/cases/size_mirror.spice:

    .venv/bin/shovek size cell nmirror --netlist tests/cases/size_mirror.spice --hold vss=0 --hold sub=0 \
        --hold out=0.5 --bias in=2n --signal in

The same holds can sit in size_mirror.hold.toml beside the netlist, and `shovek size cell --help` gives its
form. A port that is neither held nor fed is refused with its name.

## Sign-off

The project needs the installed command `signoff` (see `signoff help`). It runs DRC, LVS and extraction of
the drawn cells and simulates every row of the specification after extraction over the corners. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which holds every row, cell and fault that is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| shovek/ | the Python package: EKV model and fitter, sizer, proof predictions, cell sizes, netlist renderer (render.py), ngspice runner, probe runner, operating-point tables, netlist reader (netlist.py), the VGA's references, sinks and DAC groups found in its netlist (headroom.py), layout generators |
| templates/ | Jinja2 SPICE templates of every cell |
| cells/ | netlists rendered from templates/ (generated, committed) |
| benches/ | ngspice testbenches, and short probe decks under benches/probes/ |
| data/fits/ | fitted EKV tables, one for each corner, and the fit report (generated by `make fit`, committed) |
| signoff/ | gm.toml, vga.toml, the crossings configuration vga_crossings.toml, the copied specification and the pending list |
| doc/ | design notes, operating-point tables, the design review table |
| tests/ | pytest tests, with our own inputs in tests/cases/ |

The specification under signoff/*.limits.toml is a copy of the locked one and is never edited.
