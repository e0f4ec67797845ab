PYTHON ?= .venv/bin/python
CELLS := sinh_gm tanh_gm
CONFIGS := gm vga

.PHONY: venv netlists layout optable signoff test clean

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .

netlists: $(CELLS:%=cells/%.spice)

cells/%.spice: templates/%.spice.j2 templates/devices.j2 shovek/cells.py shovek/netlist.py
	$(PYTHON) -m shovek.netlist $*

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice $(wildcard shovek/layout/*.py)
	$(PYTHON) -m shovek.layout $*

optable: netlists
	$(PYTHON) -m shovek.optable $(CELLS)

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: netlists layout
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
