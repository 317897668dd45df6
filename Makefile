KIT     ?= sky130
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
DESIGN  := designs/frontend_$(KIT).toml
# The project runs from its root with `python -m`, so the tree's own code is the
# code that runs (also in the copies that signoff's fault runs make).
CLI     := $(PY) -m discus_pump.cli

.PHONY: setup run build netlists layout layout-comparator layout-frontend check-matching models model map test fault-vout signoff clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check numpy scipy jinja2 pytest klayout
	touch $@

run: build

build: setup
	$(CLI) build $(DESIGN)

netlists: setup
	$(CLI) build $(DESIGN) --only netlists

layout: setup
	$(CLI) build $(DESIGN) --only layout

# The comparator's layout alone (a few seconds), as its fault builds remake it.
layout-comparator: setup
	$(CLI) build $(DESIGN) --only comparator-layout

# The front end from the drawn cells, its LEF and its merged extraction (minutes).
layout-frontend: setup
	$(CLI) build $(DESIGN) --only frontend-layout

# Common centroid, dummies and guard ring of the comparator's pair and mirror, from its GDS.
check-matching: setup
	$(PY) -m discus_pump.checks.matching build/$(KIT)/gds/wake_comp.gds

models: setup
	$(CLI) build $(DESIGN) --only models

# The integral model at each corner, beside pump.vout of the last signoff run.
model: setup
	$(CLI) model $(DESIGN)

# The design map over L, W and C by stage at every corner (a few minutes, all cores).
map: setup
	$(CLI) map $(DESIGN) --out doc/design_map_$(KIT).md

test: setup
	$(PY) -m pytest -q

# The diode short's vout_dc, which signoff can't run on a shorted extraction: the pump
# bench on the shorted layout at slow_cold (several minutes; needs make build).
fault-vout: setup
	$(PY) -m pytest -q -s -m long tests/test_diode_short_vout.py

signoff: build
	signoff run signoff/frontend_$(KIT).toml

clean:
	rm -rf build
