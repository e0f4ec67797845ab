PYTHON := .venv/bin/python
VENV := .venv/stamp
CELLS := sinh_gm tanh_gm
CONFIGS := gm vga
PROBES := $(wildcard benches/probes/*.sp)

.PHONY: venv netlists layout optable probes signoff test clean

# The environment is rebuilt whenever the dependency list changes.
$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

venv: $(VENV)

netlists: $(CELLS:%=cells/%.spice)

cells/%.spice: templates/%.spice.j2 templates/devices.j2 shovek/cells.py shovek/render.py | $(VENV)
	$(PYTHON) -m shovek.render $*

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice $(wildcard shovek/layout/*.py) | $(VENV)
	$(PYTHON) -m shovek.layout $*

optable: netlists
	$(PYTHON) -m shovek.optable $(CELLS)

probes: $(VENV)
	$(PYTHON) -m shovek.probe $(PROBES)

signoff: $(VENV) netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: $(VENV) netlists layout
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
