SHELL := /bin/bash
PYTHON := .venv/bin/python
VENV := .venv/stamp
CELLS := sinh_gm tanh_gm vga
LAYOUT_CELLS := sinh_gm tanh_gm
CONFIGS := gm vga
PROBES := $(wildcard benches/probes/*.sp)

.PHONY: venv fit fit-benchmark proof-plot netlists layout optable vga-tables translinear startup-study startup-check probes mc signoff test clean

# The environment is rebuilt whenever the dependency list changes.
$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

venv: $(VENV)

# The fitted tables are committed in data/fits; the tests fit again into build/fit_check and compare.
fit: $(VENV)
	$(PYTHON) -m shovek.fit --out data/fits

build/fit_check/report.txt: shovek/fit.py shovek/ekv.py shovek/spice.py signoff/vga.limits.toml | $(VENV)
	mkdir -p build
	$(PYTHON) -m shovek.fit --out build/fit_check > build/fit.txt || { cat build/fit.txt; exit 1; }
	head -n 8 build/fit.txt

# Wall time of the seven-corner fit on two workers, as CI has them
fit-benchmark: $(VENV)
	time $(PYTHON) -m shovek.fit --out build/fit_benchmark --workers 2 > /dev/null

netlists: $(CELLS:%=cells/%.spice)

cells/%.spice: templates/%.spice.j2 templates/devices.j2 shovek/cells.py shovek/render.py shovek/paths.py shovek/size.py data/fits/tt_27.txt | $(VENV)
	$(PYTHON) -m shovek.render --out cells $*

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice $(wildcard shovek/layout/*.py) shovek/netlist.py | $(VENV)
	$(PYTHON) -m shovek.layout --out build/gds $*

proof-plot: netlists
	$(PYTHON) -m shovek.proof plot --workers $(WORKERS) --out doc/transconductor_proof.png

optable: netlists
	$(PYTHON) -m shovek.optable --out doc $(LAYOUT_CELLS)

vga-tables: cells/vga.spice
	$(PYTHON) -m shovek.variance --out doc

translinear: cells/vga.spice
	$(PYTHON) -m shovek.translinear

# The start-up study of one arrangement: transients at codes 0, 4 and 15 at every corner, then the
# small-signal figures and the code-0 cold-start plot (ARRANGEMENT names one of shovek.startup.ARRANGEMENTS)
ARRANGEMENT := precharge_all_x4
WORKERS := 2
startup-study: cells/vga.spice
	mkdir -p build/study
	$(PYTHON) -m shovek.startup --arrangement $(ARRANGEMENT) --workers $(WORKERS) | tee build/study/$(ARRANGEMENT).md
	$(PYTHON) -m shovek.startup --arrangement $(ARRANGEMENT) --small-signal --workers $(WORKERS) | tee -a build/study/$(ARRANGEMENT).md
	$(PYTHON) -m shovek.startup --arrangement $(ARRANGEMENT) --plot doc/vga_startup_study.png

# Code 0 cold at ss_m20 and tt_85 and a step from code 4 to 0 at ss_m20 on the drawn arrangement, one case
# after the other; fails when a case misses enable_settle or does not run
startup-check: cells/vga.spice
	mkdir -p build/startup_check
	set -o pipefail; $(PYTHON) -m shovek.startup_check | tee build/startup_check/table.md

# Mismatch runs with RUNS fixed-seed samples at every corner (the unity bench, codes 4, 0 and 15 in each
# sample), then their tables (build/mc.md) and histograms from the samples that ran. Every sim runs even
# when one fails or a row misses, and the target fails afterwards, naming them.
RUNS := 40
MC_BENCHES := unity
mc: cells/vga.spice
	@mkdir -p build; failed=""; \
	for bench in $(MC_BENCHES); do \
	  signoff sim signoff/vga.toml $$bench --schematic --samples $(RUNS) -j $(WORKERS) || failed="$$failed $$bench (exit $$?)"; \
	done; \
	$(PYTHON) -m shovek.mismatch --samples $(RUNS) --plot doc/vga_mismatch.png > build/mc.md; status=$$?; \
	cat build/mc.md; \
	if [ -n "$$failed" ]; then echo "make mc: signoff sim ended non-zero, for a failed run or a missed row:$$failed" >&2; status=1; fi; \
	exit $$status

probes: $(VENV)
	$(PYTHON) -m shovek.probe $(PROBES)
	$(PYTHON) benches/probes/ekv_joint_fit.py
	$(PYTHON) benches/probes/sizer_accuracy.py
	$(PYTHON) benches/probes/vga_mismatch.py
	$(PYTHON) benches/probes/unit_top_length.py
	$(PYTHON) benches/probes/vga_headroom.py
	$(PYTHON) benches/probes/vga_dac_copy.py
	$(PYTHON) benches/probes/pfet_switch_leak.py
	$(PYTHON) benches/probes/vga_device_ft.py
	$(PYTHON) benches/probes/vga_in_source.py

signoff: $(VENV) netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: $(VENV) netlists layout build/fit_check/report.txt
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
